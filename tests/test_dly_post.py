"""Delay step figures from a dly_td run log"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "dly_post.py"
NOMINAL = ROOT / "tests" / "cases" / "dly_td_nominal.log"


def run_post(tmp_path, text):
    """Run the post script on a run log in its own folder; returns exit code and figures."""
    (tmp_path / "run.log").write_text(text)
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    print(done.stderr.strip())
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures


def swap_decisions(text, first, second):
    """Exchange the comparator figures of two decisions."""
    text = re.sub(rf"(tdec(?:01)?)_{first}_ns", r"\1_SWAP_ns", text)
    text = re.sub(rf"(tdec(?:01)?)_{second}_ns", rf"\1_{first}_ns", text)
    return text.replace("_SWAP_ns", f"_{second}_ns")


def test_known_answer(tmp_path):
    """Steps come from the sorted Td of every code, so the overlap of two ranges gives the finer one."""
    code, figures = run_post(tmp_path, NOMINAL.read_text())
    assert code == 0
    assert figures["td_max_ns"] == pytest.approx(10.0)
    assert figures["td_min_ns"] == pytest.approx(4.35)
    expected = {"d0": 2.0, "d1": 1.0, "d2": 2.5, "d3": 0.5, "d4": 1.0}
    for decision, value in expected.items():
        assert figures[f"step_efolds_{decision}"] == pytest.approx(value, rel=1e-3), decision
    assert figures["step_efolds"] == pytest.approx(2.5, rel=1e-3)


def test_largest_in_either_order(tmp_path):
    code, figures = run_post(tmp_path, swap_decisions(NOMINAL.read_text(), "d2", "d4"))
    assert code == 0
    assert figures["step_efolds_d4"] == pytest.approx(2.5, rel=1e-3)
    assert figures["step_efolds_d2"] == pytest.approx(1.0, rel=1e-3)
    assert figures["step_efolds"] == pytest.approx(2.5, rel=1e-3)
    code, figures = run_post(tmp_path, swap_decisions(NOMINAL.read_text(), "d2", "d0"))
    assert figures["step_efolds_d0"] == pytest.approx(2.5, rel=1e-3)
    assert figures["step_efolds"] == pytest.approx(2.5, rel=1e-3)


def test_decision_outside_range_fails(tmp_path):
    text = NOMINAL.read_text().replace("tdec_d4_ns = 4.400000", "tdec_d4_ns = 4.300000")
    code, figures = run_post(tmp_path, text)
    assert code != 0 and "step_efolds" not in figures


def test_regeneration_the_wrong_way_fails(tmp_path):
    text = re.sub(r"(?m)^tdec01_d1_ns = .*$", "tdec01_d1_ns = 5.000000", NOMINAL.read_text())
    code, figures = run_post(tmp_path, text)
    assert code != 0 and "step_efolds" not in figures


@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"(?m)^td_code17_ns = .*\n", "", text),
    lambda text: re.sub(r"(?m)^tdec01_d3_ns = .*\n", "", text),
    lambda text: text.replace("td_code40_ns = 6.6500", "td_code40_ns = garbled"),
    lambda text: text.replace("td_code3_ns = 9.7000", "td_code3_ns = -9.7000"),
    lambda text: "",
], ids=["missing code", "missing decision", "garbled value", "negative Td", "empty log"])
def test_broken_log_fails(tmp_path, edit):
    code, figures = run_post(tmp_path, edit(NOMINAL.read_text()))
    assert code != 0 and "step_efolds" not in figures


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path / "absent"), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and "step_efolds" not in done.stdout
