"""Write margin per code, as the bitline trip voltage in % of VDD, from the sweeps that benches/write_margin.sp writes."""

import argparse
import math
import pathlib
import re
import sys

from measure import samples
from measure.waveform import supply
from measure.wrdata import MeasureError, read, run_folder

CODES = 8
COLUMNS = ("v(vdd)", "v(code)", "v(write_code)", "v(vdd_wl)", "v(bl)", "v(xcell.q)", "v(xcell.qb)")
SAMPLE_FOLDER = re.compile(r"(\w+)_sample_(\d+)")
MIN_SAMPLES = 2


def table_name(code):
    return f"write_margin_code{code}.dat"


def code_of(table, column, name):
    values = table[column]
    code = round(values[0])
    if any(abs(value - code) > 0.01 for value in values) or not 0 <= code < CODES:
        raise MeasureError(f"{name}: {column} reads {values[0]:.3f}, not one code from 0 to {CODES - 1}")
    return code


def trip_volts(table, name):
    """Bitline voltage at which the cell, holding 1 on bl, flips."""
    bitline, q, qb = table["v(bl)"], table["v(xcell.q)"], table["v(xcell.qb)"]
    if bitline[-1] >= bitline[0]:
        raise MeasureError(f"{name}: bl is not swept down")
    if q[0] <= qb[0]:
        raise MeasureError(f"{name}: the cell does not hold 1 at the start of the sweep")

    flips = [index for index in range(1, len(q)) if q[index - 1] > qb[index - 1] and q[index] <= qb[index]]
    if not flips:
        raise MeasureError(f"{name}: the cell does not flip down to a bitline of {bitline[-1]:.3f} V")
    if any(q[index] > qb[index] for index in range(flips[0], len(q))):
        raise MeasureError(f"{name}: the cell flips back during the sweep")
    if flips[0] < 2:
        raise MeasureError(f"{name}: the cell flips at the first step, so the trip lies above the sweep")

    # Take the trip halfway between the last point that held and the next
    # step of the sweep. The bitline itself jumps at the flip, because the
    # cell's current through the source resistance changes.
    last = flips[0] - 1
    return bitline[last] - (bitline[last - 1] - bitline[last]) / 2


def never_flips(table):
    """The cell holds 1 through the whole sweep."""
    q, qb = table["v(xcell.q)"], table["v(xcell.qb)"]
    return all(high > low for high, low in zip(q, qb))


def margins(folder, unwritten=False):
    """(write code, [(VDD_WL in V, margin in % of VDD) for codes 0 to 7]).

    With unwritten, a code whose sweep never flips the cell gets None as its margin instead of failing.
    """
    write_codes, results = set(), []
    for code in range(CODES):
        name = table_name(code)
        table = read(folder / name, COLUMNS)
        if code_of(table, "v(code)", name) != code:
            raise MeasureError(f"{name} was simulated at code {code_of(table, 'v(code)', name)}")
        write_codes.add(code_of(table, "v(write_code)", name))
        if unwritten and never_flips(table):
            results.append((table["v(vdd_wl)"][0], None))
            continue
        top = supply(table)
        results.append((table["v(vdd_wl)"][0], 100.0 * trip_volts(table, name) / top))
    if len(write_codes) != 1:
        raise MeasureError(f"the tables disagree on the write code: {sorted(write_codes)}")
    return write_codes.pop(), results


def safe_floor(margins_pct, guard_pct):
    """Highest code up to which every code holds the guard, or -1 where code 0 misses it."""
    floor = -1
    for code, margin in enumerate(margins_pct):
        if margin < guard_pct:
            break
        floor = code
    return floor


def floor_at_sigma(means, sigmas, sigma=4.5, guard_pct=10.0):
    """Highest code up to which every code keeps mean - sigma x sigmas at or above the guard, or -1 for none.

    means and sigmas are the margins' statistics in % of VDD, indexed by code. A floor takes each
    sigma at its upper confidence bound, as sample_floor gives it. Beyond the samples' own spread
    this is a Gaussian extrapolation.
    """
    means, sigmas = list(means), list(sigmas)
    if not means or len(means) != len(sigmas):
        raise MeasureError(f"{len(means)} means and {len(sigmas)} sigmas, one of each per code expected")
    floor = -1
    for code, (mean, spread) in enumerate(zip(means, sigmas)):
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (mean, spread)):
            raise MeasureError(f"code {code}: mean {mean!r} and sigma {spread!r} must be finite numbers")
        if spread < 0:
            raise MeasureError(f"code {code}: negative sigma {spread}")
        if floor == code - 1 and mean - sigma * spread >= guard_pct:
            floor = code
    return floor


