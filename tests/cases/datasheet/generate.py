# ---------------------------------------------------------------------------
# generate.py    writes a small sign-off run folder for the datasheet
# ---------------------------------------------------------------------------
# The folder holds what the datasheet's scripts read: bit records of the
# ideal loop, exponential settle steps with known time constants, trim logs
# with ringing codes and three mismatch samples, all in run/ beside it.
import json
import math
import pathlib
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from measure import spectrum  # noqa: E402
from model import loop  # noqa: E402

RUN = pathlib.Path(__file__).resolve().parent / "run"
VOCM = 0.2427
MEASURED_NS = 130.0
STOP_NS = 290.5
TOLERANCE = 1e-3
MODEL_RECORD = 65536
MODEL_BIN = 16649
MODEL_BAND = (15872, 16896)

# differential final (V) and time constant (ns) of each path at ss_cold
STEPS = {"o1i": (0.3, 2.0), "o1q": (0.3, 2.5), "o2i": (-0.3, 3.0), "o2q": (0.3, 3.5)}

TRIMS = {
    "tt": ["# trim code 7: r -34.81 / -35.02 dBc, ring 0.000 mV, reset 0.004 mV",
           "# trim code 8: r -38.67 / -39.34 dBc, ring 0.000 mV, reset 0.004 mV",
           "# trim code 9: r -43.87 / -44.30 dBc, ring 0.000 mV, reset 0.004 mV",
           "# trim code 10: r -52.71 / -52.59 dBc, ring 0.000 mV, reset 0.004 mV",
           "# trim code 11: r -67.92 / -68.04 dBc, ring 0.000 mV, reset 0.004 mV",
           "# trim code 12: r -67.20 / -67.98 dBc, ring 0.000 mV, reset 0.004 mV",
           "# trim code 13: r -67.65 / -67.66 dBc, ring 0.000 mV, reset 0.004 mV",
           "# trim code 14: does not ring (one sign)",
           "# trim: knee at code 11, code 13 at tt"],
    "ss_cold": ["# trim code 7: r -37.45 / -37.86 dBc, ring 0.000 mV, reset 0.003 mV",
                "# trim code 8: r -40.97 / -40.74 dBc, ring 0.000 mV, reset 0.003 mV",
                "# trim code 11: r -57.03 / -56.98 dBc, ring 0.000 mV, reset 0.003 mV",
                "# trim code 12: r -67.45 / -67.75 dBc, ring 0.210 mV, reset 0.003 mV",
                "# trim code 13: r -69.10 / -68.20 dBc, ring 0.720 mV, reset 0.003 mV (rings)",
                "# trim code 9: does not ring (one sign)",
                "# trim code 14: rings (one sign)",
                "# trim: knee at code 11, code 11 at ss_cold"],
    "ff_hot": ["# trim code 7: r -33.08 / -33.40 dBc, ring 0.000 mV, reset 0.006 mV",
               "# trim code 8: r -37.66 / -38.30 dBc, ring 0.000 mV, reset 0.006 mV",
               "# trim code 11: r -67.02 / -66.86 dBc, ring 0.000 mV, reset 0.006 mV",
               "# trim code 12: r -68.92 / -67.61 dBc, ring 0.000 mV, reset 0.006 mV",
               "# trim code 13: r -68.71 / -67.93 dBc, ring 0.000 mV, reset 0.006 mV",
               "# trim code 14: r -68.45 / -68.07 dBc, ring 0.000 mV, reset 0.006 mV",
               "# trim code 15: does not ring (one sign)",
               "# trim: knee at code 12, code 14 at ff_hot"],
}
TRIMS["ss_hot"] = [line.replace("ss_cold", "ss_hot") for line in TRIMS["ss_cold"]]

SETTLE = {
    "tt":     {"settle_ns": 11.41, "ring_mv": 0.003, "reset_ring_mv": 0.207, "cm_error_int1_mv": 4.4,
               "cm_error_int2_mv": 24.3, "code": 13, "knee_code": 11},
    "ss_hot": {"settle_ns": 14.35, "ring_mv": 0.012, "reset_ring_mv": 0.163, "cm_error_int1_mv": 6.6,
               "cm_error_int2_mv": 13.3, "code": 11, "knee_code": 11},
    "ff_hot": {"settle_ns": 18.29, "ring_mv": 0.020, "reset_ring_mv": 0.076, "cm_error_int1_mv": 1.4,
               "cm_error_int2_mv": 43.4, "code": 14, "knee_code": 12},
}

# sample, code, knee, settling at -20 C and 85 C (ns); 40 is the whole phase
SAMPLES = [(1, 15, 14, 20.14, 15.68), (2, 14, 12, 38.74, 40.0), (3, 15, 13, 17.49, 15.40)]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def bench_log(folder, lines, figures, cpu):
    body = [*lines, *(f"{name} = {value:.6g}" for name, value in figures.items()), f"sim_cpu_min = {cpu:.6g}"]
    write(folder / "command.log", "\n".join(body) + "\n")
    write(folder / "command.log.cmd", "python3 benches/bench.py\n")


# ---------------------------------------------------------------------------
# Settle table with known settling times
# ---------------------------------------------------------------------------
def settle_table():
    time = np.concatenate((np.arange(0, MEASURED_NS, 2.0), np.arange(MEASURED_NS, 175.0, 0.2),
                           np.arange(175.0, STOP_NS, 2.0), [STOP_NS]))
    names = ["time"] + [f"v(xdut.{path}{side})" for path in STEPS for side in "pn"] + ["v(xdut.vocm)"]
    columns = [time * 1e-9]
    settled = {}
    for path, (final, tau) in STEPS.items():
        elapsed = np.maximum(time - MEASURED_NS, 0.0)
        differential = final * (1 - np.exp(-elapsed / tau))
        columns += [VOCM + differential / 2, VOCM - differential / 2]
        settled[path] = tau * math.log(abs(final) / TOLERANCE)
    columns.append(np.full_like(time, VOCM))
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .9e}" for value in row) for row in zip(*columns)]
    return "\n".join(lines) + "\n", settled


