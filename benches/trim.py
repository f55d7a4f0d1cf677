# ---------------------------------------------------------------------------
# trim.py    production trim of the dead-zone code at 27 C
# ---------------------------------------------------------------------------
import concurrent.futures
import dataclasses
import functools
import itertools
import sys

import numpy as np

import common
import macro
import phases
import steps
from measure import waveform
from model import residue

TRIM_TEMP    = 27.0
CODES        = 16

# The operating point already holds the reset state, so 10 ns of lead-in
# give the same errors to 1 uV as 30 ns, for 23% less CPU.
LEAD_NS      = 10.0

# The tester runs the controller clock 8/7 faster, so each integration ends
# at 35 ns, where the settling row is read (design note "Trim residue").
TEST_NS      = 35.0
PHASE_NS     = phases.PULSES["phi_int"][1]
WINDOW_NS    = 5.0
RING_LIMIT   = 0.5e-3
RESET_LIMIT  = 0.5e-3

# The residue is flat over the last four codes at ss, so its knee says
# nothing of settling at -20 C and 85 C. On the locked draw of 20 dies a die
# needed up to three codes above its knee (design note "Trim residue").
SPEED_MARGIN = 3

# one run steps int1 by 360 and 100 mV and int2 by 200 and 300 mV (I, Q)
INT1_STEPS = (0.36, 0.1)
INT2_STEPS = (0.2, 0.3)
PRESET_LIMITS = (steps.INT1_PRESET_LIMIT, steps.INT2_PRESET_LIMIT)

SAVED = [f"v(xdut.{node})" for node in macro.OUTPUTS]


class TrimError(common.SimulationError):
    pass


# ---------------------------------------------------------------------------
# Settle run of one code
# ---------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Steps:
    """Presets whose first conversion lands int1 and int2 on the chosen outputs (differential V)."""
    int1: complex
    int2: complex
    bits: complex
    int1_preset: complex
    int2_preset: complex

    def negated(self):
        return Steps(-self.int1, -self.int2, -self.bits, -self.int1_preset, -self.int2_preset)


@functools.cache
def first_steps(int1_steps=INT1_STEPS, int2_steps=INT2_STEPS):
    """Signs and preset bits that keep every preset in range; the smallest presets win."""
    a1, c1, a2 = steps.COEFFICIENTS.a1, steps.COEFFICIENTS.c1, steps.COEFFICIENTS.a2
    found = []
    for signs in itertools.product((1, -1), repeat=4):
        int1 = complex(signs[0] * int1_steps[0], signs[1] * int1_steps[1])
        int2 = complex(signs[2] * int2_steps[0], signs[3] * int2_steps[1])
        for bits in steps.BITS:
            int1_preset = int1 / a1 + steps.FULL_SCALE * bits
            int2_preset = (int2 + a2 * steps.FULL_SCALE * bits) / -c1
            sizes = [max(abs(value.real), abs(value.imag)) for value in (int1_preset, int2_preset)]
            if all(size <= limit + 1e-9 for size, limit in zip(sizes, PRESET_LIMITS)):
                found.append((round(sum(sizes), 9), len(found), Steps(int1, int2, bits, int1_preset, int2_preset)))
    if not found:
        raise TrimError("no preset gives the trim's steps within range")
    return min(found)[2]


@dataclasses.dataclass(frozen=True)
class Code:
    """What the settle runs of one code show: the model's die, its two residues and whether it rings."""
    code: int
    die: residue.Die
    residues: tuple
    ring_mv: float
    reset_mv: float
    errors_mv: dict
    offsets_mv: dict = dataclasses.field(default_factory=dict)

    @property
    def rings(self):
        return unstable(self.ring_mv, self.reset_mv)

    @property
    def mean(self):
        return sum(self.residues) / len(self.residues)

    @property
    def scatter(self):
        return max(self.residues) - min(self.residues)


def unstable(ring_mv, reset_mv):
    """A code rings if an output pulls back late in integration or moves late in reset."""
    return ring_mv > RING_LIMIT * 1e3 or reset_mv > RESET_LIMIT * 1e3


def pullback(values):
    """Largest move against the trace's net direction; a tail that only closes in reads 0."""
    if len(values) < 2:
        raise waveform.WaveformError("a window of fewer than two points")
    signed = values if values[-1] >= values[0] else -values
    return float((np.maximum.accumulate(signed) - signed).max())


