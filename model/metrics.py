"""SNDR of a coherent sine and DNL and INL of a ramp"""

import numpy as np


FULL_SCALE_CODES = 511.5


class MetricError(Exception):
    pass


def sndr_db(codes, cycles):
    """Signal to noise and distortion of coherent records along the last axis, in dB.

    The signal is the one bin at `cycles`; everything else but DC counts against it.
    """
    codes = np.asarray(codes, dtype=float)
    count = codes.shape[-1]
    if count < 8 or count % 2 or not 0 < cycles < count // 2:
        raise MetricError(f"{cycles} cycles in {count} samples is no coherent record")
    spectrum = np.abs(np.fft.rfft(codes, axis=-1)) ** 2
    spectrum[..., 1:-1] *= 2
    signal = spectrum[..., cycles]
    rest = spectrum[..., 1:].sum(axis=-1) - signal
    if np.any(rest <= 0):
        raise MetricError("a record without noise or distortion")
    return 10 * np.log10(signal / rest)


def spectrum_dbfs(codes):
    """Power spectrum of one coherent record of 10-bit codes, 0 dB for a full-scale sine."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8 or codes.size % 2:
        raise MetricError("a spectrum needs one record of an even number of samples")
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) / (codes.size / 2)
    return 20 * np.log10(np.maximum(amplitude / FULL_SCALE_CODES, 1e-12))


def transitions(codes):
    """Transition positions of one uniform input ramp, in ramp samples.

    T[k] is the number of samples below code low + k, for every code from the lowest to one
    above the highest that the ramp reaches.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 2:
        raise MetricError("a ramp needs samples")
    low, high = int(codes.min()), int(codes.max())
    if high - low < 3:
        raise MetricError("the ramp spans fewer than four codes")
    counts = np.bincount(codes - low, minlength=high - low + 1)
    return low, np.concatenate([[0], np.cumsum(counts)])


def linearity(codes):
    """DNL and INL in LSB of one uniform ramp, its end codes left out.

    The code width is the mean over the inner codes, and INL is each inner transition's
    distance from the line through the first and last inner transitions.
    """
    _, edges = transitions(codes)
    inner = edges[1:-1].astype(float)
    width = (inner[-1] - inner[0]) / (len(inner) - 1)
    if width <= 0:
        raise MetricError("the ramp is too coarse for its codes")
    dnl = np.diff(inner) / width - 1
    inl = (inner - inner[0] - width * np.arange(len(inner))) / width
    return dnl, inl


def worse_tone(first, second):
    """The lower SNDR of two tones, draw by draw."""
    return np.minimum(np.asarray(first, dtype=float), np.asarray(second, dtype=float))


def largest(values):
    """Largest magnitude of a set of DNL or INL values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MetricError("no values")
    return float(np.max(np.abs(values)))


def mean_minus_3sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MetricError("mean minus 3 sigma needs two or more draws")
    return float(values.mean() - 3 * values.std(ddof=1))
