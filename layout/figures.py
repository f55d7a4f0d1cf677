# ---------------------------------------------------------------------------
# figures.py    area, extracted wiring and settling of the drawn core
# ---------------------------------------------------------------------------
# Run with $PYTHON_EXE, whose Python has the klayout module:
#   figures.py build/layout
import csv
import json
import pathlib
import re
import sys

VIRTUAL_GROUNDS = ["gip", "gin", "gqp", "gqn"]
OUTPUTS         = ["oip", "oin", "oqp", "oqn"]
CELLS           = ["cint1", "trimladder"]

# schematic wire-load estimates that the extraction replaces (F)
ESTIMATES = {"virtual ground": 6e-15, "output": 10e-15}
# budgets of the drawn core
BUDGETS = {"virtual ground": 15e-15, "output": 30e-15, "extra_ns": 3.0, "side_um": 150.0}

CAPACITOR = re.compile(r"(?i)^c\S*\s+(\S+)\s+(\S+)\s+(\S+)")


class FigureError(RuntimeError):
    pass


def size(gds, cell):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    found = layout.cell(cell)
    if found is None:
        raise FigureError(f"{gds} has no cell {cell}")
    box = found.dbbox()
    return box.width(), box.height()


def wiring(netlist, nets):
    """Extracted capacitance (F) on each net, every wiring capacitor that touches it counted whole."""
    totals = {net: 0.0 for net in nets}
    seen = False
    for line in netlist.read_text().splitlines():
        found = CAPACITOR.match(line)
        if not found:
            continue
        seen = True
        value = float(found[3])
        for net in {found[1], found[2]} & set(nets):
            totals[net] += value
    if not seen:
        raise FigureError(f"{netlist} holds no wiring capacitor")
    return totals


def settling(run):
    """settle_ns of the cint1_settle bench at each corner of a signoff sim folder."""
    path = run / "spec/values.csv"
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    rows = [row for row in csv.DictReader(open(path)) if row["row"] == "settling"]
    if not rows:
        raise FigureError(f"{path} holds no settling row")
    return {row["where"]: float(row["value"]) for row in rows}


def main(folder):
    folder = pathlib.Path(folder)
    report = json.loads((folder / "checks/report.json").read_text())
    print(f"checks (drc, lvs, pex): verdict {report['verdict']}")

    print("\n1 Area")
    for cell in CELLS:
        width, height = size(folder / f"{cell}.gds", cell)
        area = report["figures"].get(f"{cell}.area_um2")
        print(f"  {cell:<11} {width:7.2f} um x {height:7.2f} um, area figure {area} um2")
        if cell == "cint1" and max(width, height) > BUDGETS["side_um"]:
            print(f"  cint1 is over its budget of {BUDGETS['side_um']:g} um on a side")

    print("\n2 Extracted wiring of cint1 (switches excluded)")
    totals = wiring(folder / "checks/netlists/cint1.spice", VIRTUAL_GROUNDS + OUTPUTS)
    for kind, nets in (("virtual ground", VIRTUAL_GROUNDS), ("output", OUTPUTS)):
        for net in nets:
            print(f"  {net:<4} {totals[net] * 1e15:6.1f} fF   (schematic estimate {ESTIMATES[kind] * 1e15:.0f} fF,"
                  f" budget {BUDGETS[kind] * 1e15:.0f} fF)")

    print("\n3 Settling of the extracted core against the schematic (cint1_settle)")
    extracted, schematic = settling(folder / "extracted"), settling(folder / "schematic")
    worst = None
    for corner in extracted:
        extra = extracted[corner] - schematic[corner]
        worst = extra if worst is None else max(worst, extra)
        print(f"  {corner:<8} extracted {extracted[corner]:6.2f} ns, schematic {schematic[corner]:6.2f} ns,"
              f" extra {extra:+.2f} ns")
    print(f"  worst extra settling {worst:+.2f} ns (budget {BUDGETS['extra_ns']:g} ns)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/layout"))
    except (FigureError, OSError, KeyError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        sys.exit(1)
