# ---------------------------------------------------------------------------
# steps.py    preset charges that give chosen integrator steps
# ---------------------------------------------------------------------------
import dataclasses
import itertools

from model import loop

FULL_SCALE = 0.4
COEFFICIENTS = loop.Loop()
BITS = [complex(real, imag) for real in (1, -1) for imag in (1, -1)]

# Limits of a plan, in differential volts per path. int2's plates sit around
# vocm, 0.24 V at 1.08 V, so 0.4 V keeps every plate above ground.
COMPARATOR_MARGIN = 0.1
INT1_PRESET_LIMIT = 0.7
INT2_PRESET_LIMIT = 0.4


class PlanError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Plan:
    """Two conversions that end in chosen int1 and int2 steps, all in differential volts.

    Conversion 0 integrates preset plate charges onto empty pairs with preset
    latches (bits_before). Its comparators then choose bits, and conversion 1
    takes the DC input, so X1(1) and X2(1) are the measured steps.
    """
    int1_step: complex
    int2_step: complex
    int1_start: complex
    int2_start: complex
    bits_before: complex
    bits: complex
    int1_preset: complex
    int2_preset: complex
    int1_input: complex


def sign(value):
    return complex(1 if value.real > 0 else -1, 1 if value.imag > 0 else -1)


def first_conversion(int1_preset, int2_preset, bits_before):
    """X1(0) and X2(0) from the preset plates and latches.

    int1_preset is the differential charge on int1's input plates as volts,
    and int2_preset that on int2's own plates, which sample int1's outputs
    crossed, so it enters with the sign that c1 already carries.
    """
    feedback = FULL_SCALE * bits_before
    int1 = COEFFICIENTS.a1 * (int1_preset - feedback)
    int2 = -COEFFICIENTS.c1 * int2_preset - COEFFICIENTS.a2 * feedback
    return int1, int2


def plan(int1_magnitudes, int2_magnitudes):
    """The plan whose conversion 1 steps each path by the given magnitudes (V), with margins.

    Signs of the steps, the preset bits and the plate charges are chosen so
    that the comparators decide with the widest margin and the presets stay
    in range. A request that no choice meets raises PlanError.
    """
    a1, c1, a2 = COEFFICIENTS.a1, COEFFICIENTS.c1, COEFFICIENTS.a2
    candidates = []
    for signs in itertools.product((1, -1), repeat=4):
        int1_step = complex(signs[0] * int1_magnitudes[0], signs[1] * int1_magnitudes[1])
        int2_step = complex(signs[2] * int2_magnitudes[0], signs[3] * int2_magnitudes[1])
        # X1(1) = j X1(0) when the input cancels the DAC in conversion 0
        int1_start = -1j * int1_step
        for bits in BITS:
            int2_start = -1j * (int2_step - c1 * int1_start + a2 * FULL_SCALE * bits)
            if sign(int2_start) != bits:
                continue
            margin = min(abs(int2_start.real), abs(int2_start.imag))
            for bits_before in BITS:
                int1_preset = int1_start / a1 + FULL_SCALE * bits_before
                int2_preset = (int2_start + a2 * FULL_SCALE * bits_before) / -c1
                int1_size = max(abs(int1_preset.real), abs(int1_preset.imag))
                int2_size = max(abs(int2_preset.real), abs(int2_preset.imag))
                if margin < COMPARATOR_MARGIN or int1_size > INT1_PRESET_LIMIT or int2_size > INT2_PRESET_LIMIT:
                    continue
                found = Plan(int1_step, int2_step, int1_start, int2_start, bits_before, bits, int1_preset, int2_preset,
                             FULL_SCALE * bits)
                candidates.append(((-round(margin, 9), round(int2_size, 9), round(int1_size, 9)), len(candidates), found))
    if not candidates:
        raise PlanError(f"no preset gives steps of {int1_magnitudes} V and {int2_magnitudes} V within range")
    return min(candidates, key=lambda entry: entry[:2])[2]
