# ---------------------------------------------------------------------------
# startup.py    bias and ring-amplifier start-up after the supply ramp
# ---------------------------------------------------------------------------
import concurrent.futures

import common
import modulator
from measure import waveform

RAMP = 0.2e-6
# the record runs past the 2 us limit, so a supply that never settles reads a failing time
CLOCKS = 22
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
    common.run(corner, name, modulator.deck(corner, CLOCKS, code, ramp=RAMP, reset_ns=reset_ns, save=save, table=f"{name}.txt"),
               minutes=40)
    time, columns = waveform.read_table(corner.folder / f"{name}.txt", save)
    starts = [start for start in modulator.conversion_starts(time, columns["v(c_hold1)"], corner.vdd)
              if start + 100e-9 <= time[-1]]
    if len(starts) < CLOCKS - 2:
        raise waveform.WaveformError(f"only {len(starts)} conversions ran after the ramp")
    # the bias lines take charge every conversion, so each is compared at the same phase
    finals = {node: waveform.value_at(time, columns[f"v({node})"], starts[-1] + 95e-9) for node in BIAS}
    unsettled = []
    for start in starts:
        bias = max(abs(waveform.value_at(time, columns[f"v({node})"], start + 95e-9) - finals[node]) for node in BIAS)
        moving = max(waveform.peak_to_peak(time, columns[f"v({node})"], start + 95e-9, start + 100e-9) for node in HALVES)
        unsettled.append(bias > TOLERANCE or moving > RINGING)
    settled = waveform.settled_from(starts, unsettled)
    # still unsettled at the end of a record longer than the limit reads the record length
    return ((time[-1] if settled is None else settled) - RAMP) * 1e6


def main():
    corner = common.corner()
    codes = list(dict.fromkeys((0, common.FIXED_CODE)))
    # one ngspice run per code, side by side, each on one thread
    with concurrent.futures.ThreadPoolExecutor(len(codes)) as pool:
        times = dict(zip(codes, pool.map(lambda code: settle_time(corner, code), codes)))
    common.report({"settle_us": max(times.values()), "settle_code0_us": times[0], "code": common.FIXED_CODE})


if __name__ == "__main__":
    common.entry(main, "startup")
