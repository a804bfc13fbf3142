"""The model's array, conversion, window and calibration on the typical corner's figures"""

import copy
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))

from model import calibration, estimator, lfsr, parameters, timing  # noqa: E402
from model.cdac import Die  # noqa: E402
from model.converter import Model, Sine, State, codes, convert, decide, run, sample, source_of  # noqa: E402
from model.sampling import BOLTZMANN  # noqa: E402
import weights as weight_table  # noqa: E402

PARAMS = parameters.load(os.path.join(ROOT, "tests", "cases", "model_params_tt.json"))
# an earlier array whose comparator loaded the two top plates unequally
UNEQUAL = parameters.load(os.path.join(ROOT, "tests", "cases", "model_params_tt_unequal.json"))
SIX = [-0.8, -0.48, -0.16, 0.16, 0.48, 0.8]


def own_table(params):
    """W0 to W10 scaled as tools/weights.py scales them, from this array's P-side differential steps."""
    fall = np.array(params.steps_p_mv) - np.array(params.cross_p_mv)
    internal = [float(step) for step in 2 * fall / fall[9]] + [1.0]
    denominator = weight_table.full_scale_denominator(internal)
    return np.array([weight_table.fixed(weight * 1023 / denominator) for weight in internal], dtype=np.int64)


# the earlier array's MSB-to-LSB ratio differs from today's, so it codes with a table of its own
UNEQUAL_TABLE = own_table(UNEQUAL)


@pytest.fixture(scope="module")
def model():
    return Model(PARAMS)


@pytest.fixture(scope="module")
def unequal():
    unequal = Model(UNEQUAL)
    unequal.code_weights = UNEQUAL_TABLE
    return unequal


def quiet(params, table=None):
    """A model with the comparator's threshold at zero and no leakage."""
    plain = Model(params)
    if table is not None:
        plain.code_weights = table
    plain.comparator.threshold_table_v = np.zeros_like(plain.comparator.threshold_table_v)
    plain.leakage.grid = np.zeros_like(plain.leakage.grid)
    plain.leakage.x_a = np.zeros_like(plain.leakage.x_a)
    return plain


def differential(params, index):
    """Mean over both sides of the bench's differential step of one capacitor, in volts."""
    fall = params.steps_p_mv[index] - params.cross_p_mv[index]
    rise = params.steps_n_mv[index] - params.cross_n_mv[index]
    return (fall + rise) / 2 * 1e-3


def test_nominal_weights_follow_the_bench_steps(model):
    print("internal weights are twice each mean differential step over the last one")
    weights = model.internal_weights()[0]
    assert weights[9] == pytest.approx(2.0) and weights[10] == 1.0
    assert weights[0] == pytest.approx(2 * differential(PARAMS, 0) / differential(PARAMS, 9), rel=1e-9)
    assert weights[5] == pytest.approx(2 * differential(PARAMS, 5) / differential(PARAMS, 9), rel=1e-9)
    assert max(array.fit_error for array in model.arrays) < 0.005


def test_the_n_side_steps_further(unequal):
    print("the N side's top plate is lighter, so its steps are larger")
    fall, rise = unequal.nominal.differential()
    assert np.all(rise[0, :10] > 1.03 * fall[0, :10])
    assert UNEQUAL.ctop_n_ff < 0.97 * UNEQUAL.ctop_p_ff


def test_one_more_unit_on_the_msb(model):
    print("a 17th unit on b0 of the P side, by hand against the model")
    array = model.arrays[0]
    units = array.nominal()
    units["groups"] = units["groups"].copy()
    units["groups"][0, 0] += 1
    die = Die(model.arrays, units, model.arrays[1].nominal())
    c_tt, c_xx, bridge = array.c_tt + 1, array.c_xx, array.bridge
    step = 17 * c_xx / (c_tt * c_xx - bridge**2) * array.correction[0] * (1 - array.cross[0])
    nominal = model.nominal.differential()
    expected = (step + nominal[1][0, 0]) / model.lsb_v
    assert model.internal_weights(die)[0, 0] == pytest.approx(expected, rel=1e-9)
    assert model.internal_weights(die)[0, 0] > model.internal_weights()[0, 0] + 9


def test_bridge_draws_its_own_sigma():
    print("a bridge of two capacitors at 5 % each, against units at the kit's sigma")
    params = copy.deepcopy(PARAMS)
    params.bridge_sigma = 0.05
    array = Model(params).arrays[0]
    drawn = array.draw(np.random.default_rng(6), 20000)
    spread = np.std(drawn["bridge"]) / params.bridge_cu
    print(f"  bridge {params.bridge_cu:.4f} Cu, spread {spread:.4%}")
    assert spread == pytest.approx(0.05 / math.sqrt(2), rel=0.03)
    assert np.mean(drawn["bridge"]) == pytest.approx(params.bridge_cu, rel=1e-3)
    assert np.std(drawn["groups"][:, 0]) == pytest.approx(PARAMS.unit_sigma * 4, rel=0.03)


