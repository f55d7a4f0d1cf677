# ---------------------------------------------------------------------------
# test_datasheet_tables.py    generated tables of the README and datasheet
# ---------------------------------------------------------------------------
import importlib.util
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet" / "run"
LABEL = "the case run"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_tables as tables  # noqa: E402

specification = importlib.util.spec_from_file_location("results_main", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(specification)
specification.loader.exec_module(results)


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open rows\n"
                    "tolmer_iq:spec:model_sndr          the model bench (block benches at the corner, then 65536 "
                    "model points) is not built yet\n"
                    "tolmer_iq:spec:flow_*              the stock OpenROAD flow script of the controller is not built "
                    "yet, so no slack is printed\n"
                    "cint1_layout                       KLayout drawing of the first complex integrator\n")
    return path


def status_of(table, name):
    line = next(line for line in table.splitlines() if f"`{name}`" in line)
    return [cell.strip() for cell in line.strip("|").split("|")]


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
def test_first_words_keep_the_first_clause():
    assert tables.first_words("the model is not built yet, so no agree_db is printed") == \
        "the model is not built yet ..."
    assert tables.first_words("the bench (steps at 27 C, then at 85 C) is missing") == \
        "the bench (steps at 27 C, then at 85 C) is missing"
    assert tables.first_words("one two three four five", count=3) == "one two three ..."
    assert tables.first_words("one (two three four) five", count=2) == "one ..."


@pytest.mark.parametrize("row, values, expected", [
    ({"max": 35}, [11.0, 18.7, 14.3], 18.7),
    ({"max": 35}, [18.7, 11.0, 14.3], 18.7),
    ({"min": 38}, [61.0, 54.7, 63.1], 54.7),
    ({"min": 38}, [54.7, 61.0, 63.1], 54.7),
    ({"min": 0, "max": 10}, [1.0, 9.5, 4.0], 9.5),
    ({"min": 0, "max": 10}, [9.5, 0.2, 4.0], 0.2),
])
def test_worst_has_the_least_margin_in_either_order(row, values, expected):
    entries = [(f"corner{index}", value, "", "schematic") for index, value in enumerate(values)]
    assert tables.worst(row, entries)[1] == expected


def test_status_never_calls_a_pending_or_missing_row_met():
    row = {"name": "settling", "max": 35}
    met = [("tt", 11.0, "ns", "schematic")]
    assert tables.status(row, met, "the layout is not drawn, so nothing is extracted", "pass") == \
        "pending: the layout is not drawn ..."
    assert tables.status(row, [], None, None) == "no figure in this run"
    assert tables.status(row, met, None, None) == "met"
    assert tables.status(row, [("tt", 40.0, "ns", "schematic")], None, None) == "missed"
    assert tables.status(row, met, None, "fail") == "missed"
    assert tables.status(row | {"stretch": True}, [("tt", 40.0, "ns", "schematic")], None, None) == \
        "missed (stretch, gates nothing)"


def test_rows_of_the_case(pending):
    table = tables.rows_table(CASE, pending=pending)
    assert status_of(table, "settling")[3:] == ["19.96 ns", "ss_cold", "schematic", "met"]
    assert status_of(table, "settling_stretch")[-1] == "met (stretch)"
    assert status_of(table, "low_voltage_yield")[-1] == "missed"
    # measured and met in the run, but pending
    assert status_of(table, "model_sndr")[-1] == \
        "pending: the model bench (block benches at the corner, then 65536 model points) is not built yet"
    assert status_of(table, "model_sndr")[-2] == "model"
    assert status_of(table, "flow_hold_slack")[-1] == "pending: the stock OpenROAD flow script of the controller " \
                                                      "is not built yet ..."
    assert status_of(table, "startup")[3:] == ["", "", "schematic", "no figure in this run"]
    assert status_of(table, "logic_bench")[-2:] == ["RTL in Icarus", "no figure in this run"]
    assert status_of(table, "agreement")[-2] == "model and schematic"
    assert table.count("| ") > 20 and len(table.splitlines()) == 2 + 20


def test_layout_sentence_follows_the_netlists(tmp_path, pending):
    undrawn = tmp_path / "undrawn.toml"
    undrawn.write_text('include = "signoff/tolmer_iq.limits.toml"\n')
    assert "cint1's layout is not drawn yet" in tables.layout_sentence(CASE, pending, undrawn)
    other = tmp_path / "other"
    other.write_text("model          the model\n")
    assert "no block's layout is extracted" in tables.layout_sentence(CASE, other, undrawn)
    drawn = tmp_path / "drawn.toml"
    drawn.write_text('[[cell]]\nname = "cint1"\nlayout = "a.gds"\n[[cell]]\nname = "trimladder"\nlayout = "b.gds"\n')
    assert "extraction of cint1 and trimladder" in tables.layout_sentence(CASE, pending, drawn)
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("settling,tt,11.41,ns,schematic", "settling,tt,11.41,ns,c"))
    assert "extracted layout" in tables.layout_sentence(run, pending)
    assert "| extracted layout (c), schematic |" in tables.rows_table(run, pending=pending)


