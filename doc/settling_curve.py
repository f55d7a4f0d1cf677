#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settling_curve.py    int1 and int2 settling at the worst corner
# ---------------------------------------------------------------------------
import pathlib
import re

import curves

import macro  # noqa: E402
import settle  # noqa: E402
from measure import waveform  # noqa: E402

TABLE = re.compile(r"settle_(?P<steps>[a-z]+)_(?P<temp>-?[0-9.]+)C\.txt")
CODE = re.compile(r"^code = ([0-9]+)$", re.M)
SHOWN_NS = (-2.0, 45.0)
ERROR_SPAN_MV = 4.0
COLOURS = {"int1i": "tab:blue", "int1q": "tab:cyan", "int2i": "tab:red", "int2q": "tab:orange"}


def worst_table(folder):
    """The reference table of the corner where the settling row is worst."""
    found = curves.read_values(folder, "settling")
    if not found:
        raise curves.CurveError(f"{folder} has no settling figure in spec/values.csv")
    corner = max(found, key=lambda entry: entry[1])[0]
    tables = sorted((pathlib.Path(folder) / "spec" / "settle" / corner).glob("settle_reference_*C.txt"))
    if len(tables) != 1:
        raise curves.CurveError(f"{folder} holds {len(tables)} reference tables of the settle bench at {corner}, not one")
    return tables[0]


def traces(path):
    """Time from the start of the measured integration (ns), and per path its trace, final and settling time."""
    time, columns = waveform.read_table(path, [macro.output(stage, path_name, side)
                                               for stage, path_name in settle.PATHS for side in "pn"])
    _, measured = settle.starts()
    length = settle.PHASE_NS * 1e-9
    found = {}
    for stage, path_name in settle.PATHS:
        trace = macro.differential(columns, stage, path_name)
        final = waveform.value_at(time, trace, measured + (settle.PHASE_NS * settle.STRETCH - 1) * 1e-9)
        found[f"int{stage}{path_name}"] = (trace, final, waveform.settling_time(time, trace, measured, length, final,
                                                                               settle.TOLERANCE) * 1e9)
    return (time - measured) * 1e9, found


def draw(source, output, label):
    path = pathlib.Path(source)
    if path.is_dir():
        path = worst_table(path)
    name = TABLE.fullmatch(path.name)
    if not name or name["steps"] not in settle.STEP_SETS:
        raise curves.CurveError(f"{path.name} is not a settle table named settle_<steps>_<temp>C.txt")
    time, found = traces(path)
    log = path.parent / "command.log"
    code = CODE.findall(log.read_text()) if log.exists() else []
    sizes = sorted({round(abs(step) * 1e3) for stage in settle.STEP_SETS[name["steps"]] for step in stage})
    worst = max(found, key=lambda key: found[key][2])

    drawn, (upper, lower) = curves.figure(nrows=2, sharex=True, gridspec_kw={"height_ratios": (1, 1.3)})
    shown = (time >= SHOWN_NS[0]) & (time <= SHOWN_NS[1])
    lower.axhspan(-settle.TOLERANCE * 1e3, settle.TOLERANCE * 1e3, color="0.88", label="1 mV band")
    for key, (trace, final, settled) in found.items():
        title = f"int{key[3]} {key[4].upper()}, {settled:.2f} ns"
        upper.plot(time[shown], trace[shown], color=COLOURS[key], linewidth=1.0, label=title)
        upper.axhline(final, color=COLOURS[key], linewidth=0.5, linestyle=":")
        error = (trace[shown] - final) * 1e3
        lower.plot(time[shown], error.clip(-ERROR_SPAN_MV * 1.2, ERROR_SPAN_MV * 1.2), color=COLOURS[key], linewidth=1.0)
        lower.plot([settled], [0], marker="|", markersize=10, color=COLOURS[key])
    lower.axvline(settle.SETTLE_LIMIT_NS, color="0.3", linewidth=0.8, linestyle="--", label=f"{settle.SETTLE_LIMIT_NS:g} ns row")

    upper.set_ylabel("Differential output (V)")
    upper.legend(loc="center right", ncol=2)
    lower.set_ylim(-ERROR_SPAN_MV, ERROR_SPAN_MV)
    lower.set_ylabel("Off final (mV)")
    lower.set_xlabel("Time from the start of integration (ns)")
    lower.set_xlim(*SHOWN_NS)
    lower.legend(loc="upper right")
    for axes in (upper, lower):
        axes.grid(color="0.9", linewidth=0.5)
    corner = path.parent.name
    at_code = f", code {code[-1]}" if code else ""
    upper.set_title(f"{' and '.join(map(str, sizes))} mV steps at {corner}, {float(name['temp']):g} C{at_code}: "
                    f"worst {found[worst][2]:.2f} ns (int{worst[3]} {worst[4].upper()})")
    curves.save(drawn, output, label)


if __name__ == "__main__":
    curves.main(draw, "Settling of int1 and int2 at the settle bench's worst corner.",
                "sign-off run folder, or a settle_reference_*C.txt table in it")
