# ---------------------------------------------------------------------------
# phases.py    bench-driven controller phases with real edges
# ---------------------------------------------------------------------------
import argparse
import sys

# ---------------------------------------------------------------------------
# Controller timing, one conversion
# ---------------------------------------------------------------------------
PERIOD_NS = 100.0
STATES    = 4

# high interval of each phase within a conversion (ns)
PULSES = {
    "hold1":    (0.0, 65.0),
    "hold2":    (0.0, 55.0),
    "phi_int":  (0.0, 40.0),
    "samp_top": (45.0, 55.0),
    "samp_bot": (45.0, 60.0),
    "cmp_clk":  (45.0, 55.0),
}
STATE_LINES = [f"st{index}" for index in range(STATES)]
SIGNALS = [*PULSES, *STATE_LINES]

# kit buffer of each line at the top level
BUFFERS = {
    "hold1":    "sg13g2_buf_1",
    "hold2":    "sg13g2_buf_1",
    "st0":      "sg13g2_buf_2",
    "st1":      "sg13g2_buf_2",
    "st2":      "sg13g2_buf_2",
    "st3":      "sg13g2_buf_2",
    "phi_int":  "sg13g2_buf_2",
    "samp_top": "sg13g2_buf_2",
    "samp_bot": "sg13g2_buf_2",
    "cmp_clk":  "sg13g2_buf_4",
}

# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------
# Each line is driven as by a controller flop: 100 ps edges through 1 kohm,
# near the on-resistance of the 0.74u/1.12u output stage of sg13g2_dfrbp_1.
RAMP_NS     = 0.1
SOURCE_OHMS = 1000

# Conversion 0 follows a lead-in spent in reset with every pair open, as in
# the last 30 ns of a conversion, so the presets settle before it starts.
LEAD_NS = 30.0


def transitions(conversions, first_ns=LEAD_NS, hold_from=None):
    """Level changes of every line as {signal: [(time_ns, level), ...]}, levels starting low.

    Conversion n starts at first_ns + n PERIOD_NS in swap state n mod 4, whose
    line is already high before conversion 0. hold_from, a conversion number,
    keeps that conversion's integration phase on to the end of the run, with
    the history before it unchanged.
    """
    if conversions < 1 or first_ns < RAMP_NS:
        raise ValueError("at least one conversion, starting after the first ramp")
    if hold_from is not None and not 0 <= hold_from < conversions:
        raise ValueError(f"conversion {hold_from} is not among the {conversions} run")
    last = conversions if hold_from is None else hold_from + 1
    changes = {signal: [] for signal in SIGNALS}

    for n in range(last):
        start = first_ns + n * PERIOD_NS
        held = n == hold_from
        for signal, (rise, fall) in PULSES.items():
            if held and rise > 0:
                continue
            changes[signal].append((start + rise, 1))
            if not held:
                changes[signal].append((start + fall, 0))
        # the state moves as the conversion starts, before the pairs connect
        if n:
            changes[STATE_LINES[(n - 1) % STATES]].append((start, 0))
            changes[STATE_LINES[n % STATES]].append((start, 1))

    # state 0 is set before the run
    changes["st0"].insert(0, (0.0, 1))
    for signal in SIGNALS:
        changes[signal].sort()
    return changes


def pwl(changes, level="{vdd}", rise_ns=0.0, marks=()):
    """A pwl source text with a linear ramp of RAMP_NS centred on each change.

    A line that starts high rises with the supply over rise_ns, as the
    controller's own outputs do during a supply ramp. marks are extra points
    at the level the line holds, which make ngspice place a time point there.
    """
    initial = changes[0][1] if changes and changes[0][0] <= 0.0 else 0
    points = [(0.0, initial)]
    if rise_ns and initial:
        points = [(0.0, 0), (rise_ns, initial)]
    events = sorted([(time, new) for time, new in changes if time > 0.0] + [(time, None) for time in marks])
    for time, new in events:
        if new is None:
            if time <= points[-1][0]:
                raise ValueError(f"a mark at {time} ns falls inside a ramp")
            points.append((time, points[-1][1]))
            continue
        if time - RAMP_NS / 2 <= points[-1][0]:
            raise ValueError(f"changes at {time} ns overlap the ramp or mark before them")
        points += [(time - RAMP_NS / 2, points[-1][1]), (time + RAMP_NS / 2, new)]
    if len(points) == 1:
        return level if initial else "0"
    return "pwl(" + " ".join(f"{time:.6g}n {level if high else 0}" for time, high in points) + ")"


def source_lines(changes, node="{signal}", source="{signal}_source", rise_ns=0.0, marks=None):
    """One pwl source and its series resistor per line, node names from the templates."""
    lines = ["* controller phases, 100 ps edges through 1 kohm"]
    for signal in SIGNALS:
        driven, internal = node.format(signal=signal), source.format(signal=signal)
        text = pwl(changes[signal], rise_ns=rise_ns, marks=(marks or {}).get(signal, ()))
        lines.append(f"v{signal:<9} {internal:<16} 0 {text}")
        lines.append(f"r{signal:<9} {internal:<16} {driven} {SOURCE_OHMS}")
    return lines


def buffer_lines(source="{signal}", output="b_{signal}", supply="vdd", ground="0"):
    """The top level's kit buffers, for benches that hold the integrators without the top."""
    lines = ["* kit buffers of the top level"]
    for signal in SIGNALS:
        lines.append(f"xb{signal:<9} {output.format(signal=signal):<11} {source.format(signal=signal):<9} "
                     f"{supply} {ground} {BUFFERS[signal]}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="phase sources and kit buffers as SPICE lines")
    parser.add_argument("--conversions", type=int, default=4)
    parser.add_argument("--buffers", action="store_true", help="add the top level's kit buffers")
    options = parser.parse_args(arguments)
    lines = source_lines(transitions(options.conversions))
    if options.buffers:
        lines += buffer_lines()
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
