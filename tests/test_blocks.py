# ---------------------------------------------------------------------------
# test_blocks.py    kT/C arithmetic, referral and parsing of the block benches
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import blocks  # noqa: E402
import common  # noqa: E402

KT_27C = 1.380649e-23 * 300.15
CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
# Synthetic capacitors and runs
# ---------------------------------------------------------------------------
def capacitors(pair_b=600e-15, q_sampling=200e-15, parasitic=30e-15):
    found = {}
    for stage, unit in ((1, 50e-15), (2, 25e-15)):
        scale = unit / 50e-15
        for path in "iq":
            for side in "pn":
                found[f"int{stage}_sampling_{path}{side}"] = (q_sampling if path == "q" else 200e-15) * scale
                found[f"int{stage}_dac_{path}{side}"] = 200e-15 * scale
        for side in "pn":
            found[f"int{stage}_pair_a{side}"] = 600e-15 * scale
            found[f"int{stage}_pair_b{side}"] = pair_b * scale
        found[f"int{stage}_parasitic_i"] = parasitic * scale
    for side in "pn":
        found[f"ringamp_input_{side}"] = 100e-15
        found[f"ringamp_cmfb_{side}"] = 20e-15
    return found


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "cells.spice").write_text((CASES / "extracted_cint1.spice").read_text())
    return common.Corner("tt", 1.2, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "")


def fake_run(monkeypatch, logs):
    """common.run replaced by the log of each deck name, as ngspice would print it."""
    def run(corner, name, lines, minutes=30):
        if name not in logs:
            raise common.SimulationError(f"{name} failed")
        return "\n".join(f"{key} = {value}" for key, value in logs[name].items())
    monkeypatch.setattr(common, "run", run)


def noise_logs(rppd=4.14e-8, switch=4.2e-8, bits=1.2):
    rests = {f"rest{stage}{path}{side}": 0.55 for stage, path, side in blocks.HALVES}
    return {"blocks_noise_check": {"rppd_rms": math.sqrt(rppd), "switch_rms": math.sqrt(switch)},
            "blocks_reset_noise": {"reset_rms": 3e-4, "reset_vocm": 0.27, **rests},
            "blocks_integration_noise": {"integration_rms": 5e-4, "integration_out": 0.004, "integration_bits": bits}}


# ---------------------------------------------------------------------------
# kT/C and referral
# ---------------------------------------------------------------------------
def test_ktc_of_a_sampling_pair_is_twice_kt_over_c():
    assert blocks.sampled_v2(27.0, 200e-15, 200e-15, 200e-15) == pytest.approx(2 * KT_27C / 200e-15, rel=1e-9)
    assert blocks.sampled_v2(27.0, 200e-15, 200e-15, 200e-15) == pytest.approx(4.1437e-8, rel=1e-4)


def test_ktc_of_a_smaller_pair_on_the_same_input():
    # int2's DAC (100 fF) on int2's sampling pair, and a DAC half the sampling pair on it
    assert blocks.sampled_v2(27.0, 100e-15, 100e-15, 100e-15) == pytest.approx(2 * KT_27C / 100e-15, rel=1e-9)
    assert blocks.sampled_v2(27.0, 100e-15, 100e-15, 200e-15) == pytest.approx(KT_27C / 200e-15, rel=1e-9)


def test_ktc_follows_the_temperature_in_kelvin():
    hot, cold = (blocks.sampled_v2(temp, 200e-15, 200e-15, 200e-15) for temp in (85.0, -20.0))
    assert hot / cold == pytest.approx(358.15 / 253.15, rel=1e-9)


def test_ktc_of_unequal_sides_sums_both():
    assert blocks.sampled_v2(27.0, 180e-15, 220e-15, 200e-15) == pytest.approx(
        blocks.sampled_v2(27.0, 200e-15, 200e-15, 200e-15), rel=1e-9)


def test_a_capacitance_that_is_not_positive_raises():
    with pytest.raises(ValueError):
        blocks.sampled_v2(27.0, 0.0, 200e-15, 200e-15)


def test_offset_gain_of_the_plan_is_2_15():
    assert blocks.offset_gain(200e-15, 200e-15, 30e-15) == pytest.approx(2.15)


