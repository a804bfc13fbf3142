"""Conversions: sampling, monotonic switching and the comparator's decisions"""

import math

import numpy as np

from . import estimator
from .cdac import DITHER, Die, SplitArray
from .comparator import Comparator
from .parameters import VCM, VREF, Parameters
from .sampling import Leakage, Switch, ktc_v

DECISIONS = 11
SWITCHED = 10
CYCLE_S = 62.5e-9
HALF_CYCLE_S = 31.25e-9
RATE_HZ = 1e6


class Model:
    """What a conversion needs at one corner, derived once from the block figures."""

    def __init__(self, params):
        self.params = params
        self.arrays = (SplitArray(params, "p"), SplitArray(params, "n"))
        self.lsb_v = params.lsb_v()
        self.comparator = Comparator(params)
        self.switches = (Switch(params, self.arrays[0].sample_f, params.held_p_mv),
                         Switch(params, self.arrays[1].sample_f, params.held_n_mv))
        self.leakage = Leakage(params)
        self.ktc_v = (ktc_v(params, params.ctop_p_ff), ktc_v(params, params.ctop_n_ff))
        self.nominal = Die.nominal(self.arrays)
        self.code_weights = np.array(estimator.read_weights(), dtype=np.int64)

    def internal_weights(self, die=None):
        return (die or self.nominal).internal_weights(self.lsb_v)


_models = {}


def model_of(params):
    if isinstance(params, Model):
        return params
    if not isinstance(params, Parameters):
        raise TypeError("convert needs Parameters or a Model")
    key = id(params)
    if key not in _models or _models[key].params is not params:
        _models[key] = Model(params)
    return _models[key]


class Sine:
    """Coherent differential sine about VCM, one sample every microsecond."""

    def __init__(self, amplitude_v, cycles, count, phase=0.0, rate_hz=RATE_HZ):
        if math.gcd(int(cycles), int(count)) != 1:
            raise ValueError(f"{cycles} cycles in {count} samples is not coherent")
        self.amplitude_v = amplitude_v
        self.frequency_hz = cycles * rate_hz / count
        self.cycles = cycles
        self.count = count
        self.phase = phase
        self.times = np.arange(count) / rate_hz

    def differential(self, times):
        return self.amplitude_v * np.sin(2 * np.pi * self.frequency_hz * times + self.phase)


def sample(model, signal, count=1, rng=None):
    """Top-plate voltages of both sides once the switches have opened, shape (count, samples).

    A sine is tracked through (Rs + Ron(V)) C on each side, so each side holds its input as it
    was a voltage-dependent time before the switch opened. Static levels settle fully. Each
    switch then adds the charge it injects as it opens, as the bench found it at that input.
    """
    switch_p, switch_n = model.switches
    if isinstance(signal, Sine):
        p_in = VCM + signal.differential(signal.times) / 2
        n_in = VCM - signal.differential(signal.times) / 2
        top_p = VCM + signal.differential(signal.times - switch_p.delay(p_in)) / 2
        top_n = VCM - signal.differential(signal.times - switch_n.delay(n_in)) / 2
    else:
        levels = np.atleast_1d(np.asarray(signal, dtype=float))
        top_p, top_n = VCM + levels / 2, VCM - levels / 2
    top_p = np.broadcast_to(switch_p.opened(top_p), (count, np.size(top_p))).copy()
    top_n = np.broadcast_to(switch_n.opened(top_n), (count, np.size(top_n))).copy()
    if rng is not None:
        top_p += model.ktc_v[0] * rng.standard_normal(top_p.shape)
        top_n += model.ktc_v[1] * rng.standard_normal(top_n.shape)
    return top_p, top_n


def source_of(signal):
    """Input voltages of both sides at a time after the sample, while the switches hold."""
    if isinstance(signal, Sine):
        def at(delay_s):
            value = signal.differential(signal.times + delay_s)
            return VCM + value / 2, VCM - value / 2
        return at
    levels = np.atleast_1d(np.asarray(signal, dtype=float))
    return lambda delay_s: (VCM + levels / 2, VCM - levels / 2)


class State:
    """Top plates and bridge nodes of both sides, in volts, at one decision of many conversions."""

    def __init__(self, top_p, top_n, x_p=None, x_n=None):
        self.top_p = np.array(top_p, dtype=float)
        self.top_n = np.array(top_n, dtype=float)
        self.x_p = np.full_like(self.top_p, VREF) if x_p is None else np.array(x_p, dtype=float)
        self.x_n = np.full_like(self.top_n, VREF) if x_n is None else np.array(x_n, dtype=float)


def _per_die(value, k):
    return value[:, k, None]


def leak(model, die, state, sources, span_s):
    """Charge the floating top plates and bridge nodes of both sides for span_s, the inputs at
    sources (P, N) and the plates where they stand."""
    for top, x, side, from_input in ((state.top_p, state.x_p, die.p, sources[0]),
                                     (state.top_n, state.x_n, die.n, sources[1])):
        into_top = model.leakage.into_top(from_input, top) * span_s
        into_x = model.leakage.into_x(x) * span_s
        top += into_top * side["top_from_top"][:, None] + into_x * side["top_from_x"][:, None]
        x += into_top * side["x_from_top"][:, None] + into_x * side["x_from_x"][:, None]


