import math
import pathlib

import pytest

from measure import model
from measure.wrdata import MeasureError, read
from tests.tables import write_table

VDD = 1.8
NS = 1e-9
STEP = 0.01


def ramp(when, start, length=0.1):
    return min(max((when - start) / length, 0.0), 1.0)


def clock(when):
    """Rising edges at 10, 15 and 20 ns, each high for 2.5 ns."""
    return VDD if any(edge <= when < edge + 2.5 for edge in (10.0, 15.0, 20.0)) else 0.0


def controller_table(path, wl_en=0.3, wle=0.6, row=0.2, sae=0.7, swap=False):
    """Delays after the 50% points of the clock at 10 ns (rising), 12.5 ns (falling) and 15 ns (rising)."""
    columns = {name: [] for name in ("time", "v(clk)", "v(vdd)", "v(wl_en)", "v(wle)", "v(dec_n10)", "v(sae)")}
    for step in range(int(22 / STEP) + 1):
        when = step * STEP
        columns["time"].append(when * NS)
        columns["v(clk)"].append(clock(when))
        columns["v(vdd)"].append(VDD)
        columns["v(wl_en)"].append(VDD * ramp(when, 10.0 + wl_en - 0.05))
        up = 12.5 + wle - 0.05
        columns["v(wle)"].append(VDD * (ramp(when, up) - ramp(when, 15.5)))
        columns["v(dec_n10)"].append(VDD * (1 - ramp(when, up + row) + ramp(when, 15.7)))
        columns["v(sae)"].append(VDD * ramp(when, 15.0 + sae - 0.05))
    if swap:
        columns["v(wle)"], columns["v(sae)"] = columns["v(sae)"], columns["v(wle)"]
    write_table(path, columns)
    return read(path)


def test_controller_delays_known(tmp_path):
    delays = model.controller_delays(controller_table(tmp_path / "c.dat"), 10.0)
    assert delays["clk_wl_en_ns"] == pytest.approx(0.3, abs=0.02)
    assert delays["clk_wle_ns"] == pytest.approx(0.6, abs=0.02)
    assert delays["wle_decn_ns"] == pytest.approx(0.2, abs=0.02)
    assert delays["clk_sae_ns"] == pytest.approx(0.7, abs=0.02)


def test_controller_delays_swapped_edges_fail(tmp_path):
    with pytest.raises(MeasureError):
        model.controller_delays(controller_table(tmp_path / "c.dat", swap=True), 10.0)


def test_controller_delay_past_half_period_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.controller_delays(controller_table(tmp_path / "c.dat", sae=2.6), 10.0)


def with_leaves(table, path, delays):
    """Adds clock-pin columns, each the clock delayed by its own time in ns; None for a gate held off."""
    columns = dict(table)
    step = round((table["time"][1] - table["time"][0]) / NS / STEP)
    for name, delay in delays.items():
        if delay is None:
            columns[name] = [0.0] * len(table["time"])
        else:
            shift = round(delay / STEP) * step
            columns[name] = [0.0] * shift + table["v(clk)"][:len(table["time"]) - shift]
    write_table(path, columns)
    return read(path)


def test_clock_tree_without_tree_is_zero(tmp_path):
    delays = model.controller_delays(controller_table(tmp_path / "c.dat"), 10.0)
    assert delays["clk_tree_ns"] == pytest.approx(0.0, abs=0.001)


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_clock_tree_takes_the_earliest_pin_in_either_order(tmp_path, first, second):
    table = with_leaves(controller_table(tmp_path / "c.dat", sae=1.3), tmp_path / "t.dat",
                        {"v(xcontrol.a)": first, "v(xcontrol.b)": second})
    delays = model.controller_delays(table, 10.0, ["v(xcontrol.a)", "v(xcontrol.b)"])
    assert delays["clk_tree_ns"] == pytest.approx(0.3, abs=0.02)


def test_clock_tree_skips_a_gated_pin(tmp_path):
    table = with_leaves(controller_table(tmp_path / "c.dat", sae=1.3), tmp_path / "t.dat",
                        {"v(xcontrol.a)": None, "v(xcontrol.b)": 0.4})
    delays = model.controller_delays(table, 10.0, ["v(xcontrol.a)", "v(xcontrol.b)"])
    assert delays["clk_tree_ns"] == pytest.approx(0.4, abs=0.02)


