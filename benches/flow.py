#!/usr/bin/env python3
"""Controller through the stock OpenROAD flow: violations, slack at each corner and the derate."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE = Path("ihp-sg13g2") / "tamis_ctrl" / "base"
CORNERS = ["slow", "fast"]
DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check"}


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise ReportError(f"unreadable {what}: {text}") from error
    if not math.isfinite(value):
        raise ReportError(f"unreadable {what}: {text}")
    return value


def route_violations(log, drc_report):
    """Violations left by the detailed router: its last count, or the entries of its report if more."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the detailed router's log gives no final count of violations")
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    return max(int(counts[-1]), listed)


def antenna_violations(log):
    """Pins that break the antenna rule, from the one check_antennas of a timing session."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError("expected one antenna check in the timing log")
    return max(int(nets[0]), int(pins[0]))


def worst_slack(report, corner):
    """Worse of the setup and hold slack in ns, from one corner's timing report."""
    header = report.splitlines()[:1]
    if header != [f"corner {corner}"]:
        raise ReportError(f"the timing report is not for the {corner} corner")
    slacks = []
    for kind in ("max", "min"):
        lines = re.findall(rf"(?m)^worst slack {kind} (\S+)\s*$", report)
        if len(lines) != 1:
            raise ReportError(f"expected one worst {kind} slack at the {corner} corner")
        slacks.append(number(lines[0], f"{kind} slack at the {corner} corner"))
    return min(slacks)


def derate_pct(sdc):
    """Smallest early or late derate on cell and net delays, in percent, as write_sdc gives them."""
    derates = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags, value = words[1:-1], number(words[-1] if len(words) > 1 else "", "derate")
        if not set(flags) <= DERATE_FLAGS or ("-early" in flags) == ("-late" in flags):
            raise ReportError(f"unparsed derate: {line}")
        side = "early" if "-early" in flags else "late"
        kinds = [kind for kind in ("cell_delay", "net_delay", "cell_check") if f"-{kind}" in flags]

        # write_sdc gives one line without a kind when cell and net delays share a derate
        for kind in kinds or ["cell_delay", "net_delay"]:
            derates[(kind, side)] = value

    margins = []
    for kind in ("cell_delay", "net_delay"):
        for side, sign in (("early", -1), ("late", 1)):
            if (kind, side) not in derates:
                raise ReportError(f"no {side} derate on {kind.replace('_', ' ')}s")
            margins.append(sign * (derates[(kind, side)] - 1.0) * 100.0)
    return min(margins)


def measure(work):
    """Figures of a finished flow run in its folder."""
    route_log = read(work / "logs" / STAGE / "5_2_route.log")
    drc_report = read(work / "reports" / STAGE / "5_route_drc.rpt")
    violations = route_violations(route_log, drc_report)

    antennas = [antenna_violations(read(work / f"timing_{corner}.log")) for corner in CORNERS]
    figures = {"violations": violations + max(antennas)}
    for corner in CORNERS:
        figures[f"slack_{corner}_ns"] = worst_slack(read(work / f"timing_{corner}.rpt"), corner)
    figures["derate_pct"] = min(derate_pct(read(work / f"timing_{corner}.sdc")) for corner in CORNERS)
    return figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")

    # Run the flow in the bench's own folder
    work.mkdir(parents=True, exist_ok=True)
    log = work / "run.log"
    print(f"flow: running flow/run.sh in {work}, log in {log.name}", file=sys.stderr)
    with open(log, "w") as output:
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow: flow/run.sh failed with exit code {done.returncode}", file=sys.stderr)
        return 1

    # Read its reports
    try:
        figures = measure(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
