"""Controller testbench, its vectors and the reset test"""

import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from model import logic_vectors as lv  # noqa: E402
from model.estimator import DECISIONS, read_weights  # noqa: E402

CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "lfsr_taps.patch"
WINDOWS = {"wide": 40.0, "closed": 0.0}
DITHER = (0.485, 0.485)
PARAMS = CASES / "model_params_tt.json"


def ideal_decide(residue, weights, armed=None, window_lsb=0.0, forced_value=None, dither_lsb=0.0):
    """An ideal comparator on the given weights (internal LSB): decisions, and whether META forced."""
    decisions, meta = [], False
    for index in range(DECISIONS):
        bit = int(residue > 0)
        if index == armed and abs(residue) < window_lsb / 2:
            meta, bit = True, forced_value
        decisions.append(bit)
        if index < DECISIONS - 1:
            residue -= (1 if bit else -1) * weights[index] / 2
        if meta and index == armed:
            residue -= dither_lsb
    return decisions, meta


def short_vectors(seed=3):
    """Every section but the two long ones (the full walk and the stall count)."""
    weights = lv.internal_weights()
    generator = random.Random(seed)
    vectors = lv.Vectors(read_weights(), ideal_decide, DITHER)
    lv.normal_codes(vectors, weights, generator, 10)
    lv.over_range(vectors, weights, lv.FULL_SCALE / (sum(weights[:DECISIONS - 1]) / 2))
    lv.forced_each_target(vectors, weights, generator)
    lv.forced_wrong_in_redundancy(vectors, weights, generator)
    lv.both_values_after_reset(vectors, weights, generator)
    lv.control_changes(vectors, weights, generator)
    vectors.power_down(5)
    vectors.reset()
    lv.window_too_wide(vectors, weights, generator, WINDOWS["wide"])
    return vectors


def run_bench(rtl_folder, vectors_file, tmp_path):
    program = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'rtl'}", "-o", str(program), str(rtl_folder / "tamis_ctrl.sv"),
                    str(logic.BENCH)], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+vectors={vectors_file}"], capture_output=True, text=True,
                          timeout=300)
    return done.stdout


@pytest.fixture(scope="module")
def vectors_file(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    path = tmp_path_factory.mktemp("vectors") / "vectors.txt"
    vectors = short_vectors()
    vectors.write(path)
    print(f"{vectors.conversions} conversions")
    return path


def test_bench_passes_the_controller(vectors_file, tmp_path):
    output = run_bench(ROOT / "rtl", vectors_file, tmp_path)
    assert logic.bench_failures(output) == 0, output[-2000:]


def test_bench_catches_the_planted_taps(vectors_file, tmp_path):
    """x^9+x^4+1 also has period 511, so only the bit-for-bit comparison sees it."""
    folder = tmp_path / "rtl"
    folder.mkdir()
    shutil.copy(ROOT / "rtl" / "tamis_ctrl.sv", folder)
    patch = FAULT.read_text()
    assert patch.startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULT)], check=True, capture_output=True)
    assert "lfsr[8] ^ lfsr[3]" in (folder / "tamis_ctrl.sv").read_text()
    failures = logic.bench_failures(run_bench(folder, vectors_file, tmp_path))
    print(f"{failures} failed checks with the planted taps")
    assert failures > 0


def test_bench_catches_a_wrong_rounding(vectors_file, tmp_path):
    folder = tmp_path / "rtl"
    folder.mkdir()
    text = (ROOT / "rtl" / "tamis_ctrl.sv").read_text()
    assert "(weighted_sum + 22'sd32) >>> 6" in text
    (folder / "tamis_ctrl.sv").write_text(text.replace("(weighted_sum + 22'sd32) >>> 6", "weighted_sum >>> 6"))
    assert logic.bench_failures(run_bench(folder, vectors_file, tmp_path)) > 0


