# ---------------------------------------------------------------------------
# settle.py    integrator settling, ringing and reset of int1 and int2
# ---------------------------------------------------------------------------
import sys

import common
import macro
import phases
import steps
import trim
from measure import settling, waveform

TOLERANCE       = 1e-3
PHASE_NS        = phases.PULSES["phi_int"][1]
RING_NS         = 35.0
STRETCH         = 4
SETTLE_LIMIT_NS = 35.0
MEASURED        = 1
YIELD_TEMPS     = {"cold": -20.0, "hot": 85.0}

# A comparator decision other than the plan's moves int1's step by 0.27 V and
# int2's by 0.4 V, so a final further than this from the plan stops the bench.
PLAN_TOLERANCE = 0.13

# step magnitudes per path (V): int1 (I, Q), int2 (I, Q)
STEP_SETS = {
    "reference": ((0.3, 0.3), (0.3, 0.3)),
    "small":     ((0.1, 0.2), (0.1, 0.2)),
    "peak":      ((0.36, 0.36), (0.36, 0.36)),
}
PATHS = [(stage, path) for stage in (1, 2) for path in "iq"]
SAVED = [f"v(xdut.{node})" for node in macro.OUTPUTS] + ["v(xdut.vocm)"]

# int2's pairs open with hold2 and int1's with hold1
OPENS_NS = {1: phases.PULSES["hold1"][1], 2: phases.PULSES["hold2"][1]}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def starts():
    first = phases.LEAD_NS * 1e-9
    return first, first + MEASURED * phases.PERIOD_NS * 1e-9


def simulate(corner, step_set, temp, code, name=None):
    """One run of the chain whose measured integration lasts STRETCH phase lengths.

    The circuit cannot know that the phase will be held, so up to 40 ns the
    run is the normal conversion (a normal run at tt agreed exactly to
    39.9 ns), and its end value is the final of the same die, corner,
    temperature, code and history. Every figure of a step is read from it.
    """
    plan = steps.plan(*STEP_SETS[step_set])
    _, measured = starts()
    stop = measured + (PHASE_NS * STRETCH + 0.5) * 1e-9
    name = name or f"settle_{step_set}_{temp:g}C"
    changes = phases.transitions(MEASURED + 1, hold_from=MEASURED)
    lines = macro.deck(corner, corner.header_at(temp), code, changes, stop, SAVED, f"{name}.txt",
                       int1_input=plan.int1_input, int1_preset=plan.int1_preset, int2_preset=plan.int2_preset,
                       bits=plan.bits_before)
    common.run(corner, name, lines, minutes=15)
    return plan, waveform.read_table(corner.folder / f"{name}.txt", SAVED)


def planned(plan, stage, path):
    step = plan.int1_step if stage == 1 else plan.int2_step
    return step.real if path == "i" else step.imag


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def step_figures(plan, run):
    """Settling (ns), ringing (mV) and end error (uV) of every path at its planned step, keyed int<stage><path>."""
    time, columns = run
    _, measured = starts()
    figures = {}
    for stage, path in PATHS:
        trace = macro.differential(columns, stage, path)
        final = waveform.value_at(time, trace, measured + (PHASE_NS * STRETCH - 1) * 1e-9)
        expected = planned(plan, stage, path)
        if abs(final - expected) > PLAN_TOLERANCE:
            raise waveform.WaveformError(f"int{stage} {path} ended at {final:.4g} V against a planned {expected:.4g} V, "
                                         "so a bit or a plate sign differs from the plan")
        key = f"int{stage}{path}"
        figures[key] = {
            "step_mv": round(abs(expected) * 1e3),
            "settle_ns": waveform.settling_time(time, trace, measured, PHASE_NS * 1e-9, final, TOLERANCE) * 1e9,
            "ring_mv": waveform.peak_deviation(time, trace, measured + RING_NS * 1e-9, measured + PHASE_NS * 1e-9,
                                               final) * 1e3,
            "error_uv": abs(waveform.value_at(time, trace, measured + PHASE_NS * 1e-9) - final) * 1e6,
        }
    return figures


def side_figures(run):
    """Reset movement and change-over excursion of each output, and common mode of each path, in mV."""
    time, columns = run
    first, measured = starts()
    reset, changeover, common_mode = {}, {}, {}
    for stage, path in PATHS:
        key = f"int{stage}{path}"
        edge = first + OPENS_NS[stage] * 1e-9
        for side in "pn":
            single = columns[macro.output(stage, path, side)]
            reset[key + side] = waveform.peak_to_peak(time, single, measured - 5e-9, measured) * 1e3
            before = waveform.value_at(time, single, edge - 0.5e-9)
            after = waveform.value_at(time, single, edge + 30e-9)
            changeover[key + side] = waveform.excursion(time, single, edge, edge + 5e-9, before, after) * 1e3
        common_mode[key] = settling.common_mode_error(time, columns[macro.output(stage, path, "p")], columns[macro.output(stage, path, "n")],
                                                      columns["v(xdut.vocm)"], measured + RING_NS * 1e-9) * 1e3
    return reset, changeover, common_mode


