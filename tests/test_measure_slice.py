import pathlib
import shutil
import subprocess
import sys

import pytest

from measure import slice as slice_bench
from measure.wrdata import MeasureError, read
from tests.tables import write_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
NS = 1e-9


def sequence_table(dout_wrong=(), write_missed=(), step_ns=0.5):
    """The bench's sequence as a well-behaved slice plays it, with chosen accesses spoilt.

    dout turns over 9 ns into each read, and a written cell flips 4 ns into its write.
    """
    columns = {name: [] for name in slice_bench.COLUMNS}
    cells = {0: 0, 1: 1}
    dout = 0
    events = []
    for index, (kind, column, data) in enumerate(slice_bench.ACCESSES):
        start = slice_bench.START_NS + index * slice_bench.PERIOD_NS
        if kind == "write" and index not in write_missed:
            events.append((start + 4.0, "cell", column, data))
        if kind == "read":
            events.append((start + 9.0, "dout", None, (1 - data) if index in dout_wrong else data))
    points = int(161.0 / step_ns) + 1
    for point in range(points):
        when = point * step_ns
        while events and events[0][0] <= when:
            _, what, column, value = events.pop(0)
            if what == "cell":
                cells[column] = value
            else:
                dout = value
        row = (when * NS, VDD, VDD * dout,
               VDD * cells[0], VDD * (1 - cells[0]), VDD * cells[1], VDD * (1 - cells[1]))
        for name, value in zip(slice_bench.COLUMNS, row):
            columns[name].append(value)
    return columns


def count(**changes):
    return slice_bench.errors(sequence_table(**changes))


def test_clean_sequence_has_no_error():
    assert count() == 0


def test_each_wrong_read_counts_once():
    assert count(dout_wrong=(2,)) == 1
    assert count(dout_wrong=(7,)) == 1
    assert count(dout_wrong=(2, 3, 6)) == 3


def test_each_missed_write_counts():
    assert count(write_missed=(5,)) == 1
    assert count(write_missed=(0,)) == 1
    assert count(write_missed=(1, 4)) == 2


def test_reads_and_writes_add_up():
    assert count(dout_wrong=(3,), write_missed=(4,)) == 2


def test_dout_between_thresholds_is_wrong():
    table = sequence_table()
    table["v(dout)"] = [0.5 * VDD for _ in table["v(dout)"]]
    assert slice_bench.errors(table) == 4


def test_late_dout_is_wrong():
    # dout reaching its value only after the 12 ns strobe is a wrong read
    table = sequence_table()
    time = table["time"]
    shifted = []
    for when in time:
        earlier = when - 4.0 * NS
        index = max(0, min(len(time) - 1, round(earlier / (0.5 * NS))))
        shifted.append(table["v(dout)"][index])
    table["v(dout)"] = shifted
    assert slice_bench.errors(table) == 4


def test_short_run_fails():
    table = sequence_table()
    keep = [index for index, when in enumerate(table["time"]) if when < 150 * NS]
    for name in table:
        table[name] = [table[name][index] for index in keep]
    with pytest.raises(MeasureError):
        slice_bench.errors(table)


def run(folder):
    return subprocess.run([sys.executable, "-m", "measure.slice", str(folder)],
                          capture_output=True, text=True, cwd=ROOT)


def test_cases_match_their_counts():
    expected = {"slice_good": 0, "slice_dout_wrong": 1, "slice_write_missed": 1}
    for case, errors in expected.items():
        result = run(CASES / case)
        assert result.returncode == 0, result.stderr
        assert result.stdout.strip() == f"errors = {errors}"


@pytest.mark.parametrize("case", ["slice_missing_column", "slice_garbled"])
def test_bad_tables_fail(case):
    result = run(CASES / case)
    assert result.returncode != 0
    assert "errors" not in result.stdout


def test_missing_table_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "errors" not in result.stdout