def run(model, die, state, source, rng=None, start=0, decisions=None, armed=None,
        half_window_v=0.0, forced=None, dither=None, replay=None):
    """Decisions start to d10 of a batch of conversions, shape (dies, conversions).

    With replay, the plates switch by those decisions instead of the comparator's, so that two
    runs that differ in their leakage alone can be compared.

    At the armed decision the comparator is metastable when its input lies within the half
    window of its threshold: META forces the decision to `forced`. A forced decision then
    lowers one side's dither unit, P's when its dither bit is 1 and N's when it is 0, so the
    dither is zero-mean. Leakage charges the floating plates between decisions.
    """
    if armed is not None and forced is None:
        raise ValueError(f"d{armed} is armed and needs its forced values")
    shape = state.top_p.shape
    made = np.zeros(shape + (DECISIONS,), dtype=bool) if decisions is None else decisions.copy()
    meta = np.zeros(shape, dtype=bool)
    p, n = die.p, die.n
    for k in range(start, DECISIONS):
        # charge the floating plates up to this decision
        span = HALF_CYCLE_S if k == 0 else CYCLE_S
        leak(model, die, state, source(HALF_CYCLE_S + CYCLE_S * k - span / 2), span)

        # compare at this decision's common mode
        difference = state.top_p - state.top_n
        common = (state.top_p + state.top_n) / 2
        seen = difference - model.comparator.threshold(common)
        if rng is not None:
            seen = seen + model.comparator.noise_v * rng.standard_normal(shape)
        decided = seen > 0 if replay is None else np.asarray(replay[..., k], dtype=bool)
        if k == armed:
            meta = np.abs(seen) < half_window_v
            decided = np.where(meta, forced, decided)
        made[..., k] = decided

        # ground the capacitor on the side found higher; the other top follows a little
        if k < SWITCHED:
            state.top_p -= decided * _per_die(p["top"], k) + ~decided * _per_die(n["other"], k)
            state.top_n -= ~decided * _per_die(n["top"], k) + decided * _per_die(p["other"], k)
            state.x_p -= decided * _per_die(p["x"], k)
            state.x_n -= ~decided * _per_die(n["x"], k)

        # dither after a forced decision, one side's unit by the LFSR's bit
        if k == armed and dither is not None:
            bit = np.asarray(dither) != 0
            lowered_p = meta & bit
            lowered_n = meta & ~bit
            state.top_p -= lowered_p * _per_die(p["top"], DITHER) + lowered_n * _per_die(n["other"], DITHER)
            state.top_n -= lowered_n * _per_die(n["top"], DITHER) + lowered_p * _per_die(p["other"], DITHER)
            state.x_p -= lowered_p * _per_die(p["x"], DITHER)
            state.x_n -= lowered_n * _per_die(n["x"], DITHER)
    return made, meta


def codes(decisions, weights):
    """The controller's code: weighted sum, rounded off six fractional bits, saturated."""
    weights = np.asarray(weights, dtype=np.int64)
    total = np.sum(np.where(decisions, weights[..., None, :] if weights.ndim == 2 else weights, 0), axis=-1)
    return np.clip((total + 32) >> 6, 0, 1023)


def convert(params, vin_volts, weights=None, noise=True, rng=None, code_weights=None):
    """Codes of static differential inputs (volts) or of a Sine, on one die.

    weights is a Die (nominal when None); code_weights are the controller's W0 to W10 in output
    LSB with six fractional bits (the generated nominal table when None). With noise, kT/C and
    the comparator's noise are drawn from rng (seed 1 when None).
    """
    model = model_of(params)
    die = weights or model.nominal
    if noise and rng is None:
        rng = np.random.default_rng(1)
    top_p, top_n = sample(model, vin_volts, die.count, rng if noise else None)
    made, _ = run(model, die, State(top_p, top_n), source_of(vin_volts), rng if noise else None)
    result = codes(made, model.code_weights if code_weights is None else code_weights)
    return result[0] if die.count == 1 else result


def decide(residue_lsb, internal_weights, armed=None, window_lsb=0.0, forced_value=None,
           dither_lsb=0.0, offset_lsb=0.0):
    """One conversion from the residue at d0 (P less N, internal LSB), noise-free.

    internal_weights holds d0 to d10 in internal LSB, or two rows (P side, N side); the last
    decision switches nothing, and each other moves the residue by half its weight. At the
    armed decision a residue within half the window of the offset sets META, which forces
    forced_value, and the dither then lowers the residue by dither_lsb: positive when P's
    dither unit falls, negative when N's does. offset_lsb is one value or one per decision.
    """
    weights = np.asarray(internal_weights, dtype=float)
    weights_p, weights_n = (weights, weights) if weights.ndim == 1 else (weights[0], weights[1])
    count = len(weights_p)
    offsets = np.broadcast_to(np.asarray(offset_lsb, dtype=float), (count,))
    residue = float(residue_lsb)
    decisions = []
    meta = False
    for k in range(count):
        seen = residue - offsets[k]
        bit = int(seen > 0)
        if k == armed and abs(seen) < window_lsb / 2:
            if forced_value not in (0, 1):
                raise ValueError(f"d{k} is metastable and needs a forced value of 0 or 1")
            meta = True
            bit = forced_value
        decisions.append(bit)
        if k < count - 1:
            residue += -weights_p[k] / 2 if bit else weights_n[k] / 2
        if meta and k == armed:
            residue -= dither_lsb
    return decisions, meta
