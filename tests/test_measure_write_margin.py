import math
import pathlib
import statistics
import subprocess
import sys

import pytest

from measure import write_margin
from measure.wrdata import MeasureError
from tests.tables import write_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
TRIPS = [0.72, 0.66, 0.59, 0.53, 0.46, 0.40, 0.33, 0.26]
# upper 90% bound on sigma of three samples, from the closed form of chi-square at 2 degrees of freedom
THREE_SAMPLE_BOUND = math.sqrt(2 / (-2 * math.log(0.9)))


def sweep(code, trip, write_code=0, table_code=None, flips=True, flips_back=False, direction="over", dvp=0.0,
          back_flag=None):
    """A 1 mV sweep from 10 mV over the trip. At the flip the bitline drops by 90 mV, as through 1 kohm.

    "over" ramps bl with the cell holding 1 on q, "back" ramps blb with the cell holding 1 on qb.
    """
    columns = {name: [] for name in ("v-sweep",) + write_margin.COLUMNS}
    back = direction == "back"
    for step in range(41):
        source = trip + 0.0105 - 0.001 * step
        held = source > trip or not flips
        if flips_back and step > 30:
            held = True
        ramped = source if held else source - 0.09
        high, low = (1.5, 0.2) if held else (0.05, 1.75)
        values = {"v-sweep": source, "v(vdd)": VDD, "v(code)": code if table_code is None else table_code,
                  "v(write_code)": write_code, "v(back)": float(back) if back_flag is None else back_flag,
                  "v(aging)": dvp, "v(vdd_wl)": 1.8 - 0.06 * code,
                  "v(bl)": VDD if back else ramped, "v(blb)": ramped if back else VDD,
                  "v(xcell.q)": low if back else high, "v(xcell.qb)": high if back else low}
        for name in columns:
            columns[name].append(values[name])
    return columns


def write_sweeps(folder, trips=TRIPS, write_code=0, changes=None, back_trips=None, dvp=0.0):
    """The "over" tables at every code, and the "back" ones at the codes of back_trips ({code: trip}).

    Without back_trips, "back" runs at the write code alone and trips 5 mV lower than "over".
    """
    folder.mkdir(parents=True, exist_ok=True)
    for code, trip in enumerate(trips):
        table = sweep(code, trip, write_code, **{"dvp": dvp, **(changes or {}).get(code, {})})
        write_table(folder / write_margin.table_name(code), table)
    if back_trips is None:
        back_trips = {write_code: trips[write_code] - 0.005}
    for code, trip in back_trips.items():
        write_table(folder / write_margin.table_name(code, "back"),
                    sweep(code, trip, write_code, direction="back", dvp=dvp))


