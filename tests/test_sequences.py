import importlib.util
import json
import pathlib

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
    for bench in ("read", "wake", "retention"):
        pins, expect = sequences.build(sequences.SEQUENCES[bench])
        pd_rise = rising(pins["pd"].points)[0]
        edges = [time for time in rising(pins["clk"].points) if pd_rise < time < expect["pd_fall_ns"]]
        assert len(edges) == 3, bench


def test_reads_expect_what_was_written():
    _, expect = sequences.build(sequences.SEQUENCES["march"])
    assert len(expect["reads"]) == 32
    assert len({access["data"] for access in expect["reads"]}) == 32
    assert all(access["data"] == sequences.march_data(access["address"]) for access in expect["reads"])