def settle_run(corner, code, sign=1, temp=TRIM_TEMP, step_sizes=(INT1_STEPS, INT2_STEPS), label="trim"):
    """Conversion 0 of the macro at code and temp, held 0.5 ns past the end of integration.

    sign = -1 negates every preset and preset bit, so each path steps the
    other way.
    """
    plan = first_steps(*step_sizes) if sign > 0 else first_steps(*step_sizes).negated()
    start = LEAD_NS * 1e-9
    stop = start + (PHASE_NS + 0.5) * 1e-9
    name = f"{label}_code{code}_{'plus' if sign > 0 else 'minus'}"
    changes = phases.transitions(1, first_ns=LEAD_NS, hold_from=0)
    lines = macro.deck(corner, corner.header_at(temp), code, changes, stop, SAVED, f"{name}.txt",
                       int1_preset=plan.int1_preset, int2_preset=plan.int2_preset, bits=plan.bits)
    common.run(corner, name, lines, minutes=10)
    return plan, waveform.read_table(corner.folder / f"{name}.txt", SAVED)


def stability(plan, run):
    """Largest pullback (mV) in the last 5 ns of integration and movement (mV) in the last 5 ns of reset."""
    time, columns = run
    start, end = LEAD_NS * 1e-9, (LEAD_NS + PHASE_NS) * 1e-9
    ring = reset = 0.0
    for stage in (1, 2):
        for path in "iq":
            _, tail = waveform.window(time, macro.differential(columns, stage, path), end - WINDOW_NS * 1e-9, end)
            ring = max(ring, pullback(tail) * 1e3)
            for side in "pn":
                reset = max(reset, waveform.peak_to_peak(time, columns[f"v(xdut.o{stage}{path}{side})"],
                                                         start - WINDOW_NS * 1e-9, start) * 1e3)
    return ring, reset


def path_errors(plan, run):
    """Each path's error (V) at TEST_NS against the plan, keyed by step and integrator, with its step (V).

    The error is signed so that a shortfall is negative whichever way the
    path steps.
    """
    time, columns = run
    test = (LEAD_NS + TEST_NS) * 1e-9
    found = {}
    for stage, target in ((1, plan.int1), (2, plan.int2)):
        for path, planned in (("i", target.real), ("q", target.imag)):
            error = (waveform.value_at(time, macro.differential(columns, stage, path), test) - planned) * (1 if planned > 0 else -1)
            found[f"{round(abs(planned) * 1e3)}mv_int{stage}"] = (abs(planned), error)
    return found


def figures(code, runs):
    """The model's die and the usability figures of one code from its runs of both signs.

    An offset moves a path the same way in both runs, so it leaves the mean of
    the two signed errors, which keeps the unsettled part of the step, the
    finite gain and the dead zone. dout does not see an offset, which lands at
    DC, far from the band. Half their difference is the offset, kept for the
    report. Read from one sign, offsets of up to 21 mV on mismatch samples
    were taken as distortion (design note "Trim residue"). The two steps of
    each integrator give its gain error and dead zone.
    """
    by_sign = [path_errors(*run) for run in runs]
    errors = {key: sum(found[key][1] for found in by_sign) / len(by_sign) for key in by_sign[0]}
    offsets = {key: (by_sign[0][key][1] - by_sign[-1][key][1]) / 2 for key in by_sign[0]}
    integrators = []
    for stage in (1, 2):
        points = [(by_sign[0][key][0], errors[key]) for key in by_sign[0] if key.endswith(f"int{stage}")]
        integrators.append(residue.Integrator.through(*points))
    ring, reset = (max(values) for values in zip(*(stability(*run) for run in runs)))
    die = residue.Die(*integrators)
    return Code(code, die, residue.predict(die), ring, reset, {key: value * 1e3 for key, value in errors.items()},
                {key: value * 1e3 for key, value in offsets.items()})


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------
class Curve:
    """The codes of one die evaluated so far, each run once and only when a decision needs it.

    evaluate(code) gives a Code. check(code), where given, tells more cheaply
    whether a code rings, for codes whose residue no decision needs.
    """

    def __init__(self, evaluate, codes=CODES, check=None):
        self.evaluate, self.codes, self.check = evaluate, codes, check
        self.seen, self.checked = {}, {}

    def look(self, code):
        if code not in self.seen:
            found = self.evaluate(code)
            if found is None or found.code != code or len(found.residues) != len(residue.PHASES):
                raise TrimError(f"code {code} gave no complete residue record")
            self.seen[code] = found
        return self.seen[code]

    def rings(self, code):
        if code in self.seen or self.check is None:
            return self.look(code).rings
        if code not in self.checked:
            self.checked[code] = bool(self.check(code))
        return self.checked[code]

    def usable(self, code):
        """A code is usable if neither it nor the code above it rings."""
        return not self.rings(code) and (code + 1 >= self.codes or not self.rings(code + 1))

    def known_usable(self, code):
        above = code + 1
        return not self.seen[code].rings and (above >= self.codes or
                                              (above in self.seen or above in self.checked) and not self.rings(above))

    def largest_usable(self):
        return max((entry.mean for number, entry in self.seen.items() if self.known_usable(number)), default=0.0)

    def higher(self, middle):
        """Whether r(middle + 1) - r(middle) points up.

        An unusable code scores the largest usable residue seen plus 1 plus its
        code, so a difference that involves one points lower. A difference
        within the larger tone-phase scatter of its two codes is a tie, and
        ties go lower.
        """
        if middle + 1 in self.checked and self.checked[middle + 1]:
            return False
        upper = self.look(middle + 1)
        if upper.rings:
            return False
        lower = self.look(middle)
        if lower.rings:
            return self.usable(middle + 1) and upper.mean - (self.largest_usable() + 1 + middle) < -upper.scatter
        if upper.mean - lower.mean >= -max(upper.scatter, lower.scatter):
            return False
        return self.usable(middle + 1)


