"""Controller testbench vectors"""

import math
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.estimator import (DECISIONS, EVENTS, STALL_LIMIT, TABLE, WALK, Estimator, code, read_weights,  # noqa: E402
                             redundancy)
from model.lfsr import PERIOD, Prbs9  # noqa: E402

SEED = 20
TRIM_WINDOW = 2.0
FULL_SCALE = 0.89


class VectorError(Exception):
    pass


def internal_weights(path=None):
    """True weights of d0 to d10 in internal LSB, from the generated table."""
    text = Path(path or TABLE).read_text()
    found = dict(re.findall(r"(?m)^\s*localparam\s+int\s+(WI\d+)\s*=\s*(\d+)\s*;", text))
    if any(f"WI{index}" not in found for index in range(DECISIONS)):
        raise VectorError("the weight table does not define WI0 to WI10")
    return [int(found[f"WI{index}"]) / 64 for index in range(DECISIONS)]


class Vectors:
    """Vector lines for tests/logic/tamis_logic_tb.sv with the expected response of the twin.

    dither holds each side's dither step in internal LSB, P's first. Bit 1 lowers P's unit and
    bit 0 N's, so the residue (P less N) falls by the first or rises by the second.
    """

    def __init__(self, nominal, decide, dither):
        self.nominal = nominal
        self.decide = decide
        self.dither = dither_pair(dither)
        self.lines = []
        self.problems = []
        self.current = "start"
        self.conversions = 0
        self.reset()

    def expect(self, condition, problem):
        """Record a case that the model's converter or the twin does not meet; the bench counts it."""
        if not condition:
            self.problems.append(f"{self.current}: {problem}")
            print(f"FAIL model, {self.current}: {problem}")
        return condition

    def section(self, name):
        self.current = name
        self.lines.append(f"S {name}")
        print(f"section {name} from conversion {self.conversions}")

    def reset(self):
        self.lines.append("R")
        self.model = Estimator(self.nominal)
        self.lfsr = Prbs9()

    def power_down(self, cycles):
        self.lines.append(f"P {cycles}")

    def convert(self, cal_en, target, vin, weights, window=0.0, spurious_meta=0, repeat=1):
        """One conversion of vin (internal LSB) on an array of the given true weights.

        META is set at the armed decision when its residue lies within the window (full width,
        internal LSB), and at the decisions in spurious_meta, which are not armed. After a forced
        decision the residue falls by P's dither when the LFSR's dither bit is 1 and rises by N's
        when the bit is 0.
        """
        self.model.cal_en, self.model.target = cal_en, target
        armed = self.model.arm()
        value, dither_bit = self.lfsr.decision_bits(armed) if armed is not None else (0, 0)
        decisions, metastable = self.decide(vin, weights, armed=armed, window_lsb=window, forced_value=value,
                                            dither_lsb=self.dither[0] if dither_bit else -self.dither[1])
        forced = (armed, value, dither_bit) if metastable else None
        meta = spurious_meta
        if armed is not None:
            meta = meta & ~(1 << armed) | int(metastable) << armed
        if repeat > 1 and forced is not None:
            raise VectorError("a repeated conversion must not force a decision")

        # the comparator's own output at a forced decision is the wrong value, so the LFSR must win
        q = list(decisions)
        if forced is not None:
            q[forced[0]] = 1 - forced[1]

        for _ in range(repeat):
            result = self.model.conversion(decisions, forced[0] if forced else None, forced[1] if forced else None)
            self.lfsr.conversion()
        self.conversions += repeat

        fields = [
            "C", int(cal_en), target, f"{pack(q):x}", f"{meta:x}", repeat,
            result["code"], int(result["valid"]), f"{pack(decisions):x}",
            forced[0] if forced else 15, forced[1] if forced else 0,
            int(forced is not None and forced[2] == 1), int(forced is not None and forced[2] == 0),
            int(result["cal_busy"]), int(result["cal_done"]), int(result["retrim"]), result["events"],
            *result["estimates"], *result["weights"],
            result["s0"], result["s1"], result["count0"], result["count1"], result["drops"], result["stall"],
        ]
        self.lines.append(" ".join(str(field) for field in fields))
        return result | {"decisions": decisions, "forced": forced}

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")


