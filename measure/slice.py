"""Wrong bits of the column slice bench, from the table that benches/slice.sp writes."""

import sys

from measure.waveform import supply, value_at
from measure.wrdata import MeasureError, read, run_folder

COLUMNS = ("time", "v(vdd)", "v(dout)", "v(xr15c0.q)", "v(xr15c0.qb)", "v(xr15c1.q)", "v(xr15c1.qb)")

# the bench's sequence: (write or read, column, data), one access every 20 ns from 1 ns
ACCESSES = (("write", 0, 1), ("write", 1, 0), ("read", 0, 1), ("read", 1, 0),
            ("write", 0, 0), ("write", 1, 1), ("read", 1, 1), ("read", 0, 0))
START_NS = 1.0
PERIOD_NS = 20.0
STROBE_NS = 12.0
LOW_SHARE = 0.2
HIGH_SHARE = 0.8


def read_wrong(table, start, data, top):
    level = value_at(table["time"], table["v(dout)"], (start + STROBE_NS) * 1e-9)
    return not (level > HIGH_SHARE * top if data else level < LOW_SHARE * top)


def write_wrong(table, start, column, data):
    """A write fails unless its cell holds the value at the end of its access, q on the side of data."""
    when = (start + PERIOD_NS) * 1e-9
    time = table["time"]
    q = value_at(time, table[f"v(xr15c{column}.q)"], when)
    qb = value_at(time, table[f"v(xr15c{column}.qb)"], when)
    return not (q > qb if data else q < qb)


def errors(table):
    top = supply(table)
    count = 0
    for index, (kind, column, data) in enumerate(ACCESSES):
        start = START_NS + index * PERIOD_NS
        if kind == "read":
            count += read_wrong(table, start, data, top)
        else:
            count += write_wrong(table, start, column, data)
    return count


def main(argument=None):
    try:
        folder = run_folder(argument)
        table = read(folder / "slice.dat", COLUMNS)
        count = errors(table)
    except MeasureError as error:
        print(f"measure.slice: {error}", file=sys.stderr)
        return 1
    print(f"errors = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else None))