def test_bench_catches_swapped_dither_sides(vectors_file, tmp_path):
    folder = tmp_path / "rtl"
    folder.mkdir()
    text = (ROOT / "rtl" / "tamis_ctrl.sv").read_text()
    lines = ("          dither_p      <= lfsr[0];\n", "          dither_n      <= !lfsr[0];\n")
    assert all(line in text for line in lines)
    swapped = text.replace(lines[0], "          dither_p      <= !lfsr[0];\n").replace(lines[1], "          dither_n      <= lfsr[0];\n")
    (folder / "tamis_ctrl.sv").write_text(swapped)
    failures = logic.bench_failures(run_bench(folder, vectors_file, tmp_path))
    print(f"{failures} failed checks with the dither sides swapped")
    assert failures > 0


def test_bench_stops_on_a_line_with_one_dither_column(vectors_file, tmp_path):
    """A vector line written before the two dither units, one column short, must stop the bench."""
    line = next(line for line in vectors_file.read_text().splitlines() if line.startswith("C "))
    fields = line.split()
    path = tmp_path / "vectors.txt"
    path.write_text("R\n" + " ".join(fields[:12] + fields[13:]) + "\n")
    output = run_bench(ROOT / "rtl", path, tmp_path)
    assert "ERROR garbled C line" in output
    with pytest.raises(logic.BenchError):
        logic.bench_failures(output)


def test_bench_stops_on_a_garbled_line(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text("R\nC 0 0 7ff\n")
    output = run_bench(ROOT / "rtl", path, tmp_path)
    with pytest.raises(logic.BenchError):
        logic.bench_failures(output)


def test_bench_stops_on_a_missing_file(tmp_path):
    output = run_bench(ROOT / "rtl", tmp_path / "none.txt", tmp_path)
    with pytest.raises(logic.BenchError):
        logic.bench_failures(output)


def reset_unknown(rtl_text, tmp_path):
    folder = tmp_path / "rtl"
    folder.mkdir(exist_ok=True)
    (folder / "tamis_ctrl.sv").write_text(rtl_text)
    program = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'rtl'}", "-o", str(program), str(folder / "tamis_ctrl.sv"),
                    str(logic.RESET)], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    return logic.unknown_outputs(done.stdout), done.stdout


def test_reset_test_passes_the_controller(tmp_path):
    count, output = reset_unknown((ROOT / "rtl" / "tamis_ctrl.sv").read_text(), tmp_path)
    assert count == 0, output


def test_reset_test_counts_registers_left_out_of_reset(tmp_path):
    text = (ROOT / "rtl" / "tamis_ctrl.sv").read_text()
    for line in ("      valid <= 1'b0;\n", "      events     <= '0;\n"):
        assert line in text
        text = text.replace(line, "", 1)
    count, output = reset_unknown(text, tmp_path)
    assert count == 2, output
    assert re.search(r"(?m)^unknown valid ", output) and re.search(r"(?m)^unknown events ", output)


@pytest.mark.parametrize("case", ["logic_bench_short.log", "logic_bench_error.log", "logic_bench_empty.log"])
def test_bench_output_without_summary_fails(case):
    with pytest.raises(logic.BenchError):
        logic.bench_failures((CASES / case).read_text())


def test_bench_output_counts_failures():
    assert logic.bench_failures((CASES / "logic_bench_failing.log").read_text()) == 3


def test_reset_output_needs_its_figure():
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("unknown valid with reset asserted\n")
    assert logic.unknown_outputs("reset_unknown = 4\n") == 4


def test_generator_counts_windows_of_the_wrong_kind():
    weights = lv.internal_weights()
    vectors = lv.Vectors(read_weights(), ideal_decide, DITHER)
    lv.window_too_wide(vectors, weights, random.Random(1), 20.0)
    lv.window_closed(vectors, weights, random.Random(1), 0.3)
    assert len(vectors.problems) == 2 and vectors.conversions == 0
    lv.window_too_wide(vectors, weights, random.Random(1), 30.0)
    lv.window_closed(vectors, weights, random.Random(1), 1e-4)
    assert len(vectors.problems) == 2 and vectors.conversions > 65536


def test_generator_counts_over_range_codes():
    weights = lv.internal_weights()
    vectors = lv.Vectors(read_weights(), ideal_decide, DITHER)
    lv.over_range(vectors, weights, 0.01)
    assert len(vectors.problems) == 1 and "not 998 and 0" in vectors.problems[0]


