"""Checks that a configuration simulates every kit standard cell of the given netlists from the kit's
layout: each cell instantiated there has a [[cell]] entry with parasitics = "c", no such entry is left
without an instance, and the command benches that list kit cells list the same ones."""

import argparse
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.model import joined  # noqa: E402

KIT = "sky130_fd_sc_hd__"


def instantiated(paths):
    """Kit cells instantiated in SPICE files, as the last word of each subcircuit instance line."""
    cells = set()
    for path in paths:
        try:
            text = open(path).read()
        except OSError as error:
            raise SystemExit(f"cannot read {path}: {error}")
        for line in joined(text):
            words = line.split()
            if words and words[0][0] in "xX" and words[-1].startswith(KIT):
                cells.add(words[-1])
    return cells


def configured(path):
    """Kit cells of the [[cell]] entries, and the kit cells that each command bench lists."""
    try:
        with open(path, "rb") as file:
            config = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"cannot read {path}: {error}")
    views = {}
    for entry in config.get("cell", []):
        name = entry.get("name", "")
        if name.startswith(KIT):
            views[name] = entry
    benches = {}
    for bench in config.get("bench", []):
        listed = bench.get("cell", [])
        listed = [listed] if isinstance(listed, str) else listed
        kit = {name for name in listed if name.startswith(KIT)}
        if kit:
            benches[bench["name"]] = kit
    return views, benches


def problems(used, views, benches):
    found = []
    for name in sorted(used - set(views)):
        found.append(f"{name} is instantiated but has no [[cell]] entry")
    for name in sorted(set(views) - used):
        found.append(f"{name} has a [[cell]] entry but no instance")
    for name, entry in sorted(views.items()):
        if entry.get("parasitics") != "c" or entry.get("schematic") != "":
            found.append(f'{name} is not simulated from its layout (parasitics = "c", schematic = "")')
    for bench, listed in sorted(benches.items()):
        for name in sorted(used - listed):
            found.append(f"bench {bench} does not list {name}")
        for name in sorted(listed - used):
            found.append(f"bench {bench} lists {name}, which has no instance")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="signoff configuration")
    parser.add_argument("netlists", nargs="+", help="SPICE files whose kit cells are simulated")
    arguments = parser.parse_args()

    used = instantiated(arguments.netlists)
    if not used:
        raise SystemExit("no kit cell is instantiated in " + " ".join(arguments.netlists))
    views, benches = configured(arguments.config)
    found = problems(used, views, benches)
    for line in found:
        print(f"{arguments.config}: {line}", file=sys.stderr)
    if found:
        raise SystemExit(1)
    print(f"{len(used)} kit cells, each simulated from its layout")


if __name__ == "__main__":
    main()
