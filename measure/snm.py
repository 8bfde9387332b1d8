"""Static noise margin of the read and half-selected cells, from the two sweeps that benches/snm.sp writes."""

import sys

from measure.wrdata import MeasureError, read, run_folder

Q_TABLE = "snm_q.dat"
QB_TABLE = "snm_qb.dat"
CELLS = {"read_snm_mv": "xread", "halfsel_snm_mv": "xhalf"}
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


def butterfly_snm(q_forced, qb_response, qb_forced, q_response):
    """Side of the largest square in the smaller lobe, in the units of the inputs.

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
    return min(max(gaps), max(-gap for gap in gaps)) / 2


def check_sweep(table, column, supply):
    values = table[column]
    if min(values) > 0.01 * supply or max(values) < 0.99 * supply:
        raise MeasureError(f"{column} is swept from {min(values):.3f} to {max(values):.3f} V, not over the supply")


def margins(q_table, qb_table):
    supply = q_table["v(vdd)"][0]
    if supply <= 0:
        raise MeasureError(f"supply reads {supply:.3f} V")
    results = {}
    for name, cell in CELLS.items():
        q, qb = f"v({cell}.q)", f"v({cell}.qb)"
        check_sweep(q_table, q, supply)
        check_sweep(qb_table, qb, supply)
        results[name] = 1000.0 * butterfly_snm(q_table[q], q_table[qb], qb_table[qb], qb_table[q])
    return results


def main(arguments):
    columns = ["v(vdd)"] + [f"v({cell}.{node})" for cell in CELLS.values() for node in ("q", "qb")]
    try:
        folder = run_folder(arguments[0] if arguments else None)
        results = margins(read(folder / Q_TABLE, columns), read(folder / QB_TABLE, columns))
    except MeasureError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
