"""TAMIS controller logic tests"""

import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "tamis_ctrl_tb.sv"
HEAVY = ROOT / "tests" / "cases" / "ctrl_heavy_weights"
NOMINAL = ROOT / "tests" / "cases" / "ctrl_nominal_weights"

INTERNAL_WEIGHTS = [592, 296, 148, 74, 37, 32, 16, 8, 4, 2, 1]
LSB_VOLTS = 0.89 / 605
NO_META = 15
TD_BITS = 6


def read_weights(folder):
    """W0 .. W10 from a tamis_weights.svh."""
    text = (folder / "tamis_weights.svh").read_text()
    found = dict(re.findall(r"localparam\s+int\s+(W\d+)\s*=\s*(-?\d+)\s*;", text))
    if sorted(found) != sorted(f"W{i}" for i in range(11)):
        raise ValueError(f"{folder}/tamis_weights.svh does not define W0 to W10")
    return [int(found[f"W{i}"]) for i in range(11)]


def prbs9(count, state=0x1FF):
    """Output bits of x^9 + x^5 + 1: s[8] out, s[8] xor s[4] shifted in at s[0]."""
    bits = []
    for _ in range(count):
        bits.append(state >> 8 & 1)
        state = (state << 1 | ((state >> 8) ^ (state >> 4)) & 1) & 0x1FF
    return bits


def forced_values(targets):
    """LFSR output at each conversion's armed decision: it advances once a cycle from reset."""
    bits = prbs9(16 * len(targets) + 16)
    return [bits[16 * index + 3 + target] for index, target in enumerate(targets)]


def dither_values(targets):
    """LFSR bit 0 in the cycle of each conversion's armed decision."""
    state, bits = 0x1FF, []
    for _ in range(16 * len(targets) + 16):
        bits.append(state & 1)
        state = (state << 1 | ((state >> 8) ^ (state >> 4)) & 1) & 0x1FF
    return [bits[16 * index + 3 + target] for index, target in enumerate(targets)]


def read_scale(folder):
    """The weighted sum that maps to code 1023, from a tamis_weights.svh."""
    text = (folder / "tamis_weights.svh").read_text()
    found = re.search(r"localparam\s+int\s+SCALE_DENOMINATOR\s*=\s*(\d+)\s*;", text)
    if not found:
        raise ValueError(f"{folder}/tamis_weights.svh does not define SCALE_DENOMINATOR")
    return int(found[1])


def plates(folder):
    """Internal weights implied by a table of output weights."""
    return [weight * read_scale(folder) / 1023 / 64 for weight in read_weights(folder)]


def decide(vin, forced=None, internal=INTERNAL_WEIGHTS):
    """Decisions of an ideal comparator, vin in internal LSB; forced is (decision, value)."""
    decisions, residue = [], vin
    for index in range(11):
        bit = int(residue > 0) if forced is None or forced[0] != index else forced[1]
        decisions.append(bit)
        if index < 10:
            residue -= (1 if bit else -1) * internal[index] / 2
    return decisions


def code_of(decisions, weights):
    total = sum(weight for bit, weight in zip(decisions, weights) if bit)
    return min(max((total + 32) >> 6, 0), 1023)


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """Compile the testbench once for each weight table."""
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    compiled = {}

    def make(folder=RTL):
        if folder not in compiled:
            output = tmp_path_factory.mktemp("ctrl") / "tb.vvp"
            print(f"compiling the controller with {folder.relative_to(ROOT)}/tamis_weights.svh")
            subprocess.run(["iverilog", "-g2012", "-o", str(output), f"-I{folder}", str(RTL / "tamis_ctrl.sv"), str(BENCH)],
                           check=True, capture_output=True, text=True)
            compiled[folder] = output
        return compiled[folder]

    return make


def simulate(build, tmp_path, lines, folder=RTL, expect_failures=False):
    """Run the testbench on stimulus lines; returns conversions and wake times."""
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["vvp", "-n", str(build(folder)), f"+stimulus={stimulus}"], capture_output=True, text=True, timeout=300)
    failures = re.findall(r"(?m)^FAIL .*", done.stdout)
    summary = re.search(r"(?m)^FAILURES (\d+)", done.stdout)
    if expect_failures:
        return failures
    assert summary and int(summary[1]) == 0 and not failures, done.stdout[-3000:]
    conversions = [{"code": int(code), "dec": [int(bit) for bit in reversed(dec)], "mpos": int(mpos), "mval": int(mval),
                    "dither": (int(dithp), int(dithn)), "tdsel": []}
                   for code, dec, mpos, mval, dithp, dithn
                   in re.findall(r"(?m)^CONV \d+ (\d+) ([01]{11}) (\d+) (\d+) ([01])([01])", done.stdout)]
    for index, decision, code in re.findall(r"(?m)^TDSEL (\d+) (\d+) (\d+)", done.stdout):
        conversions[int(index)]["tdsel"].append((int(decision), int(code)))
    wakes = [float(value) for value in re.findall(r"(?m)^WAKE (\S+)", done.stdout)]
    print(f"{len(conversions)} conversions, {len(wakes)} wakes")
    return conversions, wakes


