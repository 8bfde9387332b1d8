"""Write margin per code and direction, as the bitline trip voltage in % of VDD, from the sweeps of benches/write_margin.sp."""

import argparse
import math
import pathlib
import re
import sys

from measure import samples
from measure.waveform import supply
from measure.wrdata import MeasureError, read, run_folder

CODES = 8
COLUMNS = ("v(vdd)", "v(code)", "v(write_code)", "v(back)", "v(aging)", "v(vdd_wl)", "v(bl)", "v(blb)",
           "v(xcell.q)", "v(xcell.qb)")
SAMPLE_FOLDER = re.compile(r"(\w+)_sample_(\d+)")
# any sample folder, its corner and its at-values, as signoff names them
SETTING_FOLDER = re.compile(r"(.+)_sample_(\d+)")
MIN_SAMPLES = 2

# "over" writes 0 into a cell holding 1 on bl, by ramping bl down. "back"
# writes the 1 back into a cell that has flipped to 0, by ramping blb down.
# Per direction: table prefix, v(back), ramped bitline, node holding 1, node holding 0.
DIRECTIONS = {
    "over": ("write_margin", 0, "v(bl)", "v(xcell.q)", "v(xcell.qb)"),
    "back": ("write_back", 1, "v(blb)", "v(xcell.qb)", "v(xcell.q)"),
}


def table_name(code, direction="over"):
    return f"{DIRECTIONS[direction][0]}_code{code}.dat"


def code_of(table, column, name):
    values = table[column]
    code = round(values[0])
    if any(abs(value - code) > 0.01 for value in values) or not 0 <= code < CODES:
        raise MeasureError(f"{name}: {column} reads {values[0]:.3f}, not one code from 0 to {CODES - 1}")
    return code


def trip_volts(table, name, direction="over"):
    """Voltage of the ramped bitline at which the cell flips: bl for "over", blb for "back"."""
    _, _, ramped, high, low = DIRECTIONS[direction]
    bitline, q, qb = table[ramped], table[high], table[low]
    if bitline[-1] >= bitline[0]:
        raise MeasureError(f"{name}: {ramped[2:-1]} is not swept down")
    if q[0] <= qb[0]:
        stored = 1 if direction == "over" else 0
        raise MeasureError(f"{name}: the cell does not hold {stored} on bl at the start of the sweep")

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


def never_flips(table, direction="over"):
    """The cell keeps its stored value through the whole sweep."""
    _, _, _, high, low = DIRECTIONS[direction]
    return all(up > down for up, down in zip(table[high], table[low]))


def shift_of(table, name):
    """The aging shift dVp in V that the deck ran with, constant over the table."""
    values = table["v(aging)"]
    if any(abs(value - values[0]) > 1e-9 for value in values) or not -1e-9 <= values[0] <= 0.5:
        raise MeasureError(f"{name}: v(aging) reads {values[0]:.4f} V, not one shift from 0 to 0.5 V")
    return values[0]


def sweep(folder, code, direction="over", unwritten=False):
    """(write code, dVp in V, VDD_WL in V, margin in % of VDD) of one table; margin None where unwritten allows it."""
    name = table_name(code, direction)
    table = read(folder / name, COLUMNS)
    if code_of(table, "v(code)", name) != code:
        raise MeasureError(f"{name} was simulated at code {code_of(table, 'v(code)', name)}")
    flag = DIRECTIONS[direction][1]
    if any(abs(value - flag) > 0.01 for value in table["v(back)"]):
        raise MeasureError(f"{name}: v(back) reads {table['v(back)'][0]:.3f}, the {direction} direction needs {flag}")
    settings = (code_of(table, "v(write_code)", name), shift_of(table, name), table["v(vdd_wl)"][0])
    if unwritten and never_flips(table, direction):
        return settings + (None,)
    return settings + (100.0 * trip_volts(table, name, direction) / supply(table),)


def agreed(values, what):
    values = set(values)
    if len(values) != 1:
        raise MeasureError(f"the tables disagree on {what}: {sorted(values)}")
    return values.pop()


def sweeps(folder, codes=range(CODES), direction="over", unwritten=False):
    """(write code, dVp in V, [(VDD_WL in V, margin in % of VDD) for each code]), every table of one run."""
    rows = [sweep(folder, code, direction, unwritten) for code in codes]
    if not rows:
        raise MeasureError("no codes")
    write_code = agreed([row[0] for row in rows], "the write code")
    shift = agreed([round(row[1], 9) for row in rows], "the aging shift")
    return write_code, shift, [(vddwl, margin) for _, _, vddwl, margin in rows]


def margins(folder, unwritten=False):
    """(write code, [(VDD_WL in V, margin in % of VDD) for codes 0 to 7]), "over" direction.

    With unwritten, a code whose sweep never flips the cell gets None as its margin instead of failing.
    """
    write_code, _, results = sweeps(folder, unwritten=unwritten)
    return write_code, results


def worse(over, back):
    """The lower margin of the two directions; a direction whose sweep never flips the cell (None) is lower still."""
    if over is None or back is None:
        return None
    return min(over, back)


