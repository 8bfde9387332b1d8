import pathlib
import shutil
import subprocess
import sys

import pytest

from doc import plot_datasheet
from measure.wrdata import MeasureError
from tests.test_measure_write_margin import TRIPS, write_sweeps

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
SPEC = CASES / "spec"


def cells(text, title):
    """{(row label, column name): cell} of the first markdown table after a title."""
    after = text.split(title, 1)[1].splitlines()
    start = next(index for index, line in enumerate(after) if line.startswith("|"))
    block = []
    for line in after[start:]:
        if not line.startswith("|"):
            break
        block.append(line)
    header = [name.strip() for name in block[0].strip("|").split("|")]
    found = {}
    for line in block[2:]:
        row = [cell.strip() for cell in line.strip("|").split("|")]
        for name, cell in zip(header[1:], row[1:]):
            found[(row[0], name)] = cell
    return found


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plot_datasheet.py"), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_corner_known_values():
    figures = plot_datasheet.corner_figures(SPEC / "model" / "ss" / "command.log",
                                            SPEC / "floor" / "ss" / "command.log")
    assert figures["vddwl"][0] == pytest.approx(98.1)
    assert figures["vddwl"][7] == pytest.approx(77.1)
    assert figures["snm"][3] == pytest.approx(331.0)
    assert figures["write_margin"][5] == pytest.approx(20.2)
    assert figures["access_ns"] == pytest.approx(6.1)
    assert figures["wake_ns"] == pytest.approx(18.6)
    assert figures["split_mv"] == pytest.approx(950.0)
    assert figures["write_floor"] == 6


def test_values_land_in_their_cells():
    text = plot_datasheet.markdown(plot_datasheet.spec_figures(SPEC), None)
    snm = cells(text, "Read SNM (mV)")
    assert snm[("code 3", "ss")] == "331.0"
    assert snm[("code 3", "fs")] == "334.0"
    assert snm[("code 4", "tt")] == "340.0"
    vddwl = cells(text, "VDD_WL at the word-line peak")
    assert vddwl[("code 0", "tt")] == "98.00"
    assert vddwl[("code 7", "sf")] == "77.30"
    margin = cells(text, "Write margin (% of VDD), schematic, no mismatch")
    assert margin[("code 1", "ff")] == "36.4"
    assert margin[("code 6", "ss")] == "16.2"
    model = cells(text, "Model bench per corner")
    assert model[("ss", "split at sae (mV)")] == "950"
    assert model[("fs", "access (ns)")] == "6.40"
    assert model[("ss", "floor of write_unsafe")] == "6"
    assert model[("fs", "floor of write_unsafe")] == "5"
    assert "no write-margin samples" in text


def test_sample_lows_land_in_their_cells():
    lows = {corner: (50, [41.0 - 5 * code - index for code in range(8)])
            for index, corner in enumerate(plot_datasheet.CORNERS)}
    lows["fs"] = (50, [20.0, 15.0, 12.0, 9.0, 11.0, 12.0, 13.0, 14.0])
    text = plot_datasheet.markdown(plot_datasheet.spec_figures(SPEC), lows)
    sampled = cells(text, "mean - 3 sigma of 50 mismatch samples")
    assert sampled[("code 3", "ss")] == "25.0"
    assert sampled[("code 3", "ff")] == "24.0"
    model = cells(text, "Model bench per corner")
    # tt falls below the 10% guard at code 7, fs at code 3 though it recovers
    assert model[("tt", "write-safe floor, mean - 3 bounded sigma")] == "6"
    assert model[("fs", "write-safe floor, mean - 3 bounded sigma")] == "2"


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="no snm_code3_mv"):
        plot_datasheet.corner_figures(SPEC / "model" / "ss" / "command.log", CASES / "missing_figure.log")


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="write_margin_code5_pct reads '20,.200'"):
        plot_datasheet.corner_figures(SPEC / "model" / "ss" / "command.log", CASES / "garbled_value.log")


def test_conflicting_repeat_fails():
    text = (SPEC / "floor" / "tt" / "command.log").read_text() + "snm_code2_mv = 999.00\n"
    with pytest.raises(MeasureError, match="snm_code2_mv is given twice"):
        plot_datasheet.parse_figures(text, "test")


