# ---------------------------------------------------------------------------
# code_sweep.py    settling of one die at the top codes
# ---------------------------------------------------------------------------
import common
import settle
import trim

SWEPT = range(12, trim.CODES)


def reference_settling(corner, temp, code):
    """The settle bench's reference step at one code and temperature; the worst path's settling (ns)."""
    plan, run = settle.simulate(corner, "reference", temp, code, name=f"reference_code{code}_{temp:g}C")
    return max(entry["settle_ns"] for entry in settle.step_figures(plan, run).values())


def main():
    corner = common.corner()
    runs = {}

    def evaluate(code):
        if code not in runs:
            runs[code] = trim.figures(code, [trim.settle_run(corner, code, sign) for sign in (1, -1)])
        return runs[code]

    knee, _, curve = trim.trimmed(evaluate)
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
