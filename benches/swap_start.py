# ---------------------------------------------------------------------------
# swap_start.py    start state of the swap deck on the drawn int1
# ---------------------------------------------------------------------------
import sys

import common

VOCM = "{0.225*vdd}"
MID  = "{vdd/2}"

# sampled inputs: int1 plates hold -0.3 + 0.3j V, int2's (after its crossing) 0.1j V
BOTTOMS = {"xint1": {"ip": "{vdd/2-0.15}", "in": "{vdd/2+0.15}", "qp": "{vdd/2+0.15}", "qn": "{vdd/2-0.15}"},
           "xint2": {"ip": VOCM, "in": VOCM, "qp": "{0.225*vdd+0.05}", "qn": "{0.225*vdd-0.05}"}}


def lines():
    """.ic lines of the swap deck, int1's nodes named as in its extraction."""
    values = {}
    for instance in ("xint1", "xint2"):
        node = lambda path: common.node_name(instance, path, flat=True)
        values |= {node(f"xnet.{pair}{side}{plate}"): VOCM for pair in "ab" for side in "pn" for plate in "go"}
        for path in ("ip", "in", "qp", "qn"):
            values |= {node(f"xnet.t{path}"): VOCM, node(f"xdac.t{path}"): VOCM, node(f"xdac.b{path}"): MID}
        values |= {node(f"xnet.b{path}"): level for path, level in BOTTOMS[instance].items()}
    values |= {"li": "0", "lib": "{vdd}", "lq": "0", "lqb": "{vdd}"}
    names = list(values)
    return [".ic " + " ".join(f"v({name})={values[name]}" for name in names[start:start + 6])
            for start in range(0, len(names), 6)]


if __name__ == "__main__":
    sys.stdout.write("\n".join(["* start state of the swap deck, written by benches/swap_start.py", *lines()]) + "\n")
