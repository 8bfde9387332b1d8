import math
import pathlib
import subprocess
import sys

import pytest

from measure import snm
from measure.wrdata import MeasureError
from tests.tables import write_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
POINTS = 361


def inverter(level, threshold, gain=400.0):
    """Steep inverter, switching at threshold."""
    exponent = gain * (level - threshold)
    if exponent > 50:
        return 0.0
    return VDD / (1.0 + math.exp(exponent))


def sweep():
    return [VDD * step / (POINTS - 1) for step in range(POINTS)]


def curves(first_threshold, second_threshold):
    """q forced with qb's response, then qb forced with q's response."""
    forced = sweep()
    return (forced, [inverter(q, first_threshold) for q in forced],
            forced, [inverter(qb, second_threshold) for qb in forced])


@pytest.mark.parametrize("thresholds", [(0.6, 0.9), (0.9, 0.6)])
def test_smaller_lobe_in_both_orders(thresholds):
    # Ideal inverters switching at 0.6 and 0.9 V give lobes of 0.6 and 0.9 V.
    assert snm.butterfly_snm(*curves(*thresholds)) == pytest.approx(0.6, abs=0.005)


def test_equal_lobes():
    assert snm.butterfly_snm(*curves(0.8, 0.8)) == pytest.approx(0.8, abs=0.01)


def test_closed_lobe_has_no_margin():
    forced = sweep()
    qb_response = [inverter(q, 0.6) for q in forced]
    # the q side never rises, so the cell holds only q low
    q_response = [0.2 - 0.05 * qb / VDD for qb in forced]
    assert snm.butterfly_snm(forced, qb_response, forced, q_response) == pytest.approx(0, abs=0.005)


def test_non_monotonic_curve_fails():
    q_forced, qb_response, qb_forced, q_response = curves(0.9, 0.9)
    q_response[100] = q_response[99] + 0.5
    with pytest.raises(MeasureError, match="not monotonic"):
        snm.butterfly_snm(q_forced, qb_response, qb_forced, q_response)


def test_short_curve_fails():
    q_forced, qb_response, qb_forced, q_response = curves(0.9, 0.9)
    with pytest.raises(MeasureError, match="points"):
        snm.butterfly_snm(q_forced[:10], qb_response[:10], qb_forced, q_response)


def write_tables(folder, read_thresholds, half_thresholds, top=VDD):
    forced = [top * step / (POINTS - 1) for step in range(POINTS)]
    for name, forced_node in ((snm.Q_TABLE, "q"), (snm.QB_TABLE, "qb")):
        columns = {"v-sweep": forced, "v(vdd)": [VDD] * POINTS}
        for cell, (first, second) in (("xread", read_thresholds), ("xhalf", half_thresholds)):
            if forced_node == "q":
                columns[f"v({cell}.q)"] = forced
                columns[f"v({cell}.qb)"] = [inverter(q, first) for q in forced]
            else:
                columns[f"v({cell}.q)"] = [inverter(qb, second) for qb in forced]
                columns[f"v({cell}.qb)"] = forced
        write_table(folder / name, columns)


def run_script(folder):
    return subprocess.run([sys.executable, "-m", "measure.snm", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_script_prints_both_cells(tmp_path):
    write_tables(tmp_path, (0.7, 0.8), (0.85, 0.5))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["read_snm_mv"]) == pytest.approx(700, abs=5)
    assert float(figures["halfsel_snm_mv"]) == pytest.approx(500, abs=5)


def test_short_sweep_fails(tmp_path):
    write_tables(tmp_path, (0.7, 0.8), (0.7, 0.8), top=1.2)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "not over the supply" in result.stderr


@pytest.mark.parametrize("folder", ["snm_garbled", "snm_missing_qb"])
def test_script_fails_on_bad_input(folder):
    result = run_script(CASES / folder)
    assert result.returncode != 0
    assert " = " not in result.stdout
