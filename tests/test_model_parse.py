"""Block simulation output, the array's netlist and the kit's capacitors, as the model reads them"""

import json
import math
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import blocks, kit, parameters, spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
KIT = os.path.join(CASES, "model_kit")
UNIT = 1.145e-6
BRIDGE = 1.2e-6
# test kit: 1.5 fF/um2 over the area and 40 aF/um along the perimeter
UNIT_FF = 1.5 * 1.145**2 + 0.04 * 4 * 1.145
BRIDGE_FF = 1.5 * 1.2**2 + 0.04 * 4 * 1.2


def figures_of(name):
    with open(os.path.join(CASES, name)) as handle:
        return spice.read_figures(handle.read())


def test_array_steps():
    print("reading both arrays' steps and held levels")
    values = blocks.parse_array(figures_of("model_cdac.log"))
    assert values["steps_p_mv"][0] == pytest.approx(421.571)
    assert values["steps_n_mv"][0] == pytest.approx(421.824)
    assert values["cross_p_mv"][0] == pytest.approx(3.3628)
    assert values["steps_p_mv"][9] == pytest.approx(1.51159)
    assert values["ctop_p_ff"] == pytest.approx(81.9213)
    assert values["ctop_n_ff"] == pytest.approx(81.8694)
    assert values["held_v"] == [0.1, 0.3, 0.5, 0.7, 0.9]
    assert values["held_p_mv"][0] == pytest.approx(-0.59686)
    assert values["held_n_mv"][-1] == pytest.approx(10.6616)


def test_both_dither_units():
    print("reading each side's dither step and its share on the other top plate")
    values = blocks.parse_array(figures_of("model_cdac.log"))
    assert values["dither_step_p_mv"] == pytest.approx(0.73447)
    assert values["dither_cross_p_mv"] == pytest.approx(0.00241)
    assert values["dither_step_n_mv"] == pytest.approx(0.73493)
    assert values["dither_cross_n_mv"] == pytest.approx(0.00237)


def test_missing_n_dither_step_fails():
    with pytest.raises(spice.SimulationError, match="stepnd_mv"):
        blocks.parse_array(figures_of("model_cdac_no_n_dither.log"))


def test_garbled_step_fails():
    with pytest.raises(spice.SimulationError, match="stepn5_mv"):
        blocks.parse_array(figures_of("model_cdac_garbled.log"))


def test_step_mismatch_known_answer():
    print("d0 steps of 100.2 and 100.0 mV differ by 0.2 % of their mean, P less N")
    assert blocks.step_mismatch(100.2, 100.0) == pytest.approx(0.2 / 100.1, rel=1e-9)
    assert blocks.step_mismatch(100.0, 100.2) == pytest.approx(-0.2 / 100.1, rel=1e-9)
    assert blocks.step_mismatch(421.571, 421.824) == pytest.approx(-5.9996e-4, rel=1e-4)


@pytest.mark.parametrize("step_p, step_n", [(100.0, 100.09), (100.09, 100.0)])
def test_steps_within_match_pass(step_p, step_n):
    print(f"d0 steps of {step_p} and {step_n} mV, inside 0.1 %")
    blocks.check_steps(step_p, step_n)


@pytest.mark.parametrize("step_p, step_n", [(100.0, 100.11), (100.11, 100.0)])
def test_steps_past_match_fail(step_p, step_n):
    print(f"d0 steps of {step_p} and {step_n} mV, past 0.1 %")
    with pytest.raises(blocks.BlockError, match="differ by"):
        blocks.check_steps(step_p, step_n)


@pytest.mark.parametrize("case, sign", [("model_cdac_heavy_n.log", "-0.200%"),
                                        ("model_cdac_heavy_p.log", r"\+0.200%")])
def test_unequal_array_fails(case, sign):
    print(f"reading {case}, one side's d0 step 0.2 % long")
    with pytest.raises(blocks.BlockError, match=sign):
        blocks.parse_array(figures_of(case))


