import numpy as np
import pytest

from lector import linearity
from lector.measure import MeasureError


def histogram(changes):
    counts = [1000] * 32
    for code, count in changes.items():
        counts[code] = count
    return counts


def test_a_wide_and_a_narrow_bin_give_half_an_lsb():
    counts = histogram({3: 1500, 20: 500})
    assert linearity.widths(counts)[3] == pytest.approx(1.5)
    assert linearity.widths(counts)[20] == pytest.approx(0.5)
    assert linearity.dnl({"leading": counts}) == (pytest.approx(0.5), "leading")
    # the running sum rises by half an LSB at code 3 and falls back at code 20
    assert linearity.inl({"leading": counts}) == (pytest.approx(0.5), "leading")


def test_inl_keeps_the_sign_of_the_sum_and_takes_its_magnitude():
    counts = histogram({2: 700, 5: 800, 30: 1500})
    relative = np.array(counts) / 1000 - 1
    assert np.cumsum(relative).min() == pytest.approx(-0.5)
    assert linearity.inl({"trailing": counts})[0] == pytest.approx(0.5)
    assert linearity.dnl({"trailing": counts})[0] == pytest.approx(0.5)


def test_bins_are_taken_against_their_own_mean():
    doubled = [2 * count for count in histogram({3: 1500, 20: 500})]
    assert linearity.dnl({"leading": doubled})[0] == pytest.approx(0.5)
    skewed = histogram({0: 1310})
    assert linearity.widths(skewed)[0] == pytest.approx(1310 / (31 * 1000 + 1310) * 32)


@pytest.mark.parametrize("worse", ["leading", "trailing"])
def test_the_worse_bank_sets_both_figures(worse):
    better = "trailing" if worse == "leading" else "leading"
    histograms = {worse: histogram({7: 1400, 8: 600}), better: histogram({7: 1100, 8: 900})}
    assert linearity.dnl(histograms) == (pytest.approx(0.4), worse)
    assert linearity.inl(histograms) == (pytest.approx(0.4), worse)


def test_mid_tap_error_is_in_lsb_either_way():
    assert linearity.mid_tap_error(4700e-12, 4731.25e-12, 10e-9) == pytest.approx(0.1)
    assert linearity.mid_tap_error(4731.25e-12, 4700e-12, 10e-9) == pytest.approx(0.1)
    assert linearity.mid_tap_error(4700e-12, 4700e-12, 10e-9) == pytest.approx(0.0)


@pytest.mark.parametrize("counts", [[1000] * 31, [1000] * 33, [0] * 32, histogram({4: -3}), histogram({4: float("nan")})])
def test_a_short_empty_or_garbled_histogram_fails(counts):
    with pytest.raises(MeasureError):
        linearity.dnl({"leading": counts})


def test_no_histogram_or_no_mid_tap_fails():
    with pytest.raises(MeasureError):
        linearity.inl({})
    with pytest.raises(MeasureError):
        linearity.mid_tap_error(float("nan"), 4700e-12, 10e-9)
