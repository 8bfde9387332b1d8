"""Figures of the controller's flow run, from the reports that flow/layout.tcl and flow/timing.tcl write."""

import argparse
import math
import pathlib
import re
import sys

LAYOUT = ("route_violations", "die_area_um2", "cells")
TIMING = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("route_violations", "cells")
LINE = re.compile(r"^(\w+) = (\S+)$")

# OpenSTA gives a huge slack where no path was timed.
UNTIMED_NS = 1e6


class FigureError(Exception):
    pass


def read_report(path, names):
    """The name = number lines of one report, which must hold exactly the given names."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error

    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise FigureError(f"{path} line {number}: '{line}' is not 'name = number'")
        name, field = match.groups()
        if name not in names:
            raise FigureError(f"{path} line {number}: unexpected figure {name}")
        if name in values:
            raise FigureError(f"{path} line {number}: {name} is given twice")
        try:
            value = int(field) if name in COUNTS else float(field)
        except ValueError as error:
            raise FigureError(f"{path} line {number}: '{field}' is not a number for {name}") from error
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise FigureError(f"{path} line {number}: {name} = {field} is not a measured value")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise FigureError(f"{path} has no {', '.join(missing)}")
    return values


def report_name(library, duty):
    return f"{library}_high{duty}"


def worst(slacks, figure):
    """The report name and value of the smallest slack of one kind."""
    name = min(slacks, key=lambda name: slacks[name][figure])
    return name, slacks[name][figure]


def figures(folder, libraries, duty_ends):
    """Route and size from layout.rpt, and the worst slacks over LIBRARY_highDUTY.rpt of every
    library and duty-cycle end, overall and per end."""
    if not libraries:
        raise FigureError("no library was timed")
    if not duty_ends:
        raise FigureError("no end of the duty cycle was timed")
    folder = pathlib.Path(folder)
    layout = read_report(folder / "layout.rpt", LAYOUT)
    if layout["route_violations"] < 0 or layout["cells"] <= 0 or layout["die_area_um2"] <= 0:
        raise FigureError(f"{folder / 'layout.rpt'} holds an impossible count or area")

    slacks = {}
    for library in libraries:
        for duty in duty_ends:
            name = report_name(library, duty)
            slacks[name] = read_report(folder / f"{name}.rpt", TIMING)

    ends = {}
    for duty in duty_ends:
        at_end = {library: slacks[report_name(library, duty)] for library in libraries}
        ends[duty] = {figure: worst(at_end, figure)[1] for figure in TIMING}

    setup_report, setup = worst(slacks, "setup_slack_ns")
    hold_report, hold = worst(slacks, "hold_slack_ns")
    return {
        "route_violations": layout["route_violations"],
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "area_um2": layout["die_area_um2"],
        "cells": layout["cells"],
        "setup_report": setup_report,
        "hold_report": hold_report,
        "ends": ends,
        "slacks": slacks,
    }


def main(arguments):
    parser = argparse.ArgumentParser(description="Figures of the controller's flow run.")
    parser.add_argument("folder", help="folder of layout.rpt and LIBRARY_highDUTY.rpt")
    parser.add_argument("--libraries", nargs="+", required=True)
    parser.add_argument("--duty", nargs="+", type=int, required=True, help="percent of the period high")
    try:
        options = parser.parse_args(arguments)
    except SystemExit:
        return 2
    try:
        results = figures(options.folder, options.libraries, options.duty)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    for name, slack in results["slacks"].items():
        print(f"{name}: setup {slack['setup_slack_ns']:.3f} ns, hold {slack['hold_slack_ns']:.3f} ns",
              file=sys.stderr)
    print(f"worst setup at {results['setup_report']}, worst hold at {results['hold_report']}", file=sys.stderr)

    print(f"route_violations = {results['route_violations']}")
    print(f"setup_slack_ns = {results['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.3f}")
    for duty, slack in results["ends"].items():
        print(f"setup_slack_high{duty}_ns = {slack['setup_slack_ns']:.3f}")
        print(f"hold_slack_high{duty}_ns = {slack['hold_slack_ns']:.3f}")
    # die area, the routed block's outline
    print(f"area_um2 = {results['area_um2']:.1f}")
    print(f"cells = {results['cells']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
