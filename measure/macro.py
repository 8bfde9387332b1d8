"""Figures of the whole-macro benches, from the table a deck writes and the expectations benches/sequences.py writes."""

import json
import os
import pathlib
import sys

from measure.waveform import crossings, supply, value_at
from measure.wrdata import MeasureError, read

ROOT = pathlib.Path(__file__).resolve().parent.parent
BITS = 8
STROBE_NS = 12.0
LOW_SHARE = 0.2
HIGH_SHARE = 0.8

# the leakage bench runs the retention stimulus with one supply source a part
STIMULUS = {"leakage": "retention"}
PARTS = {"array": "i(vvdd)", "column": "i(vvddcol)", "decoder": "i(vvdddec)",
         "selector": "i(vvddsel)", "controller": "i(vvddc)"}


def crossing(time, values, level, start, rising):
    found = crossings(time, values, level, rising, start)
    return found[0] if found else None


def average(time, values, start, end):
    if end <= start:
        raise MeasureError("the averaging window is empty")
    if start < time[0] or end > time[-1]:
        raise MeasureError("the averaging window lies outside the simulated time")
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], end)
        if right <= left:
            continue
        low = value_at(time, values, left)
        high = value_at(time, values, right)
        area += 0.5 * (low + high) * (right - left)
    return area / (end - start)


def bit_errors(table, expect):
    """Wrong dout bits, each read sampled STROBE_NS after its clock edge."""
    vdd = supply(table)
    time = table["time"]
    errors = 0
    for access in expect["reads"]:
        when = (access["edge_ns"] + STROBE_NS) * 1e-9
        for bit in range(BITS):
            level = value_at(time, table[f"v(dout{bit})"], when)
            wanted = (access["data"] >> bit) & 1
            good = level > HIGH_SHARE * vdd if wanted else level < LOW_SHARE * vdd
            errors += 0 if good else 1
    return errors


def turnover(table, start, data):
    """Time at which the last of the dout bits reaches its new value, after start; each bit must turn over."""
    vdd = supply(table)
    time = table["time"]
    latest = None
    for bit in range(BITS):
        wanted = (data >> bit) & 1
        values = table[f"v(dout{bit})"]
        old = value_at(time, values, start)
        if (old > vdd / 2) == bool(wanted):
            raise MeasureError(f"dout{bit} already holds {wanted} when the timed read starts")
        when = crossing(time, values, vdd / 2, start, rising=bool(wanted))
        if when is None:
            raise MeasureError(f"dout{bit} never turns over to {wanted}")
        latest = when if latest is None else max(latest, when)
    return latest


def timed_read(expect):
    timed = [access for access in expect["reads"] if access["timed"]]
    if len(timed) != 1:
        raise MeasureError("the sequence must hold exactly one timed read")
    return timed[0]


def access_time(table, expect):
    vdd = supply(table)
    access = timed_read(expect)
    start = (access["edge_ns"] - 1.0) * 1e-9
    edge = crossing(table["time"], table["v(clk)"], vdd / 2, start, rising=True)
    if edge is None:
        raise MeasureError("no rising clock edge at the timed read")
    return (turnover(table, edge, access["data"]) - edge) * 1e9


def wake_time(table, expect):
    vdd = supply(table)
    start = (expect["pd_fall_ns"] - 1.0) * 1e-9
    release = crossing(table["time"], table["v(pd)"], vdd / 2, start, rising=False)
    if release is None:
        raise MeasureError("pd never falls")
    return (turnover(table, release, timed_read(expect)["data"]) - release) * 1e9


def split_at_sense(table, expect):
    """Smallest bitline split at the sense inputs when sae rises, positive when it has the data's sign."""
    vdd = supply(table)
    access = timed_read(expect)
    time = table["time"]
    start = access["edge_ns"] * 1e-9
    fire = crossing(time, table["sae"], vdd / 2, start, rising=True)
    if fire is None:
        raise MeasureError("sae never rises in the timed read")
    worst = None
    for bit in range(BITS):
        sign = 1 if (access["data"] >> bit) & 1 else -1
        split = value_at(time, table[f"sbl{bit}"], fire) - value_at(time, table[f"sblb{bit}"], fire)
        split *= sign * 1e3
        worst = split if worst is None else min(worst, split)
    return worst


def window(expect):
    if "window_start_ns" not in expect or "window_end_ns" not in expect:
        raise MeasureError("the sequence gives no measurement window")
    start, end = expect["window_start_ns"], expect["window_end_ns"]
    if "pd_fall_ns" in expect and start < expect["pd_fall_ns"] < end:
        raise MeasureError(f"the window {start} to {end} ns holds the wake's pd edge at {expect['pd_fall_ns']} ns")
    return start * 1e-9, end * 1e-9


def supply_power(table, current, expect):
    start, end = window(expect)
    time = table["time"]
    power = [-volts * amps for volts, amps in zip(table["v(vdd)"], table[current])]
    return average(time, power, start, end) * 1e6


def supply_current(table, current, expect):
    """Average current drawn from a supply source over the window, in nA."""
    if current not in table:
        raise MeasureError(f"the table has no column {current}")
    start, end = window(expect)
    return -average(table["time"], table[current], start, end) * 1e9


def leakage(table, expect):
    result = {f"i_{part}_na": supply_current(table, current, expect) for part, current in PARTS.items()}
    result["i_total_na"] = sum(result.values())
    return result


def figures(bench, table, expect):
    result = {"errors": bit_errors(table, expect)}
    if bench == "read":
        result["t_access_ns"] = access_time(table, expect)
        result["split_min_mv"] = split_at_sense(table, expect)
    elif bench == "wake":
        result["t_wake_ns"] = wake_time(table, expect)
    elif bench == "power":
        core = supply_power(table, "i(vvdd)", expect)
        controller = supply_power(table, "i(vvddc)", expect)
        result["p_active_uw"] = core + controller
        result["p_controller_uw"] = controller
    elif bench == "retention":
        core = supply_current(table, "i(vvdd)", expect)
        controller = supply_current(table, "i(vvddc)", expect)
        result["i_retention_na"] = core + controller
        result["i_controller_na"] = controller
    elif bench == "leakage":
        result.update(leakage(table, expect))
    elif bench not in ("march", "pattern"):
        raise MeasureError(f"no figures are defined for bench {bench}")
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.macro BENCH", file=sys.stderr)
        return 2
    bench = arguments[0]
    try:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        table = read(folder / f"{bench}.dat", ["time", "v(clk)", "v(vdd)"])
        try:
            stimulus = STIMULUS.get(bench, bench)
            expect = json.loads((ROOT / "benches" / "stim" / f"{stimulus}.json").read_text())
        except (OSError, ValueError) as error:
            raise MeasureError(f"cannot read the expectations of {bench}: {error}") from error
        result = figures(bench, table, expect)
    except MeasureError as error:
        print(f"measure.macro: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"measure.macro: the table has no column {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
