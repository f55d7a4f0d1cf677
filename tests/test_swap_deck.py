# ---------------------------------------------------------------------------
# test_swap_deck.py    swap deck expectations against the loop equations
# ---------------------------------------------------------------------------
import pathlib
import re

import pytest

from benches import phases
from model import loop

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches/swap.sp"
FULL_SCALE = 0.4

# stimulus of the deck, in differential volts at the integrators' own plates
BITS = [(1, -1), (-1, 1), (1, 1), (-1, -1)]
INT1_PRESET, INT1_INPUT = -0.3 + 0.3j, -0.2 + 0.2j
INT2_PRESET, INT2_INPUT = -0.1j, 0.3 + 0.3j


def expected():
    coefficients = loop.Loop()
    first = second = 0j
    rows = []
    for n, (bit_i, bit_q) in enumerate(BITS):
        feedback = FULL_SCALE * complex(bit_i, bit_q)
        first = 1j * first + coefficients.a1 * ((INT1_PRESET if n == 0 else INT1_INPUT) - feedback)
        second = 1j * second + coefficients.c1 * (INT2_PRESET if n == 0 else INT2_INPUT) - coefficients.a2 * feedback
        rows.append((first.real, first.imag, second.real, second.imag))
    return rows


def deck_constants():
    found = dict(re.findall(r"abs\((x[12][iq]\d) - \(([-+0-9.]+)\)\)", DECK.read_text()))
    if len(found) != 16:
        raise AssertionError(f"the swap deck holds {len(found)} expected values, not 16")
    return found


def test_deck_expectations_follow_the_loop():
    constants = deck_constants()
    for n, row in enumerate(expected()):
        for name, value in zip(("x1i", "x1q", "x2i", "x2q"), row):
            assert float(constants[f"{name}{n}"]) == pytest.approx(value, abs=1e-5)


def test_every_expected_output_is_large_enough_to_show_a_sign():
    for row in expected():
        assert min(abs(value) for value in row) >= 0.09


def test_a_crossed_mode_slip_moves_the_expectation():
    # a pair wired direct where the design crosses it turns j into -j for that clock
    coefficients = loop.Loop()
    first = coefficients.a1 * (INT1_PRESET - FULL_SCALE * complex(*BITS[0]))
    slipped = -1j * first + coefficients.a1 * (INT1_INPUT - FULL_SCALE * complex(*BITS[1]))
    right = expected()[1]
    assert max(abs(slipped.real - right[0]), abs(slipped.imag - right[1])) > 0.1


def test_deck_reads_and_switches_at_the_phase_table_instants():
    text = DECK.read_text()
    reads = sorted(float(value) for value in re.findall(r"find d[12][iq] at=([0-9.]+)n", text))
    expected = [phases.LEAD_NS + 35 + n * phases.PERIOD_NS for n in range(len(BITS))]
    assert reads == [value for value in expected for _ in range(4)]
    changes = sorted({float(value) for value in re.findall(r"([0-9.]+)n", " ".join(re.findall(r"(?m)^vs[iq]b?\s.*$", text)))})
    centres = [round((changes[k] + changes[k + 1]) / 2, 6) for k in range(0, len(changes), 2)]
    assert centres == [phases.LEAD_NS + 50 + n * phases.PERIOD_NS for n in range(len(BITS) - 1)]
    assert ".include build/phases/swap.spice" in text
