# ---------------------------------------------------------------------------
# test_phases.py    bench phase table against the controller RTL
# ---------------------------------------------------------------------------
import pathlib
import re
import subprocess

import pytest

from benches import phases

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests/cases/ctrl_edges_tb.sv"
COLUMNS = ["hold1", "hold2", "phi_int", "samp_top", "samp_bot", "cmp_clk", "st0", "st1", "st2", "st3"]
CONVERSIONS = 12


def rtl_changes(tmp_path):
    """Every output change of the controller in Icarus, as {signal: [(time_ns, level)]} and the reset levels."""
    image = tmp_path / "ctrl_edges.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ctrl_edges_tb", "-o", str(image), str(BENCH), str(ROOT / "rtl/ctrl.sv")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in done.stdout.splitlines() if re.fullmatch(r"\d+( [01]){10}", line.strip())]
    assert len(rows) > 50, f"the controller bench printed {len(rows)} rows"
    reset = dict(zip(COLUMNS, (int(bit) for bit in rows[0][1:])))
    changes = {signal: [] for signal in COLUMNS}
    for previous, row in zip(rows, rows[1:]):
        for index, signal in enumerate(COLUMNS):
            if previous[index + 1] != row[index + 1]:
                changes[signal].append((int(row[0]) / 1000, int(row[index + 1])))
    return reset, changes


def test_table_follows_the_controller(tmp_path):
    reset, changes = rtl_changes(tmp_path)
    first = changes["hold1"][0][0]
    table = phases.transitions(CONVERSIONS, first_ns=first)
    end = first + CONVERSIONS * phases.PERIOD_NS
    for signal in COLUMNS:
        expected = [change for change in table[signal] if change[0] > 0]
        seen = [(time, level) for time, level in changes[signal] if time < end]
        assert seen == [(pytest.approx(time, abs=1e-6), level) for time, level in expected], signal
        assert reset[signal] == (table[signal][0][1] if table[signal] and table[signal][0][0] == 0 else 0), signal


def test_held_conversion_keeps_integrating_with_the_same_history():
    plain = phases.transitions(3)
    held = phases.transitions(3, hold_from=2)
    start = phases.LEAD_NS + 2 * phases.PERIOD_NS
    for signal in phases.SIGNALS:
        before = [change for change in plain[signal] if change[0] < start]
        assert [change for change in held[signal] if change[0] < start] == before, signal
        after = [change for change in held[signal] if change[0] >= start]
        integrating = signal in ("hold1", "hold2", "phi_int")
        swapped = [change for change in plain[signal] if change[0] == start and signal in phases.STATE_LINES]
        assert after == ([(start, 1)] if integrating else swapped), signal


def test_pwl_edges_are_centred_ramps():
    text = phases.pwl([(0.0, 1), (30.0, 0), (75.0, 1)])
    assert text == "pwl(0n {vdd} 29.95n {vdd} 30.05n 0 74.95n 0 75.05n {vdd})"
    assert phases.pwl([(0.0, 1)]) == "{vdd}"
    assert phases.pwl([]) == "0"


def test_state_zero_is_set_before_conversion_zero():
    table = phases.transitions(2)
    assert table["st0"] == [(0.0, 1), (phases.LEAD_NS + phases.PERIOD_NS, 0)]
    assert table["st1"] == [(phases.LEAD_NS + phases.PERIOD_NS, 1)]


def test_impossible_requests_fail():
    with pytest.raises(ValueError):
        phases.transitions(0)
    with pytest.raises(ValueError):
        phases.transitions(2, hold_from=2)
    with pytest.raises(ValueError):
        phases.pwl([(10.0, 1), (10.05, 0)])


def test_marks_hold_the_level_and_never_fall_in_a_ramp():
    text = phases.pwl([(0.0, 0), (10.0, 1), (65.0, 0)], marks=[20.0, 95.0])
    assert text == "pwl(0n 0 9.95n 0 10.05n {vdd} 20n {vdd} 64.95n {vdd} 65.05n 0 95n 0)"
    with pytest.raises(ValueError):
        phases.pwl([(0.0, 0), (10.0, 1)], marks=[10.02])


def test_buffers_follow_the_top_level():
    text = (ROOT / "circuits/qbpdsm.spice").read_text()
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[5].startswith("sg13g2_buf_") and words[2] in phases.SIGNALS:
            found[words[2]] = words[5]
    assert found == phases.BUFFERS
