# ---------------------------------------------------------------------------
# test_spectrum_png.py    spectrum figure of a bit record
# ---------------------------------------------------------------------------
import importlib.util
import pathlib
import struct
import zlib

import numpy as np
import pytest

from measure import spectrum

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "doc/spectrum.py"
specification = importlib.util.spec_from_file_location("spectrum_png", SCRIPT)
figure = importlib.util.module_from_spec(specification)
specification.loader.exec_module(figure)


def tone_record(amplitude=0.5, bin_number=spectrum.TONE_BIN):
    n = np.arange(spectrum.RECORD)
    return amplitude * np.exp(2j * np.pi * bin_number * n / spectrum.RECORD)


def test_png_holds_the_image_it_was_given():
    image = figure.draw(tone_record())
    data = figure.png(image)
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert (width, height) == (figure.WIDTH, figure.HEIGHT)
    length = struct.unpack(">I", data[33:37])[0]
    rows = zlib.decompress(data[41:41 + length])
    assert len(rows) == height * (1 + 3 * width)
    assert rows[1:1 + 3 * width] == image[0].tobytes()


def test_tone_stem_reaches_its_level_in_its_own_bin():
    image = figure.draw(tone_record(0.5, 65) + tone_record(0.01, 100))
    plot_width = figure.WIDTH - figure.LEFT - figure.RIGHT
    plot_height = figure.HEIGHT - figure.TOP - figure.BOTTOM
    column = figure.LEFT + int(round(65.5 * plot_width / spectrum.RECORD))
    top = figure.TOP + int(round(6.02 / -figure.FLOOR_DB * plot_height))
    assert tuple(image[top + 2, column]) == figure.TONE
    assert tuple(image[top - 2, column]) != figure.TONE
    # a -40 dBFS bin stands lower than the tone
    column = figure.LEFT + int(round(100.5 * plot_width / spectrum.RECORD))
    assert tuple(image[top + 2, column]) == figure.WHITE
    assert tuple(image[figure.TOP + int(round(42 / -figure.FLOOR_DB * plot_height)), column]) == figure.STEM


def test_short_or_garbled_bits_fail(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("1 0\n" * 100)
    with pytest.raises(spectrum.RecordError):
        figure.read_bits(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 0\n" * 200 + "1 2\n" + "0 1\n" * 100)
    with pytest.raises(spectrum.RecordError):
        figure.read_bits(garbled)
    with pytest.raises(spectrum.RecordError):
        figure.read_bits(tmp_path / "missing.txt")
