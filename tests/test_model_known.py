"""Known answers of the technique, on the model's decisions and estimator"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import calibration, estimator  # noqa: E402
from model.converter import decide  # noqa: E402

INTERNAL = [592, 296, 148, 74, 37, 32, 16, 8, 4, 2, 1]
UNIT = [64 * weight for weight in INTERNAL]


def conventional(weights):
    """Up and down steps of a conventional SAR in the model's half-step form.

    A conventional SAR compares the residue with the next trial capacitor, so after decision
    i it falls by w(i+1) on a 1 and rises by w(i) - w(i+1) on a 0, measured from that trial.
    """
    rows = np.zeros((2, len(weights)))
    for index in range(len(weights) - 1):
        rows[0, index] = 2 * weights[index + 1]
        rows[1, index] = 2 * (weights[index] - weights[index + 1])
    return rows


def test_light_msb_misses_code_three():
    print("converting a ramp on a [4C, 2C, 1C, 1C] array whose MSB weighs 3C")
    steps = conventional([3, 2, 1])
    found = set()
    for x in np.arange(0.005, 7, 0.01):
        decisions, _ = decide(x - 3, steps)
        found.add(estimator.code(decisions, [4 * 64, 2 * 64, 64]))
    assert found == {0, 1, 2, 4, 5, 6, 7}

    print("forcing the MSB both ways just above its threshold")
    high, meta_high = decide(0.1, steps, armed=0, window_lsb=0.5, forced_value=1)
    low, meta_low = decide(0.1, steps, armed=0, window_lsb=0.5, forced_value=0)
    assert meta_high and meta_low
    codes = [estimator.code(path, [4 * 64, 2 * 64, 64]) for path in (high, low)]
    assert codes == [4, 3]
    later = [sum(weight for bit, weight in zip(path[1:], [2, 1]) if bit) for path in (low, high)]
    assert later[0] - later[1] == 3


def test_unbroken_msb_keeps_every_code():
    print("the same ramp with a true 4C MSB")
    steps = conventional([4, 2, 1])
    found = {estimator.code(decide(x - 4, steps)[0], [256, 128, 64]) for x in np.arange(0.005, 8, 0.01)}
    assert found == set(range(8))


@pytest.mark.parametrize("error", [0.4, -0.4])
def test_msb_error_is_estimated_within_005(error):
    print(f"estimating d0 with a {error:+.1f} LSB error, 0.5 LSB Gaussian dither after it")
    true = list(INTERNAL)
    true[0] += error
    rng = np.random.default_rng(7)
    estimate = calibration.estimate_alone(true, UNIT, 0, 1.0, rng, dither_lsb=0.5)
    print(f"  estimate {estimate / 64:.4f} LSB against {true[0]}")
    assert abs(estimate / 64 - true[0]) < 0.05


def later_sum_at(residue, j):
    """L of a conversion whose residue after a forced d(j) of 0 is `residue`, nominal weights."""
    start = residue - INTERNAL[j] / 2 + sum(weight / 2 for weight in INTERNAL[:j])
    decisions, meta = decide(start, INTERNAL, armed=j, window_lsb=1e9, forced_value=0)
    assert meta
    return estimator.later_sum(decisions, j, UNIT) / 64


def mean_later_sum(residue, j, sigma):
    """Mean L over a Gaussian dither, from the steps of L that the decisions make.

    L is a staircase in the residue, so its mean over the dither is exact once each step's
    place and height are known: they are found by bisection on the model's own decisions.
    """
    grid = np.arange(residue - 8 * sigma, residue + 8 * sigma, 0.05)
    values = [later_sum_at(u, j) for u in grid]
    mean = values[0]
    for low, high, before, after in zip(grid, grid[1:], values, values[1:]):
        if after == before:
            continue
        for _ in range(40):
            middle = (low + high) / 2
            if later_sum_at(middle, j) == before:
                low = middle
            else:
                high = middle
        place = (low + high) / 2
        mean += (after - before) * 0.5 * (1 + math.erf((residue - place) / (sigma * math.sqrt(2))))
    return mean


def test_dithered_transfer_slope():
    print("mean later sum against the residue after d4, 0.5 LSB Gaussian dither")
    j = 4
    boundary = 0.0
    step = 0.02
    slopes = {}
    for name, residue in (("boundary", boundary), ("centre", boundary + 0.5)):
        slopes[name] = (mean_later_sum(residue + step, j, 0.5)
                        - mean_later_sum(residue - step, j, 0.5)) / (2 * step)
        print(f"  slope at a code {name}: {slopes[name]:.4f}")
    assert slopes["boundary"] == pytest.approx(1.014, abs=0.002)
    assert slopes["centre"] == pytest.approx(0.986, abs=0.002)


def test_dither_at_the_input_is_cancelled():
    print("a true d4 of 37.4 LSB, noise off, a 0.1 LSB window")
    true = list(INTERNAL)
    true[4] = 37.4
    rng = np.random.default_rng(11)
    after = calibration.estimate_alone(true, UNIT, 4, 0.1, rng, dither_lsb=0.5)
    before = calibration.estimate_alone(true, UNIT, 4, 0.1, rng, dither_lsb=0.5, dither_at_input=True)
    print(f"  dither after d4: {after / 64:.4f}, dither at the input: {before / 64:.4f}")
    assert abs(after / 64 - 37.4) < 0.05
    assert before == 37 * 64