def test_decide_matches_the_conversion_in_volts():
    print("residue in LSB against plate voltages, threshold and leakage off")
    plain = quiet(PARAMS)
    rng = np.random.default_rng(4)
    die = Die.drawn(plain.arrays, [[1, 2]])
    rows = np.stack([row[0] for row in die.differential()]) * 2 / plain.lsb_v
    weights = np.concatenate([rows[:, :10], np.ones((2, 1))], axis=1)
    levels = rng.uniform(-0.85, 0.85, 200)
    top_p, top_n = sample(plain, levels, 1)
    made, _ = run(plain, die, State(top_p, top_n), source_of(levels))
    for start, row in zip((top_p - top_n)[0], made[0]):
        decisions, _ = decide(start / plain.lsb_v, weights)
        assert decisions == row.astype(int).tolist()


def balanced(params):
    """The same corner with the N side's steps, capacitance and held levels made the P side's."""
    even = copy.deepcopy(params)
    even.steps_n_mv = list(params.steps_p_mv)
    even.cross_n_mv = list(params.cross_p_mv)
    even.ctop_n_ff = params.ctop_p_ff
    even.held_n_mv = list(params.held_p_mv)
    return even


def test_six_static_codes_rise(model):
    found = convert(PARAMS, SIX, noise=False)
    print(f"codes of the six inputs: {found.tolist()}")
    assert np.all(np.diff(found) > 150)


def test_middle_code_follows_the_side_that_steps_further(unequal):
    print("the code of +10 mV on balanced sides, then moved by the N side's longer steps")
    level = 0.01
    even = quiet(balanced(UNEQUAL), UNEQUAL_TABLE)
    lift = level / even.lsb_v * unequal.code_weights[0] / 64 / even.internal_weights()[0, 0]
    assert abs(convert(even, [level], noise=False)[0] - unequal.code_weights.sum() / 128 - lift) <= 1
    plain = quiet(UNEQUAL, UNEQUAL_TABLE)
    for switch in plain.switches:
        switch.held = np.zeros_like(switch.held)
    fall, rise = plain.nominal.differential()
    shift = np.sum(rise[0, :10] - fall[0, :10]) / 2 / plain.lsb_v
    scale = unequal.code_weights[0] / 64 / plain.internal_weights()[0, 0]
    expected = unequal.code_weights.sum() / 128 + shift * scale + level / plain.lsb_v * scale
    print(f"  expected {expected:.2f}, a shift of {shift * scale:.2f} codes")
    assert shift * scale > 5
    assert abs(convert(plain, [level], noise=False)[0] - expected) <= 1

    print("just below zero, d0's N step leaves a residue that the P side cannot take back")
    stuck = (unequal.code_weights[1:].sum() + 32) >> 6
    assert convert(plain, [-0.001], noise=False)[0] == stuck
    assert convert(quiet(balanced(UNEQUAL), UNEQUAL_TABLE), [-0.001], noise=False)[0] != stuck


def test_over_range_saturates(model):
    high, low = convert(PARAMS, [0.95, -0.95], noise=False)
    assert high == (model.code_weights.sum() + 32) >> 6
    assert low == 0


def test_noise_moves_codes_but_not_their_mean():
    # take the input on a code edge near 0.1234 V, where the weight table puts it
    inputs = 0.1234 + np.arange(0, 2e-3, 2e-5)
    quiet_codes = convert(PARAMS, inputs, noise=False)
    edge = inputs[np.argmax(quiet_codes != quiet_codes[0])] - 1e-5
    rng = np.random.default_rng(9)
    found = convert(PARAMS, np.full(2000, edge), rng=rng)
    quiet_code = convert(PARAMS, [edge], noise=False)[0]
    print(f"noisy codes spread {found.std():.3f} about {found.mean():.3f}, quiet {quiet_code}")
    assert 0.2 < found.std() < 1.0
    assert abs(found.mean() - quiet_code) < 1.0


def test_codes_and_later_sums_match_the_twin(model):
    print("vectorised code and L against the estimator twin")
    rng = np.random.default_rng(5)
    decisions = rng.random((3, 40, 11)) < 0.5
    weights = np.tile(model.code_weights, (3, 1)) + rng.integers(-90, 90, (3, 11))
    found = codes(decisions, weights)
    later = calibration.later_sums(decisions, 2, weights)
    for die in range(3):
        for index in range(40):
            bits = decisions[die, index].astype(int).tolist()
            assert found[die, index] == estimator.code(bits, weights[die].tolist())
            assert later[die, index] == estimator.later_sum(bits, 2, weights[die].tolist())