def search(evaluate, codes=CODES):
    """Binary search on the sign of r(c+1) - r(c); returns the code and every Code it evaluated."""
    curve = Curve(evaluate, codes)
    return _search(curve), curve.seen


def _search(curve):
    low, high = 0, curve.codes - 1
    while low < high:
        middle = (low + high) // 2
        if curve.higher(middle):
            low = middle + 1
        else:
            high = middle
    return low


def with_margin(curve, knee, margin=SPEED_MARGIN):
    """The knee moved up by margin codes, stopping below the first code that is not usable."""
    code = knee
    while code - knee < margin and code + 1 < curve.codes and curve.usable(code + 1):
        code += 1
    return code


# ---------------------------------------------------------------------------
# One trim, as every bench runs it
# ---------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Trim:
    code: int
    knee: int
    visited: dict
    untrimmed: Code

    @property
    def chosen(self):
        return self.visited[self.code]

    def figures(self):
        """code, the knee, the trimmed and untrimmed residues and the model's parameters at the code."""
        printed = {"code": self.code, "knee_code": self.knee, "residue_db": self.chosen.mean,
                   "residue_untrimmed_db": self.untrimmed.mean}
        for key in sorted(self.chosen.errors_mv):
            printed[f"trim_error_{key}_mv"] = self.chosen.errors_mv[key]
            printed[f"trim_offset_{key}_mv"] = self.chosen.offsets_mv[key]
        return printed


def trimmed(evaluate, codes=CODES, check=None):
    """The search's knee, the code after the speed margin, and the curve."""
    curve = Curve(evaluate, codes, check)
    knee = _search(curve)
    code = with_margin(curve, knee)
    return knee, code, curve


def trim(corner):
    """The code of this die at the corner's process and supply and 27 C; the curve goes to stderr.

    A code whose residue no decision needs is run with one sign only, to see
    whether it rings. The two signs of a code run side by side.
    """
    first = {}

    def plus(code):
        if code not in first:
            first[code] = settle_run(corner, code, 1)
        return first[code]

    def check(code):
        return unstable(*stability(*plus(code)))

    def evaluate(code):
        if code in first:
            return figures(code, [first[code], settle_run(corner, code, -1)])
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            both = [pool.submit(settle_run, corner, code, sign) for sign in (1, -1)]
            first[code] = both[0].result()
            return figures(code, [first[code], both[1].result()])

    knee, code, curve = trimmed(evaluate, check=check)
    curve.look(code)
    # code 0, the code at power-up, leaves the loop far from converting, so one sign does
    untrimmed = curve.seen.get(0) or figures(0, [plus(0)])
    for number, entry in sorted(curve.seen.items()):
        print(f"# trim code {number}: r {entry.residues[0]:.2f} / {entry.residues[1]:.2f} dBc, "
              f"ring {entry.ring_mv:.3f} mV, reset {entry.reset_mv:.3f} mV"
              f"{' (rings)' if entry.rings else ''}", file=sys.stderr)
    for number in sorted(set(curve.checked) - set(curve.seen)):
        print(f"# trim code {number}: {'rings' if curve.checked[number] else 'does not ring'} (one sign)", file=sys.stderr)
    print(f"# trim: knee at code {knee}, code {code} at {corner.name}", file=sys.stderr)
    return Trim(code, knee, dict(curve.seen), untrimmed)


def main():
    corner = common.corner()
    found = trim(corner)
    curve = {f"residue_code{number}_db": entry.mean for number, entry in sorted(found.visited.items())}
    common.report(found.figures() | curve | {"sim_cpu_min": common.cpu_minutes()})


if __name__ == "__main__":
    common.entry(main, "trim")
