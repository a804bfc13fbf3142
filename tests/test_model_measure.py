"""SNDR, DNL and INL of the model"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import metrics  # noqa: E402

COUNT = 4096
CYCLES = 11
TIME = np.arange(COUNT)


def sine(amplitude=500.0, cycles=CYCLES):
    return amplitude * np.sin(2 * np.pi * cycles * TIME / COUNT + 0.3)


def test_sndr_of_a_known_harmonic():
    print("a sine with its third harmonic 60 dB down and an offset of 500")
    codes = 500 + sine() + 0.5 * np.sin(2 * np.pi * 3 * CYCLES * TIME / COUNT)
    assert metrics.sndr_db(codes, CYCLES) == pytest.approx(60.0, abs=1e-6)


def test_sndr_counts_the_nyquist_bin_once():
    print("a sine with a tone at Nyquist of a thousandth of its amplitude")
    codes = sine() + 0.5 * np.cos(np.pi * TIME)
    assert metrics.sndr_db(codes, CYCLES) == pytest.approx(10 * np.log10(500**2 / 2 / 0.25), abs=1e-6)


def test_sndr_of_white_noise():
    print("a sine with Gaussian noise of 1 rms")
    rng = np.random.default_rng(3)
    codes = sine() + rng.standard_normal(COUNT)
    assert metrics.sndr_db(codes, CYCLES) == pytest.approx(10 * np.log10(500**2 / 2), abs=0.2)


def test_sndr_of_many_records_along_the_last_axis():
    print("two records at once, the second 6 dB worse")
    first = sine() + 0.5 * np.sin(2 * np.pi * 3 * CYCLES * TIME / COUNT)
    second = sine() + 1.0 * np.sin(2 * np.pi * 3 * CYCLES * TIME / COUNT)
    figures = metrics.sndr_db(np.stack([first, second]), CYCLES)
    assert figures == pytest.approx([60.0, 60.0 - 20 * np.log10(2)], abs=1e-6)


@pytest.mark.parametrize("cycles, count", [(0, 4096), (2048, 4096), (11, 4095), (3, 4)])
def test_sndr_refuses_a_record_that_is_not_coherent(cycles, count):
    print(f"{cycles} cycles in {count} samples")
    with pytest.raises(metrics.MetricError):
        metrics.sndr_db(np.ones(count) + np.arange(count), cycles)


def test_sndr_refuses_a_perfect_record():
    with pytest.raises(metrics.MetricError):
        metrics.sndr_db(np.sin(2 * np.pi * CYCLES * TIME / COUNT), CYCLES)


def test_worse_tone_in_both_orders():
    print("the worse of two tones, whichever comes first")
    assert list(metrics.worse_tone([57.0, 51.0], [55.0, 53.0])) == [55.0, 51.0]
    assert list(metrics.worse_tone([55.0, 53.0], [57.0, 51.0])) == [55.0, 51.0]


def test_largest_magnitude_in_both_orders():
    assert metrics.largest([0.3, -0.9, 0.5]) == 0.9
    assert metrics.largest([0.5, -0.9, 0.3][::-1]) == 0.9
    assert metrics.largest([-0.2, 0.7]) == 0.7
    with pytest.raises(metrics.MetricError):
        metrics.largest([])


def ramp_codes(widths):
    """A ramp giving code k for widths[k] samples."""
    return np.repeat(np.arange(len(widths)), widths)


def test_ideal_ramp_has_no_dnl_or_inl():
    dnl, inl = metrics.linearity(ramp_codes([40] + [16] * 30 + [40]))
    assert np.allclose(dnl, 0) and np.allclose(inl, 0)


def test_wide_code_and_missing_code():
    print("code 10 twice as wide, code 11 missing, the other inner codes 16 samples")
    widths = [40] + [16] * 30 + [40]
    widths[10], widths[11] = 32, 0
    dnl, inl = metrics.linearity(ramp_codes(widths))
    # dnl[k] is code k + 1, inl[k] is the transition into code k + 1
    assert dnl[9] == pytest.approx(1.0) and dnl[10] == pytest.approx(-1.0)
    assert np.allclose(np.delete(dnl, [9, 10]), 0)
    assert inl[10] == pytest.approx(1.0)
    assert np.allclose(np.delete(inl, 10), 0)


def test_late_transition_gives_positive_inl():
    print("one transition 8 samples late")
    widths = [40] + [16] * 30 + [40]
    widths[5] += 8
    widths[6] -= 8
    _, inl = metrics.linearity(ramp_codes(widths))
    assert inl[5] == pytest.approx(0.5)
    assert metrics.largest(inl) == pytest.approx(0.5)


@pytest.mark.parametrize("codes", [np.array([3, 3, 4, 4, 5]), np.array([[0, 1, 2, 3, 4, 5]]), np.array([7])])
def test_linearity_refuses_short_or_shaped_ramps(codes):
    with pytest.raises(metrics.MetricError):
        metrics.linearity(codes)


def test_mean_minus_3sigma():
    assert metrics.mean_minus_3sigma([1, 2, 3, 4]) == pytest.approx(2.5 - 3 * np.std([1, 2, 3, 4], ddof=1))
    with pytest.raises(metrics.MetricError):
        metrics.mean_minus_3sigma([55.0])


def test_spectrum_of_a_known_sine():
    print("a sine 0.5 dB below full scale reads -0.5 dBFS at its bin, its harmonic 40 dB lower")
    samples = np.arange(4096)
    amplitude = 511.5 * 10 ** (-0.5 / 20)
    codes = 511.5 + amplitude * np.sin(2 * np.pi * 101 * samples / 4096)
    codes += amplitude / 100 * np.sin(2 * np.pi * 303 * samples / 4096)
    spectrum = metrics.spectrum_dbfs(codes)
    assert spectrum[101] == pytest.approx(-0.5, abs=0.01)
    assert spectrum[303] == pytest.approx(-40.5, abs=0.01)
    assert spectrum[200] < -200


@pytest.mark.parametrize("codes", [np.zeros(7), np.zeros((2, 8))])
def test_spectrum_refuses_odd_or_stacked_records(codes):
    print("a spectrum needs one record of an even length")
    with pytest.raises(metrics.MetricError):
        metrics.spectrum_dbfs(codes)
