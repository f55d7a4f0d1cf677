# ---------------------------------------------------------------------------
# test_settling.py    known-answer tests of the step measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import settling, waveform


def test_common_mode_error_against_a_moving_reference():
    time = np.linspace(0, 10e-9, 101)
    reference = 0.27 + 1e-3 * time / 10e-9
    plus = reference + 0.15 + 0.02
    minus = reference - 0.15 + 0.02
    assert settling.common_mode_error(time, plus, minus, reference, 5e-9) == pytest.approx(0.02, abs=1e-9)
    assert settling.common_mode_error(time, plus - 0.04, minus - 0.04, reference, 5e-9) == pytest.approx(0.02, abs=1e-9)


def test_levels_of_a_window():
    time = np.linspace(0, 40e-9, 401)
    values = 0.27 + 0.18 * np.sin(2 * np.pi * time / 40e-9)
    low, high = settling.levels(time, values, 0, 40e-9)
    assert low == pytest.approx(0.09, abs=1e-4)
    assert high == pytest.approx(0.45, abs=1e-4)
    low, high = settling.levels(time, values, 0, 10e-9)
    assert low == pytest.approx(0.27, abs=1e-9)
    assert high == pytest.approx(0.45, abs=1e-4)
    with pytest.raises(waveform.WaveformError):
        settling.levels(time, values, 30e-9, 50e-9)


def test_worst_of_groups_in_both_orders():
    figures = {"int1i": 20.0, "int1q": 22.0, "int2i": 31.0, "int2q": 18.0}
    groups = {"all": ["int1i", "int1q", "int2i", "int2q"], "int1": ["int1i", "int1q"]}
    assert settling.worst_of(figures, groups) == {"all": (31.0, "int2i"), "int1": (22.0, "int1q")}
    reordered = dict(reversed(list(figures.items())))
    assert settling.worst_of(reordered, groups) == {"all": (31.0, "int2i"), "int1": (22.0, "int1q")}


def test_worst_of_a_missing_or_garbled_figure_fails():
    with pytest.raises(waveform.WaveformError):
        settling.worst_of({"int1i": 20.0}, {"all": ["int1i", "int2i"]})
    with pytest.raises(waveform.WaveformError):
        settling.worst_of({"int1i": 20.0, "int2i": float("nan")}, {"all": ["int1i", "int2i"]})
