import pathlib
import subprocess
import sys

import pytest

from measure import timed_write
from measure.wrdata import MeasureError
from tests.tables import write_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.62
STEP_NS = 0.01


def ramp(time, start, width, low, high):
    if time <= start:
        return low
    if time >= start + width:
        return high
    return low + (high - low) * (time - start) / width


def table(writes, end_ns=None, disturbs=()):
    """Word-line pulses with their cells' flips.

    Each write is (rise_ns, fall_ns, column, bit, flip_ns or None, peak volts, fall width in ns), and may
    end with the time wde starts to fall in ns. The word line rises over 0.5 ns and falls linearly over
    the fall width, so it passes half its peak halfway down. wde rises over 0.2 ns from 0.5 ns before the
    word line and falls over 0.4 ns, so it passes VDD/2 0.2 ns after it starts to fall, by default when
    the word line is down. A flip swaps q and qb linearly over 0.2 ns centred on flip_ns. Cell r0c0
    starts at 0 and r0c1 at 1. A disturb (column, bit, time_ns) flips a cell with no word line.
    """
    end_ns = end_ns or writes[-1][1] + 10
    flips = [(write[2], write[3], write[4]) for write in writes if write[4] is not None]
    flips = sorted(flips + list(disturbs), key=lambda flip: flip[2])
    columns = {name: [] for name in timed_write.COLUMNS}
    for step in range(round(end_ns / STEP_NS) + 1):
        now = step * STEP_NS
        wordline, enable, address, data = 0.0, 0.0, 0.0, 0.0
        for rise, fall, column, bit, _, peak, width, *rest in writes:
            enable_fall = rest[0] if rest else fall + width
            if now >= rise - 2:
                address, data = VDD * column, VDD * bit
            if rise <= now <= fall + width:
                wordline = ramp(now, rise, 0.5, 0, peak) if now < fall else ramp(now, fall, width, peak, 0)
            if rise - 0.5 <= now < enable_fall:
                enable = ramp(now, rise - 0.5, 0.2, 0, VDD)
            elif enable_fall <= now <= enable_fall + 0.4:
                enable = ramp(now, enable_fall, 0.4, VDD, 0)
        row = {"time": now * 1e-9, "v(clk)": 0.0, "v(vdd)": VDD, "v(addr0)": address, "v(din0)": data,
               "v(wde)": enable, "v(wl0)": wordline}
        for column, cell in enumerate(timed_write.CELLS):
            q = VDD * column
            for flipped, bit, flip in flips:
                if flipped == column:
                    q = ramp(now, flip - 0.1, 0.2, q, VDD * bit)
            row[f"v({cell}.q)"] = q
            row[f"v({cell}.qb)"] = VDD - q
        for name, value in row.items():
            columns[name].append(value)
    return columns


def margins(results):
    return [None if result[3] is None else result[3] * 1e9 for result in results]


def test_known_answer():
    # flip at 4.0 ns, word line at half its peak at 5.1 ns
    results, values = timed_write.figures(table([(3.0, 5.0, 0, 1, 4.0, 1.2, 0.2)]))
    assert margins(results) == [pytest.approx(1.1, abs=0.005)]
    assert values == {"errors": 0.0, "margin_ns": pytest.approx(1.1, abs=0.005),
                      "wordline_peak_pct": pytest.approx(100 * 1.2 / VDD)}
    assert results[0][1:3] == ("xr0c0", 1)


def test_fall_is_taken_at_half_the_word_line_own_peak():
    # a 1.2 V word line falling over 1 ns is at 0.6 V 0.5 ns into its fall, at VDD / 2 only 0.25 ns in
    results, _ = timed_write.figures(table([(3.0, 5.0, 0, 1, 4.0, 1.2, 1.0)]))
    assert margins(results) == [pytest.approx(1.5, abs=0.005)]


@pytest.mark.parametrize("first, second", [((4.0, 1.1), (24.6, 0.5)), ((4.5, 0.6), (24.0, 1.1))])
def test_smallest_margin_in_both_orders(first, second):
    writes = [(3.0, 5.0, 0, 1, first[0], 1.2, 0.2), (23.0, 25.0, 1, 0, second[0], 1.2, 0.2)]
    results, values = timed_write.figures(table(writes))
    assert margins(results) == [pytest.approx(first[1], abs=0.005), pytest.approx(second[1], abs=0.005)]
    assert [result[1:3] for result in results] == [("xr0c0", 1), ("xr0c1", 0)]
    assert values["margin_ns"] == pytest.approx(min(first[1], second[1]), abs=0.005)


