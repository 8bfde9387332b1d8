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
    assert "Write margin (% of VDD), worse direction: not run" in text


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
