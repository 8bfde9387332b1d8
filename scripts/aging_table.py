"""The aging table of doc/notes/aging.md from the run folders that `make aging` leaves under build/aging."""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import samples, write_margin  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SHIFTS_MV = (0, 25, 50, 75, 100)
CODES = 8
SIGMA = 4.5
# a run folder as signoff names it: corner, at-values by name, sample
RUN_FOLDER = re.compile(r"([a-z]+)((?:_[a-z][a-z_]*_-?[\d.]+)+?)(?:_sample_(\d+))?")
SETTING = re.compile(r"_([a-z][a-z_]*?)_(-?[\d.]+)")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SNM_LIMIT_MV = 50.0
WRITE_GUARD_PCT = 10.0
# The write-margin post's figures per code, writing over the stored 1 and
# writing it back. The table keeps the lower of the two directions, each at
# its own 4.5 sigma, and never the 4.5 sigma of the per-sample worse value,
# whose narrower spread gives an optimistic tail.
WRITE_FIGURES = ("margin_code{code}_pct", "back_code{code}_pct")


def figures(folder):
    """{name: value} of every "name = number" line that a run's deck and post printed."""
    lines = []
    for log in (folder / "run.log", folder / "post.log"):
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        lines += [(log, line) for line in log.read_text().splitlines()]
    found = {}
    for log, line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{log}: {line.strip()} is not a number") from None
    return found


def settings(name):
    """(corner, shift in mV, other at-values, sample number or None) of a run folder's name."""
    match = RUN_FOLDER.fullmatch(name)
    if not match:
        raise MeasureError(f"{name} is not a run folder at a dvp")
    values = {}
    for setting, value in SETTING.findall(match.group(2)):
        try:
            values[setting] = float(value)
        except ValueError:
            raise MeasureError(f"{name}: {setting} = {value} is not a number") from None
    if "dvp" not in values:
        raise MeasureError(f"{name} is not a run folder at a dvp")
    shift = round(1000 * values.pop("dvp"))
    sample = int(match.group(3)) if match.group(3) else None
    return match.group(1), shift, tuple(sorted(values.items())), sample


def runs(bench_folder):
    """{(corner, shift in mV): [figures of each run]} of one bench's folder, samples and nominal runs apart.

    Returns (nominal, sampled). Every folder in it must be a run at a dvp, and the runs of one corner and
    shift must agree on their other at-values (back_sweep of the write-margin deck).
    """
    bench_folder = pathlib.Path(bench_folder)
    if not bench_folder.is_dir():
        raise MeasureError(f"{bench_folder} is not a folder")
    nominal, sampled, others = {}, {}, {}
    for folder in sorted(bench_folder.iterdir()):
        if not folder.is_dir():
            continue
        corner, shift, other, sample = settings(folder.name)
        key = (corner, shift)
        if others.setdefault(key, other) != other:
            raise MeasureError(f"{bench_folder}: runs at {corner}, dvp {shift} mV differ in {other} and {others[key]}")
        target = sampled if sample is not None else nominal
        target.setdefault(key, []).append(figures(folder))
    if not nominal and not sampled:
        raise MeasureError(f"{bench_folder} holds no runs at a dvp")
    return nominal, sampled


def bench_runs(root, part, bench):
    """Runs of one bench over every corner folder under root/part."""
    nominal, sampled = {}, {}
    for corner in CORNERS:
        folder = pathlib.Path(root) / part / corner / "spec" / bench
        if folder.is_dir():
            more_nominal, more_sampled = runs(folder)
            nominal.update(more_nominal)
            sampled.update(more_sampled)
    return nominal, sampled


def column(rows, name):
    missing = [index for index, row in enumerate(rows) if name not in row]
    if missing:
        raise MeasureError(f"{len(missing)} of {len(rows)} runs print no {name}")
    return [row[name] for row in rows]


def low(values, sigma=SIGMA):
    """mean - sigma x the upper confidence bound on sigma, as every floor takes it."""
    mean, deviation = samples.bounded_spread(values)
    return mean - sigma * deviation


def grid(sampled, names, corner):
    """{shift: [figure at 4.5 bounded sigma per code]} at one corner, for the shifts that were run.

    names is one figure's name or several, each with {code}. With several, every one is taken at its own
    4.5 bounded sigma and the lowest is kept.
    """
    names = (names,) if isinstance(names, str) else tuple(names)
    found = {}
    for shift in SHIFTS_MV:
        rows = sampled.get((corner, shift))
        if rows:
            found[shift] = [min(low(column(rows, name.format(code=code))) for name in names) for code in range(CODES)]
    return found


def budget(values, limit):
    """Smallest shift in mV at which the figure falls under its limit, None if it never does, or 0 at time zero."""
    for shift in sorted(values):
        if values[shift] < limit:
            return shift
    return None


def budget_text(shift, shifts):
    if shift is None:
        return f"> {max(shifts)}"
    return f"{shift}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def code_table(values, digits):
    shifts = sorted(values)
    rows = [[f"{code}"] + [f"{values[shift][code]:.{digits}f}" for shift in shifts] for code in range(CODES)]
    return table(["code"] + [f"{shift} mV" for shift in shifts], rows)


def counts(sampled):
    return sorted({len(rows) for rows in sampled.values()})