def code_spreads(columns):
    """(means, sigmas) per code from each code's samples, with every sigma at its upper confidence bound.

    Every code must have the same number of finite samples, so a lost sample fails instead of
    leaving its code with a narrower bound.
    """
    columns = [list(column) for column in columns]
    if not columns:
        raise MeasureError("no codes")
    counts = [len(column) for column in columns]
    if len(set(counts)) != 1:
        raise MeasureError(f"samples per code {counts}, the same count for every code expected")
    spreads = []
    for code, column in enumerate(columns):
        try:
            spreads.append(samples.bounded_spread(column))
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
    means, sigmas = zip(*spreads)
    return list(means), list(sigmas)


def sample_lows(columns, sigma):
    """mean - sigma x the bounded sigma per code, from each code's samples."""
    return [mean - sigma * spread for mean, spread in zip(*code_spreads(columns))]


def sample_floor(columns, sigma=4.5, guard_pct=10.0):
    """The floor at sigma of the bounded sigma, from each code's samples in % of VDD."""
    means, sigmas = code_spreads(columns)
    return floor_at_sigma(means, sigmas, sigma, guard_pct)


def corner_statistics(spec_folder, sigma=3.0):
    """{corner: (samples, [mean - sigma x the bounded sigma of each code])}."""
    spec_folder = pathlib.Path(spec_folder)
    if not spec_folder.is_dir():
        raise MeasureError(f"{spec_folder} is not a folder")
    found = {}
    for folder in sorted(spec_folder.iterdir()):
        match = SAMPLE_FOLDER.fullmatch(folder.name)
        if match and folder.is_dir():
            _, results = margins(folder)
            found.setdefault(match.group(1), []).append([margin for _, margin in results])
    if not found:
        raise MeasureError(f"{spec_folder} holds no sample folders")

    lows = {}
    for corner, rows in found.items():
        if len(rows) < MIN_SAMPLES:
            raise MeasureError(f"{corner}: {len(rows)} sample, at least {MIN_SAMPLES} expected")
        lows[corner] = (len(rows), sample_lows(zip(*rows), sigma))
    return lows


def print_floors(spec_folder, guard_pct, sigma):
    print(f"mean - {sigma:g} sigma of the write margin (% of VDD), sigma at its one-sided"
          f" {100 * samples.SIGMA_CONFIDENCE:g}% upper bound, guard {guard_pct:g}%")
    print("| corner | samples | " + " | ".join(f"code {code}" for code in range(CODES)) + " | write-safe floor |")
    print("|---" * (CODES + 3) + "|")
    for corner, (count, values) in corner_statistics(spec_folder, sigma).items():
        floor = safe_floor(values, guard_pct)
        print(f"| {corner} | {count} | " + " | ".join(f"{value:.2f}" for value in values)
              + f" | {floor if floor >= 0 else 'none'} |")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.write_margin")
    parser.add_argument("folder", nargs="?", help="a run folder, or with --floor the bench's folder of samples")
    parser.add_argument("--floor", type=float, metavar="GUARD_PCT",
                        help="print mean - k sigma per corner and code, and the highest code holding this guard")
    parser.add_argument("--sigma", type=float, default=3.0, metavar="K",
                        help="the k of --floor, taken on the upper bound of sigma (default 3)")
    options = parser.parse_args(arguments)
    try:
        if options.floor is not None:
            if not options.folder:
                raise MeasureError("--floor needs the folder of the bench's samples")
            print_floors(options.folder, options.floor, options.sigma)
            return 0
        write_code, results = margins(run_folder(options.folder))
    except MeasureError as error:
        print(f"write_margin: {error}", file=sys.stderr)
        return 1

    for code, (vddwl, margin) in enumerate(results):
        print(f"code {code}: VDD_WL {vddwl:.4f} V, trip at {margin:.2f}% of VDD")
    for code, (_, margin) in enumerate(results):
        print(f"margin_code{code}_pct = {margin:.3f}")
    print(f"write_margin_pct = {results[write_code][1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