@pytest.mark.parametrize("enable_fall, margin, edge", [(4.4, 0.6, "wde"), (5.0, 1.1, "word line")])
def test_drive_ends_at_the_earlier_fall(enable_fall, margin, edge):
    # flip at 4.0 ns, the word line at half its peak at 5.1 ns, wde at VDD/2 0.2 ns after it starts to fall
    results, values = timed_write.figures(table([(3.0, 5.0, 0, 1, 4.0, 1.2, 0.2, enable_fall)]))
    assert margins(results) == [pytest.approx(margin, abs=0.005)]
    assert results[0][5] == edge
    assert values["margin_ns"] == pytest.approx(margin, abs=0.005)


@pytest.mark.parametrize("first, second", [((4.4, 0.6), (24.7, 0.9)), ((4.7, 0.9), (24.4, 0.6))])
def test_smallest_margin_to_wde_in_both_orders(first, second):
    # both cells flip at 4.0 and 24.0 ns, before wde falls
    writes = [(3.0, 5.0, 0, 1, 4.0, 1.2, 0.2, first[0]), (23.0, 25.0, 1, 0, 24.0, 1.2, 0.2, second[0])]
    results, values = timed_write.figures(table(writes))
    assert margins(results) == [pytest.approx(first[1], abs=0.005), pytest.approx(second[1], abs=0.005)]
    assert [result[5] for result in results] == ["wde", "wde"]
    assert values["margin_ns"] == pytest.approx(0.6, abs=0.005)


def test_wde_that_does_not_fall_within_the_run_fails():
    with pytest.raises(MeasureError, match="wde does not fall"):
        timed_write.figures(table([(3.0, 5.0, 0, 1, 4.0, 1.2, 0.2, 20.0)], end_ns=15.0))


def test_flip_after_the_fall_is_negative():
    results, values = timed_write.figures(table([(3.0, 5.0, 0, 1, 5.5, 1.2, 0.2)]))
    assert values["margin_ns"] == pytest.approx(-0.4, abs=0.005)


def test_cell_that_does_not_flip_is_an_error():
    writes = [(3.0, 5.0, 0, 1, 4.0, 1.2, 0.2), (23.0, 25.0, 1, 0, None, 1.2, 0.2)]
    results, values = timed_write.figures(table(writes))
    assert margins(results) == [pytest.approx(1.1, abs=0.005), None]
    assert values["errors"] == 1.0
    assert "margin_ns" not in values


@pytest.mark.parametrize("peaks", [(1.2, 1.35), (1.35, 1.2)])
def test_lowest_word_line_peak_in_both_orders(peaks):
    writes = [(3.0, 5.0, 0, 1, 4.0, peaks[0], 0.2), (23.0, 25.0, 1, 0, None, peaks[1], 0.2)]
    _, values = timed_write.figures(table(writes))
    assert values["wordline_peak_pct"] == pytest.approx(100 * 1.2 / VDD)


def test_cell_that_flips_back_is_an_error():
    # written to 1 at 4.0 ns, back to 0 at 8.0 ns after its word line fell
    _, values = timed_write.figures(table([(3.0, 5.0, 0, 1, 4.0, 1.2, 0.2)], disturbs=[(0, 0, 8.0)]))
    assert values["errors"] == 1.0
    assert "margin_ns" not in values


def test_write_into_a_cell_that_already_holds_the_bit_fails():
    with pytest.raises(MeasureError, match="already holds 1"):
        timed_write.figures(table([(3.0, 5.0, 1, 1, None, 1.2, 0.2)]))


def test_word_line_that_never_rises_fails():
    with pytest.raises(MeasureError, match="never rises"):
        timed_write.figures(table([(3.0, 5.0, 0, 1, 4.0, 0.3, 0.2)]))


def test_pulse_cut_off_by_the_end_fails():
    with pytest.raises(MeasureError, match="does not end"):
        timed_write.figures(table([(3.0, 5.0, 0, 1, 4.0, 1.2, 0.2)], end_ns=4.5))