def run_script(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.write_margin", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def test_trip_known_answer():
    assert write_margin.trip_volts(sweep(0, 0.4321), "test") == pytest.approx(0.4321, abs=0.001)


@pytest.mark.parametrize("change, message", [({"flips": False}, "does not flip"),
                                             ({"flips_back": True}, "flips back")])
def test_bad_sweep_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        write_margin.trip_volts(sweep(0, 0.5, **change), "test")


def test_sweep_that_starts_flipped_fails():
    table = sweep(0, 0.5)
    table["v(xcell.q)"][0], table["v(xcell.qb)"][0] = 0.05, 1.75
    with pytest.raises(MeasureError, match="does not hold 1"):
        write_margin.trip_volts(table, "test")


def test_margins_follow_the_code(tmp_path):
    write_sweeps(tmp_path, write_code=3)
    write_code, results = write_margin.margins(tmp_path)
    assert write_code == 3
    for (vddwl, margin), code, trip in zip(results, range(8), TRIPS):
        assert vddwl == pytest.approx(1.8 - 0.06 * code)
        assert margin == pytest.approx(100 * trip / VDD, abs=0.06)


def test_table_of_another_code_fails(tmp_path):
    write_sweeps(tmp_path, changes={5: {"table_code": 4}})
    with pytest.raises(MeasureError, match="simulated at code 4"):
        write_margin.margins(tmp_path)


@pytest.mark.parametrize("margins, floor", [([30, 20, 12, 9, 11, 5, 4, 3], 2),
                                            ([30, 20, 12, 11, 9, 5, 4, 3], 3),
                                            ([9, 20, 30, 40, 50, 60, 70, 80], -1),
                                            ([80, 70, 60, 50, 40, 30, 20, 10], 7)])
def test_safe_floor(margins, floor):
    assert write_margin.safe_floor(margins, 10) == floor


def test_corner_statistics(tmp_path):
    # three samples a corner, the trips shifted by -10, 0 and +10 mV
    for corner, base in (("tt", 0.0), ("fs", -0.1)):
        for sample, shift in enumerate((-0.01, 0.0, 0.01), start=1):
            write_sweeps(tmp_path / f"{corner}_sample_{sample}", [trip + base + shift for trip in TRIPS])
    result = write_margin.corner_statistics(tmp_path)
    assert set(result) == {"tt", "fs"}
    spread = 3 * statistics.stdev([-1.0, 0.0, 1.0]) * THREE_SAMPLE_BOUND / VDD
    for corner, base in (("tt", 0.0), ("fs", -0.1)):
        count, lows = result[corner]
        assert count == 3
        for low, trip in zip(lows, TRIPS):
            assert low == pytest.approx(100 * (trip + base) / VDD - spread, abs=0.06)


def test_script_prints_every_code_and_the_write_code(tmp_path):
    write_sweeps(tmp_path, write_code=6)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    for code, trip in enumerate(TRIPS):
        assert values[f"margin_code{code}_pct"] == pytest.approx(100 * trip / VDD, abs=0.06)
    assert values["write_margin_pct"] == pytest.approx(100 * TRIPS[6] / VDD, abs=0.06)


def test_floor_script(tmp_path):
    for sample, shift in enumerate((-0.01, 0.0, 0.01), start=1):
        write_sweeps(tmp_path / f"fs_sample_{sample}", [trip + shift for trip in TRIPS])
    result = run_script("--floor", 20, tmp_path)
    assert result.returncode == 0, result.stderr
    # 3 sigma at the bound takes 5.1% of VDD, so code 4 keeps 25.6 - 5.1 and code 5 misses 20%
    assert result.stdout.splitlines()[-1].endswith("| 4 |")
    result = run_script("--floor", 14, "--sigma", 4.5, tmp_path)
    assert result.returncode == 0, result.stderr
    # 4.5 sigma at the bound takes 7.7%: code 5 keeps 14.5 and code 6 10.6
    assert result.stdout.splitlines()[-1].endswith("| 5 |")
    result = run_script("--floor", 15, "--sigma", 4.5, tmp_path)
    assert result.stdout.splitlines()[-1].endswith("| 4 |")


@pytest.mark.parametrize("folder, message", [("write_margin_garbled", "not a number"),
                                             ("write_margin_missing_code", "write_margin_code7.dat")])
def test_script_fails_on_bad_input(folder, message):
    result = run_script(CASES / folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_floor_script_fails_without_samples(tmp_path):
    result = run_script("--floor", 10, tmp_path)
    assert result.returncode != 0
    assert "no sample folders" in result.stderr


# fs at 4.5 sigma: code 3 keeps 10.4%, code 4 about 9.6%
FS_MEANS = [32.1, 28.3, 24.6, 20.9, 17.2, 13.5, 9.8, 6.0]
FS_SIGMAS = [1.70, 1.69, 1.69, 1.66, 1.65, 1.63, 1.60, 1.57]


def test_floor_at_sigma_known_answer():
    assert write_margin.floor_at_sigma(FS_MEANS, FS_SIGMAS) == 3
    # at three sigma the same statistics keep code 4
    assert write_margin.floor_at_sigma(FS_MEANS, FS_SIGMAS, sigma=3) == 4
    assert write_margin.floor_at_sigma(FS_MEANS, FS_SIGMAS, guard_pct=5.0) == 5


@pytest.mark.parametrize("means, floor", [([30, 25, 20, 14, 22, 12, 11, 30], 2),
                                          ([30, 20, 25, 12, 14, 22, 11, 30], 2),
                                          ([30, 25, 20, 19, 14, 30, 30, 30], 3),
                                          ([18, 30, 30, 30, 30, 30, 30, 30], -1),
                                          ([30, 30, 30, 30, 30, 30, 30, 18], 6)])
def test_floor_at_sigma_stops_at_the_first_miss(means, floor):
    # a sigma of 2 takes 9% at 4.5 sigma, so a mean under 19% misses the guard
    assert write_margin.floor_at_sigma(means, [2.0] * 8) == floor


def test_floor_at_sigma_weighs_each_code_by_its_own_sigma():
    # the same means, with the wide spread on code 1 or on code 2
    assert write_margin.floor_at_sigma([20, 20, 20], [1.0, 3.0, 1.0]) == 0
    assert write_margin.floor_at_sigma([20, 20, 20], [1.0, 1.0, 3.0]) == 1


@pytest.mark.parametrize("means, sigmas, message", [([20, 20], [1.0], "2 means and 1 sigmas"),
                                                    ([], [], "0 means"),
                                                    ([20, float("nan")], [1.0, 1.0], "finite"),
                                                    ([20, "18"], [1.0, 1.0], "finite"),
                                                    ([20, 18], [1.0, -1.0], "negative sigma")])
def test_floor_at_sigma_fails_on_bad_input(means, sigmas, message):
    with pytest.raises(MeasureError, match=message):
        write_margin.floor_at_sigma(means, sigmas)


def column(mean, deviation=1.0, count=50):
    """count samples, half at each side of the mean, with exactly this sample standard deviation."""
    step = deviation * math.sqrt((count - 1) / count)
    return [mean + step if index % 2 else mean - step for index in range(count)]


@pytest.mark.parametrize("means, point, bounded", [([25, 14.8, 20, 20, 20, 20, 20, 20], 7, 0),
                                                   ([25, 20, 20, 20, 20, 20, 20, 14.8], 7, 6),
                                                   ([25, 20, 14.8, 8, 20, 20, 20, 20], 2, 1),
                                                   ([25, 20, 8, 14.8, 20, 20, 20, 20], 1, 1)])
def test_bound_moves_the_floor(means, point, bounded):
    # mean 14.8 and sigma 1: 10.3% at 4.5 sample sigma, 14.8 - 4.5 x 1.1536 = 9.6% at the bound
    columns = [column(mean) for mean in means]
    assert write_margin.floor_at_sigma(means, [statistics.stdev(values) for values in columns]) == point
    assert write_margin.sample_floor(columns) == bounded
    assert write_margin.sample_lows(columns, 4.5)[means.index(14.8)] == pytest.approx(9.609, abs=0.002)


def test_bound_at_three_sigma():
    # mean 13.2: 10.2 at three sample sigma, 9.74 at the bound
    assert write_margin.sample_floor([column(20), column(13.2)], sigma=3) == 0
    assert write_margin.sample_floor([column(20), column(13.6)], sigma=3) == 1


@pytest.mark.parametrize("change, message", [(lambda columns: columns[4].pop(), "samples per code"),
                                             (lambda columns: columns[0].pop(), "samples per code"),
                                             (lambda columns: columns[3].__setitem__(7, float("nan")),
                                              "code 3: 50 values"),
                                             (lambda columns: columns[6].__setitem__(0, None), "code 6: 50 values")])
def test_sample_floor_fails_on_a_missing_sample(change, message):
    columns = [column(30.0 - 2 * code) for code in range(8)]
    assert write_margin.sample_floor(columns) == 7
    change(columns)
    with pytest.raises(MeasureError, match=message):
        write_margin.sample_floor(columns)
    with pytest.raises(MeasureError, match=message):
        write_margin.sample_lows(columns, 3)


def test_sample_floor_needs_codes():
    with pytest.raises(MeasureError, match="no codes"):
        write_margin.sample_floor([])


# both write directions and the aging shift

def test_back_trip_known_answer():
    table = sweep(0, 0.4321, direction="back")
    assert write_margin.trip_volts(table, "test", "back") == pytest.approx(0.4321, abs=0.001)


@pytest.mark.parametrize("stored, read_as, message", [("back", "over", "bl is not swept down"),
                                                      ("over", "back", "blb is not swept down")])
def test_direction_read_the_wrong_way_fails(stored, read_as, message):
    with pytest.raises(MeasureError, match=message):
        write_margin.trip_volts(sweep(0, 0.5, direction=stored), "test", read_as)


def test_back_sweep_that_starts_flipped_fails():
    table = sweep(0, 0.5, direction="back")
    table["v(xcell.q)"][0], table["v(xcell.qb)"][0] = 1.75, 0.05
    with pytest.raises(MeasureError, match="does not hold 0 on bl"):
        write_margin.trip_volts(table, "test", "back")


def test_table_of_the_other_direction_fails(tmp_path):
    write_sweeps(tmp_path, changes={2: {"back_flag": 1.0}})
    with pytest.raises(MeasureError, match="v\\(back\\) reads 1.000, the over direction needs 0"):
        write_margin.margins(tmp_path)


@pytest.mark.parametrize("over, back, lower", [(20.0, 18.5, 18.5), (18.5, 20.0, 18.5), (20.0, None, None),
                                               (None, 20.0, None)])
def test_worse_takes_the_lower(over, back, lower):
    assert write_margin.worse(over, back) == lower


@pytest.mark.parametrize("back_trip, worse_trip", [(0.50, 0.50), (0.56, 0.53)])
def test_script_prints_both_directions_at_the_write_code(tmp_path, back_trip, worse_trip):
    trips = list(TRIPS)
    trips[3] = 0.53
    write_sweeps(tmp_path, trips, write_code=3, back_trips={3: back_trip}, dvp=0.05)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    # write_margin_pct stays the "over" direction, whichever is lower
    assert values["write_margin_pct"] == pytest.approx(100 * 0.53 / VDD, abs=0.06)
    assert values["write_margin_back_pct"] == pytest.approx(100 * back_trip / VDD, abs=0.06)
    assert values["write_margin_worse_pct"] == pytest.approx(100 * worse_trip / VDD, abs=0.06)
    assert values["back_code3_pct"] == values["write_margin_back_pct"]
    assert values["dvp_mv"] == pytest.approx(50.0)
    assert "back_code2_pct" not in values


def test_script_prints_back_at_every_code_run(tmp_path):
    write_sweeps(tmp_path, back_trips={code: trip - 0.02 * (code % 2) for code, trip in enumerate(TRIPS)})
    values = figures(run_script(tmp_path))
    for code, trip in enumerate(TRIPS):
        assert values[f"back_code{code}_pct"] == pytest.approx(100 * (trip - 0.02 * (code % 2)) / VDD, abs=0.06)
        assert values[f"worse_code{code}_pct"] == pytest.approx(min(values[f"margin_code{code}_pct"],
                                                                    values[f"back_code{code}_pct"]))


def test_script_fails_without_the_back_table(tmp_path):
    write_sweeps(tmp_path, write_code=2, back_trips={1: 0.6})
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "write_back_code2.dat" in result.stderr
    assert " = " not in result.stdout


def test_tables_at_two_shifts_fail(tmp_path):
    write_sweeps(tmp_path, changes={6: {"dvp": 0.025}}, dvp=0.05)
    with pytest.raises(MeasureError, match="disagree on the aging shift"):
        write_margin.margins(tmp_path)


def test_back_table_at_another_shift_fails(tmp_path):
    write_sweeps(tmp_path, dvp=0.05)
    write_table(tmp_path / write_margin.table_name(0, "back"), sweep(0, 0.7, direction="back", dvp=0.0))
    with pytest.raises(MeasureError, match="disagree on the aging shift"):
        write_margin.write_code_margins(tmp_path)


@pytest.mark.parametrize("values, message", [([0.05] * 20 + [0.06] * 21, "not one shift"),
                                             ([-0.05] * 41, "not one shift")])
def test_garbled_shift_fails(values, message):
    table = sweep(0, 0.5)
    table["v(aging)"] = values
    with pytest.raises(MeasureError, match=message):
        write_margin.shift_of(table, "test")


def test_worse_statistics(tmp_path):
    # "over" trips 0.50, 0.56, 0.60 V and "back" 0.55, 0.52, 0.54 V: the worse is 0.50, 0.52, 0.54,
    # "over" in one sample and "back" in the others
    for sample, (over, back) in enumerate(((0.50, 0.55), (0.56, 0.52), (0.60, 0.54)), start=1):
        trips = list(TRIPS)
        trips[3] = over
        write_sweeps(tmp_path / f"fs_dvp_0.05_wcode_3_sample_{sample}", trips, write_code=3, back_trips={3: back},
                     dvp=0.05)
    result = write_margin.worse_statistics(tmp_path, 4.5)
    assert list(result) == ["fs_dvp_0.05_wcode_3"]
    values = result["fs_dvp_0.05_wcode_3"]
    assert values["samples"] == 3
    assert values["mean"] == pytest.approx(100 * 0.52 / VDD, abs=0.06)
    assert values["sigma"] == pytest.approx(100 * 0.02 / VDD, abs=0.01)
    assert values["3sigma"] == pytest.approx(values["mean"] - 3 * values["sigma"])
    over_spread = 100 * statistics.stdev([0.50, 0.56, 0.60]) / VDD
    back_spread = 100 * statistics.stdev([0.55, 0.52, 0.54]) / VDD
    assert values["over"] == pytest.approx(100 * 0.5533 / VDD - 4.5 * THREE_SAMPLE_BOUND * over_spread, abs=0.06)
    assert values["back"] == pytest.approx(100 * 0.5367 / VDD - 4.5 * THREE_SAMPLE_BOUND * back_spread, abs=0.06)
    assert values["worse"] == min(values["over"], values["back"]) == values["over"]
    printed = run_script("--worse", "--sigma", 4.5, tmp_path)
    assert printed.returncode == 0, printed.stderr
    assert printed.stdout.splitlines()[-1].startswith("| fs_dvp_0.05_wcode_3 | 3 |")


def test_worse_statistics_fail_on_one_sample(tmp_path):
    write_sweeps(tmp_path / "fs_dvp_0.05_sample_1", dvp=0.05)
    result = run_script("--worse", tmp_path)
    assert result.returncode != 0
    assert "1 sample" in result.stderr
