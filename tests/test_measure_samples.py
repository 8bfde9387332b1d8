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
