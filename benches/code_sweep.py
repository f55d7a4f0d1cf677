# ---------------------------------------------------------------------------
# code_sweep.py    settling of one die at the top codes
# ---------------------------------------------------------------------------
import common
import macro
import phases
import settle
import steps
import trim
from measure import waveform

SWEPT = range(12, trim.CODES)


def reference_settling(corner, temp, code):
    """The settle bench's reference step at one code and temperature; the worst path's settling (ns)."""
    plan = steps.plan(*settle.STEP_SETS["reference"])
    _, measured = settle.starts()
    stop = measured + (settle.PHASE_NS * settle.STRETCH + 0.5) * 1e-9
    name = f"reference_code{code}_{temp:g}C"
    changes = phases.transitions(settle.MEASURED + 1, hold_from=settle.MEASURED)
    lines = macro.deck(corner, corner.header_at(temp), code, changes, stop, settle.SAVED, f"{name}.txt",
                       int1_input=plan.int1_input, int1_preset=plan.int1_preset, int2_preset=plan.int2_preset,
                       bits=plan.bits_before)
    common.run(corner, name, lines, minutes=15)
    figures = settle.step_figures(plan, waveform.read_table(corner.folder / f"{name}.txt", settle.SAVED))
    return max(entry["settle_ns"] for entry in figures.values())


def main():
    corner = common.corner()
    runs = {}

    def evaluate(code):
        if code not in runs:
            runs[code] = trim.figures(code, [trim.settle_run(corner, code, sign) for sign in (1, -1)])
        return runs[code]

    curve = trim.Curve(evaluate)
    knee = trim._search(curve)
    printed = {"knee_code": knee}
    for margin in (2, 3):
        printed[f"code_margin{margin}"] = trim.with_margin(curve, knee, margin)

    for code in SWEPT:
        for label, temp in settle.YIELD_TEMPS.items():
            printed[f"settle_code{code}_{label}_ns"] = reference_settling(corner, temp, code)
        printed[f"settle_code{code}_ns"] = max(printed[f"settle_code{code}_{label}_ns"] for label in settle.YIELD_TEMPS)
    common.report(printed | {"sim_cpu_min": common.cpu_minutes()})


if __name__ == "__main__":
    common.entry(main, "code_sweep")
