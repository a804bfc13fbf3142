"""The model's hold residue in the terms of bench sw_leak"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import converter, hold, parameters  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CURRENT_A = 20e-12


class OneSide:
    """A constant current into the top plate of whichever side holds the higher input."""

    def __init__(self, current_a, low_side_a=0.0):
        self.current_a = current_a
        self.low_side_a = low_side_a

    def into_top(self, source_v, plate_v):
        high = np.asarray(source_v) > 0.5
        return np.broadcast_to(np.where(high, self.current_a, self.low_side_a), np.shape(plate_v)).copy()

    def into_x(self, x_v):
        return np.zeros(np.shape(x_v))


@pytest.fixture(scope="module")
def model():
    return converter.Model(parameters.load(os.path.join(CASES, "model_params_tt.json")))


def with_leakage(model, leakage):
    import copy
    changed = copy.copy(model)
    changed.leakage = leakage
    return changed


def test_known_answer(model):
    print("20 pA into the higher side's top plate for 843.75 ns, through that plate's own volts per coulomb")
    per_coulomb_p = float(model.nominal.p["top_from_top"][0])
    per_coulomb_n = float(model.nominal.n["top_from_top"][0])
    positive, negative = hold.residue_lsb(with_leakage(model, OneSide(CURRENT_A)), 0.6)
    assert positive == pytest.approx(CURRENT_A * 843.75e-9 * per_coulomb_p / 1.47e-3, rel=1e-6)
    assert negative == pytest.approx(-CURRENT_A * 843.75e-9 * per_coulomb_n / 1.47e-3, rel=1e-6)
    print(f"  {positive:.4f} and {negative:.4f} LSB")
    assert 0.1 < positive < 1


@pytest.mark.parametrize("residues", [{0.3: (0.1, -0.2), 0.6: (0.3, -0.05)},
                                      {0.3: (-0.2, 0.1), 0.6: (-0.05, 0.3)}])
def test_worst_takes_the_larger_sign(model, monkeypatch, residues):
    print(f"residues {residues}: 0.2 LSB at 0.3 V, 0.3 LSB at 0.6 V")
    monkeypatch.setattr(hold, "residue_lsb", lambda _, vdiff: residues[vdiff])
    each, worst = hold.worst_lsb(model, inputs=(0.3, 0.6))
    assert each == {0.3: 0.2, 0.6: 0.3} and worst == 0.3
    each, worst = hold.worst_lsb(model, inputs=(0.6, 0.3))
    assert worst == 0.3


def test_the_largest_input_binds(model):
    each, worst = hold.worst_lsb(model)
    assert sorted(each) == [0.3, 0.6, 0.75, 0.88]
    assert worst == max(each.values())


def test_leakage_that_would_move_a_decision_is_replayed(model):
    print("2 uA into the higher plate would move the decisions; the residue keeps the clean ones")
    positive, negative = hold.residue_lsb(with_leakage(model, OneSide(2e-6)), 0.6)
    per_coulomb = float(model.nominal.p["top_from_top"][0])
    assert positive == pytest.approx(2e-6 * 843.75e-9 * per_coulomb / 1.47e-3, rel=1e-6)
    assert positive > 100 and negative < -100


def test_replay_takes_the_given_decisions(model):
    made, _ = hold.held(model, 0.6, False)
    flipped = ~made
    again, _ = hold.held(model, 0.6, False, replay=flipped)
    assert np.array_equal(again, flipped)


@pytest.mark.parametrize("vdiff", [0.0, -0.3, float("nan")])
def test_an_input_that_is_not_positive_fails(model, vdiff):
    with pytest.raises(hold.HoldError):
        hold.residue_lsb(model, vdiff)
