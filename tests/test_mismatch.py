import math

import pytest

from lector.mismatch import SpreadError, figures, spread, seeds


def test_spread_of_known_samples():
    mean, sigma, worst = spread([1.0, 3.0, -5.0, 5.0])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(math.sqrt((0 + 4 + 36 + 16) / 3))
    assert worst == -5.0


def test_worst_keeps_its_sign_in_either_order():
    assert spread([-0.2, 0.7, 0.1])[2] == 0.7
    assert spread([0.7, -0.2, 0.1])[2] == 0.7
    assert spread([0.3, -0.9])[2] == -0.9
    assert spread([-0.9, 0.3])[2] == -0.9


def test_sigma_is_not_halved_or_doubled():
    # two samples 2 apart: sample sigma sqrt(2), not 1 (population) or 2
    assert spread([0.0, 2.0])[1] == pytest.approx(math.sqrt(2))


def test_spread_refuses_one_sample_or_a_nan():
    with pytest.raises(SpreadError):
        spread([1.0])
    with pytest.raises(SpreadError):
        spread([1.0, float("nan")])


def test_figures_read_and_refuse_garbled_lines():
    assert figures("code = 3\nline_dnl_lsb = 0.05\nnoise\n") == {"code": 3.0, "line_dnl_lsb": 0.05}
    with pytest.raises(SpreadError):
        figures("offset_mv = abc\n")
    with pytest.raises(SpreadError):
        figures("offset_mv = 1\noffset_mv = 2\n")


def test_seed_ranges():
    assert seeds("1-8") == list(range(1, 9))
    assert seeds("3") == [3]
