#!/usr/bin/env python3
"""TAMIS model against the transistors on the six codes"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches"), os.path.join(ROOT, "tools")]

import measure  # noqa: E402
import post  # noqa: E402

DECK = os.path.join(ROOT, "benches", "tran.sp")
STATIC = post.STATIC
TRAN = "tran 0.2n 8.3u uic"
SHORT_TRAN = "tran 0.2n 6.6u uic"


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise measure.MeasureError(f"no {name} in the environment")
    return value


def transistor_deck(template, header, netlist):
    """The tran bench as a deck of its own, with the corner's header and the listed cells."""
    lines = template.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith("."):
        raise measure.MeasureError("the tran deck has no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    if ".control" not in body:
        raise measure.MeasureError("the tran deck has no .control block")

    # stop after the sixth code, since the over-range inputs that follow are not compared
    if TRAN not in body:
        raise measure.MeasureError(f"the tran deck has no line '{TRAN}'")
    body = body.replace(TRAN, SHORT_TRAN)

    # run one thread, as every bench does
    body = body.replace(".control", ".control\nset num_threads=1", 1)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body]) + "\n"


def transistor_codes(folder):
    with open(DECK) as handle:
        deck = transistor_deck(handle.read(), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    path = os.path.join(folder, "agree_tran.sp")
    with open(path, "w") as handle:
        handle.write(deck)

    # simulate the whole converter
    print("agree: simulating the six static inputs on transistors", flush=True)
    with open(os.path.join(folder, "agree_tran.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(os.path.join(folder, "agree_tran.log")) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise measure.MeasureError(f"the transistor run failed (exit {result.returncode}), see agree_tran.log")

    # pair each held input with its code
    high = float(environment("SIGNOFF_VDDD"))
    pairs = post.conversions(measure.read_wrdata(os.path.join(folder, "tran.txt")), high)
    if len(pairs) < len(STATIC):
        raise measure.MeasureError(f"{len(pairs)} conversions, {len(STATIC)} expected")
    for (sampled, _), wanted in zip(pairs, STATIC):
        if abs(sampled - wanted) > 5e-3:
            raise measure.MeasureError(f"sampled {sampled:.4f} V where {wanted} V was applied")
    return [code for _, code in pairs[:len(STATIC)]]


def model_codes():
    from model import blocks, converter

    print("agree: simulating the model's blocks", flush=True)
    parameters = blocks.simulate()
    codes = converter.convert(parameters, STATIC, noise=False)
    return [int(code) for code in codes]


def largest_difference(first, second):
    if len(first) != len(second) or not first:
        raise measure.MeasureError(f"{len(first)} codes against {len(second)}")
    return max(abs(int(a) - int(b)) for a, b in zip(first, second))


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        transistors = transistor_codes(folder)
        model = model_codes()
        for index, (a, b) in enumerate(zip(transistors, model)):
            print(f"input {STATIC[index]:+.2f} V: transistors {a}, model {b}")
            measure.emit(f"code_tr{index}", a)
            measure.emit(f"code_model{index}", b)
        measure.emit("diff_lsb", largest_difference(transistors, model))
    except measure.MeasureError as error:
        measure.fail(str(error))


if __name__ == "__main__":
    main()