def test_garbled_values_fail(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("11.41", "fast"))
    with pytest.raises(tables.TableError):
        tables.run_values(run)


# ---------------------------------------------------------------------------
# Corners and samples
# ---------------------------------------------------------------------------
def test_corner_table_of_the_case():
    block = tables.corners_block(CASE, LABEL)
    assert "no startup and no swap bench, so their figures are left out" in block
    assert "| Trim code (knee of the residue) | 13 (11) | 11 (11) | 11 (11) | 14 (12) |" in block
    assert "| Agreement of model and transistors (dB) | none | none | none | none | at most 2.5 |" in block
    assert "| Power (mW), analog and controller | 0.516 (0.367, 0.149) | none | none | none | at most 1.7 at tt |" \
        in block
    assert "| Model SNDR, 65536 points (dB), trimmed (untrimmed) | 68.92 (41.50) |" in block


def test_swap_deck_code_is_read_from_its_pins(tmp_path):
    deck = tmp_path / "spec" / "swap" / "tt" / "run.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text("vtrim3   trim3 0 {1*vdd}\nvtrim2   trim2 0 0\nvtrim1   trim1 0 {1*vdd}\nvtrim0   trim0 0 {1*vdd}\n")
    assert tables.swap_code(tmp_path, ["tt"]) == 11


def test_samples_name_the_failing_die():
    text = tables.samples_block(CASE, LABEL)
    assert "Of the 3 mismatch samples of the case run at ss_cold" in text
    assert "2 settle at both temperatures, a share of 0.67 against the row's 0.95." in text
    assert "Sample 2, trimmed to code 14 (knee 12), takes 38.74 ns at -20 C and does not settle within the 40 ns " \
           "phase at 85 C." in text
    assert "The slowest sample that passes, 1, takes 20.14 ns at -20 C." in text


def test_a_cut_sample_log_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    (run / "spec" / "settle" / "ss_cold_sample_3" / "command.log").write_text("settle_cold_ns = 17.49\n")
    with pytest.raises(tables.TableError):
        tables.samples_block(run, LABEL)


# ---------------------------------------------------------------------------
# One command for both documents
# ---------------------------------------------------------------------------
def documents(tmp_path):
    readme, datasheet = tmp_path / "README.md", tmp_path / "datasheet.md"
    readme.write_text("".join(f"# {name}\n{start}\nold\n{end}\n" for name, (start, end) in
                              {"results": (results.START, results.END), "cpu": (results.CPU_START, results.CPU_END),
                               "spectrum": results.markers("spectrum"), "corners": results.markers("corners"),
                               "layout": results.markers("layout")}.items())
                     + "kept\n")
    datasheet.write_text("# sheet\n" + "".join("{}\nold\n{}\n".format(*results.markers(name))
                                               for name in ("rows", "corners", "samples", "curves", "layout"))
                         + "kept\n")
    return readme, datasheet


def test_one_command_rewrites_both_documents(tmp_path):
    readme, datasheet = documents(tmp_path)
    results.main(str(CASE), LABEL, readme=readme, datasheet=datasheet)
    for path in (readme, datasheet):
        text = path.read_text()
        assert "\nold\n" not in text and text.endswith("kept\n")
        assert LABEL in text
    sheet = datasheet.read_text()
    assert "![Spectrum of the model's 65536-point record](model_spectrum.png)" in sheet
    assert "The search found knee 11 and code 13 at tt; knee 11 and code 11 at ss_cold" in sheet
    assert " | `settling`: Settling to 1 mV of final" in sheet
    assert "103 cells with 1802 um2 of cell area and 0 violations" in sheet
    assert "| Trim code (knee of the residue) |" in readme.read_text()
    # the cint1 configuration's run beside it: wiring summed per net, settling per corner
    assert "| 5.0 to 25.0 fF |" in readme.read_text() and "| 2.0 to 12.0 fF |" in readme.read_text()
    assert "cint1_settle at ss_hot (row: at most 35 ns) | | | 34.50 ns |" in readme.read_text()
    assert "![Layout of cint1](layout_cint1.png)" in sheet


def test_a_missing_marker_stops_before_writing(tmp_path):
    readme, datasheet = documents(tmp_path)
    datasheet.write_text(datasheet.read_text().replace("<!-- end of samples -->", ""))
    before = readme.read_text()
    with pytest.raises(SystemExit):
        results.main(str(CASE), LABEL, readme=readme, datasheet=datasheet)
    assert readme.read_text() == before


def test_model_spectrum_is_not_drawn_without_a_record(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    shutil.rmtree(run / "spec" / "model")
    block = tables.figures_block(run, LABEL)
    assert "model_spectrum.png" not in block
    assert "Not drawn yet" in block