def conversion(vin, cal_en=0, target=0, meta=0, tdset=0):
    return f"C {vin:.4f} {cal_en} {target} {meta} {tdset:08x}"


def pack_codes(codes):
    """tdset from five Td codes of TD_BITS bits, d0 in the lowest bits."""
    assert len(codes) == 5 and all(0 <= code < 1 << TD_BITS for code in codes)
    return sum(code << TD_BITS * index for index, code in enumerate(codes))


def test_reference_known_answers():
    weights = read_weights(HEAVY)
    assert prbs9(16) == [1] * 9 + [0] * 5 + [1, 1]
    assert len({tuple(prbs9(9, state)) for state in range(1, 512)}) == 511
    assert decide(100.5) == [1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1]
    assert code_of(decide(100.5), [round(w * 1023 / 1240 * 64) for w in INTERNAL_WEIGHTS]) == 582
    assert code_of([1] * 11, weights) == 1023
    assert code_of([0] * 11, weights) == 0


def test_codes_match_reference(build, tmp_path):
    weights = read_weights(RTL)
    generator = random.Random(7)
    inputs = [generator.uniform(-600, 600) for _ in range(60)]
    metas = [generator.randint(0, 1) for _ in inputs]
    lines = ["R"] + [conversion(vin, meta=meta) for vin, meta in zip(inputs, metas)]
    results, _ = simulate(build, tmp_path, lines)
    assert len(results) == len(inputs)
    for vin, result in zip(inputs, results):
        decisions = decide(vin, internal=plates(RTL))
        assert result["dec"] == decisions, vin
        assert result["code"] == code_of(decisions, weights), vin
        assert result["mpos"] == NO_META


def test_forced_values_follow_lfsr_after_reset(build, tmp_path):
    """DR4: both forced values occur, in the PRBS9 order, and reset restarts the sequence."""
    generator = random.Random(3)
    targets = [index % 5 for index in range(24)]
    inputs = [generator.uniform(-400, 400) for _ in targets]
    lines = ["R"] + [conversion(vin, 1, target, 1, (1 << 5 * TD_BITS) - 1) for vin, target in zip(inputs, targets)]
    # after reset d0 stays armed, so inputs within the redundancy keep it forcing (SR2)
    lines += ["R"] + [conversion(vin / 40, 1, 0, 1) for vin in inputs[:12]]
    results, _ = simulate(build, tmp_path, lines)
    values = [result["mval"] for result in results]
    assert values[:24] == forced_values(targets)
    assert values[24:] == forced_values([0] * 12)
    assert {0, 1} <= set(values[:24])
    assert [result["mpos"] for result in results[:24]] == targets
    internal = plates(RTL)
    for vin, target, result in zip(inputs, targets, results):
        assert result["dec"] == decide(vin, (target, result["mval"]), internal)


def test_dither_side_follows_lfsr_bit_0(build, tmp_path):
    """Each forced event raises dithp when LFSR bit 0 is 1 and dithn when it is 0; the others raise neither."""
    targets = [index % 5 for index in range(20)]
    assert set(dither_values(targets)) == {0, 1}
    lines = ["R"] + [conversion(2.0, 1, target, 1) for target in targets] + [conversion(2.0, 0, 0, 1), conversion(-300)]
    results, _ = simulate(build, tmp_path, lines)
    print("dither sides:", " ".join(f"{p}{n}" for p, n in (result["dither"] for result in results)))
    assert [result["dither"] for result in results[:20]] == [(bit, 1 - bit) for bit in dither_values(targets)]
    assert [result["dither"] for result in results[20:]] == [(0, 0), (0, 0)]


def test_armed_code_reaches_tdsel(build, tmp_path):
    """Each armed decision's own code, and no other, is on tdsel in that decision's cycle."""
    codes = [0x05, 0x3A, 0x11, 0x2C, 0x36]
    tdset = pack_codes(codes)
    lines = ["R"] + [conversion(-100 + 40 * target, 1, target, 0, tdset) for target in range(5)]
    lines += [conversion(50, 0, 2, 0, tdset), conversion(50, 1, 5, 0, tdset)]
    lines += [conversion(50, 1, target, 0, pack_codes(codes[::-1])) for target in (0, 4)]
    results, _ = simulate(build, tmp_path, lines)
    assert [result["tdsel"] for result in results[:5]] == [[(target, codes[target])] for target in range(5)]
    assert [result["tdsel"] for result in results[5:7]] == [[], []]
    assert [result["tdsel"] for result in results[7:]] == [[(0, codes[4])], [(4, codes[0])]]


