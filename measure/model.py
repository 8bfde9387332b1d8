"""Parameters of the real-number model from the model bench's block runs, and the figures of its transistor read."""

import math
import re

from measure import macro, selector, write_margin
from measure.waveform import crossings, supply, value_at
from measure.wrdata import MeasureError

CODES = 8
HALF_PERIOD_NS = 2.5
# The sense-line split rises at first with a slope set by the word line and
# then levels off where the read mux's PMOS stops passing the falling
# bitline. The slope is taken up to a split of 10% of VDD, the level 4 ns
# after the word line's 50% point.
SLOPE_SHARE = 0.1
SETTLE_NS = 4.0
# the write_margin row's guard, in % of VDD
GUARD_PCT = 10.0


def first(found, what):
    if not found:
        raise MeasureError(f"{what} never happens")
    return found[0]


def controller_delays(table, edge_ns, leaves=("v(clk)",)):
    """Delays of the controller and decoder in one read accepted at the clock edge near edge_ns.

    leaves are the columns of the clock pins of the controller's sequential cells. The earliest rising
    edge among them at the edge that fires sae gives the clock tree's insertion delay, clk_tree_ns.
    """
    time = table["time"]
    half = supply(table) / 2
    sample = first(crossings(time, table["v(clk)"], half, True, (edge_ns - 1.0) * 1e-9), "the sampling edge")
    falling = first(crossings(time, table["v(clk)"], half, False, sample), "the falling edge after it")
    sense = first(crossings(time, table["v(clk)"], half, True, falling), "the next rising edge")

    wl_en = first(crossings(time, table["v(wl_en)"], half, True, sample), "wl_en rising")
    wle = first(crossings(time, table["v(wle)"], half, True, falling), "wle rising")
    row = first(crossings(time, table["v(dec_n10)"], half, False, wle), "dec_n10 falling")
    sae = first(crossings(time, table["v(sae)"], half, True, sense), "sae rising")

    arrivals = []
    for leaf in leaves:
        if leaf == "v(clk)":
            arrivals.append(sense)
            continue
        if leaf not in table:
            raise MeasureError(f"no column {leaf} for a clock pin")
        # a gated clock that stays low at this edge carries no arrival
        found = crossings(time, table[leaf], half, True, sense - 0.5 * HALF_PERIOD_NS * 1e-9)
        if found and found[0] < sae:
            arrivals.append(found[0])
    if not arrivals:
        raise MeasureError("no clock pin rises at the edge that fires sae")

    delays = {"clk_wl_en_ns": (wl_en - sample) * 1e9, "clk_wle_ns": (wle - falling) * 1e9,
              "wle_decn_ns": (row - wle) * 1e9, "clk_sae_ns": (sae - sense) * 1e9}
    for name, value in delays.items():
        if not 0 < value < HALF_PERIOD_NS:
            raise MeasureError(f"{name} is {value:.3f} ns, outside its half period")
    delays["clk_tree_ns"] = (min(arrivals) - sense) * 1e9
    if not -0.05 < delays["clk_tree_ns"] < delays["clk_sae_ns"]:
        raise MeasureError(f"the clock reaches the flip-flops {delays['clk_tree_ns']:.3f} ns after the pin,"
                           " outside the time to sae")
    return delays


def clock_pins(netlist, kit, name="controller"):
    """Nets on the positive-edge clock pins (CLK) of the sequential cells in subcircuit name.

    Returns (nets, ports): the nets found and the subcircuit's own ports, so a probe can tell a port,
    which the testbench sees under its own name, from an inner net.
    """
    pins = {}
    for line in joined(kit):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and "CLK" in words[2:]:
            pins[words[1]] = words[2:].index("CLK")

    ports, nets, inside = None, set(), False
    for line in joined(netlist):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and words[-1] in pins:
            nodes = words[1:-1]
            index = pins[words[-1]]
            if index >= len(nodes):
                raise MeasureError(f"{words[0]}: too few nodes for {words[-1]}")
            nets.add(nodes[index])
    if ports is None:
        raise MeasureError(f"the netlist holds no subcircuit {name}")
    if not nets:
        raise MeasureError(f"subcircuit {name} holds no clocked cell")
    return sorted(nets), ports


def joined(text):
    """SPICE lines with their + continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def wordline_levels(table):
    """Per code: VDD_WL at the word-line peak and settled, and the word line's 50% and 90% times after dec_n."""
    _, slots = selector.slot_levels(table, selector.CORE)
    for slot in slots:
        if slot["half_ns"] != slot["half_ns"] or slot["rise_ns"] != slot["rise_ns"]:
            raise MeasureError(f"code {slot['code']}: the word line never reaches 90% of VDD_WL")
        if not 0 < slot["half_ns"] < slot["rise_ns"]:
            raise MeasureError(f"code {slot['code']}: word line at 50% after {slot['half_ns']:.3f} ns"
                               f" and at 90% after {slot['rise_ns']:.3f} ns")
    return slots


def sense_slope(table):
    """(word-line level in V, initial slope of the sense-line split in V/ns, split it levels off at in V)."""
    time = table["time"]
    level = table["v(wl)"][-1]
    start = first(crossings(time, table["v(wl)"], level / 2, True), "the word line's 50% point")
    split = [low - high for high, low in zip(table["sbl"], table["sblb"])]
    offset = value_at(time, split, start)
    target = SLOPE_SHARE * supply(table)
    reached = first(crossings(time, [value - offset for value in split], target, True, start),
                    f"a split of {1000 * target:.0f} mV at a word line of {level:.3f} V")
    settled = value_at(time, split, start + SETTLE_NS * 1e-9) - offset
    if settled <= target:
        raise MeasureError(f"the split levels off at {1000 * settled:.1f} mV, under the slope's end point")
    return level, target / ((reached - start) * 1e9), settled


