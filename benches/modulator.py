# ---------------------------------------------------------------------------
# modulator.py    whole transistor-level modulator over 288 clocks
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np

import common
from measure import spectrum, waveform

PERIOD = 100e-9
RESET_NS = 20
# the controller starts its first conversion on the third rising clock edge after reset
FIRST_NS = 32.5
SAMPLE_NS = 55.0
READ_NS = 90.0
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


def deck(corner, clocks, code, ramp=0.0, reset_ns=RESET_NS, save=None, table="waves.txt"):
    """The modulator with its controller; with a ramp, the supply, references and quiet inputs rise from 0."""
    stop = (reset_ns + FIRST_NS - RESET_NS + (clocks + 1) * 100) * 1e-9
    lines = common.includes(corner)
    lines += [".option reltol=1e-3",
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
    lines += common.controller(corner, reset_ns=reset_ns)
    lines += common.empty_pairs("xdut.xint1", common.VOCM * corner.vdd) + common.empty_pairs("xdut.xint2", common.VOCM * corner.vdd)
    saved = " ".join(save or ["v(c_hold1)", "v(c_dout_i)", "v(c_dout_q)", "v(vdd)", "v(vrefp)", "v(vrefn)",
                              "i(vsupply)", "i(vrefp)", "i(vrefn)"])
    lines += [f".tran 0.5n {stop:.6g}", f".save {saved}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
              f"wrdata {table} {saved}", ".endc"]
    return lines


def conversion_starts(time, hold, vdd):
    rising = np.nonzero((hold[:-1] < vdd / 2) & (hold[1:] >= vdd / 2))[0]
    return np.array([time[k] + (vdd / 2 - hold[k]) / (hold[k + 1] - hold[k]) * (time[k + 1] - time[k]) for k in rising])


def controller_power(corner):
    done = subprocess.run([sys.executable, str(common.ROOT / "benches/ctrl_power.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(corner.folder)}, timeout=1800)
    (corner.folder / "ctrl_power.log").write_text(done.stdout + done.stderr)
    values = [line.split("=")[1] for line in done.stdout.split("\n") if line.startswith("ctrl_power_mw =")]
    if done.returncode != 0 or len(values) != 1:
        raise common.SimulationError("the controller's power run failed; see ctrl_power.log")
    return float(values[0])


def main():
    corner = common.corner()
    clocks = int(os.environ.get("MODULATOR_CLOCKS", spectrum.DISCARD + spectrum.RECORD))
    code = common.FIXED_CODE
    common.run(corner, "modulator", deck(corner, clocks, code, table="modulator.txt"), minutes=95)
    names = ["v(c_hold1)", "v(c_dout_i)", "v(c_dout_q)", "v(vdd)", "v(vrefp)", "v(vrefn)", "i(vsupply)", "i(vrefp)", "i(vrefn)"]
    time, trace = waveform.read_table(corner.folder / "modulator.txt", names)
    starts = conversion_starts(time, trace["v(c_hold1)"], corner.vdd)
    if len(starts) < clocks or abs(starts[0] - FIRST_NS * 1e-9) > 2e-9:
        raise common.SimulationError(f"the controller started {len(starts)} conversions, the first at {starts[:1]} s")
    bits_i = [round(waveform.value_at(time, trace["v(c_dout_i)"], start + READ_NS * 1e-9) / corner.vdd) for start in starts[:clocks]]
    bits_q = [round(waveform.value_at(time, trace["v(c_dout_q)"], start + READ_NS * 1e-9) / corner.vdd) for start in starts[:clocks]]
    (corner.folder / "bits.txt").write_text("".join(f"{i} {q}\n" for i, q in zip(bits_i, bits_q)))
    figures = {"code": code}
    if clocks >= spectrum.DISCARD + spectrum.RECORD:
        record = spectrum.complex_output(bits_i, bits_q)[spectrum.DISCARD:spectrum.DISCARD + spectrum.RECORD]
        figures |= spectrum.short_record_figures(record)
        first, last = starts[spectrum.DISCARD], starts[spectrum.DISCARD] + spectrum.RECORD * PERIOD
    else:
        first, last = starts[1], starts[1] + (clocks - 1) * PERIOD
    supply = waveform.mean_power(time, trace["v(vdd)"], trace["i(vsupply)"], first, last)
    references = sum(waveform.mean_power(time, trace[f"v({name})"], trace[f"i({name})"], first, last) for name in ("vrefp", "vrefn"))
    control = controller_power(corner)
    figures |= {"analog_power_mw": (supply + references) * 1e3, "ctrl_power_mw": control,
                "power_mw": (supply + references) * 1e3 + control}
    common.report(figures)


if __name__ == "__main__":
    common.entry(main, "modulator")