def test_missing_n_step_fails():
    with pytest.raises(spice.SimulationError, match="stepn0_mv"):
        blocks.parse_array(figures_of("model_cdac_no_n0.log"))


@pytest.mark.parametrize("step_p, step_n", [(0.0, 100.0), (100.0, -100.0)])
def test_steps_not_positive_fail(step_p, step_n):
    with pytest.raises(blocks.BlockError, match="positive"):
        blocks.check_steps(step_p, step_n)


def test_comparator_figures():
    print("reading thresholds and decision times")
    values = blocks.parse_comparator(figures_of("model_cmp.log"))
    assert values["threshold_cm_v"] == [0.5, 0.28, 0.17, 0.12, 0.092, 0.079, 0.056]
    assert values["threshold_mv"][0] == pytest.approx(-1.16796)
    assert len(values["decision_ns"]) == 5
    for row in values["decision_ns"]:
        assert row[0] < row[1] < row[2]


def test_missing_decision_time_fails():
    with pytest.raises(spice.SimulationError, match="tdec_cm92_od01_ns"):
        blocks.parse_comparator(figures_of("model_cmp_short.log"))


@pytest.mark.parametrize("first, second", [("0.41", "0.37"), ("0.37", "0.41")])
def test_noise_takes_the_larger_common_mode(first, second):
    print(f"noise {first} mV at 56 mV and {second} mV at 79 mV")
    values = blocks.parse_noise({"vn56_mv": first, "vn79_mv": second})
    assert values["noise_mv"] == pytest.approx(0.41)


def test_noise_from_its_log():
    values = blocks.parse_noise(figures_of("model_noise.log"))
    assert values["noise_mv"] == pytest.approx(0.351982)


def test_delay_table():
    table = blocks.parse_delay(figures_of("model_dly.log"))["td_ns"]
    assert len(table) == 64 and table[0] == pytest.approx(5.18934)


def test_delay_past_the_half_cycle_fails():
    with pytest.raises(blocks.BlockError, match="outside"):
        blocks.parse_delay(figures_of("model_dly_long.log"))


def test_switch_tables(tmp_path):
    print("reading Ron and the leakage grid")
    for name in os.listdir(os.path.join(CASES, "model_sw")):
        shutil.copy(os.path.join(CASES, "model_sw", name), tmp_path)
    values = blocks.parse_leakage({"tables": "2"}, str(tmp_path))
    assert len(values["leak_source_v"]) == 25 and len(values["leak_plate_v"]) == 21
    assert values["leak_source_v"][0] == pytest.approx(0.02)
    assert values["leak_plate_v"][-1] == pytest.approx(1.0)
    assert values["leak_top_a"][0][0] == pytest.approx(4.4628373174e-12)
    ron = blocks.parse_switch({"tables": "1"}, str(tmp_path))
    assert max(ron["ron_kohm"]) == pytest.approx(11.747, abs=0.01)
    assert ron["ron_v"][0] == pytest.approx(0.02) and len(ron["ron_v"]) == 49


def test_short_leakage_table_fails():
    with pytest.raises(spice.SimulationError, match="rows"):
        blocks.parse_leakage({"tables": "2"}, os.path.join(CASES, "model_sw_short"))


def test_missing_tables_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="no such table"):
        blocks.parse_switch({"tables": "1"}, str(tmp_path))
    with pytest.raises(spice.SimulationError, match="no such table"):
        blocks.parse_leakage({"tables": "2"}, str(tmp_path))
    with pytest.raises(spice.SimulationError):
        blocks.parse_switch({}, str(tmp_path))
    with pytest.raises(blocks.BlockError, match="no tables"):
        blocks.parse_leakage({"tables": "3"}, str(tmp_path))


@pytest.mark.parametrize("line", ["Error: measure tq : out of interval", " meas tran tq when v(q)=0.6 failed!",
                                  "doAnalyses: TRAN:  Timestep too small", "error: threshold below the search range"])
def test_log_with_a_failure_is_refused(line):
    with pytest.raises(spice.SimulationError):
        spice.check_log(f"vth_cm500_mv = -1.2\n{line}\n", "a log")


def test_clean_log_passes():
    spice.check_log("Note: No compatibility mode selected!\nvth_cm500_mv = -1.2\n", "a log")


@pytest.mark.parametrize("text", ["x = 1e400", "x = nan", "x = -", "y = 2"])
def test_unreadable_figures_fail(text):
    with pytest.raises(spice.SimulationError):
        spice.figure(spice.read_figures(text), "x")


def test_deck_needs_a_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* no title\nr1 a 0 1k\n")
    with pytest.raises(spice.SimulationError, match="title"):
        spice.deck_text(str(deck), "h.spice", "n.spice")
    deck.write_text("a title\nr1 a 0 1k\n")
    text = spice.deck_text(str(deck), "h.spice", "n.spice", {"cm": 0.5})
    assert text.splitlines()[:4] == ["a title", ".include h.spice", ".include n.spice", ".param cm=0.5"]


def header(tmp_path, library, section):
    path = tmp_path / "header.spice"
    path.write_text(f"* a corner\n.lib {library} {section}\n.temp 27\n.param vdd=1.2\n.param vddd=1.2\n")
    return str(path)


def kit_header(tmp_path, section="cap_typ", kit_folder=KIT):
    return header(tmp_path, os.path.join(kit_folder, "cornerCAP.lib"), section)


def test_array_units(tmp_path):
    print("counting tamis_cdac's units, its bridge two 1.2 um squares")
    units = kit.array_units(os.path.join(CASES, "model_cdac_units.spice"), kit_header(tmp_path))
    counts = {port: count for port, (plate, count) in units["groups"].items()}
    assert counts == {"b0": 16, "b1": 8, "b2": 4, "b3": 2, "b4": 1, "b5": 8, "b6": 4, "b7": 2, "b8": 1,
                      "b9": 1, "bd": 1}
    assert {port: plate for port, (plate, _) in units["groups"].items()}["b5"] == "x"
    assert units["groups"]["b4"][0] == "top"
    assert units["bridge"] == 2
    assert units["width_m"] == pytest.approx(UNIT)
    assert units["bridge_width_m"] == pytest.approx(BRIDGE)
    assert units["bridge_length_m"] == pytest.approx(BRIDGE)
    print(f"  bridge {units['bridge_cu']:.5f} units, {BRIDGE_FF:.4f} fF a capacitor against {UNIT_FF:.4f} fF")
    assert units["bridge_cu"] == pytest.approx(2 * BRIDGE_FF / UNIT_FF, rel=1e-9)
    assert units["bridge_cu"] == pytest.approx(2.18817, abs=1e-5)


def test_bridge_of_units_is_two_units(tmp_path):
    print("a bridge of two unit-sized capacitors is exactly 2 Cu")
    units = kit.array_units(os.path.join(CASES, "model_cdac_bridge_units.spice"), kit_header(tmp_path))
    assert units["bridge"] == 2 and units["bridge_cu"] == 2.0
    assert units["bridge_width_m"] == pytest.approx(UNIT)


@pytest.mark.parametrize("cjsw, carea", [("0", "1.5E-15"), ("40E-18", "3E-15"), ("80E-18", "1.5E-15")])
def test_bridge_follows_the_kit(tmp_path, cjsw, carea):
    print(f"the bridge from a kit with CJSW={cjsw} and cap_carea={carea}")
    copy = tmp_path / "kit"
    shutil.copytree(KIT, copy)
    models = copy / "capacitors_mod.lib"
    models.write_text(models.read_text().replace("CJSW=40E-18", f"CJSW={cjsw}"))
    library = copy / "cornerCAP.lib"
    library.write_text(library.read_text().replace("cap_carea = 1.5E-15", f"cap_carea = {carea}"))
    area, edge = float(carea) * 1e15, float(cjsw) * 1e15
    expected = 2 * (area * 1.44 + edge * 4.8) / (area * 1.145**2 + edge * 4 * 1.145)
    netlist = os.path.join(CASES, "model_cdac_units.spice")
    units = kit.array_units(netlist, kit_header(tmp_path, kit_folder=str(copy)))
    assert units["bridge_cu"] == pytest.approx(expected, rel=1e-9)


