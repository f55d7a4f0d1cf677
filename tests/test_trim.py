# ---------------------------------------------------------------------------
# test_trim.py    binary search of the dead-zone code on residue curves
# ---------------------------------------------------------------------------
import json
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import trim  # noqa: E402
from model import residue  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "trim"


def case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def evaluator(found, runs=None):
    """evaluate(code) over a case's curve; a truncated record goes through the residue's own check."""
    cut = found.get("truncated", {})
    ideal = residue.run(residue.Die(), residue.tone(0.0))[residue.DISCARD:]

    def evaluate(code):
        if runs is not None:
            runs.append(code)
        entry = found["codes"][str(code)]
        if code == cut.get("code"):
            residues = (residue.residue_db(ideal[:cut["points"]]),) * 2
        else:
            residues = tuple(entry["residues"])
        ring = 1.0 if entry["rings"] else 0.0
        return trim.Code(code, residue.Die(), residues, ring, 0.0, {})
    return evaluate


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["u_shaped", "flat", "ringing_plateau", "ringing_uneven"])
def test_search_returns_the_expected_code(name):
    found = case(name)
    code, _ = trim.search(evaluator(found))
    assert code == found["expected"], found["about"]


def test_ringing_plateau_stops_below_the_first_unusable_code():
    found = case("ringing_plateau")
    code, seen = trim.search(evaluator(found))
    first_unusable = min(number for number in range(trim.CODES)
                         if found["codes"][str(number)]["rings"]
                         or number + 1 < trim.CODES and found["codes"][str(number + 1)]["rings"])
    assert code < first_unusable


@pytest.mark.parametrize("order", [("die_a", "die_b"), ("die_b", "die_a")])
def test_two_dies_each_get_their_own_code_in_either_order(order):
    for name in order:
        found = case(name)
        code, _ = trim.search(evaluator(found))
        assert code == found["expected"], name


def test_truncated_record_stops_the_search():
    found = case("truncated")
    with pytest.raises(residue.ResidueError):
        trim.search(evaluator(found))


def test_missing_record_stops_the_search():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: None)


def test_search_runs_few_codes():
    runs = []
    trim.search(evaluator(case("u_shaped"), runs))
    assert len(runs) == len(set(runs)) <= 10


# ---------------------------------------------------------------------------
# Residue and usability figures
# ---------------------------------------------------------------------------
def test_residue_rises_with_integrator_leak():
    ideal = np.mean(residue.predict(residue.Die()))
    leaky = residue.Integrator(gain_error=0.08)
    assert np.mean(residue.predict(residue.Die(leaky, leaky))) > ideal + 3


def test_integrator_line_through_two_steps():
    integrator = residue.Integrator.through((0.36, -0.0046), (0.1, -0.002))
    assert integrator.gain_error == pytest.approx(0.01)
    assert integrator.dead_zone * residue.FULL_SCALE == pytest.approx(0.001)
    assert integrator.sampled(0.5 - 0.5j) == pytest.approx(0.4925 - 0.4925j)
    assert residue.Integrator(dead_zone=0.6).sampled(0.5 - 0.5j) == 0j


def test_a_loop_that_barely_integrates_reads_a_high_residue():
    dead = residue.Integrator(gain_error=0.2, dead_zone=0.15)
    assert min(residue.predict(residue.Die(dead, dead))) > np.mean(residue.predict(residue.Die())) + 10


def test_pullback_reads_ringing_but_not_a_closing_tail():
    time = np.linspace(0, 5e-9, 200)
    tail = 1e-3 * np.exp(-time / 2e-9)
    ringing = 1e-3 * np.cos(2 * np.pi * time / 2e-9)
    assert trim.pullback(tail) == 0.0
    assert trim.pullback(ringing) == pytest.approx(2e-3, rel=0.02)


def test_first_steps_stay_in_range():
    plan = trim.first_steps()
    assert max(abs(plan.int1_preset.real), abs(plan.int1_preset.imag)) <= 0.7 + 1e-9
    assert max(abs(plan.int2_preset.real), abs(plan.int2_preset.imag)) <= 0.4 + 1e-9
    assert sorted(abs(part) for part in (plan.int1.real, plan.int1.imag)) == pytest.approx([0.1, 0.36])
    assert sorted(abs(part) for part in (plan.int2.real, plan.int2.imag)) == pytest.approx([0.2, 0.3])


# ---------------------------------------------------------------------------
# Speed margin above the knee
# ---------------------------------------------------------------------------
def test_margin_moves_the_code_above_the_knee():
    knee, code, _ = trim.trimmed(evaluator(case("u_shaped")))
    assert (knee, code) == (9, 9 + trim.SPEED_MARGIN)


def test_margin_stays_below_the_unusable_codes():
    knee, code, curve = trim.trimmed(evaluator(case("ringing_plateau")))
    assert knee == 9
    assert code == 9
    assert not curve.usable(10)


def test_margin_stops_at_the_last_code():
    found = case("die_a")
    found["codes"] = {str(code): found["codes"][str(min(code + 2, 15))] for code in range(16)}
    knee, code, _ = trim.trimmed(evaluator(found))
    assert code <= trim.CODES - 1 and code - knee <= trim.SPEED_MARGIN


def test_residue_rises_steadily_with_the_dead_zone():
    residues = []
    for millivolts in (4, 8, 12, 16, 20):
        zone = residue.Integrator(gain_error=0.009, dead_zone=millivolts * 1e-3 / residue.FULL_SCALE)
        residues.append(np.mean(residue.predict(residue.Die(zone, zone))))
    assert all(later > earlier + 0.5 for earlier, later in zip(residues, residues[1:]))


def test_stopping_points_are_one_fixed_sequence():
    assert residue.stopping_points(8) == residue.stopping_points(8)
    assert all(0.0 <= value < 1.0 for row in residue.stopping_points(64) for value in row)