def test_generator_counts_a_redundancy_below_12_lsb():
    """DR3 fails only at d0 when the decisions after d0 span 22 internal LSB more than d0, not 26."""
    internal = [592, 296, 148, 74, 37, 32, 16, 8, 4, 2, 1]
    nominal = [round(weight * 64 * 1023 / 1240) for weight in internal]
    vectors = lv.Vectors(nominal, ideal_decide, DITHER)
    lv.forced_wrong_in_redundancy(vectors, internal, random.Random(1))
    assert vectors.problems == []
    narrow = [596] + internal[1:]
    vectors = lv.Vectors(nominal, ideal_decide, DITHER)
    lv.forced_wrong_in_redundancy(vectors, narrow, random.Random(1))
    print("\n".join(vectors.problems))
    assert len(vectors.problems) == 4 and all(problem.startswith("forced_wrong_12_lsb: d0 ") for problem in vectors.problems)


def forced_lines(vectors):
    """Target, forced value, dithp, dithn and valid of each forced conversion in the vector lines."""
    lines = [line.split() for line in vectors.lines if line.startswith("C ")]
    return [(int(fields[2]), int(fields[10]), int(fields[11]), int(fields[12]), int(fields[7]))
            for fields in lines if fields[9] != "15"]


def test_generator_runs_dr3_with_every_dither_bit():
    print("checking that each target, sign and dither bit of DR3 is run once")
    vectors = lv.Vectors(read_weights(), ideal_decide, DITHER)
    lv.forced_wrong_in_redundancy(vectors, lv.internal_weights(), random.Random(1))
    forced = forced_lines(vectors)
    assert vectors.problems == []
    assert len(forced) == 20 and all(dithp + dithn == 1 for _, _, dithp, dithn, _ in forced)
    assert sorted((target, dithp) for target, _, dithp, _, _ in forced) == sorted(
        (target, bit) for target in range(5) for bit in (0, 1) for _ in (1, -1))
    assert vectors.conversions > 20


def test_generator_dither_pushes_each_way():
    """With d4 0.3 LSB short of the case, only a dither away from the threshold fails it.

    d4 at 37.6 internal LSB leaves (63 - 37.6) / 2 = 12.7 LSB of redundancy, so the absorption
    limit is 12.2 LSB: 12 + 0.485 goes past it and 12 - 0.485 does not.
    """
    internal = [592, 296, 148, 74, 37.6, 32, 16, 8, 4, 2, 1]
    nominal = [round(weight * 64 * 1023 / 1240) for weight in [592, 296, 148, 74, 37, 32, 16, 8, 4, 2, 1]]
    vectors = lv.Vectors(nominal, ideal_decide, DITHER)
    lv.forced_wrong_in_redundancy(vectors, internal, random.Random(1))
    at_d4 = [line for line in forced_lines(vectors) if line[0] == 4]
    print(at_d4)
    # a forced 0 leaves the residue high, and dither bit 0 (N lowered) raises it further; a forced 1 the other way
    assert len(at_d4) == 4 and {valid for *_, valid in at_d4} == {0, 1}
    assert all(valid == int(value != dithp) for _, value, dithp, _, valid in at_d4)
    missed = [line for line in at_d4 if not line[4]]
    assert len(vectors.problems) == len(missed)
    assert all(problem.startswith("forced_wrong_12_lsb: d4 ") for problem in vectors.problems)


def test_generator_signs_the_dither():
    """Dither bit 1 passes P's step to decide and bit 0 minus N's, so the residue moves both ways."""
    seen = []

    def recording_decide(residue, weights, **options):
        seen.append(options["dither_lsb"])
        return ideal_decide(residue, weights, **options)

    vectors = lv.Vectors(read_weights(), recording_decide, (0.47, 0.52))
    weights = lv.internal_weights()
    for bit in (1, 0, 1):
        lv.step_to_dither_bit(vectors, weights, 0, bit)
        seen.clear()
        result = vectors.convert(True, 0, 0.5, weights, lv.TRIM_WINDOW)
        assert result["forced"][2] == bit and seen == [0.47 if bit else -0.52]


