"""Types out the pin stimulus of the macro benches (benches/stim/NAME.inc) and what each bench expects (NAME.json)."""

import json
import pathlib
import re

CLOCK = pathlib.Path(__file__).parent / "clock.inc"


def clock(text):
    """(period in ns, share of it high) from the clock include's parameter line."""
    found = re.findall(r"^\.param clock_period=([\d.]+)n clock_duty=([\d.]+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("the clock include gives no single period and duty cycle")
    return float(found[0][0]), float(found[0][1])


PERIOD, DUTY = clock(CLOCK.read_text())
HALF = PERIOD / 2
HIGH = DUTY * PERIOD
EDGE = 0.1
SOURCE_OHMS = 200
FIRST_EDGE = 5.0
RESET_RELEASE = 3.0
CYCLES_PER_ACCESS = 4
ENTRY_EDGES = 3

PINS = (["clk", "rst_n", "cs", "we", "pd"] + [f"addr{bit}" for bit in range(5)]
        + [f"din{bit}" for bit in range(8)])


def march_data(address):
    return (address * 0x4B + 0x5A) & 0xFF


SEQUENCES = {
    # one timed read from the power-up state of the array, VDD_WL starting at 0 V
    "read": [("preset",), ("read", 21, {"timed": True})],
    "wake": [
        ("write", 10, 0x33), ("write", 11, 0xCC),
        ("read", 11, {"pd": True}), ("stop", 100.0), ("wake",),
        ("read", 10, {"timed": True}),
    ],
    "power": [
        ("write", 5, 0x96), ("read", 5),
        ("write", 6, 0x69, {"window": "start"}), ("read", 6),
        ("write", 9, 0xF0), ("read", 9),
        ("write", 26, 0x0F), ("read", 26, {"window": "end"}),
    ],
    # the last write is sampled together with pd and must still complete
    "retention": [
        ("write", 3, 0xA5), ("write", 17, 0x5A, {"pd": True}),
        ("stop", 2000.0, {"window": (990.0, 1990.0)}), ("wake",),
        ("read", 17), ("read", 3),
    ],
    # 1 into bit 0 of word 0 (cell r0c0) and 0 into bit 0 of word 1 (r0c1), each over the opposite value.
    # The run ends two cycles after the last write, once its word line is down and precharge is back.
    "timed_write": [("write", 0, 0x01), ("write", 1, 0x00, {"cycles": 2})],
    "march": ([("write", address, march_data(address)) for address in range(32)]
              + [("read", address) for address in range(32)]),
    # both words of a row before either is read, first and last rows, walking address bits
    "pattern": [
        ("write", 0, 0x5A), ("write", 1, 0xA5), ("write", 30, 0x3C), ("write", 31, 0xC3),
        ("write", 2, 0x0F), ("write", 4, 0xF0), ("write", 8, 0x33), ("write", 16, 0xCC),
        ("read", 0), ("read", 1), ("read", 31), ("read", 30),
        ("read", 2), ("read", 4), ("read", 8), ("read", 16),
    ],
}


class Waveform:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if time < last_time + EDGE:
            raise ValueError(f"edges too close at {time} ns")
        self.points.append((time, last_level))
        self.points.append((time + EDGE, level))


def build(operations):
    pins = {name: Waveform(0) for name in PINS}
    clock_edges = []
    memory = {}
    reads = []
    expect = {"period_ns": PERIOD, "reads": reads}

    pins["rst_n"].set(RESET_RELEASE, 1)
    edge = FIRST_EDGE
    powered_down = False

    for operation in operations:
        kind = operation[0]
        options = operation[-1] if isinstance(operation[-1], dict) else {}

        if kind == "preset":
            memory.update({address: initial_data(address) for address in range(32)})

        elif kind in ("write", "read"):
            if powered_down:
                raise ValueError("access while powered down")
            address = operation[1]
            setup = edge - HALF
            pins["cs"].set(setup, 1)
            pins["cs"].set(edge + HALF, 0)
            pins["we"].set(setup, 1 if kind == "write" else 0)
            for bit in range(5):
                pins[f"addr{bit}"].set(setup, (address >> bit) & 1)
            if kind == "write":
                data = operation[2]
                memory[address] = data
                for bit in range(8):
                    pins[f"din{bit}"].set(setup, (data >> bit) & 1)
            else:
                reads.append({"edge_ns": edge, "address": address, "data": memory[address],
                              "timed": bool(options.get("timed"))})
            if options.get("pd"):
                pins["pd"].set(setup, 1)
                powered_down = True
            window = options.get("window")
            if window == "start":
                expect["window_start_ns"] = edge
            elif window == "end":
                expect["window_end_ns"] = edge + CYCLES_PER_ACCESS * PERIOD
            cycles = options.get("cycles", ENTRY_EDGES if options.get("pd") else CYCLES_PER_ACCESS)
            clock_edges += [edge + PERIOD * cycle for cycle in range(cycles)]
            edge += PERIOD * cycles

        elif kind == "stop":
            stopped = clock_edges[-1] + HIGH
            if "window" in options:
                first, last = options["window"]
                expect["window_start_ns"] = stopped + first
                expect["window_end_ns"] = stopped + last
            edge = stopped + operation[1]

        elif kind == "wake":
            # A window that runs past pd's fall averages the wake's switching into the leakage.
            if expect.get("window_end_ns", 0.0) > edge - HALF:
                raise ValueError("the averaging window ends after pd falls")
            pins["pd"].set(edge - HALF, 0)
            expect["pd_fall_ns"] = edge - HALF
            powered_down = False
            clock_edges += [edge, edge + PERIOD]
            edge += 2 * PERIOD

    clock_edges.append(edge)
    expect["stop_ns"] = edge + HIGH
    expect["high_ns"] = HIGH
    clock = Waveform(0)
    for rise in clock_edges:
        clock.set(rise, 1)
        clock.set(rise + HIGH, 0)
    pins["clk"] = clock
    return pins, expect


def deck_lines(name, pins, expect):
    lines = [f"* generated by benches/sequences.py for the {name} bench, do not edit", "",
             f".param stop_time={expect['stop_ns']:g}n", ""]
    for pin, waveform in pins.items():
        points = [f"{time:g}n {'{vdd}' if level else '0'}" for time, level in waveform.points]
        lines.append(f"v{pin} {pin}_src 0 pwl(")
        for start in range(0, len(points), 8):
            lines.append("+ " + " ".join(points[start:start + 8]))
        lines.append("+ )")
        lines.append(f"r{pin} {pin}_src {pin} {SOURCE_OHMS}")
    return lines


def initial_data(address):
    return (address * 0x3D + 0x11) & 0xFF


def initial_lines(latched=0):
    """Power-up state of every bit cell and output latch, the latches holding the word latched.

    Only the low node of each latch is given, because .ic takes no expression of vdd. The operating
    point then pulls the other node to the rail, and no latch starts metastable.
    """
    lines = ["* generated by benches/sequences.py, power-up state of the array and the output latches", ""]
    for address in range(32):
        row, half = address >> 1, address & 1
        for bit in range(8):
            column = 2 * bit + half
            low = "qb" if (initial_data(address) >> bit) & 1 else "q"
            lines.append(f".ic v(xdut.xcore.xarray.xr{row}c{column}.{low})=0")
    # The macro simulates each slice's flat extraction, where the output latch's
    # nodes are xol_q and xol_qb, and signoff does not rename a probe that
    # reaches the slice through the top-level netlists.
    for bit in range(8):
        low = "qb" if (latched >> bit) & 1 else "q"
        lines.append(f".ic v(xdut.xcore.xcolumn.xslice{bit}.xol_{low})=0")
    return lines


def main(folder=pathlib.Path(__file__).parent / "stim"):
    folder.mkdir(exist_ok=True)
    (folder / "initial.inc").write_text("\n".join(initial_lines()) + "\n")
    # the timed read turns every dout bit over
    turned = ~initial_data(21) & 0xFF
    (folder / "read_initial.inc").write_text("\n".join(initial_lines(turned)) + "\n")
    for name, operations in SEQUENCES.items():
        pins, expect = build(operations)
        (folder / f"{name}.inc").write_text("\n".join(deck_lines(name, pins, expect)) + "\n")
        (folder / f"{name}.json").write_text(json.dumps(expect, indent=1) + "\n")


if __name__ == "__main__":
    main()