def dither_pair(dither):
    """Both sides' dither steps as two positive numbers, or a VectorError."""
    try:
        pair = tuple(float(value) for value in dither)
    except (TypeError, ValueError):
        raise VectorError(f"dither {dither!r} is not one step for each side") from None
    if len(pair) != 2 or not all(math.isfinite(value) and value > 0 for value in pair):
        raise VectorError(f"dither {dither!r} is not two positive steps, P's and N's")
    return pair


def dither_from(params):
    """Each side's dither step in internal LSB from the block simulation of the array."""
    return dither_pair(params.dither_lsb())


def pack(bits):
    return sum(bit << index for index, bit in enumerate(bits))


def prefix_input(weights, j, residue, generator):
    """An input whose decisions before d(j) are random and whose residue at d(j) is the one given."""
    return sum(generator.choice((1, -1)) * weights[index] / 2 for index in range(j)) + residue


def heavy_die(weights, errors):
    return [weight * (1 + error) for weight, error in zip(weights, errors + [0.0] * (DECISIONS - len(errors)))]


def normal_codes(vectors, weights, generator, count):
    vectors.section("normal_codes")
    full = sum(weights[:DECISIONS - 1]) / 2
    for errors in ([], [0.01, -0.008, 0.006, -0.01, 0.012], [-0.012, 0.01, -0.004, 0.009, -0.006]):
        die = heavy_die(weights, errors)
        for _ in range(count):
            vectors.convert(False, 0, generator.uniform(-full, full), die, spurious_meta=generator.getrandbits(11))


def over_range(vectors, weights, volts_per_lsb):
    vectors.section("over_range")
    top = vectors.convert(False, 0, 0.95 / volts_per_lsb, weights)["code"]
    bottom = vectors.convert(False, 0, -0.95 / volts_per_lsb, weights)["code"]
    vectors.expect((top, bottom) == (998, 0), f"+0.95 V and -0.95 V give {top} and {bottom}, not 998 and 0")


def forced_each_target(vectors, weights, generator):
    """Both forced values at each target, with META also set at decisions that are not armed."""
    vectors.section("forced_each_target")
    for target in range(5):
        seen = set()
        for _ in range(40):
            vin = prefix_input(weights, target, generator.uniform(-1, 1), generator)
            result = vectors.convert(True, target, vin, weights, TRIM_WINDOW, spurious_meta=generator.getrandbits(11))
            if result["forced"]:
                seen.add(result["forced"][1])
            if seen == {0, 1}:
                break
        vectors.expect(seen == {0, 1}, f"d{target} was not forced to both values")


def step_to_dither_bit(vectors, weights, target, dither_bit):
    """Normal conversions at mid-scale until the LFSR's dither bit at d(target) is the one given."""
    for _ in range(PERIOD):
        if vectors.lfsr.decision_bits(target)[1] == dither_bit:
            return
        vectors.convert(False, target, 0.0, weights)
    raise VectorError(f"the LFSR never gave dither bit {dither_bit} at d{target}")


def forced_wrong_in_redundancy(vectors, weights, generator):
    """A forced wrong decision 12 internal LSB from the threshold still gives the right code (DR3).

    Each target runs with the earlier decisions all 1 and all 0, each with both dither bits.
    """
    vectors.section("forced_wrong_12_lsb")
    for target in range(5):
        for sign in (1, -1):
            for dither_bit in (1, 0):
                step_to_dither_bit(vectors, weights, target, dither_bit)
                value, _ = vectors.lfsr.decision_bits(target)
                residue = -12.0 if value else 12.0
                vin = sum(sign * weights[index] / 2 for index in range(target)) + residue
                result = vectors.convert(True, target, vin, weights, 26.0)
                plain = code(vectors.decide(vin, weights)[0], vectors.model.weights + vectors.nominal[5:])
                wrong = result["forced"] is not None and result["decisions"][target] != int(residue > 0)
                case = f"d{target} after earlier decisions of {int(sign > 0)}, dither bit {dither_bit}"
                vectors.expect(wrong, f"{case}: not forced the wrong way")
                vectors.expect(wrong and result["forced"][2] == dither_bit, f"{case}: the dither bit differs")
                vectors.expect(result["valid"] and abs(result["code"] - plain) <= 1,
                               f"{case}: forced wrong 12 LSB from the threshold gives code {result['code']}, "
                               f"valid {int(result['valid'])}, against {plain} unforced")