def test_in_band_share_of_the_plan_budget():
    # sampling, DAC and reset each kT/C per side: 6 kT/C per path is 3.9e-9 V2 in band
    assert blocks.in_band(6 * KT_27C / 200e-15) == pytest.approx(3.885e-9, rel=1e-3)


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------
LOG = """Circuit: * tolmer-iq blocks_capacitors at tt
No. of Data Rows : 1
int1_sampling_ip = 1.9859839465e-13
Ringamp_Input_P = 1.02172e-13
note: something = else
"""


def test_printed_values_are_read_by_name():
    found = blocks.printed(LOG, ["int1_sampling_ip", "ringamp_input_p"])
    assert found == {"int1_sampling_ip": pytest.approx(1.9859839465e-13), "ringamp_input_p": pytest.approx(1.02172e-13)}


def test_a_missing_value_raises():
    with pytest.raises(common.SimulationError, match="int1_pair_ap"):
        blocks.printed(LOG, ["int1_sampling_ip", "int1_pair_ap"])


@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "1.2.3e-13", "1.0e-13,2.0e-15"])
def test_a_garbled_or_infinite_value_raises(text):
    with pytest.raises(common.SimulationError):
        blocks.printed(f"reset_rms = {text}\n", ["reset_rms"])


# ---------------------------------------------------------------------------
# Level files
# ---------------------------------------------------------------------------
def test_instance_lines_join_their_continuations():
    text = "* level\nxnet a b\n+ c d cint_net ns=4 ni=12 $ comment\nxdac e f refdac nd=2\n"
    assert blocks.instance(text, "xnet") == (["a", "b", "c", "d"], "cint_net", ["ns=4", "ni=12"])
    assert blocks.instance(text, "xdac") == (["e", "f"], "refdac", ["nd=2"])
    with pytest.raises(common.SimulationError):
        blocks.instance(text, "xamp")


def test_int2_keeps_its_own_sizes():
    # int1 is a drawn unit array, measured whole, so it has no cint_net to place
    with pytest.raises(common.SimulationError):
        blocks.integrator_part(1, "xnet", "cint_net", blocks.NET_PORTS)
    nodes, parameters = blocks.integrator_part(2, "xnet", "cint_net", blocks.NET_PORTS)
    assert "ns=2" in parameters and "ni=4" in parameters
    # int2's network ties its PMOS gates off, and a measurement never turns them on
    assert nodes["phib"] == "vdd" and nodes["sbotb"] == "vdd"
    wiring = {port: f"w_{port}" for port in blocks.NET_PORTS}
    line = blocks.place("xs2", "cint_net", blocks.NET_PORTS, wiring, nodes, parameters).split()
    assert line[1 + blocks.NET_PORTS.index("phib")] == "vdd"
    assert line[1 + blocks.NET_PORTS.index("vip")] == "w_vip"
    assert blocks.integrator_part(2, "xdac", "refdac", blocks.DAC_PORTS)[1] == "nd=2"


def test_an_instance_of_the_wrong_subcircuit_raises():
    with pytest.raises(common.SimulationError):
        blocks.integrator_part(1, "xdac", "cint_net", blocks.NET_PORTS)


def test_a_probe_chains_its_terms():
    lines = blocks.probe("charge", [(1.0, "a"), (-0.5, "b")])
    assert lines == ["echarge_0 charge_0 0 a 0 1", "echarge_1 charge charge_0 b 0 -0.5"]


# ---------------------------------------------------------------------------
# Capacitors and noise from synthetic logs
# ---------------------------------------------------------------------------
def capacitor_log(values):
    log = {name: value for name, value in values.items() if "parasitic" not in name}
    for stage in blocks.STAGES:
        log[f"int{stage}_ground_i"] = values[f"int{stage}_parasitic_i"] + sum(
            values[f"int{stage}_{part}"] for part in ("sampling_ip", "dac_ip", "pair_ap"))
    return log


def test_the_parasitic_is_what_the_virtual_ground_holds_beyond_its_capacitors(corner, monkeypatch):
    expected = capacitors(parasitic=59e-15)
    fake_run(monkeypatch, {"blocks_capacitors": capacitor_log(expected)})
    found = blocks.capacitances(corner)
    assert found["int1_parasitic_i"] == pytest.approx(59e-15, rel=1e-6)
    assert found["int2_parasitic_i"] == pytest.approx(29.5e-15, rel=1e-6)
    assert "int1_ground_i" not in found


