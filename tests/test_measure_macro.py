import json
import os
import pathlib
import subprocess
import sys

import pytest

from measure import macro
from measure.wrdata import MeasureError, read

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
NS = 1e-9


def ramp(time, start, rising, length=0.1):
    """0 to VDD (or back) between start and start + length, in ns."""
    values = []
    for when in time:
        share = min(max((when / NS - start) / length, 0.0), 1.0)
        values.append(VDD * (share if rising else 1.0 - share))
    return values


def table_with(dout_times, old=0x00, new=0xFF):
    time = [step * 0.01 * NS for step in range(3001)]
    table = {"time": time, "v(vdd)": [VDD] * len(time), "v(clk)": ramp(time, 10.0, True),
             "v(pd)": ramp(time, 7.0, False)}
    for bit in range(8):
        was, wanted = (old >> bit) & 1, (new >> bit) & 1
        if was == wanted:
            table[f"v(dout{bit})"] = [VDD * wanted] * len(time)
        else:
            table[f"v(dout{bit})"] = ramp(time, dout_times[bit], bool(wanted), 0.2)
    return table


def expect_for(data, edge=10.0):
    return {"reads": [{"edge_ns": edge, "address": 0, "data": data, "timed": True}], "pd_fall_ns": 7.0}


def test_access_time_known_answer():
    times = [15.0 + 0.1 * bit for bit in range(8)]
    table = table_with(times, 0x00, 0xFF)
    # clock crosses half VDD at 10.05 ns, the last bit at 15.7 + 0.1 ns
    assert macro.access_time(table, expect_for(0xFF)) == pytest.approx(5.75, abs=0.005)


def test_access_time_falling_bits():
    times = [14.0] * 8
    table = table_with(times, 0xFF, 0x00)
    assert macro.access_time(table, expect_for(0x00)) == pytest.approx(4.05, abs=0.005)


@pytest.mark.parametrize("slow_bit", [0, 7])
def test_access_time_takes_last_bit_in_either_order(slow_bit):
    times = [14.0] * 8
    times[slow_bit] = 17.0
    table = table_with(times, 0x5A, 0xA5)
    assert macro.access_time(table, expect_for(0xA5)) == pytest.approx(7.05, abs=0.005)


def test_bit_that_does_not_turn_over_fails():
    times = [14.0] * 8
    table = table_with(times, 0x00, 0xFF)
    table["v(dout3)"] = [0.0] * len(table["time"])
    with pytest.raises(MeasureError, match="dout3 never turns over"):
        macro.access_time(table, expect_for(0xFF))


def test_stale_bit_fails():
    table = table_with([14.0] * 8, 0x0F, 0xFF)
    with pytest.raises(MeasureError, match="dout0 already holds"):
        macro.access_time(table, expect_for(0xFF))


def test_wake_time_from_pd_fall():
    table = table_with([16.0] * 8, 0x00, 0xFF)
    # pd crosses half VDD at 7.05 ns, the bits at 16.1 ns
    assert macro.wake_time(table, expect_for(0xFF)) == pytest.approx(9.05, abs=0.005)


def test_bit_errors_counts_wrong_bits():
    table = table_with([14.0] * 8, 0x00, 0xFF)
    assert macro.bit_errors(table, expect_for(0xFF)) == 0
    assert macro.bit_errors(table, expect_for(0xF0)) == 4
    assert macro.bit_errors(table, expect_for(0x01)) == 7


def test_mid_rail_bit_is_an_error():
    table = table_with([14.0] * 8, 0x00, 0xFF)
    table["v(dout2)"] = [VDD / 2] * len(table["time"])
    assert macro.bit_errors(table, expect_for(0xFF)) == 1
    assert macro.bit_errors(table, expect_for(0x00)) == 8


@pytest.mark.parametrize("small_bit", [0, 7])
def test_split_at_sense_picks_smallest_and_signs_by_data(small_bit):
    table = table_with([14.0] * 8, 0x00, 0x0F)
    time = table["time"]
    table["sae"] = ramp(time, 15.0, True)
    for bit in range(8):
        split = 0.02 if bit == small_bit else 0.2
        high = 1.8
        low = high - split
        one = (0x0F >> bit) & 1
        table[f"sbl{bit}"] = [high if one else low] * len(time)
        table[f"sblb{bit}"] = [low if one else high] * len(time)
    assert macro.split_at_sense(table, expect_for(0x0F)) == pytest.approx(20.0, abs=0.01)
    table["sbl0"], table["sblb0"] = table["sblb0"], table["sbl0"]
    assert macro.split_at_sense(table, expect_for(0x0F)) == pytest.approx(-200.0 if small_bit else -20.0, abs=0.01)


def test_average_of_known_signal():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    assert macro.average(time, values, 0.0, 3.0) == pytest.approx(4.0 / 3.0)
    assert macro.average(time, values, 1.0, 2.0) == pytest.approx(2.0)
    assert macro.average(time, values, 0.5, 1.5) == pytest.approx(1.75)
    with pytest.raises(MeasureError):
        macro.average(time, values, 2.0, 4.0)


def test_power_is_positive_for_a_drawing_supply():
    time = [0.0, 10 * NS, 20 * NS]
    table = {"time": time, "v(vdd)": [1.8] * 3, "i(vvdd)": [-100e-6] * 3}
    expect = {"window_start_ns": 0.0, "window_end_ns": 20.0}
    assert macro.supply_power(table, "i(vvdd)", expect) == pytest.approx(180.0)


def test_reader_rejects_garbled_and_missing_tables():
    with pytest.raises(MeasureError, match="not a number"):
        read(CASES / "macro_garbled.dat")
    with pytest.raises(MeasureError, match="fields"):
        read(CASES / "macro_short_row.dat")
    with pytest.raises(MeasureError, match="cannot read"):
        read(CASES / "no_such_table.dat")
    with pytest.raises(MeasureError, match="no column"):
        read(CASES / "macro_good.dat", ["v(nothing)"])


def run_cli(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.macro", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_cli_fails_on_missing_table(tmp_path):
    result = run_cli("pattern", tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert "errors" not in result.stdout


def test_cli_fails_on_missing_column(tmp_path):
    (tmp_path / "pattern.dat").write_text((CASES / "macro_good.dat").read_text())
    result = run_cli("pattern", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