def test_clock_tree_without_a_rising_pin_fails(tmp_path):
    table = with_leaves(controller_table(tmp_path / "c.dat"), tmp_path / "t.dat", {"v(xcontrol.a)": None})
    with pytest.raises(MeasureError):
        model.controller_delays(table, 10.0, ["v(xcontrol.a)"])


def test_clock_tree_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.controller_delays(controller_table(tmp_path / "c.dat"), 10.0, ["v(xcontrol.a)"])


PINS = pathlib.Path(__file__).resolve().parent / "cases" / "model_clock_pins"


def test_clock_pins_of_the_sequential_cells():
    nets, ports = model.clock_pins((PINS / "controller.spice").read_text(), (PINS / "kit.spice").read_text())
    # the falling-edge flip-flop on clk and the other subcircuit's flip-flop are left out
    assert nets == ["clknet_1_0__leaf_clk", "gated"]
    assert ports == ["clk", "d", "rst_n", "q0", "q1", "q2", "vdd", "vss"]


def test_clock_pins_without_a_clocked_cell_fail():
    with pytest.raises(MeasureError):
        model.clock_pins((PINS / "unclocked.spice").read_text(), (PINS / "kit.spice").read_text())


def test_clock_pins_without_the_subcircuit_fail():
    with pytest.raises(MeasureError):
        model.clock_pins((PINS / "controller.spice").read_text(), (PINS / "kit.spice").read_text(), "nokit")


def bitline_table(path, level, slope, settled, offset=0.0, rising=True):
    """Word line to level at 3 ns; split = settled (1 - exp(-slope t / settled)) after its 50% point."""
    columns = {name: [] for name in ("time", "v(vdd)", "v(wl)", "sbl", "sblb")}
    start = 3.1
    for step in range(int(8 / STEP) + 1):
        when = step * STEP
        split = 0.0
        if when > start:
            split = settled * (1 - math.exp(-slope * (when - start) / settled))
        columns["time"].append(when * NS)
        columns["v(vdd)"].append(VDD)
        columns["v(wl)"].append(level * ramp(when, 3.0, 0.2))
        low, high = VDD + offset - split, VDD + offset
        columns["sbl"].append(low if rising else high)
        columns["sblb"].append(high if rising else low)
    write_table(path, columns)
    return read(path)


def test_sense_slope_known(tmp_path):
    level, slope, settled = model.sense_slope(bitline_table(tmp_path / "b.dat", 1.26, 1.2, 1.1, offset=0.06))
    assert level == pytest.approx(1.26)
    # 10% of VDD over the curve's own time to reach it, close to the initial slope
    assert slope == pytest.approx(1.2, rel=0.1)
    assert settled == pytest.approx(1.1 * (1 - math.exp(-1.2 * model.SETTLE_NS / 1.1)), rel=0.01)


def test_sense_slope_wrong_sign_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.sense_slope(bitline_table(tmp_path / "b.dat", 1.26, 1.2, 1.1, rising=False))


def test_sense_slope_never_splits_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.sense_slope(bitline_table(tmp_path / "b.dat", 1.26, 0.01, 0.1))


def test_bitline_line_either_order():
    points = [(1.8, 2.0), (1.2, 1.0)]
    gain, threshold = model.bitline_line(points)
    assert gain == pytest.approx(1.0 / 0.6)
    assert threshold == pytest.approx(0.6)
    assert model.bitline_line(list(reversed(points))) == pytest.approx((gain, threshold))


def test_bitline_line_falling_slope_fails():
    with pytest.raises(MeasureError):
        model.bitline_line([(1.2, 2.0), (1.8, 1.0)])


def sense_table(path, one_ns, zero_ns):
    columns = {name: [] for name in ("time", "v(vdd)", "v(sae)", "v(dout_one)", "v(dout_zero)")}
    for step in range(int(3 / STEP) + 1):
        when = step * STEP
        columns["time"].append(when * NS)
        columns["v(vdd)"].append(VDD)
        columns["v(sae)"].append(VDD * ramp(when, 1.0))
        columns["v(dout_one)"].append(VDD * ramp(when, 1.0 + one_ns))
        columns["v(dout_zero)"].append(VDD * (1 - ramp(when, 1.0 + zero_ns)))
    write_table(path, columns)
    return read(path)


