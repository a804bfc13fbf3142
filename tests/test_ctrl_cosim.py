"""TAMIS controller in ngspice through d_cosim"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from test_ctrl_logic import LSB_VOLTS, RTL, code_of, decide, dither_values, forced_values, read_weights

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "logic" / "tamis_ctrl_cosim.so"
DECK = ROOT / "tests" / "cases" / "ctrl_smoke.sp"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

INPUTS = [0.3, -0.5, 0.013, -0.2, 0.6, 0.95, -0.95]
FORCED = {3: (0, forced_values([0] * 4)[3])}


def header():
    """Typical models, the kit's buffers and the logic supply, as the sign-off header gives them."""
    models = PDK / "libs.tech" / "ngspice" / "models"
    return "\n".join([f".lib {models}/cornerMOSlv.lib mos_tt", f".include {PDK}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                      ".temp 27", ".param vdd=1.2", ".param vddd=1.2", ""])


def expand(path):
    """A deck's text with $ROOT replaced and project includes read in, as the sign-off tool does."""
    text = path.read_text().replace("$ROOT", str(ROOT))
    return re.sub(r"(?m)^\.include\s+(\S+)\s*$", lambda match: expand(Path(match[1])), text)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text)}


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    if not LIBRARY.exists():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is missing: run make logic-lib")
    folder = tmp_path_factory.mktemp("smoke")
    title, body = expand(DECK).split("\n", 1)
    (folder / "smoke.sp").write_text(title + "\n" + header() + body)
    init = [f"osdi {path}" for path in sorted((PDK / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *init]) + "\n")
    print("running the smoke deck in ngspice, about half a minute")
    done = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    errors = re.findall(r"(?m)^.*(?:Error|error:|Cannot open|failed to load).*$", done.stdout + done.stderr)
    assert done.returncode == 0 and not errors, (errors or done.stderr)[:10]
    return figures(done.stdout)


def test_codes_and_plates(smoke):
    weights = read_weights(RTL)
    for index, vin in enumerate(INPUTS):
        decisions = decide(vin / LSB_VOLTS, FORCED.get(index))
        assert smoke[f"code{index + 1}"] == code_of(decisions, weights), vin
    first = decide(INPUTS[0] / LSB_VOLTS)
    assert smoke["swp1"] == sum(bit << index for index, bit in enumerate(first[:10]))
    assert smoke["swn1"] == 1023 - smoke["swp1"]


def test_sequence_timing(smoke):
    assert smoke["smp_ns"] == pytest.approx(156.25, abs=0.5)
    assert smoke["clkc_ns"] == pytest.approx(31.25, abs=0.5)
    assert smoke["clkc_span_ns"] == pytest.approx(625, abs=0.5)
    assert smoke["clkc_after_sample_ns"] == pytest.approx(187.5, abs=0.5)
    assert smoke["done_ns"] == pytest.approx(62.5, abs=0.5)
    assert smoke["done_at_ns"] == pytest.approx(875, abs=0.5)


def test_armed_decision(smoke):
    assert smoke["tdsel_lead_ns"] == pytest.approx(31.25, abs=1)
    assert smoke["tdsel_ns"] == pytest.approx(62.5, abs=0.5)
    assert max(smoke["tdsel1_max"], smoke["tdsel3_max"], smoke["tdsel4_max"]) < 0.1
    assert abs(smoke["tdsel2_skew_ns"]) < 0.5 and abs(smoke["tdsel5_skew_ns"]) < 0.5
    assert (smoke["mpos3"], smoke["mpos4"], smoke["mval4"]) == (15, 0, FORCED[3][1])


def test_power_down(smoke):
    assert smoke["pd_after_done_ns"] == pytest.approx(62.5, abs=0.5)
    assert 0 < smoke["pd_release_ns"] < 2
    assert 0 < smoke["wake_sample_ns"] <= 62.5
    assert smoke["wake_ns"] <= 2000
    assert max(smoke["pd_clkc_max"], smoke["pd_smp_max"]) < 0.1
    assert smoke["pd_swp_max"] == smoke["pd_swn_max"] == 0


def test_estimator_outputs(smoke):
    """Conversion 4 forces d0 to 0 with the dither bit set, a valid event that the count shows."""
    assert forced_values([0] * 4)[3] == 0 and dither_values([0] * 4)[3] == 1
    assert (smoke["valid4"], smoke["busy4"], smoke["events4"]) == (1, 1, 0)
    assert (smoke["events5"], smoke["busy5"]) == (1, 0)
    assert smoke["retrim_max"] < 0.1 and smoke["cal_done_max"] < 0.1
    # dithp rises on the falling edge that takes the forced decision and falls as sampling starts
    assert abs(smoke["dithp_after_clkc_ns"]) < 1
    assert -1 < smoke["dithp_before_smp_ns"] < 1
    assert smoke["dithn_max"] < 0.1

