# ---------------------------------------------------------------------------
# test_modulator_edges.py    controller outputs only on the analog clock edges
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import common  # noqa: E402
import modulator  # noqa: E402

VDD = 1.2
START = 32.56e-9


def traces(moves_ns):
    """Every controller output low, except one that steps at the instants given (ns into conversion 1)."""
    time = np.arange(0, 400e-9, 0.01e-9)
    trace = {name: np.zeros_like(time) for name in modulator.OUTPUTS}
    level = np.zeros_like(time)
    for count, instant in enumerate(sorted(moves_ns)):
        level = np.where(time >= START + 100e-9 + instant * 1e-9, VDD * ((count + 1) % 2), level)
    trace["v(c_samp_bot)"] = level
    return time, trace


def test_moves_on_active_instants_pass():
    time, trace = traces([45, 60])
    modulator.check_edges(time, trace, np.array([START, START + 100e-9]), VDD)


def test_move_on_an_idle_edge_fails():
    time, trace = traces([45, 50])
    with pytest.raises(common.SimulationError):
        modulator.check_edges(time, trace, np.array([START, START + 100e-9]), VDD)
