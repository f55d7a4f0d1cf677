# ---------------------------------------------------------------------------
# residue.py    trim residue of dout predicted from settle figures
# ---------------------------------------------------------------------------
import dataclasses

import numpy as np

from measure import spectrum
from model import loop

FULL_SCALE = 0.4

# ---------------------------------------------------------------------------
# Tester's record
# ---------------------------------------------------------------------------
# A long coherent record with the tone on a prime bin, so the bit stream is
# not periodic. The band is the SNDR band, bins 62 to 66 of 256, scaled. At
# 4096 points the two phases' residues differed by up to 3 dB, as much as
# one code's step.
RECORD    = 65536
DISCARD   = 256
TONE_BIN  = 16649
BAND      = (RECORD // 4 - 2 * RECORD // 256, RECORD // 4 + 2 * RECORD // 256)
AMPLITUDE = 0.5
PHASES    = (0.0, 1.0)
FLOOR     = 1e-30
STOP_SEED = 1


class ResidueError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Integrators at the sampling instant
# ---------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Integrator:
    """Where one integrator's outputs stand at the sampling instant, against the ideal value x.

    The output leaves its reset level every clock and falls short of x by
    gain_error |x| (finite gain and the part of the step not yet settled),
    and it stops somewhere inside the dead zone, up to dead_zone (full scale)
    short, at a point set by how it approached. An output never passes its
    reset level the wrong way.
    """
    gain_error: float = 0.0
    dead_zone: float = 0.0

    @classmethod
    def through(cls, first, second):
        """From two (step, signed error) points in volts, a negative error falling short.

        The settle run's output stops at the far edge of the dead zone, so the
        line's offset is the whole zone.
        """
        (step_a, error_a), (step_b, error_b) = sorted((first, second))
        if step_a <= 0 or step_b <= step_a:
            raise ResidueError(f"two different positive steps are needed, not {step_a} and {step_b} V")
        slope = (error_b - error_a) / (step_b - step_a)
        return cls(gain_error=-slope, dead_zone=-(error_a - slope * step_a) / FULL_SCALE)

    def sampled(self, ideal, stops=(1.0, 1.0)):
        """The value at the sampling instant; stops (0 to 1) place each path inside the dead zone."""
        return complex(self._path(ideal.real, stops[0]), self._path(ideal.imag, stops[1]))

    def _path(self, x, stop):
        reached = max(abs(x) * (1 - self.gain_error) - stop * self.dead_zone, 0.0)
        return reached if x >= 0 else -reached


@dataclasses.dataclass(frozen=True)
class Die:
    int1: Integrator = Integrator()
    int2: Integrator = Integrator()


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------
def stopping_points(length):
    """Where each output stops inside its dead zone, one fixed sequence for every die and code.

    With every output stopped at the zone's edge, the residue moved in steps
    and went back by up to 1.3 dB as the zone widened, and the binary search
    stopped on such a step. The stopping point follows the approach, which
    the model does not follow, so it is drawn uniformly with a fixed seed.
    """
    return np.random.default_rng(STOP_SEED).random((length, 4)).tolist()


def run(die, tone, coefficients=loop.Loop()):
    """Complex output V(n) of the loop whose integrators land where die says.

    X1(n+1) = j X1(n) + a1 (u(n) - V(n))
    X2(n+1) = j X2(n) + c1 X1(n) - a2 V(n)
    each taken at the sampling instant, V = sign of X2 per path.
    """
    a1, c1, a2 = coefficients.a1, coefficients.c1, coefficients.a2
    int1, int2 = die.int1.sampled, die.int2.sampled
    first = second = 0j
    previous_input = previous_output = 0j
    output = []
    for sample, stops in zip(tone.tolist(), stopping_points(len(tone))):
        first, second = (int1(1j * first + a1 * (previous_input - previous_output), stops[:2]),
                         int2(1j * second + c1 * first - a2 * previous_output, stops[2:]))
        previous_output = complex(1.0 if second.real >= 0 else -1.0, 1.0 if second.imag >= 0 else -1.0)
        output.append(previous_output)
        previous_input = sample
    return np.array(output)


def tone(phase):
    n = np.arange(RECORD + DISCARD)
    return AMPLITUDE * np.exp(1j * (2 * np.pi * TONE_BIN * n / RECORD + phase))


# ---------------------------------------------------------------------------
# Residue
# ---------------------------------------------------------------------------
def residue_db(record, guard=4):
    """In-band noise plus distortion of a record against its tone (dBc), the tone taken as its bin +- guard.

    A loop that has stopped converting loses the tone as well as the noise,
    so the residue is read against the tone, never against full scale.
    """
    if record is None:
        raise ResidueError("no record")
    record = np.asarray(record, dtype=complex)
    if record.ndim != 1 or record.size != RECORD:
        raise ResidueError(f"the record has {record.size} points, not {RECORD}")
    if not np.all(np.isfinite(record)):
        raise ResidueError("the record holds a value that is not finite")
    power = np.abs(np.fft.fft(record * spectrum.blackman_harris(RECORD))) ** 2
    first, last = BAND
    tone = power[TONE_BIN - guard:TONE_BIN + guard + 1].sum()
    rest = power[first:last + 1].sum() - tone
    return float(10 * np.log10(max(rest, FLOOR) / max(tone, FLOOR)))


def predict(die):
    """r at each tone phase of PHASES for one die."""
    return tuple(residue_db(run(die, tone(phase))[DISCARD:]) for phase in PHASES)
