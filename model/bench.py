"""Model benches: the read's block runs, the model in Icarus and one transistor read; and the write-safe floor."""

import importlib.util
import json
import os
import pathlib
import re
import subprocess
import sys

from measure import model, samples, snm, write_margin
from measure.wrdata import MeasureError, read

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SPLITS = ("0.05", "0.2", "0.8")
LEVELS = ("0.7", "1.0")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CODE_PAIR = ".include $ROOT/benches/codes.inc"
DEFAULT_PAIR = re.compile(r"^\.param rcode=(\d) wcode=(\d)$", re.MULTILINE)
# the tester's sweep rule, as in model/code_sweep_tb.sv
SWEEP_SPLIT_MV = 150.0
SWEEP_ACCESS_NS = 12.0
SNM_COLUMNS = ["v(vdd)"] + [f"v({cell}.{node})" for cell in snm.CELLS.values() for node in ("q", "qb")]
CLOCK = ROOT / "benches" / "clock.inc"
CONTROLLER = ROOT / "build" / "controller.spice"
# The write-safe floor is held at 4.5 sigma of the cell, from 50 fixed-seed
# mismatch samples of the write-margin deck (seeds 1 to 50, as signoff gives
# the write-margin bench's samples), and the 3-sigma floor is printed beside it.
# Both take each code's sigma at its 90% upper confidence bound.
FLOOR_SIGMA = 4.5
SAMPLES = 50
# The aged floor is taken at the design point of dVp = 50 mV, an assumption
# and not a process figure, on the worse of the two write directions.
AGED_DVP = 0.05


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the model bench runs under signoff")
    return value


def simulate(folder, name, deck, header, netlist, codes=None, settings=None):
    """Runs one deck with the corner's models and cells in the run folder; the deck's title line is kept.

    The kit's standard cells come with the other cells, as signoff extracts them from the kit's layouts.

    With codes, the deck's code pair is replaced by that one. settings are .param values given after
    the deck's own, which they override, as signoff gives a row's at-values.
    """
    title, body = deck.read_text().split("\n", 1)
    if codes is not None:
        if CODE_PAIR not in body:
            raise MeasureError(f"{deck.name} does not include the code pair")
        pair = (ROOT / "benches" / "codes.inc").read_text()
        if len(DEFAULT_PAIR.findall(pair)) != 1:
            raise MeasureError("benches/codes.inc gives no single code pair")
        pair = DEFAULT_PAIR.sub(f".param rcode={codes[0]} wcode={codes[1]}", pair)
        (folder / f"{name}_codes.inc").write_text(pair)
        body = body.replace(CODE_PAIR, f".include {name}_codes.inc")
    body = body.replace("$ROOT", str(ROOT))
    if settings:
        lines = body.rstrip().split("\n")
        if lines[-1].strip().lower() != ".end":
            raise MeasureError(f"{deck.name} does not end with .end")
        body = "\n".join(lines[:-1] + [f".param {key}={value}" for key, value in settings.items()] + [".end", ""])
    text = "\n".join([title, f".include {header}", f".include {netlist}", body])
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, ROOT=str(ROOT)))
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}.sp, see {name}.log")
    errors = [line for line in (folder / f"{name}.log").read_text().splitlines() if line.startswith("Error")]
    if errors:
        raise MeasureError(f"{name}.sp: {errors[0]}")


def clock():
    """(period in ns, share of the period with the clock high) of the model bench's decks and reads."""
    # the stimulus generator's own reader, so the benches and the model read the include alike
    spec = importlib.util.spec_from_file_location("sequences", ROOT / "benches" / "sequences.py")
    sequences = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(sequences)
        period, duty = sequences.clock(CLOCK.read_text())
    except ValueError as error:
        raise MeasureError(f"{CLOCK.name}: {error}") from error
    if not 0.4 <= duty <= 0.6:
        raise MeasureError(f"{CLOCK.name}: duty cycle {duty}, outside 0.4 to 0.6")
    return period, duty


def controller_deck(folder):
    """The controller deck with a probe on every clock pin of the controller's sequential cells."""
    kit = pathlib.Path(environment("PDK_ROOT")) / KIT_SPICE
    nets, ports = model.clock_pins(CONTROLLER.read_text(), kit.read_text())
    probes = [f"v({net})" if net in ports else f"v(xcontrol.{net})" for net in nets]
    extra = " ".join(probe for probe in probes if probe != "v(clk)")
    text = (DECKS / "controller.sp").read_text()
    if text.count("$CLOCK_PINS") != 2:
        raise MeasureError("controller.sp does not save and write $CLOCK_PINS")
    path = folder / "controller_deck.sp"
    path.write_text(text.replace("$CLOCK_PINS", extra))
    return path, probes