def test_sense_delay_takes_the_slower_copy(tmp_path):
    assert model.sense_delay(sense_table(tmp_path / "a.dat", 0.4, 0.6)) == pytest.approx(0.6, abs=0.02)
    assert model.sense_delay(sense_table(tmp_path / "b.dat", 0.6, 0.4)) == pytest.approx(0.6, abs=0.02)


def test_sense_delay_without_turnover_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.sense_delay(sense_table(tmp_path / "a.dat", 0.4, 5.0))


def test_error_pct_sign():
    assert model.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert model.error_pct(9.0, 10.0) == pytest.approx(-10.0)
    with pytest.raises(MeasureError):
        model.error_pct(1.0, 0.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "none.dat")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "g.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 abc\n")
    with pytest.raises(MeasureError):
        read(path)


def read_table(wl_level=1.3, droop=0.1, reach=True):
    """A timed read at 10 ns: the word line rises from 13 ns toward VDD_WL, which droops at the rise."""
    time = [step * 0.01 * NS for step in range(2201)]
    table = {"time": time, "v(vdd)": [VDD] * len(time), "sae": [], "wl": [], "vdd_wl": [], "dec_n": []}
    table["v(clk)"] = [VDD * ramp(when / NS, 10.0) for when in time]
    for bit in range(8):
        table[f"v(dout{bit})"] = [VDD * ramp(when / NS, 16.0, 0.2) for when in time]
        table[f"sbl{bit}"] = [VDD for _ in time]
        table[f"sblb{bit}"] = [VDD - 0.9 * ramp(when / NS, 13.0, 2.0) for when in time]
    for when in time:
        ns = when / NS
        level = wl_level - droop * math.exp(-max(ns - 13.0, 0.0) / 0.5) * (ns >= 13.0)
        top = level if reach else 0.5 * level
        table["vdd_wl"].append(level)
        table["wl"].append(top * (1 - math.exp(-max(ns - 13.0, 0.0) / 0.3)) * (1 - ramp(ns, 15.1)))
        table["sae"].append(VDD * ramp(ns, 15.5))
        table["dec_n"].append(VDD * (1 - ramp(ns, 12.9) + ramp(ns, 15.05)))
    return table


def test_read_figures_known():
    figures = model.read_figures(read_table(), {"reads": [{"edge_ns": 10.0, "data": 0xFF, "timed": True}]})
    assert figures["access_ns"] == pytest.approx(6.05, abs=0.01)
    # sbl - sblb is +0.9 V at sae for data 1, minus none
    assert figures["split_mv"] == pytest.approx(900, abs=5)
    # the peak lies where dec_n starts to rise, 15.05 ns, where VDD_WL has recovered to about 1.3 V
    assert figures["vddwl_peak_v"] == pytest.approx(1.3 - 0.1 * math.exp(-2.05 / 0.5), abs=0.01)
    # 90% of the peak level, reached 0.3 ln(10) ns after 13 ns, seen from the edge at 10.05 ns
    assert figures["wl90_ns"] == pytest.approx(3.0 + 0.3 * math.log(10) - 0.05, abs=0.1)


def test_read_figures_word_line_short_of_vddwl_fails():
    with pytest.raises(MeasureError):
        model.read_figures(read_table(reach=False), {"reads": [{"edge_ns": 10.0, "data": 0xFF, "timed": True}]})


def test_write_margins_follow_the_code(tmp_path):
    from tests.test_measure_write_margin import TRIPS, write_sweeps
    write_sweeps(tmp_path)
    margins = model.write_margins(tmp_path)
    assert margins == pytest.approx([100 * trip / VDD for trip in TRIPS], abs=0.1)


def test_code_that_cannot_be_written_ends_the_floor(tmp_path):
    from tests.test_measure_write_margin import write_sweeps
    write_sweeps(tmp_path, changes={6: {"flips": False}, 7: {"flips": False}})
    margins = model.write_margins(tmp_path)
    assert margins[6] is None and margins[7] is None
    assert model.write_floor(margins, 10.0) == 5
    assert model.write_floor([None] + margins[1:], 10.0) == -1