def dither_shift(model, bit):
    """Mean change of L in output LSB when d0, forced to 1 within 5 LSB of its threshold, dithers."""
    levels = np.linspace(-5, 5, 401) * model.lsb_v
    top_p, top_n = sample(model, levels, 1)
    plain, meta = run(model, model.nominal, State(top_p.copy(), top_n.copy()), source_of(levels),
                      armed=0, half_window_v=np.inf, forced=True)
    assert meta.all() and plain[..., 0].all()
    dithered, _ = run(model, model.nominal, State(top_p.copy(), top_n.copy()), source_of(levels),
                      armed=0, half_window_v=np.inf, forced=True, dither=bit)
    return (calibration.later_sums(dithered, 0, model.code_weights[None, :])
            - calibration.later_sums(plain, 0, model.code_weights[None, :])).mean() / 64


def dither_lsb(model, params, side):
    """One side's dither step on P less N, in output LSB: P's lowers it, N's raises it."""
    step = getattr(params, f"dither_step_{side}_mv") - getattr(params, f"dither_cross_{side}_mv")
    return step * 1e-3 / model.lsb_v * model.code_weights[10] / 64


def test_forced_decision_and_its_dither(model):
    print("dither bit 1 lowers P's unit and the later sum, bit 0 lowers N's and raises it")
    lowered = dither_shift(model, True)
    raised = dither_shift(model, False)
    print(f"  {lowered:+.3f} and {raised:+.3f} output LSB")
    assert lowered == pytest.approx(-dither_lsb(model, PARAMS, "p"), abs=0.1)
    assert raised == pytest.approx(dither_lsb(model, PARAMS, "n"), abs=0.1)
    assert abs(lowered + raised) < 0.05


@pytest.mark.parametrize("p_scale, n_scale", [(2.0, 0.5), (0.5, 2.0)])
def test_each_side_dithers_by_its_own_step(p_scale, n_scale):
    print(f"P's dither unit at {p_scale} and N's at {n_scale} times the bench's step")
    params = copy.deepcopy(PARAMS)
    params.dither_step_p_mv *= p_scale
    params.dither_cross_p_mv *= p_scale
    params.dither_step_n_mv *= n_scale
    params.dither_cross_n_mv *= n_scale
    model = Model(params)
    for array, scale, side in zip(model.arrays, (p_scale, n_scale), ("p", "n")):
        assert array.dither_top == pytest.approx(getattr(PARAMS, f"dither_step_{side}_mv") * scale * 1e-3)
        assert array.dither_other == pytest.approx(getattr(PARAMS, f"dither_cross_{side}_mv") * scale * 1e-3)
        assert array.dither_x > array.dither_top
    lowered = dither_shift(model, True)
    raised = dither_shift(model, False)
    print(f"  {lowered:+.3f} and {raised:+.3f} output LSB")
    assert lowered == pytest.approx(-dither_lsb(model, params, "p"), abs=0.1)
    assert raised == pytest.approx(dither_lsb(model, params, "n"), abs=0.1)
    assert abs(abs(lowered) - abs(raised)) > 0.5


def test_sampled_noise_and_tracking(model):
    print("kT/C of each bench top plate, and the lag through Ron")
    assert model.ktc_v[0] == pytest.approx(math.sqrt(BOLTZMANN * 300.15 / (PARAMS.ctop_p_ff * 1e-15)), rel=1e-9)
    assert model.ktc_v[0] == pytest.approx(224.9e-6, rel=1e-3)
    assert model.ktc_v[1] > model.ktc_v[0]
    ron = np.interp(0.5, PARAMS.ron_v, PARAMS.ron_kohm) * 1e3
    assert model.switches[0].delay(0.5) == pytest.approx((1e3 + ron) * model.arrays[0].sample_f)
    plain = quiet(PARAMS)
    for switch in plain.switches:
        switch.held = np.zeros_like(switch.held)
    sine = Sine(0.8, 2039, 4096)
    top_p, top_n = sample(plain, sine, 1)
    lag = (top_p - top_n)[0] - sine.differential(sine.times)
    assert 1e-3 < np.max(np.abs(lag)) < 0.8 * 2 * math.pi * sine.frequency_hz * 2e-9


def test_held_levels(model):
    print("each side holds its input plus what its switch injects")
    top_p, top_n = sample(model, [0.0, -0.8], 1)
    assert top_p[0, 0] - 0.5 == pytest.approx(PARAMS.held_p_mv[2] * 1e-3)
    assert top_n[0, 1] - 0.9 == pytest.approx(PARAMS.held_n_mv[4] * 1e-3)
    assert top_p[0, 1] - 0.1 == pytest.approx(PARAMS.held_p_mv[0] * 1e-3)