def write_code_margins(folder):
    """Margins in % of VDD at the run's write code in both directions and the worse, with the write code and dVp."""
    write_code, shift, results = sweeps(folder)
    back_code, back_shift, _, back = sweep(folder, write_code, "back")
    agreed([write_code, back_code], "the write code")
    agreed([round(shift, 9), round(back_shift, 9)], "the aging shift")
    over = results[write_code][1]
    return {"write_code": write_code, "dvp": shift, "over": over, "back": back, "worse": worse(over, back)}


def back_codes(folder):
    """Codes with a "back" table in the run folder."""
    return [code for code in range(CODES) if (folder / table_name(code, "back")).exists()]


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


def worse_statistics(spec_folder, sigma):
    """Statistics of the write code's margins per setting, in % of VDD.

    A setting is a sample folder's name without _sample_N, the corner and the row's at-values. Each
    gives {"samples", "mean", "sigma", "3sigma"} of the per-sample worse direction, as signoff's
    statistic takes it, and "over", "back" and "worse" at mean - sigma x the bounded sigma of each
    direction on its own and the lower of the two.
    """
    spec_folder = pathlib.Path(spec_folder)
    if not spec_folder.is_dir():
        raise MeasureError(f"{spec_folder} is not a folder")
    found = {}
    for folder in sorted(spec_folder.iterdir()):
        match = SETTING_FOLDER.fullmatch(folder.name)
        if match and folder.is_dir():
            found.setdefault(match.group(1), []).append(write_code_margins(folder))
    if not found:
        raise MeasureError(f"{spec_folder} holds no sample folders")
    result = {}
    for setting, runs in found.items():
        if len(runs) < MIN_SAMPLES:
            raise MeasureError(f"{setting}: {len(runs)} sample, at least {MIN_SAMPLES} expected")
        mean, spread = samples.spread([run["worse"] for run in runs])
        lows = {}
        for direction in ("over", "back"):
            center, bounded = samples.bounded_spread([run[direction] for run in runs])
            lows[direction] = center - sigma * bounded
        result[setting] = {"samples": len(runs), "mean": mean, "sigma": spread, "3sigma": mean - 3 * spread,
                           "over": lows["over"], "back": lows["back"], "worse": min(lows.values())}
    return result


def print_worse(spec_folder, sigma):
    print(f"write margin at the write code (% of VDD): the per-sample worse direction at mean - 3 sigma as signoff"
          f" takes it, and each direction at mean - {sigma:g} sigma with sigma at its one-sided"
          f" {100 * samples.SIGMA_CONFIDENCE:g}% upper bound")
    print(f"| setting | samples | worse: mean | sigma | mean - 3 sigma | over at {sigma:g} sigma |"
          f" back at {sigma:g} sigma | lower of the two |")
    print("|---|---|---|---|---|---|---|---|")
    for setting, values in worse_statistics(spec_folder, sigma).items():
        print(f"| {setting} | {values['samples']} | {values['mean']:.2f} | {values['sigma']:.3f} |"
              f" {values['3sigma']:.2f} | {values['over']:.2f} | {values['back']:.2f} | {values['worse']:.2f} |")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.write_margin")
    parser.add_argument("folder", nargs="?", help="a run folder, or with --floor or --worse the bench's folder of samples")
    parser.add_argument("--floor", type=float, metavar="GUARD_PCT",
                        help="print mean - k sigma per corner and code, and the highest code holding this guard")
    parser.add_argument("--worse", action="store_true",
                        help="print the statistics of the worse direction at the write code per corner and setting")
    parser.add_argument("--sigma", type=float, default=3.0, metavar="K",
                        help="the k of --floor and --worse, taken on the upper bound of sigma (default 3)")
    options = parser.parse_args(arguments)
    try:
        if options.floor is not None or options.worse:
            if not options.folder:
                raise MeasureError("--floor and --worse need the folder of the bench's samples")
            if options.floor is not None:
                print_floors(options.folder, options.floor, options.sigma)
            else:
                print_worse(options.folder, options.sigma)
            return 0
        folder = run_folder(options.folder)
        write_code, shift, results = sweeps(folder)
        written = write_code_margins(folder)
        backs = {code: sweep(folder, code, "back")[3] for code in back_codes(folder)}
    except MeasureError as error:
        print(f"write_margin: {error}", file=sys.stderr)
        return 1

    print(f"aging shift dVp {1000 * shift:.1f} mV, write code {write_code}")
    for code, (vddwl, margin) in enumerate(results):
        back = f", written back at {backs[code]:.2f}%" if code in backs else ""
        print(f"code {code}: VDD_WL {vddwl:.4f} V, trip at {margin:.2f}% of VDD{back}")
    for code, (_, margin) in enumerate(results):
        print(f"margin_code{code}_pct = {margin:.3f}")
    for code, back in backs.items():
        print(f"back_code{code}_pct = {back:.3f}")
        print(f"worse_code{code}_pct = {worse(results[code][1], back):.3f}")
    print(f"dvp_mv = {1000 * shift:.3f}")
    # The write_margin row takes the "over" direction, a cell holding 1 on bl
    # written to 0, which is what it has always measured.
    print(f"write_margin_pct = {written['over']:.3f}")
    print(f"write_margin_back_pct = {written['back']:.3f}")
    print(f"write_margin_worse_pct = {written['worse']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