def bitline_line(points):
    """Gain in V/ns per V of word-line overdrive and the level where the slope extrapolates to zero."""
    if len(points) != 2:
        raise MeasureError(f"{len(points)} word-line levels, 2 expected")
    (low, low_slope), (high, high_slope) = sorted(points)
    if high - low < 0.05:
        raise MeasureError("the two word-line levels are too close to fit a line")
    gain = (high_slope - low_slope) / (high - low)
    if gain <= 0:
        raise MeasureError("the sense-line slope does not grow with the word line")
    return gain, low - low_slope / gain


def sense_delay(table):
    """sae to dout, the slower of the copy reading 1 and the copy reading 0, in ns."""
    time = table["time"]
    half = supply(table) / 2
    fire = first(crossings(time, table["v(sae)"], half, True), "sae rising")
    one = first(crossings(time, table["v(dout_one)"], half, True, fire), "dout turning over to 1")
    zero = first(crossings(time, table["v(dout_zero)"], half, False, fire), "dout turning over to 0")
    return (max(one, zero) - fire) * 1e9


def read_figures(table, expect):
    """Access, smallest split at sae, the word line's 90% time and VDD_WL at its peak, of the timed read.

    The peak is taken as on the selector bench, while dec_n is low.
    """
    access = macro.timed_read(expect)
    time = table["time"]
    vdd = supply(table)
    edge = first(crossings(time, table["v(clk)"], vdd / 2, True, (access["edge_ns"] - 1.0) * 1e-9), "the timed edge")
    row = first(crossings(time, table["dec_n"], vdd / 2, False, edge), "dec_n falling")
    _, level = selector.selected_peak(time, table["wl"], table["vdd_wl"], table["dec_n"], row, math.inf, vdd)
    reached = first(crossings(time, table["wl"], selector.REACH_SHARE * level, True, edge),
                    "the word line at 90%")
    return {"access_ns": macro.access_time(table, expect), "split_mv": macro.split_at_sense(table, expect),
            "wl90_ns": (reached - edge) * 1e9, "vddwl_peak_v": level}


def error_pct(model, transistors):
    if transistors == 0:
        raise MeasureError("the transistor figure is zero")
    return 100.0 * (model - transistors) / transistors


def write_margins(folder):
    """Write margin per code in % of VDD, or None for a code at which the sweep cannot flip the cell.

    A cell that even a bitline 0.3 V under ground cannot write is below any guard, so the floor
    stops under it rather than the bench failing.
    """
    _, results = write_margin.margins(folder, unwritten=True)
    return [margin for _, margin in results]


def aged_margins(folder, codes, dvp):
    """(over, back): margins per code in % of VDD in each write direction, None where a sweep cannot flip the cell.

    The run must have been made at the aging shift dvp in V, which its tables carry.
    """
    rows = []
    for direction in ("over", "back"):
        _, shift, results = write_margin.sweeps(folder, range(codes), direction, unwritten=True)
        if abs(shift - dvp) > 1e-6:
            raise MeasureError(f"{folder}: the {direction} tables were run at dVp {1000 * shift:.1f} mV,"
                               f" not {1000 * dvp:.1f} mV")
        rows.append([margin for _, margin in results])
    return tuple(rows)


def worse_lows(over_samples, back_samples, sigma, codes=CODES):
    """Per code, the lower of the two directions' mean - sigma x the bounded standard deviation, or None.

    Each direction is taken on its own statistics. The per-sample worse of two spreads has a narrower
    sigma than either, so a Gaussian tail drawn from it would lie above the worse direction's own tail.
    """
    return [write_margin.worse(over, back) for over, back in
            zip(sigma_lows(over_samples, sigma, codes), sigma_lows(back_samples, sigma, codes))]


def write_floor(margins_pct, guard_pct):
    """Highest code up to which every code holds the guard; a code without a margin holds none."""
    return write_margin.safe_floor([-1e9 if margin is None else margin for margin in margins_pct], guard_pct)


def sample_margins(folders):
    """Write margin per code in % of VDD for each mismatch sample's folder; None where the cell never flips."""
    if not folders:
        raise MeasureError("no mismatch samples")
    return [write_margins(folder) for folder in folders]


def sample_columns(samples, codes=CODES):
    """Each code's margins over the samples; a sample without one entry a code fails."""
    if len(samples) < 2:
        raise MeasureError(f"{len(samples)} mismatch sample, at least 2 expected")
    for index, row in enumerate(samples, start=1):
        if len(row) != codes:
            raise MeasureError(f"mismatch sample {index} has {len(row)} margins, {codes} expected")
    return [[row[code] for row in samples] for code in range(codes)]


def sigma_lows(samples, sigma, codes=CODES):
    """Mean minus sigma times the bounded standard deviation per code, or None for a code where a sample never flips."""
    lows = []
    for column in sample_columns(samples, codes):
        if any(margin is None for margin in column):
            lows.append(None)
        else:
            lows.append(write_margin.sample_lows([column], sigma)[0])
    return lows


def mismatch_header(header, seed):
    """signoff's corner header with cell mismatch on and the given seed."""
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header, flags=re.MULTILINE)
    if switched != 1:
        raise MeasureError("the corner header does not set MC_MM_SWITCH=0 once")
    text, seeded = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.MULTILINE)
    if seeded != 1:
        raise MeasureError("the corner header does not set one seed")
    return text