def test_a_missing_capacitor_raises(corner, monkeypatch):
    log = capacitor_log(capacitors())
    del log["int2_pair_bn"]
    fake_run(monkeypatch, {"blocks_capacitors": log})
    with pytest.raises(common.SimulationError, match="int2_pair_bn"):
        blocks.capacitances(corner)


def test_a_capacitor_read_as_negative_raises(corner, monkeypatch):
    log = capacitor_log(capacitors())
    log["int1_dac_qn"] = -1e-16
    fake_run(monkeypatch, {"blocks_capacitors": log})
    with pytest.raises(common.SimulationError, match="int1_dac_qn"):
        blocks.capacitances(corner)


def test_reset_noise_is_referred_by_the_square_of_the_offset_gain(corner, monkeypatch):
    fake_run(monkeypatch, noise_logs())
    found = blocks.amplifier_noise(corner, 13, capacitors(parasitic=30e-15))
    assert found["reset_gain"] == pytest.approx(2.15)
    assert found["reset_v2"] == pytest.approx(9e-8 * 2.15 ** 2)
    assert found["reset_offset_v2"] == pytest.approx(9e-8)
    assert found["amplifier_v2"] == pytest.approx(2.5e-7)
    assert set(found["estimated"]) == {"amplifier_v2", "reset_v2"}


@pytest.mark.parametrize("check", [{"rppd": 0.0}, {"rppd": 4.14e-9}, {"switch": -4.2e-8}, {"switch": 1e-7}])
def test_a_noise_check_off_kt_over_c_raises(corner, monkeypatch, check):
    logs = noise_logs(**{name: abs(value) for name, value in check.items()})
    if any(value < 0 for value in check.values()):
        logs["blocks_noise_check"]["switch_rms"] = "nan"
    fake_run(monkeypatch, logs)
    with pytest.raises(common.SimulationError):
        blocks.amplifier_noise(corner, 13, capacitors())


def test_bit_lines_left_at_balance_raise(corner, monkeypatch):
    fake_run(monkeypatch, noise_logs(bits=0.0))
    with pytest.raises(common.SimulationError, match="bit lines"):
        blocks.amplifier_noise(corner, 13, capacitors())


def test_a_failed_noise_deck_raises(corner, monkeypatch):
    logs = noise_logs()
    del logs["blocks_integration_noise"]
    fake_run(monkeypatch, logs)
    with pytest.raises(common.SimulationError):
        blocks.amplifier_noise(corner, 13, capacitors())


# ---------------------------------------------------------------------------
# Comparator ramps
# ---------------------------------------------------------------------------
def flips(ramp, offset, hysteresis=0.0, delay_ns=1.5):
    """First rise on the way up and first fall on the way down of an ideal comparator on the ramp's strobes.

    A negative hysteresis makes the output toggle about the trip point, and
    the deck reads the first flip of each direction as well.
    """
    rise = fall = None
    state = 0
    for strobe in range(2 * ramp.strobes):
        instant = blocks.FIRST_NS + strobe * blocks.STROBE_NS
        threshold = offset + (hysteresis / 2 if state == 0 else -hysteresis / 2)
        decision = int(ramp.at(instant) > threshold)
        if decision > state and rise is None and instant < ramp.span_ns:
            rise = instant + delay_ns
        if decision < state and fall is None and instant > ramp.span_ns:
            fall = instant + delay_ns
        state = decision
    return rise, fall


def test_a_ramp_climbs_and_returns():
    ramp = blocks.Ramp(1e-3, 24e-3, 12)
    assert ramp.at(0.0) == pytest.approx(-23e-3)
    assert ramp.at(ramp.span_ns) == pytest.approx(25e-3)
    assert ramp.at(2 * ramp.span_ns) == pytest.approx(-23e-3)


