# ---------------------------------------------------------------------------
# modulator.py    whole transistor-level modulator over 288 clocks
# ---------------------------------------------------------------------------
import concurrent.futures
import os
import subprocess
import sys

import numpy as np

import blocks
import common
import parameters
import trim
from measure import spectrum, waveform
from model import modulator

PERIOD = 100e-9
RESET_NS = 20
# the controller starts its first conversion on the third rising clock edge after reset
FIRST_NS = 32.5
SAMPLE_NS = 55.0
READ_NS = 90.0
# the instants of a conversion at which the controller's outputs move
ACTIVE_NS = (0, 40, 45, 55, 60, 65)
OUTPUTS = [f"v(c_{name})" for name in common.CONTROLLER_OUTPUTS]
SAVED = [*OUTPUTS, "v(vdd)", "v(vrefp)", "v(vrefn)", "i(vsupply)", "i(vrefp)", "i(vrefn)"]
TONE_HZ = spectrum.TONE_BIN / spectrum.RECORD / PERIOD
AMPLITUDE = 0.1


def stimulus(vdd):
    """A -6 dBFS complex tone at bin 65 with phase 0 at int1's first sampling instant."""
    start = (FIRST_NS + SAMPLE_NS) * 1e-9
    cosine = 90 - 360 * TONE_HZ * start
    sine = -360 * TONE_HZ * start
    lines = ["* inputs around vcm through 500 ohm"]
    for name, sign, phase in (("vinip", 1, cosine), ("vinin", -1, cosine), ("vinqp", 1, sine), ("vinqn", -1, sine)):
        lines.append(f"v{name} {name}_source 0 sin({vdd / 2:.6g} {sign * AMPLITUDE:.6g} {TONE_HZ:.9g} 0 0 {phase:.6f})")
        lines.append(f"r{name} {name}_source {name} 500")
    return lines


def ramped(level, ramp):
    """A DC level, or a ramp from 0 that reaches it at the end of the supply ramp."""
    return f"{{{level}}}" if not ramp else f"pwl(0 0 {ramp:.6g} {{{level}}})"


def initial_state(corner, ramp):
    """Both comparators latched on 0 and every plate empty at time zero; with a ramp, everything at 0 V."""
    vdd = corner.vdd
    if ramp:
        return ["* state at time zero: every node at 0 V with the supply",
                *common.empty_pairs(corner, "xdut.xint1", 0), *common.empty_pairs(corner, "xdut.xint2", 0)]
    return ["* state at time zero: both SR latches on bit 0, comparators in reset, every plate empty",
            *common.integrator_plates(corner, "xdut.xint1", vdd), *common.integrator_plates(corner, "xdut.xint2", vdd),
            *common.comparator_state("xdut.xcmpi", "xdut.li", "xdut.lib", vdd, 0),
            *common.comparator_state("xdut.xcmpq", "xdut.lq", "xdut.lqb", vdd, 0)]


