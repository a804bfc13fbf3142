"""Controller twin: LFSR and estimator"""

import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import estimator  # noqa: E402
from model.estimator import EVENTS, Estimator, code, estimate, later_sum, past_redundancy, read_weights  # noqa: E402
from model.lfsr import PERIOD, Prbs9  # noqa: E402

CASES = ROOT / "tests" / "cases"
INTERNAL = [592, 296, 148, 74, 37, 32, 16, 8, 4, 2, 1]
UNIT = [64 * weight for weight in INTERNAL]


def later_decisions(residue, j, value, internal):
    """Ideal decisions from d(j) on, d(j) forced to value, residue in internal LSB."""
    decisions = [0] * 11
    decisions[j] = value
    residue -= (1 if value else -1) * internal[j] / 2
    for index in range(j + 1, 11):
        decisions[index] = int(residue > 0)
        if index < 10:
            residue -= (1 if decisions[index] else -1) * internal[index] / 2
    return decisions


def feed(model, internal, generator, spread=1.0, limit=200000):
    """Events at the armed decision until the estimator stops arming.

    A residue spread evenly over two LSB keeps the last decision's quantization unbiased.
    """
    lfsr = Prbs9()
    for count in range(limit):
        j = model.arm()
        if j is None:
            return count
        value, _ = lfsr.decision_bits(j)
        lfsr.conversion()
        decisions = later_decisions(generator.uniform(-spread, spread), j, value, internal)
        model.conversion(decisions, j, value)
    raise AssertionError("the estimator never finished")


def test_prbs9_sequence():
    lfsr = Prbs9()
    bits = []
    for _ in range(16):
        bits.append(lfsr.forced_bit())
        lfsr.step()
    assert bits == [1] * 9 + [0] * 5 + [1, 1]
    states = set()
    lfsr = Prbs9()
    for _ in range(PERIOD):
        states.add(lfsr.step())
    assert len(states) == PERIOD and lfsr.state == 0x1FF
    print("PRBS9 visits all 511 states and returns to 1FF")


def test_prbs9_taps_and_dither_bit():
    # from 0x0F0 the two tap choices differ: s[4] is set and s[3] is not
    lfsr = Prbs9(0x0F0)
    assert (lfsr.forced_bit(), lfsr.dither_bit()) == (0, 0)
    assert lfsr.step() == 0x1E1  # s[4] = 1 enters; with s[3] as the tap it would be 0x1E0
    assert lfsr.dither_bit() == 1 and lfsr.forced_bit() == 1


def test_decision_bits_follow_conversion_cycles():
    lfsr = Prbs9()
    reference = Prbs9()
    reference.step(3 + 4)
    assert lfsr.decision_bits(4) == (reference.forced_bit(), reference.dither_bit())
    assert lfsr.state == 0x1FF
    lfsr.conversion()
    reference = Prbs9()
    reference.step(16)
    assert lfsr.state == reference.state


@pytest.mark.parametrize("state", [0, 0x200, -1, 1.5])
def test_prbs9_rejects_bad_state(state):
    with pytest.raises(ValueError):
        Prbs9(state)


def test_code_rounds_and_saturates():
    weights = read_weights(CASES / "ctrl_nominal_weights" / "tamis_weights.svh")
    assert code([1] * 11, [64] * 11) == 11
    assert code([1] + [0] * 10, [95] + [0] * 10) == 1  # 1.48 rounds down
    assert code([1] + [0] * 10, [96] + [0] * 10) == 2  # 1.5 rounds up
    assert code([0] * 11, weights) == 0
    assert code([1] * 11, [70000] * 11) == 1023
    assert code([1] * 11, weights) == (sum(weights) + 32) >> 6


def test_later_sum_takes_only_later_decisions():
    decisions = [1, 0, 1, 1, 0, 1, 0, 0, 0, 0, 1]
    assert later_sum(decisions, 2, UNIT) == 64 * (74 + 32 + 1)
    assert later_sum(decisions, 0, UNIT) == 64 * (148 + 74 + 32 + 1)
    assert later_sum(decisions, 10, UNIT) == 0


def test_estimate_rounds_and_orders():
    assert estimate(4096 * 37 + 2047, 0) == 37
    assert estimate(4096 * 37 + 2048, 0) == 38
    assert estimate(4096 * 100, 4096 * 63) == 37
    assert estimate(4096 * 63, 4096 * 100) == 0
    assert estimate(4096 * 70000, 0) == 65535


def test_past_redundancy():
    assert past_redundancy([1, 0] + [1] * 9, 1)
    assert past_redundancy([1, 1] + [0] * 9, 1)
    assert not past_redundancy([1, 1] + [0] * 8 + [1], 1)


def test_read_weights_from_table():
    weights = read_weights(CASES / "ctrl_nominal_weights" / "tamis_weights.svh")
    assert len(weights) == 11 and weights[0] >= 2 * weights[1] > 0


def test_read_weights_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_weights(tmp_path / "none.svh")
    garbled = tmp_path / "garbled.svh"
    garbled.write_text("localparam int W0 = 1;\nlocalparam int W1 = x;\n")
    with pytest.raises(ValueError):
        read_weights(garbled)


