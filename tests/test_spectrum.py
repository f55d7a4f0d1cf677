# ---------------------------------------------------------------------------
# test_spectrum.py    known-answer tests of the record figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import spectrum


def record_from_bins(amplitudes):
    """A 256-point record whose bin k holds the complex amplitude given."""
    bins = np.zeros(spectrum.RECORD, dtype=complex)
    for k, amplitude in amplitudes.items():
        bins[k] = amplitude * spectrum.RECORD
    return np.fft.ifft(bins)


def test_sndr_and_image_of_known_bins():
    record = record_from_bins({65: 0.5, 63: 0.005, 62: 0.002, 64: 0.001, 66: 0.002, 40: 0.01})
    figures = spectrum.short_record_figures(record)
    in_band = 0.005 ** 2 + 0.002 ** 2 + 0.001 ** 2 + 0.002 ** 2
    assert figures["sndr_db"] == pytest.approx(10 * np.log10(0.25 / in_band), abs=1e-9)
    assert figures["sir_db"] == pytest.approx(40.0, abs=1e-9)
    assert figures["npd_db"] == pytest.approx(10 * np.log10(in_band + 0.01 ** 2), abs=1e-9)
    assert figures["closure"] == pytest.approx(0.001 * spectrum.RECORD, rel=1e-9)


def test_factor_of_two_in_power_is_three_db():
    quiet = spectrum.short_record_figures(record_from_bins({65: 0.5, 62: 0.01}))
    loud = spectrum.short_record_figures(record_from_bins({65: 0.5, 62: 0.01 * np.sqrt(2)}))
    assert quiet["sndr_db"] - loud["sndr_db"] == pytest.approx(3.0103, abs=1e-3)


def test_swapped_i_and_q_moves_tone_to_the_other_side():
    n = np.arange(spectrum.RECORD)
    tone = 0.5 * np.exp(2j * np.pi * 65 * n / spectrum.RECORD)
    swapped = tone.imag + 1j * tone.real
    assert spectrum.bin_powers(swapped)[191] == pytest.approx(0.25)
    assert spectrum.bin_powers(swapped)[65] == pytest.approx(0.0, abs=1e-20)


def test_pair_mismatch_image_lands_at_bin_63():
    n = np.arange(spectrum.RECORD)
    tone = 0.5 * np.exp(2j * np.pi * 65 * n / spectrum.RECORD)
    # a gain error every other clock leaves the conjugate modulated by (-1)^n
    record = tone + 0.01 * np.conj(tone) * (-1.0) ** n
    assert spectrum.short_record_figures(record)["sir_db"] == pytest.approx(40.0, abs=1e-6)


def test_bits_map_to_plus_and_minus_one():
    output = spectrum.complex_output([1, 0, 1], [0, 0, 1])
    assert list(output) == [1 - 1j, -1 - 1j, 1 + 1j]


@pytest.mark.parametrize("bits_i, bits_q", [([1, 0], [1]), ([1, 2], [0, 1]), ([], [])])
def test_garbled_bits_fail(bits_i, bits_q):
    with pytest.raises(spectrum.RecordError):
        spectrum.complex_output(bits_i, bits_q)


def test_short_or_broken_record_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.short_record_figures(np.ones(255))
    broken = np.ones(256, dtype=complex)
    broken[7] = np.nan
    with pytest.raises(spectrum.RecordError):
        spectrum.short_record_figures(broken)


def test_windowed_sndr_of_tone_in_white_noise():
    length = 65536
    generator = np.random.default_rng(5)
    n = np.arange(length)
    tone = 0.5 * np.exp(2j * np.pi * 16640 * n / length)
    noise = (generator.standard_normal(length) + 1j * generator.standard_normal(length)) * 0.01 / np.sqrt(2)
    band = (15872, 16896)
    # white noise of power 1e-4 over the whole record, so the band holds its share
    expected = 10 * np.log10(0.25 / (1e-4 * (band[1] - band[0] + 1 - 9) / length))
    measured = spectrum.windowed_sndr(tone + noise, 16640, band)
    assert measured == pytest.approx(expected, abs=0.3)
    doubled = spectrum.windowed_sndr(tone + noise * np.sqrt(2), 16640, band)
    assert measured - doubled == pytest.approx(3.01, abs=0.3)
