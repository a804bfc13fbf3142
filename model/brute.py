"""Brute-force background calibration of one die"""

import argparse
import sys
import time

import numpy as np

from . import calibration, estimator, lfsr, metrics, parameters, timing
from .cdac import Die
from .converter import Model, Sine, State, codes, run, sample, source_of

SEED = calibration.DIE_SEED
BLOCK = 50000
LIMIT = 200_000_000
RECORD = 4096
TONE = 2039


def progress(message):
    print(f"brute: {message}", file=sys.stderr, flush=True)


def background(model, die, windows, rng, table, target=estimator.WALK):
    """Conversions one by one with a random input, through the estimator twin, until it disarms.

    Each conversion's input is uniform over the full scale and held while it converts. The
    analog side runs a block of conversions ahead with the decision the estimator has armed;
    once the estimator moves on, the rest of the block is dropped and the next block starts
    from the following conversion with the LFSR where that conversion finds it.
    """
    twin = estimator.Estimator(model.code_weights, cal_en=True, target=target)
    edge = float(np.sum(model.internal_weights())) / 2 * model.lsb_v
    done = 0
    finished = {}
    started = time.monotonic()
    while twin.arm() is not None and done < LIMIT:
        armed = twin.arm()
        levels = rng.uniform(-edge, edge, BLOCK)
        top_p, top_n = sample(model, levels, 1, rng)
        numbers = done + np.arange(BLOCK)
        forced, dither = table.bits(numbers * lfsr.CYCLES + lfsr.FIRST_DECISION + armed)
        half = windows[armed] * model.lsb_v / 2
        made, meta = run(model, die, State(top_p, top_n), source_of(levels), rng, armed=armed,
                         half_window_v=half, forced=forced[None, :], dither=dither[None, :])
        for index in range(BLOCK):
            flagged = bool(meta[0, index])
            twin.conversion(made[0, index].astype(int).tolist(), armed if flagged else None,
                            int(forced[index]) if flagged else None)
            if twin.armed != armed:
                break
        done += index + 1
        if twin.retrim:
            finished[armed] = done
            progress(f"d{armed} asked for a retrim after {done} conversions and {twin.drops} drops, "
                     f"{time.monotonic() - started:.0f} s")
        elif twin.armed != armed or twin.cal_done:
            finished[armed] = done
            progress(f"d{armed} estimated after {done} conversions, {time.monotonic() - started:.0f} s")
    return twin, done, finished


def sndr_with(model, die, sets, rng):
    """SNDR of one near-Nyquist record, the same decisions coded with each set of weights."""
    amplitude = 10 ** (-0.5 / 20) * float(np.sum(model.internal_weights())) / 2 * model.lsb_v
    sine = Sine(amplitude, TONE, RECORD, phase=0.3)
    top_p, top_n = sample(model, sine, 1, rng)
    made, _ = run(model, die, State(top_p, top_n), source_of(sine), rng)
    return {name: float(metrics.sndr_db(codes(made, np.asarray(weights)), TONE)[0])
            for name, weights in sets.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="params.json written by the model bench at one corner")
    parser.add_argument("--die", type=int, default=0, help="draw number, as the bench numbers them")
    args = parser.parse_args(argv)

    try:
        params = parameters.load(args.params)
    except (OSError, ValueError, parameters.ParameterError) as error:
        print(f"brute: {error}", file=sys.stderr)
        return 1
    model = Model(params)
    die = Die.drawn(model.arrays, [[SEED, args.die]])
    table = calibration.LfsrTable()
    windows = calibration.windows(params, timing.trim(params))
    progress(f"{params.corner}, draw {args.die}, windows " + " ".join(f"{w:.3f}" for w in windows) + " LSB")

    # sampled calibration of the same die
    sampled = calibration.calibrate(model, die, windows, np.random.default_rng([SEED, 3]), table)

    # brute force, conversion by conversion
    started = time.monotonic()
    twin, conversions, finished = background(model, die, windows, np.random.default_rng([SEED, 4]), table)
    elapsed = time.monotonic() - started

    print(f"corner = {params.corner}")
    print(f"draw = {args.die}")
    print(f"conversions = {conversions}")
    print(f"cpu_s = {elapsed:.0f}")
    print(f"cal_done = {int(twin.cal_done)}")
    print(f"retrim = {int(twin.retrim)}")
    if twin.retrim:
        print(f"retrim at d{min(finished)} after {twin.drops} drops; its estimate stays nominal")
    sampled_retrim = bool(sampled["retrim"][0])
    print(f"sampled_retrim = {int(sampled_retrim)}")
    print(f"{'':4} {'brute':>10} {'sampled':>10} {'difference':>11}   output LSB")
    for decision in range(calibration.ESTIMATED):
        brute = twin.estimates[decision] / 64
        other = sampled["estimates"][0, decision] / 64
        print(f"E{decision}   {brute:10.4f} {other:10.4f} {brute - other:+11.4f}")
    brute_s = conversions / 1e6
    sampled_s = sum(float(value[0]) for value in sampled["seconds"].values())
    print(f"calibration time at 1 MS/s: brute force {brute_s:.1f} s, sampled {sampled_s:.1f} s")
    sets = {"nominal": model.code_weights, "brute": twin.weights + model.code_weights[5:].tolist(),
            "sampled": sampled["code_weights"][0]}
    for name, value in sndr_with(model, die, sets, np.random.default_rng([SEED, 5])).items():
        print(f"sndr_{name}_db = {value:.3f}")
    return 0 if twin.cal_done else 1


if __name__ == "__main__":
    sys.exit(main())
