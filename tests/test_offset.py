from pathlib import Path

import pytest

from lector import offset
from lector.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def case(name):
    return (CASES / name).read_text()


def test_offset_is_the_mean_of_the_rising_and_falling_flips():
    up, down, band = offset.offset(offset.parse(case("offset_decisions.log")), VDD)
    assert band == 0.0
    assert up == pytest.approx(12.2e-3)
    assert down == pytest.approx(12.0e-3)
    found = offset.figures(up, down, 3.0)
    assert found["offset_mv"] == pytest.approx(12.1)
    assert found["offset_ps"] == pytest.approx(12.1 / 3)
    assert found["offset_lsb"] == pytest.approx(12.1 / 3 / 312.5)
    assert found["hysteresis_mv"] == pytest.approx(0.2)


def test_offset_keeps_its_sign_in_a_simulated_log():
    up, down, _ = offset.offset(offset.parse(case("offset_seed1.log")), VDD)
    assert up == pytest.approx(-66.4e-3)
    assert down == pytest.approx(-66.4e-3)
    assert offset.figures(up, down, 3.0)["offset_ps"] == pytest.approx(-66.4 / 3)


def test_slower_tap_gives_more_time():
    assert offset.figures(6e-3, 6e-3, 1.5)["offset_ps"] == pytest.approx(4.0)
    assert offset.figures(6e-3, 6e-3, 3.0)["offset_ps"] == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        offset.figures(6e-3, 6e-3, 0.0)


def test_flip_follows_the_direction_of_the_input():
    rising = [(0.001 * k, 1.2 if k > 4 else 0.0) for k in range(10)]
    assert offset.flip(rising, VDD, rising=True) == pytest.approx((0.0045, 0.001, 0.0))
    falling = [(0.009 - 0.001 * k, 1.2 if k < 3 else 0.0) for k in range(10)]
    assert offset.flip(falling, VDD, rising=False) == pytest.approx((0.0065, 0.001, 0.0))
    with pytest.raises(MeasureError):
        offset.flip(rising, VDD, rising=False)
    with pytest.raises(MeasureError):
        offset.flip([(value, 1.2 - level) for value, level in rising], VDD, rising=True)


def test_a_decision_nudged_by_the_last_one_flips_where_its_count_ends():
    mixed = [(-0.0295e0 + 0.0002 * k, 1.2 if k in (7, 9) else 0.0) for k in range(11)]
    point, step, band = offset.flip(mixed, VDD, rising=True)
    assert point == pytest.approx(-0.0278)
    assert step == pytest.approx(0.0002)
    assert band == pytest.approx(0.0006)
    falling = [(-0.0275 - 0.0002 * k, 1.2 if k in (0, 2) else 0.0) for k in range(11)]
    point, _, band = offset.flip(falling, VDD, rising=False)
    assert point == pytest.approx(-0.0278)
    assert band == pytest.approx(0.0002)
    wide = [(0.0002 * k, 1.2 if k in (2, 9) else 0.0) for k in range(11)]
    with pytest.raises(MeasureError):
        offset.flip(wide, VDD, rising=True)


@pytest.mark.parametrize("samples", [
    [(0.001 * k, 0.0) for k in range(10)],
    [(0.001 * k, 1.2 if k in (3, 6, 7, 8, 9) else 0.0) for k in range(10)],
    [(0.001 * k, 0.6 if k == 5 else (1.2 if k > 5 else 0.0)) for k in range(10)],
    [(0.001 * k if k != 4 else 0.0, 1.2 if k > 5 else 0.0) for k in range(10)],
])
def test_flip_refuses_no_flip_two_flips_an_unresolved_level_or_a_turning_input(samples):
    with pytest.raises(MeasureError):
        offset.flip(samples, VDD, rising=True)


@pytest.mark.parametrize("text", [
    "",
    "\n".join(line for line in case("offset_decisions.log").split("\n") if not line.startswith("decision 4 ")),
    case("offset_decisions.log").replace("decision 3 4 0.0123", "decision 3 4 0.0123x"),
    case("offset_decisions.log").replace("decision 3 4 ", "decision 3 5 "),
])
def test_parse_refuses_missing_or_garbled_decisions(text):
    with pytest.raises(MeasureError):
        offset.parse(text)


def test_offset_refuses_a_coarse_step_in_the_fine_passes():
    found = offset.parse(case("offset_decisions.log"))
    with pytest.raises(MeasureError):
        offset.offset(found, VDD, resolution=0.1e-3)
    found[3] = found[2]
    with pytest.raises(MeasureError):
        offset.offset(found, VDD)


def test_offset_refuses_a_coarse_flip_outside_the_finer_pass():
    found = offset.parse(case("offset_decisions.log"))
    found[2] = [(value + 0.02, level) for value, level in found[2]]
    with pytest.raises(MeasureError):
        offset.offset(found, VDD)
