import math

import pytest

from measure import samples
from measure.wrdata import MeasureError


def write_sample(folder, name, text):
    (folder / name).mkdir()
    (folder / name / "post.log").write_text(text)


def test_low_known_answer():
    # mean 20, sample standard deviation 2
    values = [18.0, 20.0, 22.0]
    assert samples.low(values, 3) == pytest.approx(14.0)
    assert samples.low(values, 4.5) == pytest.approx(11.0)
    assert samples.low(list(reversed(values)), 4.5) == pytest.approx(11.0)


# lower 10% points of chi-square from printed tables (degrees of freedom: value)
CHI2_LOWER_10 = {7: 2.833, 19: 11.651, 49: 36.818}


@pytest.mark.parametrize("dof, value", sorted(CHI2_LOWER_10.items()))
def test_chi2_quantile_against_the_table(dof, value):
    assert samples.chi2_quantile(0.10, dof) == pytest.approx(value, abs=0.001)


def test_chi2_quantile_closed_form():
    # two degrees of freedom: exponential with mean 2
    for probability in (0.01, 0.1, 0.5, 0.9):
        assert samples.chi2_quantile(probability, 2) == pytest.approx(-2 * math.log(1 - probability), rel=1e-9)


@pytest.mark.parametrize("count", [8, 20, 50])
def test_sigma_bound_against_the_table(count):
    assert samples.sigma_bound(count) == pytest.approx(math.sqrt((count - 1) / CHI2_LOWER_10[count - 1]),
                                                       rel=0.005)


def test_sigma_bound_known_values():
    assert samples.sigma_bound(50) == pytest.approx(1.151, rel=0.005)
    assert samples.sigma_bound(50) == pytest.approx(1.1536, abs=0.0005)
    assert samples.sigma_bound(20) == pytest.approx(1.277, abs=0.001)
    assert samples.sigma_bound(8) == pytest.approx(1.572, abs=0.001)
    # fewer samples, a wider bound
    assert samples.sigma_bound(8) > samples.sigma_bound(20) > samples.sigma_bound(50) > 1


@pytest.mark.parametrize("count", [1, 0])
def test_sigma_bound_needs_two_samples(count):
    with pytest.raises(MeasureError):
        samples.sigma_bound(count)


@pytest.mark.parametrize("probability, dof", [(0.0, 5), (1.0, 5), (0.1, 0)])
def test_chi2_quantile_outside_its_range_fails(probability, dof):
    with pytest.raises(MeasureError):
        samples.chi2_quantile(probability, dof)


def test_bounded_spread_known_answer():
    # mean 20, sample standard deviation 2, three samples
    bound = math.sqrt(2 / (-2 * math.log(0.9)))
    assert samples.bounded_spread([18.0, 20.0, 22.0]) == pytest.approx((20.0, 2 * bound))
    assert samples.bounded_spread([22.0, 18.0, 20.0]) == pytest.approx((20.0, 2 * bound))


@pytest.mark.parametrize("values", [[20.0], [], [20.0, float("nan")], [20.0, None, 21.0]])
def test_bounded_spread_needs_two_finite_values(values):
    with pytest.raises(MeasureError):
        samples.bounded_spread(values)


@pytest.mark.parametrize("values", [[20.0], [], [20.0, float("nan")]])
def test_low_needs_two_finite_values(values):
    with pytest.raises(MeasureError):
        samples.low(values, 4.5)


def test_sample_figures_by_corner(tmp_path):
    write_sample(tmp_path, "ss_sample_1", "read_snm_mv = 300\nhalfsel_snm_mv = 200\n")
    write_sample(tmp_path, "ss_sample_2", "read_snm_mv = 310\nhalfsel_snm_mv = 190\n")
    write_sample(tmp_path, "fs_wcode_3.0_sample_1", "read_snm_mv = 400\nhalfsel_snm_mv = 250\n")
    (tmp_path / "tt").mkdir()
    found = samples.sample_figures(tmp_path, ["read_snm_mv", "halfsel_snm_mv"])
    assert sorted(found) == ["fs", "ss"]
    assert [sample["read_snm_mv"] for sample in found["ss"]] == [300.0, 310.0]
    assert found["fs"] == [{"read_snm_mv": 400.0, "halfsel_snm_mv": 250.0}]


def test_sample_figures_missing_figure_fails(tmp_path):
    write_sample(tmp_path, "ss_sample_1", "read_snm_mv = 300\n")
    with pytest.raises(MeasureError, match="prints no halfsel_snm_mv"):
        samples.sample_figures(tmp_path, ["read_snm_mv", "halfsel_snm_mv"])


def test_sample_figures_garbled_value_fails(tmp_path):
    write_sample(tmp_path, "ss_sample_1", "read_snm_mv = 3O0\n")
    with pytest.raises(MeasureError, match="not a number"):
        samples.sample_figures(tmp_path, ["read_snm_mv"])


def test_sample_figures_without_samples_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(MeasureError, match="no sample folders"):
        samples.sample_figures(tmp_path, ["read_snm_mv"])
    with pytest.raises(MeasureError, match="not a folder"):
        samples.sample_figures(tmp_path / "none", ["read_snm_mv"])


def test_sample_without_post_log_fails(tmp_path):
    (tmp_path / "ss_sample_1").mkdir()
    with pytest.raises(MeasureError, match="post.log is missing"):
        samples.sample_figures(tmp_path, ["read_snm_mv"])
