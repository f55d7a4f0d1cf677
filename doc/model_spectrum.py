#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_spectrum.py    spectrum of the model's 65536-point record
# ---------------------------------------------------------------------------
import pathlib

import numpy as np

import curves

from measure import spectrum  # noqa: E402

RECORD = 65536
SAMPLE_MHZ = 10.0
BAND = (RECORD // 4 - RECORD // 128, RECORD // 4 + RECORD // 128)
AVERAGED = 64
FLOOR_DB = -160.0


def read_record(path):
    """Header figures and the complex record of a model_record.txt."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise curves.CurveError(f"cannot read {path}: {error}") from None
    if not lines or not lines[0].startswith("#"):
        raise curves.CurveError(f"{path} does not start with its header line")
    words = lines[0][1:].split()
    if len(words) % 2:
        raise curves.CurveError(f"{path} has a header that is not pairs of a name and a value")
    header = dict(zip(words[::2], words[1::2]))
    try:
        tone_bin, sndr_db = int(header["tone_bin"]), float(header["sndr_db"])
    except (KeyError, ValueError):
        raise curves.CurveError(f"{path} has no tone_bin and sndr_db in its header") from None
    if not BAND[0] <= tone_bin <= BAND[1]:
        raise curves.CurveError(f"{path} puts its tone at bin {tone_bin}, outside the band")

    rows = [line.split() for line in lines[1:]]
    if len(rows) != RECORD or any(len(row) != 2 for row in rows):
        raise curves.CurveError(f"{path} does not hold {RECORD} lines of two bits after its header")
    try:
        bits = np.array(rows, dtype=int)
    except ValueError:
        raise curves.CurveError(f"{path} holds a line that is not two bits") from None
    if not np.all(np.isin(bits, (-1, 1))):
        raise curves.CurveError(f"{path} holds a bit other than +1 or -1")
    return tone_bin, sndr_db, bits[:, 0] + 1j * bits[:, 1]


def worst_record(folder):
    """The record of the corner whose own header gives the lowest SNDR."""
    paths = sorted((pathlib.Path(folder) / "spec" / "model").glob("*/model_record.txt"))
    paths = [path for path in paths if "_sample_" not in path.parent.name]
    if not paths:
        raise curves.CurveError(f"{folder} holds no spec/model/CORNER/model_record.txt")
    found = [(read_record(path), path) for path in paths]
    return min(found, key=lambda entry: entry[0][1])


def draw(source, output, label):
    path = pathlib.Path(source)
    if path.is_dir():
        (tone_bin, sndr_db, record), path = worst_record(path)
    else:
        tone_bin, sndr_db, record = read_record(path)

    # a complex tone of amplitude A reads A^2 in its bin
    window = spectrum.blackman_harris(RECORD)
    power = np.abs(np.fft.fft(record * window)) ** 2 / window.sum() ** 2
    level = np.maximum(10 * np.log10(np.maximum(power, 1e-300)), FLOOR_DB)
    frequency = np.fft.fftfreq(RECORD, 1 / SAMPLE_MHZ)
    order = np.argsort(frequency)
    averaged = 10 * np.log10(np.maximum(power[order].reshape(-1, AVERAGED).mean(axis=1), 1e-300))
    centres = frequency[order].reshape(-1, AVERAGED).mean(axis=1)
    band = slice(BAND[0], BAND[1] + 1)
    edges = (frequency[BAND[0]], frequency[BAND[1]])
    tone_mhz = frequency[tone_bin]

    drawn, (whole, near) = curves.figure(ncols=2, gridspec_kw={"width_ratios": (1.4, 1)})
    whole.plot(centres, averaged, color="tab:blue", linewidth=0.8)
    whole.axvspan(*edges, color="orange", alpha=0.3, label="band")
    whole.plot(tone_mhz, level[tone_bin], marker="v", color="tab:red", linestyle="none", label="tone")
    whole.set_xlim(-SAMPLE_MHZ / 2, SAMPLE_MHZ / 2)
    whole.set_xlabel("Frequency (MHz)")
    whole.set_ylabel(f"Power (dBFS), mean of {AVERAGED} bins")
    whole.legend(loc="lower left")

    near.plot(frequency[band], level[band], color="tab:blue", linewidth=0.6)
    near.plot(tone_mhz, level[tone_bin], marker="v", color="tab:red", linestyle="none")
    near.set_xlim(*edges)
    near.set_xlabel("Frequency in the band (MHz)")
    near.set_ylabel("Power per bin (dBFS)")
    near.set_ylim(FLOOR_DB, 0)
    for axes in (whole, near):
        axes.grid(color="0.9", linewidth=0.5)
    corner = f" at {path.parent.name}" if path.parent.name not in ("", ".") else ""
    drawn.suptitle(f"Model{corner}, {RECORD} points, tone at bin {tone_bin} ({tone_mhz:.3f} MHz): "
                   f"SNDR {sndr_db:.1f} dB", fontsize=9)
    curves.save(drawn, output, label)


if __name__ == "__main__":
    curves.main(draw, "Spectrum of the model's long record at its worst corner.",
                "sign-off run folder, or a model_record.txt in it")
