# ---------------------------------------------------------------------------
# macro.py    top-level deck pieces for the bench-phased benches
# ---------------------------------------------------------------------------
import common
import phases

OUTPUTS = [f"o{stage}{path}{side}" for stage in (1, 2) for path in "iq" for side in "pn"]
LATCHES = {"i": ("li", "lib"), "q": ("lq", "lqb")}


def output(stage, path, side):
    return f"v(xdut.o{stage}{path}{side})"


def differential(columns, stage, path):
    """One path's differential output from a table of saved vectors."""
    return columns[output(stage, path, "p")] - columns[output(stage, path, "n")]


def ramped(level, ramp_s):
    """A DC level, or a ramp from 0 that reaches it after ramp_s."""
    return f"{{{level}}}" if not ramp_s else f"pwl(0 0 {ramp_s:.6g} {{{level}}})"


def supplies(code, ramp_s=0.0):
    """Supply, references and trim pins, each through its source resistance."""
    lines = ["* supply and references",
             f"vsupply  supply      0 {ramped('vdd', ramp_s)}", "rsupply  supply      vdd   1",
             f"vrefp    refp_source 0 {ramped('vdd/2+0.2', ramp_s)}", "rrefp    refp_source vrefp 20",
             f"vrefn    refn_source 0 {ramped('vdd/2-0.2', ramp_s)}", "rrefn    refn_source vrefn 20",
             "* trim pins through 1 kohm"]
    for index in (3, 2, 1, 0):
        lines.append(f"vtrim{index}   trim{index}_source 0 {ramped(f'{(code >> index) & 1}*vdd', ramp_s)}")
        lines.append(f"rtrim{index}   trim{index}_source trim{index} 1k")
    return lines


def inputs(differential=0j, ramp_s=0.0):
    """int1's inputs around vdd/2 through 500 ohm, differential in volts per path."""
    lines = ["* inputs through 500 ohm"]
    for path, value in (("i", differential.real), ("q", differential.imag)):
        for side, sign in (("p", 1), ("n", -1)):
            name = f"vin{path}{side}"
            lines.append(f"v{name}  {name}_source 0 {ramped(f'vdd/2{sign * value / 2:+.6g}', ramp_s)}")
            lines.append(f"r{name}  {name}_source {name} 500")
    return lines


def top():
    return ["xdut vinip vinin vinqp vinqn vrefp vrefn trim3 trim2 trim1 trim0",
            "+ hold1 hold2 st0 st1 st2 st3 phi_int samp_top samp_bot cmp_clk di dq vdd 0 qbpdsm"]


def presets(corner, int1_preset=0j, int2_preset=0j, bits=complex(-1, -1)):
    """.ic lines for the first conversion: empty pairs, charged input plates, equalised DACs and set latches.

    The operating point of these decks can fail, and a failed one leaves the
    comparator latches at their balance point, so every latch and plate that
    holds state is set here.
    """
    vdd = corner.vdd
    vocm = common.VOCM * vdd
    nodes = {}
    for stage in (1, 2):
        node = lambda path: common.inner(corner, f"xdut.xint{stage}", path)
        for pair in "ab":
            for side in "pn":
                for plate in "go":
                    nodes[node(f"xnet.{pair}{side}{plate}")] = vocm
        for path in "iq":
            for side in "pn":
                nodes[node(f"xnet.t{path}{side}")] = vocm
                nodes[node(f"xdac.t{path}{side}")] = vocm
                nodes[node(f"xdac.b{path}{side}")] = vdd / 2
    for stage, preset, level in ((1, int1_preset, vdd / 2), (2, int2_preset, vocm)):
        for path, value in (("i", preset.real), ("q", preset.imag)):
            nodes[common.inner(corner, f"xdut.xint{stage}", f"xnet.b{path}p")] = level + value / 2
            nodes[common.inner(corner, f"xdut.xint{stage}", f"xnet.b{path}n")] = level - value / 2
    for path, value in (("i", bits.real), ("q", bits.imag)):
        high, low = LATCHES[path]
        nodes[f"xdut.{high}"] = vdd if value > 0 else 0.0
        nodes[f"xdut.{low}"] = 0.0 if value > 0 else vdd
    names = list(nodes)
    return [".ic " + " ".join(f"v({name})={nodes[name]:.6g}" for name in names[start:start + 6])
            for start in range(0, len(names), 6)]


def transient(stop_s, max_step_s, saved, table):
    """The run and its table of saved vectors."""
    return [f".tran {max_step_s:.3g} {stop_s:.6g} 0 {max_step_s:.3g}", f".save {' '.join(saved)}",
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
            f"wrdata {table} {' '.join(saved)}", ".endc"]


def deck(corner, header, code, changes, stop_s, saved, table, int1_input=0j, int1_preset=0j, int2_preset=0j,
         bits=complex(-1, -1), ramp_s=0.0, reltol=1e-4, max_step_s=0.2e-9, marks=None):
    """The macro with bench phases, ready for common.run; a supply ramp starts every node at 0, so nothing is preset."""
    lines = common.includes(corner, header)
    lines += [f".option reltol={reltol:g} klu"]
    lines += supplies(code, ramp_s) + inputs(int1_input, ramp_s) + top()
    lines += phases.source_lines(changes, rise_ns=ramp_s * 1e9, marks=marks)
    if not ramp_s:
        lines += presets(corner, int1_preset, int2_preset, bits)
    lines += transient(stop_s, max_step_s, [*saved, common.int1_probe(corner)], table)
    return lines
