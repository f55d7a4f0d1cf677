# ---------------------------------------------------------------------------
# waveform.py    ngspice tables, settling, ringing and power
# ---------------------------------------------------------------------------
import numpy as np


class WaveformError(ValueError):
    pass


# ---------------------------------------------------------------------------
# ngspice wrdata tables
# ---------------------------------------------------------------------------
def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is time. Every name asked for must be in the header, and
    every row must hold one finite number for each column.
    """
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    header = [word.lower() for word in lines[0].split()]
    columns = {}
    for name in ("time", *names):
        if name.lower() not in header:
            raise WaveformError(f"{path} has no column {name}")
        columns[name] = header.index(name.lower())
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise WaveformError(f"{path} holds a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path} has ragged or non-finite rows")
    time = rows[:, columns["time"]]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path} has time running backwards")
    return time, {name: rows[:, columns[name]] for name in names}


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise WaveformError(f"{when:.4g} s lies outside the record")
    return float(np.interp(when, time, values))


def window(time, values, start, stop):
    """Samples in [start, stop] with both ends interpolated in."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, values)


# ---------------------------------------------------------------------------
# Settling and ringing
# ---------------------------------------------------------------------------
def settling_time(time, values, start, length, final, tolerance):
    """Time from start after which the trace stays within tolerance of final.

    A trace that is still outside the band at the end of the phase reads the
    phase length, so it always fails a limit below that length.
    """
    times, trace = window(time, values, start, start + length)
    error = np.abs(trace - final) - tolerance
    if error[-1] > 0:
        return float(length)
    outside = np.nonzero(error > 0)[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    # crossing between the last sample outside and the next one inside
    fraction = error[last] / (error[last] - error[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def peak_deviation(time, values, start, stop, reference):
    _, trace = window(time, values, start, stop)
    return float(np.max(np.abs(trace - reference)))


def peak_to_peak(time, values, start, stop):
    _, trace = window(time, values, start, stop)
    return float(np.ptp(trace))


def excursion(time, values, start, stop, before, after):
    """How far the trace leaves the span of its settled levels before and after."""
    _, trace = window(time, values, start, stop)
    low, high = min(before, after), max(before, after)
    return float(max(0.0, trace.max() - high, low - trace.min()))


def settled_from(times, unsettled):
    """The first time after which no flagged instant follows, or None if the last one is flagged."""
    if len(times) != len(unsettled) or not len(times):
        raise WaveformError("settling flags and their times differ in number or are empty")
    if unsettled[-1]:
        return None
    last = max([index for index, flag in enumerate(unsettled) if flag], default=-1)
    return times[last + 1]


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------
def mean_power(time, volts, amps, start, stop):
    """Mean power delivered by a source, with ngspice's sign for its current.

    ngspice gives a source's branch current flowing into its + node from the
    circuit, so a source that delivers power shows a negative current.
    """
    times, voltage = window(time, volts, start, stop)
    _, current = window(time, amps, start, stop)
    delivered = -voltage * current
    return float(np.sum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(times)) / (stop - start))


def worst(figures, larger_is_worse=True):
    """The worst of named figures, and its name, so a report says where."""
    if not figures:
        raise WaveformError("no figure to choose from")
    if not all(np.isfinite(value) for value in figures.values()):
        raise WaveformError("a figure is not finite")
    pick = max if larger_is_worse else min
    name = pick(figures, key=figures.get)
    return figures[name], name
