#!/usr/bin/env python3
"""TAMIS model against the transistors on the six codes"""

import concurrent.futures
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
TRAN = "tran 1n 8.3u uic"
SHORT_TRAN = "tran 1n 6.6u uic"


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise measure.MeasureError(f"no {name} in the environment")
    return value


def inline(text, depth=0):
    """Text with each `.include $ROOT/...` replaced by that file, since ngspice itself does not
    know $ROOT, which the included controller interface also uses."""
    if depth > 4:
        raise measure.MeasureError("includes nest too deep")
    out = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("$ROOT/"):
            path = os.path.join(ROOT, fields[1][len("$ROOT/"):])
            if not os.path.isfile(path):
                raise measure.MeasureError(f"{path}: no such include")
            with open(path) as handle:
                out.append(inline(handle.read(), depth + 1))
        else:
            out.append(line.replace("$ROOT", ROOT))
    return "\n".join(out)


def transistor_deck(template, header, netlist):
    """The tran bench as a deck of its own, with the corner's header and the listed cells."""
    lines = template.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith("."):
        raise measure.MeasureError("the tran deck has no title line")
    body = inline("\n".join(lines[1:]))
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
    if result.returncode != 0 or re.search(r"^\s*Error|Cannot open|failed to load", text, re.MULTILINE):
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

        # simulate the model's blocks beside the transistor run, each ngspice on one thread
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            blocks_done = pool.submit(model_codes)
            transistors = transistor_codes(folder)
            model = blocks_done.result()
        for index, (a, b) in enumerate(zip(transistors, model)):
            print(f"input {STATIC[index]:+.2f} V: transistors {a}, model {b}")
            measure.emit(f"code_tr{index}", a)
            measure.emit(f"code_model{index}", b)
        measure.emit("diff_lsb", largest_difference(transistors, model))
    except measure.MeasureError as error:
        measure.fail(str(error))


if __name__ == "__main__":
    main()
