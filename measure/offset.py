"""Input-referred offset of the sense amplifier, from the bisection steps that benches/offset.sp writes."""

import re
import sys

from measure.waveform import crossings, supply, value_at
from measure.wrdata import MeasureError, read, run_folder

STEP_NAME = re.compile(r"offset_step(\d+)\.dat")
COLUMNS = ("time", "v(vdd)", "v(sae)", "v(inp)", "v(inn)", "v(s_n)", "v(r_n)", "v(dout)")
MIN_STEPS = 3

# a node counts as at a rail within 20% of VDD
RAIL_SHARE = 0.2
# sae is taken as starting at 2% of VDD, before any kickback reaches the inputs
START_SHARE = 0.02
# the search must close the bracket to about 1 mV
BRACKET_MAX_MV = 1.0


def at_rail(volts, top, high):
    return volts > (1 - RAIL_SHARE) * top if high else volts < RAIL_SHARE * top


def decision(table, step):
    """(split in V at sae, 1 or 0 as the sense amp read it, or None where it has not settled)."""
    time = table["time"]
    top = supply(table)

    starts = crossings(time, table["v(sae)"], START_SHARE * top, True)
    if len(starts) != 1:
        raise MeasureError(f"step {step}: sae rises {len(starts)} times, once expected")
    start = starts[0]
    split = value_at(time, table["v(inp)"], start) - value_at(time, table["v(inn)"], start)

    for node in ("v(s_n)", "v(r_n)"):
        if not at_rail(value_at(time, table[node], start), top, True):
            raise MeasureError(f"step {step}: {node} is not reset high when sae rises")

    # A split very close to the offset can leave the latch metastable to the
    # end of the step.
    set_n, reset_n, dout = table["v(s_n)"][-1], table["v(r_n)"][-1], table["v(dout)"][-1]
    if at_rail(set_n, top, False) and at_rail(reset_n, top, True):
        read_one = 1
    elif at_rail(set_n, top, True) and at_rail(reset_n, top, False):
        read_one = 0
    else:
        return split, None
    if at_rail(dout, top, not read_one):
        raise MeasureError(f"step {step}: dout is {dout:.3f} V, but the sense amp read {read_one}")
    if not at_rail(dout, top, read_one):
        return split, None
    return split, read_one


def offset_mv(steps):
    """Split at which the decision turns from 0 to 1, in mV, from (split, decision) pairs."""
    if len(steps) < MIN_STEPS:
        raise MeasureError(f"{len(steps)} search steps, at least {MIN_STEPS} expected")
    zeros = [split for split, read_one in steps if read_one == 0]
    ones = [split for split, read_one in steps if read_one == 1]
    unsettled = [split for split, read_one in steps if read_one is None]
    if not zeros or not ones:
        low, high = min(split for split, _ in steps), max(split for split, _ in steps)
        raise MeasureError(f"the decision never turns over between {1000 * low:.1f} and {1000 * high:.1f} mV")

    below, above = max(zeros), min(ones)
    if below >= above:
        raise MeasureError(f"a split of {1000 * below:+.2f} mV read 0 but a smaller one of {1000 * above:+.2f} mV"
                           " read 1, so the decisions do not follow the split")

    # A step that never settles sat on the balance point, which is the offset
    # itself. The deck's bisection went on from the sign it saw, so the other
    # steps need not close around it.
    if unsettled:
        if not all(below < split < above for split in unsettled):
            raise MeasureError("a step that did not settle lies outside the splits that read 0 and 1")
        return 1000.0 * sum(unsettled) / len(unsettled)

    if 1000 * (above - below) > BRACKET_MAX_MV:
        raise MeasureError(f"the search ended with a bracket of {1000 * (above - below):.2f} mV")
    return 500.0 * (below + above)


def step_tables(folder):
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder")
    numbered = []
    for path in folder.iterdir():
        match = STEP_NAME.fullmatch(path.name)
        if match:
            numbered.append((int(match.group(1)), path))
    numbered.sort()
    if [number for number, _ in numbered] != list(range(len(numbered))):
        raise MeasureError(f"{folder} holds steps {[number for number, _ in numbered]}, not 0 to n-1")
    return [path for _, path in numbered]


def main(arguments):
    try:
        folder = run_folder(arguments[0] if arguments else None)
        steps = [decision(read(path, COLUMNS), step) for step, path in enumerate(step_tables(folder))]
        result = offset_mv(steps)
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for step, (split, read_one) in enumerate(steps):
        outcome = "does not settle" if read_one is None else f"reads {read_one}"
        print(f"step {step}: split {1000 * split:+.3f} mV {outcome}")
    print(f"offset_mv = {result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
