"""Row errors and wle-to-dec_n delay of the decoder bench, from the table benches/decode.sp writes."""

import sys

from measure.waveform import crossings, supply, value_at
from measure.wrdata import MeasureError, read, run_folder

ROWS = 16
SLOT_NS = 10.0
# slot k addresses row k, as the deck's pulse sources do
ADDRESSES = list(range(ROWS))
HIGH_SHARE = 0.8
SETTLE_NS = 1.0
BEFORE_NS = 0.2
COLUMNS = ["time", "v(vdd)", "v(wle)"] + [f"v(dec_n{row})" for row in range(ROWS)]


def window(time, wle, level, start, end):
    """wle's rising and falling 50% crossings inside one slot."""
    rises = [when for when in crossings(time, wle, level, True, start) if when < end]
    if not rises:
        raise MeasureError(f"wle does not rise in the slot at {start * 1e9:.1f} ns")
    falls = [when for when in crossings(time, wle, level, False, rises[0]) if when < end]
    if not falls:
        raise MeasureError(f"wle does not fall in the slot at {start * 1e9:.1f} ns")
    return rises[0], falls[0]


def lowest(time, values, start, end):
    inside = [value for when, value in zip(time, values) if start <= when <= end]
    inside += [value_at(time, values, start), value_at(time, values, end)]
    return min(inside)


def slots(table):
    """Each slot's wrong rows and the addressed row's delay from wle, in seconds."""
    vdd = supply(table)
    time = table["time"]
    wle = table["v(wle)"]
    half = vdd / 2.0
    results = []
    for slot, address in enumerate(ADDRESSES):
        start = slot * SLOT_NS * 1e-9
        end = start + SLOT_NS * 1e-9
        if end > time[-1] + 1e-12:
            raise MeasureError(f"the table ends at {time[-1] * 1e9:.1f} ns, before slot {slot} does")
        end = min(end, time[-1])
        rise, fall = window(time, wle, half, start, end)

        wrong = []
        delay = None
        for row in range(ROWS):
            dec_n = table[f"v(dec_n{row})"]
            if row != address:
                if lowest(time, dec_n, start, end) <= half:
                    wrong.append(row)
                continue
            ready = value_at(time, dec_n, rise - BEFORE_NS * 1e-9) > HIGH_SHARE * vdd
            drops = [when for when in crossings(time, dec_n, half, False, rise) if when < fall]
            settled = value_at(time, dec_n, fall + SETTLE_NS * 1e-9) > HIGH_SHARE * vdd
            if ready and drops and settled:
                delay = drops[0] - rise
            else:
                wrong.append(row)
        results.append({"slot": slot, "wrong": wrong, "delay": delay})
    return results


def figures(table):
    results = slots(table)
    errors = sum(len(result["wrong"]) for result in results)
    delays = [result["delay"] for result in results if result["delay"] is not None]
    if not delays:
        raise MeasureError("no addressed row fell inside its wle window")
    return {"errors": errors, "delay_ns": max(delays) * 1e9}


def main(arguments):
    try:
        folder = run_folder(arguments[0] if arguments else None)
        table = read(folder / "decode.dat", COLUMNS)
        result = figures(table)
    except MeasureError as error:
        print(f"measure.decode: {error}", file=sys.stderr)
        return 1
    print(f"errors = {result['errors']}")
    print(f"delay_ns = {result['delay_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