def run_script(folder):
    return subprocess.run([sys.executable, "-m", "measure.timed_write", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_script_prints_both_figures(tmp_path):
    writes = [(3.0, 5.0, 0, 1, 4.0, 1.2, 0.2), (23.0, 25.0, 1, 0, 24.3, 1.2, 0.2)]
    write_table(tmp_path / timed_write.TABLE, table(writes))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(values["errors"]) == 0
    assert float(values["margin_ns"]) == pytest.approx(0.8, abs=0.005)


@pytest.mark.parametrize("folder, message", [("timed_write_garbled", "not a number"),
                                             ("timed_write_missing_cell", "no column v(xr0c1.qb)"),
                                             ("timed_write_missing_wde", "no column v(wde)"),
                                             ("timed_write_absent", "cannot read")])
def test_script_fails_on_bad_input(folder, message):
    result = run_script(CASES / folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def settle_table(cut_ns, needs_ns, wordline_delay_ns=0.3):
    """One run of the settle sweep: wde falls over 0.2 ns from the cut and the word line over 0.2 ns from
    the delay after it, so each is at its own half 0.1 ns into its fall. Each cell flips at 1.70 ns (xone)
    or 1.75 ns (xzero) when the cut comes at or after its own needs_ns."""
    columns = {name: [] for name in timed_write.SETTLE_COLUMNS}
    wordline_cut = cut_ns + wordline_delay_ns
    for step in range(round(4.0 / STEP_NS) + 1):
        now = step * STEP_NS
        enable = ramp(now, 1.0, 0.1, 0, VDD) if now < cut_ns else ramp(now, cut_ns, 0.2, VDD, 0)
        wordline = ramp(now, 1.0, 0.5, 0, 1.2) if now < wordline_cut else ramp(now, wordline_cut, 0.2, 1.2, 0)
        one = ramp(now, 1.6, 0.2, 0, VDD) if cut_ns >= needs_ns[0] else 0.0
        zero = ramp(now, 1.65, 0.2, VDD, 0) if cut_ns >= needs_ns[1] else VDD
        row = {"time": now * 1e-9, "v(vdd)": VDD, "v(fall_time)": cut_ns, "v(wde)": enable, "v(wl)": wordline,
               "v(xone.q)": one, "v(xone.qb)": VDD - one, "v(xzero.q)": zero, "v(xzero.qb)": VDD - zero}
        for name, value in row.items():
            columns[name].append(value)
    return columns


@pytest.mark.parametrize("wordline_delay_ns", [0.3, -0.05])
@pytest.mark.parametrize("needs_ns", [(1.65, 1.72), (1.72, 1.65)])
def test_settle_cut_known_answer(needs_ns, wordline_delay_ns):
    cuts = [1.5 + 0.02 * step for step in range(20)]
    tables = [settle_table(cut, needs_ns, wordline_delay_ns) for cut in reversed(cuts)]
    result = timed_write.settle_cut(tables)
    # the first cut at or after each need, with the earlier of wde and the word line at its half 0.1 ns later
    expected = {"xone": min(cut for cut in cuts if cut >= needs_ns[0] - 1e-9),
                "xzero": min(cut for cut in cuts if cut >= needs_ns[1] - 1e-9)}
    for cell, flip in (("xone", 1.70), ("xzero", 1.75)):
        cut, margin = result[cell]
        assert cut == pytest.approx(expected[cell])
        ended = expected[cell] + min(0.0, wordline_delay_ns) + 0.1
        assert margin * 1e9 == pytest.approx(ended - flip, abs=0.002)


def test_settle_sweep_that_starts_too_late_fails():
    tables = [settle_table(1.8 + 0.02 * step, (1.65, 1.65)) for step in range(5)]
    with pytest.raises(MeasureError, match="starts too late"):
        timed_write.settle_cut(tables)


def test_settle_sweep_that_never_writes_fails():
    tables = [settle_table(1.5 + 0.02 * step, (1.65, 9.0)) for step in range(20)]
    with pytest.raises(MeasureError, match="xzero is not written"):
        timed_write.settle_cut(tables)


def test_settle_run_without_a_wde_fall_fails():
    tables = [settle_table(1.5 + 0.02 * step, (1.65, 1.65)) for step in range(20)]
    tables[3]["v(wde)"] = [VDD] * len(tables[3]["v(wde)"])
    with pytest.raises(MeasureError, match="cut at 1.560 ns: wde does not fall"):
        timed_write.settle_cut(tables)


def test_settle_script_fails_on_a_missing_wde_column(tmp_path):
    run = tmp_path / "0"
    run.mkdir()
    for step in range(20):
        columns = settle_table(1.5 + 0.02 * step, (1.65, 1.72))
        del columns["v(wde)"]
        write_table(run / f"settle_{step}.dat", columns)
    result = subprocess.run([sys.executable, "-m", "measure.timed_write", "--settle", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no column v(wde)" in result.stderr
    assert "settle_ns" not in result.stdout