def both_values_after_reset(vectors, weights, generator):
    """The first events after reset carry both forced values (DR4)."""
    vectors.section("both_values_after_reset")
    vectors.reset()
    values = []
    for _ in range(8):
        vin = prefix_input(weights, 0, generator.uniform(-1, 1), generator)
        values.append(vectors.convert(True, 0, vin, weights, TRIM_WINDOW)["forced"][1])
    vectors.expect(set(values) == {0, 1}, f"forced values after reset: {values}")


def control_changes(vectors, weights, generator):
    """A new target or a rise of cal_en starts afresh; targets 5 and 6 arm nothing."""
    vectors.section("control_changes")
    plan = [(True, 3, 6), (True, 2, 5), (False, 2, 2), (True, 2, 4), (True, 5, 2), (True, 6, 2), (True, 7, 3)]
    for cal_en, target, count in plan:
        for _ in range(count):
            j = target if target < 5 else 4
            vin = prefix_input(weights, j, generator.uniform(-1, 1), generator)
            result = vectors.convert(cal_en, target, vin, weights, TRIM_WINDOW)
            vectors.expect((result["forced"] is not None) == (cal_en and target in (0, 1, 2, 3, 4, 7)),
                           f"cal_en {cal_en}, target {target}: forcing is {result['forced']}")
        if cal_en and target == 2:
            vectors.expect(result["events"] == count, f"{result['events']} events after {count} at a new target")
    vectors.power_down(3)


def single_target(vectors, weights, generator, target, error):
    """One decision estimated alone: its own set changes, the code's set does not."""
    vectors.section(f"single_target_d{target}")
    die = heavy_die(weights, [error if index == target else 0.0 for index in range(5)])
    while True:
        vectors.model.cal_en, vectors.model.target = True, target
        if vectors.model.arm() is None:
            break
        vin = prefix_input(die, target, generator.uniform(-TRIM_WINDOW / 2, TRIM_WINDOW / 2), generator)
        vectors.convert(True, target, vin, die, TRIM_WINDOW)
    vectors.expect(not vectors.model.cal_done and vectors.model.weights == vectors.nominal[:5],
                   f"estimating d{target} alone changed the code's set")
    vectors.convert(False, target, 0.0, die)


def full_estimation(vectors, weights, generator, errors, pauses):
    """Walk d4 down to d0 with every conversion an event, then check the one-step copy (SR1)."""
    vectors.section("full_estimation")
    vectors.reset()
    die = heavy_die(weights, errors)
    conversions = 0
    while True:
        vectors.model.cal_en, vectors.model.target = True, WALK
        j = vectors.model.arm()
        if j is None:
            break
        if (j, vectors.model.count0 + vectors.model.count1) in pauses:
            vectors.section(f"power_down_at_d{j}")
            vectors.power_down(7)
        vin = prefix_input(die, j, generator.uniform(-TRIM_WINDOW / 2, TRIM_WINDOW / 2), generator)
        before = list(vectors.model.weights)
        result = vectors.convert(True, WALK, vin, die, TRIM_WINDOW)
        vectors.expect(result["cal_done"] or result["weights"] == before, "the code's set changed before E0 was done")
        conversions += 1
        if conversions > 12 * EVENTS * 5:
            raise VectorError("the estimation did not finish")
    vectors.expect(vectors.model.cal_done, "the walk stopped without cal_done")
    scale = vectors.nominal[0] / weights[0]
    for index in range(5):
        error = vectors.model.estimates[index] / scale - die[index]
        print(f"  E{index} is {vectors.model.estimates[index]}, {error:+.3f} internal LSB from the die")
        vectors.expect(abs(error) <= 0.5, f"E{index} is {error:+.3f} internal LSB from the die")
    vectors.section("after_copy")
    full = sum(die[:DECISIONS - 1]) / 2
    for _ in range(20):
        vectors.convert(False, 0, generator.uniform(-full, full), die)


