# ---------------------------------------------------------------------------
# test_steps.py    step plans of the settle bench against the loop
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import settle  # noqa: E402
import steps  # noqa: E402
from model import loop  # noqa: E402


def run_loop(plan):
    """X1 and X2 of conversions 0 and 1 (V) from the loop model, started so that conversion 0 is the plan's."""
    coefficients = loop.Loop()
    first = -1j * plan.int1_start / steps.FULL_SCALE
    second = -1j * (plan.int2_start / steps.FULL_SCALE - coefficients.c1 * first)
    tone = np.array([plan.int1_input / steps.FULL_SCALE, 0j])
    output, states = coefficients.run(tone, start=(first, second))
    return states * steps.FULL_SCALE, output


@pytest.mark.parametrize("step_set", list(settle.STEP_SETS))
def test_every_plan_reaches_its_steps_in_the_loop(step_set):
    plan = steps.plan(*settle.STEP_SETS[step_set])
    states, output = run_loop(plan)
    assert states[0][0] == pytest.approx(plan.int1_start, abs=1e-12)
    assert states[0][1] == pytest.approx(plan.int2_start, abs=1e-12)
    assert output[0] == plan.bits
    assert states[1][0] == pytest.approx(plan.int1_step, abs=1e-12)
    assert states[1][1] == pytest.approx(plan.int2_step, abs=1e-12)
    int1, int2 = settle.STEP_SETS[step_set]
    assert (abs(plan.int1_step.real), abs(plan.int1_step.imag)) == pytest.approx(int1)
    assert (abs(plan.int2_step.real), abs(plan.int2_step.imag)) == pytest.approx(int2)


@pytest.mark.parametrize("step_set", list(settle.STEP_SETS))
def test_presets_give_the_first_conversion(step_set):
    plan = steps.plan(*settle.STEP_SETS[step_set])
    int1, int2 = steps.first_conversion(plan.int1_preset, plan.int2_preset, plan.bits_before)
    assert int1 == pytest.approx(plan.int1_start, abs=1e-12)
    assert int2 == pytest.approx(plan.int2_start, abs=1e-12)
    assert max(abs(plan.int1_preset.real), abs(plan.int1_preset.imag)) <= steps.INT1_PRESET_LIMIT
    assert max(abs(plan.int2_preset.real), abs(plan.int2_preset.imag)) <= steps.INT2_PRESET_LIMIT
    assert min(abs(plan.int2_start.real), abs(plan.int2_start.imag)) >= steps.COMPARATOR_MARGIN


def test_first_conversion_known_answer():
    # 0.25 V per side on int1's plates, -0.15 and -0.25 V per side on int2's,
    # both latches low: X1 = 0.3 + 0.3j V and X2 = -0.35 - 0.05j V
    int1, int2 = steps.first_conversion(0.5 + 0.5j, -0.3 - 0.5j, complex(-1, -1))
    assert int1 == pytest.approx(0.3 + 0.3j, abs=1e-12)
    assert int2 == pytest.approx(-0.35 - 0.05j, abs=1e-12)


def test_a_request_out_of_range_fails():
    with pytest.raises(steps.PlanError):
        steps.plan((0.6, 0.6), (0.3, 0.3))
