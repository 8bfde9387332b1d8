import importlib.util
import pathlib
import subprocess
import sys

import pytest

from measure.wrdata import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("aging_table", ROOT / "scripts" / "aging_table.py")
aging_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(aging_table)


def write_run(folder, printed, deck_printed=None):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in (deck_printed or {}).items()))
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))


def snm_figures(read_mv, half_mv):
    printed = {}
    for code in range(aging_table.CODES):
        printed[f"read_snm_code{code}_mv"] = read_mv(code)
        printed[f"halfsel_snm_code{code}_mv"] = half_mv(code)
    return printed


def write_samples(root, corner, shift_mv, read_mv, half_mv, count=4):
    # two values a code, mean at the figure and a sample sigma of 2 mV
    for index in range(1, count + 1):
        offset = 2 * (1 if index % 2 else -1) * ((count - 1) / count) ** 0.5
        folder = root / "snm" / corner / "spec" / "snm_codes" / f"{corner}_dvp_{shift_mv / 1000}_sample_{index}"
        write_run(folder, snm_figures(lambda code: read_mv(code) + offset, lambda code: half_mv(code) + offset))


def write_margin_samples(root, corner, shift_mv, over, back, count=4):
    # over and back give (mean, offset) per code and sample index
    for index in range(1, count + 1):
        sign = 1 if index % 2 else -1
        name = f"{corner}_back_sweep_1.0_dvp_{shift_mv / 1000}_sample_{index}"
        printed = {}
        for code in range(aging_table.CODES):
            mean, offset = over(code)
            printed[f"margin_code{code}_pct"] = mean + sign * offset
            mean, offset = back(code)
            printed[f"back_code{code}_pct"] = mean - sign * offset
        write_run(root / "write" / corner / "spec" / "write_margin" / name, printed)


def bounded(offset, count=4):
    # 4.5 bounded sigma of the alternating offsets of write_margin_samples
    deviation = offset * (count / (count - 1)) ** 0.5
    return 4.5 * deviation * aging_table.samples.sigma_bound(count)


def write_section(text, corner):
    section = text.split(f"Write margin (% of VDD), lower direction at {corner}")[1].split("\n\n")[1]
    return {line.split(" | ")[0].strip("| "): line.strip("| ").split(" | ")[1:] for line in section.splitlines()[2:]}


def test_write_margin_takes_the_lower_direction_in_both_orders(tmp_path):
    # over lower at codes 0 to 3, back lower at codes 4 to 7
    for shift in aging_table.SHIFTS_MV:
        write_margin_samples(tmp_path, "fs", shift, lambda code: (30, 1.0),
                             lambda code: (35 if code < 4 else 22, 0.5))
    write_samples(tmp_path, "fs", 0, lambda code: 300, lambda code: 300)
    rows = write_section(aging_table.report(tmp_path), "fs")
    assert rows["0"][0] == f"{30 - bounded(1.0):.2f}"
    assert rows["3"][4] == f"{30 - bounded(1.0):.2f}"
    assert rows["4"][0] == f"{22 - bounded(0.5):.2f}"
    assert rows["7"][4] == f"{22 - bounded(0.5):.2f}"


def test_write_margin_takes_the_lower_tail_not_the_lower_mean(tmp_path):
    # over has the lower mean and back the wider spread
    for shift in aging_table.SHIFTS_MV:
        write_margin_samples(tmp_path, "sf", shift, lambda code: (25, 0.2), lambda code: (28, 1.0))
    write_samples(tmp_path, "sf", 0, lambda code: 300, lambda code: 300)
    rows = write_section(aging_table.report(tmp_path), "sf")
    assert rows["2"][2] == f"{28 - bounded(1.0):.2f}"


def test_write_margin_is_not_the_spread_of_the_per_sample_worse(tmp_path):
    # Both directions at 20% move in opposite ways by 2% per sample, so the
    # per-sample worse is 18% with no spread at all, while each direction on
    # its own has a sigma of 2.3%.
    for shift in aging_table.SHIFTS_MV:
        write_margin_samples(tmp_path, "tt", shift, lambda code: (20, 2.0), lambda code: (20, 2.0))
    write_samples(tmp_path, "tt", 0, lambda code: 300, lambda code: 300)
    rows = write_section(aging_table.report(tmp_path), "tt")
    assert rows["0"][0] == f"{20 - bounded(2.0):.2f}"
    assert float(rows["0"][0]) < 18 - 5


def test_missing_back_figure_fails(tmp_path):
    for shift in aging_table.SHIFTS_MV:
        write_margin_samples(tmp_path, "fs", shift, lambda code: (30, 1.0), lambda code: (30, 1.0))
    write_samples(tmp_path, "fs", 0, lambda code: 300, lambda code: 300)
    post = tmp_path / "write" / "fs" / "spec" / "write_margin" / "fs_back_sweep_1.0_dvp_0.05_sample_2" / "post.log"
    post.write_text("".join(line + "\n" for line in post.read_text().splitlines() if "back_code5" not in line))
    with pytest.raises(MeasureError, match="1 of 4 runs print no back_code5_pct"):
        aging_table.report(tmp_path)


