"""Figures of the tdc bench, computed from ngspice waveforms."""

import math
import warnings

import numpy as np

TAPS = 32


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file, as {'time': ..., name: ...}. Every vector comes with its own time column."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise MeasureError(f"{path}: {error}") from error
    if rows.shape[0] < 2 or rows.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} columns and {rows.shape[0]} rows, for {len(names)} vectors")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {"time": time} | {name: rows[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, values, level, edge):
    """Times at which values cross level, rising (edge > 0) or falling (edge < 0), by linear interpolation."""
    if edge == 0:
        raise MeasureError("an edge is rising (+1) or falling (-1)")
    time, values = np.asarray(time, float), np.asarray(values, float) - level
    if edge < 0:
        values = -values
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    share = -values[index] / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def last_change(time, series, level, start, stop):
    """Time after start of the last crossing of level, either way, by any of the series within (start, stop]: the
    time after which all of them hold their logic levels. 0 when none crosses."""
    time = np.asarray(time, float)
    if not stop > start or not time[0] <= start or not stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is empty or outside the run")
    if not series:
        raise MeasureError("no series to watch")
    latest = start
    for values in series:
        values = np.asarray(values, float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasureError("a series is not a finite vector on the time axis")
        times = np.concatenate([crossings(time, values, level, +1), crossings(time, values, level, -1)])
        inside = times[(times > start) & (times <= stop)]
        if inside.size:
            latest = max(latest, float(inside.max()))
    return latest - start


def first_after(times, start):
    later = [time for time in times if time > start]
    if not later:
        raise MeasureError(f"no edge after {start * 1e9:.3f} ns")
    return later[0]


def last_before(times, end):
    earlier = [time for time in times if time <= end]
    if not earlier:
        raise MeasureError(f"no edge before {end * 1e9:.3f} ns")
    return earlier[-1]


def wrap(value, period):
    """Value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def decode(snapshot):
    """(code, transitions) of a snapshot whose element k-1 is tap k. The code is the last tap that the rising edge has
    passed, modulo 32; a valid snapshot has exactly two transitions, read circularly."""
    bits = [int(bit) for bit in snapshot]
    if len(bits) != TAPS or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"a snapshot holds {TAPS} bits of 0 or 1, not {snapshot!r}")
    falls = [k for k in range(TAPS) if bits[k] == 1 and bits[(k + 1) % TAPS] == 0]
    rises = [k for k in range(TAPS) if bits[k] == 0 and bits[(k + 1) % TAPS] == 1]
    transitions = len(falls) + len(rises)
    if len(falls) != 1:
        return None, transitions
    return (falls[0] + 1) % TAPS, transitions


def hit_error(code, known_delay, period):
    """Decoded code plus one half, less the known delay in LSB, read circularly (a perfect converter errs by at most 0.5)."""
    if code is None:
        return None
    lsb = period / TAPS
    return wrap(code + 0.5 - known_delay / lsb, TAPS)


def worst(errors):
    """The error of largest magnitude, and its index."""
    if not errors:
        raise MeasureError("no errors to judge")
    index = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return abs(errors[index]), index


def phase_errors(tap1_rises, tap32_rises, start, cycles):
    """Signed last-tap phase error of each wave whose tap 1 rises after start: the wrap-around bin (tap 32 to tap 1 of
    the next wave) less the wave's mean bin, folded to half a period. Positive means tap 32 is early (line fast)."""
    firsts = [time for time in tap1_rises if time > start]
    if len(firsts) < cycles + 1:
        raise MeasureError(f"{len(firsts)} waves after {start * 1e9:.3f} ns, for {cycles} cycles")
    errors = []
    for this, following in zip(firsts[:cycles], firsts[1:cycles + 1]):
        period = following - this
        near = min(tap32_rises, key=lambda time: abs(time - (this + period * (TAPS - 1) / TAPS)), default=None)
        if near is None:
            raise MeasureError("tap 32 never rises")
        errors.append(wrap((following - near) - period / TAPS, period))
    return errors


def kick_ratio(errors, long_wave):
    """Change of the phase error in the second wave after the long period over that in the first, each against the
    error of the wave before the long one (1 - g for a first-order loop)."""
    if long_wave < 1 or long_wave + 2 >= len(errors):
        raise MeasureError(f"wave {long_wave} leaves no wave before it or two after it in {len(errors)}")
    before = errors[long_wave - 1]
    first, second = errors[long_wave + 1] - before, errors[long_wave + 2] - before
    if first == 0:
        raise MeasureError("the first wave after the kick did not move")
    return second / first


def mean_power(time, current, volts, start, end):
    """Mean supply power between start and end, from the current drawn out of a supply at volts."""
    energy = window_energy(time, current, volts, start, end)
    return energy / (end - start)


def window_energy(time, current, volts, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.3f} to {end * 1e9:.3f} ns is outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < end)], [end]))
    power = volts * np.interp(grid, time, current)
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)))


def hit_power(idle_watts, hit_energies, rate=2e6):
    """Power with hits at rate: idle power plus the rate times the mean energy of a hit above idle."""
    if not hit_energies:
        raise MeasureError("no hit energies")
    return idle_watts + rate * float(np.mean(hit_energies))


def is_number(value):
    return isinstance(value, (int, float)) and math.isfinite(value)


# an operating point that ngspice reached only by a fallback, or not at all
FALLBACK = ("stepping failed", "transient op started", "transient op failed")


def operating_point_faults(log):
    """Log lines showing that a stepping method failed or that the operating point fell back to a transient one,
    which leaves latches metastable. An empty or missing log is itself a fault."""
    if not log or not log.strip():
        raise MeasureError("the simulator's log is empty")
    return [line.strip() for line in log.split("\n") if any(word in line.lower() for word in FALLBACK)]


def circular_mean(values, period):
    """Mean of times read modulo period, taken on the circle so that samples either side of the wrap average near
    it, not half a period away. The result lies in [0, period)."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("a circular mean needs one or more finite samples")
    phases = np.exp(2j * np.pi * values / period)
    total = phases.mean()
    if abs(total) < 1e-9:
        raise MeasureError("the samples spread evenly around the period and have no mean")
    return float((np.angle(total) / (2 * np.pi) * period) % period)
