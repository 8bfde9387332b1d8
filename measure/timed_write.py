"""Time from each written cell's flip to the end of its drive, from the table that benches/timed_write.sp writes."""

import argparse
import pathlib
import re
import sys

from measure.waveform import crossings, supply
from measure.wrdata import MeasureError, read, run_folder

TABLE = "timed_write.dat"
CELLS = ("xr0c0", "xr0c1")
COLUMNS = ("time", "v(clk)", "v(vdd)", "v(addr0)", "v(din0)", "v(wde)", "v(wl0)") + tuple(
    f"v({cell}.{node})" for cell in CELLS for node in ("q", "qb"))

SETTLE_CELLS = (("xone", 1), ("xzero", 0))
SETTLE_TABLE = re.compile(r"settle_(\d+)\.dat")
SETTLE_COLUMNS = ("time", "v(vdd)", "v(fall_time)", "v(wde)", "v(wl)") + tuple(
    f"v({cell}.{node})" for cell, _ in SETTLE_CELLS for node in ("q", "qb"))

# a word-line pulse is found at a quarter of VDD, under the lowest VDD_WL
PULSE_SHARE = 0.25


def pulses(time, wordline, level):
    """(rise, fall) of each word-line pulse, crossing the given level."""
    rises = crossings(time, wordline, level, rising=True)
    falls = crossings(time, wordline, level, rising=False)
    if wordline[0] >= level:
        raise MeasureError("the word line is high at the start")
    if len(falls) != len(rises) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise MeasureError("a word-line pulse does not end within the run")
    return list(zip(rises, falls))


def drive_end(time, wde, wordline, top, start, stop, write):
    """(end of the drive in s, the edge that ended it, word-line peak in V) of a write between start and
    stop: wde's fall at VDD/2 or the word line's fall at half its own peak, whichever comes first."""
    inside = [index for index, point in enumerate(time) if start <= point <= stop]
    peak_index = max(inside, key=lambda index: wordline[index])
    peak = wordline[peak_index]
    ends = []
    for edge, values, level, after in (("wde", wde, top / 2, start),
                                       ("word line", wordline, peak / 2, time[peak_index])):
        falls = crossings(time, values, level, rising=False, start=after)
        if not falls or falls[0] > stop:
            raise MeasureError(f"{write}: {edge} does not fall")
        ends.append((falls[0], edge))
    ended, edge = min(ends)
    return ended, edge, peak


def level_at(time, values, when):
    """Sample at the first time point at or after when."""
    for index, point in enumerate(time):
        if point >= when:
            return values[index]
    raise MeasureError(f"{when * 1e9:.3f} ns lies past the simulated time")


def write_results(table):
    """[(start of the pulse in s, cell, written bit, flip to the end of drive in s or None if the cell failed,
    word-line peak in V, the edge that ended the drive)]."""
    time, wordline = table["time"], table["v(wl0)"]
    top = supply(table)
    found = pulses(time, wordline, PULSE_SHARE * top)
    if not found:
        raise MeasureError("the word line never rises")

    results = []
    for number, (rise, _) in enumerate(found):
        # the cell's state is judged just before the next write, or at the end of the run
        end = found[number + 1][0] if number + 1 < len(found) else time[-1]
        cell = CELLS[1 if level_at(time, table["v(addr0)"], rise) > top / 2 else 0]
        bit = 1 if level_at(time, table["v(din0)"], rise) > top / 2 else 0
        q, qb = table[f"v({cell}.q)"], table[f"v({cell}.qb)"]
        split = [high - low for high, low in zip(q, qb)]
        if (level_at(time, split, rise) > 0) == bool(bit):
            raise MeasureError(f"write at {rise * 1e9:.2f} ns: {cell} already holds {bit}")

        ended, edge, peak = drive_end(time, table["v(wde)"], wordline, top, rise, end,
                                      f"write at {rise * 1e9:.2f} ns")

        window = [index for index, point in enumerate(time) if rise <= point <= end]
        held = (split[window[-1]] > 0) == bool(bit)
        flips = crossings([time[index] for index in window], [split[index] for index in window], 0.0, rising=bool(bit))
        margin = ended - flips[-1] if held and flips else None
        results.append((rise, cell, bit, margin, peak, edge))
    return results