def test_floor_and_write_code_budget(tmp_path):
    # write margin 40% at code 0, 4% less a code and 5% less per 25 mV, less
    # 5.9% at 4.5 bounded sigma; the half-selected SNM of code 1 misses its
    # limit from 50 mV, where its write margin still holds
    for shift in aging_table.SHIFTS_MV:
        write_margin_samples(tmp_path, "ss", shift, lambda code, s=shift: (40 - 4 * code - s / 5, 0.5),
                             lambda code, s=shift: (41 - 4 * code - s / 5, 0.5))
        write_samples(tmp_path, "ss", shift, lambda code: 300, lambda code, s=shift: 300 - 5 * s if code == 1 else 300)
    text = aging_table.report(tmp_path)
    floors = text.split("Write-safe floor")[1].split("\n\n")[1].splitlines()
    assert floors[0] == "| corner | 0 mV | 25 mV | 50 mV | 75 mV | 100 mV |"
    assert floors[2] == "| ss | 6 | 4 | 3 | 2 | 1 |"
    budget = text.split("Aging budget of a write code")[1].split("\n\n")[1].splitlines()
    rows = {line.split(" | ")[0].strip("| "): line.strip("| ").split(" | ")[1:] for line in budget[2:]}
    assert rows["0"][1] == "> 100"
    assert rows["1"][1] == "50"
    assert rows["4"] == ["not run", "50", "not run", "not run", "not run"]
    assert rows["6"][1] == "25"
    assert rows["7"][1] == "0"


def test_run_folder_names():
    assert aging_table.settings("tt_dvp_0.025_sample_10") == ("tt", 25, (), 10)
    assert aging_table.settings("fs_back_sweep_1.0_dvp_0.1") == ("fs", 100, (("back_sweep", 1.0),), None)
    for name in ("tt_sample_3", "tt_back_sweep_1.0_sample_3", "tables"):
        with pytest.raises(MeasureError, match="not a run folder at a dvp"):
            aging_table.settings(name)


def test_runs_that_differ_in_other_settings_fail(tmp_path):
    write_run(tmp_path / "fs_back_sweep_1.0_dvp_0.05_sample_1", {"margin_code0_pct": 30})
    write_run(tmp_path / "fs_back_sweep_0.0_dvp_0.05_sample_2", {"margin_code0_pct": 31})
    with pytest.raises(MeasureError, match="differ in"):
        aging_table.runs(tmp_path)


def test_stray_folder_fails(tmp_path):
    write_run(tmp_path / "tt_dvp_0.0_sample_1", {"read_snm_mv": 280})
    (tmp_path / "old").mkdir()
    with pytest.raises(MeasureError, match="old is not a run folder"):
        aging_table.runs(tmp_path)


def test_budget_is_the_first_step_under_the_limit():
    assert aging_table.budget({0: 80, 25: 60, 50: 45, 75: 55, 100: 40}, 50) == 50
    assert aging_table.budget({0: 80, 25: 60}, 50) is None
    assert aging_table.budget({0: 40, 25: 60}, 50) == 0


def test_low_takes_the_bounded_sigma():
    values = [100.0, 110.0] * 25
    mean, deviation = 105.0, aging_table.samples.spread(values)[1]
    bounded = deviation * aging_table.samples.sigma_bound(50)
    assert bounded > deviation
    assert aging_table.low(values) == pytest.approx(mean - 4.5 * bounded)


def test_report_gives_budget_per_corner_and_code(tmp_path):
    # read SNM falls 1 mV per mV of shift from 100 mV plus 12 mV a code, less
    # about 20 mV at 4.5 bounded sigma; the half-selected SNM never reaches its limit
    for shift in aging_table.SHIFTS_MV:
        write_samples(tmp_path, "tt", shift, lambda code, s=shift: 100 + 12 * code - s, lambda code: 400)
    text = aging_table.report(tmp_path)
    low = {shift: 100 - shift - 4.5 * 2 * aging_table.samples.sigma_bound(4) for shift in aging_table.SHIFTS_MV}
    assert f"| 0 | {low[0]:.1f} | {low[25]:.1f} |" in text
    budget = text.split("Aging budget (mV of dVp), read SNM")[1].split("\n\n")[1]
    rows = {line.split(" | ")[0].strip("| "): line.split(" | ")[1] for line in budget.splitlines()[2:]}
    assert rows["0"] == "50"
    assert rows["3"] == "75"
    assert rows["7"] == "> 100"
    half = text.split("Aging budget (mV of dVp), half-selected SNM")[1].split("\n\n")[1]
    assert "> 100" in half.splitlines()[2]
    assert "Write margin (% of VDD), lower direction: not run" in text


def test_runs_split_nominal_and_samples(tmp_path):
    write_run(tmp_path / "sf_dvp_0.05", {"read_snm_mv": 300}, {"read_vddwl_mv": 1200})
    write_run(tmp_path / "sf_dvp_0.05_sample_1", {"read_snm_mv": 280})
    write_run(tmp_path / "sf_dvp_0.05_sample_2", {"read_snm_mv": 290})
    nominal, sampled = aging_table.runs(tmp_path)
    assert nominal[("sf", 50)] == [{"read_snm_mv": 300, "read_vddwl_mv": 1200}]
    assert sorted(row["read_snm_mv"] for row in sampled[("sf", 50)]) == [280, 290]


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path / "tt_dvp_0.0_sample_1", {"read_snm_mv": 280})
    write_run(tmp_path / "tt_dvp_0.0_sample_2", {"halfsel_snm_mv": 290})
    _, sampled = aging_table.runs(tmp_path)
    with pytest.raises(MeasureError, match="print no read_snm_mv"):
        aging_table.column(sampled[("tt", 0)], "read_snm_mv")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no runs"):
        aging_table.runs(tmp_path)


@pytest.mark.parametrize("case, message", [("aging_garbled", "is not a number"), ("aging_no_post", "is missing")])
def test_script_fails_on_bad_runs(case, message):
    result = subprocess.run([sys.executable, "scripts/aging_table.py", "--row", "read_snm_mv",
                             str(CASES / case)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert "mean" not in result.stdout
