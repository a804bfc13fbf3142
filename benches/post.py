#!/usr/bin/env python3
"""TAMIS bench figures from ngspice transient data."""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

STATIC = [-0.8, -0.48, -0.16, 0.16, 0.48, 0.8]
OVER = [0.95, -0.95]
SUPPLIES = ["vvdd", "vvref", "vvcm"]
REPLICAS = {"cmp": "vvcmpr", "dly": "vvdlyr", "det": "vvdetr"}


def load(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return measure.read_wrdata(os.path.join(folder, name))


def logic_high():
    high = float(os.environ.get("SIGNOFF_VDDD", "0"))
    if high <= 0:
        raise measure.MeasureError("no SIGNOFF_VDDD in the environment")
    return high


def strobes(data, high):
    time = measure.column(data, "time")
    bits = [measure.column(data, f"v(code{bit})") for bit in range(10)]
    return measure.strobe_codes(time, measure.column(data, "v(done)"), bits, high)


def conversions(data, high):
    """Pair each sampled differential input with the code that follows it."""
    time = measure.column(data, "time")
    holds = [fall for _, fall in sampling(data, high)]
    events = strobes(data, high)
    differential = measure.column(data, "v(srcp)") - measure.column(data, "v(srcn)")
    pairs = []
    for hold in holds:
        later = [code for when, code in events if when > hold]
        if later:
            pairs.append((float(measure.sample(time, differential, hold)), later[0]))
    return pairs


def sampling(data, high):
    """Sampling phases of SMP, 156 ns wide; a glitch at power-up is not one."""
    time = measure.column(data, "time")
    return measure.pulses(time, measure.column(data, "v(smp)"), high / 2, 100e-9, 200e-9)


def supply_draw(data, names=SUPPLIES):
    """Each supply as (volts, amps delivered); ngspice counts a source's current inward."""
    return [(measure.column(data, f"v({name[1:]})"), -measure.column(data, f"i({name})"))
            for name in names]


DITHER_SHORTEST = 20e-9


def dither_pulses(data, high):
    """Pulses of DITHP and DITHN, the controls of the two sides' dither units.

    A dither pulse lasts from its decision to the end of the frame, hundreds of ns, so a rise
    that falls again within 20 ns (a start-up glitch under uic) is not one. A
    pulse still high when the run ends counts.
    """
    time = measure.column(data, "time")
    count = 0
    for name in ("dithp", "dithn"):
        wave = measure.column(data, f"v({name})")
        count += len(measure.pulses(time, wave, high / 2, DITHER_SHORTEST, math.inf))
        rises = measure.crossings(time, wave, high / 2, 1)
        falls = measure.crossings(time, wave, high / 2, -1)
        count += bool(len(rises) and not (falls > rises[-1]).any())
    return count


def static_codes(data, high, expected):
    """The code of each applied input, in order, after checking what was sampled."""
    pairs = conversions(data, high)
    if len(pairs) < len(expected):
        raise measure.MeasureError(f"{len(pairs)} conversions, {len(expected)} expected")
    for (sampled, _), wanted in zip(pairs, expected):
        if abs(sampled - wanted) > 5e-3:
            raise measure.MeasureError(f"sampled {sampled:.4f} V where {wanted} V was applied")
    return [code for _, code in pairs[:len(expected)]]


def tran():
    high = logic_high()
    data = load("tran.txt")
    codes = static_codes(data, high, STATIC + OVER)

    # print each code, then the line error of the six
    for index, code in enumerate(codes[:6]):
        measure.emit(f"code{index}", code)
    measure.emit("inl6_lsb", measure.line_error(STATIC, codes[:6]))
    measure.emit("code_ovp", codes[6])
    measure.emit("code_ovn", codes[7])
    measure.emit("dith_pulses", dither_pulses(data, high))


def codes():
    found = static_codes(load("codes.txt"), logic_high(), STATIC)
    for index, code in enumerate(found):
        measure.emit(f"code{index}", code)
    measure.emit("inl6_lsb", measure.line_error(STATIC, found))


def wake():
    high = logic_high()
    data = load("wake.txt")
    time = measure.column(data, "time")
    requests = measure.crossings(time, measure.column(data, "v(pd_req)"), high / 2, 1)
    releases = measure.crossings(time, measure.column(data, "v(pd_req)"), high / 2, -1)
    if len(requests) != 1 or len(releases) != 1:
        raise measure.MeasureError("the bench must request power-down once and release it once")
    events = strobes(data, high)
    before = [code for when, code in events if when < requests[0]]
    if not before:
        raise measure.MeasureError("no code before power-down")
    measure.emit("code_before", before[-1])
    measure.emit("twake_ns", 1e9 * measure.wake_time(releases[0], events, before[-1]))
    measure.emit("first_valid", measure.wake_conversion(releases[0], events, before[-1]))


def power():
    high = logic_high()
    data = load("power.txt")
    time = measure.column(data, "time")
    starts = [rise for rise, _ in sampling(data, high)]
    if len(starts) < 4:
        raise measure.MeasureError(f"{len(starts)} conversions started, 4 needed")

    # average over whole conversions after the first, in all and for each supply
    start, stop = starts[1], starts[-1]
    supplies = supply_draw(data)
    measure.emit("pa_uw", 1e6 * measure.average_power(time, supplies, start, stop))
    for name, supply in zip(SUPPLIES, supplies):
        measure.emit(f"p_{name[1:]}_uw", 1e6 * measure.average_power(time, [supply], start, stop))

    # replicas of the comparator, the delay and the detector, clocked as the converter's
    for block, name in REPLICAS.items():
        replica = supply_draw(data, [name])
        measure.emit(f"p_{block}_uw", 1e6 * measure.average_power(time, replica, start, stop))
    measure.emit("conversions", len(starts) - 2)


def pd():
    high = logic_high()
    data = load("pd.txt")
    time = measure.column(data, "time")
    releases = measure.crossings(time, measure.column(data, "v(rst_n)"), high / 2, 1)
    if len(releases) != 1:
        raise measure.MeasureError("the bench must release reset once")

    # take entry after reset, since the buffers start from mid-rail under uic
    pd_wave = measure.column(data, "v(pd)")
    entries = [when for when in measure.crossings(time, pd_wave, high / 2, 1) if when > releases[0]]
    exits = [when for when in measure.crossings(time, pd_wave, high / 2, -1) if when > releases[0]]
    if len(entries) != 1 or exits:
        raise measure.MeasureError("the converter must enter power-down once after reset and stay there")

    # average from 1 us after entry, once the nodes have settled
    start, stop = entries[0] + 1e-6, time[-1]
    if stop <= start:
        raise measure.MeasureError("the run ends less than 1 us after power-down entry")
    current = sum(amps for _, amps in supply_draw(data))
    measure.emit("ipd_na", 1e9 * measure.window_mean(time, current, start, stop))


def meta():
    high = logic_high()
    data = load("meta.txt")
    time = measure.column(data, "time")
    done = measure.column(data, "v(done)")
    events = strobes(data, high)
    rises = measure.crossings(time, done, high / 2, 1)
    falls = measure.crossings(time, done, high / 2, -1)

    # read the first metastable decision and its forced value at each strobe
    forced = {0: [], 1: []}
    for (when, code) in events:
        end = falls[falls > when][0]
        middle = (when + end) / 2
        position = sum(int(measure.sample(time, measure.column(data, f"v(mpos{bit})"), middle) > high / 2) << bit
                       for bit in range(4))
        value = int(measure.sample(time, measure.column(data, "v(mval)"), middle) > high / 2)
        if position == 0:
            forced[value].append(code)
    if len(rises) < 2:
        raise measure.MeasureError("fewer than two conversions")
    measure.emit("events", len(forced[0]) + len(forced[1]))
    measure.emit("dith_pulses", dither_pulses(data, high))
    measure.emit("forced0", len(forced[0]))
    measure.emit("forced1", len(forced[1]))
    if forced[0] and forced[1]:
        gap = sum(forced[0]) / len(forced[0]) - sum(forced[1]) / len(forced[1])
        measure.emit("code_gap_lsb", abs(gap))

        # spread of the codes of one forced value, which bounds what more events could refine
        measure.emit("code_spread_lsb", max(max(codes) - min(codes) for codes in forced.values()))


BENCHES = {"tran": tran, "codes": codes, "wake": wake, "power": power, "pd": pd, "meta": meta}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        measure.fail(f"usage: post.py {'|'.join(BENCHES)}")
    try:
        BENCHES[sys.argv[1]]()
    except measure.MeasureError as error:
        measure.fail(str(error))


if __name__ == "__main__":
    main()
