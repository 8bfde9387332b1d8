import pathlib
import re
import subprocess
import sys

import pytest

from measure import decode
from measure.wrdata import MeasureError, read
from tests.tables import write_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
NS = 1e-9
DELAYS = [0.20 + 0.005 * slot for slot in range(16)]


def ramps(points, when):
    """Piecewise-linear value at when, from (time in ns, volts) breakpoints."""
    if when <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if when <= t1:
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def table_for(delays=DELAYS, dips=(), stuck=(), early=(), late=()):
    """Slot k addresses row k. dips holds (slot, row) pairs where an idle row falls to 0.8 V;
    stuck, early and late hold slots whose addressed row never falls, falls before wle or after it."""
    wle = [(0.0, 0.0)]
    rows = {row: [(0.0, VDD)] for row in range(16)}
    for slot in range(16):
        start = 10.0 * slot
        wle += [(start + 2.5, 0.0), (start + 2.6, VDD), (start + 5.0, VDD), (start + 5.1, 0.0)]
        fall = start + 2.55 + delays[slot]
        if slot in early:
            fall = start + 1.0
        if slot in late:
            fall = start + 5.5
        if slot not in stuck:
            back = max(start + 5.1, fall + 0.1)
            rows[slot] += [(fall - 0.05, VDD), (fall + 0.05, 0.0), (back, 0.0), (back + 0.1, VDD)]
        for dip_slot, row in dips:
            if dip_slot == slot:
                rows[row] += [(start + 3.0, VDD), (start + 3.2, 0.8), (start + 3.4, VDD)]
    for row in rows.values():
        row.append((160.0, VDD))
    wle.append((160.0, 0.0))

    times = sorted({0.0, 160.0} | {when for when, _ in wle}
                   | {when for row in rows.values() for when, _ in row})
    table = {"time": [when * NS for when in times], "v(vdd)": [VDD] * len(times),
             "v(wle)": [ramps(wle, when) for when in times]}
    for row in range(16):
        table[f"v(dec_n{row})"] = [ramps(rows[row], when) for when in times]
    return table


def test_clean_table_known_answer():
    result = decode.figures(table_for())
    assert result["errors"] == 0
    assert result["delay_ns"] == pytest.approx(0.275, abs=1e-3)


@pytest.mark.parametrize("worst", [2, 13])
def test_worst_delay_either_order(worst):
    delays = [0.2] * 16
    delays[worst] = 0.4
    delays[15 - worst] = 0.3
    assert decode.figures(table_for(delays))["delay_ns"] == pytest.approx(0.4, abs=1e-3)


def test_wrong_rows_counted_per_slot():
    result = decode.figures(table_for(dips=[(2, 9), (2, 10), (11, 0)], stuck=[7]))
    assert result["errors"] == 4
    # the stuck slot's delay drops out, the worst is the last slot's
    assert result["delay_ns"] == pytest.approx(0.275, abs=1e-3)


def test_fall_outside_window_is_wrong():
    assert decode.figures(table_for(early=[4]))["errors"] == 1
    assert decode.figures(table_for(late=[4]))["errors"] == 1
    assert [slot["wrong"] for slot in decode.slots(table_for(late=[4]))][4] == [4]


def test_no_wle_fails():
    table = table_for()
    table["v(wle)"] = [0.0] * len(table["time"])
    with pytest.raises(MeasureError, match="wle does not rise"):
        decode.figures(table)


def test_short_table_fails():
    table = table_for()
    keep = sum(1 for when in table["time"] if when <= 150 * NS)
    short = {name: values[:keep] for name, values in table.items()}
    with pytest.raises(MeasureError, match="the table ends at"):
        decode.figures(short)


def run_script(folder):
    return subprocess.run([sys.executable, "-m", "measure.decode", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("case, errors", [("decode_good", 0), ("decode_dip", 1),
                                          ("decode_stuck", 1), ("decode_early", 1)])
def test_cases_print_figures(tmp_path, case, errors):
    (tmp_path / "decode.dat").write_text((CASES / f"{case}.dat").read_text())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"errors = {errors}\n" in result.stdout
    assert "delay_ns = 0.2750" in result.stdout


@pytest.mark.parametrize("case, message", [("decode_missing_row", "no column v\\(dec_n11\\)"),
                                           ("decode_garbled", "not a number")])
def test_bad_cases_fail(tmp_path, case, message):
    (tmp_path / "decode.dat").write_text((CASES / f"{case}.dat").read_text())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "errors" not in result.stdout and "delay_ns" not in result.stdout
    assert re.search(message, result.stderr)


def test_cases_match_their_generator():
    good = read(CASES / "decode_good.dat", decode.COLUMNS)
    assert good["time"] == pytest.approx(table_for()["time"], rel=1e-6)