# ---------------------------------------------------------------------------
# Bit records of the ideal loop
# ---------------------------------------------------------------------------
def modulator_bits():
    output, _ = loop.Loop().run(loop.tone(spectrum.DISCARD + spectrum.RECORD, spectrum.TONE_BIN))
    lines = [f"{int(value.real > 0)} {int(value.imag > 0)}" for value in output]
    return "\n".join(lines) + "\n", spectrum.short_record_figures(output[spectrum.DISCARD:])


def model_record():
    output, _ = loop.Loop().run(loop.tone(MODEL_RECORD, MODEL_BIN, record=MODEL_RECORD))
    sndr = spectrum.windowed_sndr(output, MODEL_BIN, MODEL_BAND)
    lines = [f"# tone_bin {MODEL_BIN} sndr_db {sndr:.4f}"]
    lines += [f"{int(value.real):d} {int(value.imag):d}" for value in output]
    return "\n".join(lines) + "\n", sndr


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------
def layout_picture(path):
    """A 200 px picture with a frame and a few rows, in place of the flow's routed layout."""
    from PIL import Image
    pixels = np.zeros((200, 200, 3), dtype=np.uint8)
    pixels[10:190, 10:20] = pixels[10:190, 180:190] = (40, 200, 240)
    pixels[40:160:12, 30:170] = (60, 60, 220)
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.fromarray(pixels).save(path, format="png")


def main():
    if RUN.exists():
        shutil.rmtree(RUN)
    spec = RUN / "spec"

    table, settled = settle_table()
    write(spec / "settle" / "ss_cold" / "settle_reference_-20C.txt", table)
    int1 = max(settled["o1i"], settled["o1q"])
    int2 = max(settled["o2i"], settled["o2q"])
    SETTLE["ss_cold"] = {"settle_ns": max(int1, int2), "settle_int1_ns": int1, "settle_int2_ns": int2,
                         "ring_mv": 0.067, "reset_ring_mv": 0.126, "cm_error_int1_mv": 5.6, "cm_error_int2_mv": 15.4,
                         "code": 11, "knee_code": 11}
    for corner, figures in SETTLE.items():
        bench_log(spec / "settle" / corner, TRIMS[corner], figures, 5.0)
    for number, code, knee, cold, hot in SAMPLES:
        figures = {"settle_cold_ns": cold, "settle_hot_ns": hot, "yield_pass": float(cold <= 35 and hot <= 35),
                   "code": code, "knee_code": knee}
        bench_log(spec / "settle" / f"ss_cold_sample_{number}", [], figures, 4.8)

    bits, short = modulator_bits()
    write(spec / "modulator" / "tt" / "bits.txt", bits)
    bench_log(spec / "modulator" / "tt", TRIMS["tt"][-1:],
              {"code": 13, "knee_code": 11, "sndr_db": short["sndr_db"], "sir_db": short["sir_db"],
               "closure": short["closure"], "npd_db": short["npd_db"], "analog_power_mw": 0.367,
               "ctrl_power_mw": 0.149, "power_mw": 0.516}, 60.0)

    record, sndr = model_record()
    write(spec / "model" / "tt" / "model_record.txt", record)
    bench_log(spec / "model" / "tt", TRIMS["tt"][-1:],
              {"code": 13, "knee_code": 11, "sndr_db": sndr, "sndr_untrimmed_db": 41.5, "failing_share": 0.13}, 9.0)

    flow = spec / "flow" / "tt"
    bench_log(flow, [], {"violations": 0, "setup_slack_ns": 3.07, "hold_slack_ns": 0.12, "cells": 103,
                         "area_um2": 1801.7}, 2.7)
    layout_picture(flow / "orfs/reports/ihp-sg13g2/ctrl/base/final_all.webp.png")

    values = ["row,where,value,unit,netlist"]
    for row in ("settling", "settling_stretch"):
        values += [f"{row},{corner},{SETTLE[corner]['settle_ns']:.6g},ns,schematic" for corner in SETTLE]
    values += [f"ringing,{corner},{SETTLE[corner]['ring_mv']:.6g},mV,schematic" for corner in SETTLE]
    passed = sum(cold <= 35 and hot <= 35 for _, _, _, cold, hot in SAMPLES) / len(SAMPLES)
    values += [f'low_voltage_yield,"ss_cold, mean of {len(SAMPLES)} samples",{passed:.6g},,schematic',
               f"modulator_sndr_tt,tt,{short['sndr_db']:.6g},dB,schematic",
               f"modulator_sndr,tt,{short['sndr_db']:.6g},dB,schematic",
               f"power,tt,0.516,mW,schematic",
               f"model_sndr,tt,{sndr:.6g},dB,schematic",
               f"model_sndr_stretch,tt,{sndr:.6g},dB,schematic"]
    write(spec / "values.csv", "\n".join(values) + "\n")
    write(spec / "table.md", "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                             "|---|---|---|---|---|---|---|---|\n")
    items = [{"name": "settling", "status": "pass"}, {"name": "ringing", "status": "pass"},
             {"name": "low_voltage_yield", "status": "fail"}, {"name": "model_sndr", "status": "pass"}]
    write(RUN / "report.json", json.dumps({"verdict": "FAIL", "checks": {"spec": {"items": items}}}, indent=1) + "\n")


if __name__ == "__main__":
    main()
