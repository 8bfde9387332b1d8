"""The aging table of doc/notes/aging.md from the run folders that `make aging` leaves under build/aging."""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import samples  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SHIFTS_MV = (0, 25, 50, 75, 100)
CODES = 8
SIGMA = 4.5
RUN_FOLDER = re.compile(r"([a-z_]+?)_dvp_([\d.]+)(?:_sample_(\d+))?")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SNM_LIMIT_MV = 50.0
WRITE_GUARD_PCT = 10.0
# the write-margin post's figure per code, the worse of the two directions
WRITE_FIGURE = "margin_code{code}_pct"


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


def runs(bench_folder):
    """{(corner, shift in mV): [figures of each run]} of one bench's folder, samples and nominal runs apart.

    Returns (nominal, sampled).
    """
    bench_folder = pathlib.Path(bench_folder)
    if not bench_folder.is_dir():
        raise MeasureError(f"{bench_folder} is not a folder")
    nominal, sampled = {}, {}
    for folder in sorted(bench_folder.iterdir()):
        match = RUN_FOLDER.fullmatch(folder.name)
        if not (match and folder.is_dir()):
            continue
        key = (match.group(1), round(1000 * float(match.group(2))))
        target = sampled if match.group(3) else nominal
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


def grid(sampled, name, corner):
    """{shift: [figure at 4.5 bounded sigma per code]} at one corner, for the shifts that were run."""
    found = {}
    for shift in SHIFTS_MV:
        rows = sampled.get((corner, shift))
        if rows:
            found[shift] = [low(column(rows, name.format(code=code))) for code in range(CODES)]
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
                ("write margin (% of VDD), worse direction", write_sampled, WRITE_FIGURE, WRITE_GUARD_PCT)]
    budgets = {}
    for title, sampled, name, limit in sections:
        if not sampled:
            parts.append(f"{title[0].upper()}{title[1:]}: not run")
            continue
        for corner in CORNERS:
            values = grid(sampled, name, corner)
            if not values:
                continue
            parts.append(f"{title[0].upper()}{title[1:]} at {corner}, mean - {SIGMA:g} sigma of "
                         f"{' or '.join(map(str, counts(sampled)))} mismatch samples, sigma at its one-sided "
                         f"{100 * samples.SIGMA_CONFIDENCE:g}% upper bound\n\n" + code_table(values, 1))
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
