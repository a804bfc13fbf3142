"""Gate stress figures from a sw_stress run folder"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "sw_stress_post.py"

CELLS = """* The cells of bench sw_stress
.subckt tamis_sw a b en vcm vdd vss
XM1n a g mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2n mid g b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMp b enb
+ mid vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XCb t bot cap_cmim w=6e-6 l=6e-6 m=1
.ends
"""

DECK = """Sampling switch gate stress
.subckt other p q
xinner p q en vcm vdd 0 tamis_sw
.ends
xswp inp tp smp vcm vdd 0 tamis_sw
xswn inn tn smp vcm vdd 0 tamis_sw
"""

NODES = ["v(inp)", "v(inn)", "v(tp)", "v(tn)", "v(smp)", "v(vcm)", "v(vdd)",
         "v(xswp.g)", "v(xswp.mid)", "v(xswp.enb)", "v(xswn.g)", "v(xswn.mid)", "v(xswn.enb)"]


def quiet():
    """Three samples with every node at 0.5 V and gates at 1.2 V, so every stress is 0.7 V."""
    waves = {name: [0.5, 0.5, 0.5] for name in NODES}
    for name in ("v(xswp.g)", "v(xswn.g)", "v(xswp.enb)", "v(xswn.enb)"):
        waves[name] = [1.2, 1.2, 1.2]
    return waves


def write(folder, waves, cells=CELLS, deck=DECK):
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    names = ["time"] + list(waves)
    rows = [" ".join(names)]
    for index, time in enumerate([0.0, 1e-9, 2e-9]):
        rows.append(" ".join([repr(time)] + [repr(waves[name][index]) for name in waves]))
    (folder / "sw_stress.txt").write_text("\n".join(rows) + "\n")


def run_post(folder):
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    print(done.stderr.strip())
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout


def test_known_answer(tmp_path):
    """A 2.3 V gate over a 0.06 V plate at 1 ns is 2.24 V from gate to b, on the plate-side NMOS."""
    waves = quiet()
    waves["v(xswp.g)"] = [1.2, 2.3, 1.2]
    waves["v(tp)"] = [0.5, 0.06, 0.5]
    write(tmp_path, waves)
    code, figures, text = run_post(tmp_path)
    assert code == 0
    assert figures["vg_max_v"] == pytest.approx(2.24)
    assert figures["vg_max_time_ns"] == pytest.approx(1.0)
    assert "xswp.xm2n, gate to b" in text


def test_worst_in_either_order(tmp_path):
    """The larger stress wins whichever instance and device carries it."""
    for first, second in ((1.5, 1.7), (1.7, 1.5)):
        waves = quiet()
        waves["v(xswp.g)"] = [1.2, 0.5 + first, 1.2]
        waves["v(xswn.enb)"] = [1.2, 0.5 + second, 1.2]
        write(tmp_path, waves)
        code, figures, text = run_post(tmp_path)
        assert code == 0
        assert figures["vg_max_v"] == pytest.approx(max(first, second))
        assert ("xswn.xmp" in text) == (second > first)


def test_negative_stress_counts(tmp_path):
    """A gate below its drain counts by its size, not its sign."""
    waves = quiet()
    waves["v(xswn.g)"] = [1.2, 0.0, 1.2]
    waves["v(inn)"] = [0.5, 1.6, 0.5]
    write(tmp_path, waves)
    code, figures, text = run_post(tmp_path)
    assert code == 0
    assert figures["vg_max_v"] == pytest.approx(1.6)
    assert "xswn.xm1n, gate to a" in text


def test_missing_node_fails(tmp_path):
    waves = quiet()
    del waves["v(xswn.mid)"]
    write(tmp_path, waves)
    code, figures, _ = run_post(tmp_path)
    assert code != 0
    assert "vg_max_v" not in figures


def test_garbled_data_fails(tmp_path):
    write(tmp_path, quiet())
    path = tmp_path / "sw_stress.txt"
    path.write_text(path.read_text().replace("1.2", "1.2x", 1))
    code, figures, _ = run_post(tmp_path)
    assert code != 0
    assert "vg_max_v" not in figures


def test_missing_files_fail(tmp_path):
    write(tmp_path, quiet())
    (tmp_path / "cells.spice").unlink()
    assert run_post(tmp_path)[0] != 0
    write(tmp_path, quiet())
    (tmp_path / "sw_stress.txt").unlink()
    assert run_post(tmp_path)[0] != 0


def test_no_switch_fails(tmp_path):
    """A cell list without the switch, or a deck without an instance of it, fails."""
    write(tmp_path, quiet(), cells=CELLS.replace("tamis_sw", "tamis_rst"))
    assert run_post(tmp_path)[0] != 0
    write(tmp_path, quiet(), deck="Sampling switch gate stress\n")
    assert run_post(tmp_path)[0] != 0


def test_wrong_port_count_fails(tmp_path):
    write(tmp_path, quiet(), deck=DECK.replace("xswn inn tn smp vcm vdd 0", "xswn inn tn smp vdd 0"))
    assert run_post(tmp_path)[0] != 0
