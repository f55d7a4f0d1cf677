# ---------------------------------------------------------------------------
# modulator.py    per-clock model of the loop with block parameters
# ---------------------------------------------------------------------------
import dataclasses
import functools

import numpy as np

from measure import spectrum

FULL_SCALE = 0.4

# ---------------------------------------------------------------------------
# Long record
# ---------------------------------------------------------------------------
# The tone sits on the prime bin 16649 (2.540 MHz). At 65 N/256 the record is
# periodic and its SNDR moves by 6 dB with the tone's phase.
RECORD    = 65536
DISCARD   = 256
TONE_BIN  = 16649
BAND      = (RECORD // 4 - 2 * RECORD // 256, RECORD // 4 + 2 * RECORD // 256)
AMPLITUDE = 0.5 * FULL_SCALE
PHASES    = 6

# swap table: (pair, polarity) that the I and the Q amplifier meet in each state
SWAP = (
    (("a", 1), ("b", 1)),
    (("b", -1), ("a", 1)),
    (("a", -1), ("b", -1)),
    (("b", 1), ("a", -1)),
)


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Block parameters
# ---------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Settling:
    """Shortfall of an output at the sampling instant against the size of its step (V).

    The measured shortfall holds finite gain, the unsettled part of the step
    and the whole dead zone, because a stepped output stops at the zone's far
    edge. In the loop an output stops anywhere inside the zone, at a point set
    by how it approached, so that part is drawn per clock.
    """
    steps: tuple = (0.1, 0.4)
    shortfalls: tuple = (0.0, 0.0)

    @functools.cached_property
    def dead_zone(self):
        """Offset of the straight line through the points, never below 0 (V)."""
        slope, offset = np.polyfit(self.steps, self.shortfalls, 1)
        return max(float(offset), 0.0)

    @functools.cached_property
    def table(self):
        """The points, carried on straight to 0 V below the smallest step and to 2 V above the largest."""
        steps, shortfalls = np.asarray(self.steps, float), np.asarray(self.shortfalls, float)
        if steps.size < 2 or steps.size != shortfalls.size or np.any(np.diff(steps) <= 0):
            raise ModelError(f"settling needs two or more rising steps, not {self.steps}")
        low = shortfalls[0] - steps[0] * (shortfalls[1] - shortfalls[0]) / (steps[1] - steps[0])
        high = shortfalls[-1] + (2.0 - steps[-1]) * (shortfalls[-1] - shortfalls[-2]) / (steps[-1] - steps[-2])
        return np.concatenate(([0.0], steps, [2.0])), np.concatenate(([low], shortfalls, [high]))

    def landed(self, target, stop):
        """Where outputs aimed at target (V, real arrays) stand; stop in 0 to 1 places each in the dead zone.

        An output never passes its reset level the wrong way.
        """
        size = np.abs(target)
        short = np.interp(size, *self.table) - (1.0 - stop) * self.dead_zone
        return np.sign(target) * np.maximum(size - short, 0.0)


@dataclasses.dataclass(frozen=True)
class Integrator:
    """One complex integrator: capacitors (F or any common unit), its outputs' settling per path and its noise.

    noise_v2 is the variance per clock and path of the differential noise
    referred to this integrator's input (an estimate from .noise and kT/C).
    """
    sampling: tuple = (1.0, 1.0)
    dac: tuple = (1.0, 1.0)
    pairs: tuple = (3.0, 3.0)
    settling: tuple = (Settling(), Settling())
    noise_v2: float = 0.0

    def ratios(self):
        return {"sampling": self.sampling, "dac": self.dac, "pairs": dict(zip("ab", self.pairs))}


def ideal_int1():
    return Integrator(sampling=(1.0, 1.0), dac=(1.0, 1.0), pairs=(3.0, 3.0))


def ideal_int2():
    return Integrator(sampling=(1.0, 1.0), dac=(1.0, 1.0), pairs=(2.0, 2.0))


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Everything the loop needs at one corner and code; comparator offsets in V at the comparator."""
    int1: Integrator = dataclasses.field(default_factory=ideal_int1)
    int2: Integrator = dataclasses.field(default_factory=ideal_int2)
    offsets: tuple = (0.0, 0.0)

    def quiet(self):
        """The same parameters with thermal noise off."""
        return dataclasses.replace(self, int1=dataclasses.replace(self.int1, noise_v2=0.0),
                                   int2=dataclasses.replace(self.int2, noise_v2=0.0))


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------
def step(integrator, charges, state, sampled, reference, stops, noise):
    """One integration of one integrator for a batch of records.

    Each amplifier takes the pair of the swap state with its polarity, adds
    the sampling capacitor's charge less the DAC capacitor's, and lands where
    its settling puts it. The pair keeps the charge of the landed output, so
    a shortfall is lost, as it is in the circuit.
    """
    outputs = []
    for path, (pair, polarity) in enumerate(SWAP[state]):
        index = "ab".index(pair)
        capacitor = integrator.pairs[index]
        signal = sampled.real if path == 0 else sampled.imag
        if noise is not None:
            signal = signal + noise[path]
        feedback = reference.real if path == 0 else reference.imag
        target = (polarity * charges[index] + integrator.sampling[path] * signal
                  - integrator.dac[path] * feedback) / capacitor
        landed = integrator.settling[path].landed(target, stops[path])
        charges[index] = polarity * landed * capacitor
        outputs.append(landed)
    return outputs[0] + 1j * outputs[1]


def run(parameters, tone, start=None, seed=1):
    """Complex bits V(n) of a batch of records; tone is (batch, clocks) in V, start (X1, X2) per record in V.

    X1(n) = j X1(n-1) + a1 (U(n-1) - V(n-1))
    X2(n) = j X2(n-1) + c1 X1(n-1) - a2 V(n-1)
    with a1, c1 and a2 from the capacitors and the multiplication by j made by
    the swap of the pairs.
    """
    tone = np.atleast_2d(np.asarray(tone, dtype=complex))
    batch, clocks = tone.shape
    generator = np.random.default_rng(seed)
    int1, int2 = parameters.int1, parameters.int2
    first, second = (np.zeros(batch, complex), np.zeros(batch, complex)) if start is None else \
        (np.asarray(start[0], complex) * np.ones(batch), np.asarray(start[1], complex) * np.ones(batch))
    # the pairs start holding X(-1), in state 3's polarity, so that X(0) = j X(-1)
    charges1 = _charges(int1, first, 3)
    charges2 = _charges(int2, second, 3)
    previous_input = np.zeros(batch, complex)
    previous_output = np.zeros(batch, complex)
    bits = np.empty((batch, clocks), complex)
    offset = complex(*parameters.offsets)
    sigma1, sigma2 = np.sqrt(int1.noise_v2), np.sqrt(int2.noise_v2)
    for n in range(clocks):
        state = n % 4
        stops = generator.random((4, batch))
        noise1 = generator.standard_normal((2, batch)) * sigma1 if sigma1 else None
        noise2 = generator.standard_normal((2, batch)) * sigma2 if sigma2 else None
        feedback = FULL_SCALE * previous_output
        new_first = step(int1, charges1, state, previous_input, feedback, stops[:2], noise1)
        second = step(int2, charges2, state, -first, 1j * feedback, stops[2:], noise2)
        first = new_first
        decided = second + offset
        previous_output = np.where(decided.real >= 0, 1.0, -1.0) + 1j * np.where(decided.imag >= 0, 1.0, -1.0)
        bits[:, n] = previous_output
        previous_input = tone[:, n]
    return bits


def _charges(integrator, value, state):
    charges = [np.zeros_like(value.real), np.zeros_like(value.real)]
    for path, (pair, polarity) in enumerate(SWAP[state]):
        index = "ab".index(pair)
        charges[index] = polarity * (value.real if path == 0 else value.imag) * integrator.pairs[index]
    return charges


# ---------------------------------------------------------------------------
# Stimuli and figures
# ---------------------------------------------------------------------------
def long_tone(phases=PHASES, tone_bin=TONE_BIN):
    """The -6 dBFS tone at tone_bin, one row per phase.

    The loop is unchanged when its input turns by a quarter, so the phases
    are spread over a quarter turn.
    """
    n = np.arange(RECORD + DISCARD)
    turns = np.arange(phases)[:, None] / (4 * phases)
    return AMPLITUDE * np.exp(2j * np.pi * (tone_bin * n[None, :] / RECORD + turns))


def short_tone(records=1, phases=None):
    """The modulator bench's tone at bin 65 of 256, phase 0 at the first sample unless phases are given."""
    n = np.arange(spectrum.DISCARD + spectrum.RECORD)
    turns = np.zeros((records, 1)) if phases is None else np.asarray(phases)[:, None]
    return AMPLITUDE * np.exp(1j * (2 * np.pi * spectrum.TONE_BIN * n[None, :] / spectrum.RECORD + turns))


def long_run(parameters, seed=1, tone_bin=TONE_BIN):
    """SNDR (dB) of each phase's 65536-point record (Blackman-Harris window, tone bin +- 4) and the records."""
    bits = run(parameters, long_tone(tone_bin=tone_bin), seed=seed)[:, DISCARD:]
    return [spectrum.windowed_sndr(record, tone_bin, BAND) for record in bits], bits


def long_sndr(parameters, seed=1, tone_bin=TONE_BIN):
    return long_run(parameters, seed, tone_bin)[0]


def random_starts(records, generator):
    """Start states spread over the states' reach at -6 dBFS: |X1| to 0.91 and |X2| to 0.71 of full scale."""
    def spread(reach):
        return reach * FULL_SCALE * np.sqrt(generator.random(records)) * np.exp(2j * np.pi * generator.random(records))
    return spread(0.91), spread(0.71)


def short_records(parameters, records, seed, phases=False):
    """Figures of 256-point records with random start states (and random tone phases)."""
    generator = np.random.default_rng(seed)
    start = random_starts(records, generator)
    turns = 2 * np.pi * generator.random(records) if phases else None
    bits = run(parameters, short_tone(records, turns), start=start, seed=seed + 1)
    return [spectrum.short_record_figures(record[spectrum.DISCARD:]) for record in bits]


def failing_share(parameters, records=256, seed=7, limit_db=38.0):
    """Share of 256-point records over random phases and start states whose SNDR misses limit_db."""
    figures = short_records(parameters, records, seed, phases=True)
    return sum(entry["sndr_db"] < limit_db for entry in figures) / records


def npd_spread(parameters, records=64, seed=11):
    """Mean and standard deviation (dB) of the NPD of records with random start states, thermal noise off."""
    values = np.array([entry["npd_db"] for entry in short_records(parameters.quiet(), records, seed)])
    if not np.all(np.isfinite(values)):
        raise ModelError("a model record has no noise in its NPD bins")
    return float(values.mean()), float(values.std())
