from pathlib import Path

import numpy as np
import pytest

from lector import measure
from lector.measure import MeasureError

PERIOD = 10e-9
LSB = PERIOD / 32


def test_crossings_interpolate_and_tell_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert measure.crossings(time, values, 0.6, +1) == pytest.approx([0.5])
    assert measure.crossings(time, values, 0.6, -1) == pytest.approx([2.5])
    assert measure.crossings(time, values, 0.3, +1) == pytest.approx([0.25])


def test_crossings_need_an_edge_direction():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, 0)


def snapshot(front, tail):
    """Taps front+1-16 .. front high, circularly, with tap k at element k-1."""
    bits = [0] * 32
    for k in range(tail, front + 1) if tail <= front else list(range(tail, 33)) + list(range(1, front + 1)):
        bits[k - 1] = 1
    return bits


def test_decode_valid_snapshots():
    assert measure.decode(snapshot(5, 22)) == (5, 2)
    assert measure.decode(snapshot(20, 5)) == (20, 2)
    assert measure.decode(snapshot(32, 17)) == (0, 2)
    assert measure.decode(snapshot(31, 16)) == (31, 2)


def test_decode_bubbled_snapshot_counts_transitions():
    bits = snapshot(20, 5)
    bits[10] = 0
    code, transitions = measure.decode(bits)
    assert transitions == 4
    assert code is None


def test_decode_all_high_is_no_code():
    assert measure.decode([1] * 32) == (None, 0)


@pytest.mark.parametrize("garbled", [[1] * 31, [0, 1, 2] + [0] * 29, "0101", None])
def test_decode_garbled_fails(garbled):
    with pytest.raises((MeasureError, TypeError)):
        measure.decode(garbled)


def test_hit_error_is_bin_centre_and_circular():
    # a hit 5.5 LSB after tap 32 decodes as 5 on a perfect converter: error zero
    assert measure.hit_error(5, 5.5 * LSB, PERIOD) == pytest.approx(0.0)
    assert measure.hit_error(5, 5.1 * LSB, PERIOD) == pytest.approx(0.4)
    assert measure.hit_error(5, 5.9 * LSB, PERIOD) == pytest.approx(-0.4)
    # across the wrap: just before tap 32 rises decodes 31
    assert measure.hit_error(31, PERIOD - 0.2 * LSB, PERIOD) == pytest.approx(-0.3)
    assert measure.hit_error(0, 31.9 * LSB, PERIOD) == pytest.approx(0.6)
    # one code off is an error of about one LSB, not 31
    assert measure.hit_error(6, 5.5 * LSB, PERIOD) == pytest.approx(1.0)
    assert measure.hit_error(4, 5.5 * LSB, PERIOD) == pytest.approx(-1.0)


def test_worst_picks_largest_magnitude_in_either_order():
    assert measure.worst([0.2, -0.9, 0.5]) == (pytest.approx(0.9), 1)
    assert measure.worst([0.5, 0.9, -0.2]) == (pytest.approx(0.9), 1)
    assert measure.worst([-0.3, 0.7]) == (pytest.approx(0.7), 1)
    assert measure.worst([0.7, -0.3]) == (pytest.approx(0.7), 0)
    with pytest.raises(MeasureError):
        measure.worst([])


def waves(lateness, count=12, start=1e-9):
    tap1 = [start + n * PERIOD for n in range(count)]
    tap32 = [t + 31 * LSB + late for t, late in zip(tap1, lateness)]
    return tap1, tap32


def test_phase_error_sign_and_size():
    tap1, tap32 = waves([20e-12] * 12)
    errors = measure.phase_errors(tap1, tap32, 0, 8)
    assert errors == pytest.approx([-20e-12] * 8, abs=1e-15)
    tap1, tap32 = waves([-30e-12] * 12)
    assert measure.phase_errors(tap1, tap32, 0, 8) == pytest.approx([30e-12] * 8, abs=1e-15)


def test_phase_error_of_a_late_tap_does_not_jump_a_period():
    # tap 32 later than tap 1 of the next wave
    tap1, tap32 = waves([400e-12] * 12)
    errors = measure.phase_errors(tap1, tap32, 0, 8)
    assert errors == pytest.approx([-400e-12] * 8, abs=1e-15)


def test_phase_error_needs_enough_waves():
    tap1, tap32 = waves([0] * 5, count=5)
    with pytest.raises(MeasureError):
        measure.phase_errors(tap1, tap32, 0, 8)


def test_kick_ratio_of_a_first_order_loop():
    g, kick = 0.4, 312.5e-12
    errors = [5e-12] * 4 + [5e-12 + kick]
    error = -g * kick
    for _ in range(6):
        errors.append(5e-12 + error)
        error *= 1 - g
    assert measure.kick_ratio(errors, 4) == pytest.approx(1 - g)


def test_kick_ratio_sign_of_an_overshooting_loop():
    errors = [0, 0, 300e-12, -150e-12, 60e-12, -20e-12]
    assert measure.kick_ratio(errors, 2) == pytest.approx(-0.4)


