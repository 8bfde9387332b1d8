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


@pytest.mark.parametrize("thresholds, lobes", [((0.6, 0.9), (0.9, 0.6)), ((0.9, 0.6), (0.6, 0.9))])
def test_lobes_by_held_value(thresholds, lobes):
    # q = 1 sits below the diagonal: its lobe spans q from the first threshold
    # to VDD and qb from 0 to the second
    one, zero = snm.butterfly_lobes(*curves(*thresholds))
    assert one == pytest.approx(lobes[0], abs=0.005)
    assert zero == pytest.approx(lobes[1], abs=0.005)


def test_script_prints_held_lobe(tmp_path):
    # the read cell's q = 1 lobe is 0.8 V, its smaller lobe 0.7 V
    write_tables(tmp_path, (0.7, 0.8), (0.85, 0.5))
    figures = dict(line.split(" = ") for line in run_script(tmp_path).stdout.splitlines())
    assert float(figures["read_snm_held_mv"]) == pytest.approx(800, abs=5)
    assert float(figures["halfsel_snm_held_mv"]) == pytest.approx(500, abs=5)


def write_code_tables(folder, thresholds, codes=range(snm.CODES), simulated=None):
    """Tables of benches/snm_codes.sp, thresholds(code) giving each code's inverter pair for both cells."""
    forced = sweep()
    for code in codes:
        first, second = thresholds(code)
        for name, forced_node in zip(snm.code_tables(code), ("q", "qb")):
            columns = {"v-sweep": forced, "v(vdd)": [VDD] * POINTS,
                       "v(code)": [code if simulated is None else simulated] * POINTS}
            for cell in ("xread", "xhalf"):
                if forced_node == "q":
                    columns[f"v({cell}.q)"] = forced
                    columns[f"v({cell}.qb)"] = [inverter(q, first) for q in forced]
                else:
                    columns[f"v({cell}.q)"] = [inverter(qb, second) for qb in forced]
                    columns[f"v({cell}.qb)"] = forced
            write_table(folder / name, columns)


def test_code_margins_per_code(tmp_path):
    # lobes of 0.3 V + 50 mV per code on the q = 0 side, wider on the q = 1 side
    write_code_tables(tmp_path, lambda code: (0.3 + 0.05 * code, 0.9))
    results = snm.code_margins(tmp_path)
    for code in range(snm.CODES):
        assert results[f"read_snm_code{code}_mv"] == pytest.approx(300 + 50 * code, abs=5)
        assert results[f"halfsel_snm_code{code}_mv"] == pytest.approx(300 + 50 * code, abs=5)
        assert results[f"read_snm_code{code}_held_mv"] == pytest.approx(900, abs=5)


def test_code_margins_missing_code_fails(tmp_path):
    write_code_tables(tmp_path, lambda code: (0.6, 0.9), codes=range(snm.CODES - 1))
    with pytest.raises(MeasureError, match="snm_q_code7"):
        snm.code_margins(tmp_path)


def test_code_margins_wrong_code_fails(tmp_path):
    write_code_tables(tmp_path, lambda code: (0.6, 0.9), simulated=3)
    with pytest.raises(MeasureError, match="simulated at code"):
        snm.code_margins(tmp_path)


def test_codes_script_fails_on_garbled_table():
    result = subprocess.run([sys.executable, "-m", "measure.snm", "--codes", str(CASES / "snm_codes_garbled")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "is not a number" in result.stderr
    assert " = " not in result.stdout