def figures(table):
    """The smallest flip to the end of drive in ns, printed only when every cell was written, the failed cells, and
    the lowest word-line peak in % of VDD.

    The peak is there so that a run whose every write fails still prints a figure that mismatch moves.
    """
    results = write_results(table)
    margins = [result[3] for result in results]
    errors = sum(1 for margin in margins if margin is None)
    values = {"errors": float(errors),
              "wordline_peak_pct": 100.0 * min(result[4] for result in results) / supply(table)}
    if not errors:
        values["margin_ns"] = min(margins) * 1e9
    return results, values


def settle_cut(tables):
    """Flip to the end of drive at the shortest cut after which every longer cut keeps the written bit,
    per cell.

    tables are the sweep's runs in any order, each with wde cut at its v(fall_time) in ns and the word
    line after it. Returns {cell: (cut in ns, flip to the end of drive in s)}.
    """
    if not tables:
        raise MeasureError("no sweep tables")
    tables = sorted(tables, key=lambda table: table["v(fall_time)"][0])
    result = {}
    for cell, bit in SETTLE_CELLS:
        outcomes = []
        for table in tables:
            time = table["time"]
            cut = table["v(fall_time)"][0]
            split = [high - low for high, low in zip(table[f"v({cell}.q)"], table[f"v({cell}.qb)"])]
            if (split[0] > 0) == bool(bit):
                raise MeasureError(f"{cell} already holds {bit} at the start")
            ended, _, _ = drive_end(time, table["v(wde)"], table["v(wl)"], supply(table), time[0], time[-1],
                                    f"cut at {cut:.3f} ns")
            flips = crossings(time, split, 0.0, rising=bool(bit))
            kept = (split[-1] > 0) == bool(bit)
            outcomes.append((cut, kept and bool(flips), ended - flips[-1] if flips else None))
        if not outcomes[-1][1]:
            raise MeasureError(f"{cell} is not written even by the longest cut")
        first = len(outcomes)
        while first > 0 and outcomes[first - 1][1]:
            first -= 1
        if first == 0:
            raise MeasureError(f"{cell} is written even by the shortest cut, so the sweep starts too late")
        result[cell] = (outcomes[first][0], outcomes[first][2])
    return result


def print_settle(spec_folder):
    folders = sorted(folder for folder in pathlib.Path(spec_folder).iterdir() if folder.is_dir())
    if not folders:
        raise MeasureError(f"{spec_folder} holds no run folders")
    worst = None
    for folder in folders:
        paths = [path for path in folder.iterdir() if SETTLE_TABLE.fullmatch(path.name)]
        tables = [read(path, SETTLE_COLUMNS) for path in paths]
        for cell, (cut, margin) in settle_cut(tables).items():
            print(f"{folder.name} {cell}: shortest cut {cut:.2f} ns, "
                  f"flip {margin * 1e9:.3f} ns before the end of drive")
            worst = margin if worst is None else max(worst, margin)
    print(f"settle_ns = {worst * 1e9:.4g}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.timed_write")
    parser.add_argument("folder", nargs="?", help="a run folder, or with --settle the sweep's folder of runs")
    parser.add_argument("--settle", action="store_true",
                        help="print the flip to the end of drive at the shortest cut that writes, per run and cell")
    options = parser.parse_args(arguments)
    try:
        if options.settle:
            if not options.folder:
                raise MeasureError("--settle needs the folder of the sweep's runs")
            print_settle(options.folder)
            return 0
        folder = run_folder(options.folder)
        results, values = figures(read(folder / TABLE, COLUMNS))
    except MeasureError as error:
        print(f"timed_write: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"timed_write: the table has no column {error}", file=sys.stderr)
        return 1

    for rise, cell, bit, margin, _, edge in results:
        outcome = ("not written" if margin is None
                   else f"flips {margin * 1e9:.3f} ns before its drive ends ({edge} falls first)")
        print(f"write of {bit} at {rise * 1e9:.2f} ns into {cell}: {outcome}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
