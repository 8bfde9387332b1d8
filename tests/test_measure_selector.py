import math
import pathlib
import subprocess
import sys

import pytest

from measure import selector
from measure.wrdata import MeasureError, read
from tests.tables import write_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
NS = 1e-9
LEVELS = [1.80, 1.74, 1.68, 1.62, 1.58, 1.50, 1.44, 1.36]


def ramp(when, start, length=0.1):
    return min(max((when - start) / length, 0.0), 1.0)


def slot_signals(when, level, clamped=True, rises=True):
    """One code's slot, times in ns from the slot start (t0 at 5 ns)."""
    wl_en = VDD * (ramp(when, 5.0) - ramp(when, 12.5))
    dec_n = VDD * (1.0 - ramp(when, 7.5) + ramp(when, 10.0))

    # divider charges from 0 V, the row takes its charge at 7.5 ns, and the
    # dec_n edge at 10 ns kicks VDD_WL up by 30 mV
    vddwl = 0.0 if clamped else level
    if when >= 5.1:
        vddwl = level * (1.0 - math.exp(-(when - 5.1) / 0.4))
    if when >= 7.5:
        vddwl -= 0.1 * math.exp(-(when - 7.5) / 0.3)
    if when >= 10.0:
        vddwl += 0.03 * ramp(when, 10.0) * math.exp(-max(when - 10.1, 0.0) / 0.3)
    if when >= 15.0:
        vddwl *= 1.0 - ramp(when, 15.0, 0.5)

    wl = 0.0
    if rises and 7.55 <= when:
        wl = vddwl * (1.0 - math.exp(-(when - 7.55) / 0.1))
        wl += 0.05 * ramp(when, 10.0)
        wl *= 1.0 - ramp(when, 10.05, 0.1)
    return wl_en, dec_n, wl, vddwl


