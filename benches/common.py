# ---------------------------------------------------------------------------
# common.py    corner, deck and controller pieces shared by the benches
# ---------------------------------------------------------------------------
import dataclasses
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# cint1 is a listed cell and comes from the netlist that signoff gives, its
# extraction or its schematic, never from a level file here
LEVELS = ["circuits/cint2.spice", "circuits/qbpdsm.spice"]
# vocm is tap 9 of the 40-segment trim ladder
VOCM = 0.225

# CPU seconds of every ngspice run of this process, by deck name
CPU_SECONDS = {}
LOCK = threading.Lock()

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
        wanted = re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", text)
        # decks running side by side read this file, so it is replaced whole, never rewritten in place
        with LOCK:
            if not path.is_file() or path.read_text() != wanted:
                written = path.with_suffix(".new")
                written.write_text(wanted)
                written.replace(path)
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


# ---------------------------------------------------------------------------
# Nodes inside the drawn integrator
# ---------------------------------------------------------------------------
# The extraction of cint1 is flat, so the schematic's xnet/apg is its net
# xnet_apg. Every preset and probe inside int1 takes its name from inner().
DRAWN = "xint1"
FLAT = {}


def drawn(corner):
    """The nets of cint1 where the corner's netlist holds its extraction (flat), or None for its schematic."""
    if corner.netlist not in FLAT:
        text = corner.netlist.read_text()
        found = re.search(r"(?ims)^\.subckt\s+cint1\s.*?^\.ends", text)
        if not found:
            raise SimulationError(f"{corner.netlist} holds no cint1")
        body = re.sub(r"\n\+", " ", found[0])
        FLAT[corner.netlist] = None if re.search(r"(?im)^xnet\s", body) else set(body.lower().split())
    return FLAT[corner.netlist]


def node_name(instance, path, flat, cint1=False):
    """The node path (xnet.apg) inside an integrator instance, flattened where flat and the instance is a cint1.

    An instance named xint1 is always int1; a bench's own copies of cint1 say so with cint1.
    """
    if flat and (cint1 or instance.split(".")[-1] == DRAWN):
        return f"{instance}.{path.replace('.', '_')}"
    return f"{instance}.{path}"


def inner(corner, instance, path, cint1=False):
    """The node path inside an integrator instance on the corner's netlist.

    A source tied to a name that the netlist lacks would make a node of its
    own without a word from ngspice, so a flat name must be a net of cint1.
    """
    nets = drawn(corner)
    name = node_name(instance, path, nets is not None, cint1)
    flat = path.replace(".", "_")
    if nets is not None and name.endswith(flat) and flat.lower() not in nets:
        raise SimulationError(f"the extracted cint1 has no net {flat}")
    return name


def int1_probe(corner, instance="xdut.xint1"):
    """A plate of int1 that every deck saves, so a run on the wrong netlist stops with 'no such vector'."""
    return f"v({inner(corner, instance, 'xnet.apg')})"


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


def controller(corner, di="di", dq="dq", reset_ns=20, stretch=1, active_ns=None, stop_ns=None):
    """The RTL controller behind bridges, with its clock and reset from sources with real edges.

    Every bridged output is named c_<signal> and must reach the circuit through
    a kit cell, never an analog node directly. stretch lengthens the clock
    period, and so every phase, by that factor. With active_ns, the instants
    of a conversion at which the controller's outputs move, only those clock
    edges (and the ones before the first conversion) come from the analog
    clock, and the rest from a digital source up to stop_ns.
    """
    built = ROOT / "build/ctrl/ctrl_cosim.vvp"
    if not built.is_file():
        raise SimulationError(f"{built} is missing; run make build")
    # ngspice lowers the case of a path in sim_args, so the image sits in the run folder
    shutil.copy(built, corner.folder / "ctrl.vvp")
    digital = " ".join(f"d_{name}" for name in CONTROLLER_OUTPUTS)
    analog = " ".join(f"c_{name}" for name in CONTROLLER_OUTPUTS)
    lines = ["* controller clock 200 MHz, 50 ps edges, through 50 ohm"]
    if active_ns is None:
        # The controller uses rising edges only, so each fall runs straight into
        # the next rise. A period then holds one cluster of breakpoints, not two.
        lines += [f"vclk     clk_source 0 pulse(0 {{vdd}} {2.5 * stretch}n 50p 50p {5 * stretch - 0.1:g}n {5 * stretch}n)",
                  f"abridgein [{dq} {di} rst_n clk] [d_dq d_di d_rstn d_clk] controller_in"]
    else:
        lines += split_clock(corner, reset_ns, stretch, active_ns, stop_ns)
        lines.append(f"abridgein [{dq} {di} rst_n clk] [d_dq d_di d_rstn d_analog_clk] controller_in")
    return lines + [
        "rclk     clk_source clk 50",
        f"vrstn    rstn_source 0 pwl(0 0 {reset_ns}n 0 {reset_ns + 0.05}n {{vdd}})",
        "rrstn    rstn_source rst_n 50",
        ".model controller_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"acontroller [d_dq d_di d_rstn d_clk] [{digital}] controller_rtl",
        '.model controller_rtl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=10p',
        f"abridgeout [{digital}] [{analog}] controller_out",
        ".model controller_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
    ]


