# ---------------------------------------------------------------------------
# common.py    corner, deck and controller pieces shared by the benches
# ---------------------------------------------------------------------------
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

LEVELS = ["circuits/cint_drive.spice", "circuits/cint1.spice", "circuits/cint2.spice", "circuits/qbpdsm.spice"]
FIXED_CODE = 14
# vocm is tap 9 of the 40-segment trim ladder
VOCM = 0.225

# the lines of an ngspice log that make its results worthless
# ('Warning: singular matrix' during gmin stepping is not among them)
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"no such (vector|command)|unable to open|could not find a valid")


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    seed: str

    @property
    def kit_cells(self):
        return pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    def header_at(self, temp):
        """The corner's header at another temperature; models and seed stay, so the die stays."""
        text = self.header.read_text()
        if not re.search(r"(?m)^\.temp\s", text):
            raise SimulationError(f"{self.header} has no .temp line")
        path = self.folder / f"header_{temp:g}C.spice"
        path.write_text(re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", text))
        return path


def corner():
    """The corner that signoff gives through its SIGNOFF_ variables."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"run this bench through signoff; {', '.join(missing)} not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    return Corner(os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                  pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]), folder,
                  os.environ.get("SIGNOFF_SEED", ""))


def includes(corner, header=None, levels=True):
    lines = [f'.include "{header or corner.header}"', f'.include "{corner.netlist}"', f'.include "{corner.kit_cells}"']
    if levels:
        lines += [f'.include "{ROOT / level}"' for level in LEVELS]
    return lines


# ---------------------------------------------------------------------------
# Controller in d_cosim
# ---------------------------------------------------------------------------
CONTROLLER_OUTPUTS = ["dvalid", "dout_q", "dout_i", "st3", "st2", "st1", "st0", "cmp_clk", "samp_bot", "samp_top",
                      "phi_int", "hold2", "hold1"]


def controller(corner, di="di", dq="dq", reset_ns=20, stretch=1):
    """The RTL controller behind bridges, with its clock and reset from sources with real edges.

    Every bridged output is named c_<signal> and must reach the circuit through
    a kit cell, never an analog node directly. stretch lengthens the clock
    period, and so every phase, by that factor.
    """
    built = ROOT / "build/ctrl/ctrl_cosim.vvp"
    if not built.is_file():
        raise SimulationError(f"{built} is missing; run make build")
    # ngspice lowers the case of a path in sim_args, so the image sits in the run folder
    shutil.copy(built, corner.folder / "ctrl.vvp")
    digital = " ".join(f"d_{name}" for name in CONTROLLER_OUTPUTS)
    analog = " ".join(f"c_{name}" for name in CONTROLLER_OUTPUTS)
    return [
        "* controller clock 200 MHz, 50 ps edges, through 50 ohm",
        f"vclk     clk_source 0 pulse(0 {{vdd}} {2.5 * stretch}n 50p 50p {5 * stretch / 2 - 0.05}n {5 * stretch}n)",
        "rclk     clk_source clk 50",
        f"vrstn    rstn_source 0 pwl(0 0 {reset_ns}n 0 {reset_ns + 0.05}n {{vdd}})",
        "rrstn    rstn_source rst_n 50",
        f"abridgein [{dq} {di} rst_n clk] [d_dq d_di d_rstn d_clk] controller_in",
        ".model controller_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"acontroller [d_dq d_di d_rstn d_clk] [{digital}] controller_rtl",
        '.model controller_rtl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=10p',
        f"abridgeout [{digital}] [{analog}] controller_out",
        ".model controller_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
    ]


def empty_pairs(instance, vocm):
    """.ic lines that start every integrating pair with no charge, both plates at vocm."""
    nodes = [f"v({instance}.xnet.{pair}{side}{plate})" for pair in "ab" for side in "pn" for plate in "go"]
    return [".ic " + " ".join(f"{node}={vocm:.6g}" for node in nodes)]


# ---------------------------------------------------------------------------
# Running ngspice
# ---------------------------------------------------------------------------
def run(corner, name, lines, minutes=30):
    """Run one deck in the corner's folder and return its log; any failure raises."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text("\n".join([f"* tolmer-iq {name} at {corner.name}", *lines, ".end", ""]))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or FAILURE.search(text):
        found = FAILURE.search(text)
        raise SimulationError(f"{name} failed ({found[0] if found else 'exit ' + str(done.returncode)}); see {log}")
    return text


def report(figures):
    """Print each figure as 'name = value', the only lines of that form a bench prints."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def entry(main, name):
    """Run a bench; a failed simulation or a bad record exits non-zero with its reason on stderr."""
    from measure import spectrum, waveform
    try:
        main()
    except (SimulationError, waveform.WaveformError, spectrum.RecordError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