def test_leakage_interpolates_a_plane(model):
    plain = quiet(PARAMS).leakage
    sources, plates = np.meshgrid(plain.source, plain.plate)
    plain.grid = 2e-12 * sources - 3e-12 * plates + 1e-13
    assert plain.into_top(0.333, 0.517) == pytest.approx(2e-12 * 0.333 - 3e-12 * 0.517 + 1e-13)


def test_window_and_decision_time_agree():
    for decision in range(5):
        for td in (2.0, 3.0, 4.5, 7.0):
            half = timing.half_window_v(PARAMS, decision, td)
            assert timing.decision_time_ns(PARAMS, decision, half) == pytest.approx(td)
        windows = [timing.window_lsb(PARAMS, decision, code) for code in range(16)]
        assert all(later > earlier for earlier, later in zip(windows, windows[1:]))
        assert 0.1 < timing.efold_ns(PARAMS, decision) < 0.4


def with_windows(windows_by_code):
    """Parameters whose delay gives the listed windows at d0 and long Td elsewhere."""
    changed = copy.deepcopy(PARAMS)
    table = [30.0] * 64
    for code, window in windows_by_code.items():
        half = window * PARAMS.lsb_v() / 2
        table[code] = float(timing.decision_time_ns(PARAMS, 0, half))
    changed.td_ns = table
    return changed


@pytest.mark.parametrize("first, second, picked", [(0.8, 1.6, 10), (1.6, 0.8, 20), (0.29, 4.5, 20), (4.5, 0.29, 10)])
def test_trim_prefers_one_lsb_inside_the_range(first, second, picked):
    print(f"code 10 gives {first} LSB and code 20 gives {second} LSB")
    params = with_windows({10: first, 20: second})
    assert timing.trim(params)[0] == picked


def test_lfsr_table_follows_the_twin():
    table = calibration.LfsrTable()
    register = lfsr.Prbs9()
    for step in range(700):
        forced, dither = table.bits(step)
        assert (forced, dither) == (bool(register.forced_bit()), bool(register.dither_bit()))
        register.step()


def test_event_rate():
    assert calibration.event_rate(0, 1.0, 1000.0) == pytest.approx(0.001)
    assert calibration.event_rate(3, 1.0, 1000.0) == pytest.approx(0.008)


def test_unequal_sides_stop_the_calibration_of_d0(unequal):
    print("the N side's d0 steps further than the P side's later decisions reach back")
    windows = calibration.windows(UNEQUAL, timing.trim(UNEQUAL))
    result = calibration.calibrate(unequal, unequal.nominal, windows, np.random.default_rng(3))
    print(f"  drops at d0: {result['drops'][0][0]}, retrim: {result['retrim'][0]}")
    assert result["drops"][0][0] == 4 and result["retrim"][0]
    assert result["drops"][1][0] == 0
    assert np.array_equal(result["code_weights"][0], unequal.code_weights)


def test_calibration_finds_a_heavy_msb():
    print("a die with b0 a sixth of a unit heavy on both sides, balanced sides, trimmed windows")
    params = balanced(PARAMS)
    model = Model(params)
    sides = [array.nominal(2) for array in model.arrays]
    for units in sides:
        units["groups"] = units["groups"].copy()
        units["groups"][1, 0] += 1 / 6
    die = Die(model.arrays, *sides)
    windows = calibration.windows(params, timing.trim(params))
    result = calibration.calibrate(model, die, windows, np.random.default_rng(3))
    e0 = result["estimates"][:, 0]
    print(f"  E0 {e0[0] / 64:.3f} on the nominal die and {e0[1] / 64:.3f} on the heavy one")
    # every other step shrinks as b0 grows, and E0 is measured against the LSB array
    weights = model.internal_weights(die)
    growth = (weights[1, 0] / weights[1, 5]) / (weights[0, 0] / weights[0, 5]) - 1
    print(f"  E0 grew by {(e0[1] / e0[0] - 1) * 100:.3f} %, the weight ratio by {growth * 100:.3f} %")
    assert abs(e0[0] - model.code_weights[0]) < 2 * 64
    assert (e0[1] - e0[0]) / 64 == pytest.approx(e0[0] * growth / 64, abs=0.3)
    assert not result["retrim"].any()

    sine = Sine(0.8, 2039, 4096)
    top_p, top_n = sample(model, sine, 2, np.random.default_rng(1))
    made, _ = run(model, die, State(top_p, top_n), source_of(sine), np.random.default_rng(2))
    from model.metrics import sndr_db
    before = sndr_db(codes(made, model.code_weights), 2039)
    after = sndr_db(codes(made, result["code_weights"]), 2039)
    print(f"  heavy die {before[1]:.2f} dB before and {after[1]:.2f} dB after")
    assert after[1] > before[1] + 3
