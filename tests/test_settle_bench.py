# ---------------------------------------------------------------------------
# test_settle_bench.py    settle and startup figures on synthetic runs
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import macro  # noqa: E402
import settle  # noqa: E402
import startup  # noqa: E402
import steps  # noqa: E402
from measure import waveform  # noqa: E402

EXTRACTED = (pathlib.Path(__file__).resolve().parent / "cases/extracted_cint1.spice").read_text()

VOCM = 0.27
TAU = 3e-9


def synthetic_run(plan, tau=TAU, flip=None):
    """Outputs that leave vocm at each conversion start and reach the plan's steps with time constant tau."""
    first, measured = settle.starts()
    time = np.linspace(0, measured + 161e-9, 29101)
    columns = {"v(xdut.vocm)": np.full_like(time, VOCM)}
    for stage, path in settle.PATHS:
        before = plan.int1_start if stage == 1 else plan.int2_start
        after = plan.int1_step if stage == 1 else plan.int2_step
        before, after = (before.real, after.real) if path == "i" else (before.imag, after.imag)
        if (stage, path) == flip:
            after = -after
        # each output rests at vocm in reset, which starts once the conversion's pairs have opened
        integrating = (time >= first) & (time < first + 50e-9)
        trace = np.where(integrating, before * (1 - np.exp(-(time - first) / tau)), 0.0)
        trace = np.where(time >= measured, after * (1 - np.exp(-(time - measured) / tau)), trace)
        columns[macro.output(stage, path, "p")] = VOCM + trace / 2
        columns[macro.output(stage, path, "n")] = VOCM - trace / 2
    return time, columns


@pytest.fixture
def plan():
    return steps.plan(*settle.STEP_SETS["reference"])


def test_settling_of_an_exponential_step(plan):
    figures = settle.step_figures(plan, synthetic_run(plan))
    for key, entry in figures.items():
        assert entry["step_mv"] == 300
        assert entry["settle_ns"] == pytest.approx(TAU * np.log(0.3 / 1e-3) * 1e9, abs=0.02), key
        assert entry["error_uv"] == pytest.approx(0.3 * np.exp(-40e-9 / TAU) * 1e6, rel=0.01), key
        assert entry["ring_mv"] == pytest.approx(0.3 * np.exp(-35e-9 / TAU) * 1e3, rel=0.01), key


def test_a_slow_path_reads_the_phase_length(plan):
    figures = settle.step_figures(plan, synthetic_run(plan, tau=12e-9))
    assert figures["int1i"]["settle_ns"] == settle.PHASE_NS


def test_a_step_of_the_wrong_sign_stops_the_bench(plan):
    with pytest.raises(waveform.WaveformError):
        settle.step_figures(plan, synthetic_run(plan, flip=(2, "q")))


def test_side_figures_find_reset_movement_changeover_and_common_mode(plan):
    time, columns = synthetic_run(plan)
    first, measured = settle.starts()
    late = (time > measured - 5e-9) & (time < measured)
    columns[macro.output(2, "i", "n")] = columns[macro.output(2, "i", "n")] + np.where(late, 0.4e-3 * np.sin(2 * np.pi * 1e9 * time), 0)
    edge = first + settle.OPENS_NS[1] * 1e-9
    spike = np.interp(time, [edge, edge + 1e-9, edge + 2e-9], [0, 0.025, 0], left=0, right=0)
    columns[macro.output(1, "q", "p")] = columns[macro.output(1, "q", "p")] + spike
    columns[macro.output(1, "i", "p")] = columns[macro.output(1, "i", "p")] + 0.03
    reset, changeover, common_mode = settle.side_figures((time, columns))
    assert reset["int2in"] == pytest.approx(0.8, rel=0.01)
    assert max(value for key, value in reset.items() if key != "int2in") < 0.01
    assert changeover["int1qp"] == pytest.approx(25.0, rel=0.01)
    assert common_mode["int1i"] == pytest.approx(15.0, rel=1e-3)
    assert common_mode["int2q"] == pytest.approx(0.0, abs=1e-6)


def test_step_table_takes_the_worse_path_in_both_orders():
    figures = {"int1i": {"step_mv": 100, "settle_ns": 9.0, "error_uv": 2.0},
               "int1q": {"step_mv": 200, "settle_ns": 14.0, "error_uv": 3.0},
               "int2i": {"step_mv": 100, "settle_ns": 17.0, "error_uv": 5.0},
               "int2q": {"step_mv": 200, "settle_ns": 12.0, "error_uv": 1.0}}
    for ordered in (figures, dict(reversed(list(figures.items())))):
        table = settle.step_table(ordered)
        assert table["settle_100mv_ns"] == 17.0
        assert table["settle_200mv_ns"] == 14.0
        assert table["settle_100mv_int1_ns"] == 9.0
        assert table["error_200mv_int2_uv"] == 1.0


def test_by_integrator_names_and_worst_in_both_orders():
    table = {"int1i": 15.0, "int1q": 16.0, "int2i": 18.0, "int2q": 12.0}
    for ordered in (table, dict(reversed(list(table.items())))):
        picked = settle.by_integrator(ordered, "settle")
        assert picked == {"settle": (18.0, "int2i"), "settle_int1": (16.0, "int1q"), "settle_int2": (18.0, "int2i")}


