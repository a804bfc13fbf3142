"""Block simulations behind the model"""

import concurrent.futures
import os
import re
import sys
import time

import numpy as np

from . import kit, spice
from .parameters import ARMED_CM, CODES, Parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
THRESHOLD_LEVELS = [500, 280, 170, 120, 92, 79, 56]
NOISE_LEVELS = {"56": "vn56_mv", "79": "vn79_mv"}
OVERDRIVE_NAMES = ["od10", "od1", "od01"]
HELD_LEVELS = [100, 300, 500, 700, 900]
STEP_MATCH = 1e-3
SOURCES = 25
PLATES = 21
ENVIRONMENT = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
               "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"]


class BlockError(Exception):
    pass


def log(message):
    print(f"blocks: {message}", file=sys.stderr, flush=True)


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{missing[0]} is not set; run the model through signoff")
    return {name: os.environ[name] for name in ENVIRONMENT}


def header_with(header, folder, overrides):
    """The corner's header, with supply and temperature replaced where overrides name them."""
    if not overrides:
        return header
    unknown = set(overrides) - {"vdd", "vddd", "temp"}
    if unknown:
        raise BlockError(f"no override for {sorted(unknown)[0]}; only vdd, vddd and temp")
    values = dict(overrides)
    if "vdd" in values:
        values.setdefault("vddd", values["vdd"])
    with open(header) as handle:
        text = handle.read()
    patterns = {"temp": r"(?m)^\.temp\s+\S+\s*$", "vdd": r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$",
                "vddd": r"(?m)^\.param\s+vddd\s*=\s*\S+\s*$"}
    lines = {"temp": ".temp {}", "vdd": ".param vdd={}", "vddd": ".param vddd={}"}
    for name, value in values.items():
        text, count = re.subn(patterns[name], lines[name].format(float(value)), text)
        if count != 1:
            raise BlockError(f"{header}: no single line for {name} to override")
    path = os.path.join(folder, "header_override.spice")
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_block(name, header, netlist, folder):
    started = time.monotonic()
    template = os.path.join(BENCHES, f"model_{name}.sp")
    output = spice.run(spice.deck_text(template, header, netlist), folder, f"model_{name}")
    log(f"model_{name} ran in {time.monotonic() - started:.0f} s")
    return spice.read_figures(output)


def parse_array(figures, folder=None):
    source = "model_cdac"
    values = {}
    for side in ("p", "n"):
        values[f"steps_{side}_mv"] = [spice.figure(figures, f"step{side}{index}_mv", source) for index in range(10)]
        values[f"cross_{side}_mv"] = [spice.figure(figures, f"cross{side}{index}_mv", source) for index in range(10)]
        values[f"ctop_{side}_ff"] = spice.figure(figures, f"ctop{side}_ff", source)
        values[f"dither_step_{side}_mv"] = spice.figure(figures, f"step{side}d_mv", source)
        values[f"dither_cross_{side}_mv"] = spice.figure(figures, f"cross{side}d_mv", source)
    values["held_v"] = [level / 1000 for level in HELD_LEVELS]
    values["held_p_mv"] = [spice.figure(figures, f"heldp_{level}_mv", source) for level in HELD_LEVELS]
    values["held_n_mv"] = [spice.figure(figures, f"heldn_{level}_mv", source) for level in HELD_LEVELS]
    check_steps(values["steps_p_mv"][0], values["steps_n_mv"][0])
    return values


def step_mismatch(step_p, step_n):
    """Difference of the two sides' d0 steps over their mean, P less N."""
    if step_p <= 0 or step_n <= 0:
        raise BlockError(f"model_cdac: d0 steps of {step_p} and {step_n} mV; both must be positive")
    return (step_p - step_n) / ((step_p + step_n) / 2)


def check_steps(step_p, step_n):
    """Refuse arrays whose two top plates differ, since the converter's redundancy and the
    estimator assume equal steps on both sides."""
    mismatch = step_mismatch(step_p, step_n)
    if abs(mismatch) > STEP_MATCH:
        raise BlockError(f"model_cdac: d0 steps of {step_p:.3f} mV (P) and {step_n:.3f} mV (N) differ "
                         f"by {mismatch:+.3%}, more than {STEP_MATCH:.1%}; the top plates are unequal")


def parse_comparator(figures, folder=None):
    source = "model_cmp"
    thresholds = [spice.figure(figures, f"vth_cm{level}_mv", source) for level in THRESHOLD_LEVELS]
    decisions = []
    for cm in ARMED_CM:
        level = round(cm * 1000)
        decisions.append([spice.figure(figures, f"tdec_cm{level}_{name}_ns", source)
                          for name in OVERDRIVE_NAMES])
    return {"threshold_cm_v": [level / 1000 for level in THRESHOLD_LEVELS],
            "threshold_mv": thresholds, "decision_ns": decisions}


def parse_noise(figures, folder=None):
    by_cm = {level: spice.figure(figures, name, "model_noise") for level, name in NOISE_LEVELS.items()}
    return {"noise_by_cm_mv": by_cm, "noise_mv": max(by_cm.values())}


def parse_delay(figures, folder=None):
    table = [spice.figure(figures, f"td_code{code}_ns", "model_dly") for code in range(CODES)]
    if min(table) <= 0 or max(table) > 31:
        raise BlockError(f"a Td outside 0 to 31 ns ({min(table):.3f} to {max(table):.3f} ns)")
    return {"td_ns": table}