def output_levels(run, stage):
    """Lowest and highest level (mV) of one integrator's outputs over the measured integration."""
    time, columns = run
    _, measured = starts()
    found = [settling.levels(time, columns[macro.output(stage, path, side)], measured, measured + PHASE_NS * 1e-9)
             for path in "iq" for side in "pn"]
    return min(low for low, _ in found) * 1e3, max(high for _, high in found) * 1e3


def by_integrator(table, name):
    """name, name_int1 and name_int2 as the worst of their keys."""
    groups = {f"{name}_int{stage}": [key for key in table if key.startswith(f"int{stage}")] for stage in (1, 2)}
    groups[name] = list(table)
    return settling.worst_of(table, groups)


def step_table(figures):
    """Settling and end error per step size and integrator, as printed names."""
    printed = {}
    for stage in (1, 2):
        sizes = sorted({entry["step_mv"] for key, entry in figures.items() if key.startswith(f"int{stage}")})
        for size in sizes:
            keys = [key for key, entry in figures.items() if key.startswith(f"int{stage}") and entry["step_mv"] == size]
            printed[f"settle_{size}mv_int{stage}_ns"] = max(figures[key]["settle_ns"] for key in keys)
            printed[f"error_{size}mv_int{stage}_uv"] = max(figures[key]["error_uv"] for key in keys)
    for size in sorted({entry["step_mv"] for entry in figures.values()}):
        both = [printed[f"settle_{size}mv_int{stage}_ns"] for stage in (1, 2) if f"settle_{size}mv_int{stage}_ns" in printed]
        if len(both) == 2:
            printed[f"settle_{size}mv_ns"] = max(both)
    return printed


def reference_figures(corner, temp, code):
    """The rows' figures at one temperature, each the worse of int1 and int2 and each apart."""
    plan, run = simulate(corner, "reference", temp, code)
    figures = step_figures(plan, run)
    reset, changeover, common_mode = side_figures(run)
    chosen = {}
    for name, table in (("settle_ns", {key: entry["settle_ns"] for key, entry in figures.items()}),
                        ("ring_mv", {key: entry["ring_mv"] for key, entry in figures.items()}),
                        ("reset_ring_mv", reset), ("changeover_mv", changeover), ("cm_error_mv", common_mode)):
        base, unit = name.rsplit("_", 1)
        for group, picked in by_integrator(table, base).items():
            chosen[f"{group}_{unit}"] = picked
    return chosen, step_table(figures)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def corner_bench(corner, code):
    """Every row's figure at the corner's temperature, at the code trimmed at 27 C."""
    chosen, table = reference_figures(corner, corner.temp, code)
    for name, (value, where) in chosen.items():
        if "_int" not in name:
            print(f"# {name} worst at {where}", file=sys.stderr)
    printed = {name: value for name, (value, _) in chosen.items()}

    plan, small = simulate(corner, "small", corner.temp, code)
    table |= step_table(step_figures(plan, small))

    plan, peak = simulate(corner, "peak", corner.temp, code)
    table |= step_table(step_figures(plan, peak))
    printed["out_low_mv"], printed["out_high_mv"] = output_levels(peak, 1)
    printed["out_low_int2_mv"], printed["out_high_int2_mv"] = output_levels(peak, 2)
    return printed | table


def sample_bench(corner, code):
    """A mismatch sample counts once: it passes only if it settles at both ends of the range."""
    printed = {}
    for label, temp in YIELD_TEMPS.items():
        chosen, _ = reference_figures(corner, temp, code)
        printed[f"settle_{label}_ns"] = chosen["settle_ns"][0]
        printed[f"ring_{label}_mv"] = chosen["ring_mv"][0]
    printed["yield_pass"] = yield_pass([printed[f"settle_{label}_ns"] for label in YIELD_TEMPS])
    return printed


def yield_pass(settle_times):
    """1 when every temperature's settling (ns) meets the row, else 0; no time at all is an error."""
    if not settle_times or not all(time == time and abs(time) != float("inf") for time in settle_times):
        raise waveform.WaveformError("a sample needs a finite settling time at each temperature")
    return float(all(time <= SETTLE_LIMIT_NS for time in settle_times))


def main():
    common.give_way()
    corner = common.corner()
    found = trim.trim(corner)
    figures = sample_bench(corner, found.code) if corner.seed else corner_bench(corner, found.code)
    common.report(figures | found.figures() | {"sim_cpu_min": common.cpu_minutes()})


if __name__ == "__main__":
    common.entry(main, "settle")