def deck(corner, clocks, code, ramp=0.0, reset_ns=RESET_NS, save=None, table="waves.txt", xtrtol=7):
    """The modulator with its controller; with a ramp, the supply, references and quiet inputs rise from 0."""
    stop = (reset_ns + FIRST_NS - RESET_NS + (clocks + 1) * 100) * 1e-9
    lines = common.includes(corner)
    # KLU is 1.5 times faster here and safe in a transient (it breaks .noise)
    lines += [".option reltol=1e-3 klu",
              "* supply and references through their source resistance",
              f"vsupply  supply 0 {ramped('vdd', ramp)}", "rsupply  supply vdd 1",
              f"vrefp    refp_source 0 {ramped('vdd/2+0.2', ramp)}", "rrefp    refp_source vrefp 20",
              f"vrefn    refn_source 0 {ramped('vdd/2-0.2', ramp)}", "rrefn    refn_source vrefn 20",
              "* trim pins through 1 kohm"]
    for index in (3, 2, 1, 0):
        lines.append(f"vtrim{index} trim{index}_source 0 {ramped(f'{(code >> index) & 1}*vdd', ramp)}")
        lines.append(f"rtrim{index} trim{index}_source trim{index} 1k")
    if ramp:
        lines.append("* quiet inputs at vcm through 500 ohm")
        for name in ("vinip", "vinin", "vinqp", "vinqn"):
            lines += [f"v{name} {name}_source 0 {ramped('vdd/2', ramp)}", f"r{name} {name}_source {name} 500"]
    else:
        lines += stimulus(corner.vdd)
    lines += ["xdut vinip vinin vinqp vinqn vrefp vrefn trim3 trim2 trim1 trim0",
              "+ c_hold1 c_hold2 c_st0 c_st1 c_st2 c_st3 c_phi_int c_samp_top c_samp_bot",
              "+ c_cmp_clk di dq vdd 0 qbpdsm"]
    lines += common.controller(corner, reset_ns=reset_ns, active_ns=ACTIVE_NS, stop_ns=stop * 1e9)
    lines += initial_state(corner, ramp)
    saved = " ".join([*(save or SAVED), common.int1_probe(corner)])
    # The step limit is 1 ns. The default (0.5 ns) put two points into every
    # quiet nanosecond, a third of the run once the idle clock edges were gone.
    # XSPICE cuts trtol to 1 in any deck with a digital device. The SPICE
    # default of 7 took 17% less CPU than 3 on the extracted int1 at tt over 32
    # clocks, with the same bits and int1's plate within 0.35 mV rms.
    lines += [f".tran 0.5n {stop:.6g} 0 1n", f".save {saved}",
              ".control", f"set xtrtol={xtrtol}", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
              f"wrdata {table} {saved}", ".endc"]
    return lines


def conversion_starts(time, hold, vdd):
    rising = np.nonzero((hold[:-1] < vdd / 2) & (hold[1:] >= vdd / 2))[0]
    return np.array([time[k] + (vdd / 2 - hold[k]) / (hold[k + 1] - hold[k]) * (time[k + 1] - time[k]) for k in rising])


def check_edges(time, trace, starts, vdd):
    """Every controller output must move within 0.5 ns of an instant in ACTIVE_NS, the only analog clock edges."""
    for name in OUTPUTS:
        values = trace[name]
        moves = np.nonzero((values[:-1] < vdd / 2) != (values[1:] < vdd / 2))[0]
        for index in moves:
            if time[index] < starts[0] - 1e-9:
                continue
            offset = ((time[index] - starts[0]) % PERIOD) * 1e9
            if min(abs(offset - instant) for instant in (*ACTIVE_NS, 100)) > 0.5:
                raise common.SimulationError(f"{name} moved {offset:.2f} ns into a conversion, on a digital clock edge")


def start_controller_power(corner):
    """The controller's transistor power run, started beside the modulator deck, which it does not depend on."""
    out = open(corner.folder / "ctrl_power.out", "w")
    return subprocess.Popen([sys.executable, str(common.ROOT / "benches/ctrl_power.py")], stdout=out,
                            stderr=subprocess.STDOUT, text=True, env=os.environ | {"SIGNOFF_DIR": str(corner.folder)})


def controller_power(corner, process):
    """Wait for the controller's power run and return its power (mW); its CPU is that of the finished process."""
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except ChildProcessError:
        raise common.SimulationError("the controller's power run was lost before it was read") from None
    process.returncode = os.waitstatus_to_exitcode(status)
    common.CPU_SECONDS["ctrl_power"] = usage.ru_utime + usage.ru_stime
    text = (corner.folder / "ctrl_power.out").read_text()
    values = [line.split("=")[1] for line in text.split("\n") if line.startswith("ctrl_power_mw =")]
    if process.returncode != 0 or len(values) != 1:
        raise common.SimulationError("the controller's power run failed; see ctrl_power.out and ctrl_power.log")
    return float(values[0])


def model_parameters(corner, code):
    """The model's parameters of this die at the corner and code, run beside the deck."""
    integrators = parameters.capacitors(corner)
    offset = blocks.comparator_offset(corner)
    return parameters.at_corner(corner, code, integrators, {"comparator_offset_v": offset}, label="agreement")


