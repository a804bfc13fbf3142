"""Sampled background calibration of d4 down to d0"""

import numpy as np

from . import estimator, lfsr, timing
from .converter import DECISIONS, RATE_HZ, State, decide, run
from .parameters import VCM, VREF

DIE_SEED = 2026
TARGETS = [4, 3, 2, 1, 0]
ESTIMATED = 5
SPARE = 640


class LfsrTable:
    """The controller's PRBS9 over one period, so that a jump of any length is a lookup."""

    def __init__(self):
        register = lfsr.Prbs9()
        self.forced = np.zeros(lfsr.PERIOD, dtype=bool)
        self.dither = np.zeros(lfsr.PERIOD, dtype=bool)
        for index in range(lfsr.PERIOD):
            self.forced[index] = register.forced_bit()
            self.dither[index] = register.dither_bit()
            register.step()
        if register.state != lfsr.SEED:
            raise RuntimeError("the LFSR does not return to its seed after one period")

    def bits(self, position):
        index = np.asarray(position) % lfsr.PERIOD
        return self.forced[index], self.dither[index]


def event_rate(decision, window_lsb, weight_sum):
    """Events a conversion for an input spread evenly over the full scale.

    Decision j has 2^j thresholds across the range, and each catches the window's share.
    """
    return min(1.0, 2**decision * window_lsb / weight_sum)


def later_sums(decisions, decision, weights):
    """L of every conversion: the decisions after d(j) weighted by each die's set."""
    later = decisions[..., decision + 1:].astype(np.int64)
    return np.einsum("dck,dk->dc", later, np.asarray(weights, dtype=np.int64)[:, decision + 1:])


def target_state(model, die, rng, decision, count, half_window_v):
    """States at decision j of conversions whose residue META caught, with the earlier bits.

    The comparator sees the residue less its threshold plus its noise, and META holds while
    that lies within the half window. For residues spread evenly near the threshold, what the
    comparator sees is then even over the window and its noise is independent, so both are
    drawn directly.
    """
    shape = (die.count, count)
    earlier = rng.random(shape + (decision,)) < 0.5
    p, n = die.p, die.n
    higher = lambda side, key: np.einsum("dck,dk->dc", earlier, side[key][:, :decision])  # noqa: E731
    lower = lambda side, key: np.einsum("dck,dk->dc", ~earlier, side[key][:, :decision])  # noqa: E731
    drop_p = higher(p, "top") + lower(n, "other")
    drop_n = lower(n, "top") + higher(p, "other")
    x_p = VREF - higher(p, "x")
    x_n = VREF - lower(n, "x")
    common = VCM - (drop_p + drop_n) / 2
    seen = rng.uniform(-half_window_v, half_window_v, shape)
    noise = model.comparator.noise_v * rng.standard_normal(shape)
    difference = model.comparator.threshold(common) + seen - noise
    state = State(common + difference / 2, common - difference / 2, x_p, x_n)
    inputs = (state.top_p + drop_p, state.top_n + drop_n)
    decisions = np.zeros(shape + (DECISIONS,), dtype=bool)
    decisions[..., :decision] = earlier
    return state, inputs, decisions