def window_too_wide(vectors, weights, generator, window):
    """Trimmed at 1.20 V and run at 1.08 V: forced decisions past the redundancy, dropped, then retrim."""
    vectors.section("window_too_wide")
    margin = redundancy(weights)[0]
    if not vectors.expect(window / 2 > margin, f"a window of {window:.3g} LSB at 1.08 V stays inside d0's redundancy "
                                               f"of {margin:.2f} LSB"):
        return
    vectors.convert(False, 0, 0.0, weights)
    spread = min(window / 2, sum(weights[:DECISIONS - 1]) / 2)
    drops = 0
    for _ in range(2000):
        vin = generator.uniform(-spread, spread)
        result = vectors.convert(True, 0, vin, weights, window)
        drops += not result["valid"]
        if result["retrim"]:
            break
    vectors.expect(vectors.model.retrim and drops == 4, f"retrim {vectors.model.retrim} after {drops} drops")
    for _ in range(5):
        vin = prefix_input(weights, 0, generator.uniform(-1, 1), generator)
        vectors.expect(not vectors.convert(True, 0, vin, weights, window)["forced"], "forcing went on after retrim")
    vectors.convert(False, 0, 0.0, weights)


def window_closed(vectors, weights, generator, window):
    """Trimmed at 1.08 V, -20 C and run at 1.32 V, 85 C: no events, retrim from the stall count (B1)."""
    vectors.section("window_closed")
    full = sum(weights[:DECISIONS - 1]) / 2
    expected = window / (2 * full) * (STALL_LIMIT + 1)
    if not vectors.expect(expected < 0.05, f"a window of {window:.3g} LSB at 1.32 V, 85 C expects {expected:.2f} "
                                           "events before the stall limit, so it is not closed"):
        return
    for _ in range(64):
        vectors.convert(True, 0, generator.uniform(-full, full), weights, window)

    # repeat one input that no window this narrow can catch, to keep the file short
    vin = generator.uniform(-full, full)
    vectors.convert(True, 0, vin, weights, window, repeat=STALL_LIMIT - 64)
    vectors.expect(not vectors.model.retrim and vectors.model.stall == STALL_LIMIT, "retrim rose before the stall limit")
    vectors.convert(True, 0, vin, weights, window)
    vectors.expect(vectors.model.retrim, "no retrim after the stall limit")
    vectors.convert(False, 0, vin, weights)


def model_decide():
    """The model's noise-free conversion: decide(residue, weights, armed, window_lsb, forced_value, dither_lsb)."""
    try:
        from model import converter
    except ImportError as error:
        raise VectorError(f"no comparator model: {error}") from None
    return converter.decide


def build(windows, dither, decide=None, weights=None, nominal=None, volts_per_lsb=None, seed=SEED, normal_count=60):
    """Every section; windows holds d0's window (internal LSB) after each drift, as "wide" and "closed",
    and dither each side's dither step (internal LSB), P's first."""
    decide = decide or model_decide()
    weights = weights or internal_weights()
    nominal = nominal or read_weights()
    volts_per_lsb = volts_per_lsb or FULL_SCALE / (sum(weights[:DECISIONS - 1]) / 2)
    generator = random.Random(seed)
    vectors = Vectors(nominal, decide, dither)
    print(f"d0's window trimmed at 1.20 V and run at 1.08 V: {windows['wide']:.3g} LSB; "
          f"trimmed at 1.08 V, -20 C and run at 1.32 V, 85 C: {windows['closed']:.3g} LSB")
    print(f"dither after a forced decision: P lowers the residue by {vectors.dither[0]:.4f} LSB, "
          f"N raises it by {vectors.dither[1]:.4f} LSB")

    normal_codes(vectors, weights, generator, normal_count)
    over_range(vectors, weights, volts_per_lsb)
    forced_each_target(vectors, weights, generator)
    forced_wrong_in_redundancy(vectors, weights, generator)
    both_values_after_reset(vectors, weights, generator)
    control_changes(vectors, weights, generator)
    vectors.reset()
    single_target(vectors, weights, generator, 3, 0.01)
    full_estimation(vectors, weights, generator, [0.008, -0.006, 0.01, -0.012, 0.015], {(2, 1000), (0, 5000)})
    vectors.reset()
    window_too_wide(vectors, weights, generator, windows["wide"])
    vectors.reset()
    window_closed(vectors, weights, generator, windows["closed"])
    return vectors

