"""Unit sizes and group counts of tamis_cdac"""

import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "xschem", "tamis_cdac.spice")
CASES = os.path.join(ROOT, "tests", "cases")

UNIT_UM = 1.145
BRIDGE_UM = 1.2
MIM_F_AREA_UM2 = 1.30
GROUPS = {
    ("top", "b0"): 16, ("top", "b1"): 8, ("top", "b2"): 4, ("top", "b3"): 2, ("top", "b4"): 1,
    ("top", "x"): 2,
    ("x", "b5"): 8, ("x", "b6"): 4, ("x", "b7"): 2, ("x", "b8"): 1, ("x", "b9"): 1, ("x", "bm"): 1, ("bm", "bd"): 1,
}
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12}
LENGTH = re.compile(r"^([0-9.]+(?:e-?[0-9]+)?)(u|n|p)?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def metres(text):
    match = LENGTH.match(text)
    if not match:
        raise NetlistError(f"unreadable length {text!r}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def read_units(path):
    """Return the (c0, c1, w_um, l_um) of every cap_cmim in the subcircuit."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path} missing, run make build/xschem/tamis_cdac.spice")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("*")]
    if not lines or not lines[0].startswith(".subckt tamis_cdac "):
        raise NetlistError("no .subckt tamis_cdac line")
    if lines[0].split()[2:] != ["top", "x"] + [f"b{i}" for i in range(10)] + ["bd", "bm"]:
        raise NetlistError(f"port order {lines[0].split()[2:]}")
    if lines[-1].split()[0] != ".ends":
        raise NetlistError("netlist ends without .ends")

    units = []
    for line in lines[1:-1]:
        fields = line.split()
        if "cap_cmim" not in fields:
            raise NetlistError(f"not a cap_cmim: {line}")
        if len(fields) != 7 or fields[3] != "cap_cmim" or not fields[0].upper().startswith("X"):
            raise NetlistError(f"garbled line: {line}")
        params = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
        if set(params) != {"w", "l", "m"}:
            raise NetlistError(f"parameters {sorted(params)} in: {line}")
        if params["m"] != "1":
            raise NetlistError(f"m={params['m']}, repeat the instance instead: {line}")
        units.append((fields[1], fields[2], metres(params["w"]) * 1e6, metres(params["l"]) * 1e6))
    return units


def check(path):
    units = read_units(path)
    for c0, c1, width, length in units:
        side = BRIDGE_UM if (c0, c1) == ("top", "x") else UNIT_UM
        if abs(width - side) > 1e-6 or abs(length - side) > 1e-6:
            raise NetlistError(f"unit {c0}-{c1} is {width} x {length} um, expected {side} um square")
        if width * length < MIM_F_AREA_UM2:
            raise NetlistError(f"unit {c0}-{c1} area {width * length:.4f} um2 breaks MIM.f")
    if len(units) != 51:
        raise NetlistError(f"{len(units)} units, expected 51")

    counts = {}
    for c0, c1, _, _ in units:
        counts[(c0, c1)] = counts.get((c0, c1), 0) + 1
    if counts != GROUPS:
        raise NetlistError(f"groups {counts}")
    return units


def test_array_netlist():
    print(f"checking {NETLIST}")
    units = check(NETLIST)
    assert len(units) == 51


@pytest.mark.parametrize("case", [
    "cdac_small_unit.spice",
    "cdac_missing_unit.spice",
    "cdac_dummy_on_top.spice",
    "cdac_garbled.spice",
    "cdac_absent.spice",
])
def test_bad_netlist_fails(case):
    print(f"checking that {case} is refused")
    with pytest.raises(NetlistError):
        check(os.path.join(CASES, case))
