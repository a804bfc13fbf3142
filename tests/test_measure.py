"""Tests of the converter measurements."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# read_wrdata

def test_wrdata_reads_columns():
    data = measure.read_wrdata(os.path.join(CASES, "wrdata_good.txt"))
    assert list(data) == ["time", "v(done)", "i(vdd)"]
    assert data["v(done)"][2] == pytest.approx(1.2)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_empty.txt", "missing.txt"])
def test_wrdata_rejects_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, name))


# crossings

def test_crossings_rising_and_falling_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, wave, 0.5, 1) == pytest.approx([0.5])
    assert measure.crossings(time, wave, 0.5, -1) == pytest.approx([2.5])


# strobe_codes

def strobe_waves(codes, high=1.2):
    time = np.arange(0, len(codes) * 100 + 100, 1.0)
    done = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(10)]
    for index, code in enumerate(codes):
        start = 100 * index + 50
        window = (time >= start) & (time < start + 20)
        done[window] = high
        for weight in range(10):
            bits[weight][(time >= start - 10) & (time < start + 40)] = high * ((code >> weight) & 1)
    return time, done, bits


def test_strobe_codes_known_answer():
    time, done, bits = strobe_waves([5, 1022, 512])
    codes = [code for _, code in measure.strobe_codes(time, done, bits, 1.2)]
    assert codes == [5, 1022, 512]


def test_strobe_codes_rejects_a_bit_between_levels():
    time, done, bits = strobe_waves([5])
    bits[3][:] = 0.6
    with pytest.raises(measure.MeasureError):
        measure.strobe_codes(time, done, bits, 1.2)


# line_error

def test_line_error_is_zero_on_a_line():
    inputs = [-0.8, -0.48, -0.16, 0.16, 0.48, 0.8]
    codes = [100 + 570 * x for x in inputs]
    assert measure.line_error(inputs, codes) == pytest.approx(0, abs=1e-9)


def test_line_error_known_bump():
    # one code 6 LSB high moves the fitted line too: the residual there is 6 * (1 - 1/6 - x0^2/sum x^2)
    inputs = np.array([-0.8, -0.48, -0.16, 0.16, 0.48, 0.8])
    codes = 512 + 575 * inputs
    codes[5] += 6
    expected = 6 * (1 - 1 / 6 - 0.8**2 / np.sum(inputs**2))
    assert measure.line_error(inputs, codes) == pytest.approx(expected, rel=1e-9)
    assert measure.line_error(inputs, codes) < 6


def test_line_error_ignores_gain_and_sign():
    inputs = [-0.8, -0.48, -0.16, 0.16, 0.48, 0.8]
    codes = [700 - 300 * x for x in inputs]
    codes[2] -= 3
    first = measure.line_error(inputs, codes)
    assert 1 < first < 3
    assert measure.line_error(inputs[::-1], codes[::-1]) == pytest.approx(first)


@pytest.mark.parametrize("inputs, codes", [
    ([0.1, 0.2], [1, 2]),
    ([0.1, 0.2, 0.3], [1, 2]),
    ([0.1, 0.1, 0.3], [1, 2, 3]),
    ([0.1, 0.2, 0.3], [5, 5, 5]),
    ([0.1, float("nan"), 0.3], [1, 2, 3]),
])
def test_line_error_rejects_bad_input(inputs, codes):
    with pytest.raises(measure.MeasureError):
        measure.line_error(inputs, codes)


# average_power

def test_average_power_constant_current():
    time = np.linspace(0, 1e-6, 101)
    volts = np.full_like(time, 1.2)
    amps = np.full_like(time, 10e-6)
    assert measure.average_power(time, [(volts, amps)], 0, 1e-6) == pytest.approx(12e-6)


def test_average_power_adds_supplies_and_window():
    time = np.linspace(0, 2e-6, 2001)
    vdd = np.full_like(time, 1.2)
    idd = np.where(time < 1e-6, 20e-6, 0.0)
    vref = np.full_like(time, 1.0)
    iref = np.full_like(time, 5e-6)
    both = measure.average_power(time, [(vdd, idd), (vref, iref)], 0, 1e-6)
    assert both == pytest.approx(1.2 * 20e-6 + 1.0 * 5e-6, rel=1e-3)
    later = measure.average_power(time, [(vdd, idd), (vref, iref)], 1e-6, 2e-6)
    assert later == pytest.approx(5e-6, rel=1e-2)


def test_average_power_spike_counts_its_charge():
    time = np.array([0, 0.4e-6, 0.5e-6, 0.6e-6, 1e-6])
    volts = np.full(5, 1.0)
    amps = np.array([0, 0, 100e-6, 0, 0])
    assert measure.average_power(time, [(volts, amps)], 0, 1e-6) == pytest.approx(10e-6)


@pytest.mark.parametrize("start, stop", [(1e-6, 1e-6), (0.5e-6, 0.2e-6), (0, 2e-6)])
def test_average_power_rejects_bad_window(start, stop):
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [(np.ones(11), np.ones(11))], start, stop)


# wake_time

def test_wake_time_first_valid_code():
    events = [(1e-6, 500), (3e-6, 200), (4e-6, 498), (5e-6, 500)]
    assert measure.wake_time(2.5e-6, events, 500) == pytest.approx(1.5e-6)


def test_wake_time_skips_codes_before_release_and_out_of_tolerance():
    events = [(2e-6, 500), (3e-6, 504), (3.5e-6, 497)]
    assert measure.wake_time(2.5e-6, events, 500) == pytest.approx(1.0e-6)


def test_wake_time_fails_without_a_valid_code():
    with pytest.raises(measure.MeasureError):
        measure.wake_time(2.5e-6, [(3e-6, 400)], 500)


# wake_conversion

def test_wake_conversion_counts_from_release():
    events = [(1e-6, 500), (3e-6, 200), (4e-6, 40), (5e-6, 499)]
    assert measure.wake_conversion(2.5e-6, events, 500) == 3


def test_wake_conversion_first_after_release_is_one():
    events = [(2e-6, 300), (3e-6, 502)]
    assert measure.wake_conversion(2.5e-6, events, 500) == 1


def test_wake_conversion_fails_without_a_valid_code():
    with pytest.raises(measure.MeasureError):
        measure.wake_conversion(2.5e-6, [(1e-6, 500), (3e-6, 400)], 500)


# pulses

def test_pulses_keeps_only_wide_pulses():
    time = np.arange(0, 1000, 1.0)
    wave = np.zeros_like(time)
    wave[10:13] = 1.0
    wave[100:256] = 1.0
    wave[400:700] = 1.0
    found = measure.pulses(time, wave, 0.5, 100, 200)
    assert len(found) == 1
    rise, fall = found[0]
    assert rise == pytest.approx(99.5) and fall == pytest.approx(255.5)
