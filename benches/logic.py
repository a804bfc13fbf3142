#!/usr/bin/env python3
"""Controller testbench and reset test"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import logic_vectors  # noqa: E402

RTL = ROOT / "rtl" / "tamis_ctrl.sv"
BENCH = ROOT / "tests" / "logic" / "tamis_logic_tb.sv"
RESET = ROOT / "tests" / "logic" / "tamis_reset_tb.sv"
TIMEOUT = 600


class BenchError(Exception):
    pass


def simulate(top, folder, name, arguments=()):
    """Compile one testbench with the controller in Icarus and run it; returns its output."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    program = folder / f"{name}.vvp"
    commands = [["iverilog", "-g2012", f"-I{RTL.parent}", "-o", str(program), str(RTL), str(top)],
                ["vvp", "-n", str(program), *arguments]]
    output = ""
    for command in commands:
        print(f"running {' '.join(Path(part).name if part.startswith('/') else part for part in command)}", flush=True)
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran longer than {TIMEOUT} s") from None
        output = done.stdout + done.stderr
        (folder / f"{name}.{command[0]}.log").write_text(output)
        if done.returncode != 0:
            raise BenchError(f"{command[0]} exited with {done.returncode}: {output.strip()[-500:]}")
    return output


CONDITIONS = {"trim_1v20": {}, "run_1v08": {"vdd": 1.08},
              "trim_1v08_m20": {"vdd": 1.08, "temp": -20}, "run_1v32_85": {"vdd": 1.32, "temp": 85}}


def block_params(folder):
    """The model's block simulations at this corner, with the supply and temperature of each drift.

    The overrides reach the comparator and the delay only, so the array's figures are the
    corner's own in every set.
    """
    try:
        from model import blocks
    except ImportError as error:
        raise BenchError(f"the model has no block simulations: {error}") from None

    # the array and the switch once, the comparator, its noise and the delay for each condition,
    # all side by side, each ngspice on one thread
    print(f"simulating the blocks for {', '.join(CONDITIONS)}", flush=True)
    return blocks.simulate_each(CONDITIONS, str(folder))


def drift_windows(params):
    """d0's window (internal LSB) after each drift of a Td trim.

    Td is trimmed at 1.20 V and 27 C and run at 1.08 V, then trimmed at 1.08 V and -20 C and run
    at 1.32 V and 85 C.
    """
    try:
        from model import timing
    except ImportError as error:
        raise BenchError(f"the model has no windows: {error}") from None
    windows = {}
    for drift, trimmed, running in (("wide", "trim_1v20", "run_1v08"), ("closed", "trim_1v08_m20", "run_1v32_85")):
        code = timing.trim(params[trimmed])[0]
        windows[drift] = timing.window_lsb(params[running], 0, code)
        print(f"d0 trimmed for {trimmed} to Td code {code}: window "
              f"{timing.window_lsb(params[trimmed], 0, code):.3g} LSB there, {windows[drift]:.3g} LSB for {running}")
    return windows


def bench_failures(text):
    """Failed checks from the testbench's output, which must have run to its summary."""
    errors = re.findall(r"(?m)^ERROR .*$", text)
    if errors:
        raise BenchError(errors[0])
    summary = re.findall(r"(?m)^FAILURES (\d+)\s*$", text)
    checked = re.findall(r"(?m)^checked (\d+) conversions from (\d+) lines\s*$", text)
    if len(summary) != 1 or len(checked) != 1:
        raise BenchError("the testbench did not reach its summary")
    if int(checked[0][0]) == 0:
        raise BenchError("the testbench checked no conversion")
    for line in re.findall(r"(?m)^FAIL .*$", text)[:20]:
        print(line)
    return int(summary[0])


def unknown_outputs(text):
    found = re.findall(r"(?m)^reset_unknown = (\d+)\s*$", text)
    if len(found) != 1:
        raise BenchError("the reset test printed no reset_unknown")
    for line in re.findall(r"(?m)^unknown .*$", text):
        print(line)
    return int(found[0])


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("error: no SIGNOFF_DIR; run the bench with signoff sim, which gives the model its corner")
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = time.monotonic()
    try:
        params = block_params(folder)
        windows = drift_windows(params)
        dither = logic_vectors.dither_from(params["trim_1v20"])
        print("writing the vectors from the model", flush=True)
        vectors = logic_vectors.build(windows, dither)
        vectors.write(folder / "vectors.txt")
        print(f"{vectors.conversions} conversions in {len(vectors.lines)} lines, "
              f"{len(vectors.problems)} cases that the model's converter or the twin misses")
        twin = bench_failures(simulate(BENCH, folder, "logic_tb", [f"+vectors={folder / 'vectors.txt'}"]))
        failures = twin + len(vectors.problems)
        unknown = unknown_outputs(simulate(RESET, folder, "reset_tb"))
    except Exception as error:  # every failure to run, the model's included, ends the bench non-zero
        print(f"error: {error}")
        return 1
    print(f"ran in {time.monotonic() - start:.0f} s")
    print(f"twin_failures = {twin}")
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
