import math
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "design"))

import mismatch_200  # noqa: E402
import runs  # noqa: E402
import sampling  # noqa: E402
import signoff_points  # noqa: E402
from sampling import Sample  # noqa: E402


# statistics

def test_known_set_gives_known_mean_and_sigma():
    stats = sampling.summary([1.0, 2.0, 3.0, 4.0, 5.0])
    sigma = math.sqrt(2.5)  # sample sigma, n - 1
    assert stats["count"] == 5
    assert stats["mean"] == pytest.approx(3.0)
    assert stats["sigma"] == pytest.approx(sigma, rel=1e-12)
    assert stats["low"] == pytest.approx(3.0 - 3 * sigma)
    assert stats["high"] == pytest.approx(3.0 + 3 * sigma)
    assert (stats["min"], stats["max"]) == (1.0, 5.0)


def test_sigma_follows_the_spread_and_not_the_mean():
    narrow = sampling.summary([9.0, 11.0])
    wide = sampling.summary([8.0, 12.0])
    shifted = sampling.summary([-11.0, -9.0])
    assert wide["sigma"] == pytest.approx(2 * narrow["sigma"])
    assert shifted["sigma"] == pytest.approx(narrow["sigma"])
    assert shifted["mean"] == pytest.approx(-10.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")], [[1.0, 2.0], [3.0, 4.0]]])
def test_summary_refuses_too_few_or_bad_figures(values):
    with pytest.raises(sampling.SampleError):
        sampling.summary(values)


def test_failed_sample_is_counted_not_dropped():
    samples = [Sample(2, 3.0), Sample(1, None, "not settled"), Sample(3, 5.0)]
    values, failed = sampling.split(samples)
    assert values == [3.0, 5.0]
    assert [sample.seed for sample in failed] == [1]
    assert failed[0].reason == "not settled"


@pytest.mark.parametrize(
    "samples",
    [
        [],
        [Sample(1, 1.0), Sample(1, 2.0)],
        [Sample(1, None)],
        [Sample(1, 1.0, "both")],
        [Sample(1, float("nan"))],
        [Sample(0, 1.0)],
    ],
)
def test_split_refuses_garbled_samples(samples):
    with pytest.raises(sampling.SampleError):
        sampling.split(samples)


def test_histogram_counts_every_figure_once():
    values = [0.0, 1.0, 1.0, 2.5, 9.9, 10.0]
    bins = sampling.histogram(values, bins=5)
    assert [count for _, _, count in bins] == [3, 1, 0, 0, 2]
    assert bins[0][0] == 0.0 and bins[-1][1] == 10.0
    assert sum(count for _, _, count in bins) == len(values)


def test_histogram_of_few_or_equal_figures():
    assert len(sampling.histogram([1.0, 2.0, 3.0], bins=10)) == 3
    assert sampling.histogram([4.0, 4.0]) == [(4.0, 4.0, 2)]
    with pytest.raises(sampling.SampleError):
        sampling.histogram([])


def test_seed_text():
    assert sampling.seed_text([3, 1, 2, 4]) == "1 to 4"
    assert sampling.seed_text([1, 5, 7]) == "1, 5, 7"


# signoff run folders

@pytest.fixture
def sim_out(tmp_path):
    shutil.copytree(CASES / "signoff_runs" / "offset", tmp_path / "spec" / "offset")
    return tmp_path


def test_points_give_a_figure_a_post_failure_and_an_ngspice_failure(sim_out):
    points = signoff_points.read_points(sim_out, "offset")
    assert [point.seed for point in points] == [1, 2, 3]
    assert all(point.mismatch for point in points)
    assert {point.parameters["cload"] for point in points} == {"15p"}

    assert signoff_points.figure_of(points[0], "offset_mv") == (-2.726, "")
    value, reason = signoff_points.figure_of(points[1], "offset_mv")
    assert value is None and "not settled" in reason
    value, reason = signoff_points.figure_of(points[2], "offset_mv")
    assert value is None and "timestep too small" in reason


def test_failed_points_are_counted_in_the_samples(sim_out):
    samples, load = mismatch_200.samples_of(signoff_points.read_points(sim_out, "offset"), 3)
    values, failed = sampling.split(samples)
    assert load == "15p"
    assert values == [-2.726]
    assert [sample.seed for sample in failed] == [2, 3]


def test_missing_run_folders_fail(sim_out):
    points = signoff_points.read_points(sim_out, "offset")
    with pytest.raises(runs.DesignError, match="expected 4"):
        mismatch_200.samples_of(points, 4)
    with pytest.raises(signoff_points.PointError):
        signoff_points.read_points(sim_out, "level")


def test_garbled_figure_line_fails():
    with pytest.raises(signoff_points.PointError, match="not understood"):
        signoff_points.read_point(CASES / "signoff_runs_garbled" / "figure")


def test_deck_without_a_seed_fails():
    with pytest.raises(signoff_points.PointError, match="seed"):
        signoff_points.read_point(CASES / "signoff_runs_garbled" / "seed")


def test_last_parameter_wins():
    text = ".param vdd=0.5 cload=150p level=0.5\n.param cload=15p\n.PARAM Level = 0.9\n"
    assert signoff_points.deck_parameters(text) == {"vdd": "0.5", "cload": "15p", "level": "0.9"}


def test_samples_without_mismatch_fail(sim_out):
    points = signoff_points.read_points(sim_out, "offset")
    points[1].mismatch = False
    with pytest.raises(runs.DesignError, match="without mismatch"):
        mismatch_200.samples_of(points, 3)


@pytest.mark.parametrize("text", ["1", "0", "two", "4.5"])
def test_sample_count_refuses_bad_counts(text):
    with pytest.raises(runs.DesignError):
        mismatch_200.sample_count(text)


def test_only_the_full_count_writes_design_results():
    assert mismatch_200.folders(200)[1] == runs.HERE / "results"
    assert mismatch_200.folders(4)[1] == ROOT / "build" / "design" / "mismatch_4"
