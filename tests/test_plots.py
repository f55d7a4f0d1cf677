# ---------------------------------------------------------------------------
# test_plots.py    datasheet curves from a small run folder
# ---------------------------------------------------------------------------
import importlib.util
import math
import pathlib
import shutil
import struct
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet" / "run"
sys.path.insert(0, str(ROOT / "doc"))


def script(name):
    specification = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def draw(name, source, output, label="test case"):
    return subprocess.run([sys.executable, str(ROOT / "doc" / f"{name}.py"), str(source), str(output),
                           *(["--label", label] if name != "spectrum" else [])],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24]), len(data)


@pytest.fixture
def run(tmp_path):
    """A copy of the case run folder that a test may damage."""
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


def truncate(path, keep):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:int(len(lines) * keep)]))


# ---------------------------------------------------------------------------
# Every curve of the case
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, source", [
    ("spectrum", CASE / "spec" / "modulator" / "tt" / "bits.txt"),
    ("model_spectrum", CASE),
    ("settling_curve", CASE),
    ("trim_curve", CASE),
    ("layout_curve", CASE),
])
def test_case_draws_a_small_png(tmp_path, name, source):
    output = tmp_path / "curve.png"
    done = draw(name, source, output)
    assert done.returncode == 0, done.stderr
    (width, height), size = png_size(output)
    if name != "spectrum":
        assert (width, height) == (600, 400)
        assert size < 60_000


@pytest.mark.parametrize("name, cut, keep", [
    ("spectrum", "spec/modulator/tt/bits.txt", 0.7),
    ("model_spectrum", "spec/model/tt/model_record.txt", 0.6),
    ("settling_curve", "spec/settle/ss_cold/settle_reference_-20C.txt", 0.8),
    ("trim_curve", "spec/settle/ff_hot/command.log", 0.7),
    ("trim_curve", "spec/settle/ff_hot/command.log", 0.3),
])
def test_truncated_input_fails_and_draws_nothing(tmp_path, run, name, cut, keep):
    truncate(run / cut, keep)
    output = tmp_path / "curve.png"
    done = draw(name, run / cut if name == "spectrum" else run, output)
    assert done.returncode != 0
    assert done.stderr.strip()
    assert not output.exists()


@pytest.mark.parametrize("name", ["model_spectrum", "settling_curve", "trim_curve"])
def test_missing_input_fails(tmp_path, name):
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    done = draw(name, tmp_path / "empty", tmp_path / "curve.png")
    assert done.returncode != 0 and done.stderr.strip()
    assert not (tmp_path / "curve.png").exists()


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
def test_settling_times_match_the_exponentials():
    curve = script("settling_curve")
    _, found = curve.traces(CASE / "spec" / "settle" / "ss_cold" / "settle_reference_-20C.txt")
    # each path is final (1 - exp(-t / tau)), in 1 mV after tau ln(300)
    for key, tau in (("int1i", 2.0), ("int1q", 2.5), ("int2i", 3.0), ("int2q", 3.5)):
        assert found[key][2] == pytest.approx(tau * math.log(300), abs=0.02)
    assert found["int2i"][1] == pytest.approx(-0.3, abs=1e-6)


def test_worst_corner_is_taken_from_the_settling_row_in_either_order(run):
    curve = script("settling_curve")
    table = run / "spec" / "settle" / "ss_cold" / "settle_reference_-20C.txt"
    shutil.copy(table, run / "spec" / "settle" / "tt" / "settle_reference_27C.txt")
    values = run / "spec" / "values.csv"
    text = values.read_text()
    assert curve.worst_table(run).parent.name == "ss_cold"
    values.write_text(text.replace("settling,tt,11.41", "settling,tt,31.41"))
    assert curve.worst_table(run).parent.name == "tt"


def test_garbled_table_fails(run):
    curve = script("settling_curve")
    table = run / "spec" / "settle" / "ss_cold" / "settle_reference_-20C.txt"
    lines = table.read_text().splitlines()
    lines[200] = lines[200].replace("e-01", "e-0x", 1)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        curve.traces(table)


