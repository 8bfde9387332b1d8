import pathlib
import subprocess
import sys

import pytest

from measure import offset
from measure.wrdata import MeasureError
from tests.tables import write_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.62
NS = 1e-9


def ramp(when, start, length=0.1):
    return min(max((when - start) / length, 0.0), 1.0)


def step_table(split, read_one, settles=True, dout_follows=True, kick=0.2):
    """One search step: sae rises at 0.3 ns, the loser falls within 0.5 ns, dout follows."""
    columns = {name: [] for name in offset.COLUMNS}
    for index in range(301):
        when = index * 0.01
        sae = VDD * ramp(when, 0.3)

        # The kickback after sae is made unequal, so a split read late is wrong.
        inp = VDD - max(-split, 0) - kick * ramp(when, 0.35, 0.2)
        inn = VDD - max(split, 0) - 0.5 * kick * ramp(when, 0.35, 0.2)

        fall = ramp(when, 0.4, 0.5)
        loser = VDD * (1 - (fall if settles else 0.5 * fall))
        set_n, reset_n = (loser, VDD) if read_one else (VDD, loser)
        high = read_one if dout_follows else not read_one
        dout = VDD * ramp(when, 1.0, 0.2) if high else 0.0

        for name, value in zip(offset.COLUMNS, (when * NS, VDD, sae, inp, inn, set_n, reset_n, dout)):
            columns[name].append(value)
    return columns


def search(true_offset, span=0.15, halvings=10):
    """The deck's bisection on an ideal comparator, as (split, decision) pairs."""
    low, high = -span, span
    steps = []
    for index in range(halvings + 2):
        where = (low, high)[index] if index < 2 else (low + high) / 2
        read_one = where > true_offset
        steps.append((where, read_one))
        if read_one:
            high = where
        else:
            low = where
    return steps


def write_steps(folder, steps, changes=None):
    for index, (split, read_one) in enumerate(steps):
        table = step_table(split, read_one, **(changes or {}).get(index, {}))
        write_table(folder / f"offset_step{index}.dat", table)


def run_script(folder):
    return subprocess.run([sys.executable, "-m", "measure.offset", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


@pytest.mark.parametrize("true_offset", [0.0123, -0.0071])
def test_known_offset_and_sign(true_offset):
    steps = [(split, int(read_one)) for split, read_one in search(true_offset)]
    assert offset.offset_mv(steps) == pytest.approx(1000 * true_offset, abs=0.3)


def test_split_is_read_before_the_kickback():
    table = step_table(-0.010, False)
    split, read_one = offset.decision(table, 0)
    assert split == pytest.approx(-0.010, abs=1e-5)
    assert read_one == 0


def test_bracket_in_both_orders():
    steps = [(-0.004, 0), (-0.003, 0), (0.001, 1), (-0.0025, 1)]
    assert offset.offset_mv(steps) == pytest.approx(-2.75, abs=1e-9)
    assert offset.offset_mv(list(reversed(steps))) == pytest.approx(-2.75, abs=1e-9)


def test_unsettled_step_marks_the_offset():
    steps = [(-0.15, 0), (0.15, 1), (-0.0030, 0), (-0.0025, None), (-0.0022, 1)]
    assert offset.offset_mv(steps) == pytest.approx(-2.5, abs=1e-9)


def test_unsettled_step_without_a_close_bracket():
    # a balanced latch at zero split, read as 1 by the deck, so the search went on below it
    steps = [(-0.15, 0), (0.15, 1), (0.0, None), (-0.075, 0), (-0.0375, 0), (-0.0003, 0)]
    assert offset.offset_mv(steps) == pytest.approx(0.0, abs=1e-9)


def test_unsettled_step_outside_the_bracket_fails():
    with pytest.raises(MeasureError, match="outside"):
        offset.offset_mv([(-0.15, 0), (0.15, 1), (0.001, 1), (0.0005, 0), (0.002, None)])


def test_decisions_against_the_split_fail():
    with pytest.raises(MeasureError, match="do not follow"):
        offset.offset_mv([(-0.15, 0), (0.15, 1), (0.002, 0), (0.001, 1), (0.0015, 0)])


def test_no_turnover_fails():
    with pytest.raises(MeasureError, match="never turns over"):
        offset.offset_mv([(-0.15, 1), (0.15, 1), (0.0, 1)])


def test_open_bracket_fails():
    with pytest.raises(MeasureError, match="bracket"):
        offset.offset_mv([(-0.15, 0), (0.15, 1), (0.0, 1), (-0.002, 0)])


def test_script_prints_offset(tmp_path):
    write_steps(tmp_path, search(0.0123))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures(result)["offset_mv"]) == pytest.approx(12.3, abs=0.3)


def test_script_takes_a_step_that_does_not_settle(tmp_path):
    steps = search(-0.0071)
    write_steps(tmp_path, steps, {len(steps) - 1: {"settles": False}})
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "does not settle" in result.stdout
    assert float(figures(result)["offset_mv"]) == pytest.approx(1000 * steps[-1][0], abs=1e-3)


def test_script_fails_when_dout_disagrees(tmp_path):
    write_steps(tmp_path, search(0.0123), {3: {"dout_follows": False}})
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "dout" in result.stderr
    assert " = " not in result.stdout


def test_script_fails_without_steps(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "0 search steps" in result.stderr


@pytest.mark.parametrize("folder, message", [("offset_garbled", "not a number"),
                                             ("offset_missing_step", "not 0 to n-1")])
def test_script_fails_on_bad_input(folder, message):
    result = run_script(CASES / folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout
