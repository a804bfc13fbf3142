"""Tests of the bench figures read from transient data."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
POST = os.path.join(ROOT, "benches", "post.py")
HIGH = 1.2
STATIC = [-0.8, -0.48, -0.16, 0.16, 0.48, 0.8, 0.95, -0.95]


def run_post(folder, bench):
    print(f"running post.py {bench}")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDDD=str(HIGH))
    done = subprocess.run([sys.executable, POST, bench], capture_output=True, text=True, env=environment)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def dither_waves(time, dithered_p, dithered_n, glitch=True):
    """DITHP and DITHN high from d0 of each listed conversion to the end of its frame, each with
    a 3 ns start-up glitch as the kit buffers give under uic."""
    columns = {}
    for name, dithered in (("v(dithp)", dithered_p), ("v(dithn)", dithered_n)):
        wave = np.zeros_like(time)
        if glitch:
            wave[(time > 1e-9) & (time < 4e-9)] = HIGH
        for index in dithered:
            start = 125e-9 + index * 1e-6 + 3.5 * 62.5e-9
            wave[(time >= start) & (time < start + 700e-9)] = HIGH
        columns[name] = wave
    return columns


def converter_waves(inputs, codes, glitch=True, dithered=(), dithered_n=()):
    """One conversion a microsecond: SMP 156 ns from 125 ns, DONE in cycle 14, inputs stepped mid-frame."""
    time = np.arange(0, len(inputs) * 1e-6 + 0.3e-6, 1e-9)
    smp = np.zeros_like(time)
    done = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(10)]
    srcp = np.full_like(time, 0.5)
    srcn = np.full_like(time, 0.5)
    if glitch:
        smp[(time > 2e-9) & (time < 4e-9)] = HIGH
    for index, (value, code) in enumerate(zip(inputs, codes)):
        start = 125e-9 + index * 1e-6
        smp[(time >= start) & (time < start + 156e-9)] = HIGH
        strobe = start + 14 * 62.5e-9
        done[(time >= strobe) & (time < strobe + 62.5e-9)] = HIGH
        window = (time >= strobe - 5e-9) & (time < strobe + 300e-9)
        for weight in range(10):
            bits[weight][window] = HIGH * ((code >> weight) & 1)
        frame = (time >= start - 0.5e-6) & (time < start + 0.5e-6)
        srcp[frame] = 0.5 + value / 2
        srcn[frame] = 0.5 - value / 2
    columns = {"time": time, "v(srcp)": srcp, "v(srcn)": srcn, "v(smp)": smp, "v(done)": done}
    columns.update(dither_waves(time, dithered, dithered_n))
    columns.update({f"v(code{weight})": bits[weight] for weight in range(10)})
    return columns


def test_tran_known_codes(tmp_path):
    codes = [round(511 + 560 * value) for value in STATIC[:6]] + [998, 0]
    codes[2] += 2
    write(tmp_path / "tran.txt", converter_waves(STATIC, codes))
    status, figures = run_post(tmp_path, "tran")
    assert status == 0
    assert [figures[f"code{index}"] for index in range(6)] == codes[:6]
    assert figures["code_ovp"] == 998 and figures["code_ovn"] == 0
    assert 1.0 < figures["inl6_lsb"] < 2.0
    assert figures["dith_pulses"] == 0


def test_tran_counts_dither_pulses(tmp_path):
    codes = [round(511 + 560 * value) for value in STATIC[:6]] + [998, 0]
    write(tmp_path / "tran.txt", converter_waves(STATIC, codes, dithered=(1, 4), dithered_n=(2,)))
    status, figures = run_post(tmp_path, "tran")
    assert status == 0
    assert figures["dith_pulses"] == 3


def test_tran_counts_dither_pulses_of_n_alone(tmp_path):
    codes = [round(511 + 560 * value) for value in STATIC[:6]] + [998, 0]
    write(tmp_path / "tran.txt", converter_waves(STATIC, codes, dithered_n=(0, 3, 5)))
    status, figures = run_post(tmp_path, "tran")
    assert status == 0
    assert figures["dith_pulses"] == 3


def test_tran_counts_a_dither_pulse_still_high_at_the_end(tmp_path):
    codes = [round(511 + 560 * value) for value in STATIC[:6]] + [998, 0]
    columns = converter_waves(STATIC, codes, dithered=(1,))
    columns["v(dithn)"][columns["time"] > columns["time"][-1] - 100e-9] = HIGH
    write(tmp_path / "tran.txt", columns)
    status, figures = run_post(tmp_path, "tran")
    assert status == 0
    assert figures["dith_pulses"] == 2


def test_tran_refuses_missing_dither_column(tmp_path):
    codes = [round(511 + 560 * value) for value in STATIC[:6]] + [998, 0]
    columns = converter_waves(STATIC, codes)
    del columns["v(dithn)"]
    write(tmp_path / "tran.txt", columns)
    status, _ = run_post(tmp_path, "tran")
    assert status != 0


def test_tran_refuses_misaligned_inputs(tmp_path):
    inputs = list(STATIC)
    inputs[1], inputs[2] = inputs[2], inputs[1]
    write(tmp_path / "tran.txt", converter_waves(inputs, [100] * 8))
    status, _ = run_post(tmp_path, "tran")
    assert status != 0


def test_tran_refuses_missing_data(tmp_path):
    status, _ = run_post(tmp_path, "tran")
    assert status != 0


def test_codes_known_codes(tmp_path):
    codes = [round(511 + 560 * value) for value in STATIC[:6]]
    codes[4] -= 3
    write(tmp_path / "codes.txt", converter_waves(STATIC[:6], codes))
    status, figures = run_post(tmp_path, "codes")
    assert status == 0
    assert [figures[f"code{index}"] for index in range(6)] == codes
    assert 1.5 < figures["inl6_lsb"] < 3.0
    assert "code_ovp" not in figures


def test_codes_refuses_five_conversions(tmp_path):
    codes = [round(511 + 560 * value) for value in STATIC[:5]]
    write(tmp_path / "codes.txt", converter_waves(STATIC[:5], codes))
    status, _ = run_post(tmp_path, "codes")
    assert status != 0


def test_codes_refuses_missing_data(tmp_path):
    status, _ = run_post(tmp_path, "codes")
    assert status != 0


def test_power_counts_whole_conversions(tmp_path):
    columns = converter_waves([0.2] * 5, [600] * 5)
    time = columns["time"]
    columns["v(vdd)"] = np.full_like(time, 1.2)
    columns["v(vref)"] = np.full_like(time, 1.0)
    columns["v(vcm)"] = np.full_like(time, 0.5)
    # sources report current flowing into their positive node, so a drawn current is negative
    columns["i(vvdd)"] = np.full_like(time, -5e-6)
    columns["i(vvref)"] = np.full_like(time, -2e-6)
    columns["i(vvcm)"] = np.full_like(time, -1e-9)
    for node, amps in (("vcmpr", -3e-6), ("vdlyr", -1e-6), ("vdetr", -2e-7)):
        columns[f"v({node})"] = np.full_like(time, 1.2)
        columns[f"i(v{node})"] = np.full_like(time, amps)
    write(tmp_path / "power.txt", columns)
    status, figures = run_post(tmp_path, "power")
    assert status == 0
    assert figures["pa_uw"] == pytest.approx(1.2 * 5 + 1.0 * 2 + 0.5e-3, rel=1e-3)
    assert figures["p_vdd_uw"] == pytest.approx(6.0, rel=1e-3)
    assert figures["p_vref_uw"] == pytest.approx(2.0, rel=1e-3)
    assert figures["p_vcm_uw"] == pytest.approx(0.5e-3, rel=1e-3)
    assert figures["p_cmp_uw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["p_dly_uw"] == pytest.approx(1.2, rel=1e-3)
    assert figures["p_det_uw"] == pytest.approx(0.24, rel=1e-3)
    assert figures["conversions"] == 3


def pd_waves(glitch, entries=1):
    """Reset released at 121 ns, power-down entered at 187 ns, 150 nA drawn once settled."""
    time = np.arange(0, 2.5e-6, 1e-9)
    rst_n = np.where(time > 121e-9, HIGH, 0.0)
    pd = np.where(time > 187e-9, HIGH, 0.0)
    if glitch:
        pd[time < 5e-9] = HIGH
    if entries == 2:
        pd[(time > 1.5e-6) & (time < 1.6e-6)] = 0.0
    current = np.where(time > 1.1e-6, -100e-9, -50e-6)
    columns = {"time": time, "v(rst_n)": rst_n, "v(pd)": pd, "v(vdd)": np.full_like(time, 1.32),
               "v(vref)": np.full_like(time, 1.0), "v(vcm)": np.full_like(time, 0.5),
               "i(vvdd)": current, "i(vvref)": np.full_like(time, -40e-9), "i(vvcm)": np.full_like(time, -10e-9)}
    return columns


def test_pd_takes_entry_after_reset(tmp_path):
    write(tmp_path / "pd.txt", pd_waves(glitch=True))
    status, figures = run_post(tmp_path, "pd")
    assert status == 0
    assert figures["ipd_na"] == pytest.approx(150, rel=1e-3)


def test_pd_refuses_a_second_entry(tmp_path):
    write(tmp_path / "pd.txt", pd_waves(glitch=False, entries=2))
    status, _ = run_post(tmp_path, "pd")
    assert status != 0


def test_pd_refuses_missing_reset(tmp_path):
    columns = pd_waves(glitch=False)
    del columns["v(rst_n)"]
    write(tmp_path / "pd.txt", columns)
    status, _ = run_post(tmp_path, "pd")
    assert status != 0


def meta_waves(records, dithered=()):
    """One conversion a microsecond, DONE in cycle 14, with the code and the metastable record."""
    time = np.arange(0, len(records) * 1e-6 + 0.3e-6, 1e-9)
    done = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(10)]
    position = [np.zeros_like(time) for _ in range(4)]
    value = np.zeros_like(time)
    for index, (code, mpos, mval) in enumerate(records):
        strobe = 125e-9 + index * 1e-6 + 14 * 62.5e-9
        done[(time >= strobe) & (time < strobe + 62.5e-9)] = HIGH
        window = (time >= strobe - 5e-9) & (time < strobe + 300e-9)
        for weight in range(10):
            bits[weight][window] = HIGH * ((code >> weight) & 1)
        for bit in range(4):
            position[bit][window] = HIGH * ((mpos >> bit) & 1)
        value[window] = HIGH * mval
    columns = {"time": time, "v(done)": done, "v(mval)": value}
    columns.update(dither_waves(time, dithered, ()))
    columns.update({f"v(mpos{bit})": position[bit] for bit in range(4)})
    columns.update({f"v(code{weight})": bits[weight] for weight in range(10)})
    return columns


def test_meta_known_gap_and_spread(tmp_path):
    # forced 1 gives 498 and 497, forced 0 gives 500 three times; one conversion has no event
    records = [(498, 0, 1), (497, 0, 1), (500, 0, 0), (612, 15, 0), (500, 0, 0), (500, 0, 0)]
    write(tmp_path / "meta.txt", meta_waves(records, dithered=(0, 2, 5)))
    status, figures = run_post(tmp_path, "meta")
    assert status == 0
    assert figures["events"] == 5 and figures["forced0"] == 3 and figures["forced1"] == 2
    assert figures["code_gap_lsb"] == pytest.approx(2.5)
    assert figures["code_spread_lsb"] == 1
    assert figures["dith_pulses"] == 3


def test_meta_spread_takes_the_wider_group(tmp_path):
    records = [(500, 0, 0), (503, 0, 0), (498, 0, 1), (498, 0, 1)]
    write(tmp_path / "meta.txt", meta_waves(records))
    status, figures = run_post(tmp_path, "meta")
    assert status == 0 and figures["code_spread_lsb"] == 3
    records = [(500, 0, 0), (500, 0, 0), (498, 0, 1), (494, 0, 1)]
    write(tmp_path / "meta.txt", meta_waves(records))
    status, figures = run_post(tmp_path, "meta")
    assert status == 0 and figures["code_spread_lsb"] == 4


def test_meta_refuses_missing_record(tmp_path):
    columns = meta_waves([(500, 0, 0), (498, 0, 1)])
    del columns["v(mval)"]
    write(tmp_path / "meta.txt", columns)
    status, _ = run_post(tmp_path, "meta")
    assert status != 0
