import math

import numpy as np
import pytest

from lector import jitter
from lector.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def white(level, top=1e14):
    frequency = np.concatenate(([0.0], np.logspace(3, math.log10(top), 4000)))
    return frequency, np.full_like(frequency, level)


def test_window_of_white_noise():
    # a rectangular average of length w passes white noise of density d as d^2 / (2 w)
    frequency, density = white(1e-8)
    assert jitter.window_rms(frequency, density, 100e-12) == pytest.approx(math.sqrt(1e-16 / 200e-12), rel=0.02)


def test_longer_window_averages_more():
    frequency, density = white(1e-8)
    short = jitter.window_rms(frequency, density, 50e-12)
    long = jitter.window_rms(frequency, density, 200e-12)
    assert short / long == pytest.approx(2.0, rel=0.03)


def test_stage_jitter_is_noise_over_slew():
    frequency, density = white(1e-8)
    volts = jitter.window_rms(frequency, density, 100e-12)
    assert jitter.stage_jitter(frequency, density, 100e-12, 5e9) == pytest.approx(volts / 5e9)
    with pytest.raises(MeasureError):
        jitter.stage_jitter(frequency, density, 100e-12, 0.0)


def test_tap_jitter_adds_variances_in_either_order():
    assert jitter.tap_jitter(3e-13, 4e-13) == pytest.approx(math.sqrt(32) * 5e-13)
    assert jitter.tap_jitter(4e-13, 3e-13) == pytest.approx(jitter.tap_jitter(3e-13, 4e-13))
    assert jitter.tap_jitter(1e-13, 1e-13, stages=8) == pytest.approx(4e-13)


def test_parse_reads_the_deck_lines():
    found = jitter.parse((CASES / "jitter_results.log").read_text())
    assert found["threshold"]["a"] == [pytest.approx(0.617015, abs=1e-5)]
    assert len(found["slew"]["b"]) == 2 and all(value > 1e9 for value in found["slew"]["b"])
    assert 100e-12 < found["delay"]["a"][0] < 250e-12


def test_parse_fails_on_missing_or_garbled_lines():
    text = (CASES / "jitter_results.log").read_text()
    with pytest.raises(MeasureError):
        jitter.parse("\n".join(line for line in text.split("\n") if not line.startswith("delay b")))
    with pytest.raises(MeasureError):
        jitter.parse(text.replace("threshold a 0.617015", "threshold a nan(x)"))


def test_spectrum_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        jitter.read_spectrum(tmp_path / "none.txt")
    path = tmp_path / "bad.txt"
    path.write_text("1e3 1e-8\n1e2 1e-8\n" * 10)
    with pytest.raises(MeasureError):
        jitter.read_spectrum(path)
