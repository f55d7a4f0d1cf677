# ---------------------------------------------------------------------------
# blocks.py    capacitors, noise and comparator offset for the model
# ---------------------------------------------------------------------------
import dataclasses
import math
import re

import common
import macro
import phases

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
STAGES    = (1, 2)
SIDES     = ["ip", "in", "qp", "qn"]

# one frequency serves every capacitor, switch time constants being below 1 ns
AC_HZ = 1e6

# Sampled noise is the spectrum integrated from NOISE_FROM_HZ, about fs/10.
# Slower noise is nearly the same in reset and in the next integration, so
# the auto-zero takes it out again.
NOISE_FROM_HZ = 1e6
NOISE_TO_HZ   = 1e11
NOISE_POINTS  = 10

# the complex band is fs/64 wide
OVERSAMPLING = 64

# DC ties of the noise decks: shorts at DC, open at every frequency swept
TIE_HENRY = 1e6

# An rppd unit or a fully-on switch on 100 fF must show kT/C within this
# ratio, or no .noise figure is trusted at the corner.
CHECK_RANGE = (0.9, 1.2)

NET_PORTS = ("vip vin vqp vqn gip gin gqp gqn oip oin oqp oqn phi phib stop sbot sbotb "
             "ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 vocm vdd vss").split()
DAC_PORTS = "gip gin gqp gqn di dib dq dqb phi phib stop sbot sbotb vrefp vrefn vocm vdd vss".split()
NET_INPUTS  = NET_PORTS[0:4]
NET_GATES   = NET_PORTS[4:8]
NET_OUTPUTS = NET_PORTS[8:12]
NET_LOGIC = "phi phib stop sbot sbotb ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3".split()
DAC_LOGIC = "di dib dq dqb phi phib stop sbot sbotb".split()

# The comparator is strobed as in the modulator, once a conversion. Strobed
# every 10 ns, its nodes did not reset fully at ss and -20 C, and each
# decision moved the next trip point by about 0.75 mV.
STROBE_NS    = phases.PERIOD_NS
FIRST_NS     = phases.PULSES["cmp_clk"][0]
HIGH_NS      = phases.PULSES["cmp_clk"][1] - phases.PULSES["cmp_clk"][0]
SOURCE_OHMS  = 1000
SOURCE_FARAD = 100e-15

