#!/usr/bin/env python3
"""TAMIS model bench"""

import concurrent.futures
import json
import multiprocessing
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import blocks, calibration, converter, hold, kit, metrics, spice, timing  # noqa: E402
from model.cdac import ArrayError, Die  # noqa: E402
from model.parameters import ParameterError  # noqa: E402

SEED = calibration.DIE_SEED
CHUNK = 50
RECORD = 4096
TONES = {"low": 11, "nyquist": 2039}
LEVEL_DBFS = -0.5
RAMP_STEPS = 16
SPEC_DB = 55.0


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def draws():
    text = os.environ.get("MODEL_DRAWS", "500")
    if not text.isdigit() or int(text) < 2:
        raise ValueError(f"MODEL_DRAWS={text}: two or more draws are needed")
    return int(text)


def die_seeds(first, count):
    return [[SEED, index] for index in range(first, first + count)]


def full_scale_v(model):
    """Differential peak that the nominal array converts: half its weight sum, in volts."""
    return float(np.sum(model.internal_weights())) / 2 * model.lsb_v


def ramp(model):
    """A differential ramp a little past the full scale, 16 points to the output LSB."""
    output_lsb = model.lsb_v * 64 * model.internal_weights()[0, 0] / model.code_weights[0]
    edge = 1.01 * full_scale_v(model)
    return np.arange(-edge, edge, output_lsb / RAMP_STEPS)


def true_code_weights(model, die):
    """Each die's own weights in the code's units: calibration with nothing left to estimate."""
    nominal = model.internal_weights()[0]
    scale = float(np.sum(model.code_weights)) / float(np.sum(nominal))
    return np.rint(model.internal_weights(die) * scale).astype(np.int64)


def convert_chunk(model, die, sets, rng):
    """SNDR at both tones and the ramp's DNL and INL of a chunk of dies, for each code set.

    The SNDR is also taken with each die's true weights, the ceiling that quantization, kT/C,
    the comparator's noise and the sampling leave.
    """
    amplitude = 10 ** (LEVEL_DBFS / 20) * full_scale_v(model)
    sndr = {}
    spectrum = None
    ceiling = dict(sets, true=true_code_weights(model, die))
    for tone, cycles in TONES.items():
        sine = converter.Sine(amplitude, cycles, RECORD, phase=0.3)
        top_p, top_n = converter.sample(model, sine, die.count, rng)
        made, _ = converter.run(model, die, converter.State(top_p, top_n), converter.source_of(sine), rng)
        for name, weights in ceiling.items():
            sndr[name, tone] = metrics.sndr_db(converter.codes(made, weights), cycles)
        if tone == "nyquist":
            spectrum = metrics.spectrum_dbfs(converter.codes(made, sets["cal"])[0])
    for name in ceiling:
        sndr[name, "worse"] = metrics.worse_tone(sndr[name, "low"], sndr[name, "nyquist"])

    levels = ramp(model)
    top_p, top_n = converter.sample(model, levels, die.count)
    made, _ = converter.run(model, die, converter.State(top_p, top_n), converter.source_of(levels))
    linear = {}
    for name, weights in sets.items():
        results = [metrics.linearity(row) for row in converter.codes(made, weights)]
        linear[name] = ([metrics.largest(dnl) for dnl, _ in results],
                        [metrics.largest(inl) for _, inl in results], results)
    return sndr, linear, spectrum


WORK = None


