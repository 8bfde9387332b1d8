"""Static noise margin of the read and half-selected cells, from the sweeps that benches/snm.sp and benches/snm_codes.sp write."""

import argparse
import sys

from measure.wrdata import MeasureError, read, run_folder

Q_TABLE = "snm_q.dat"
QB_TABLE = "snm_qb.dat"
CELLS = {"read_snm_mv": "xread", "halfsel_snm_mv": "xhalf"}
CODES = 8
MIN_POINTS = 50
GRID = 2000


def oriented(first, second):
    """Points (x - y, x + y) of one transfer curve, ordered by x - y."""
    if len(first) != len(second) or len(first) < MIN_POINTS:
        raise MeasureError(f"a transfer curve has {len(first)} points, at least {MIN_POINTS} expected")
    points = [(x - y, x + y) for x, y in zip(first, second)]
    if points[0][0] > points[-1][0]:
        points.reverse()
    for before, after in zip(points, points[1:]):
        if after[0] <= before[0]:
            raise MeasureError("a transfer curve is not monotonic, so the butterfly has no clear lobes")
    return points


def interpolate(points, where):
    low, high = 0, len(points) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if points[middle][0] <= where:
            low = middle
        else:
            high = middle
    (c0, s0), (c1, s1) = points[low], points[high]
    return s0 + (where - c0) * (s1 - s0) / (c1 - c0)


def butterfly_lobes(q_forced, qb_response, qb_forced, q_response):
    """(lobe of the state q = 1, lobe of q = 0), each the side of its largest square, in the units of the inputs.

    Both curves are placed in the (q, qb) plane. Along every line of slope 1 the
    two curves are a square's diagonal apart, and x + y differs by twice its side.
    A lobe that has closed gives a margin near zero.
    """
    first = oriented(q_forced, qb_response)
    second = oriented(q_response, qb_forced)
    start = max(first[0][0], second[0][0])
    end = min(first[-1][0], second[-1][0])
    if end <= start:
        raise MeasureError("the two transfer curves do not overlap")

    gaps = []
    for step in range(GRID + 1):
        where = start + (end - start) * step / GRID
        gaps.append(interpolate(first, where) - interpolate(second, where))
    # below the diagonal (q above qb) the q-forced curve runs under the other
    return max(-gap for gap in gaps) / 2, max(gaps) / 2


def butterfly_snm(q_forced, qb_response, qb_forced, q_response):
    """Side of the largest square in the smaller lobe."""
    return min(butterfly_lobes(q_forced, qb_response, qb_forced, q_response))


def check_sweep(table, column, supply):
    values = table[column]
    if min(values) > 0.01 * supply or max(values) < 0.99 * supply:
        raise MeasureError(f"{column} is swept from {min(values):.3f} to {max(values):.3f} V, not over the supply")


def margins(q_table, qb_table, held=False):
    """{figure: SNM in mV} of both cells, the smaller lobe.

    With held, also the lobe of the value that the cells hold, q = 1, as NAME_held_mv.
    """
    supply = q_table["v(vdd)"][0]
    if supply <= 0:
        raise MeasureError(f"supply reads {supply:.3f} V")
    results = {}
    for name, cell in CELLS.items():
        q, qb = f"v({cell}.q)", f"v({cell}.qb)"
        check_sweep(q_table, q, supply)
        check_sweep(qb_table, qb, supply)
        one, zero = butterfly_lobes(q_table[q], q_table[qb], qb_table[qb], qb_table[q])
        results[name] = 1000.0 * min(one, zero)
        if held:
            results[name.replace("_mv", "_held_mv")] = 1000.0 * one
    return results


def code_tables(code):
    return f"snm_q_code{code}.dat", f"snm_qb_code{code}.dat"


def code_margins(folder):
    """{figure: SNM in mV} at every code, from the tables of benches/snm_codes.sp."""
    columns = ["v(vdd)", "v(code)"] + [f"v({cell}.{node})" for cell in CELLS.values() for node in ("q", "qb")]
    results = {}
    for code in range(CODES):
        tables = [read(folder / name, columns) for name in code_tables(code)]
        for name, table in zip(code_tables(code), tables):
            values = table["v(code)"]
            if any(abs(value - code) > 0.01 for value in values):
                raise MeasureError(f"{name} was simulated at code {values[0]:.2f}")
        for name, value in margins(*tables, held=True).items():
            results[name.replace("_snm", f"_snm_code{code}")] = value
    return results


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.snm")
    parser.add_argument("folder", nargs="?", help="the run folder, else signoff's")
    parser.add_argument("--codes", action="store_true", help="the tables of benches/snm_codes.sp, every code")
    options = parser.parse_args(arguments)
    columns = ["v(vdd)"] + [f"v({cell}.{node})" for cell in CELLS.values() for node in ("q", "qb")]
    try:
        folder = run_folder(options.folder)
        if options.codes:
            results = code_margins(folder)
        else:
            results = margins(read(folder / Q_TABLE, columns), read(folder / QB_TABLE, columns), held=True)
    except MeasureError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