def test_dither_comes_from_the_array_simulation():
    print("each side's dither from model_cdac's figures, over the model's LSB")
    from model import parameters

    params = parameters.load(str(PARAMS))
    p_side, n_side = lv.dither_from(params)
    print(f"  P {p_side:.5f} LSB, N {n_side:.5f} LSB")
    # (0.73447 - 0.00241) and (0.73493 - 0.00237) mV over d9's mean differential step of 1.506455 mV
    assert p_side == pytest.approx(0.485949, abs=1e-5)
    assert n_side == pytest.approx(0.486281, abs=1e-5)
    params.dither_step_n_mv *= 2
    assert lv.dither_from(params)[0] == pytest.approx(p_side, abs=1e-12)
    assert lv.dither_from(params)[1] == pytest.approx(2 * n_side + 0.00237e-3 / params.lsb_v(), rel=1e-9)


@pytest.mark.parametrize("dither", [None, 0.485, (0.485,), (0.485, float("nan")), (0.485, -0.485), ("0.485", "x")])
def test_generator_refuses_a_bad_dither(dither):
    print(f"refusing dither {dither!r}")
    with pytest.raises(lv.VectorError):
        lv.Vectors(read_weights(), ideal_decide, dither)


def test_window_check_follows_the_weight_table():
    """A 28 LSB window is past the redundancy of 13 LSB of integer weights but not past the table's 14.5."""
    window = 28.0
    table = lv.internal_weights()
    assert lv.redundancy(table)[0] > window / 2 > 13
    vectors = lv.Vectors(read_weights(), ideal_decide, DITHER)
    lv.window_too_wide(vectors, table, random.Random(1), window)
    assert len(vectors.problems) == 1 and "redundancy" in vectors.problems[0]
    integer = [592, 296, 148, 74, 37, 32, 16, 8, 4, 2, 1]
    vectors = lv.Vectors([round(weight * 64 * 1023 / 1240) for weight in integer], ideal_decide, DITHER)
    lv.window_too_wide(vectors, integer, random.Random(1), window)
    assert not any("redundancy" in problem for problem in vectors.problems)


def hide(monkeypatch, name):
    """Make `from model import name` fail, even after another test has imported it."""
    import model

    monkeypatch.setitem(sys.modules, f"model.{name}", None)
    monkeypatch.delattr(model, name, raising=False)


def test_generator_needs_the_model(monkeypatch):
    hide(monkeypatch, "converter")
    with pytest.raises(lv.VectorError):
        lv.model_decide()


def test_bench_needs_the_model_blocks(monkeypatch, tmp_path):
    hide(monkeypatch, "blocks")
    with pytest.raises(logic.BenchError):
        logic.block_params(tmp_path)


def test_bench_needs_the_model_windows(monkeypatch):
    hide(monkeypatch, "timing")
    with pytest.raises(logic.BenchError):
        logic.drift_windows({})


def test_full_set_matches_the_controller(tmp_path):
    """Every section, with an ideal comparator in place of the model's, runs clean in Icarus."""
    vectors = lv.build(WINDOWS, DITHER, decide=ideal_decide, normal_count=5)
    vectors.write(tmp_path / "vectors.txt")
    assert vectors.conversions > 5 * 2 * 4096 + 65536
    assert logic.bench_failures(run_bench(ROOT / "rtl", tmp_path / "vectors.txt", tmp_path)) == 0


def test_vector_lines_carry_every_field():
    vectors = short_vectors()
    lines = [line.split() for line in vectors.lines if line.startswith("C ")]
    assert lines and all(len(fields) == 33 for fields in lines)
    sections = [line.split()[1] for line in vectors.lines if line.startswith("S ")]
    assert sections == ["normal_codes", "over_range", "forced_each_target", "forced_wrong_12_lsb",
                        "both_values_after_reset", "control_changes", "window_too_wide"]


def test_bench_outside_signoff_fails():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stdout