def test_meta_ignored_when_not_armed(build, tmp_path):
    """Targets 5 and 6 arm nothing, and target 7 starts its walk at d4."""
    # the fourth conversion's forced value is 0, so a positive input shows the forcing in d0
    assert forced_values([0] * 4)[3] == 0
    lines = ["R", conversion(-200, 0, 0, 1), conversion(-200, 1, 5, 1), conversion(-200, 1, 6, 1), conversion(200, 1, 0, 1),
             conversion(-200, 1, 7, 1)]
    results, _ = simulate(build, tmp_path, lines)
    assert [result["mpos"] for result in results] == [NO_META, NO_META, NO_META, 0, 4]
    assert results[3]["mval"] == 0 and results[3]["dec"][0] == 0
    assert results[0]["dec"][0] == 0 and decide(200)[0] == 1


@pytest.mark.parametrize("folder, slack", [(NOMINAL, 0), (RTL, 1)], ids=["nominal", "table"])
def test_forced_wrong_decision_near_threshold(build, tmp_path, folder, slack):
    """DR3: a wrong forced decision 12 internal LSB from the threshold still gives the right code.

    With the integer nominal weights both paths land on exactly the same code. Simulated weights
    are not integers, so the two paths quantize on slightly different grids and may differ by one.
    """
    weights = read_weights(folder)
    internal = plates(folder)
    plan = [target for target in range(5) for _ in (1, -1)]
    lfsr = forced_values(plan)
    lines, cases = ["R"], []
    for target in range(5):
        for sign in (1, -1):
            forced = lfsr[len(cases)]
            residue = -12.0 if forced else 12.0
            # earlier decisions all follow sign, which leaves exactly the residue at d_target
            vin = sign * sum(internal[index] / 2 for index in range(target)) + residue
            lines.append(conversion(vin, 1, target, 1))
            cases.append((vin, target, forced))
    lines += [conversion(vin) for vin, _, _ in cases]
    results, _ = simulate(build, tmp_path, lines, folder=folder)
    forced_results, plain_results = results[:len(cases)], results[len(cases):]
    for (vin, target, forced), result, plain in zip(cases, forced_results, plain_results):
        assert result["mpos"] == target and result["mval"] == forced
        assert result["dec"][target] != decide(vin, internal=internal)[target], "the forced value must be the wrong one"
        assert plain["code"] == code_of(decide(vin, internal=internal), weights)
        assert abs(result["code"] - plain["code"]) <= slack, (vin, target, result["code"], plain["code"])


def test_over_range_saturates(build, tmp_path):
    """DR7: plus and minus 0.95 V give the top code and 0, with no wrap even for heavy weights."""
    over = 0.95 / LSB_VOLTS
    # just past the largest residue that the switched capacitors can cancel
    edge = sum(plates(RTL)[:10]) / 2 + 2
    lines = ["R", conversion(over), conversion(-over), conversion(edge), conversion(-edge)]
    nominal, _ = simulate(build, tmp_path, lines)
    top = code_of([1] * 11, read_weights(RTL))
    assert [result["code"] for result in nominal] == [top, 0, top, 0]
    heavy_lines = ["R", conversion(over), conversion(-over), conversion(700), conversion(-700)]
    heavy, _ = simulate(build, tmp_path, heavy_lines + [conversion(vin) for vin in (560, 580, 590)], folder=HEAVY)
    codes = [result["code"] for result in heavy]
    assert codes[:4] == [1023, 0, 1023, 0]
    assert codes[4] <= codes[5] <= codes[6] <= 1023 and codes[4] > 900


def test_power_down_and_wake(build, tmp_path):
    """pd at the boundary, release at once, sampling at the next edge, LFSR held."""
    lines = ["R", conversion(50, 1, 1, 1), conversion(-50, 1, 1, 1), "P 20", conversion(-50, 1, 1, 1),
             conversion(300, 1, 1, 1), "P 3", conversion(300, 1, 1, 1)]
    results, wakes = simulate(build, tmp_path, lines)
    assert len(wakes) == 2 and all(0 < wake <= 2000 for wake in wakes), wakes
    assert [result["mval"] for result in results] == forced_values([1] * 5)


@pytest.mark.parametrize("lines", [["R", "C 12 1"], ["R", "X 1"], ["R", "P"]])
def test_garbled_stimulus_fails(build, tmp_path, lines):
    assert simulate(build, tmp_path, lines, expect_failures=True)


def test_missing_stimulus_fails(build):
    done = subprocess.run(["vvp", "-n", str(build()), "+stimulus=/nonexistent/stimulus.txt"], capture_output=True, text=True)
    assert "FAIL cannot open" in done.stdout
