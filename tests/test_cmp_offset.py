"""Tests of the comparator offset search, with a known offset placed in series with one input."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cmp_offset.sp"
WORK = ROOT / "build" / "test_cmp_offset"

CONFIG = """include = "signoff/tamis.limits.toml"
[library]
cells = ["tamis_cmp", "tamis_det"]
schematic = "build/xschem/{{cell}}.spice"
[[cell]]
name = "sg13g2_buf_1"
schematic = ""
[[cell]]
name = "sg13g2_buf_4"
schematic = ""
[[bench]]
name = "{name}"
deck = "build/test_cmp_offset/{name}.sp"
"""


def run(name, line, plant):
    """Run the offset bench at tt with a planted element in series with the input named by line."""
    text = DECK.read_text()
    wire = {"inp": ("rip vip inp 1k", "rip vip inpx 1k\n" + plant.format(x="inpx", y="inp", source="vip")),
            "inn": ("rin vin inn 1k", "rin vin innx 1k\n" + plant.format(x="innx", y="inn", source="vin"))}[line]
    assert wire[0] in text, "the bench's input wiring changed"
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / f"{name}.sp").write_text(text.replace(wire[0], wire[1]))
    config = WORK / f"{name}.toml"
    config.write_text(CONFIG.format(name=name))
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), name, "--corner", "tt_1v20_27"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)(?=,|\s|$)", done.stdout)}


def search(name, line, value):
    """The offset found at the last bit's common mode with the input named by line lowered by value volts."""
    print(f"running the offset search with {value * 1e3:+.1f} mV at {line}")
    return run(name, line, f"vplant {{x}} {{y}} {value}").get("vos_mv")


def shift(name, line, gain):
    """The offset shift from 56 mV to 0.5 V common mode with the input lowered by gain times its source."""
    print(f"running the offset search with {gain:g} of the source at {line}")
    return run(name, line, f"eplant {{x}} {{y}} {{source}} 0 {gain}").get("vos_shift_mv")


def test_lowered_positive_input_needs_a_positive_input():
    # the flip moves to vd = +3 mV, plus the comparator's own nominal offset of about 0.1 mV
    assert search("lower_p", "inp", 3e-3) == pytest.approx(3.0, abs=0.3)


def test_lowered_negative_input_needs_a_negative_input():
    assert search("lower_n", "inn", 3e-3) == pytest.approx(-3.0, abs=0.3)


def test_offset_beyond_the_search_prints_no_figure():
    assert search("beyond", "inp", 80e-3) is None


def test_shift_with_a_common_mode_dependent_offset_on_the_positive_input():
    # 1 % of the input: 0.56 mV at 56 mV and 5.0 mV at 0.5 V, so the flip moves by +4.4 mV
    assert shift("shift_p", "inp", 0.01) == pytest.approx(4.44, abs=0.3)


def test_shift_with_a_common_mode_dependent_offset_on_the_negative_input():
    assert shift("shift_n", "inn", 0.01) == pytest.approx(-4.44, abs=0.3)