def table_for(levels=LEVELS, unclamped=(), flat=(), slots=8, schematic=None):
    """The drawn core follows levels, the schematic copy schematic (the same by default)."""
    schematic = levels if schematic is None else schematic
    time, columns = [], {name: [] for name in selector.COLUMNS if name != "time"}
    for step in range(int(slots * 20 / 0.01) + 1):
        when = step * 0.01
        slot = min(int(when // 20), slots - 1)
        signals = slot_signals(when - 20 * slot, levels[slot], slot not in unclamped, slot not in flat)
        copy = slot_signals(when - 20 * slot, schematic[slot])
        time.append(when * NS)
        columns["v(vdd)"].append(VDD)
        for name, value in zip(("v(wl_en)", "v(dec_n)", "v(wl)", "v(vdd_wl)"), signals):
            columns[name].append(value)
        columns["v(wl_s)"].append(copy[2])
        columns["v(vdd_wl_s)"].append(copy[3])
    return {"time": time, **columns}


def test_levels_at_word_line_peak():
    supply, slots = selector.slot_levels(table_for())
    assert supply == pytest.approx(VDD)
    # the peak is before the dec_n kick and after the droop has recovered
    for slot, level in zip(slots, LEVELS):
        assert slot["vddwl"] == pytest.approx(level, abs=0.5e-3)
        assert 9.9 < slot["peak_ns"] % 20 < 10.05


def test_figures_known_answer():
    supply, slots = selector.slot_levels(table_for())
    lowest, step = selector.figures(supply, [slot["vddwl"] for slot in slots])
    assert lowest == pytest.approx(100 * 1.36 / 1.8, abs=0.05)
    assert step == pytest.approx(40.0, abs=1.0)


def test_smallest_step_in_both_orders():
    early = [1.80, 1.79, 1.70, 1.62, 1.55, 1.48, 1.42, 1.35]
    late = [1.80, 1.73, 1.66, 1.59, 1.52, 1.45, 1.37, 1.35]
    assert selector.figures(VDD, early)[1] == pytest.approx(10.0)
    assert selector.figures(VDD, late)[1] == pytest.approx(20.0)


def test_non_monotonic_step_is_negative():
    levels = [1.80, 1.74, 1.68, 1.70, 1.56, 1.50, 1.44, 1.36]
    assert selector.figures(VDD, levels)[1] == pytest.approx(-20.0)
    supply, slots = selector.slot_levels(table_for(levels))
    assert selector.figures(supply, [slot["vddwl"] for slot in slots])[1] == pytest.approx(-20.0, abs=1.0)


def test_schematic_copy_read_from_its_own_columns():
    shifted = [level - 0.02 for level in LEVELS]
    table = table_for(schematic=shifted)
    _, core = selector.slot_levels(table, selector.CORE)
    _, schematic = selector.slot_levels(table, selector.SCHEMATIC)
    for drawn, drawing, level in zip(core, schematic, LEVELS):
        assert drawn["vddwl"] == pytest.approx(level, abs=0.5e-3)
        assert drawing["vddwl"] == pytest.approx(level - 0.02, abs=0.5e-3)


def test_settled_level_read_before_release():
    # the row's droop and the dec_n kick have decayed by the time wl_en falls
    _, slots = selector.slot_levels(table_for())
    for slot, level in zip(slots, LEVELS):
        assert slot["settled"] == pytest.approx(level, abs=0.5e-3)


def test_gap_known_answer():
    # 9 mV at code 3 is 0.5% of 1.8 V
    schematic = list(LEVELS)
    schematic[3] += 0.009
    supply, core = selector.slot_levels(table_for(schematic=schematic), selector.CORE)
    _, drawing = selector.slot_levels(table_for(schematic=schematic), selector.SCHEMATIC)
    gap = selector.largest_gap_pct(supply, [slot["vddwl"] for slot in core], [slot["vddwl"] for slot in drawing])
    assert gap == pytest.approx(0.5, abs=0.03)


def test_gap_largest_in_both_orders_and_signs():
    core = [1.80, 1.74, 1.68, 1.62, 1.56, 1.50, 1.44, 1.36]
    early = [1.80, 1.758, 1.68, 1.62, 1.56, 1.50, 1.44, 1.357]
    late = [1.80, 1.737, 1.68, 1.62, 1.56, 1.50, 1.44, 1.378]
    assert selector.largest_gap_pct(VDD, core, early) == pytest.approx(1.0)
    assert selector.largest_gap_pct(VDD, core, late) == pytest.approx(1.0)
    assert selector.largest_gap_pct(VDD, early, core) == pytest.approx(1.0)


def test_gap_needs_every_code():
    with pytest.raises(MeasureError, match="levels"):
        selector.largest_gap_pct(VDD, LEVELS, LEVELS[:7])


def test_vddwl_not_from_clamp_fails():
    with pytest.raises(MeasureError, match="not from the clamp"):
        selector.slot_levels(table_for(unclamped=(3,)))


def test_row_that_never_rises_fails():
    with pytest.raises(MeasureError, match="word line peaks"):
        selector.slot_levels(table_for(flat=(5,)))


def test_missing_slot_fails():
    with pytest.raises(MeasureError, match="slots expected"):
        selector.slot_levels(table_for(slots=7))


def test_missing_column_fails(tmp_path):
    table = table_for()
    del table["v(dec_n)"]
    write_table(tmp_path / "selector.dat", table)
    with pytest.raises(MeasureError, match="no column"):
        read(tmp_path / "selector.dat", selector.COLUMNS)


def run_script(argument):
    return subprocess.run([sys.executable, "-m", "measure.selector", str(argument)], cwd=ROOT,
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_table(tmp_path / "selector.dat", table_for())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "vddwl_lowest_pct = 75.5" in result.stdout
    assert "step_min_mv = " in result.stdout
    assert "schematic_gap_pct = 0.000" in result.stdout


def test_script_fails_without_schematic_copy(tmp_path):
    table = table_for()
    del table["v(vdd_wl_s)"]
    write_table(tmp_path / "selector.dat", table)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("path", [CASES / "selector_garbled.dat", CASES / "selector_missing.dat"])
def test_script_fails_on_bad_input(path):
    result = run_script(path)
    assert result.returncode != 0
    assert " = " not in result.stdout