def test_bridge_needs_the_kit_form(tmp_path):
    print("a kit whose cap_cmim places cmim_core at l and w cannot size the bridge")
    with pytest.raises(kit.KitError, match="l/sf"):
        kit.array_units(os.path.join(CASES, "model_cdac_units.spice"), kit_header(tmp_path, "cap_wcs"))


@pytest.mark.parametrize("name, words", [
    ("model_cdac_m2.spice", "m=2"),
    ("model_cdac_mixed.spice", "only the bridge"),
    ("model_cdac_nobridge.spice", "bridge"),
    ("model_cdac_absent.spice", "no such"),
    ("model_cdac_dither_single.spice", "dither"),
    ("model_cdac_bridge_mixed.spice", "XCbr_1 is 1.145 x 1.145 um.*alike"),
    ("model_cdac_bridge_garbled.spice", "XCbr_1 has an unreadable number 1,2e-6"),
])
def test_broken_arrays_fail(tmp_path, name, words):
    print(f"refusing {name}")
    with pytest.raises(kit.KitError, match=words):
        kit.array_units(os.path.join(CASES, name), kit_header(tmp_path))


def test_unit_sigma_from_the_mismatch_section(tmp_path):
    print("2 % of unit area at 1 um2 scales to 2 % / 1.145 at 1.145 um square")
    sigma, source = kit.unit_sigma(header(tmp_path, os.path.join(KIT, "cornerCAP.lib"), "cap_typ"), UNIT, UNIT)
    assert sigma == pytest.approx(0.02 / 1.145)
    assert "cap_typ_mismatch" in source
    bridge, _ = kit.unit_sigma(kit_header(tmp_path), BRIDGE, BRIDGE)
    assert bridge == pytest.approx(0.02 / 1.2)


def test_unit_sigma_refuses_another_form(tmp_path):
    with pytest.raises(kit.KitError, match="agauss"):
        kit.unit_sigma(header(tmp_path, os.path.join(KIT, "cornerCAP.lib"), "cap_wcs"), UNIT, UNIT)


def test_unit_sigma_of_a_missing_kit(tmp_path):
    missing = os.path.join(str(tmp_path), "nokit", "libs.tech", "ngspice", "models", "cornerCAP.lib")
    with pytest.raises(kit.KitError, match="no such file"):
        kit.unit_sigma(header(tmp_path, missing, "cap_typ"), UNIT, UNIT)
    with pytest.raises(kit.KitError, match="no section"):
        kit.unit_sigma(header(tmp_path, os.path.join(KIT, "cornerCAP.lib"), "cap_bcs"), UNIT, UNIT)


def test_header_overrides(tmp_path):
    print("replacing supply and temperature for the timing decks")
    path = header(tmp_path, "lib", "cap_typ")
    changed = blocks.header_with(path, str(tmp_path / "run"), {"vdd": 1.08, "temp": -20})
    text = open(changed).read()
    assert ".temp -20.0" in text and ".param vdd=1.08" in text and ".param vddd=1.08" in text
    assert ".temp 27" not in text
    assert blocks.header_with(path, str(tmp_path / "run"), None) == path
    with pytest.raises(blocks.BlockError, match="ibias"):
        blocks.header_with(path, str(tmp_path / "run"), {"ibias": 1e-6})
    bare = tmp_path / "bare.spice"
    bare.write_text(".param vdd=1.2\n")
    with pytest.raises(blocks.BlockError, match="temp"):
        blocks.header_with(str(bare), str(tmp_path / "run"), {"temp": 85})


def test_environment_must_come_from_signoff(monkeypatch):
    for name in blocks.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(blocks.BlockError, match="SIGNOFF_HEADER"):
        blocks.simulate()


