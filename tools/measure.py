"""Converter measurements on ngspice transient data."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: no header starting with 'time'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise MeasureError(f"no vector {name}")
    return data[name]


def crossings(time, wave, level, edge):
    """Times where wave crosses level, rising (edge=+1) or falling (edge=-1), interpolated."""
    if edge not in (1, -1):
        raise MeasureError("edge must be +1 or -1")
    above = wave > level
    if edge == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def pulses(time, wave, level, shortest, longest):
    """(rise, fall) of every high pulse whose width lies in [shortest, longest]; glitches drop out."""
    rises = crossings(time, wave, level, 1)
    falls = crossings(time, wave, level, -1)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) and shortest <= later[0] - rise <= longest:
            found.append((float(rise), float(later[0])))
    return found


def sample(time, wave, at):
    return np.interp(at, time, wave)


def strobe_codes(time, done, bits, high):
    """Codes read while each DONE pulse is high; bits[0] is the code's LSB."""
    level = high / 2
    rises = crossings(time, done, level, 1)
    falls = crossings(time, done, level, -1)
    events = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            continue
        middle = (rise + later[0]) / 2
        code = 0
        for weight, bit in enumerate(bits):
            value = sample(time, bit, middle)
            if abs(value - level) < 0.25 * high:
                raise MeasureError(f"code bit {weight} at {value:.3f} V is neither 0 nor 1 at {middle:.3e} s")
            code |= int(value > level) << weight
        events.append((float(rise), code))
    return events


def line_error(inputs, codes):
    """Largest code error after a least-squares line removes offset and gain."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(codes, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("inputs and codes differ in length")
    if len(x) < 3:
        raise MeasureError("a line needs at least three codes")
    if len(set(x.tolist())) < len(x):
        raise MeasureError("inputs repeat")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite input or code")
    if np.ptp(y) == 0:
        raise MeasureError("codes do not move with the input")
    gain, offset = np.polyfit(x, y, 1)
    residual = y - (gain * x + offset)
    return float(np.max(np.abs(residual)))


def window_mean(time, wave, start, stop):
    """Time average of a piecewise-linear wave over [start, stop]."""
    if not stop > start:
        raise MeasureError("empty window")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window outside the simulation")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    integrate = getattr(np, "trapezoid", None) or np.trapz
    return float(integrate(np.interp(grid, time, wave), grid) / (stop - start))


def average_power(time, supplies, start, stop):
    """Mean power drawn from supplies, a list of (volts, amps into the circuit), over [start, stop]."""
    if not supplies:
        raise MeasureError("no supply")
    power = sum(volts * amps for volts, amps in supplies)
    return window_mean(time, power, start, stop)


def wake_time(release, events, reference, tolerance=3):
    """Time from release to the first code within tolerance of reference."""
    for when, code in events:
        if when > release and abs(code - reference) <= tolerance:
            return when - release
    raise MeasureError("no valid code after release")


def wake_conversion(release, events, reference, tolerance=3):
    """Which conversion after release, counted from 1, gave the first code within tolerance."""
    after = [code for when, code in events if when > release]
    for index, code in enumerate(after, start=1):
        if abs(code - reference) <= tolerance:
            return index
    raise MeasureError("no valid code after release")


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
