#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ctrl_power.py    controller supply power from its cell netlist
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
DEFAULT_NETLIST = REPO / "build" / "ctrl" / "ctrl_cells.spice"

# Clock edges rise at 2.5 ns + k 5 ns and rst_n is released at 5 ns, so the
# first conversion starts on the edge at 17.5 ns. The window runs from a
# quiet point 1.25 ns before it over exactly one conversion, in which every
# phase output rises and falls once, one state bit moves each way and one of
# the two data bits toggles, the mean activity of random bits.
CLOCK_DELAY_NS = 2.5
RESET_RELEASE_NS = 5.0
FIRST_CONVERSION_NS = 17.5
CONVERSION_NS = 100.0
WINDOW_START_NS = FIRST_CONVERSION_NS - 1.25
WINDOW_STOP_NS = WINDOW_START_NS + CONVERSION_NS
STOP_NS = WINDOW_STOP_NS + 1.0

OUTPUTS = [
    "hold1", "hold2", "phi_int", "samp_top", "samp_bot", "cmp_clk", "state0", "state1", "state2", "state3",
    "dout_i", "dout_q", "dvalid",
]

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

MEASURE = re.compile(r"^\s*(q_vdd|v_vdd)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def fail(message):
    print(f"ctrl_power: {message}", file=sys.stderr)
    sys.exit(1)


def comparator_bits(bits):
    # bit n holds from 2 ns after the strobe of conversion n
    points = ["0 0"]
    level = 0
    for index, bit in enumerate(bits):
        edge = FIRST_CONVERSION_NS + index * CONVERSION_NS + 47.0
        if bit != level:
            start = "{vdd}" if level else "0"
            end = "{vdd}" if bit else "0"
            points.append(f"{edge}n {start} {edge + 0.05}n {end}")
            level = bit
    return "pwl(" + " ".join(points) + ")"


def write_deck(path, header, cell_spice, netlist):
    loads = "\n".join(
        f"xload_{name:<10} open_{name:<10} {name:<10} vdd_load 0 sg13g2_buf_1\n"
        f"xwire_{name:<10} {name:<15} 0          cparasitic c=10f"
        for name in OUTPUTS
    )
    deck = f"""controller power from the cell netlist
* ---------------------------------------------------------------------------
* ctrl_power.sp    controller supply power over one conversion
* ---------------------------------------------------------------------------
.include {header}
.include {cell_spice}
.include {netlist}
.option method=gear klu

* supplies
vsupply  vdd       0  {{vdd}}
vload    vdd_load  0  {{vdd}}

* stimulus through 100 ohm
vclk     clk_src   0  pulse(0 {{vdd}} {CLOCK_DELAY_NS}n 50p 50p 2.45n 5n)
rclk     clk_src   clk_pad  100
vrst     rst_src   0  pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.05}n {{vdd}})
rrst     rst_src   rst_n    100
vdi      di_src    0  {comparator_bits([1])}
rdi      di_src    di       100
vdq      dq_src    0  {comparator_bits([0])}
rdq      dq_src    dq       100

* clock root on the measured supply, 20 fF of clock route
xclk_root clk clk_pad vdd 0 sg13g2_buf_4
xclk_wire clk 0 cparasitic c=20f

xctrl clk rst_n di dq {" ".join(OUTPUTS)} vdd 0 ctrl

* switch-driver inputs on their own supply, 10 fF of route each
{loads}

.tran 0.1n {STOP_NS}n 0 1n
.meas tran q_vdd integ i(vsupply) from={WINDOW_START_NS}n to={WINDOW_STOP_NS}n
.meas tran v_vdd avg v(vdd) from={WINDOW_START_NS}n to={WINDOW_STOP_NS}n
.end
"""
    path.write_text(deck)


def main():
    parser = argparse.ArgumentParser(
        description="Mean vdd power of the controller's cell netlist.")
    parser.add_argument("header", nargs="?",
                        default=os.environ.get("SIGNOFF_HEADER"),
                        help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("work_dir", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", default=str(DEFAULT_NETLIST),
                        help="mapped controller netlist")
    args = parser.parse_args()

    if not args.header:
        fail("no corner header given and $SIGNOFF_HEADER is not set")
    if not args.work_dir:
        fail("no work folder given and $SIGNOFF_DIR is not set")
    header = Path(args.header).resolve()
    netlist = Path(args.netlist).resolve()
    work_dir = Path(args.work_dir).resolve()
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    cell_spice = (pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
                  / "spice" / "sg13g2_stdcell.spice")
    for needed in (header, netlist, cell_spice):
        if not needed.is_file():
            fail(f"missing {needed}")

    # keep a .spiceinit already placed by the caller
    work_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = work_dir / ".spiceinit"
    if not spiceinit.exists():
        osdi = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        spiceinit.write_text(SPICEINIT.format(osdi=osdi))

    deck = work_dir / "ctrl_power.sp"
    log = work_dir / "ctrl_power.log"
    write_deck(deck, header, cell_spice, netlist)

    ngspice = os.environ.get("NGSPICE", "ngspice")
    with open(log, "w") as log_file:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=work_dir,
                                stdout=log_file, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {log}")

    values = dict(MEASURE.findall(text))
    if set(values) != {"q_vdd", "v_vdd"}:
        fail(f"measure missing in {log}")
    charge = float(values["q_vdd"])
    supply = float(values["v_vdd"])
    window = (WINDOW_STOP_NS - WINDOW_START_NS) * 1e-9
    power_mw = -supply * charge / window * 1e3
    if not math.isfinite(power_mw) or power_mw <= 0.0:
        fail(f"implausible power {power_mw} mW, see {log}")

    print(f"ctrl_power_mw = {power_mw:.4f}")


if __name__ == "__main__":
    main()
