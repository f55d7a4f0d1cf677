# ---------------------------------------------------------------------------
# swap_start.py    start state of the swap deck, int1's nodes by netlist
# ---------------------------------------------------------------------------
import pathlib
import sys
import tomllib

import common

VOCM = "{0.225*vdd}"
MID  = "{vdd/2}"
CONFIG = common.ROOT / "signoff/tolmer_iq.toml"

# sampled inputs: int1 plates hold -0.3 + 0.3j V, int2's (after its crossing) 0.1j V
BOTTOMS = {"xint1": {"ip": "{vdd/2-0.15}", "in": "{vdd/2+0.15}", "qp": "{vdd/2+0.15}", "qn": "{vdd/2-0.15}"},
           "xint2": {"ip": VOCM, "in": VOCM, "qp": "{0.225*vdd+0.05}", "qn": "{0.225*vdd-0.05}"}}


def drawn(config=CONFIG):
    """Whether the configuration gives cint1 a layout, so the deck simulates its flat extraction."""
    own = tomllib.loads(pathlib.Path(config).read_text())
    return any(cell.get("name") == "cint1" and cell.get("layout") for cell in own.get("cell", []))


def lines(flat):
    """.ic lines of the swap deck and a saved plate of int1, named as the netlist names them."""
    values = {}
    for instance in ("xint1", "xint2"):
        node = lambda path: common.node_name(instance, path, flat)
        values |= {node(f"xnet.{pair}{side}{plate}"): VOCM for pair in "ab" for side in "pn" for plate in "go"}
        for path in ("ip", "in", "qp", "qn"):
            values |= {node(f"xnet.t{path}"): VOCM, node(f"xdac.t{path}"): VOCM, node(f"xdac.b{path}"): MID}
        values |= {node(f"xnet.b{path}"): level for path, level in BOTTOMS[instance].items()}
    values |= {"li": "0", "lib": "{vdd}", "lq": "0", "lqb": "{vdd}"}
    names = list(values)
    presets = [".ic " + " ".join(f"v({name})={values[name]}" for name in names[start:start + 6])
               for start in range(0, len(names), 6)]
    return presets + [f".save v({common.node_name('xint1', 'xnet.apg', flat)})"]


if __name__ == "__main__":
    flat = drawn()
    text = f"* start state of the swap deck on cint1's {'extraction' if flat else 'schematic'}, written by benches/swap_start.py"
    sys.stdout.write("\n".join([text, *lines(flat)]) + "\n")