def report(root):
    parts = []
    snm_nominal, snm_sampled = bench_runs(root, "nominal", "snm_codes")
    _, snm_sampled = bench_runs(root, "snm", "snm_codes")
    _, write_sampled = bench_runs(root, "write", "write_margin")
    if not snm_sampled:
        raise MeasureError(f"no SNM samples under {root}/snm")

    # VDD_WL, nominal runs
    if snm_nominal:
        for corner in CORNERS:
            values = {shift: [column(snm_nominal[(corner, shift)], f"vddwl_code{code}_mv")[0] for code in range(CODES)]
                      for shift in SHIFTS_MV if (corner, shift) in snm_nominal}
            if not values:
                continue
            drift = {shift: [values[shift][code] - values[0][code] for code in range(CODES)] for shift in values} \
                if 0 in values else None
            text = f"VDD_WL at {corner} (mV), selector settled, P1 and P2 shifted by dVp, no mismatch\n\n"
            text += code_table(values, 1)
            if drift:
                text += f"\n\nDrift of VDD_WL from dVp = 0 at {corner} (mV)\n\n" + code_table(drift, 1)
            parts.append(text)

    sections = [("read SNM (mV), read cell", snm_sampled, "read_snm_code{code}_mv", SNM_LIMIT_MV),
                ("half-selected SNM (mV), half-selected cell", snm_sampled, "halfsel_snm_code{code}_mv", SNM_LIMIT_MV),
                ("write margin (% of VDD), lower direction", write_sampled, WRITE_FIGURES, WRITE_GUARD_PCT)]
    budgets, grids, floors = {}, {}, {}
    for title, sampled, name, limit in sections:
        if not sampled:
            parts.append(f"{title[0].upper()}{title[1:]}: not run")
            continue
        for corner in CORNERS:
            values = grid(sampled, name, corner)
            if not values:
                continue
            grids[(title, corner)] = values
            if sampled is write_sampled:
                floors[corner] = {shift: write_margin.safe_floor(values[shift], limit) for shift in values}
            parts.append(f"{title[0].upper()}{title[1:]} at {corner}, mean - {SIGMA:g} sigma of "
                         f"{' or '.join(map(str, counts(sampled)))} mismatch samples, sigma at its one-sided "
                         f"{100 * samples.SIGMA_CONFIDENCE:g}% upper bound\n\n"
                         + code_table(values, 2 if sampled is write_sampled else 1))
            for code in range(CODES):
                budgets[(title, corner, code)] = (budget({s: values[s][code] for s in values}, limit), sorted(values))

    header = ["code"] + list(CORNERS)
    for title, sampled, _, limit in sections:
        if not sampled:
            continue
        rows = []
        for code in range(CODES):
            row = [f"{code}"]
            for corner in CORNERS:
                entry = budgets.get((title, corner, code))
                row.append(budget_text(*entry) if entry else "not run")
            rows.append(row)
        parts.append(f"Aging budget (mV of dVp), {title.split(' (')[0]}: smallest step at which mean - {SIGMA:g} "
                     f"sigma falls under {limit:g}; 0 means it misses at time zero\n\n" + table(header, rows))

    # A write code must keep both the half-selected SNM and the write margin.
    if write_sampled:
        rows = []
        for code in range(CODES):
            row = [f"{code}"]
            for corner in CORNERS:
                half, write = (grids.get((title, corner)) for title, _, _, _ in sections[1:])
                run = sorted(set(half or ()) & set(write or ()))
                if not run:
                    row.append("not run")
                    continue
                # the lower of the two figures, each as a fraction of its own limit
                margin = {shift: min(half[shift][code] / SNM_LIMIT_MV, write[shift][code] / WRITE_GUARD_PCT)
                          for shift in run}
                row.append(budget_text(budget(margin, 1.0), run))
            rows.append(row)
        parts.append(f"Aging budget of a write code (mV of dVp): smallest step at which the half-selected SNM "
                     f"falls under {SNM_LIMIT_MV:g} mV or the write margin under {WRITE_GUARD_PCT:g}% of VDD, "
                     f"both at mean - {SIGMA:g} sigma\n\n" + table(header, rows))

        shifts = sorted({shift for values in floors.values() for shift in values})
        rows = [[corner] + [(f"{floors[corner][shift]}" if floors[corner][shift] >= 0 else "none")
                            if shift in floors[corner] else "not run" for shift in shifts]
                for corner in CORNERS if corner in floors]
        parts.append(f"Write-safe floor: highest write code at which it and every code below it keep "
                     f"{WRITE_GUARD_PCT:g}% of VDD at mean - {SIGMA:g} sigma in the lower direction\n\n"
                     + table(["corner"] + [f"{shift} mV" for shift in shifts], rows))
    title = ("# Aging table\n\nGenerated by scripts/aging_table.py (`make aging-table`) from the run folders of "
             "`make aging` under build/aging. Schematic cells and selector; see aging.md for the runs.")
    return "\n\n".join([title] + parts) + "\n"


def row_figures(bench_folder, name="read_snm_mv"):
    """Mean, sigma and mean - 3 and 4.5 sigma of one row's samples, sample sigma and bounded sigma."""
    _, sampled = runs(bench_folder)
    lines = []
    for (corner, shift), rows in sorted(sampled.items()):
        values = column(rows, name)
        mean, deviation = samples.spread(values)
        lines.append(f"{corner} dvp={shift} mV, {len(values)} samples: mean {mean:.2f}, sigma {deviation:.2f}, "
                     f"mean - 3 sigma {samples.low(values, 3.0):.2f}, mean - 4.5 sigma {samples.low(values, SIGMA):.2f}, "
                     f"mean - 4.5 bounded sigma {low(values):.2f}")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 scripts/aging_table.py")
    parser.add_argument("folder", help="build/aging, or with --row a bench's folder of samples")
    parser.add_argument("--row", metavar="FIGURE", help="mean - 3 and 4.5 sigma of FIGURE at each corner and dvp")
    options = parser.parse_args(arguments)
    try:
        if options.row:
            print(row_figures(options.folder, options.row))
        else:
            print(report(options.folder), end="")
    except MeasureError as error:
        print(f"aging_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
