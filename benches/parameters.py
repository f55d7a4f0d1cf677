# ---------------------------------------------------------------------------
# parameters.py    model parameters from block runs at one corner
# ---------------------------------------------------------------------------
import concurrent.futures

import numpy as np

import blocks
import common
import macro
import trim
from measure import waveform
from model import modulator

# The loop samples int1 and compares int2 after the integration phase ends.
READ_NS = trim.PHASE_NS

# Two step sets give each integrator the four sizes that the settling model
# takes, 100, 200, 300 and 360 mV, one on each path.
STEP_SETS = {
    "wide":   ((0.36, 0.1), (0.2, 0.3)),
    "narrow": ((0.2, 0.3), (0.36, 0.1)),
}


# ---------------------------------------------------------------------------
# Settling of each integrator against step size
# ---------------------------------------------------------------------------
def ideal_outputs(plan, capacitors):
    """Where the first conversion would put each output with these capacitors and no amplifier error (V).

    In swap state 0 the I amplifier holds pair A and the Q amplifier pair B.
    """
    found = {}
    for stage, preset, reference in ((1, plan.int1_preset, modulator.FULL_SCALE * plan.bits),
                                     (2, plan.int2_preset, 1j * modulator.FULL_SCALE * plan.bits)):
        integrator = capacitors[stage - 1]
        for path, part, pair in ((0, "real", 0), (1, "imag", 1)):
            value = (integrator.sampling[path] * getattr(preset, part)
                     - integrator.dac[path] * getattr(reference, part)) / integrator.pairs[pair]
            found[(stage, path)] = value
    return found


def shortfalls(plan, run, capacitors):
    """Each output's shortfall (V) at READ_NS against its ideal value, keyed by (stage, path), with its step."""
    time, columns = run
    instant = (trim.LEAD_NS + READ_NS) * 1e-9
    found = {}
    for (stage, path), ideal in ideal_outputs(plan, capacitors).items():
        reached = waveform.value_at(time, macro.differential(columns, stage, "iq"[path]), instant)
        found[(stage, path)] = (abs(ideal), (abs(ideal) - reached * np.sign(ideal)))
    return found


def settling(corner, code, temp, capacitors, label):
    """One Settling per integrator from two step sets run with both signs, side by side.

    An offset moves a path the same way for both signs, so the mean of the
    two signed shortfalls leaves it out.
    """
    jobs = [(name, sign) for name in STEP_SETS for sign in (1, -1)]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = {job: pool.submit(trim.settle_run, corner, code, job[1], temp, STEP_SETS[job[0]], f"{label}_{job[0]}")
                for job in jobs}
        runs = {job: future.result() for job, future in runs.items()}
    points = {1: {}, 2: {}}
    for name in STEP_SETS:
        both = [shortfalls(*runs[(name, sign)], capacitors) for sign in (1, -1)]
        for key in both[0]:
            size = round(both[0][key][0], 4)
            points[key[0]].setdefault(size, []).extend(entry[key][1] for entry in both)
    tables = []
    for stage in (1, 2):
        sizes = sorted(points[stage])
        tables.append(modulator.Settling(tuple(sizes), tuple(float(np.mean(points[stage][size])) for size in sizes)))
    return tables


# ---------------------------------------------------------------------------
# Whole set
# ---------------------------------------------------------------------------
def capacitors(corner, measured=None):
    """Both integrators' capacitors from the netlist at the corner, each the mean of its two sides.

    measured, where given, holds the capacitors of a block run already made.
    Settling and noise are left ideal here.
    """
    measured = measured or blocks.capacitances(corner)

    def both(stage, part):
        return (measured[f"int{stage}_{part}p"] + measured[f"int{stage}_{part}n"]) / 2

    return [modulator.Integrator(sampling=(both(stage, "sampling_i"), both(stage, "sampling_q")),
                                 dac=(both(stage, "dac_i"), both(stage, "dac_q")),
                                 pairs=(both(stage, "pair_a"), both(stage, "pair_b")))
            for stage in (1, 2)]


def at_corner(corner, code, integrators, extra, label="model"):
    """Model parameters of this die at the corner's temperature and the given code.

    extra holds the comparator's offset and, where thermal noise is wanted,
    the noise referred to each integrator's input.
    """
    tables = settling(corner, code, corner.temp, integrators, f"{label}_{corner.temp:g}C")
    offset = extra["comparator_offset_v"]
    # int2's own amplifier and reset noise is not estimated; its kT/C is
    noises = (0.0, 0.0)
    if "input_noise_v2" in extra:
        noises = (extra["input_noise_v2"], extra["int2_ktc_sampling_v2"] + extra["int2_ktc_dac_v2"])
    built = [modulator.Integrator(integrator.sampling, integrator.dac, integrator.pairs, (table, table), noise_v2)
             for integrator, table, noise_v2 in zip(integrators, tables, noises)]
    return modulator.Parameters(built[0], built[1], (offset, offset))


def printed(parameters, prefix=""):
    """The parameters as figures: pair and path ratios, dead zones and shortfalls at 300 mV."""
    figures = {}
    for stage, integrator in ((1, parameters.int1), (2, parameters.int2)):
        figures[f"{prefix}pair_ratio_int{stage}"] = integrator.pairs[1] / integrator.pairs[0]
        figures[f"{prefix}sampling_ratio_int{stage}"] = integrator.sampling[1] / integrator.sampling[0]
        table = integrator.settling[0]
        figures[f"{prefix}dead_zone_int{stage}_mv"] = table.dead_zone * 1e3
        figures[f"{prefix}shortfall_300mv_int{stage}_mv"] = float(np.interp(0.3, *table.table)) * 1e3
    figures[f"{prefix}comparator_offset_mv"] = parameters.offsets[0] * 1e3
    return figures
