# ---------------------------------------------------------------------------
# test_waveform.py    known-answer tests of settling and power
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import waveform


def exponential(amplitude, tau, final=0.3, start=10e-9, length=40e-9, points=4001):
    time = np.linspace(0, start + length + 10e-9, points)
    values = np.where(time < start, 0.0, final + amplitude * np.exp(-(time - start) / tau))
    return time, values


@pytest.mark.parametrize("amplitude", [-0.3, 0.3])
def test_settling_time_of_an_exponential(amplitude):
    time, values = exponential(amplitude, 4e-9)
    settled = waveform.settling_time(time, values, 10e-9, 40e-9, 0.3, 1e-3)
    assert settled == pytest.approx(4e-9 * np.log(0.3 / 1e-3), rel=2e-3)


def test_slow_tail_reads_phase_length():
    time, values = exponential(0.3, 20e-9)
    assert waveform.settling_time(time, values, 10e-9, 40e-9, 0.3, 1e-3) == 40e-9


def test_final_from_companion_run_catches_slow_tail():
    # 4 mV off its true final at 35 ns, and only 0.9 mV apart from 35 to 40 ns
    time = np.linspace(0, 60e-9, 6001)
    values = 0.3 + 0.0232 * np.exp(-time / 20e-9)
    at_end = waveform.value_at(time, values, 40e-9)
    assert waveform.settling_time(time, values, 0, 40e-9, at_end, 1e-3) < 35e-9
    assert waveform.settling_time(time, values, 0, 40e-9, 0.3, 1e-3) == 40e-9


def test_ringing_and_reset_movement():
    time = np.linspace(0, 100e-9, 10001)
    values = 0.5 + 0.4e-3 * np.sin(2 * np.pi * 400e6 * time)
    assert waveform.peak_deviation(time, values, 95e-9, 100e-9, 0.5) == pytest.approx(0.4e-3, rel=1e-3)
    assert waveform.peak_to_peak(time, values, 95e-9, 100e-9) == pytest.approx(0.8e-3, rel=1e-3)


def test_excursion_beyond_settled_levels():
    time = np.linspace(0, 10e-9, 1001)
    values = np.interp(time, [0, 1e-9, 2e-9, 10e-9], [0.6, 0.95, 0.7, 0.7])
    assert waveform.excursion(time, values, 0, 10e-9, 0.6, 0.7) == pytest.approx(0.25, abs=1e-6)
    assert waveform.excursion(time, values, 0, 10e-9, 0.7, 0.6) == pytest.approx(0.25, abs=1e-6)


def test_mean_power_sign_and_value():
    time = np.linspace(0, 100e-9, 1001)
    volts = np.full_like(time, 1.2)
    amps = -1e-3 * (1 + np.sin(2 * np.pi * 10e6 * time))
    assert waveform.mean_power(time, volts, amps, 0, 100e-9) == pytest.approx(1.2e-3, rel=1e-3)
    assert waveform.mean_power(time, volts, -amps, 0, 100e-9) == pytest.approx(-1.2e-3, rel=1e-3)


def test_worst_in_both_orders():
    assert waveform.worst({"int1": 30.0, "int2": 33.0}) == (33.0, "int2")
    assert waveform.worst({"int2": 33.0, "int1": 30.0}) == (33.0, "int2")
    assert waveform.worst({"int1": 40.0, "int2": 38.0}, larger_is_worse=False) == (38.0, "int2")
    with pytest.raises(waveform.WaveformError):
        waveform.worst({"int1": float("nan"), "int2": 1.0})


def test_missing_or_garbled_table_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-9 2\n2e-9 3\n")
    time, columns = waveform.read_table(good, ["v(a)"])
    assert list(columns["v(a)"]) == [1, 2, 3]
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(tmp_path / "absent.txt", ["v(a)"])
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(good, ["v(b)"])
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(bad, ["v(a)"])
    with pytest.raises(waveform.WaveformError):
        waveform.window(time, columns["v(a)"], 0, 5e-9)


def test_settled_from_takes_the_last_flag():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert waveform.settled_from(times, [True, False, True, False, False]) == 3.0
    assert waveform.settled_from(times, [False, False, False, False, False]) == 0.0
    assert waveform.settled_from(times, [False, False, False, False, True]) is None
    with pytest.raises(waveform.WaveformError):
        waveform.settled_from(times, [False, True])
