# ---------------------------------------------------------------------------
# startup.py    bias and ring-amplifier start-up after the supply ramp
# ---------------------------------------------------------------------------
import sys

import common
import macro
import phases
import trim
from measure import waveform

RAMP_NS    = 200.0
TOLERANCE  = 1e-3
RINGING    = 0.5e-3
READ_NS    = 95.0
# The controller holds every phase low in reset until 20 ns after the ramp.
# The record then runs 2.02 us past the ramp, just beyond the 2 us row, so a
# macro that never settles reads a failing time.
FIRST_NS    = RAMP_NS + 20.0
CONVERSIONS = 20

HALVES = [f"xdut.{node}" for node in macro.OUTPUTS]
BIAS = ["xdut.vtgn", "xdut.vtgp", "xdut.vocm"]
SAVED = [f"v({node})" for node in HALVES + BIAS]


def conversion_starts():
    return [(FIRST_NS + n * phases.PERIOD_NS) * 1e-9 for n in range(CONVERSIONS)]


def simulate(corner, code):
    """One run from the supply ramp, with time points every 0.5 ns where the reset movement is read.

    The kit's MOS models can stop a run with 'timestep too small' at a point
    that moves with the tolerances, so such a run is repeated once with
    reltol 5e-4, which has passed where 1e-3 stopped.
    """
    name = f"startup_code{code}"
    changes = phases.transitions(CONVERSIONS, first_ns=FIRST_NS)
    stop = conversion_starts()[-1] + phases.PERIOD_NS * 1e-9
    marks = [start * 1e9 + READ_NS + 0.5 * k for start in conversion_starts() for k in range(10)]
    for reltol, suffix in ((1e-3, ""), (5e-4, "_retry")):
        lines = macro.deck(corner, None, code, changes, stop, SAVED, f"{name}{suffix}.txt", ramp_s=RAMP_NS * 1e-9,
                           reltol=reltol, max_step_s=2e-9, marks={"hold1": marks})
        try:
            common.run(corner, name + suffix, lines, minutes=20)
        except common.SimulationError as stopped:
            if suffix or "timestep too small" not in str(stopped).lower():
                raise
            print(f"# {name} repeated at reltol 5e-4, see {name}.log", file=sys.stderr)
            continue
        return waveform.read_table(corner.folder / f"{name}{suffix}.txt", SAVED)


def settle_time(time, columns, starts):
    """Time (us) from the end of the ramp until, in every later conversion, the bias lines sit within 1 mV of
    their final values and no ring amplifier moves more than 0.5 mV in the last 5 ns of reset.

    The bias lines take charge every conversion, so each is compared with its
    final at the same phase. A record still unsettled at its end reads its
    own length, which is longer than the row allows.
    """
    if len(starts) < 2 or starts[-1] + phases.PERIOD_NS * 1e-9 > time[-1] + 1e-12:
        raise waveform.WaveformError(f"the record ends at {time[-1]:.4g} s, before its last conversion")
    read = READ_NS * 1e-9
    finals = {node: waveform.value_at(time, columns[f"v({node})"], starts[-1] + read) for node in BIAS}
    unsettled = []
    for start in starts:
        bias = max(abs(waveform.value_at(time, columns[f"v({node})"], start + read) - finals[node]) for node in BIAS)
        moving = max(waveform.peak_to_peak(time, columns[f"v({node})"], start + read, start + phases.PERIOD_NS * 1e-9)
                     for node in HALVES)
        unsettled.append(bias > TOLERANCE or moving > RINGING)
    settled = waveform.settled_from(starts, unsettled)
    end = starts[-1] + phases.PERIOD_NS * 1e-9
    return ((end if settled is None else settled) - RAMP_NS * 1e-9) * 1e6


def main():
    common.give_way()
    corner = common.corner()
    found = trim.trim(corner)
    times = {}
    for code in dict.fromkeys((0, found.code)):
        time, columns = simulate(corner, code)
        times[code] = settle_time(time, columns, conversion_starts())
    common.report({"settle_us": max(times.values()), "settle_code0_us": times[0], "settle_trimmed_us": times[found.code]}
                  | found.figures() | {"sim_cpu_min": common.cpu_minutes()})


if __name__ == "__main__":
    common.entry(main, "startup")