def write_samples(folder, name="write_samples", settings=None, margins=model.write_margins, columns=None):
    """Write margins of the mismatch samples, one run folder a seed, with the tables removed once read.

    columns name the entries of a sample's row in the csv table, codeN_pct by default.
    """
    header = pathlib.Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    samples = []
    for seed in range(1, SAMPLES + 1):
        sample = folder / name / f"seed_{seed}"
        sample.mkdir(parents=True, exist_ok=True)
        (sample / "header.spice").write_text(model.mismatch_header(header, seed))
        simulate(sample, "write_margin", ROOT / "benches" / "write_margin.sp", sample / "header.spice",
                 netlist, settings=settings)
        samples.append(margins(sample))
        for table in sample.glob("write_*_code*.dat"):
            table.unlink()
    with open(folder / f"{name}.csv", "w") as table:
        names = columns or [f"code{code}_pct" for code in range(len(samples[0]))]
        table.write("seed," + ",".join(names) + "\n")
        for seed, row in enumerate(samples, start=1):
            table.write(f"{seed}," + ",".join("" if value is None else f"{value:.4f}" for value in row) + "\n")
    return samples


def icarus(folder, params, codes):
    """Runs the model's reads in Icarus and returns what it prints as name = number."""
    pdk = pathlib.Path(environment("PDK_ROOT"))
    binary = folder / "read_tb.vvp"
    compile_line = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-o", str(binary), "-s", "read_tb",
                    str(ROOT / "model" / "read_tb.sv"), str(ROOT / "model" / "intwordlinesram_model.sv"),
                    str(ROOT / "rtl" / "controller.sv"),
                    str(pdk / KIT_VERILOG / "primitives.v"), str(pdk / KIT_VERILOG / "sky130_fd_sc_hd.v")]
    with open(folder / "icarus.log", "w") as log:
        if subprocess.run(compile_line, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise MeasureError("iverilog failed, see icarus.log")
        run = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", f"+clock_duty={clock()[1]}",
                              f"+rcode={codes['rcode']}", f"+wcode={codes['wcode']}"],
                             capture_output=True, text=True)
        log.write(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish" not in run.stdout + run.stderr:
        raise MeasureError("the model's reads did not finish, see icarus.log")
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("access_ns", "split_mv", "wl90_ns", "wl90_lead_ns", "vddwl_peak_v", "wake_ns"):
        if name not in figures:
            raise MeasureError(f"the model printed no {name}")
    return figures


def default_codes():
    match = DEFAULT_PAIR.search((ROOT / "benches" / "codes.inc").read_text())
    if not match:
        raise MeasureError("benches/codes.inc gives no code pair")
    return {"rcode": int(match.group(1)), "wcode": int(match.group(2))}


def write_params(path, values):
    path.write_text("".join(f"{name} {value:.6g}\n" for name, value in values.items()))


def corner():
    """The run folder, and a runner of decks there with signoff's header and cells."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    def run(name, deck=None, pair=None, settings=None):
        simulate(folder, name, deck or DECKS / f"{name}.sp", header, netlist, pair, settings)

    return folder, run


def read_expectations():
    return json.loads((ROOT / "benches" / "stim" / "read.json").read_text())


def main():
    folder, run = corner()
    expect = read_expectations()
    codes = default_codes()
    period, duty = clock()

    # controller and decoder, then the word line driven with their delays
    # The controller deck samples its read at its first rising edge, two periods in.
    deck, leaves = controller_deck(folder)
    run("controller", deck)
    delays = model.controller_delays(read(folder / "controller.dat"), 2 * period, leaves)
    dec_delay = duty * period + delays["clk_wle_ns"] + delays["wle_decn_ns"] - delays["clk_wl_en_ns"]
    (folder / "timing.inc").write_text(f".param dec_delay={dec_delay:.4f}n\n")
    run("wordline")
    slots = model.wordline_levels(read(folder / "wordline.dat"))

    # sense lines and sense amplifier
    run("bitline")
    bitlines = [model.sense_slope(read(folder / f"bitline_{level}.dat")) for level in LEVELS]
    gain, threshold = model.bitline_line([(level, slope) for level, slope, _ in bitlines])
    split_max = sum(settled for _, _, settled in bitlines) / len(bitlines)
    run("sense")
    sense = [(float(split), model.sense_delay(read(folder / f"sense_{split}.dat"))) for split in SPLITS]

    # The write-safe floor comes from the floor bench, so this file leaves it
    # out and the model's write_unsafe stays unknown in the reads below.
    params = {"vdd": float(environment("SIGNOFF_VDD")), "clk_wl_en_ns": delays["clk_wl_en_ns"],
              "clk_wle_ns": delays["clk_wle_ns"], "wle_decn_ns": delays["wle_decn_ns"],
              "clk_sae_ns": delays["clk_sae_ns"], "clk_tree_ns": delays["clk_tree_ns"],
              "bitline_gain": gain, "bitline_vt": threshold, "split_max_v": split_max}
    for slot in slots:
        params[f"wl50_ns_{slot['code']}"] = slot["half_ns"]
        params[f"wl90_ns_{slot['code']}"] = slot["rise_ns"]
        params[f"vddwl_peak_{slot['code']}"] = slot["vddwl"]
    for index, (split, delay) in enumerate(sense):
        params[f"sense_split_v_{index}"] = split
        params[f"sense_ns_{index}"] = delay
    write_params(folder / "model.params", params)

    # the model's own reads, then the transistor read that it is judged against
    ours = icarus(folder, folder / "model.params", codes)
    for slot in slots:
        print(f"code {slot['code']}: VDD_WL {slot['vddwl']:.4f} V at the peak, settled {slot['settled']:.4f} V,"
              f" word line at 50% {slot['half_ns']:.3f} ns and at 90% {slot['rise_ns']:.3f} ns after dec_n")
    for level, slope, settled in bitlines:
        print(f"word line at {level:.3f} V: split rises at {slope:.3f} V/ns and levels off at {settled:.4f} V")
    for slot in slots:
        print(f"vddwl_code{slot['code']}_pct = {100 * slot['vddwl'] / params['vdd']:.3f}")
    print(f"clk_tree_ns = {delays['clk_tree_ns']:.4f}")
    print(f"access_ns = {ours['access_ns']:.4f}")
    print(f"wake_ns = {ours['wake_ns']:.4f}")
    print(f"split_mv = {ours['split_mv']:.2f}")
    print(f"wl90_ns = {ours['wl90_ns']:.4f}")
    print(f"wl90_lead_ns = {ours['wl90_lead_ns']:.4f}")

    # A transistor read that cannot be measured leaves the comparisons
    # unprinted, so their rows fail as not measured, while the model's own
    # figures above are still judged.
    run("read", ROOT / "benches" / "read.sp")
    try:
        transistors = model.read_figures(read(folder / "read.dat"), expect)
    except MeasureError as error:
        print(f"model bench: transistor read: {error}", file=sys.stderr)
        return 0
    for name in ("access_ns", "split_mv", "wl90_ns", "vddwl_peak_v"):
        print(f"read {name}: model {ours[name]:.4f}, transistors {transistors[name]:.4f}")
    print(f"transistor_access_ns = {transistors['access_ns']:.4f}")
    print(f"access_error_pct = {model.error_pct(ours['access_ns'], transistors['access_ns']):.3f}")
    print(f"split_error_pct = {model.error_pct(ours['split_mv'], transistors['split_mv']):.3f}")
    print(f"wl90_error_pct = {model.error_pct(ours['wl90_ns'], transistors['wl90_ns']):.3f}")
    print(f"vddwl_error_pct = {model.error_pct(ours['vddwl_peak_v'], transistors['vddwl_peak_v']):.3f}")
    return 0


def floor():
    """The write-safe floor of the model's flag, and the nominal margins and read SNM per code for the datasheet."""
    folder, run = corner()

    # Write margin, nominal and under mismatch, in both directions at every
    # code. A cell must take either value, and the two directions rest on
    # different devices of the cell, so each code keeps the lower direction,
    # each on its own statistics.
    both = {"back_sweep": 1}
    codes = model.CODES
    run("write_margin", ROOT / "benches" / "write_margin.sp", settings=both)
    margins = [write_margin.worse(over, back) for over, back in zip(*model.aged_margins(folder, codes, 0.0))]
    nominal_floor = model.write_floor(margins, model.GUARD_PCT)
    names = [f"{direction}_code{code}_pct" for direction in ("over", "back") for code in range(codes)]
    write_rows = write_samples(folder, settings=both, columns=names,
                               margins=lambda sample: sum(model.aged_margins(sample, codes, 0.0), []))
    over_rows, back_rows = [row[:codes] for row in write_rows], [row[codes:] for row in write_rows]
    lows = model.worse_lows(over_rows, back_rows, FLOOR_SIGMA)
    safe_floor = model.write_floor(lows, model.GUARD_PCT)
    three_sigma_floor = model.write_floor(model.worse_lows(over_rows, back_rows, 3.0), model.GUARD_PCT)

    # Aged runs, the same seeds at dVp = 50 mV in both directions. Aging only
    # lowers the worse direction's margin, so the aged floor cannot lie above
    # the unaged one, and only codes 0 to the unaged floor are run. Each code
    # keeps the lower of the two directions' own mean - 4.5 sigma.
    aged_key = f"write_floor_dvp{round(1000 * AGED_DVP)}"
    aged_lows, aged_floor = [], -1
    if safe_floor >= 0:
        codes = safe_floor + 1
        names = [f"{direction}_code{code}_pct" for direction in ("over", "back") for code in range(codes)]
        aged_rows = write_samples(folder, "aged_samples", {"dvp": AGED_DVP, "last_code": safe_floor, "back_sweep": 1},
                                  lambda sample: sum(model.aged_margins(sample, codes, AGED_DVP), []), names)
        aged_lows = model.worse_lows([row[:codes] for row in aged_rows], [row[codes:] for row in aged_rows],
                                     FLOOR_SIGMA, codes)
        aged_floor = model.write_floor(aged_lows, model.GUARD_PCT)
    write_params(folder / "floor.params", {"write_floor": safe_floor, aged_key: aged_floor})

    # read SNM with the word line at each code, no mismatch
    snm_mv = []
    for code in range(model.CODES):
        run(f"snm_code{code}", ROOT / "benches" / "snm.sp", (code, code))
        snm_mv.append(snm.margins(read(folder / snm.Q_TABLE, SNM_COLUMNS),
                                  read(folder / snm.QB_TABLE, SNM_COLUMNS))["read_snm_mv"])

    for code, value in enumerate(snm_mv):
        print(f"snm_code{code}_mv = {value:.2f}")
    for code, margin in enumerate(margins):
        if margin is None:
            print(f"floor bench: code {code}: the write-margin sweep does not flip the cell", file=sys.stderr)
        else:
            print(f"write_margin_code{code}_pct = {margin:.3f}")
    for code, low in enumerate(lows):
        if low is None:
            print(f"floor bench: code {code}: a mismatch sample's sweep does not flip the cell", file=sys.stderr)
        else:
            print(f"write_margin_code{code}_4p5sigma_pct = {low:.3f}")
    print(f"sigma_bound_factor = {samples.sigma_bound(len(write_rows)):.4f}")
    print(f"write_floor_nominal = {nominal_floor}")
    print(f"write_floor_3sigma = {three_sigma_floor}")
    print(f"write_floor_4p5sigma = {safe_floor}")
    for code, low in enumerate(aged_lows):
        if low is None:
            print(f"floor bench: code {code}: an aged sample's sweep does not flip the cell", file=sys.stderr)
        else:
            print(f"worse_dvp{round(1000 * AGED_DVP)}_code{code}_4p5sigma_pct = {low:.3f}")
    print(f"{aged_key} = {aged_floor}")
    print(f"default_write_headroom = {safe_floor - default_codes()['wcode']}")
    print(f"default_write_headroom_dvp{round(1000 * AGED_DVP)} = {aged_floor - default_codes()['wcode']}")
    return 0


def sweep():
    """The tester's read-code sweep on transistors: the model bench's timed read at every code."""
    folder, run = corner()
    expect = read_expectations()
    codes = default_codes()
    passing = []
    for code in range(model.CODES):
        run(f"read_code{code}", ROOT / "benches" / "read.sp", (code, codes["wcode"]))
        (folder / "read.dat").rename(folder / f"read_code{code}.dat")
        figures = model.read_figures(read(folder / f"read_code{code}.dat"), expect)
        passes = figures["split_mv"] >= SWEEP_SPLIT_MV and figures["access_ns"] <= SWEEP_ACCESS_NS
        print(f"code {code}: VDD_WL {figures['vddwl_peak_v']:.4f} V at the peak, split {figures['split_mv']:.1f} mV,"
              f" access {figures['access_ns']:.3f} ns, read {'pass' if passes else 'fail'}")
        print(f"access_code{code}_ns = {figures['access_ns']:.4f}")
        print(f"split_code{code}_mv = {figures['split_mv']:.2f}")
        if passes:
            passing.append(code)
    if not passing:
        raise MeasureError("no read code passes")
    highest = max(passing)
    print(f"rcode = {highest if highest == model.CODES - 1 else max(highest - 1, 0)}")
    return 0


if __name__ == "__main__":
    try:
        modes = {(): main, ("--floor",): floor, ("--sweep",): sweep}
        mode = modes.get(tuple(sys.argv[1:]))
        if mode is None:
            raise MeasureError(f"usage: python3 -m model.bench [--floor | --sweep], not {' '.join(sys.argv[1:])}")
        sys.exit(mode())
    except (MeasureError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
