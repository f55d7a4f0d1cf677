# ---------------------------------------------------------------------------
# test_logic.py    logic bench parser on whole, cut and garbled records
# ---------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import logic  # noqa: E402

FAILURES = ["FAIL phi_int at 72.500 ns (conversion 0 + 40.000 ns): no edge, expected a fall",
            "FAIL samp_top at 77.500 ns (conversion 0 + 45.000 ns): high from 77.500 to 87.500 ns with phi_int high "
            "from 32.500 to 82.500 ns, expected no overlap",
            "FAIL state at 97.500 ns (conversion 0 + 65.000 ns): moved with hold1 1 and hold2 0, expected every pair open"]


def record(failures=(), unknown=(), before=13, conversions=40):
    return "\n".join([*failures, *unknown,
                      f"ctrl_tb: unknown before reset {before}",
                      f"ctrl_tb: conversions {conversions}",
                      "ctrl_tb: edges 716",
                      f"ctrl_tb: failures {len(failures)}",
                      f"ctrl_tb: unknown outputs {len(unknown)}",
                      "ctrl_tb: end"]) + "\n"


def test_counts_follow_the_printed_lines():
    assert logic.parse(record()) == {"failures": 0, "unknown_outputs": 0}
    found = logic.parse(record(FAILURES, ["UNKNOWN dout_i at 6.300 ns: x after reset"]))
    assert found == {"failures": 3, "unknown_outputs": 1}


@pytest.mark.parametrize("keep", [0, 1, 3, 6])
def test_cut_record_is_refused(keep):
    lines = record(FAILURES).splitlines()
    with pytest.raises(logic.TestbenchError):
        logic.parse("\n".join(lines[:keep]))


@pytest.mark.parametrize("text", [
    "",
    record().replace("ctrl_tb: failures 0\n", ""),
    record().replace("ctrl_tb: unknown outputs 0\n", ""),
    record(FAILURES).replace("ctrl_tb: failures 3", "ctrl_tb: failures 0"),
    record().replace("ctrl_tb: end\n", "ctrl_tb: end\nctrl_tb: failures 0\n"),
    record().replace("ctrl_tb: edges", "VCD info: dumpfile opened\nctrl_tb: edges"),
    record(before=0),
    record(conversions=12),
    "ctrl_tb: time limit at 20000.000 ns\n",
])
def test_garbled_or_short_record_is_refused(text):
    with pytest.raises(logic.TestbenchError):
        logic.parse(text)


def test_real_run_cut_short_is_refused(tmp_path):
    text = logic.simulate(tmp_path)
    assert set(logic.parse(text)) == {"failures", "unknown_outputs"}
    with pytest.raises(logic.TestbenchError):
        logic.parse(text[: len(text) // 2])


def test_missing_simulator_exits_without_figures(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(BENCHES / "logic.py")], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout and "unknown_outputs =" not in done.stdout
    assert "iverilog is not on the path" in done.stderr