def agreement(npd_db, model):
    """The record's NPD against the mean of the model's records with random start states at this die's parameters."""
    model_npd, spread = modulator.npd_spread(model)
    return {"model_npd_db": model_npd, "model_spread_db": spread,
            "agree_db": abs(npd_db - model_npd)} | parameters.printed(model, "model_")


def simulate(corner, clocks, code):
    """The modulator deck; one that stops on its time step is run again once at xtrtol 3.

    At ff, 1.32 V, 85 C the deck stopped 378 ns in at xtrtol 7 ('timestep too
    small') and 5.68 us in at xtrtol 5. xtrtol 3 is the value of the last
    green CI run.
    """
    try:
        common.run(corner, "modulator", deck(corner, clocks, code, table="modulator.txt"), minutes=240)
    except common.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        common.run(corner, "modulator", deck(corner, clocks, code, table="modulator.txt", xtrtol=3), minutes=240)


def main():
    corner = common.corner()
    clocks = int(os.environ.get("MODULATOR_CLOCKS", spectrum.DISCARD + spectrum.RECORD))
    control_run = start_controller_power(corner)
    try:
        found = trim.trim(corner)
        code = found.code
        with concurrent.futures.ThreadPoolExecutor(1) as pool:
            model_run = pool.submit(model_parameters, corner, code)
            simulate(corner, clocks, code)
            model = model_run.result()
    except BaseException:
        control_run.kill()
        raise
    time, trace = waveform.read_table(corner.folder / "modulator.txt", SAVED)
    starts = conversion_starts(time, trace["v(c_hold1)"], corner.vdd)
    if len(starts) < clocks or abs(starts[0] - FIRST_NS * 1e-9) > 2e-9:
        raise common.SimulationError(f"the controller started {len(starts)} conversions, the first at {starts[:1]} s")
    check_edges(time, trace, starts, corner.vdd)
    bits_i = [round(waveform.value_at(time, trace["v(c_dout_i)"], start + READ_NS * 1e-9) / corner.vdd) for start in starts[:clocks]]
    bits_q = [round(waveform.value_at(time, trace["v(c_dout_q)"], start + READ_NS * 1e-9) / corner.vdd) for start in starts[:clocks]]
    (corner.folder / "bits.txt").write_text("".join(f"{i} {q}\n" for i, q in zip(bits_i, bits_q)))
    figures = found.figures()
    if clocks >= spectrum.DISCARD + spectrum.RECORD:
        record = spectrum.complex_output(bits_i, bits_q)[spectrum.DISCARD:spectrum.DISCARD + spectrum.RECORD]
        figures |= spectrum.short_record_figures(record)
        figures |= agreement(figures["npd_db"], model)
        first, last = starts[spectrum.DISCARD], starts[spectrum.DISCARD] + spectrum.RECORD * PERIOD
    else:
        first, last = starts[1], starts[1] + (clocks - 1) * PERIOD
    supply = waveform.mean_power(time, trace["v(vdd)"], trace["i(vsupply)"], first, last)
    references = sum(waveform.mean_power(time, trace[f"v({name})"], trace[f"i({name})"], first, last) for name in ("vrefp", "vrefn"))
    control = controller_power(corner, control_run)
    figures |= {"analog_power_mw": (supply + references) * 1e3, "ctrl_power_mw": control,
                "power_mw": (supply + references) * 1e3 + control}

    # cost of the run, so that every sign-off report carries it
    simulated = time[-1] / PERIOD
    figures |= {"sim_cpu_min": common.cpu_minutes(),
                "deck_cpu_min": common.CPU_SECONDS["modulator"] / 60,
                "ctrl_cpu_min": common.CPU_SECONDS["ctrl_power"] / 60,
                "cpu_seconds_per_clock": common.CPU_SECONDS["modulator"] / simulated,
                "points_per_clock": len(time) / simulated}
    common.report(figures)


if __name__ == "__main__":
    common.entry(main, "modulator")