def test_cell_that_flips_back_still_fails(tmp_path):
    from tests.test_measure_write_margin import write_sweeps
    write_sweeps(tmp_path, changes={3: {"flips_back": True}})
    with pytest.raises(MeasureError):
        model.write_margins(tmp_path)


def test_missing_write_table_fails(tmp_path):
    from tests.test_measure_write_margin import write_sweeps
    write_sweeps(tmp_path)
    (tmp_path / "write_margin_code4.dat").unlink()
    with pytest.raises(MeasureError):
        model.write_margins(tmp_path)


def aged_sweeps(folder, over, back, dvp=0.05, changes=None):
    """An aged run at codes 0 to len(over) - 1 in both directions, trips in V."""
    from tests.tables import write_table
    from tests.test_measure_write_margin import sweep
    folder.mkdir(parents=True, exist_ok=True)
    for code, (over_trip, back_trip) in enumerate(zip(over, back)):
        change = (changes or {}).get(code, {})
        write_table(folder / f"write_margin_code{code}.dat", sweep(code, over_trip, 3, dvp=dvp, **change))
        write_table(folder / f"write_back_code{code}.dat", sweep(code, back_trip, 3, direction="back", dvp=dvp))


def test_aged_margins_per_direction(tmp_path):
    aged_sweeps(tmp_path, [0.60, 0.45, 0.40], [0.55, 0.50, 0.41])
    over, back = model.aged_margins(tmp_path, 3, 0.05)
    assert over == pytest.approx([100 * 0.60 / VDD, 100 * 0.45 / VDD, 100 * 0.40 / VDD], abs=0.06)
    assert back == pytest.approx([100 * 0.55 / VDD, 100 * 0.50 / VDD, 100 * 0.41 / VDD], abs=0.06)


def test_aged_margins_at_the_wrong_shift_fail(tmp_path):
    aged_sweeps(tmp_path, [0.6, 0.5], [0.55, 0.45], dvp=0.0)
    with pytest.raises(MeasureError, match="at dVp 0.0 mV, not 50.0 mV"):
        model.aged_margins(tmp_path, 2, 0.05)


def test_aged_margins_need_every_code_in_both_directions(tmp_path):
    aged_sweeps(tmp_path, [0.6, 0.5], [0.55, 0.45])
    assert len(model.aged_margins(tmp_path, 2, 0.05)[1]) == 2
    with pytest.raises(MeasureError, match="write_margin_code2.dat"):
        model.aged_margins(tmp_path, 3, 0.05)
    (tmp_path / "write_back_code1.dat").unlink()
    with pytest.raises(MeasureError, match="write_back_code1.dat"):
        model.aged_margins(tmp_path, 2, 0.05)


def test_aged_margin_of_an_unwritten_direction_is_none(tmp_path):
    aged_sweeps(tmp_path, [0.6, 0.5], [0.55, 0.45], changes={1: {"flips": False}})
    over, back = model.aged_margins(tmp_path, 2, 0.05)
    assert over[1] is None and back[1] is not None
    lows = model.worse_lows([over, over, over], [back, back, back], 4.5, codes=2)
    assert lows[1] is None
    assert model.write_floor(lows, 10.0) == 0


def test_worse_lows_take_each_direction_on_its_own():
    # "over" 20 +- 1 at code 0 and 20 +- 3 at code 1, "back" the other way round; three samples each
    over = [[19.0, 17.0], [20.0, 20.0], [21.0, 23.0]]
    back = [[17.0, 19.0], [20.0, 20.0], [23.0, 21.0]]
    lows = model.worse_lows(over, back, 1.0, codes=2)
    assert lows == pytest.approx([20.0 - 3.0 * THREE_SAMPLE_BOUND] * 2)
    # the per-sample worse (17, 20, 21 at both codes) has a sigma of 2.08, under either direction's 3
    worse = [[min(a, b) for a, b in zip(o, k)] for o, k in zip(over, back)]
    assert model.sigma_lows(worse, 1.0, codes=2)[0] > lows[0] + 0.5


def test_floor_of_lows_over_fewer_codes():
    # four codes run, as the aged runs do up to an unaged floor of 3, every one holding the guard
    rows = [[30.0, 25.0, 20.0, 15.0 + 0.1 * sample] for sample in range(5)]
    assert model.write_floor(model.sigma_lows(rows, 4.5, codes=4), 10.0) == 3
    assert len(model.sigma_lows(rows, 4.5, codes=4)) == 4
    with pytest.raises(MeasureError, match="4 margins, 8 expected"):
        model.write_floor(model.sigma_lows(rows, 4.5), 10.0)


