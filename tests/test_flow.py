"""Flow bench report parsers"""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "flow.py"

spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def build_run(folder, slow_sdc="flow_derate_split.sdc"):
    """A finished flow run made of the case reports."""
    stage = Path("ihp-sg13g2") / "tamis_ctrl" / "base"
    files = {
        Path("logs") / stage / "5_2_route.log": "flow_route.log",
        Path("reports") / stage / "5_route_drc.rpt": "flow_route_drc.rpt",
        Path("timing_slow.log"): "flow_timing.log",
        Path("timing_fast.log"): "flow_timing.log",
        Path("timing_slow.rpt"): "flow_timing_slow.rpt",
        Path("timing_fast.rpt"): "flow_timing_fast.rpt",
        Path("timing_slow.sdc"): slow_sdc,
        Path("timing_fast.sdc"): "flow_derate.sdc",
    }
    for target, source in files.items():
        (folder / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, folder / target)
    return files


def test_route_violations_last_count():
    """The router's last count stands, not its first iteration's."""
    assert flow.route_violations(case("flow_route.log"), "") == 2


def test_route_violations_report_entries():
    """A report that lists more entries than the log's count wins."""
    assert flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 3
    clean = case("flow_route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations(clean, "") == 0


def test_route_violations_without_count():
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0194] Start detail routing.\n", "")


def test_antenna_violations():
    """Pins count, and one check must be in the log."""
    assert flow.antenna_violations(case("flow_timing.log")) == 2
    with pytest.raises(flow.ReportError):
        flow.antenna_violations("OpenROAD 26Q2\n")
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(case("flow_timing.log") * 2)


def test_worst_slack_both_orders():
    """The worse of setup and hold, whichever it is, with its sign."""
    print("hold worse at slow, setup worse at fast")
    assert flow.worst_slack(case("flow_timing_slow.rpt"), "slow") == pytest.approx(0.182)
    assert flow.worst_slack(case("flow_timing_fast.rpt"), "fast") == pytest.approx(-0.250)


def test_worst_slack_wrong_corner():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(case("flow_timing_slow.rpt"), "fast")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("worst slack min 0.182\n", ""),
    lambda text: text.replace("worst slack max 0.743", "worst slack max INF"),
    lambda text: text + "worst slack max 0.500\n",
])
def test_worst_slack_missing_or_unreadable(edit):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(edit(case("flow_timing_slow.rpt")), "slow")


def test_worst_slack_garbled():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(case("flow_timing_garbled.rpt"), "slow")


def test_derate_shared():
    """0.95 and 1.05 on cells and nets alike are 5 %."""
    assert flow.derate_pct(case("flow_derate.sdc")) == pytest.approx(5.0)


def test_derate_split_both_orders():
    """The smallest of the four margins, whichever side or kind holds it."""
    assert flow.derate_pct(case("flow_derate_split.sdc")) == pytest.approx(3.0)
    swapped = case("flow_derate_split.sdc").replace("-net_delay -early 0.9700", "-net_delay -early 0.9000")
    swapped = swapped.replace("-cell_delay -late 1.0500", "-cell_delay -late 1.0400")
    assert flow.derate_pct(swapped) == pytest.approx(4.0)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("set_timing_derate -net_delay -early 0.9700\n", ""),
    lambda text: text.replace("set_timing_derate -cell_delay -late 1.0500", "set_timing_derate -cell_delay -late x"),
    lambda text: text.replace("-net_delay -late", "-net_delay -rise -late"),
    lambda text: "\n".join(line for line in text.splitlines() if "derate" not in line),
])
def test_derate_missing_or_unparsed(edit):
    with pytest.raises(flow.ReportError):
        flow.derate_pct(edit(case("flow_derate_split.sdc")))


def test_measure_known_answer(tmp_path):
    """Three router entries and two antenna pins; the smaller derate of the two sessions."""
    build_run(tmp_path)
    figures = flow.measure(tmp_path)
    print(figures)
    assert figures == pytest.approx({"violations": 5, "slack_slow_ns": 0.182,
                                     "slack_fast_ns": -0.250, "derate_pct": 3.0})


def test_measure_each_report_missing(tmp_path):
    files = build_run(tmp_path)
    for target in files:
        print(f"without {target}")
        (tmp_path / target).rename(tmp_path / "aside")
        with pytest.raises(flow.ReportError):
            flow.measure(tmp_path)
        (tmp_path / "aside").rename(tmp_path / target)


def test_measure_garbled_report(tmp_path):
    build_run(tmp_path)
    shutil.copy(CASES / "flow_timing_garbled.rpt", tmp_path / "timing_slow.rpt")
    with pytest.raises(flow.ReportError):
        flow.measure(tmp_path)


def test_bench_fails_without_flow(tmp_path):
    """A flow that can't start gives no figures and a non-zero exit."""
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), FLOW_HOME=str(tmp_path / "noflow"))
    done = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=env)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert " = " not in done.stdout
