# ---------------------------------------------------------------------------
# cint1_settle.py    settling of the drawn int1 with its trim ladder
# ---------------------------------------------------------------------------
import common
import macro
import phases
import steps
from measure import waveform

# trimmed code at each locked corner, as the trim of the models
# configuration chose it for the nominal die
CODES = {"tt": 14, "ss_cold": 15, "ss_hot": 15, "ff_hot": 15}

TOLERANCE = 1e-3
PHASE_NS  = phases.PULSES["phi_int"][1]
STRETCH   = 4

# A 300 mV step on both paths from empty pairs: conversion 0 integrates the
# preset input plates against bits of -1.
STEP  = complex(0.3, 0.3)
BITS  = complex(-1, -1)
INPUT = STEP / steps.COEFFICIENTS.a1 + steps.FULL_SCALE * BITS

OUTPUTS = [f"o1{path}{side}" for path in "iq" for side in "pn"]


def next_stage():
    """int2's sampling capacitors and input switches on each output, drawn from kit devices.

    int2's own drivers buffer samp_top and samp_bot again. Its PMOS input
    gates are tied off, and each sampling capacitor is two 50 fF units.
    """
    lines = ["* next stage: int2's sampling plates",
             "xbsbot2  sbot2 b_samp_bot vdd 0 sg13g2_buf_4",
             "xbstop2  stop2 b_samp_top vdd 0 sg13g2_buf_2"]
    for output in OUTPUTS:
        key = output[2:]
        lines += [f"xn2b{key} b2{key} sbot2 {output} 0   sg13_lv_nmos w=0.3u  l=0.13u",
                  f"xp2b{key} b2{key} vdd   {output} vdd sg13_lv_pmos w=0.15u l=0.13u",
                  f"xc2{key}  t2{key} b2{key} cap_cmim w=5.72u l=11.44u",
                  f"xn2t{key} t2{key} stop2 vocm 0 sg13_lv_nmos w=1u l=0.13u"]
    return lines


def presets(corner):
    """Empty pairs, the input plates holding INPUT, the DAC plates equalised and int2's plates at vocm."""
    vdd = corner.vdd
    vocm = common.VOCM * vdd
    node = lambda path: common.inner(corner, "xint1", path)
    nodes = {node(f"xnet.{pair}{side}{plate}"): vocm for pair in "ab" for side in "pn" for plate in "go"}
    for path, value in (("i", INPUT.real), ("q", INPUT.imag)):
        for side, sign in (("p", 1), ("n", -1)):
            nodes[node(f"xnet.t{path}{side}")] = vocm
            nodes[node(f"xdac.t{path}{side}")] = vocm
            nodes[node(f"xdac.b{path}{side}")] = vdd / 2
            nodes[node(f"xnet.b{path}{side}")] = vdd / 2 + sign * value / 2
            nodes[f"t2{path}{side}"] = vocm
            nodes[f"b2{path}{side}"] = vocm
    names = list(nodes)
    return [".ic " + " ".join(f"v({name})={nodes[name]:.6g}" for name in names[start:start + 6])
            for start in range(0, len(names), 6)]


def deck(corner, code):
    stop = (phases.LEAD_NS + PHASE_NS * STRETCH + 0.5) * 1e-9
    saved = [f"v({output})" for output in OUTPUTS] + ["v(vocm)", common.int1_probe(corner, "xint1")]
    high = {"i": BITS.real > 0, "q": BITS.imag > 0}
    lines = common.includes(corner, levels=False) + [".option reltol=1e-4 klu"]
    lines += macro.supplies(code) + macro.inputs()
    lines += ["* drawn trim ladder; its vocm line carries int1's reset charge alone, where",
              "* the macro's also carries int2's",
              "xtrim    trim3 trim2 trim1 trim0 vtgn vtgp vocm vdd 0 trimladder",
              "* bits from the latches through kit buffers"]
    for path in "iq":
        lines += [f"vs{path}   s{path}  0 {{{int(high[path])}*vdd}}", f"vs{path}b  s{path}b 0 {{{int(not high[path])}*vdd}}",
                  f"xb{path}   b{path}  s{path}  vdd 0 sg13g2_buf_2", f"xb{path}b  b{path}b s{path}b vdd 0 sg13g2_buf_2"]
    lines += phases.source_lines(phases.transitions(1, hold_from=0)) + phases.buffer_lines()
    lines += ["xint1    vinip vinin vinqp vinqn o1ip o1in o1qp o1qn bi bib bq bqb",
              "+        b_hold1 b_st0 b_st1 b_st2 b_st3 b_phi_int b_samp_top b_samp_bot",
              "+        vrefp vrefn vtgn vtgp vocm vdd 0 cint1"]
    lines += next_stage() + presets(corner)
    lines += [f".tran 0.2n {stop:.6g} 0 0.2n", f".save {' '.join(saved)}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
              f"wrdata cint1_settle.txt {' '.join(saved)}", ".endc"]
    return lines, saved


def main():
    corner = common.corner()
    code = CODES.get(corner.name)
    if code is None:
        raise common.SimulationError(f"no code is named for the corner {corner.name}")
    lines, saved = deck(corner, code)
    common.run(corner, "cint1_settle", lines, minutes=20)
    time, columns = waveform.read_table(corner.folder / "cint1_settle.txt", saved)
    start = phases.LEAD_NS * 1e-9
    figures = {"code": code}
    for path, planned in (("i", STEP.real), ("q", STEP.imag)):
        trace = columns[f"v(o1{path}p)"] - columns[f"v(o1{path}n)"]
        final = waveform.value_at(time, trace, start + (PHASE_NS * STRETCH - 1) * 1e-9)
        if abs(final - planned) > 0.1:
            raise waveform.WaveformError(f"int1 {path} ended at {final:.4g} V against a planned {planned:.4g} V")
        figures[f"settle_{path}_ns"] = waveform.settling_time(time, trace, start, PHASE_NS * 1e-9, final,
                                                              TOLERANCE) * 1e9
        figures[f"final_{path}_mv"] = final * 1e3
    figures["settle_ns"] = max(figures["settle_i_ns"], figures["settle_q_ns"])
    common.report(figures)


if __name__ == "__main__":
    common.entry(main, "cint1_settle")
