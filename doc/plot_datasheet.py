"""Datasheet plots and tables per code and corner from a signoff run's model and floor benches and samples."""

import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import samples, write_margin  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
CODES = 8
GUARD_PCT = 10.0
DEFAULT_SPEC = ROOT / "build" / "signoff" / "intwordlinesram" / "spec"
OUTPUT = ROOT / "doc"
VDDWL_PNG = "datasheet_vddwl.png"
MARGINS_PNG = "datasheet_margins.png"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# per-code figures by their key in the tables, with the bench that prints them
PER_CODE = {"vddwl": ("model", "vddwl_code{}_pct"), "snm": ("floor", "snm_code{}_mv"),
            "write_margin": ("floor", "write_margin_code{}_pct")}
MODEL_FIGURES = ("access_ns", "wake_ns", "split_mv")
FLOOR_FIGURE = "write_floor_4p5sigma"
BENCHES = ("model", "floor")
# 256 cells: at 4.5 sigma about one die in a thousand has a cell beyond the figure
ARRAY_SIGMA = 4.5
BOUND_TEXT = f"sigma at its {100 * samples.SIGMA_CONFIDENCE:g}% upper bound"
SNM_FIGURES = ("read_snm_mv", "halfsel_snm_mv")


def parse_figures(text, name):
    """Every `name = value` line of a log, as strings. A name given twice with different values fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        key, value = match.groups()
        if key in found and found[key] != value:
            raise MeasureError(f"{name}: {key} is given twice, as {found[key]} and {value}")
        found[key] = value
    return found


def number(found, key, name):
    if key not in found:
        raise MeasureError(f"{name}: no {key}")
    try:
        value = float(found[key])
    except ValueError:
        raise MeasureError(f"{name}: {key} reads {found[key]!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name}: {key} reads {found[key]!r}")
    return value


def corner_figures(model_log, floor_log):
    """{"vddwl", "snm", "write_margin": [code 0 to 7], the model's access, wake and split, and the floor}."""
    logs = dict(zip(BENCHES, map(pathlib.Path, (model_log, floor_log))))
    found = {}
    for bench, path in logs.items():
        if not path.is_file():
            raise MeasureError(f"no {path}")
        found[bench] = parse_figures(path.read_text(), str(path))
    figures = {key: [number(found[bench], pattern.format(code), str(logs[bench])) for code in range(CODES)]
               for key, (bench, pattern) in PER_CODE.items()}
    for key in MODEL_FIGURES:
        figures[key] = number(found["model"], key, str(logs["model"]))
    floor = number(found["floor"], FLOOR_FIGURE, str(logs["floor"]))
    if floor != int(floor):
        raise MeasureError(f"{logs['floor']}: {FLOOR_FIGURE} is {floor}, not a code")
    figures["write_floor"] = int(floor)
    return figures


def spec_figures(spec):
    """{corner: corner_figures} for the five corners of the model and floor benches in a signoff spec folder."""
    spec = pathlib.Path(spec)
    result = {}
    for corner in CORNERS:
        for bench in BENCHES:
            if not (spec / bench / corner).is_dir():
                raise MeasureError(f"no {bench} bench run at {corner}: {spec / bench / corner} is missing")
        result[corner] = corner_figures(*(spec / bench / corner / "command.log" for bench in BENCHES))
    return result


def sample_lows(spec):
    """{corner: (samples, [mean - 3 bounded sigma per code])} from the write-margin samples, or None without them."""
    folder = pathlib.Path(spec) / "write_margin"
    if not folder.is_dir():
        return None
    statistics = write_margin.corner_statistics(folder)
    missing = [corner for corner in CORNERS if corner not in statistics]
    if missing:
        raise MeasureError(f"{folder} has no samples at {', '.join(missing)}")
    return {corner: statistics[corner] for corner in CORNERS}


# markdown

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def code_table(columns, digits):
    """One row a code, one column a corner, from {corner: [value per code]}."""
    rows = [[f"code {code}"] + [f"{columns[corner][code]:.{digits}f}" for corner in CORNERS]
            for code in range(CODES)]
    return table(["code"] + list(CORNERS), rows)


def model_table(figures, lows):
    header = ["corner", "access (ns)", "wake (ns)", "split at sae (mV)", "floor of write_unsafe"]
    if lows is not None:
        header.append("write-safe floor, mean - 3 bounded sigma")
    rows = []
    for corner in CORNERS:
        values = figures[corner]
        row = [corner, f"{values['access_ns']:.2f}", f"{values['wake_ns']:.2f}", f"{values['split_mv']:.0f}",
               floor_text(values["write_floor"])]
        if lows is not None:
            row.append(floor_text(write_margin.safe_floor(lows[corner][1], GUARD_PCT)))
        rows.append(row)
    return table(header, rows)


def floor_text(floor):
    return str(floor) if floor >= 0 else "none"


def markdown(figures, lows):
    def column(key):
        return {corner: figures[corner][key] for corner in CORNERS}

    parts = [
        "VDD_WL at the word-line peak (% of VDD), extracted wl_core, model bench\n\n" + code_table(column("vddwl"), 2),
        "Read SNM (mV), schematic, no mismatch\n\n" + code_table(column("snm"), 1),
        "Write margin (% of VDD), schematic, no mismatch\n\n" + code_table(column("write_margin"), 1),
    ]
    if lows is None:
        parts.append("Write margin, mean - 3 bounded sigma: no write-margin samples in this run")
    else:
        counts = sorted({count for count, _ in lows.values()})
        parts.append(f"Write margin (% of VDD), schematic, mean - 3 sigma of {' or '.join(map(str, counts))}"
                     f" mismatch samples, {BOUND_TEXT}\n\n"
                     + code_table({corner: lows[corner][1] for corner in CORNERS}, 1))
    parts.append(f"Model bench per corner at the corner's supply, write guard {GUARD_PCT:g}% of VDD\n\n"
                 + model_table(figures, lows))
    return "\n\n".join(parts)


def array_sigma_tables(spec):
    """Write margin per code at ARRAY_SIGMA of the bounded sigma, with the floors, and the SNMs at the sample sigma."""
    spec = pathlib.Path(spec)
    names = [f"margin_code{code}_pct" for code in range(CODES)]
    margins = samples.sample_figures(spec / "write_margin", names)
    snms = samples.sample_figures(spec / "snm", SNM_FIGURES)
    missing = [corner for corner in CORNERS if corner not in margins or corner not in snms]
    if missing:
        raise MeasureError(f"no write-margin or SNM samples at {', '.join(missing)}")

    columns = {corner: [[sample[name] for sample in margins[corner]] for name in names] for corner in CORNERS}
    lows = {corner: write_margin.sample_lows(columns[corner], ARRAY_SIGMA) for corner in CORNERS}
    rows = [[f"code {code}"] + [f"{lows[corner][code]:.1f}" for corner in CORNERS] for code in range(CODES)]
    rows.append(["write-safe floor"] + [floor_text(write_margin.sample_floor(columns[corner], ARRAY_SIGMA, GUARD_PCT))
                                        for corner in CORNERS])
    counts = sorted({len(margins[corner]) for corner in CORNERS})
    write_part = (f"Write margin (% of VDD), schematic, mean - {ARRAY_SIGMA:g} sigma of "
                  f"{' or '.join(map(str, counts))} mismatch samples, {BOUND_TEXT} (a Gaussian extrapolation)\n\n"
                  + table(["code"] + list(CORNERS), rows))

    snm_rows = []
    for name in SNM_FIGURES:
        for sigma in (3.0, ARRAY_SIGMA):
            snm_rows.append([f"{name}, mean - {sigma:g} sigma"]
                            + [f"{samples.low([s[name] for s in snms[c]], sigma):.0f}" for c in CORNERS])
    snm_part = ("SNM (mV) at the read code and, half-selected, at the write code, schematic\n\n"
                + table(["figure"] + list(CORNERS), snm_rows))
    return write_part + "\n\n" + snm_part


# plots

def draw(figures, lows, output, source):
    # imported here so the tables and their tests do not need matplotlib
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    codes = list(range(CODES))
    colours = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:green", "tab:orange")))
    metadata = {"Software": "doc/plot_datasheet.py",
                "Description": f"generated by doc/plot_datasheet.py from {source}"}
    output = pathlib.Path(output)
    output.mkdir(parents=True, exist_ok=True)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100, layout="constrained")
    for corner in CORNERS:
        axes.plot(codes, figures[corner]["vddwl"], marker="o", markersize=3, color=colours[corner], label=corner)
    axes.set_xlabel("read or write code")
    axes.set_ylabel("VDD_WL at word-line peak (% of VDD)")
    axes.set_title("VDD_WL per code (extracted wl_core, model bench)", fontsize=10)
    axes.set_xticks(codes)
    axes.grid(alpha=0.3)
    axes.legend(title="corner", fontsize=8, title_fontsize=8)
    figure.savefig(output / VDDWL_PNG, metadata=metadata)
    plt.close(figure)

    figure, (snm_axes, write_axes) = plt.subplots(1, 2, figsize=(6.4, 4.2), dpi=100, layout="constrained")
    for corner in CORNERS:
        snm_axes.plot(codes, figures[corner]["snm"], marker="o", markersize=3, color=colours[corner],
                      label=corner)
        write_axes.plot(codes, figures[corner]["write_margin"], marker="o", markersize=3, color=colours[corner])
        if lows is not None:
            write_axes.plot(codes, lows[corner][1], linestyle=":", color=colours[corner])
    write_axes.axhline(GUARD_PCT, linestyle="--", color="grey", linewidth=1)

    # line styles of the write panel, in grey so they do not read as a corner
    styles = [Line2D([], [], color="grey", marker="o", markersize=3, label="nominal")]
    view = "schematic, no mismatch"
    if lows is not None:
        counts = " or ".join(str(count) for count in sorted({count for count, _ in lows.values()}))
        styles.append(Line2D([], [], color="grey", linestyle=":", label=f"mean - 3σ bound, {counts} samples"))
        view += f"; dotted, {counts} mismatch samples"
    styles.append(Line2D([], [], color="grey", linestyle="--", linewidth=1, label=f"{GUARD_PCT:g}% guard"))
    write_axes.legend(handles=styles, fontsize=7, loc="upper right")

    snm_axes.set_ylabel("read SNM (mV)")
    write_axes.set_ylabel("write margin (% of VDD)")
    snm_axes.set_title("Read SNM", fontsize=9)
    write_axes.set_title("Write margin", fontsize=9)
    for axes in (snm_axes, write_axes):
        axes.set_xlabel("code")
        axes.set_xticks(codes)
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=8)
    write_axes.set_ylim(bottom=0)
    snm_axes.legend(title="corner", fontsize=7, title_fontsize=7)
    figure.suptitle(f"Read SNM and write margin per code\n({view})", fontsize=9)
    figure.savefig(output / MARGINS_PNG, metadata=metadata)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 doc/plot_datasheet.py")
    parser.add_argument("spec", nargs="?", default=str(DEFAULT_SPEC), help="a signoff run's spec folder")
    parser.add_argument("--out", default=str(OUTPUT), help="folder for the PNGs (default doc/)")
    parser.add_argument("--no-plots", action="store_true", help="print the tables only")
    options = parser.parse_args(arguments)
    try:
        figures = spec_figures(options.spec)
        lows = sample_lows(options.spec)
    except MeasureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    print(markdown(figures, lows))
    if lows is not None:
        try:
            print("\n" + array_sigma_tables(options.spec))
        except MeasureError as error:
            print(f"plot_datasheet: {error}", file=sys.stderr)
            return 1
    if not options.no_plots:
        draw(figures, lows, options.out, options.spec)
        print(f"\nwrote {pathlib.Path(options.out) / VDDWL_PNG} and {pathlib.Path(options.out) / MARGINS_PNG}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