def test_yield_needs_both_temperatures():
    assert settle.yield_pass([20.0, 30.0]) == 1.0
    assert settle.yield_pass([36.0, 20.0]) == 0.0
    assert settle.yield_pass([20.0, 36.0]) == 0.0
    assert settle.yield_pass([35.0, 35.0]) == 1.0
    with pytest.raises(waveform.WaveformError):
        settle.yield_pass([20.0, float("nan")])
    with pytest.raises(waveform.WaveformError):
        settle.yield_pass([])


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------
def startup_run(bias_tau, ringing_until):
    starts = startup.conversion_starts()
    time = np.linspace(0, starts[-1] + 100e-9, 60001)
    ramp = startup.RAMP_NS * 1e-9
    columns = {}
    for node, level in zip(startup.BIAS, (0.75, 0.45, 0.27)):
        columns[f"v({node})"] = np.where(time < ramp, level * time / ramp, level - 0.05 * np.exp(-(time - ramp) / bias_tau))
    wobble = np.where(time < ringing_until, 2e-3 * np.sin(2 * np.pi * 200e6 * time), 0)
    for node in startup.HALVES:
        columns[f"v({node})"] = 0.27 + wobble
    return time, columns, starts


def test_startup_reads_the_later_of_bias_and_reset_movement():
    # 50 mV decaying with 100 ns reaches 1 mV after 391 ns; the wobble stops at 1.05 us
    time, columns, starts = startup_run(100e-9, 0.0)
    expected = min(start for start in starts if start + 95e-9 - startup.RAMP_NS * 1e-9 > 100e-9 * np.log(50))
    assert startup.settle_time(time, columns, starts) == pytest.approx((expected - startup.RAMP_NS * 1e-9) * 1e6)
    time, columns, starts = startup_run(100e-9, 1.05e-6)
    expected = min(start for start in starts if start + 95e-9 > 1.05e-6)
    assert startup.settle_time(time, columns, starts) == pytest.approx((expected - startup.RAMP_NS * 1e-9) * 1e6)


def test_startup_never_settled_reads_past_the_row():
    time, columns, starts = startup_run(100e-9, 10e-6)
    assert startup.settle_time(time, columns, starts) > 2.0


def test_startup_truncated_record_fails():
    time, columns, starts = startup_run(100e-9, 0.0)
    keep = time < starts[-1]
    with pytest.raises(waveform.WaveformError):
        startup.settle_time(time[keep], {name: values[keep] for name, values in columns.items()}, starts)


def test_startup_repeats_a_stopped_run_once_with_a_tighter_tolerance(monkeypatch, tmp_path):
    calls = []

    def run(corner, name, lines, minutes):
        calls.append(next(line for line in lines if line.startswith(".option")))
        if len(calls) == 1:
            raise startup.common.SimulationError(f"{name} failed (Timestep too small)")

    (tmp_path / "cells.spice").write_text(EXTRACTED)

    class Corner:
        vdd, folder, header, netlist, kit_cells = 1.08, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", ""

    monkeypatch.setattr(startup.common, "run", run)
    monkeypatch.setattr(startup.waveform, "read_table", lambda path, names: path.name)
    assert startup.simulate(Corner(), 0) == "startup_code0_retry.txt"
    assert calls == [".option reltol=0.001 klu", ".option reltol=0.0005 klu"]


def test_startup_stops_on_a_second_failure_or_another_error(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)

    class Corner:
        vdd, folder, header, netlist, kit_cells = 1.08, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", ""

    def always(corner, name, lines, minutes):
        raise startup.common.SimulationError(f"{name} failed (Timestep too small)")

    monkeypatch.setattr(startup.common, "run", always)
    with pytest.raises(startup.common.SimulationError):
        startup.simulate(Corner(), 0)

    calls = []

    def other(corner, name, lines, minutes):
        calls.append(name)
        raise startup.common.SimulationError(f"{name} failed (error)")

    monkeypatch.setattr(startup.common, "run", other)
    with pytest.raises(startup.common.SimulationError):
        startup.simulate(Corner(), 0)
    assert calls == ["startup_code0"]


def test_modulator_repeats_a_stopped_run_once_at_a_lower_xtrtol(monkeypatch, tmp_path):
    import modulator
    calls = []

    def run(corner, name, lines, minutes):
        calls.append(next(line for line in lines if line.startswith("set xtrtol")))
        if len(calls) == 1:
            raise modulator.common.SimulationError(f"{name} failed (Timestep too small)")

    monkeypatch.setattr(modulator, "deck", lambda corner, clocks, code, table, xtrtol=7: [f"set xtrtol={xtrtol}"])
    monkeypatch.setattr(modulator.common, "run", run)
    modulator.simulate(None, 32, 14)
    assert calls == ["set xtrtol=7", "set xtrtol=3"]


def test_modulator_stops_on_any_other_failure(monkeypatch):
    import modulator

    def run(corner, name, lines, minutes):
        raise modulator.common.SimulationError(f"{name} failed (error)")

    monkeypatch.setattr(modulator, "deck", lambda corner, clocks, code, table, xtrtol=7: [f"set xtrtol={xtrtol}"])
    monkeypatch.setattr(modulator.common, "run", run)
    with pytest.raises(modulator.common.SimulationError):
        modulator.simulate(None, 32, 14)
