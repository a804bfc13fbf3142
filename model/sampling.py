"""Sampling switch: kT/C, tracking through Ron(V) and hold leakage"""

import math

import numpy as np

from .parameters import SOURCE_OHM

BOLTZMANN = 1.380649e-23


def ktc_v(params, ctop_ff):
    """Sampled noise of one top plate: kT over the capacitance that the bench sees on top."""
    return math.sqrt(BOLTZMANN * (params.temp + 273.15) / (ctop_ff * 1e-15))


class Switch:
    """One side's sampling switch on its top plate."""

    def __init__(self, params, sample_f, held_mv):
        self.v = np.array(params.ron_v)
        self.ron = np.array(params.ron_kohm) * 1e3
        self.sample_f = sample_f
        self.held_v = np.array(params.held_v)
        self.held = np.array(held_mv) * 1e-3

    def delay(self, v):
        """Lag of the top plate behind a moving input: (Rs + Ron(V)) times the sampled capacitance."""
        return (SOURCE_OHM + np.interp(v, self.v, self.ron)) * self.sample_f

    def opened(self, v):
        """Top plate once the switch has opened on it: the input plus the charge it injects."""
        return v + np.interp(v, self.held_v, self.held)


class Leakage:
    """Static currents of the open switches into the floating top plate and bridge node."""

    def __init__(self, params):
        self.source = np.array(params.leak_source_v)
        self.plate = np.array(params.leak_plate_v)
        self.grid = np.array(params.leak_top_a)
        self.x_v = np.array(params.leak_x_v)
        self.x_a = np.array(params.leak_x_a)

    def into_top(self, source_v, plate_v):
        """Bilinear in the table of input and plate voltage, held at its edges."""
        s = np.clip((source_v - self.source[0]) / (self.source[1] - self.source[0]), 0, len(self.source) - 1)
        p = np.clip((plate_v - self.plate[0]) / (self.plate[1] - self.plate[0]), 0, len(self.plate) - 1)
        s0 = np.minimum(np.floor(s).astype(int), len(self.source) - 2)
        p0 = np.minimum(np.floor(p).astype(int), len(self.plate) - 2)
        fs, fp = s - s0, p - p0
        grid = self.grid
        return ((1 - fp) * ((1 - fs) * grid[p0, s0] + fs * grid[p0, s0 + 1])
                + fp * ((1 - fs) * grid[p0 + 1, s0] + fs * grid[p0 + 1, s0 + 1]))

    def into_x(self, x_v):
        return np.interp(x_v, self.x_v, self.x_a)
