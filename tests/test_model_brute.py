"""Brute-force calibration against the sampled one"""

import copy
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import brute, calibration, parameters  # noqa: E402
from model.cdac import Die  # noqa: E402
from model.converter import Model  # noqa: E402

UNEQUAL = os.path.join(ROOT, "tests", "cases", "model_params_tt_unequal.json")
CASE = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")


def balanced():
    params = parameters.load(CASE)
    even = copy.deepcopy(params)
    even.steps_n_mv = list(params.steps_p_mv)
    even.cross_n_mv = list(params.cross_p_mv)
    even.ctop_n_ff = params.ctop_p_ff
    even.held_n_mv = list(params.held_p_mv)
    return even


def test_d4_alone_agrees_with_the_sampled_estimate():
    print("d4 alone with a 4 LSB window, conversion by conversion and sampled, on one drawn die")
    model = Model(balanced())
    die = Die.drawn(model.arrays, [[calibration.DIE_SEED, 0]])
    windows = [4.0] * 5
    table = calibration.LfsrTable()
    twin, conversions, finished = brute.background(model, die, windows, np.random.default_rng(1), table,
                                                   target=4)
    assert twin.armed is None and not twin.retrim and finished == {4: conversions}
    weight_sum = float(np.sum(model.internal_weights()))
    rate = calibration.event_rate(4, windows[4], weight_sum)
    sampled, _, _, retrim = calibration.estimate_target(
        model, die, np.tile(model.code_weights, (1, 1)), 4, windows[4] * model.lsb_v / 2, rate, table,
        np.random.default_rng(2))
    print(f"  E4 {twin.estimates[4] / 64:.4f} by brute force, {sampled[0] / 64:.4f} sampled, "
          f"{conversions} conversions")
    assert not retrim[0]
    assert abs(twin.estimates[4] - sampled[0]) / 64 < 0.06
    assert abs(twin.estimates[4] - model.code_weights[4]) / 64 < 1.0
    assert 0.5 < conversions * rate / 8192 < 2


def test_missing_parameters_fail(tmp_path, capsys):
    assert brute.main([str(tmp_path / "params.json")]) == 1
    (tmp_path / "params.json").write_text('{"generated": "by hand"}\n')
    assert brute.main([str(tmp_path / "params.json")]) == 1
    assert "brute:" in capsys.readouterr().err


def test_unequal_sides_ask_for_a_retrim_at_d0():
    print("the typical corner's own sides stop d0, as the sampled calibration does")
    model = Model(parameters.load(UNEQUAL))
    die = Die.drawn(model.arrays, [[calibration.DIE_SEED, 0]])
    twin, conversions, finished = brute.background(model, die, [5.0] * 5, np.random.default_rng(1),
                                                   calibration.LfsrTable(), target=0)
    assert twin.retrim and twin.drops == 4 and 0 in finished
    assert twin.estimates[0] == model.code_weights[0]
    assert conversions < 200000


@pytest.mark.parametrize("bad", ["--die", "x"])
def test_bad_arguments_fail(bad):
    with pytest.raises(SystemExit):
        brute.main([CASE, "--die", bad] if bad == "x" else [CASE, bad])