def workers():
    """Processes for the draws: the cores this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def draw_chunk(first):
    """Calibrate and convert the chunk of dies that starts at draw first (in a worker process)."""
    model, windows, count = WORK
    size = min(CHUNK, count - first)
    die = Die.drawn(model.arrays, die_seeds(first, size))
    rng = np.random.default_rng([SEED, 1, first])
    result = calibration.calibrate(model, die, windows, rng, calibration.LfsrTable())
    sets = {"cal": result["code_weights"], "uncal": model.code_weights}
    figures, linear, spectrum = convert_chunk(model, die, sets, rng)
    return int(result["retrim"].sum()), sum(result["seconds"].values()), figures, linear, spectrum


def main():
    started = time.monotonic()
    try:
        count = draws()
        params = blocks.simulate()
        model = converter.Model(params)
    except (ValueError, blocks.BlockError, spice.SimulationError, kit.KitError, ParameterError,
            ArrayError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    progress(f"block simulations took {time.monotonic() - started:.0f} s")
    try:
        report(model, count, started)
    except hold.HoldError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


def report(model, count, started):
    params = model.params

    # each side's dither step on P less N, and the bridge
    dither = params.dither_lsb()
    progress(f"dither units {dither[0]:.3f} LSB (P) and {dither[1]:.3f} LSB (N), "
             f"bridge {params.bridge_cu:.4f} Cu in {params.bridge_count} capacitors")

    # hold leakage in the terms of bench sw_leak, for comparison with it at the same corner
    residues, worst_residue = hold.worst_lsb(model)

    # trim Td at each armed decision
    codes = timing.trim(params)
    windows = calibration.windows(params, codes)
    for decision, (code, window) in enumerate(zip(codes, windows)):
        note = "" if timing.in_range(window) else "  (no code places it between 0.3 and 5 LSB)"
        progress(f"d{decision}: Td code {code}, {params.td_ns[code]:.3f} ns, window {window:.3f} LSB{note}")

    # draw the dies, calibrate each and convert, a chunk of dies a process; each chunk has its own
    # seeds, so the figures do not depend on how many run at once
    sndr = {}
    dnl = {"cal": [], "uncal": []}
    inl = {"cal": [], "uncal": []}
    seconds = []
    retrims = 0
    worst = {"inl": -1.0}
    spectrum = None
    starts = list(range(0, count, CHUNK))
    global WORK
    WORK = (model, windows, count)
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(workers(), len(starts)),
                                                mp_context=context) as pool:
        for first, (retrim, chunk_seconds, figures, linear, chunk_spectrum) in zip(
                starts, pool.map(draw_chunk, starts)):
            size = min(CHUNK, count - first)
            retrims += retrim
            seconds.append(chunk_seconds)
            spectrum = chunk_spectrum if spectrum is None else spectrum
            for key, values in figures.items():
                sndr.setdefault(key, []).append(values)
            for name in ("cal", "uncal"):
                dnl[name].append(linear[name][0])
                inl[name].append(linear[name][1])

            # keep the curves of the draw with the worst INL before calibration, for the datasheet
            index = int(np.argmax(linear["uncal"][1]))
            if linear["uncal"][1][index] > worst["inl"]:
                worst = {"inl": linear["uncal"][1][index], "draw": first + index,
                         **{f"{kind}_{name}": linear[name][2][index][column].tolist()
                            for name in ("cal", "uncal") for column, kind in enumerate(("dnl", "inl"))}}
            progress(f"{first + size} of {count} draws, {time.monotonic() - started:.0f} s")

    sndr = {key: np.concatenate(values) for key, values in sndr.items()}
    cal = sndr["cal", "worse"]
    uncal = sndr["uncal", "worse"]
    cal_m3s = metrics.mean_minus_3sigma(cal)
    uncal_m3s = metrics.mean_minus_3sigma(uncal)
    calibration_s = np.concatenate(seconds)

    print("note: the SNDR figures are estimates of the Python model, from the block simulations "
          f"at {params.corner}; the worse of a tone at {TONES['low'] * 1e6 / RECORD / 1e3:.1f} kHz "
          f"and one at {TONES['nyquist'] * 1e6 / RECORD / 1e3:.1f} kHz, {LEVEL_DBFS} dBFS, {count} draws")
    print(f"sndr_cal_m3s_db = {cal_m3s:.3f}")
    print(f"sndr_uncal_m3s_db = {uncal_m3s:.3f}")
    print(f"cal_gain_db = {cal_m3s - uncal_m3s:.3f}")
    print(f"sndr_true_m3s_db = {metrics.mean_minus_3sigma(sndr['true', 'worse']):.3f}")
    print(f"sndr_cal_mean_db = {cal.mean():.3f}")
    print(f"sndr_uncal_mean_db = {uncal.mean():.3f}")
    for name in ("cal", "uncal"):
        for tone in TONES:
            print(f"sndr_{name}_{tone}_m3s_db = {metrics.mean_minus_3sigma(sndr[name, tone]):.3f}")
    for name in ("uncal", "cal"):
        print(f"dnl_{name}_lsb = {metrics.largest(np.concatenate(dnl[name])):.3f}")
        print(f"inl_{name}_lsb = {metrics.largest(np.concatenate(inl[name])):.3f}")
    for decision, (code, window) in enumerate(zip(codes, windows)):
        print(f"td_code_d{decision} = {code}")
        print(f"window_d{decision}_lsb = {window:.4f}")
    for vdiff, residue in residues.items():
        print(f"leak_residue_lsb_{round(vdiff * 1000)} = {residue:.4f}")
    print(f"leak_residue_lsb = {worst_residue:.4f}")
    print(f"retrim_draws = {retrims}")
    print(f"cal_time_mean_s = {calibration_s.mean():.2f}")
    print(f"comparator_noise_mv = {params.noise_mv:.4f}")
    if retrims:
        print(f"note: {retrims} of {count} draws asked for a retrim during calibration and keep the "
              "nominal weights")
    if uncal_m3s >= SPEC_DB:
        print(f"note: the uncalibrated converter does not miss {SPEC_DB:.0f} dB, while the specification "
              "asks for a unit chosen so that it misses")
    plots = {"generated": "by benches/model.py", "corner": params.corner, "draw": worst["draw"],
             **{key: value for key, value in worst.items() if "_" in key},
             "sndr_cal_db": cal.tolist(), "sndr_uncal_db": uncal.tolist(),
             "spectrum_db": spectrum.tolist(),
             "spectrum_label": f"calibrated draw 0, {LEVEL_DBFS} dBFS near Nyquist"}
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "model_plots.json"), "w") as handle:
        json.dump(plots, handle)
    progress(f"done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    sys.exit(main())