def estimate_target(model, die, weights, decision, half_window_v, rate, table, rng):
    """One target on every die: events until both forced values hold 4096, then Ej.

    weights are each die's estimator set E0 to E4 with the nominal W5 to W10 (output LSB,
    six fractional bits). Returns Ej, the conversions it took, the drops past the redundancy
    and whether four drops or a stall raised retrim.
    """
    count = 2 * estimator.EVENTS + SPARE
    state, inputs, decisions = target_state(model, die, rng, decision, count, half_window_v)
    source = lambda delay_s: inputs  # noqa: E731

    # conversions between events, and the LFSR's state at each event's decision
    gaps = rng.geometric(rate, (die.count, count))
    position = np.cumsum(gaps * lfsr.CYCLES, axis=1) + lfsr.FIRST_DECISION + decision
    forced, dither = table.bits(position)

    made, _ = run(model, die, state, source, rng, start=decision, decisions=decisions,
                  armed=decision, half_window_v=np.inf, forced=forced, dither=dither)

    # drop forced decisions past the redundancy, then fill each value in order
    later = made[..., decision + 1:]
    valid = ~(later.all(axis=-1) | (~later).all(axis=-1))
    totals = later_sums(made, decision, weights)
    filled0 = np.cumsum(valid & ~forced, axis=1)
    filled1 = np.cumsum(valid & forced, axis=1)
    take0 = valid & ~forced & (filled0 <= estimator.EVENTS)
    take1 = valid & forced & (filled1 <= estimator.EVENTS)
    full = (filled0[:, -1] >= estimator.EVENTS) & (filled1[:, -1] >= estimator.EVENTS)
    last = np.where(full, np.maximum(np.argmax(filled0 >= estimator.EVENTS, axis=1),
                                     np.argmax(filled1 >= estimator.EVENTS, axis=1)), count - 1)
    dropped = np.cumsum(~valid, axis=1)
    fourth = np.where(dropped[:, -1] >= estimator.DROP_LIMIT,
                      np.argmax(dropped >= estimator.DROP_LIMIT, axis=1), count)
    retrim = fourth <= last
    if np.any(~full & ~retrim):
        raise RuntimeError(f"d{decision}: {count} events did not fill both forced values")
    upto = np.arange(count) <= np.minimum(last, fourth)[:, None]
    drops = np.sum(~valid & upto, axis=1)

    # a gap of more than 65536 conversions lets the stall counter raise retrim first
    retrim |= np.any(upto & (gaps > estimator.STALL_LIMIT + 1), axis=1)

    estimates = np.array([estimator.estimate(int(s0), int(s1)) for s0, s1 in
                          zip(np.sum(totals * take0, axis=1), np.sum(totals * take1, axis=1))])
    conversions = np.sum(np.where(upto, gaps, 0), axis=1)
    return estimates, conversions, drops, retrim


def calibrate(model, die, windows_lsb, rng, table=None):
    """The estimator's walk from d4 down to d0 on every die.

    Returns the code's set for each die (E0 to E4 copied once d0 is done, or nominal where a
    target asked for a retrim), the estimates, and the time each target took at 1 MS/s.
    """
    table = table or LfsrTable()
    nominal = model.code_weights
    weights = np.tile(nominal, (die.count, 1))
    retrim = np.zeros(die.count, dtype=bool)
    seconds = {}
    drops = {}
    weight_sum = float(np.sum(model.internal_weights()))
    for decision in TARGETS:
        half = windows_lsb[decision] * model.lsb_v / 2
        rate = event_rate(decision, windows_lsb[decision], weight_sum)
        estimates, conversions, dropped, stopped = estimate_target(
            model, die, weights, decision, half, rate, table, rng)
        weights[:, decision] = np.where(retrim | stopped, weights[:, decision], estimates)
        retrim |= stopped
        seconds[decision] = conversions / RATE_HZ
        drops[decision] = dropped
    code_weights = np.where(retrim[:, None], nominal, weights)
    return {"code_weights": code_weights, "estimates": weights[:, :ESTIMATED], "retrim": retrim,
            "seconds": seconds, "drops": drops}


def windows(params, codes):
    return [timing.window_lsb(params, decision, code) for decision, code in enumerate(codes)]


def estimate_alone(true_weights, code_weights, decision, window_lsb, rng, dither_lsb=0.0,
                   dither_at_input=False, table=None):
    """Ej of an ideal comparator through the estimator twin, target j alone.

    The residue at d(j) is spread evenly across the window, and the LFSR's state at each
    event is a random jump ahead. A Gaussian dither of dither_lsb rms is added after d(j), or,
    with dither_at_input, to the input, where META's selection of the residue removes it.
    """
    table = table or LfsrTable()
    twin = estimator.Estimator(code_weights, cal_en=True, target=decision)
    lead = sum(weight / 2 for weight in true_weights[:decision])
    half = window_lsb / 2
    position = lfsr.FIRST_DECISION + decision
    while twin.arm() is not None:
        position += lfsr.CYCLES * int(rng.integers(1, 1000))
        forced, _ = table.bits(position)
        dither = dither_lsb * rng.standard_normal()
        if dither_at_input:
            residue = rng.uniform(-half - 6 * dither_lsb, half + 6 * dither_lsb) + dither
            dither = 0.0
        else:
            residue = rng.uniform(-half, half)
        decisions, meta = decide(residue + lead, true_weights, armed=decision, window_lsb=window_lsb,
                                 forced_value=int(forced), dither_lsb=dither)
        twin.conversion(decisions, decision if meta else None, int(forced) if meta else None)
        if twin.retrim:
            raise RuntimeError(f"d{decision}: the estimator asked for a retrim")
    return twin.estimates[decision]