def parse_switch(figures, folder):
    if spice.figure(figures, "tables", "model_sw") != 1:
        raise BlockError("model_sw wrote no Ron table")
    ron = spice.read_table(os.path.join(folder, "model_ron.txt"), ["ron_v", "ron_kohm"], rows=49)
    return {"ron_v": ron["ron_v"].tolist(), "ron_kohm": ron["ron_kohm"].tolist()}


def parse_leakage(figures, folder):
    if spice.figure(figures, "tables", "model_leak") != 2:
        raise BlockError("model_leak wrote no tables")
    top = spice.read_table(os.path.join(folder, "model_leak_top.txt"), ["v(a)", "v(b)", "into_top"],
                           rows=SOURCES * PLATES)
    bridge = spice.read_table(os.path.join(folder, "model_leak_x.txt"), ["v(x)", "into_x"], rows=PLATES)
    sources = top["v(a)"][:SOURCES]
    plates = top["v(b)"][::SOURCES]
    regular = (np.allclose(top["v(a)"].reshape(PLATES, SOURCES), sources)
               and np.allclose(top["v(b)"].reshape(PLATES, SOURCES).T, plates)
               and np.allclose(np.diff(sources), sources[1] - sources[0])
               and np.allclose(np.diff(plates), plates[1] - plates[0]) and plates[1] > plates[0]
               and sources[1] > sources[0])
    if not regular:
        raise BlockError(f"model_leak_top.txt is not a regular {SOURCES} by {PLATES} grid")
    return {"leak_source_v": sources.tolist(), "leak_plate_v": plates.tolist(),
            "leak_top_a": top["into_top"].reshape(PLATES, SOURCES).tolist(),
            "leak_x_v": bridge["v(x)"].tolist(), "leak_x_a": bridge["into_x"].tolist()}


BLOCKS = [("cdac", parse_array, False), ("cmp", parse_comparator, True), ("noise", parse_noise, True),
          ("dly", parse_delay, True), ("sw", parse_switch, False), ("leak", parse_leakage, False)]


def simulate(overrides=None, folder=None):
    """Every block simulation at the run's corner; overrides of vdd and temp reach the comparator
    and the delay only. Writes params.json into the run's folder."""
    folder = folder or environment()["SIGNOFF_DIR"]
    return simulate_each({"": overrides or {}}, folder)[""]


def simulate_each(conditions, folder=None):
    """The model's parameters for each named set of overrides of vdd and temp.

    The array and the switch do not see the overrides, so they run once, in folder. The
    comparator, its noise and the delay run for each set, in folder/NAME (folder itself for the
    name ""). Every deck runs at once, each ngspice on one thread, and each set's params.json
    goes into its own folder.
    """
    settings = environment()
    folder = folder or settings["SIGNOFF_DIR"]
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    corner = settings["SIGNOFF_CORNER"]
    if not conditions:
        raise BlockError("no set of overrides to simulate")
    places = {name: os.path.join(folder, name) if name else folder for name in conditions}
    for place in [folder, *places.values()]:
        os.makedirs(place, exist_ok=True)
    headers = {name: header_with(header, places[name], overrides) for name, overrides in conditions.items()}
    for name, overrides in conditions.items():
        log(f"simulating the blocks at {corner}" + (f" with {overrides}" if overrides else "")
            + (f" for {name}" if name else ""))

    # count the array's units, size the bridge and read their mismatch
    units = kit.array_units(netlist, header)
    sigma, source = kit.unit_sigma(header, units["width_m"], units["length_m"])
    bridge_sigma, _ = kit.unit_sigma(header, units["bridge_width_m"], units["bridge_length_m"])
    log(f"bridge of {units['bridge']} capacitors, {units['bridge_cu']:.4f} units; sigma {sigma:.3%} "
        f"a unit and {bridge_sigma:.3%} a bridge capacitor")

    # the untimed blocks once, the timed ones for each set of overrides, all side by side
    jobs = {}
    for block, parse, timed in BLOCKS:
        for name in (conditions if timed else [None]):
            place = places[name] if timed else folder
            jobs[block, name] = (parse, place, headers[name] if timed else header)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        running = {key: pool.submit(run_block, key[0], job_header, netlist, place)
                   for key, (_, place, job_header) in jobs.items()}
        figures = {key: future.result() for key, future in running.items()}
    shared = {}
    for (block, name), (parse, place, _) in jobs.items():
        if name is None:
            shared.update(parse(figures[block, name], place))

    vdd = float(settings["SIGNOFF_VDD"])
    temp = float(settings["SIGNOFF_TEMP"])
    results = {}
    for name, overrides in conditions.items():
        values = dict(shared)
        for (block, owner), (parse, place, _) in jobs.items():
            if owner == name:
                values.update(parse(figures[block, owner], place))
        overrides = dict(overrides or {})
        params = Parameters(
            generated=f"by model/blocks.py from the benches/model_*.sp decks at {corner}",
            corner=corner, process=settings["SIGNOFF_PROCESS"], vdd=vdd, temp=temp,
            overrides=overrides, groups=units["groups"], bridge_count=units["bridge"],
            bridge_cu=units["bridge_cu"], bridge_sigma=bridge_sigma, unit_sigma=sigma, unit_source=source,
            timing_vdd=float(overrides.get("vdd", vdd)), timing_temp=float(overrides.get("temp", temp)),
            **values).check()
        params.save(os.path.join(places[name], "params.json"))
        results[name] = params
    return results
