import pathlib
import shutil
import subprocess
import sys

import pytest

from flow import figures
from flow.figures import FigureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
LIBRARIES = ["ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95"]
DUTY = [45, 55]


def reports(tmp_path, replace=None):
    """A copy of the good reports, with some swapped for a case file."""
    folder = tmp_path / "figures"
    shutil.copytree(CASES / "good", folder)
    for name, case in (replace or {}).items():
        shutil.copy(CASES / case, folder / name)
    return folder


def test_known_answer():
    results = figures.figures(CASES / "good", LIBRARIES, DUTY)
    assert results["route_violations"] == 0
    assert results["setup_slack_ns"] == pytest.approx(0.1275, abs=1e-6)
    assert results["hold_slack_ns"] == pytest.approx(0.3423, abs=1e-6)
    assert results["area_um2"] == pytest.approx(3600.0)
    assert results["cells"] == 105
    assert results["setup_report"] == "ss_n40C_1v60_high45"
    assert results["hold_report"].startswith("ff_n40C_1v95")
    assert results["ends"][45]["setup_slack_ns"] == pytest.approx(0.1275, abs=1e-6)
    assert results["ends"][55]["setup_slack_ns"] == pytest.approx(0.2166, abs=1e-6)
    assert results["ends"][55]["hold_slack_ns"] == pytest.approx(0.3423, abs=1e-6)


@pytest.mark.parametrize("order", [LIBRARIES, LIBRARIES[::-1]])
def test_worst_follows_the_values_not_the_names(tmp_path, order):
    # Swapping the slow pair's reports moves the worst setup to the other library.
    folder = reports(tmp_path, {"ss_n40C_1v60_high45.rpt": "good/ss_100C_1v60_high45.rpt",
                                "ss_100C_1v60_high45.rpt": "good/ss_n40C_1v60_high45.rpt"})
    results = figures.figures(folder, order, DUTY)
    assert results["setup_slack_ns"] == pytest.approx(0.1275, abs=1e-6)
    assert results["setup_report"] == "ss_100C_1v60_high45"
    assert results["hold_slack_ns"] == pytest.approx(0.3423, abs=1e-6)


@pytest.mark.parametrize("duty", [DUTY, DUTY[::-1]])
def test_each_end_keeps_its_own_worst(tmp_path, duty):
    folder = reports(tmp_path)
    (folder / "ss_100C_1v60_high55.rpt").write_text("setup_slack_ns = -0.2000\nhold_slack_ns = 0.5000\n")
    (folder / "ff_100C_1v95_high45.rpt").write_text("setup_slack_ns = 1.5000\nhold_slack_ns = 0.1000\n")
    results = figures.figures(folder, LIBRARIES, duty)
    assert results["ends"][55]["setup_slack_ns"] == pytest.approx(-0.2, abs=1e-6)
    assert results["ends"][45]["setup_slack_ns"] == pytest.approx(0.1275, abs=1e-6)
    assert results["ends"][45]["hold_slack_ns"] == pytest.approx(0.1, abs=1e-6)
    assert results["ends"][55]["hold_slack_ns"] == pytest.approx(0.3423, abs=1e-6)
    assert results["setup_slack_ns"] == pytest.approx(-0.2, abs=1e-6)
    assert (results["setup_report"], results["hold_report"]) == ("ss_100C_1v60_high55", "ff_100C_1v95_high45")


def test_negative_slack_is_the_worst(tmp_path):
    folder = reports(tmp_path)
    (folder / "ff_100C_1v95_high55.rpt").write_text("setup_slack_ns = 1.7360\nhold_slack_ns = -0.5000\n")
    results = figures.figures(folder, LIBRARIES, DUTY)
    assert results["hold_slack_ns"] == pytest.approx(-0.5, abs=1e-6)
    assert results["hold_report"] == "ff_100C_1v95_high55"


@pytest.mark.parametrize("name, case, message", [
    ("ss_n40C_1v60_high55.rpt", "missing_hold.rpt", "has no hold_slack_ns"),
    ("ff_n40C_1v95_high45.rpt", "garbled.rpt", "is not 'name = number'"),
    ("ss_100C_1v60_high55.rpt", "untimed.rpt", "not a measured value"),
    ("layout.rpt", "fractional_violations.rpt", "is not a number for route_violations"),
])
def test_bad_report_fails(tmp_path, name, case, message):
    with pytest.raises(FigureError, match=message):
        figures.figures(reports(tmp_path, {name: case}), LIBRARIES, DUTY)


def test_missing_report_fails(tmp_path):
    folder = reports(tmp_path)
    (folder / "ff_100C_1v95_high55.rpt").unlink()
    with pytest.raises(FigureError, match="cannot read"):
        figures.figures(folder, LIBRARIES, DUTY)


def test_nothing_timed_fails():
    with pytest.raises(FigureError, match="no library"):
        figures.figures(CASES / "good", [], DUTY)
    with pytest.raises(FigureError, match="duty cycle"):
        figures.figures(CASES / "good", LIBRARIES, [])


def test_script_prints_figures_or_fails(tmp_path):
    script = ROOT / "flow" / "figures.py"
    arguments = ["--libraries", *LIBRARIES, "--duty", *map(str, DUTY)]
    good = subprocess.run([sys.executable, script, CASES / "good", *arguments], capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.splitlines() == [
        "route_violations = 0", "setup_slack_ns = 0.128", "hold_slack_ns = 0.342",
        "setup_slack_high45_ns = 0.128", "hold_slack_high45_ns = 0.342",
        "setup_slack_high55_ns = 0.217", "hold_slack_high55_ns = 0.342",
        "area_um2 = 3600.0", "cells = 105",
    ]

    folder = reports(tmp_path, {"ss_n40C_1v60_high45.rpt": "missing_hold.rpt"})
    bad = subprocess.run([sys.executable, script, folder, *arguments], capture_output=True, text=True)
    assert bad.returncode == 1
    assert bad.stdout == ""

    no_duty = subprocess.run([sys.executable, script, CASES / "good", "--libraries", *LIBRARIES],
                             capture_output=True, text=True)
    assert no_duty.returncode == 2
    assert no_duty.stdout == ""
