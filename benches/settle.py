# ---------------------------------------------------------------------------
# settle.py    integrator settling, ringing and reset of int1 and int2
# ---------------------------------------------------------------------------
import sys

import common
from measure import waveform

TOLERANCE = 1e-3
PHASE_NS = 40.0
SETTLE_LIMIT_NS = 35.0
STRETCH = 4
FIRST_NS = 32.5
RESET_NS = 20
CONVERSIONS = 3

# int1 drives int2, and int2 its comparators, so each stage has its real
# load. The bits stay at dI = dQ = 0. Plates preset by .ic make the first
# conversion X1 = 0.3 + 0.3j V and X2 = -0.35 - 0.05j V. After it, int1's input
# cancels its DAC charge, so X1 only rotates by j, and int2 reaches
# -0.3 - 0.3j V in conversion 1. Every measured output is 300 mV differential
# per path, reached from its reset level after a real change-over.
INT1_FIRST = {"i": 0.25, "q": 0.25}
INT1_INPUT = {"i": -0.2, "q": -0.2}
INT2_FIRST = {"i": -0.15, "q": -0.25}
MEASURED = {1: (1, 2), 2: (1,)}

OUTPUTS = [f"o{stage}{path}{side}" for stage in (1, 2) for path in "iq" for side in "pn"]


def deck(corner, header, stretch, code, table):
    lines = common.includes(corner, header)
    lines += [".option reltol=1e-4",
              "vsupply  vdd 0 {vdd}",
              "vrefp    refp_source 0 {vdd/2+0.2}", "rrefp    refp_source vrefp 20",
              "vrefn    refn_source 0 {vdd/2-0.2}", "rrefn    refn_source vrefn 20"]
    for index in (3, 2, 1, 0):
        lines.append(f"vtrim{index} trim{index} 0 {{{(code >> index) & 1}*vdd}}")
    lines.append("xtrim trim3 trim2 trim1 trim0 vtgn vtgp vocm vdd 0 trimladder")

    # int1's inputs around vcm through 500 ohm
    for path in "iq":
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"vin1{path}{side} in1{path}{side}_source 0 {{vdd/2+{sign * INT1_INPUT[path]}}}")
            lines.append(f"rin1{path}{side} in1{path}{side}_source in1{path}{side} 500")

    # bits held low on both paths, through kit buffers
    lines += ["vbits_low bits_low 0 0", "vbits_high bits_high 0 {vdd}",
              "xbi  bi  bits_low  vdd 0 sg13g2_buf_2", "xbib bib bits_high vdd 0 sg13g2_buf_2",
              "xbq  bq  bits_low  vdd 0 sg13g2_buf_2", "xbqb bqb bits_high vdd 0 sg13g2_buf_2"]

    # controller signals through the same kit buffers as the top level
    for name, cell in (("hold1", "buf_1"), ("hold2", "buf_1"), ("st0", "buf_2"), ("st1", "buf_2"), ("st2", "buf_2"),
                       ("st3", "buf_2"), ("phi_int", "buf_2"), ("samp1_top", "buf_1"), ("samp1_bot", "buf_1"),
                       ("samp2_top", "buf_1"), ("samp2_bot", "buf_1"), ("cmp_clk", "buf_4")):
        lines.append(f"xb{name} b_{name} c_{name} vdd 0 sg13g2_{cell}")
    common_ports = "b_st0 b_st1 b_st2 b_st3 b_phi_int"
    lines += [
        f"xint1 in1ip in1in in1qp in1qn o1ip o1in o1qp o1qn bi bib bq bqb b_hold1 {common_ports} b_samp1_top b_samp1_bot",
        "+ vrefp vrefn vtgn vtgp vocm vdd 0 cint1",
        f"xint2 o1ip o1in o1qp o1qn o2ip o2in o2qp o2qn bi bib bq bqb b_hold2 {common_ports} b_samp2_top b_samp2_bot",
        "+ vrefp vrefn vtgn vtgp vocm vdd 0 cint2",
        "xci o2ip o2in b_cmp_clk li lib vdd 0 strongarm", "xcq o2qp o2qn b_cmp_clk lq lqb vdd 0 strongarm"]

    # controller, every period stretched for the companion run
    lines += common.controller(corner, di="bits_low", dq="bits_low", reset_ns=RESET_NS * stretch, stretch=stretch)

    # preset state of the first conversion
    vocm = common.VOCM * corner.vdd
    lines += common.empty_pairs("xint1", vocm) + common.empty_pairs("xint2", vocm)
    presets = []
    for path in "iq":
        for side, sign in (("p", 1), ("n", -1)):
            presets += [f"v(xint1.xnet.b{path}{side})={corner.vdd / 2 + sign * INT1_FIRST[path]:.6g}",
                        f"v(xint2.xnet.b{path}{side})={vocm + sign * INT2_FIRST[path]:.6g}"]
            for stage in (1, 2):
                presets += [f"v(xint{stage}.xnet.t{path}{side})={vocm:.6g}", f"v(xint{stage}.xdac.t{path}{side})={vocm:.6g}",
                            f"v(xint{stage}.xdac.b{path}{side})={corner.vdd / 2:.6g}"]
    lines.append(".ic " + " ".join(presets))

    stop = (FIRST_NS + CONVERSIONS * 100 + 5) * stretch * 1e-9
    saved = " ".join(f"v({node})" for node in ["c_hold1", *OUTPUTS])
    lines += [f".tran 0.1n {stop:.6g} 0 {0.2 * stretch}n", f".save {saved}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
              f"wrdata {table} {saved}", ".endc"]
    return lines


