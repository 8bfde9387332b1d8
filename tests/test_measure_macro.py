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


def test_retention_adds_the_controller_supply_and_prints_its_share():
    time = [0.0, 10 * NS, 20 * NS]
    expect = {"window_start_ns": 0.0, "window_end_ns": 20.0,
              "words": [], "reads": []}
    table = {"time": time, "v(clk)": [0.0] * 3, "v(vdd)": [1.8] * 3, "i(vvdd)": [-30e-9] * 3,
             "i(vvddc)": [-12e-9] * 3}
    result = macro.figures("retention", table, expect)
    assert result["i_retention_na"] == pytest.approx(42.0)
    assert result["i_controller_na"] == pytest.approx(12.0)
    expect["pd_fall_ns"] = 30.0
    assert macro.figures("retention", table, expect)["i_retention_na"] == pytest.approx(42.0)
    expect["pd_fall_ns"] = 17.5
    with pytest.raises(MeasureError, match="pd edge"):
        macro.figures("retention", table, expect)
    expect["pd_fall_ns"] = 30.0
    del table["i(vvddc)"]
    with pytest.raises((MeasureError, KeyError)):
        macro.figures("retention", table, expect)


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


PART_CURRENTS = {"i(vvdd)": 60e-9, "i(vvddcol)": 300e-9, "i(vvdddec)": 25e-9, "i(vvddsel)": 7e-9,
                 "i(vvddc)": 140e-9}


def leakage_table(currents=PART_CURRENTS):
    """Each supply draws its current inside 100 to 200 ns and ten times as much outside."""
    time = [0.0, 99 * NS, 100 * NS, 200 * NS, 201 * NS, 300 * NS]
    table = {"time": time}
    for name, amps in currents.items():
        table[name] = [-(amps if 100 * NS <= when <= 200 * NS else 10 * amps) for when in time]
    return table


LEAKAGE_WINDOW = {"window_start_ns": 100.0, "window_end_ns": 200.0}


def test_leakage_known_answer_per_part():
    result = macro.leakage(leakage_table(), LEAKAGE_WINDOW)
    assert result["i_array_na"] == pytest.approx(60.0)
    assert result["i_column_na"] == pytest.approx(300.0)
    assert result["i_decoder_na"] == pytest.approx(25.0)
    assert result["i_selector_na"] == pytest.approx(7.0)
    assert result["i_controller_na"] == pytest.approx(140.0)
    assert result["i_total_na"] == pytest.approx(532.0)


def test_leakage_follows_its_own_column():
    swapped = dict(PART_CURRENTS, **{"i(vvdd)": 300e-9, "i(vvddcol)": 60e-9})
    result = macro.leakage(leakage_table(swapped), LEAKAGE_WINDOW)
    assert result["i_array_na"] == pytest.approx(300.0)
    assert result["i_column_na"] == pytest.approx(60.0)
    assert result["i_total_na"] == pytest.approx(532.0)


def test_leakage_window_excludes_the_accesses():
    wide = {"window_start_ns": 0.0, "window_end_ns": 300.0}
    assert macro.leakage(leakage_table(), wide)["i_array_na"] > 300.0
    with pytest.raises(MeasureError, match="no measurement window"):
        macro.leakage(leakage_table(), {})


def test_leakage_returned_current_reads_negative():
    table = leakage_table()
    table["i(vvddsel)"] = [-value for value in table["i(vvddsel)"]]
    assert macro.leakage(table, LEAKAGE_WINDOW)["i_selector_na"] == pytest.approx(-7.0)


def test_leakage_missing_supply_fails():
    table = leakage_table()
    del table["i(vvdddec)"]
    with pytest.raises(MeasureError, match="no column i\\(vvdddec\\)"):
        macro.leakage(table, LEAKAGE_WINDOW)


def test_leakage_cli_uses_the_retention_stimulus(tmp_path):
    (tmp_path / "leakage.dat").write_text((CASES / "leakage_good.dat").read_text())
    result = run_cli("leakage", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["errors"]) == 0
    assert float(printed["i_array_na"]) == pytest.approx(60.0)
    assert float(printed["i_column_na"]) == pytest.approx(300.0)
    assert float(printed["i_decoder_na"]) == pytest.approx(25.0)
    assert float(printed["i_selector_na"]) == pytest.approx(7.0)
    assert float(printed["i_controller_na"]) == pytest.approx(140.0)
    assert float(printed["i_total_na"]) == pytest.approx(532.0)


@pytest.mark.parametrize("case, message", [("leakage_no_selector.dat", "no column i(vvddsel)"),
                                           ("leakage_garbled.dat", "not a number")])
def test_leakage_cli_fails_on_bad_table(tmp_path, case, message):
    (tmp_path / "leakage.dat").write_text((CASES / case).read_text())
    result = run_cli("leakage", tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""
