# ---------------------------------------------------------------------------
# settling.py    step figures of the integrator benches
# ---------------------------------------------------------------------------
import numpy as np

from measure import waveform


def common_mode_error(time, plus, minus, reference, when):
    """|(plus + minus) / 2 - reference| at one instant, the reference being a trace too."""
    middle = (waveform.value_at(time, plus, when) + waveform.value_at(time, minus, when)) / 2
    return abs(middle - waveform.value_at(time, reference, when))


def levels(time, values, start, stop):
    """Lowest and highest level of a trace over [start, stop]."""
    _, trace = waveform.window(time, values, start, stop)
    return float(trace.min()), float(trace.max())


def worst_of(figures, groups):
    """The worst figure of each group, where groups maps a group name to the keys it holds.

    Every key must be present, so a missing trace fails rather than narrowing the choice.
    """
    missing = [key for keys in groups.values() for key in keys if key not in figures]
    if missing:
        raise waveform.WaveformError(f"no figure for {', '.join(missing)}")
    return {group: waveform.worst({key: figures[key] for key in keys}) for group, keys in groups.items()}
