import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sequences", ROOT / "benches" / "sequences.py")
sequences = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequences)


def test_committed_stimulus_is_regenerated(tmp_path):
    sequences.main(tmp_path)
    for made in sorted(tmp_path.iterdir()):
        assert made.read_text() == (ROOT / "benches" / "stim" / made.name).read_text(), made.name


def rising(points):
    return [time for (time, level), (_, after) in zip(points, points[1:]) if level == 0 and after == 1]


def test_power_down_holds_three_rising_edges_after_pd():
    for bench in ("wake", "retention"):
        pins, expect = sequences.build(sequences.SEQUENCES[bench])
        pd_rise = rising(pins["pd"].points)[0]
        edges = [time for time in rising(pins["clk"].points) if pd_rise < time < expect["pd_fall_ns"]]
        assert len(edges) == 3, bench


def test_retention_window_ends_before_the_wake():
    _, expect = sequences.build(sequences.SEQUENCES["retention"])
    assert expect["window_end_ns"] - expect["window_start_ns"] == 1000.0
    assert expect["window_end_ns"] < expect["pd_fall_ns"]


def test_window_over_the_wake_fails():
    sequence = [("write", 3, 0xA5, {"pd": True}), ("stop", 100.0, {"window": (50.0, 100.0)}), ("wake",)]
    with pytest.raises(ValueError, match="window"):
        sequences.build(sequence)


def test_reads_expect_what_was_written():
    _, expect = sequences.build(sequences.SEQUENCES["march"])
    assert len(expect["reads"]) == 32
    assert len({access["data"] for access in expect["reads"]}) == 32
    assert all(access["data"] == sequences.march_data(access["address"]) for access in expect["reads"])


def test_clock_is_high_for_55_percent_of_each_period():
    pins, expect = sequences.build(sequences.SEQUENCES["pattern"])
    points = pins["clk"].points
    rises = rising(points)
    falls = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 1 and after == 0]
    assert len(rises) == len(falls) > 8
    assert all(abs(fall - rise - 2.75) < 1e-9 for rise, fall in zip(rises, falls))
    assert expect["high_ns"] == 2.75


def test_timed_read_starts_from_the_preset_state():
    _, expect = sequences.build(sequences.SEQUENCES["read"])
    (access,) = expect["reads"]
    assert access["timed"] and access["data"] == sequences.initial_data(access["address"])
    latched = (ROOT / "benches" / "stim" / "read_initial.inc").read_text()
    # every output latch starts on the complement, so each dout bit must turn over
    for bit in range(8):
        low = "q" if (access["data"] >> bit) & 1 else "qb"
        assert f".ic v(xdut.xcore.xcolumn.xslice{bit}.xol_{low})=0" in latched


def test_clock_include_gives_one_period_and_duty():
    assert sequences.clock(".param clock_period=5n clock_duty=0.45\n") == (5.0, 0.45)
    for garbled in ("", ".param clock_period=5n\n",
                    ".param clock_period=5n clock_duty=0.55\n.param clock_period=4n clock_duty=0.5\n"):
        with pytest.raises(ValueError, match="no single period"):
            sequences.clock(garbled)


def changes(points):
    """(time, level) of each edge's start."""
    return [(time, after) for (time, level), (_, after) in zip(points, points[1:]) if level != after]


def test_timed_write_writes_each_cell_over_its_opposite_half_a_period_ahead():
    pins, expect = sequences.build(sequences.SEQUENCES["timed_write"])
    assert rising(pins["clk"].points) == [5.0, 10.0, 15.0, 20.0, 25.0, 30.0, 35.0]
    # sampled at 5 and 25 ns, every pin set 2.5 ns before
    assert changes(pins["cs"].points) == [(2.5, 1), (7.5, 0), (22.5, 1), (27.5, 0)]
    assert changes(pins["we"].points) == [(2.5, 1)]
    assert changes(pins["din0"].points) == [(2.5, 1), (22.5, 0)]
    assert changes(pins["addr0"].points) == [(22.5, 1)]
    assert changes(pins["rst_n"].points) == [(3.0, 1)]
    for pin in ["pd"] + [f"addr{bit}" for bit in range(1, 5)] + [f"din{bit}" for bit in range(1, 8)]:
        assert pins[pin].points == [(0.0, 0)], pin
    assert expect["reads"] == [] and expect["stop_ns"] == 37.75
