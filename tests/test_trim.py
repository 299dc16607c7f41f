import numpy as np
import pytest

from lector import trim
from lector.measure import MeasureError

PERIOD = trim.PERIOD
LSB = PERIOD / 32


def log(trials, flushed=0.0, mid=0.97e-8, taps=None):
    lines = ["Circuit: trim", "trial_result = 1"]
    for trial, level in trials:
        lines += [f"flushed {trial} {flushed} 0", f"trial {trial} {level} 0"]
    lines.append(f"mid 3 {mid} 0.6")
    lines += [f"lock {step} {1e-8 + 1e-12 * step} {0.58 + 0.001 * step}" for step in range(trim.SECANT_STEPS + 1)]
    taps = taps if taps is not None else [k * LSB for k in range(32)]
    lines += [f"tap {k} {delay} 0" for k, delay in enumerate(taps, 1)]
    lines += ["high 1 5e-09 0", "high 32 5.2e-09 0"]
    lines += ["charge 3 -2.02e-12 -1e-05", "charge 0 -1.8e-12 -1e-05"]
    return "\n".join(lines) + "\n"


def test_search_keeps_bits_whose_line_is_faster_than_a_period():
    found = trim.parse(log([(4, 1.2), (6, 0.0), (5, 1.19)]))
    assert trim.kept_code(found["trial"], found["flushed"], 1.2) == 5
    found = trim.parse(log([(4, 0.01), (2, 1.2), (3, 0.0)]))
    assert trim.kept_code(found["trial"], found["flushed"], 1.2) == 2


def test_search_refuses_a_trial_out_of_order_or_an_unflushed_line():
    found = trim.parse(log([(4, 1.2), (2, 1.2), (3, 1.2)]))
    with pytest.raises(MeasureError):
        trim.kept_code(found["trial"], found["flushed"], 1.2)
    found = trim.parse(log([(4, 1.2), (6, 1.2), (7, 1.2)], flushed=1.1))
    with pytest.raises(MeasureError):
        trim.kept_code(found["trial"], found["flushed"], 1.2)


def test_bins_include_the_wrap_and_sum_to_a_period():
    delays = [k * LSB for k in range(32)]
    delays[10] += 30e-12
    widths = trim.bins(delays)
    assert widths.sum() == pytest.approx(PERIOD)
    assert widths[9] == pytest.approx(LSB + 30e-12)
    assert widths[10] == pytest.approx(LSB - 30e-12)
    assert widths[31] == pytest.approx(LSB)
    late_last = [k * LSB for k in range(32)]
    late_last[31] += 50e-12
    assert trim.bins(late_last)[31] == pytest.approx(LSB - 50e-12)


@pytest.mark.parametrize("text", ["", log([(4, 1.2), (6, 0.0)]), log([(4, 1.2), (6, 0.0), (5, 1.2)], mid=-1e-9),
                                  log([(4, 1.2), (6, 0.0), (5, 1.2)], taps=[0.0] * 31),
                                  log([(4, 1.2), (6, 0.0), (5, 1.2)]).replace("tap 7 ", "tap 7 x"),
                                  log([(4, 1.2), (6, 0.0), (5, 1.2)]).replace("charge 0 -1.8e-12 -1e-05\n", ""),
                                  log([(4, 1.2), (6, 0.0), (5, 1.2)]).replace("charge 0 -1.8e-12", "charge 0 nan-")])
def test_parse_refuses_missing_or_garbled_results(text):
    with pytest.raises(MeasureError):
        found = trim.parse(text)
        trim.bins([delay for _, delay, _ in found["tap"]])


def test_bins_refuse_taps_out_of_order():
    delays = [k * LSB for k in range(32)]
    delays[4], delays[5] = delays[5], delays[4]
    with pytest.raises(MeasureError):
        trim.bins(delays)


def test_dnl_is_the_widest_departure_either_way():
    widths = [LSB] * 32
    widths[3], widths[20] = 1.2 * LSB, 0.7 * LSB
    assert trim.dnl(widths) == pytest.approx(0.3)
    widths[3], widths[20] = 1.4 * LSB, 0.9 * LSB
    assert trim.dnl(widths) == pytest.approx(0.4)
    assert trim.dnl([LSB] * 32) == pytest.approx(0.0)


def test_duty_growth_is_the_last_tap_less_the_first():
    assert trim.duty_growth([(1, 5.0e-9, 0), (32, 5.3e-9, 0)]) == pytest.approx(0.3e-9)
    assert trim.duty_growth([(32, 4.8e-9, 0), (1, 5.0e-9, 0)]) == pytest.approx(-0.2e-9)


def test_duty_growth_refuses_a_missing_tap_or_an_impossible_high_time():
    with pytest.raises(MeasureError):
        trim.duty_growth([(1, 5.0e-9, 0)])
    with pytest.raises(MeasureError):
        trim.duty_growth([(1, 5.0e-9, 0), (16, 5.0e-9, 0)])
    with pytest.raises(MeasureError):
        trim.duty_growth([(1, 5.0e-9, 0), (32, 12e-9, 0)])


def test_parse_reads_the_high_times():
    found = trim.parse(log([(4, 1.2), (6, 0.0), (5, 1.2)]))
    assert trim.duty_growth(found["high"]) == pytest.approx(0.2e-9)


def test_switched_capacitance_is_the_charge_beyond_rest_over_the_supply_and_cells():
    # 32 cells of 50 fF at 1.2 V, and 10 uA at rest over the 10 ns period
    assert trim.switched_capacitance(-(32 * 50e-15 * 1.2 + 10e-6 * PERIOD), -10e-6, 1.2) == pytest.approx(50e-15)
    assert trim.switched_capacitance(-(32 * 30e-15 * 1.08), 0.0, 1.08) == pytest.approx(30e-15)


@pytest.mark.parametrize("cycle, rest", [(2.02e-12, -10e-6), (-2.02e-12, 10e-6), (-0.5e-12, -100e-6)])
def test_switched_capacitance_refuses_a_wrong_sign_or_a_line_drawing_less_than_at_rest(cycle, rest):
    with pytest.raises(MeasureError):
        trim.switched_capacitance(cycle, rest, 1.2)


def test_parse_reads_both_charge_runs():
    found = trim.parse(log([(4, 1.2), (6, 0.0), (5, 1.2)]))
    assert [(int(code), cycle) for code, cycle, _ in found["charge"]] == [(3, -2.02e-12), (0, -1.8e-12)]
