# ---------------------------------------------------------------------------
# spectrum.py    record spectra, SNDR, image and closure
# ---------------------------------------------------------------------------
import numpy as np

# ---------------------------------------------------------------------------
# Record plan
# ---------------------------------------------------------------------------
RECORD = 256
DISCARD = 32
TONE_BIN = 65
IMAGE_BIN = 63
CENTRE_BIN = 64
BAND_BINS = (62, 63, 64, 65, 66)
NPD_BINS = range(32, 97)


class RecordError(ValueError):
    pass


def complex_output(bits_i, bits_q):
    """V(n) = (2 dI - 1) + j (2 dQ - 1) from two bit streams of 0 and 1."""
    bits_i, bits_q = np.asarray(bits_i, dtype=float), np.asarray(bits_q, dtype=float)
    if bits_i.shape != bits_q.shape or bits_i.ndim != 1 or not bits_i.size:
        raise RecordError("the I and Q bit records differ in length or are empty")
    if not np.all(np.isin(bits_i, (0, 1))) or not np.all(np.isin(bits_q, (0, 1))):
        raise RecordError("a bit record holds a value other than 0 or 1")
    return (2 * bits_i - 1) + 1j * (2 * bits_q - 1)


def _checked(record, length):
    record = np.asarray(record, dtype=complex)
    if record.ndim != 1 or record.size != length:
        raise RecordError(f"the record has {record.size} points, not {length}")
    if not np.all(np.isfinite(record)):
        raise RecordError("the record holds a value that is not finite")
    return record


def bin_powers(record, length=RECORD):
    """|Y(k)|^2 / N^2, so a complex tone of amplitude A reads A^2 in its bin."""
    record = _checked(record, length)
    return np.abs(np.fft.fft(record)) ** 2 / length ** 2


def short_record_figures(record):
    """Figures of a coherent 256-point record with the tone at bin 65."""
    record = _checked(record, RECORD)
    power = bin_powers(record)
    tone = power[TONE_BIN]
    in_band = sum(power[k] for k in BAND_BINS if k != TONE_BIN)
    npd = sum(power[k] for k in NPD_BINS if k != TONE_BIN)
    return {
        "sndr_db": _ratio_db(tone, in_band),
        "sir_db": _ratio_db(tone, power[IMAGE_BIN]),
        "closure": float(np.abs(np.sum(record * (-1j) ** np.arange(RECORD)))),
        "npd_db": _ratio_db(npd, 1.0),
    }


def _ratio_db(numerator, denominator):
    if denominator <= 0:
        return float("inf")
    if numerator <= 0:
        return float("-inf")
    return float(10 * np.log10(numerator / denominator))


# ---------------------------------------------------------------------------
# Long windowed records
# ---------------------------------------------------------------------------
def blackman_harris(length):
    """The 4-term Blackman-Harris window (Harris 1978, minimum 4-term)."""
    n = np.arange(length)
    a0, a1, a2, a3 = 0.35875, 0.48829, 0.14128, 0.01168
    phase = 2 * np.pi * n / length
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def windowed_sndr(record, tone_bin, band, guard=4):
    """SNDR over band (first, last bin) with the tone taken as tone_bin +- guard."""
    record = np.asarray(record, dtype=complex)
    if record.ndim != 1 or record.size < 64 or not np.all(np.isfinite(record)):
        raise RecordError("the long record is too short or holds a value that is not finite")
    window = blackman_harris(record.size)
    power = np.abs(np.fft.fft(record * window)) ** 2
    first, last = band
    tone = power[tone_bin - guard:tone_bin + guard + 1].sum()
    rest = power[first:last + 1].sum() - tone
    if rest <= 0:
        raise RecordError("the band holds no noise, so SNDR is unbounded")
    return float(10 * np.log10(tone / rest))