def test_a_known_trip_point():
    ramp = blocks.Ramp(0.0, 24e-3, 12)
    # strobe 7 at 745 ns reads 5.8 mV and strobe 6 read 1.8 mV
    assert ramp.trip(746.5) == pytest.approx(3.8e-3)
    # falling: strobe 16 at 1645 ns reads 6.2 mV and strobe 15 read 10.2 mV
    assert ramp.trip(1646.5) == pytest.approx(8.2e-3)


@pytest.mark.parametrize("offset, hysteresis", [(3.3e-3, 0.0), (-7.1e-3, 0.0), (0.5e-3, 1.0e-3), (0.5e-3, -1.0e-3)])
def test_coarse_then_fine_finds_offset_and_hysteresis(offset, hysteresis):
    coarse = blocks.COARSE
    rough = blocks.mean(*(coarse.trip(time) for time in flips(coarse, offset, hysteresis)))
    assert abs(rough - offset) <= coarse.half / coarse.strobes
    fine = blocks.Ramp(rough, blocks.FINE_HALF, blocks.FINE_STROBES)
    rising, falling = (fine.trip(time) for time in flips(fine, offset, hysteresis))
    step = 2 * fine.half / fine.strobes
    assert blocks.mean(rising, falling) == pytest.approx(offset, abs=step / 2)
    assert rising - falling == pytest.approx(hysteresis, abs=step)


def test_a_trip_outside_the_ramp_raises():
    ramp = blocks.Ramp(0.0, 2.4e-3, 24)
    with pytest.raises(common.SimulationError):
        ramp.trip(blocks.FIRST_NS + 1.5)
    with pytest.raises(common.SimulationError):
        ramp.trip(blocks.FIRST_NS + ramp.strobes * blocks.STROBE_NS + 1.5)
    with pytest.raises(common.SimulationError):
        ramp.trip(blocks.FIRST_NS + 2 * ramp.strobes * blocks.STROBE_NS + 1.5)


# ---------------------------------------------------------------------------
# Combined parameters
# ---------------------------------------------------------------------------
NOISE = {"amplifier_v2": 2.5e-7, "reset_v2": 5e-7, "estimated": ("amplifier_v2", "reset_v2")}


def test_pair_b_halved_moves_the_pair_ratio():
    figures = blocks.combine(capacitors(pair_b=300e-15), NOISE, (1e-3, -1e-3), 27.0)
    assert figures["int1_pair_ratio"] == pytest.approx(0.5)
    assert figures["int2_pair_ratio"] == pytest.approx(0.5)
    assert figures["int1_path_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("q_sampling", [190e-15, 210e-15])
def test_ktc_keeps_the_worse_path_in_both_orders(q_sampling):
    figures = blocks.combine(capacitors(q_sampling=q_sampling), NOISE, (0.0, 0.0), 27.0)
    smaller = min(q_sampling, 200e-15)
    assert figures["ktc_sampling_v2"] == pytest.approx(2 * KT_27C / smaller, rel=1e-9)
    assert figures["int1_path_ratio"] == pytest.approx(q_sampling / 200e-15)


def test_input_noise_is_the_sum_of_its_parts():
    figures = blocks.combine(capacitors(), NOISE, (0.0, 0.0), 27.0)
    parts = ["ktc_sampling_v2", "ktc_dac_v2", "reset_v2", "amplifier_v2"]
    assert figures["input_noise_v2"] == pytest.approx(sum(figures[name] for name in parts))
    assert figures["ktc_dac_v2"] == pytest.approx(2 * KT_27C / 200e-15, rel=1e-9)
    assert figures["int2_ktc_sampling_v2"] == pytest.approx(2 * KT_27C / 100e-15, rel=1e-9)
    assert figures["input_noise_band_v2"] == pytest.approx(figures["input_noise_v2"] / 32)


def test_offset_and_hysteresis_follow_the_order_of_the_trips():
    figures = blocks.combine(capacitors(), NOISE, (1.5e-3, -0.5e-3), 27.0)
    assert figures["comparator_offset_v"] == pytest.approx(0.5e-3)
    assert figures["comparator_hysteresis_v"] == pytest.approx(2e-3)
    figures = blocks.combine(capacitors(), NOISE, (-0.5e-3, 1.5e-3), 27.0)
    assert figures["comparator_hysteresis_v"] == pytest.approx(-2e-3)
