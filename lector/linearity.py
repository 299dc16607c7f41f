"""Bin widths, DNL and INL from code-density histograms, without any correction."""

import numpy as np

from .measure import TAPS, MeasureError


def widths(counts):
    """Width of every code's bin over the mean bin of its histogram."""
    counts = np.asarray(counts, float)
    if counts.shape != (TAPS,) or not np.all(np.isfinite(counts)) or np.any(counts < 0):
        raise MeasureError(f"a histogram holds {TAPS} counts of zero or more, not {counts.tolist()!r}")
    if counts.sum() <= 0:
        raise MeasureError("a histogram holds no hits")
    return counts / counts.mean()


def worst(histograms, figure):
    """(largest figure over the histograms, the name of the histogram that gives it)."""
    if not histograms:
        raise MeasureError("no histograms to judge")
    values = {name: figure(widths(counts)) for name, counts in histograms.items()}
    name = max(values, key=values.get)
    return values[name], name


def dnl(histograms):
    """The largest departure of a bin from the mean bin, either way, over every histogram (bank), in LSB."""
    return worst(histograms, lambda relative: float(np.max(np.abs(relative - 1))))


def inl(histograms):
    """The largest magnitude of the running sum of the bins' departures from code 0 on, over every histogram."""
    return worst(histograms, lambda relative: float(np.max(np.abs(np.cumsum(relative - 1)))))


def mid_tap_error(model, transistors, period):
    """The model's mid tap against the transistors' in LSB (period over 32)."""
    if not (np.isfinite(model) and np.isfinite(transistors) and period > 0):
        raise MeasureError("the mid tap needs both times and a period")
    return abs(model - transistors) / (period / TAPS)
