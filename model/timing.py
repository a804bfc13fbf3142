"""Metastable window of each armed decision and the Td trim"""

import math

import numpy as np

from .parameters import ARMED_CM, OVERDRIVES_MV

WINDOW_MIN_LSB = 0.3
WINDOW_MAX_LSB = 5.0
WINDOW_AIM_LSB = 1.0


def lsb_v(params):
    return params.lsb_v()


def _curve(params, decision):
    if not 0 <= decision < len(ARMED_CM):
        raise ValueError(f"d{decision} is never armed")
    log_overdrive = np.log(np.array(OVERDRIVES_MV) * 1e-3)
    return log_overdrive, np.array(params.decision_ns[decision])


def decision_time_ns(params, decision, overdrive_v):
    """Decision time against |input - threshold|, straight in log(input) between the bench's
    10, 1 and 0.1 mV and along the end segments beyond them."""
    x, t = _curve(params, decision)
    u = np.log(np.maximum(np.abs(overdrive_v), 1e-12))
    inside = np.interp(u, x[::-1], t[::-1])
    low = t[-1] + (u - x[-1]) * (t[-1] - t[-2]) / (x[-1] - x[-2])
    high = t[0] + (u - x[0]) * (t[1] - t[0]) / (x[1] - x[0])
    return np.where(u < x[-1], low, np.where(u > x[0], high, inside))


def half_window_v(params, decision, td_ns):
    """Input beyond which the comparator decides before Td, so META stays low."""
    x, t = _curve(params, decision)
    if td_ns >= t[-1]:
        u = x[-1] + (td_ns - t[-1]) * (x[-1] - x[-2]) / (t[-1] - t[-2])
    elif td_ns <= t[0]:
        u = x[0] + (td_ns - t[0]) * (x[1] - x[0]) / (t[1] - t[0])
    else:
        u = float(np.interp(td_ns, t, x))
    return math.exp(u)


def efold_ns(params, decision):
    """One e-fold of regeneration, from the decision times at 1 and 0.1 mV."""
    _, t = _curve(params, decision)
    return (t[2] - t[1]) / math.log(10)


def window_lsb(params, decision, td_code):
    """Full width of the window of residues that META catches at decision, in internal LSB."""
    if not 0 <= td_code < len(params.td_ns):
        raise ValueError(f"no Td code {td_code}")
    return 2 * half_window_v(params, decision, params.td_ns[td_code]) / lsb_v(params)


def trim(params):
    """Td code of each armed decision whose window lies closest to 1 LSB, in ratio, preferring
    codes that keep the window between 0.3 and 5 LSB."""
    codes = []
    for decision in range(len(ARMED_CM)):
        windows = np.array([window_lsb(params, decision, code) for code in range(len(params.td_ns))])
        distance = np.abs(np.log(windows / WINDOW_AIM_LSB))
        outside = (windows < WINDOW_MIN_LSB) | (windows > WINDOW_MAX_LSB)
        codes.append(int(np.argmin(distance + 100 * outside)))
    return codes


def in_range(window):
    return WINDOW_MIN_LSB <= window <= WINDOW_MAX_LSB