# margins per sample and code: code 0 from 30 +- 1 (sigma 1), code 1 all 12, code 2 from 11 +- 2
SAMPLES = [[29.0, 12.0, 9.0, 5.0], [31.0, 12.0, 13.0, 5.0], [30.0, 12.0, 11.0, None]]
# upper 90% bound on sigma from three samples: chi-square with 2 degrees of freedom has its
# lower 10% point at -2 ln 0.9
THREE_SAMPLE_BOUND = math.sqrt(2 / (-2 * math.log(0.9)))


def padded(rows):
    return [row + [0.0] * (model.CODES - len(row)) for row in rows]


def test_sigma_lows_known():
    lows = model.sigma_lows(padded(SAMPLES), 4.5)
    assert lows[0] == pytest.approx(30.0 - 4.5 * 1.0 * THREE_SAMPLE_BOUND)
    assert lows[1] == pytest.approx(12.0)
    assert lows[2] == pytest.approx(11.0 - 4.5 * 2.0 * THREE_SAMPLE_BOUND)
    assert lows[3] is None


def test_floor_of_lows_known():
    # code 2 keeps 11 - 3.08 x 2 x k: under 10 at k = 3 or 0.5, 10.38 at k = 0.1, and code 3 is never written
    assert model.write_floor(model.sigma_lows(padded(SAMPLES), 4.5), 10.0) == 1
    assert model.write_floor(model.sigma_lows(padded(SAMPLES), 3.0), 10.0) == 1
    assert model.write_floor(model.sigma_lows(padded(SAMPLES), 0.5), 10.0) == 1
    assert model.write_floor(model.sigma_lows(padded(SAMPLES), 0.1), 10.0) == 2
    assert model.write_floor(model.sigma_lows(padded(SAMPLES), 4.5), 13.0) == 0


def test_floor_of_lows_stops_at_an_unwritten_code():
    rows = [[30.0, None] + [30.0] * 6, [30.2, 30.0] + [30.0] * 6, [29.8, 30.0] + [30.0] * 6]
    assert model.write_floor(model.sigma_lows(rows, 4.5), 10.0) == 0
    assert model.write_floor(model.sigma_lows(list(reversed(rows)), 4.5), 10.0) == 0


def test_sigma_statistics_need_two_samples():
    with pytest.raises(MeasureError):
        model.sigma_lows(padded(SAMPLES[:1]), 4.5)


def test_floor_of_lows_moves_with_the_bound():
    # code 2 of 50 samples has mean 14.8 and sample sigma 1: 10.3 at 4.5 sample sigma, 9.6 at the bound
    from tests.test_measure_write_margin import column
    columns = [column(25.0), column(20.0), column(14.8)] + [column(20.0)] * 5
    rows = [list(row) for row in zip(*columns)]
    assert model.write_floor(model.sigma_lows(rows, 4.5), 10.0) == 1
    assert model.sigma_lows(rows, 4.5)[2] == pytest.approx(14.8 - 4.5 * 1.1536, abs=0.002)


@pytest.mark.parametrize("change", [lambda rows: rows[7].pop(), lambda rows: rows[7].__setitem__(3, float("nan"))])
def test_floor_of_lows_fails_on_a_missing_margin(change):
    rows = [[30.0 - code + 0.1 * (sample % 3) for code in range(model.CODES)] for sample in range(10)]
    change(rows)
    with pytest.raises(MeasureError):
        model.write_floor(model.sigma_lows(rows, 4.5), 10.0)
    with pytest.raises(MeasureError):
        model.sigma_lows(rows, 4.5)


HEADER = """* ss
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 
.temp -40
"""


def test_mismatch_header_sets_the_switch_and_seed():
    text = model.mismatch_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=17\n" in text
    assert "seed=1 " not in text


@pytest.mark.parametrize("header", [HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
                                    HEADER.replace(".option seed=1 \n", ""),
                                    HEADER + ".option seed=2\n"])
def test_mismatch_header_that_cannot_be_set_fails(header):
    with pytest.raises(MeasureError):
        model.mismatch_header(header, 3)