def split_clock(corner, reset_ns, stretch, active_ns, stop_ns):
    """Clock edges split between an analog source and a digital one, merged by an OR gate.

    An analog edge is a breakpoint, and the solver needs about 17 time points
    to recover from one. Only the edges on which outputs move need an analog
    time point, so the idle edges are digital and cost the solver nothing. The
    analog pulses rise in 50 ps and fall slowly, and the digital ones rise
    26 ps after the start of their period, where the analog ones cross vdd/2
    and pass the bridge.
    """
    period = 5 * stretch
    edges = [(2.5 + 5 * k) * stretch for k in range(int(stop_ns / period) + 1)]
    first = [k for k, edge in enumerate(edges) if edge > reset_ns][2]
    active = {round(instant * stretch, 6) for instant in active_ns}
    points, idle = ["0 0"], ["0 0s"]
    for k, edge in enumerate(edges):
        if k < first or round(((k - first) * period) % (20 * period), 6) in active:
            points.append(f"{edge:.4f}n 0 {edge + 0.05:.4f}n {{vdd}} {edge + 2.05:.4f}n 0")
        else:
            idle.append(f"{(edge + 0.026) * 1e-9:.7e} 1s\n{(edge + 2.5) * 1e-9:.7e} 0s")
    (corner.folder / "idle_edges.txt").write_text("\n".join(idle) + "\n")
    rows = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return (["vclk     clk_source 0 pwl(" + rows[0]] + [f"+ {row}" for row in rows[1:]] + ["+ )",
            "aidle    [d_idle_clk] idle_edges",
            '.model idle_edges d_source(input_file="idle_edges.txt")',
            "aclock   [d_analog_clk d_idle_clk] d_clk clock_merge",
            ".model clock_merge d_or(rise_delay=1p fall_delay=1p)"])


def empty_pairs(corner, instance, vocm):
    """.ic lines that start every integrating pair with no charge, both plates at vocm."""
    nodes = [f"v({inner(corner, instance, f'xnet.{pair}{side}{plate}')})" for pair in "ab" for side in "pn"
             for plate in "go"]
    return [".ic " + " ".join(f"{node}={vocm:.6g}" for node in nodes)]


# ---------------------------------------------------------------------------
# State at time zero
# ---------------------------------------------------------------------------
# Before the first conversion every switch of the network and the DAC is off,
# so their plates float on leakage alone. At ss and -20 C that left the
# operating point singular, and the comparators' SR latches sat at their
# balance point. Every such node is therefore given its value here.
def integrator_plates(corner, instance, vdd):
    """.ic lines for one integrator: empty pairs, sampled zero, DAC plates at rest."""
    vocm, vcm = VOCM * vdd, vdd / 2
    node = lambda path: inner(corner, instance, path)
    tops = [node(f"{block}.t{path}") for block in ("xnet", "xdac") for path in ("ip", "in", "qp", "qn")]
    bottoms = [node(f"{block}.b{path}") for block in ("xnet", "xdac") for path in ("ip", "in", "qp", "qn")]
    pairs = [node(f"xnet.{pair}{side}{plate}") for pair in "ab" for side in "pn" for plate in "go"]
    # series nodes between the DAC's phase and bit switches
    upper = [node(f"xdac.xsw.mp{k}{path}") for k in (1, 2) for path in "iq"]
    lower = [node(f"xdac.xsw.mn{k}{path}") for k in (1, 2) for path in "iq"]
    values = {node: vocm for node in tops + pairs} | {node: vcm for node in bottoms}
    values |= {node: vcm + 0.2 for node in upper} | {node: vcm - 0.2 for node in lower}
    return [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())]


def comparator_state(instance, outp, outn, vdd, bit):
    """.ic lines that put a StrongARM in reset and its SR latch (outputs outp, outn) on bit."""
    values = {f"{instance}.{node}": 0 for node in ("fp", "fn", "lp", "ln")}
    values |= {f"{instance}.lpb": vdd, f"{instance}.lnb": vdd, outp: vdd if bit else 0, outn: 0 if bit else vdd}
    return [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())]


# ---------------------------------------------------------------------------
# Running ngspice
# ---------------------------------------------------------------------------
# The four 288-clock modulator runs set the length of a whole sign-off run, so
# every shorter bench lowers its own priority, and that of each deck it
# starts, to give way to them. Nothing a bench prints depends on it.
GIVE_WAY = 10


def give_way():
    os.nice(GIVE_WAY)


def run(corner, name, lines, minutes=30):
    """Run one deck in the corner's folder and return its log; any failure raises.

    Decks may run side by side in threads, so each run's CPU time is taken
    from its own process, not from the sum over every child.
    """
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text("\n".join([f"* tolmer-iq {name} at {corner.name}", *lines, ".end", ""]))
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=out,
                                   stderr=subprocess.STDOUT, text=True)
        status, seconds = wait(process, minutes * 60)
    with LOCK:
        CPU_SECONDS[name] = CPU_SECONDS.get(name, 0) + seconds
    if status is None:
        raise SimulationError(f"{name} ran past {minutes} minutes")
    text = log.read_text()
    found = FAILURE.search(text)
    if status != 0 or found:
        raise SimulationError(f"{name} failed ({found[0] if found else 'exit ' + str(status)}); see {log}")
    return text


def wait(process, limit_s):
    """Exit status and CPU seconds of a child; a child still running after limit_s is killed (status None)."""
    deadline = time.monotonic() + limit_s
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            _, _, usage = os.wait4(process.pid, 0)
            process.returncode = -9
            return None, usage.ru_utime + usage.ru_stime
        time.sleep(0.05)


def child_cpu():
    """User and system CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_minutes():
    """CPU minutes of every simulation this bench has run, for the README's CPU table."""
    return sum(CPU_SECONDS.values()) / 60


def report(figures):
    """Print each figure as 'name = value', the only lines of that form a bench prints."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def entry(main, name):
    """Run a bench; a failed simulation or a bad record exits non-zero with its reason on stderr."""
    from measure import spectrum, waveform
    from model import residue
    try:
        main()
    except (SimulationError, waveform.WaveformError, spectrum.RecordError, residue.ResidueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
