# ---------------------------------------------------------------------------
# test_model.py    loop model against known answers
# ---------------------------------------------------------------------------
import dataclasses
import pathlib
import sys

import numpy as np
import pytest

from measure import spectrum
from model import loop, modulator


@pytest.fixture(scope="module")
def ideal_phases():
    return modulator.long_sndr(modulator.Parameters())


def halved_pair_b(parameters):
    return dataclasses.replace(parameters, int1=dataclasses.replace(parameters.int1, pairs=(3.0, 1.5)),
                               int2=dataclasses.replace(parameters.int2, pairs=(2.0, 1.0)))


# ideal loop
def test_ideal_loop_at_the_prime_bin(ideal_phases):
    assert 67.0 < min(ideal_phases) and max(ideal_phases) < 69.5
    assert max(ideal_phases) - min(ideal_phases) < 2.0


def test_periodic_record_moves_with_phase(ideal_phases):
    periodic = modulator.long_sndr(modulator.Parameters(), tone_bin=65 * modulator.RECORD // 256)
    assert max(periodic) - min(periodic) > 2 * (max(ideal_phases) - min(ideal_phases))


def test_swapped_pairs_match_the_complex_loop():
    tone = modulator.short_tone()
    bits = modulator.run(modulator.Parameters(), tone)[0]
    reference, _ = loop.Loop().run(tone[0] / modulator.FULL_SCALE)
    assert np.array_equal(bits, reference)


# mismatch, dead zone and noise
def test_halved_pair_b_raises_the_image_and_misses_the_row():
    faulty = halved_pair_b(modulator.Parameters())
    short = modulator.short_records(faulty, 16, seed=3)
    clean = modulator.short_records(modulator.Parameters(), 16, seed=3)
    assert np.median([entry["sir_db"] for entry in short]) < np.median([entry["sir_db"] for entry in clean]) - 10
    assert min(modulator.long_sndr(faulty)) < 58.0


def test_settling_without_error_is_exact():
    target = np.array([-0.3, -0.01, 0.0, 0.2])
    assert np.allclose(modulator.Settling().landed(target, 0.5), target)


def test_dead_zone_stops_short_and_never_crosses():
    table = modulator.Settling((0.1, 0.2, 0.3, 0.36), (0.002, 0.002, 0.002, 0.002))
    assert table.dead_zone == pytest.approx(0.002)
    landed = table.landed(np.array([0.3, -0.3, 0.001, -0.001]), np.ones(4))
    assert landed == pytest.approx([0.298, -0.298, 0.0, 0.0])
    assert table.landed(np.array([0.3]), np.zeros(1)) == pytest.approx([0.3])


def test_settling_needs_rising_steps():
    with pytest.raises(modulator.ModelError):
        _ = modulator.Settling((0.3, 0.1), (0.0, 0.0)).table


def test_input_noise_sets_the_floor():
    # complex noise of 2 sigma^2 per clock, 1/64 of it in band, against the 0.04 V2 tone
    sigma2 = 2e-6
    noisy = dataclasses.replace(modulator.Parameters(), int1=modulator.Integrator(pairs=(3.0, 3.0), noise_v2=sigma2))
    expected = 10 * np.log10(0.04 / (2 * sigma2 / 64))
    assert min(modulator.long_sndr(noisy)) == pytest.approx(expected, abs=1.5)


# record statistics
def test_failing_share_of_the_ideal_loop():
    assert 0.05 < modulator.failing_share(modulator.Parameters(), records=128) < 0.3


def test_npd_spread_is_finite_and_repeatable():
    first = modulator.npd_spread(modulator.Parameters(), records=16)
    assert first == modulator.npd_spread(modulator.Parameters(), records=16)
    assert np.isfinite(first[0]) and first[1] > 0


def test_agreement_of_the_model_with_its_own_record():
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
    import modulator as bench
    record = modulator.run(modulator.Parameters(), modulator.short_tone(), start=(0.1, -0.05j))[0]
    npd = spectrum.short_record_figures(record[spectrum.DISCARD:])["npd_db"]
    found = bench.agreement(npd, modulator.Parameters())
    assert found["agree_db"] < 2 * found["model_spread_db"] + 0.5
    assert found["model_pair_ratio_int1"] == 1.0