# ---------------------------------------------------------------------------
# Trim residue
# ---------------------------------------------------------------------------
def test_trim_log_gives_codes_ringing_and_choice():
    curve = script("trim_curve")
    found = curve.read_log(CASE / "spec" / "settle" / "ss_cold" / "command.log")
    assert sorted(found["residues"]) == [7, 8, 11, 12, 13]
    assert found["residues"][13] == ((-69.10, -68.20), True)
    assert found["residues"][12][1] is False
    assert found["one_sign"] == {9: False, 14: True}
    assert (found["knee"], found["code"], found["corner"]) == (11, 11, "ss_cold")


@pytest.mark.parametrize("line", [
    "# trim code 12: r -67.45 dBc, ring 0.210 mV, reset 0.003 mV",
    "# trim code 12: r -67.45 / -67.75 dBc, ring 0.210 mV, reset 0.003 mV",
    "# trim: knee at code 12, code 14 at ss_cold",
])
def test_garbled_or_repeated_trim_lines_fail(tmp_path, line):
    curve = script("trim_curve")
    log = tmp_path / "command.log"
    log.write_text((CASE / "spec" / "settle" / "ss_cold" / "command.log").read_text() + line + "\n")
    with pytest.raises(curve.curves.CurveError):
        curve.read_log(log)


def test_chosen_code_needs_a_residue(tmp_path):
    curve = script("trim_curve")
    log = tmp_path / "command.log"
    text = (CASE / "spec" / "settle" / "tt" / "command.log").read_text()
    log.write_text(text.replace("code 13 at tt", "code 14 at tt"))
    with pytest.raises(curve.curves.CurveError):
        curve.read_log(log)


# ---------------------------------------------------------------------------
# Model spectrum
# ---------------------------------------------------------------------------
def test_model_record_holds_the_ideal_loop():
    curve = script("model_spectrum")
    tone_bin, sndr, record = curve.read_record(CASE / "spec" / "model" / "tt" / "model_record.txt")
    assert tone_bin == 16649 and len(record) == 65536
    assert curve.spectrum.windowed_sndr(record, tone_bin, curve.BAND) == pytest.approx(sndr, abs=0.01)
    # the ideal loop at the prime bin lies between 67.3 dB and 68.9 dB over tone phase
    assert 67.0 < sndr < 69.5


def test_lowest_header_is_drawn_in_either_order(run):
    curve = script("model_spectrum")
    record = run / "spec" / "model" / "tt" / "model_record.txt"
    lines = record.read_text().splitlines(keepends=True)
    other = run / "spec" / "model" / "ss_cold" / "model_record.txt"
    other.parent.mkdir()
    other.write_text("# tone_bin 16649 sndr_db 60.0\n" + "".join(lines[1:]))
    assert curve.worst_record(run)[1].parent.name == "ss_cold"
    other.write_text("# tone_bin 16649 sndr_db 75.0\n" + "".join(lines[1:]))
    assert curve.worst_record(run)[1].parent.name == "tt"


@pytest.mark.parametrize("header, row", [
    ("# tone_bin 16649\n", None),
    ("# tone_bin 40000 sndr_db 60.0\n", None),
    (None, "1 0\n"),
    (None, "1 -1 1\n"),
])
def test_bad_header_or_bits_fail(tmp_path, header, row):
    curve = script("model_spectrum")
    lines = (CASE / "spec" / "model" / "tt" / "model_record.txt").read_text().splitlines(keepends=True)
    if header:
        lines[0] = header
    if row:
        lines[5000] = row
    path = tmp_path / "model_record.txt"
    path.write_text("".join(lines))
    with pytest.raises(curve.curves.CurveError):
        curve.read_record(path)


def test_layout_needs_the_flow_picture(run, tmp_path):
    shutil.rmtree(run / "spec" / "flow")
    done = draw("layout_curve", run, tmp_path / "layout.png")
    assert done.returncode != 0 and "not one" in done.stderr
    assert not (tmp_path / "layout.png").exists()


def test_layout_refuses_a_broken_picture(run, tmp_path):
    picture = next((run / "spec" / "flow").glob("*/orfs/reports/ihp-sg13g2/ctrl/base/final_all.webp.png"))
    picture.write_bytes(picture.read_bytes()[:100])
    done = draw("layout_curve", run, tmp_path / "layout.png")
    assert done.returncode != 0
    assert not (tmp_path / "layout.png").exists()
