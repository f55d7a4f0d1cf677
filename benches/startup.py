# ---------------------------------------------------------------------------
# startup.py    bias and ring-amplifier start-up after the supply ramp
# ---------------------------------------------------------------------------
import sys


import common
import modulator
from model import waveform

RAMP = 1e-6
CLOCKS = 24
TOLERANCE = 1e-3
RINGING = 0.5e-3
HALVES = [f"xdut.o{stage}{path}{side}" for stage in (1, 2) for path in "iq" for side in "pn"]
BIAS = ["xdut.vtgn", "xdut.vtgp", "xdut.vocm"]


def settle_time(corner, code):
    """Time from the end of the ramp until, in every later conversion, the bias lines sit within 1 mV of
    their final values and no ring amplifier moves more than 0.5 mV in the last 5 ns of reset."""
    reset_ns = RAMP * 1e9 + 20
    save = ["v(c_hold1)", *[f"v({node})" for node in HALVES + BIAS]]
    name = f"startup_code{code}"
    common.run(corner, name, modulator.deck(corner, CLOCKS, code, ramp=RAMP, reset_ns=reset_ns, save=save), minutes=30)
    (corner.folder / "waves.txt").rename(corner.folder / f"{name}.txt")
    time, columns = waveform.read_table(corner.folder / f"{name}.txt", save)
    starts = [start for start in modulator.conversion_starts(time, columns["v(c_hold1)"], corner.vdd)
              if start + 100e-9 <= time[-1]]
    if len(starts) < CLOCKS - 2:
        raise waveform.WaveformError(f"only {len(starts)} conversions ran after the ramp")
    unsettled = []
    for start in starts:
        bias = max(abs(waveform.value_at(time, columns[f"v({node})"], start + 95e-9) - columns[f"v({node})"][-1]) for node in BIAS)
        moving = max(waveform.peak_to_peak(time, columns[f"v({node})"], start + 95e-9, start + 100e-9) for node in HALVES)
        unsettled.append(bias > TOLERANCE or moving > RINGING)
    if unsettled[-1]:
        return (time[-1] - RAMP) * 1e6
    last = max([index for index, flag in enumerate(unsettled) if flag], default=-1)
    return (starts[last + 1] - RAMP) * 1e6


def main():
    corner = common.corner()
    times = {code: settle_time(corner, code) for code in dict.fromkeys((0, common.FIXED_CODE))}
    worst, code = max((value, code) for code, value in times.items())
    common.report({"settle_us": worst, "settle_code0_us": times[0], "code": common.FIXED_CODE})


if __name__ == "__main__":
    try:
        main()
    except (common.SimulationError, waveform.WaveformError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
