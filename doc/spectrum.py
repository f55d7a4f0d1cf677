#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spectrum.py    PNG spectrum of a modulator bit record
# ---------------------------------------------------------------------------
import pathlib
import struct
import sys
import zlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import spectrum  # noqa: E402

WIDTH, HEIGHT = 800, 440
LEFT, RIGHT, TOP, BOTTOM = 64, 16, 40, 44
FLOOR_DB = -120
WHITE, BLACK, GREY, BAND, STEM, TONE = (255, 255, 255), (0, 0, 0), (215, 215, 215), (255, 236, 200), (40, 80, 160), (200, 40, 40)

# 5 x 7 glyphs, one string of five bits per row
GLYPHS = {
    "0": "01110 10001 10011 10101 11001 10001 01110", "1": "00100 01100 00100 00100 00100 00100 01110",
    "2": "01110 10001 00001 00010 00100 01000 11111", "3": "11110 00001 00001 01110 00001 00001 11110",
    "4": "00010 00110 01010 10010 11111 00010 00010", "5": "11111 10000 11110 00001 00001 10001 01110",
    "6": "00110 01000 10000 11110 10001 10001 01110", "7": "11111 00001 00010 00100 01000 01000 01000",
    "8": "01110 10001 10001 01110 10001 10001 01110", "9": "01110 10001 10001 01111 00001 00010 01100",
    "-": "00000 00000 00000 11111 00000 00000 00000", ".": "00000 00000 00000 00000 00000 01100 01100",
    " ": "00000 00000 00000 00000 00000 00000 00000", "d": "00001 00001 01101 10011 10001 10011 01101",
    "B": "11110 10001 10001 11110 10001 10001 11110", "F": "11111 10000 10000 11110 10000 10000 10000",
    "S": "01111 10000 10000 01110 00001 00001 11110", "N": "10001 11001 10101 10011 10001 10001 10001",
    "D": "11100 10010 10001 10001 10001 10010 11100", "R": "11110 10001 10001 11110 10100 10010 10001",
    "I": "01110 00100 00100 00100 00100 00100 01110", "b": "10000 10000 10110 11001 10001 10001 11110",
    "i": "00100 00000 01100 00100 00100 00100 01110", "n": "00000 00000 10110 11001 10001 10001 10001",
}


def read_bits(path):
    """The analysed 256-point complex record of a bits.txt written by the modulator bench."""
    try:
        rows = [line.split() for line in pathlib.Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise spectrum.RecordError(f"cannot read {path}: {error}") from None
    if any(len(row) != 2 for row in rows) or len(rows) < spectrum.DISCARD + spectrum.RECORD:
        raise spectrum.RecordError(f"{path} does not hold {spectrum.DISCARD + spectrum.RECORD} lines of two bits")
    try:
        bits = np.array([[int(word) for word in row] for row in rows])
    except ValueError:
        raise spectrum.RecordError(f"{path} holds a line that is not two bits") from None
    record = spectrum.complex_output(bits[:, 0], bits[:, 1])
    return record[spectrum.DISCARD:spectrum.DISCARD + spectrum.RECORD]


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def text(image, x, y, string, colour=BLACK, scale=2):
    for index, character in enumerate(string):
        rows = GLYPHS[character].split()
        for row, bits in enumerate(rows):
            for column, bit in enumerate(bits):
                if bit == "1":
                    left, top = x + (index * 6 + column) * scale, y + row * scale
                    image[top:top + scale, left:left + scale] = colour


def text_width(string, scale=2):
    return len(string) * 6 * scale


def draw(record):
    """An RGB image of the record's bin powers in dBFS, with the band shaded and the tone in red."""
    power = spectrum.bin_powers(record)
    figures = spectrum.short_record_figures(record)
    with np.errstate(divide="ignore"):
        level = np.maximum(10 * np.log10(power), FLOOR_DB)
    image = np.full((HEIGHT, WIDTH, 3), WHITE, dtype=np.uint8)
    plot_width, plot_height = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def x_of(k):
        return LEFT + int(round((k + 0.5) * plot_width / spectrum.RECORD))

    def y_of(db):
        return TOP + int(round(-db / -FLOOR_DB * plot_height))

    # band and grid
    image[TOP:TOP + plot_height, x_of(spectrum.BAND_BINS[0]) - 2:x_of(spectrum.BAND_BINS[-1]) + 3] = BAND
    for db in range(0, FLOOR_DB - 1, -20):
        image[y_of(db), LEFT:LEFT + plot_width] = GREY
        label = str(db)
        text(image, LEFT - 8 - text_width(label), y_of(db) - 7, label)
    for k in range(0, spectrum.RECORD + 1, 32):
        x = LEFT + k * plot_width // spectrum.RECORD
        image[TOP:TOP + plot_height, x] = GREY
        text(image, x - text_width(str(k)) // 2, TOP + plot_height + 8, str(k))

    # stems
    for k in range(spectrum.RECORD):
        colour = TONE if k == spectrum.TONE_BIN else STEM
        image[y_of(level[k]):TOP + plot_height, x_of(k)] = colour

    # frame and labels
    image[TOP, LEFT:LEFT + plot_width] = BLACK
    image[TOP + plot_height, LEFT:LEFT + plot_width] = BLACK
    image[TOP:TOP + plot_height + 1, LEFT] = BLACK
    image[TOP:TOP + plot_height + 1, LEFT + plot_width] = BLACK
    text(image, LEFT, 12, f"SNDR {figures['sndr_db']:.1f} dB   SIR {figures['sir_db']:.1f} dB")
    text(image, WIDTH - RIGHT - text_width("dBFS"), 12, "dBFS")
    text(image, WIDTH - RIGHT - text_width("bin"), HEIGHT - 16, "bin")
    return image


def png(image):
    """PNG bytes of an RGB image (8 bits a channel, no filtering)."""
    height, width, _ = image.shape

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))

    rows = b"".join(b"\x00" + image[row].tobytes() for row in range(height))
    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    return b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(rows, 9)) + chunk(b"IEND", b"")


def main(bits, output):
    pathlib.Path(output).write_bytes(png(draw(read_bits(bits))))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: doc/spectrum.py BITS_TXT OUTPUT_PNG")
    try:
        main(*sys.argv[1:])
    except spectrum.RecordError as error:
        sys.exit(f"spectrum: {error}")