def test_missing_corner_fails(tmp_path):
    shutil.copytree(SPEC, tmp_path / "spec")
    shutil.rmtree(tmp_path / "spec" / "model" / "sf")
    with pytest.raises(MeasureError, match="no model bench run at sf"):
        plot_datasheet.spec_figures(tmp_path / "spec")
    result = run_script(tmp_path / "spec", "--no-plots")
    assert result.returncode != 0
    assert "no model bench run at sf" in result.stderr
    assert result.stdout == ""


def test_missing_log_fails(tmp_path):
    shutil.copytree(SPEC, tmp_path / "spec")
    (tmp_path / "spec" / "model" / "ff" / "command.log").unlink()
    with pytest.raises(MeasureError, match="model/ff/command.log"):
        plot_datasheet.spec_figures(tmp_path / "spec")


def test_missing_floor_run_fails(tmp_path):
    shutil.copytree(SPEC, tmp_path / "spec")
    shutil.rmtree(tmp_path / "spec" / "floor" / "fs")
    with pytest.raises(MeasureError, match="no floor bench run at fs"):
        plot_datasheet.spec_figures(tmp_path / "spec")


def test_floor_that_is_no_code_fails(tmp_path):
    floor_log = tmp_path / "floor.log"
    floor_log.write_text((SPEC / "floor" / "tt" / "command.log").read_text().replace(
        "write_floor_4p5sigma = 7", "write_floor_4p5sigma = 6.5"))
    with pytest.raises(MeasureError, match="write_floor_4p5sigma is 6.5, not a code"):
        plot_datasheet.corner_figures(SPEC / "model" / "tt" / "command.log", floor_log)


def test_samples_at_some_corners_fail(tmp_path):
    shutil.copytree(SPEC, tmp_path / "spec")
    for sample in (1, 2):
        write_sweeps(tmp_path / "spec" / "write_margin" / f"tt_sample_{sample}", TRIPS)
    with pytest.raises(MeasureError, match="no samples at ss, ff, sf, fs"):
        plot_datasheet.sample_lows(tmp_path / "spec")


def test_tables_without_samples():
    assert plot_datasheet.sample_lows(SPEC) is None
    result = run_script(SPEC, "--no-plots")
    assert result.returncode == 0, result.stderr
    assert cells(result.stdout, "Read SNM (mV)")[("code 3", "ss")] == "331.0"


def write_samples(folder, corner, figures):
    for index, values in enumerate(figures, start=1):
        sample = folder / f"{corner}_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_array_sigma_tables_take_the_floor_at_4p5_sigma(tmp_path):
    # every code has mean 20% - 4 x code and sigma 0.5, bounded at 3.08 x 0.5 for three samples, so mean - 4.5
    # bounded sigma is 13.07 - 4 x code: floor 0, where the sample sigma would give 17.75 - 4 x code and floor 1
    for corner in plot_datasheet.CORNERS:
        margins = [{f"margin_code{code}_pct": 20.0 - 4 * code + offset for code in range(8)}
                   for offset in (-0.5, 0, 0.5)]
        write_samples(tmp_path / "write_margin", corner, margins)
        write_samples(tmp_path / "snm", corner, [{"read_snm_mv": 300 + offset, "halfsel_snm_mv": 200 + offset}
                                                 for offset in (-20, 0, 20)])
    text = plot_datasheet.array_sigma_tables(tmp_path)
    assert "| write-safe floor | 0 | 0 | 0 | 0 | 0 |" in text
    assert "| code 0 | 13.1 | 13.1 | 13.1 | 13.1 | 13.1 |" in text
    # SNM mean 300, sigma 20, at the sample sigma
    assert "| read_snm_mv, mean - 3 sigma | 240 | 240 | 240 | 240 | 240 |" in text
    assert "| read_snm_mv, mean - 4.5 sigma | 210 | 210 | 210 | 210 | 210 |" in text


def test_array_sigma_tables_need_every_corner(tmp_path):
    write_samples(tmp_path / "write_margin", "tt", [{f"margin_code{code}_pct": 30.0 for code in range(8)}] * 2)
    write_samples(tmp_path / "snm", "tt", [{"read_snm_mv": 300, "halfsel_snm_mv": 200}] * 2)
    with pytest.raises(MeasureError, match="no write-margin or SNM samples at ss"):
        plot_datasheet.array_sigma_tables(tmp_path)