def test_kick_ratio_needs_waves_around_the_kick():
    with pytest.raises(MeasureError):
        measure.kick_ratio([0, 1, 2], 2)
    with pytest.raises(MeasureError):
        measure.kick_ratio([0, 1, 2, 3], 0)


def test_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, 250e-6)
    assert measure.mean_power(time, current, 1.2, 10e-9, 90e-9) == pytest.approx(300e-6)
    pulse = np.where((time > 40e-9) & (time < 41e-9), 1e-3, 0.0)
    energy = measure.window_energy(time, pulse, 1.2, 30e-9, 60e-9)
    assert energy == pytest.approx(1.2e-3 * 1e-9, rel=0.05)
    assert measure.hit_power(300e-6, [energy, energy]) == pytest.approx(300e-6 + 2e6 * 1.2e-12, rel=0.05)
    with pytest.raises(MeasureError):
        measure.mean_power(time, current, 1.2, 90e-9, 200e-9)
    with pytest.raises(MeasureError):
        measure.hit_power(300e-6, [])


def test_last_change_is_the_latest_crossing_of_any_series_in_either_order():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    early_rise = np.array([0.0, 0.0, 1.2, 1.2, 1.2, 1.2, 1.2])   # crosses 0.6 at 1.5
    late_fall = np.array([1.2, 1.2, 1.2, 1.2, 0.0, 0.0, 0.0])    # crosses 0.6 at 3.5
    assert measure.last_change(time, [early_rise, late_fall], 0.6, 1.0, 6.0) == pytest.approx(2.5)
    assert measure.last_change(time, [late_fall, early_rise], 0.6, 1.0, 6.0) == pytest.approx(2.5)
    # a crossing after the window's end (the next hit) or before its start is not counted
    assert measure.last_change(time, [early_rise, late_fall], 0.6, 1.0, 3.0) == pytest.approx(0.5)
    assert measure.last_change(time, [early_rise], 0.6, 2.0, 6.0) == 0.0


def test_last_change_of_held_pins_is_zero():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.last_change(time, [np.full(3, 1.2), np.full(3, 0.01)], 0.6, 0.0, 2.0) == 0.0


@pytest.mark.parametrize("start, stop, series", [
    (1.0, 1.0, [[0.0, 1.2, 1.2]]),           # empty window
    (-1.0, 2.0, [[0.0, 1.2, 1.2]]),          # window before the run
    (0.0, 3.0, [[0.0, 1.2, 1.2]]),           # window after the run
    (0.0, 2.0, []),                          # nothing to watch
    (0.0, 2.0, [[0.0, float("nan"), 1.2]]),  # garbled values
    (0.0, 2.0, [[0.0, 1.2]]),                # series off the time axis
])
def test_last_change_refuses_bad_windows_and_series(start, stop, series):
    with pytest.raises(MeasureError):
        measure.last_change([0.0, 1.0, 2.0], series, 0.6, start, stop)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 0.1 0 1.0\n 1e-9 0.2 1e-9 1.1\n 2e-9 0.3 2e-9 1.2\n")
    columns = measure.read_wrdata(path, ["a", "b"])
    assert columns["a"] == pytest.approx([0.1, 0.2, 0.3])
    assert columns["b"] == pytest.approx([1.0, 1.1, 1.2])


@pytest.mark.parametrize("text", ["", " 0 0.1 0 1.0\n", " 0 0.1 0\n 1 0.2 1\n", " 0 x 0 1\n 1 2 1 2\n", " 1 0 1 0\n 0 1 0 1\n"])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


CASES = Path(__file__).parent / "cases"


def test_operating_point_fallback_is_found():
    faults = measure.operating_point_faults((CASES / "op_fallback.log").read_text())
    assert faults == ["Dynamic gmin stepping failed", "True gmin stepping failed", "source stepping failed",
                      "Note: Transient op started"]


def test_operating_point_that_converged_by_gmin_stepping_passes():
    assert measure.operating_point_faults((CASES / "op_clean.log").read_text()) == []


@pytest.mark.parametrize("log", ["", "\n  \n", None])
def test_operating_point_of_an_empty_log_fails(log):
    with pytest.raises(MeasureError):
        measure.operating_point_faults(log)


def test_circular_mean_across_the_wrap():
    period = 10e-9
    assert measure.circular_mean([9.999e-9, 0.001e-9], period) == pytest.approx(0.0, abs=1e-15) or \
        measure.circular_mean([9.999e-9, 0.001e-9], period) == pytest.approx(period, abs=1e-15)
    assert measure.circular_mean([0.001e-9, 0.003e-9], period) == pytest.approx(0.002e-9, abs=1e-15)
    assert measure.circular_mean([4e-9, 6e-9], period) == pytest.approx(5e-9, abs=1e-15)
    assert measure.circular_mean([6e-9, 4e-9], period) == pytest.approx(5e-9, abs=1e-15)
    assert measure.circular_mean([12e-9], period) == pytest.approx(2e-9, abs=1e-15)


def test_circular_mean_refuses_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.circular_mean([], 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.circular_mean([1e-9, float("nan")], 10e-9)