_RUNS = {}


def simulate(corner, temp, stretch, code):
    """One run of the chain, kept so that a later request for the same run reads it again."""
    key = (temp, stretch, code)
    if key not in _RUNS:
        name = f"settle_{temp:g}C" + ("_stretched" if stretch > 1 else "")
        header = corner.header_at(temp)
        common.run(corner, name, deck(corner, header, stretch, code, f"{name}.txt"), minutes=15)
        _RUNS[key] = waveform.read_table(corner.folder / f"{name}.txt", ["v(c_hold1)", *[f"v({node})" for node in OUTPUTS]])
    return _RUNS[key]


def starts(time, columns, vdd, scale):
    hold = columns["v(c_hold1)"]
    found = [time[k] for k in range(1, len(time)) if hold[k - 1] < vdd / 2 <= hold[k]]
    expected = FIRST_NS * scale * 1e-9
    if len(found) < CONVERSIONS or abs(found[0] - expected) > 2e-9 * scale:
        raise waveform.WaveformError(f"the controller started {len(found)} conversions, the first at {found[:1]} s")
    return found


def differential(columns, stage, path):
    return columns[f"v(o{stage}{path}p)"] - columns[f"v(o{stage}{path}n)"]


def measured_traces(columns):
    for stage in (1, 2):
        for path in "iq":
            yield stage, path, differential(columns, stage, path)


def late_movement(corner, temp, code):
    """The largest peak-to-peak movement of any path in 35 to 40 ns of a measured conversion.

    A trace that moves by more than twice the tolerance there lies within 1 mV of
    no single value, so it has not settled by 35 ns whatever its final value.
    """
    time, columns = simulate(corner, temp, 1, code)
    begins = starts(time, columns, corner.vdd, 1)
    return max(waveform.peak_to_peak(time, trace, begins[conversion] + 35e-9, begins[conversion] + 40e-9)
               for stage, path, trace in measured_traces(columns) for conversion in MEASURED[stage])


def figures_at(corner, temp, code):
    """Worst settling, ringing, reset movement and change-over excursion of int1 and int2 at one temperature."""
    time, columns = simulate(corner, temp, 1, code)
    slow_time, slow = simulate(corner, temp, STRETCH, code)
    begins, slow_begins = starts(time, columns, corner.vdd, 1), starts(slow_time, slow, corner.vdd, STRETCH)
    settle, ring, reset, excursion = {}, {}, {}, {}
    for stage, path, trace in measured_traces(columns):
        slow_trace = differential(slow, stage, path)
        for conversion in MEASURED[stage]:
            start = begins[conversion]
            final = waveform.value_at(slow_time, slow_trace, slow_begins[conversion] + (PHASE_NS * STRETCH - 1) * 1e-9)
            key = f"int{stage}{path}{conversion}"
            settle[key] = waveform.settling_time(time, trace, start, PHASE_NS * 1e-9, final, TOLERANCE) * 1e9
            ring[key] = waveform.peak_deviation(time, trace, start + 35e-9, start + 40e-9, final) * 1e3
        opens = 65e-9 if stage == 1 else 50e-9
        for side in "pn":
            single = columns[f"v(o{stage}{path}{side})"]
            for conversion in MEASURED[stage]:
                start = begins[conversion]
                key = f"int{stage}{path}{side}{conversion}"
                reset[key] = waveform.peak_to_peak(time, single, start + 95e-9, start + 100e-9) * 1e3
                edge = start + opens
                before = waveform.value_at(time, single, edge - 0.5e-9)
                after = waveform.value_at(time, single, edge + 30e-9)
                excursion[key] = waveform.excursion(time, single, edge, edge + 5e-9, before, after) * 1e3
    return {name: waveform.worst(table) for name, table in
            (("settle_ns", settle), ("ring_mv", ring), ("reset_ring_mv", reset), ("changeover_mv", excursion))}


def sample_settling(corner, temp, code):
    """Settling of one mismatch sample at one temperature, and its late movement in mV.

    Where the late movement alone shows that the sample misses, the companion
    run is skipped and the settling reads the phase length.
    """
    moving = late_movement(corner, temp, code)
    if moving > 2 * TOLERANCE:
        return PHASE_NS, moving * 1e3
    return figures_at(corner, temp, code)["settle_ns"][0], moving * 1e3


def main():
    corner = common.corner()
    code = common.FIXED_CODE
    if corner.seed:
        # A sample counts once: it must settle at both ends of the range, so a
        # failure at -20 C decides it without the run at 85 C.
        cold, cold_moving = sample_settling(corner, -20.0, code)
        figures = {"settle_cold_ns": cold, "late_move_cold_mv": cold_moving}
        passed = cold <= SETTLE_LIMIT_NS
        if passed:
            hot, hot_moving = sample_settling(corner, 85.0, code)
            figures |= {"settle_hot_ns": hot, "late_move_hot_mv": hot_moving}
            passed = hot <= SETTLE_LIMIT_NS
        figures["yield_pass"] = float(passed)
        common.report(figures | {"code": code})
        return
    own = figures_at(corner, corner.temp, code)
    for name, (value, where) in own.items():
        print(f"# {name} worst at {where}", file=sys.stderr)
    common.report({name: value for name, (value, _) in own.items()} | {"code": code})


if __name__ == "__main__":
    common.entry(main, "settle")
