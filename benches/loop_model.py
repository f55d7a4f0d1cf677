# ---------------------------------------------------------------------------
# loop_model.py    model SNDR from block parameters at one corner
# ---------------------------------------------------------------------------
import sys

import blocks
import common
import parameters
import trim
from model import modulator


def main():
    common.give_way()
    corner = common.corner()
    found = trim.trim(corner)
    extra = blocks.parameters(corner, found.code)
    integrators = parameters.capacitors(corner, extra)
    trimmed = parameters.at_corner(corner, found.code, integrators, extra)
    # Code 0 takes the trimmed code's noise: its dead zone leaves the loop far
    # from converting, and the noise cannot change that.
    untrimmed = parameters.at_corner(corner, 0, integrators, extra, label="untrimmed")

    # lowest of six tone phases, thermal noise on
    phases, records = modulator.long_run(trimmed)
    print("# model SNDR by phase: " + " ".join(f"{value:.2f}" for value in phases), file=sys.stderr)
    worst = records[phases.index(min(phases))]
    lines = [f"# tone_bin {modulator.TONE_BIN} sndr_db {min(phases):.4f}"]
    lines += [f"{value.real:+.0f} {value.imag:+.0f}" for value in worst]
    (corner.folder / "model_record.txt").write_text("\n".join(lines) + "\n")
    figures = {"code": found.code, "sndr_db": min(phases), "sndr_spread_db": max(phases) - min(phases),
               "sndr_untrimmed_db": min(modulator.long_sndr(untrimmed)),
               "failing_share": modulator.failing_share(trimmed),
               "failing_share_untrimmed": modulator.failing_share(untrimmed)}
    figures |= parameters.printed(trimmed)
    figures |= {name: value for name, value in extra.items() if name.endswith("_v2")}
    common.report(figures | found.figures() | {"sim_cpu_min": common.cpu_minutes()})


if __name__ == "__main__":
    common.entry(main, "model")