def test_parameters_round_trip(tmp_path):
    print("saving and loading a parameter set")
    params = parameters.load(os.path.join(CASES, "model_params_tt.json"))
    path = tmp_path / "params.json"
    params.save(str(path))
    assert open(path).readline().startswith('{"generated": ')
    assert parameters.load(str(path)) == params


@pytest.mark.parametrize("field, value", [("td_ns", [5.0] * 63), ("steps_n_mv", [1.0] * 9), ("noise_mv", math.nan),
                                          ("decision_ns", [[3.0, 2.0, 4.0]] * 5), ("generated", ""),
                                          ("dither_step_n_mv", None), ("dither_step_n_mv", 0.0),
                                          ("bridge_cu", -2.188), ("bridge_count", 2.5), ("bridge_sigma", 0.0)])
def test_short_or_garbled_parameters_fail(tmp_path, field, value):
    with open(os.path.join(CASES, "model_params_tt.json")) as handle:
        data = json.load(handle)
    data[field] = value
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(parameters.ParameterError):
        parameters.load(str(path))


def test_parameters_without_n_dither_fail(tmp_path):
    with open(os.path.join(CASES, "model_params_tt.json")) as handle:
        data = json.load(handle)
    del data["dither_step_n_mv"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(parameters.ParameterError, match="dither_step_n_mv"):
        parameters.load(str(path))


def test_assignments_of_a_kit_line():
    print("reading name=value pairs with spaces round '=' and inside quotes")
    pairs = kit.assignments("cap_carea = 0.9*1.5E-15 Scale='(1 + x)' w={w/sf}", "line")
    assert pairs == {"cap_carea": "0.9*1.5E-15", "scale": "(1 + x)", "w": "w/sf"}


@pytest.mark.parametrize("text", ["l=7u bare", "l=", "='x'", "scale='(1+x)", "a b=1"])
def test_garbled_assignments_fail(text):
    with pytest.raises(kit.KitError):
        kit.assignments(text, "line")


def edited_kit(tmp_path, old, new, name="capacitors_mod.lib"):
    copy = tmp_path / "kit"
    shutil.copytree(KIT, copy)
    path = copy / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return kit_header(tmp_path, kit_folder=str(copy))


@pytest.mark.parametrize("old, new, words", [
    (".model cmim_core C (CJ=cap_carea CJSW=40E-18)", "", "no .model cmim_core"),
    (".model cmim_core C (CJ=cap_carea CJSW=40E-18)",
     ".model cmim_core C (CJ=cap_carea CJSW=40E-18)\n.model cmim_core C (CJ=1f CJSW=0)", "more than one"),
    ("(CJ=cap_carea CJSW=40E-18)", "(CJ=cap_carea)", "CJSW"),
    ("(CJ=cap_carea CJSW=40E-18)", "CJ=cap_carea CJSW=40E-18", "parentheses"),
    ("C1 1 MINUS cmim_core", "C1 1 MINUS other_core", "no cap_cmim subcircuit"),
    (".param sf=1E-6\n", "", "no sf"),
    ("scale=1", "scale='1", "unclosed"),
])
def test_broken_kit_models_fail(tmp_path, old, new, words):
    print(f"refusing a cap_cmim edited to lack: {words}")
    with pytest.raises(kit.KitError, match=words):
        kit.array_units(os.path.join(CASES, "model_cdac_units.spice"), edited_kit(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    (".param mm_ok=1", ".param mm_ok=0"),
    ("agauss(1, 0.02,", "agauss(2, 0.02,"),
    ("(mm_ok != 1 ? 0 : 1)", "(mm_ok == 1 ? 0 : 1)"),
    ("/sqrt(l*w*1e12)", "/sqrt(l*w)"),
])
def test_unit_sigma_refuses_an_edited_spread(tmp_path, old, new):
    print(f"refusing a mismatch with {new}")
    header_path = edited_kit(tmp_path, old, new, "capacitors_mod_mismatch.lib")
    with pytest.raises(kit.KitError, match="agauss"):
        kit.unit_sigma(header_path, UNIT, UNIT)


def test_unit_sigma_follows_the_spread_and_its_sigmas(tmp_path):
    print("agauss(1, 0.03, 3) is 1 % at 1 um2")
    header_path = edited_kit(tmp_path, "agauss(1, 0.02, (mm_ok != 1 ? 0 : 1))", "agauss(1, 0.03, (mm_ok != 1 ? 0 : 3))",
                             "capacitors_mod_mismatch.lib")
    sigma, _ = kit.unit_sigma(header_path, 1e-6, 1e-6)
    assert sigma == pytest.approx(0.01, rel=1e-12)


def fake_blocks(monkeypatch, tmp_path, broken=None):
    """Signoff's environment and a run_block that answers from the recorded logs, noting each call."""
    monkeypatch.setenv("SIGNOFF_HEADER", kit_header(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "model_cdac_units.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    for name, value in (("SIGNOFF_CORNER", "tt_1v20_27"), ("SIGNOFF_PROCESS", "tt"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    calls = []

    def run_block(name, header_path, netlist, folder):
        calls.append((name, open(header_path).read(), folder))
        if name == broken:
            raise spice.SimulationError(f"model_{name}: ngspice exit 1")
        if name in ("sw", "leak"):
            os.makedirs(folder, exist_ok=True)
            for table in os.listdir(os.path.join(CASES, "model_sw")):
                shutil.copy(os.path.join(CASES, "model_sw", table), folder)
            return {"tables": "1" if name == "sw" else "2"}
        return figures_of(f"model_{name}.log")

    monkeypatch.setattr(blocks, "run_block", run_block)
    return calls


def test_each_condition_runs_the_timed_blocks_alone(monkeypatch, tmp_path):
    print("two sets of overrides: the array and the switch once, the timed blocks twice")
    calls = fake_blocks(monkeypatch, tmp_path)
    run = str(tmp_path / "run")
    results = blocks.simulate_each({"trim": {}, "cold": {"vdd": 1.08, "temp": -20}}, run)
    names = sorted(name for name, _, _ in calls)
    assert names == ["cdac", "cmp", "cmp", "dly", "dly", "leak", "noise", "noise", "sw"]
    for name, text, folder in calls:
        if name in ("cdac", "sw", "leak"):
            assert folder == run and ".param vdd=1.2" in text
        elif folder.endswith("cold"):
            assert ".param vdd=1.08" in text and ".temp -20.0" in text
        else:
            assert folder == os.path.join(run, "trim") and ".param vdd=1.2" in text
    trim, cold = results["trim"], results["cold"]
    assert (trim.timing_vdd, cold.timing_vdd, cold.timing_temp) == (1.2, 1.08, -20.0)
    assert trim.steps_p_mv == cold.steps_p_mv and trim.leak_top_a == cold.leak_top_a
    assert cold.overrides == {"vdd": 1.08, "temp": -20}
    assert parameters.load(os.path.join(run, "cold", "params.json")) == cold
    assert parameters.load(os.path.join(run, "trim", "params.json")) == trim


def test_one_set_runs_in_the_folder(monkeypatch, tmp_path):
    calls = fake_blocks(monkeypatch, tmp_path)
    params = blocks.simulate()
    assert sorted(name for name, _, _ in calls) == ["cdac", "cmp", "dly", "leak", "noise", "sw"]
    assert {folder for _, _, folder in calls} == {str(tmp_path / "run")}
    assert parameters.load(str(tmp_path / "run" / "params.json")) == params


@pytest.mark.parametrize("broken", ["cdac", "dly"])
def test_a_failed_block_fails_every_set(monkeypatch, tmp_path, broken):
    fake_blocks(monkeypatch, tmp_path, broken=broken)
    with pytest.raises(spice.SimulationError, match=f"model_{broken}"):
        blocks.simulate_each({"trim": {}, "cold": {"vdd": 1.08}}, str(tmp_path / "run"))


def test_no_set_fails(monkeypatch, tmp_path):
    fake_blocks(monkeypatch, tmp_path)
    with pytest.raises(blocks.BlockError, match="no set"):
        blocks.simulate_each({}, str(tmp_path / "run"))