def test_estimate_of_a_heavy_lsb_capacitor():
    """d4 weighs 37.4 against a nominal 37, with exact binary weights below it."""
    internal = list(INTERNAL)
    internal[4] = 37.4
    model = Estimator(UNIT, cal_en=True, target=4)
    feed(model, internal, random.Random(5))
    assert model.cal_done is False and model.cal_busy is False
    assert model.estimates[4] == pytest.approx(37.4 * 64, abs=0.05 * 64)
    assert model.estimates[:4] == UNIT[:4] and model.weights == UNIT[:5]
    print(f"E4 = {model.estimates[4] / 64:.4f} LSB for a true 37.4")


def test_walk_copies_all_weights_in_one_step():
    """SR1: the code's set keeps the nominal weights until E0 is done, then takes all five."""
    internal = [600, 299, 147, 75, 37.5, 32, 16, 8, 4, 2, 1]
    model = Estimator(UNIT, cal_en=True, target=7)
    generator = random.Random(11)
    lfsr = Prbs9()
    order, codes_seen = [], set()
    while (j := model.arm()) is not None:
        if not order or order[-1] != j:
            order.append(j)
        value, _ = lfsr.decision_bits(j)
        lfsr.conversion()
        result = model.conversion(later_decisions(generator.uniform(-1, 1), j, value, internal), j, value)
        if not result["cal_done"]:
            assert result["weights"] == UNIT[:5]
        codes_seen.add(tuple(result["weights"]))
    assert order == [4, 3, 2, 1, 0]
    assert model.cal_done and model.weights == model.estimates
    assert len(codes_seen) == 2
    for index in range(5):
        assert model.estimates[index] == pytest.approx(internal[index] * 64, abs=0.15 * 64), index


def test_drops_past_redundancy_then_retrim():
    """B7 and SR2: three drops are counted, the fourth clears the sums and stops forcing."""
    model = Estimator(UNIT, cal_en=True, target=3)
    good = later_decisions(1.0, 3, 1, INTERNAL)
    bad = [0, 0, 0, 1] + [0] * 7
    assert not past_redundancy(good, 3) and past_redundancy(bad, 3)
    result = model.conversion(good, 3, 1)
    assert result["valid"] and result["count1"] == 1 and result["events"] == 1
    for drop in range(1, 4):
        result = model.conversion(bad, 3, 1)
        assert not result["valid"] and result["drops"] == drop and result["count1"] == 1 and not result["retrim"]
    result = model.conversion(bad, 3, 1)
    assert not result["valid"] and result["retrim"] and not result["cal_busy"]
    assert (result["s1"], result["count1"], result["armed"]) == (0, 0, None)
    result = model.conversion(good)
    assert result["retrim"] and result["valid"]
    model.cal_en = False
    assert model.conversion(good)["retrim"] is False


def test_stall_raises_retrim_after_65536_quiet_conversions():
    """B1: retrim passes 65535 conversions without an event, and an event restarts the count."""
    model = Estimator(UNIT, cal_en=True, target=0)
    quiet = later_decisions(100.0, 0, 1, INTERNAL)
    for _ in range(1000):
        model.conversion(quiet)
    model.conversion(later_decisions(0.5, 0, 0, INTERNAL), 0, 0)
    assert model.stall == 0
    for _ in range(65535):
        result = model.conversion(quiet)
    assert result["stall"] == 65535 and not result["retrim"] and result["cal_busy"]
    result = model.conversion(quiet)
    assert result["retrim"] and not result["cal_busy"] and result["armed"] is None


def test_full_value_events_are_dropped():
    model = Estimator(UNIT, cal_en=True, target=2)
    decisions = later_decisions(0.5, 2, 0, INTERNAL)
    for _ in range(EVENTS + 3):
        result = model.conversion(decisions, 2, 0)
    assert result["count0"] == EVENTS and result["events"] == EVENTS
    assert result["s0"] == EVENTS * later_sum(decisions, 2, UNIT)


def test_new_target_restarts_and_nothing_armed_outside_estimation():
    model = Estimator(UNIT)
    assert model.arm() is None
    model.cal_en, model.target = True, 6
    assert model.arm() is None
    model.target = 1
    assert model.arm() == 1
    model.conversion(later_decisions(0.5, 1, 0, INTERNAL), 1, 0)
    model.target = 7
    assert model.arm() == 4 and model.count0 == 0


def test_conversion_rejects_garbled_records():
    model = Estimator(UNIT, cal_en=True, target=2)
    with pytest.raises(ValueError):
        model.conversion([1] * 10)
    with pytest.raises(ValueError):
        model.conversion([1] * 10 + [2])
    with pytest.raises(ValueError):
        model.conversion([1] * 11, 3, 1)
    with pytest.raises(ValueError):
        model.conversion([0] * 11, 2, 1)
    with pytest.raises(ValueError):
        Estimator([64] * 10)


def test_default_table_is_the_generated_one():
    assert estimator.TABLE.name == "tamis_weights.svh" and Estimator().nominal == read_weights()