PRINTED = re.compile(r"(?im)^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


# ---------------------------------------------------------------------------
# Log parsing and arithmetic
# ---------------------------------------------------------------------------
def printed(log, names):
    """The values that ngspice printed as 'name = value'; a missing, garbled or non-finite one raises."""
    found = {match[1].lower(): match[2] for match in PRINTED.finditer(log)}
    values = {}
    for name in names:
        text = found.get(name.lower())
        if text is None:
            raise common.SimulationError(f"ngspice printed no {name}")
        try:
            value = float(text)
        except ValueError:
            raise common.SimulationError(f"ngspice printed {name} as {text}") from None
        if not math.isfinite(value):
            raise common.SimulationError(f"ngspice printed {name} as {text}")
        values[name] = value
    return values


def thermal(temp_c):
    """kT in joules at a temperature in C."""
    return BOLTZMANN * (temp_c + KELVIN)


def mean(*values):
    return sum(values) / len(values)


def sampled_v2(temp_c, positive, negative, reference):
    """kT/C of a capacitor pair as a differential input variance, on a sampling pair of mean capacitance reference.

    Each side keeps a charge of variance kT C, and a differential input v
    puts reference * v between the two sides.
    """
    if min(positive, negative, reference) <= 0:
        raise ValueError("every capacitance must be positive")
    return thermal(temp_c) * (positive + negative) / reference ** 2


def offset_gain(sampling, dac, parasitic):
    """Input-referred gain of an offset on the virtual ground, whose every capacitor it charges."""
    return (sampling + dac + parasitic) / sampling


def in_band(per_path_v2, oversampling=OVERSAMPLING):
    """In-band power of a white per-sample variance on each of the two paths, over the complex band."""
    return 2 * per_path_v2 / oversampling


# ---------------------------------------------------------------------------
# Integrator parts as the level files instantiate them
# ---------------------------------------------------------------------------
def instance(text, name):
    """Nodes, subcircuit and parameters of one instance line of a SPICE text, continuation lines joined."""
    for line in re.sub(r"\n\+", " ", text).splitlines():
        tokens = line.split("$")[0].split()
        if tokens and tokens[0].lower() == name:
            words = [token for token in tokens[1:] if "=" not in token]
            return [word.lower() for word in words[:-1]], words[-1].lower(), [token for token in tokens if "=" in token]
    raise common.SimulationError(f"no instance {name}")


def integrator_part(stage, name, subckt, ports):
    """Port-to-node map and parameters of xnet or xdac in cint<stage>.spice, checked against the ports."""
    nodes, found, parameters = instance((common.ROOT / f"circuits/cint{stage}.spice").read_text(), name)
    if found != subckt or len(nodes) != len(ports):
        raise common.SimulationError(f"{name} of cint{stage} is not a {subckt} of {len(ports)} ports")
    return dict(zip(ports, nodes)), " ".join(parameters)


def place(label, subckt, ports, wiring, level_nodes, parameters=""):
    """An instance line; a port that the level file ties to a rail stays tied there, the rest follow wiring."""
    rails = {"vdd": "vdd", "vss": "0"}
    nodes = [rails[level_nodes[port]] if level_nodes.get(port) in rails else wiring[port] for port in ports]
    return f"{label} {' '.join(nodes)} {subckt} {parameters}".rstrip()


def logic(ports, high):
    """Gate levels: the ports named in high on vdd, the others at ground."""
    return {port: "vdd" if port in high else "0" for port in ports}


# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------
# Each capacitor is read as the current into a sensing source over the
# voltage across its own plates, imaginary part, at AC_HZ. A measurement is
# (name, sensing source, plate on the driven side, plate on the sensing side),
# or for a whole node (name, driving source, node, None).
def sampling_group(stage, level, parts):
    """Sampling capacitors while sampling, one input driven per instance and its top plate sensed on vocm."""
    net_nodes, net_parameters = parts
    lines, measured = [f"* int{stage}: sampling capacitors"], []
    for side in SIDES:
        label = f"s{stage}{side}"
        wiring = {port: level for port in NET_INPUTS} | {port: "vocm" for port in NET_GATES + NET_OUTPUTS}
        wiring |= logic(NET_LOGIC, ("phib", "stop", "sbot"))
        wiring |= {f"v{side}": f"drive_{label}", "vocm": f"sense_{label}", "vdd": "vdd", "vss": "0"}
        lines += [f"vdrive_{label} drive_{label} 0 dc {{level_{level}}} ac 1",
                  f"vsense_{label} sense_{label} 0 dc {{level_vocm}}"]
        lines.append(place(f"x{label}", "cint_net", NET_PORTS, wiring, net_nodes, net_parameters))
        measured.append((f"int{stage}_sampling_{side}", f"vsense_{label}", f"x{label}.b{side}", f"x{label}.t{side}"))
    return lines, measured


def pair_group(stage, level, parts):
    """Pairs A (on I) and B (on Q) in swap state 0, amplifier outputs driven and inputs sensed."""
    net_nodes, net_parameters = parts
    label = f"p{stage}"
    lines, measured = [f"* int{stage}: integrating pairs"], []
    wiring = {port: level for port in NET_INPUTS} | logic(NET_LOGIC, ("phib", "stop", "sbot", "ca0", "cb1"))
    wiring |= {"vocm": "vocm", "vdd": "vdd", "vss": "0"}
    for side in SIDES:
        wiring |= {f"o{side}": f"drive_{label}{side}", f"g{side}": f"sense_{label}{side}"}
        lines += [f"vdrive_{label}{side} drive_{label}{side} 0 dc {{level_vocm}} ac 1",
                  f"vsense_{label}{side} sense_{label}{side} 0 dc {{level_vocm}}"]
    lines.append(place(f"x{label}", "cint_net", NET_PORTS, wiring, net_nodes, net_parameters))
    for pair, path in (("a", "i"), ("b", "q")):
        for polarity in "pn":
            measured.append((f"int{stage}_pair_{pair}{polarity}", f"vsense_{label}{path}{polarity}",
                             f"x{label}.{pair}{polarity}o", f"x{label}.{pair}{polarity}g"))
    return lines, measured


def dac_group(stage, parts):
    """DAC capacitors while integrating with both bits high, references driven and top plates sensed."""
    dac_nodes, dac_parameters = parts
    label = f"d{stage}"
    wiring = logic(DAC_LOGIC, ("di", "dq", "phi", "sbotb"))
    wiring |= {"vrefp": f"drive_{label}p", "vrefn": f"drive_{label}n", "vocm": "vocm", "vdd": "vdd", "vss": "0"}
    wiring |= {f"g{side}": f"sense_{label}{side}" for side in SIDES}
    lines = [f"* int{stage}: DAC capacitors",
             f"vdrive_{label}p drive_{label}p 0 dc {{level_refp}} ac 1",
             f"vdrive_{label}n drive_{label}n 0 dc {{level_refn}} ac 1"]
    lines += [f"vsense_{label}{side} sense_{label}{side} 0 dc {{level_vocm}}" for side in SIDES]
    lines.append(place(f"x{label}", "refdac", DAC_PORTS, wiring, dac_nodes, dac_parameters))
    return lines, [(f"int{stage}_dac_{side}", f"vsense_{label}{side}", f"x{label}.b{side}", f"x{label}.t{side}")
                   for side in SIDES]


def ground_group(stage, level, net_parts, dac_parts):
    """The I virtual ground while integrating, network and DAC together, driven against its twin.

    Driven in antiphase, the shorted bottom plates of the sampling pair stay
    still, so every capacitor on the node is seen whole. Less the sampling,
    DAC and pair A capacitors, what is left is the node's parasitic. The
    bottom plates float while integrating, so they are tied to the level they
    sampled through inductors, which are open at AC_HZ.
    """
    label = f"g{stage}"
    wiring = {port: level for port in NET_INPUTS} | {port: "vocm" for port in ["gqp", "gqn"] + NET_OUTPUTS}
    wiring |= logic(NET_LOGIC, ("phi", "sbotb", "ca0", "cb1")) | logic(DAC_LOGIC, ("di", "dq", "phi", "sbotb"))
    wiring |= {"gip": f"drive_{label}p", "gin": f"drive_{label}n", "vrefp": "refp", "vrefn": "refn",
               "vocm": "vocm", "vdd": "vdd", "vss": "0"}
    lines = [f"* int{stage}: I virtual ground",
             f"vdrive_{label}p drive_{label}p 0 dc {{level_vocm}} ac 1",
             f"vdrive_{label}n drive_{label}n 0 dc {{level_vocm}} ac -1",
             place(f"x{label}n", "cint_net", NET_PORTS, wiring, *net_parts),
             place(f"x{label}d", "refdac", DAC_PORTS, wiring, *dac_parts)]
    lines += [f"lbottom_{label}{side} {level} x{label}n.b{side} {TIE_HENRY:g}" for side in SIDES]
    return lines, [(f"int{stage}_ground_i", f"vdrive_{label}p", f"drive_{label}p", None)]


# int1 is measured as a whole cint1 from the netlist that the benches simulate,
# its extraction or its schematic, with sources tied to its inner plates. With
# hold low every switch of the network and the DAC is open, so a plate driven
# against a plate held sees exactly the capacitance between the two nets.
CINT1_PORTS = ("vip vin vqp vqn oip oin oqp oqn di dib dq dqb hold st0 st1 st2 st3 phi_int samp_top samp_bot "
               "vrefp vrefn vtgn vtgp vocm vdd vss").split()


def whole_int1(corner, label, high, tied):
    """A cint1 with the named logic ports high and the rest low; tied maps ports to nodes of the deck."""
    logic_ports = CINT1_PORTS[8:20]
    wiring = {port: "vdd" if port in high else "0" for port in logic_ports}
    wiring |= {port: "mid" for port in CINT1_PORTS[0:4]} | {port: "vocm" for port in CINT1_PORTS[4:8]}
    wiring |= {"vrefp": "refp", "vrefn": "refn", "vtgn": "tgn", "vtgp": "tgp", "vocm": "vocm", "vdd": "vdd",
               "vss": "0"} | tied
    return f"{label} {' '.join(wiring[port] for port in CINT1_PORTS)} cint1"


def int1_plates(corner):
    """int1's sampling, pair and DAC capacitors, each between a driven plate and a sensed one.

    Every plate of each copy is held by a source, so no node floats, and the
    sensed current is that of the two plates' own capacitance alone.
    """
    lines, measured = ["* int1: every capacitor on a whole cint1, switches open, every plate held"], []
    plates = [("sampling", side, "xnet", f"t{side}", f"b{side}", "mid") for side in SIDES]
    plates += [("pair", f"{pair}{polarity}", "xnet", f"{pair}{polarity}g", f"{pair}{polarity}o", "vocm")
               for pair in "ab" for polarity in "pn"]
    plates += [("dac", side, "xdac", f"t{side}", f"b{side}", "mid") for side in SIDES]
    held = {(block, top): "vocm" for _, _, block, top, _, _ in plates}
    held |= {(block, bottom): level for _, _, block, _, bottom, level in plates}
    for kind, name, block, top, bottom, level in plates:
        label = f"c1{kind[0]}{name}"
        instance = f"x{label}"
        lines.append(whole_int1(corner, instance, (), {}))
        for (plate_block, plate), plate_level in held.items():
            node = common.inner(corner, instance, f"{plate_block}.{plate}", cint1=True)
            if (plate_block, plate) == (block, bottom):
                lines.append(f"vdrive_{label} {node} 0 dc {{level_{plate_level}}} ac 1")
            elif (plate_block, plate) == (block, top):
                lines.append(f"vsense_{label} {node} 0 dc {{level_{plate_level}}}")
            else:
                lines.append(f"vhold_{label}_{plate_block[1:]}_{plate} {node} 0 dc {{level_{plate_level}}}")
        measured.append((f"int1_{kind}_{name}", f"vsense_{label}", common.inner(corner, instance, f"{block}.{bottom}", cint1=True),
                         common.inner(corner, instance, f"{block}.{top}", cint1=True)))
    return lines, measured


def int1_ground(corner):
    """int1's I virtual ground while integrating in swap state 0, driven against its twin.

    The ring amplifiers' first gates follow their virtual grounds, so no
    current flows through the input capacitors, which the model takes apart.
    """
    label = "g1"
    instance = f"x{label}"
    node = lambda path: common.inner(corner, instance, path, cint1=True)
    lines = ["* int1: I virtual ground",
             whole_int1(corner, instance, ("di", "dq", "hold", "st0", "phi_int"), {"dib": "0", "dqb": "0"})]
    for side, sign in (("p", 1), ("n", -1)):
        lines += [f"vdrive_{label}{side} {node(f'gi{side}')} 0 dc {{level_vocm}} ac {sign}",
                  f"vfollow_{label}{side} {node(f'xampi.xh{side}.g')} 0 dc {{level_mid}} ac {sign}",
                  f"vhold_{label}{side} {node(f'gq{side}')} 0 dc {{level_vocm}}",
                  f"lbottom_{label}{side} mid {node(f'xnet.bi{side}')} {TIE_HENRY:g}"]
    return lines, [("int1_ground_i", f"vdrive_{label}p", node("gip"), None)]


def capacitance_deck(corner):
    """The .ac deck of every capacitor of int1, int2 and the ring amplifier, and the names it prints."""
    lines = common.includes(corner, levels=False) + [
        "* supplies and levels",
        f".param level_vocm={common.VOCM * corner.vdd:.6g} level_mid={{vdd/2}}",
        ".param level_refp={vdd/2+0.2} level_refn={vdd/2-0.2}",
        "vsupply  vdd   0  {vdd}",
        "vvocm    vocm  0  {level_vocm}",
        "vmid     mid   0  {level_mid}",
        "vrefp    refp  0  {level_refp}",
        "vrefn    refn  0  {level_refn}",
        "vtgn     tgn   0  {0.625*vdd}",
        "vtgp     tgp   0  {0.375*vdd}"]
    measured = []
    net_parts = integrator_part(2, "xnet", "cint_net", NET_PORTS)
    dac_parts = integrator_part(2, "xdac", "refdac", DAC_PORTS)
    # int2 samples around vocm, int1's outputs
    for group, found in (int1_plates(corner), int1_ground(corner),
                         sampling_group(2, "vocm", net_parts), pair_group(2, "vocm", net_parts),
                         dac_group(2, dac_parts), ground_group(2, "vocm", net_parts, dac_parts)):
        lines += group
        measured += found

    # The ring amplifier's capacitors end on an inner node, so their current
    # is read across the 55 mohm that the kit puts in series with each MIM.
    lines += ["* ring amplifier in reset, vocm driven, dead-zone gates as at code 0",
              "vdrive_r drive_r 0 dc {level_vocm} ac 1",
              "xr       inp_r inn_r outp_r outn_r tgn tgp drive_r vdd 0 vdd 0 ringamp"]
    inner = []
    for half, side, outer in (("xhp", "p", "inp_r"), ("xhn", "n", "inn_r")):
        inner += [(f"ringamp_input_{side}", f"xr.{half}.xcc", outer, f"xr.{half}.g"),
                  (f"ringamp_cmfb_{side}", f"xr.{half}.xcf", "xr.cmx", f"xr.{half}.g")]

    # Plates that no switch holds get 1 Tohm to ground, or gmin and source
    # stepping failed at ss and -20 C. A conductance leaves the imaginary part
    # as it was.
    lines.append(".option rshunt=1e12")
    control = [".control", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", "let omega = 2*pi*frequency"]
    for name, source, plus, minus in measured:
        if minus is None:
            admittance = f"-i({source})/v({plus})"
        else:
            admittance = f"i({source})/(v({plus})-v({minus}))"
        control.append(f"let {name} = real(imag({admittance})/omega)")
    for name, element, plus, minus in inner:
        current = f"(v({plus})-v({element}.1))/@r.{element}.r1[resistance]"
        control.append(f"let {name} = real(imag({current}/(v({element}.1)-v({minus})))/omega)")
    names = [name for name, *_ in measured + inner]
    return lines + control + [f"print {name}" for name in names] + [".endc"], names


def capacitances(corner):
    """Capacitors of int1, int2 and the ring amplifier in farads, from one .ac run at the corner."""
    lines, names = capacitance_deck(corner)
    found = printed(common.run(corner, "blocks_capacitors", lines, minutes=5), names)
    for stage in STAGES:
        ground = found.pop(f"int{stage}_ground_i")
        found[f"int{stage}_parasitic_i"] = ground - sum(found[f"int{stage}_{part}"]
                                                        for part in ("sampling_ip", "dac_ip", "pair_ap"))
    for name, value in found.items():
        if value <= 0:
            raise common.SimulationError(f"{name} came out at {value:.4g} F")
    return found


# ---------------------------------------------------------------------------
# Amplifier and reset noise
# ---------------------------------------------------------------------------
# Both decks hold the whole macro with its phases at DC: both integrators
# integrating in swap state 0, or both in reset as at the end of int1's reset.
INTEGRATION = ("hold1", "hold2", "phi_int", "st0")
RESET       = ("st0",)
HALVES      = [(stage, path, side) for stage in STAGES for path in "iq" for side in "pn"]


def gate(corner, stage, path, side):
    return common.inner(corner, f"xdut.xint{stage}", f"xamp{path}.xh{side}.g")


def held(high):
    """Phase lines at DC through the controller's source resistance, the named ones high."""
    return phases.source_lines({signal: [(0.0, 1)] if signal in high else [] for signal in phases.SIGNALS})


def probe(name, terms):
    """A noiseless sum of weighted node voltages on node name, for .noise to read.

    terms are (weight, node) pairs. Each E source only senses, so nothing of
    the circuit is loaded or driven.
    """
    lines, below = [], "0"
    for index, (weight, node) in enumerate(terms):
        above = name if index == len(terms) - 1 else f"{name}_{index}"
        lines.append(f"e{name}_{index} {above} {below} {node} 0 {weight:.9g}")
        below = above
    return lines


def noise_lines(output, label):
    """A .noise sweep of one probe, its integrated rms printed as label."""
    return [f"noise v({output}) vnoise dec {NOISE_POINTS} {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}",
            f"let {label} = onoise_total", f"print {label}"]


def noise_source():
    """.noise wants an input source with an AC value; this one drives nothing else."""
    return ["vnoise   noise_in 0 dc 0 ac 1", "rnoise   noise_in 0 1k"]


def macro_lines(corner, code, high):
    """The macro at DC with the named phases high, its comparators in reset and their latches on ones.

    A .nodeset left both SR latches at their balance point, and with them
    both DAC switches of each plate half on, so each latch node is tied to
    its rail through an inductor. Plates that no switch holds get 1 Tohm to
    ground, or gmin stepping fails.
    """
    lines = common.includes(corner) + macro.supplies(code) + macro.inputs() + macro.top() + held(high)
    lines += [f"l{node} xdut.{node} {rail} {TIE_HENRY:g}" for node, rail in
              (("li", "vdd"), ("lib", "0"), ("lq", "vdd"), ("lqb", "0"))]
    return lines + noise_source() + [".option rshunt=1e12"]


def reset_deck(corner, code, capacitors):
    """Both integrators in reset, every first gate's level printed and the charge on int1's I gates probed.

    Once reset opens, the first gate of a half is an island whose charge,
    over the input capacitor, is the offset that the next integration holds
    on the virtual ground. The CMFB capacitor ends on cmx, which both halves
    share, so only its share of the gate's own movement is differential.
    """
    terms = []
    for side, sign in (("p", 1), ("n", -1)):
        ratio = 1 + capacitors[f"ringamp_cmfb_{side}"] / capacitors[f"ringamp_input_{side}"]
        terms += [(sign * ratio, gate(corner, 1, "i", side)), (-sign, f"xdut.xint1.gi{side}")]
    control = [".control", "op", "let reset_vocm = v(xdut.vocm)", "print reset_vocm"]
    for stage, path, side in HALVES:
        control += [f"let rest{stage}{path}{side} = v({gate(corner, stage, path, side)})", f"print rest{stage}{path}{side}"]
    return (macro_lines(corner, code, RESET) + ["* charge on int1's I first gates, as volts on the virtual ground"]
            + probe("island", terms) + control + noise_lines("island", "reset_rms") + [".endc"])


def integration_deck(corner, code, capacitors, rests, vocm):
    """Both integrators integrating at DC, and the charge that int1's I sampling and DAC plates carry off probed.

    While integrating, the virtual grounds, the sampling pairs' bottom
    plates and the first gates float at DC, so ngspice would set them by
    leakage. Each virtual ground is tied to vocm, each bottom plate to the
    level it sampled (vdd/2 in int1, int1's vocm in int2), and each output to
    its own first gate less the gap between that gate's reset level and vocm.
    The loop then finds the gate level at which the output stage rests with
    its output near vocm.
    """
    lines = macro_lines(corner, code, INTEGRATION) + ["* DC ties"]
    for stage, path, side in HALVES:
        key = f"{stage}{path}{side}"
        level = "vinip" if stage == 1 else "xdut.vocm"
        lines += [f"vshift{key} xdut.o{key} shift{key} {vocm - rests[key]:.6g}",
                  f"ltie{key} shift{key} {gate(corner, stage, path, side)} {TIE_HENRY:g}",
                  f"lground{key} xdut.vocm xdut.xint{stage}.g{path}{side} {TIE_HENRY:g}",
                  f"lbottom{key} {level} {common.inner(corner, f'xdut.xint{stage}', f'xnet.b{path}{side}')} {TIE_HENRY:g}"]

    reference = mean(capacitors["int1_sampling_ip"], capacitors["int1_sampling_in"])
    terms = []
    for block, kind in (("xnet", "sampling"), ("xdac", "dac")):
        for side, sign in (("p", 1), ("n", -1)):
            weight = sign * capacitors[f"int1_{kind}_i{side}"] / reference
            terms += [(weight, common.inner(corner, "xdut.xint1", f"{block}.ti{side}")),
                      (-weight, common.inner(corner, "xdut.xint1", f"{block}.bi{side}"))]
    control = [".control", "op", "let integration_out = v(xdut.o1ip)-v(xdut.vocm)",
               "let integration_bits = v(di)-v(xdut.bib)", "print integration_out", "print integration_bits"]
    return (lines + ["* charge on int1's I sampling and DAC plates, as input volts"] + probe("charge", terms)
            + control + noise_lines("charge", "integration_rms") + [".endc"])


def check_deck(corner):
    """An rppd unit and a fully-on switch, each on 100 fF."""
    return [f'.include "{corner.header}"',
            "vcheck   check    0  {vdd*0.225}",
            "vgate    on       0  {vdd}",
            "xr       check    check_r  0  rppd  w=0.5u l=2.4u",
            "cr       check_r  0  100f",
            "xs       check_s  on  check  0  sg13_lv_nmos  w=1u l=0.13u",
            "cs       check_s  0  100f",
            *noise_source(),
            ".control", *noise_lines("check_r", "rppd_rms"), *noise_lines("check_s", "switch_rms"), ".endc"]


def noise_checks(corner):
    """Each check circuit's integrated noise in units of kT/C; one outside CHECK_RANGE raises."""
    found = printed(common.run(corner, "blocks_noise_check", check_deck(corner), minutes=2), ["rppd_rms", "switch_rms"])
    ratios = {name: found[f"{name}_rms"] ** 2 / (thermal(corner.temp) / 100e-15) for name in ("rppd", "switch")}
    for name, ratio in ratios.items():
        if not CHECK_RANGE[0] <= ratio <= CHECK_RANGE[1]:
            raise common.SimulationError(f"a {name} on 100 fF shows {ratio:.3g} kT/C in .noise, so no .noise is trusted")
    return ratios


def amplifier_noise(corner, code, capacitors=None):
    """Ring-amplifier noise of int1 referred to its input, differential V2 per path and sample (estimates).

    amplifier_v2 is the charge that integration leaves on the sampling and
    DAC plates as they leave the virtual ground, switch noise included.
    reset_v2 is the charge that reset leaves on the first gates, an offset on
    the virtual ground, times its gain to the input. Both come from .noise at
    one operating point of an amplifier that works in large steps, so they
    are estimates and bounds, not measurements.
    """
    capacitors = capacitors or capacitances(corner)
    checks = noise_checks(corner)

    names = ["reset_rms", "reset_vocm"] + [f"rest{stage}{path}{side}" for stage, path, side in HALVES]
    reset = printed(common.run(corner, "blocks_reset_noise", reset_deck(corner, code, capacitors), minutes=5), names)
    rests = {f"{stage}{path}{side}": reset[f"rest{stage}{path}{side}"] for stage, path, side in HALVES}
    integration = printed(common.run(corner, "blocks_integration_noise",
                                     integration_deck(corner, code, capacitors, rests, reset["reset_vocm"]), minutes=5),
                          ["integration_rms", "integration_out", "integration_bits"])
    if integration["integration_bits"] < 0.9 * corner.vdd:
        raise common.SimulationError(f"int1's I bit lines stand {integration['integration_bits']:.3g} V apart "
                                     "while integrating, so the DAC switches are not set")

    gain = offset_gain(mean(capacitors["int1_sampling_ip"], capacitors["int1_sampling_in"]),
                       mean(capacitors["int1_dac_ip"], capacitors["int1_dac_in"]), capacitors["int1_parasitic_i"])
    return {"amplifier_v2":         integration["integration_rms"] ** 2,
            "reset_v2":             reset["reset_rms"] ** 2 * gain ** 2,
            "reset_offset_v2":      reset["reset_rms"] ** 2,
            "reset_gain":           gain,
            "integration_output_v": integration["integration_out"],
            "check_rppd_ktc":       checks["rppd"],
            "check_switch_ktc":     checks["switch"],
            "estimated":            ("amplifier_v2", "reset_v2")}


# ---------------------------------------------------------------------------
# Comparator offset
# ---------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Ramp:
    """A differential input that climbs from center - half to center + half over strobes, then returns."""
    center: float
    half: float
    strobes: int

    @property
    def span_ns(self):
        return self.strobes * STROBE_NS

    def at(self, time_ns):
        climbed = time_ns if time_ns < self.span_ns else 2 * self.span_ns - time_ns
        return self.center - self.half + 2 * self.half * climbed / self.span_ns

    def source(self):
        slope = 2 * self.half / self.span_ns
        return (f"v = {self.center - self.half:.9g} + {slope:.9g}*(time*1e9 < {self.span_ns:g} ? time*1e9 : "
                f"{2 * self.span_ns:g} - time*1e9)")

    def trip(self, flip_ns):
        """The input halfway between the strobe that flipped the output and the strobe before it."""
        strobe = math.floor((flip_ns - FIRST_NS) / STROBE_NS)
        if strobe < 1 or strobe == self.strobes or strobe >= 2 * self.strobes:
            raise common.SimulationError(f"the comparator flipped at {flip_ns:.4g} ns, on the first strobe of a ramp, "
                                         f"so it trips outside {self.center * 1e3:.3g} +- {self.half * 1e3:.3g} mV")
        instant = FIRST_NS + strobe * STROBE_NS
        return mean(self.at(instant), self.at(instant - STROBE_NS))


# A coarse ramp of 4 mV steps finds the trip points within +-24 mV, about
# five sigma of a mismatch sample, and a fine one of 0.2 mV steps reads them.
COARSE = Ramp(0.0, 24e-3, 12)
FINE_HALF, FINE_STROBES = 2.4e-3, 24


def offset_deck(corner, ramp):
    """One StrongARM at vocm with its bit-line inverters, its input ramped up and down across the trip point."""
    vocm = common.VOCM * corner.vdd
    stop = 2 * ramp.span_ns + FIRST_NS
    return common.includes(corner, levels=False) + [
        "vsupply  vdd          0  {vdd}",
        "* strobe clock through 50 ohm and the top level's kit buffer",
        f"vclock   clock_source 0  pulse(0 {{vdd}} {FIRST_NS:g}n 50p 50p {HIGH_NS:g}n {STROBE_NS:g}n)",
        "rclock   clock_source clock_in 50",
        "xclock   clk          clock_in vdd 0 sg13g2_buf_4",
        f"* input ramp about vocm through {SOURCE_OHMS} ohm and {SOURCE_FARAD * 1e15:g} fF per side",
        f"bdiff    dif          0  {ramp.source()}",
        f"bsourcep sourcep      0  v = {vocm:.6g} + v(dif)/2",
        f"bsourcen sourcen      0  v = {vocm:.6g} - v(dif)/2",
        f"rsourcep sourcep      inp {SOURCE_OHMS}",
        f"rsourcen sourcen      inn {SOURCE_OHMS}",
        f"cinp     inp          0  {SOURCE_FARAD:g}",
        f"cinn     inn          0  {SOURCE_FARAD:g}",
        "* comparator and its bit-line inverters",
        "xdut     inp inn clk outp outn vdd 0 strongarm",
        "xbitp    bitp outp vdd 0 sg13g2_inv_2",
        "xbitn    bitn outn vdd 0 sg13g2_inv_2",
        *common.comparator_state("xdut", "outp", "outn", corner.vdd, 0),
        ".option reltol=1e-4",
        f".tran 0.1n {stop:g}n 0 5n",
        ".save v(outp) v(outn)",
        ".control", "run", "let flip_up = -1", "let flip_down = -1", "let decision = v(outp)-v(outn)",
        f"meas tran flip_up when decision=0 rise=1 from=0 to={ramp.span_ns:g}n",
        f"meas tran flip_down when decision=0 fall=1 from={ramp.span_ns:g}n to={stop:g}n",
        "let flip_up_ns = flip_up*1e9", "let flip_down_ns = flip_down*1e9",
        "print flip_up_ns", "print flip_down_ns", ".endc"]


def ramp_trips(corner, ramp, name):
    found = printed(common.run(corner, name, offset_deck(corner, ramp), minutes=3), ["flip_up_ns", "flip_down_ns"])
    return ramp.trip(found["flip_up_ns"]), ramp.trip(found["flip_down_ns"])


def comparator_trips(corner):
    """Rising and falling trip points of the StrongARM (V, differential) at vocm."""
    rough = mean(*ramp_trips(corner, COARSE, "blocks_comparator_coarse"))
    return ramp_trips(corner, Ramp(rough, FINE_HALF, FINE_STROBES), "blocks_comparator_fine")


def comparator_offset(corner):
    """Input-referred offset of the StrongARM (V, differential), the mean of its two trip points."""
    return mean(*comparator_trips(corner))


# ---------------------------------------------------------------------------
# Model parameters
# ---------------------------------------------------------------------------
def ktc_terms(capacitors, stage, temp_c):
    """kT/C of one integrator's sampling and DAC pairs referred to its own input, the worse of its two paths."""
    terms = {}
    for kind in ("sampling", "dac"):
        values = []
        for path in "iq":
            reference = mean(capacitors[f"int{stage}_sampling_{path}p"], capacitors[f"int{stage}_sampling_{path}n"])
            values.append(sampled_v2(temp_c, capacitors[f"int{stage}_{kind}_{path}p"],
                                     capacitors[f"int{stage}_{kind}_{path}n"], reference))
        terms[kind] = max(values)
    return terms


def ratios(capacitors, stage):
    """Pair B against pair A, and the Q sampling pair against the I one."""
    def both(name):
        return capacitors[f"int{stage}_{name}p"] + capacitors[f"int{stage}_{name}n"]
    return {f"int{stage}_pair_ratio": both("pair_b") / both("pair_a"),
            f"int{stage}_path_ratio": both("sampling_q") / both("sampling_i")}


def combine(capacitors, noise, trips, temp_c):
    """One dict of the capacitors, their ratios, every noise term and the comparator's trip points."""
    figures = dict(capacitors)
    for stage in STAGES:
        figures |= ratios(capacitors, stage)
        prefix = "" if stage == 1 else "int2_"
        figures |= {f"{prefix}ktc_{kind}_v2": value for kind, value in ktc_terms(capacitors, stage, temp_c).items()}
    figures |= noise
    figures["input_noise_v2"] = sum(figures[name] for name in ("ktc_sampling_v2", "ktc_dac_v2", "reset_v2", "amplifier_v2"))
    figures["input_noise_band_v2"] = in_band(figures["input_noise_v2"])
    rising, falling = trips
    figures["comparator_offset_v"] = mean(rising, falling)
    figures["comparator_hysteresis_v"] = rising - falling
    return figures


def parameters(corner, code):
    """The model's block parameters at the corner and trim code.

    Noise is in differential V2 per path and sample, referred to int1's
    input (int2_ktc_* to int2's own). The keys listed under estimated come
    from .noise.
    """
    capacitors = capacitances(corner)
    return combine(capacitors, amplifier_noise(corner, code, capacitors), comparator_trips(corner), corner.temp)
