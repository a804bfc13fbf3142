"""Array netlist and the kit's capacitor mismatch"""

import math
import os
import re

PORTS = ["top", "x", "b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7", "b8", "b9", "bd", "bm"]
BOTTOM = PORTS[2:-1]
DITHER_MIDDLE = "bm"
CELL = "tamis_cdac"
SCALE = re.compile(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'")
AGAUSS = re.compile(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,"
                    r"\s*\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*([0-9.eE+-]+)\s*\)\s*\)'")
MISMATCH_ON = re.compile(r"\.param\s+mm_ok\s*=\s*1\b")


class KitError(Exception):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    if not os.path.isfile(path):
        raise KitError(f"{path}: no such file")
    joined = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            elif line.strip() and not line.lstrip().startswith("*"):
                joined.append(line.strip())
    return joined


def spice_number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise KitError(f"unreadable number {text}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise KitError(f"unreadable number {text}") from None
    return value * suffixes.get(match.group(2), 1.0)


def array_units(netlist):
    """Unit count of every group of tamis_cdac, the unit's size, and the bridge's count.

    Groups are keyed by bottom port (b0 to b9, bd) with the plate they sit on; the bridge
    joins top and x, and the dither unit bd is two units in series through bm, counted as one
    group on x. Every capacitor must be a cap_cmim of one size with m=1.
    """
    lines = logical_lines(netlist)
    start = [index for index, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", CELL]]
    if len(start) != 1:
        raise KitError(f"{netlist}: {len(start)} definitions of {CELL}")
    header = lines[start[0]].split()[2:]
    if header != PORTS:
        raise KitError(f"{netlist}: {CELL} ports {' '.join(header)}, expected {' '.join(PORTS)}")

    groups = {port: None for port in BOTTOM}
    counts = {port: 0 for port in BOTTOM}
    bridge = 0
    size = None
    series = []
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        fields = line.split()
        if len(fields) < 4 or fields[3] != "cap_cmim":
            raise KitError(f"{netlist}: {CELL} holds more than cap_cmim units: {line}")
        settings = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
        if spice_number(settings.get("m", "1")) != 1:
            raise KitError(f"{netlist}: {fields[0]} has m={settings['m']}; units must be repeated")
        unit = (spice_number(settings.get("w", "0")), spice_number(settings.get("l", "0")))
        if size is None:
            size = unit
        elif unit != size:
            raise KitError(f"{netlist}: {fields[0]} is {unit}, other units are {size}")
        plus, minus = fields[1], fields[2]
        if {plus, minus} == {"top", "x"}:
            bridge += 1
            continue

        # the dither unit is two units in series from x through bm to bd
        if {plus, minus} in ({"x", DITHER_MIDDLE}, {DITHER_MIDDLE, "bd"}):
            if groups["bd"] not in (None, "x"):
                raise KitError(f"{netlist}: bd has units on both top and x")
            groups["bd"] = "x"
            series.append(frozenset((plus, minus)))
            continue
        plate, bottom = (plus, minus) if plus in ("top", "x") else (minus, plus)
        if plate not in ("top", "x") or bottom not in counts:
            raise KitError(f"{netlist}: {fields[0]} joins {plus} and {minus}")
        if groups[bottom] not in (None, plate):
            raise KitError(f"{netlist}: {bottom} has units on both top and x")
        groups[bottom] = plate
        counts[bottom] += 1
    if sorted(series, key=sorted) != sorted([frozenset(("x", DITHER_MIDDLE)), frozenset((DITHER_MIDDLE, "bd"))], key=sorted):
        raise KitError(f"{netlist}: the dither unit is not one unit from x to bm and one from bm to bd")
    counts["bd"] = 1
    empty = [port for port, plate in groups.items() if plate is None]
    if empty or bridge == 0 or size is None or min(size) <= 0:
        raise KitError(f"{netlist}: {CELL} lacks units on {', '.join(empty) or 'its bridge'}")
    return {"groups": {port: [groups[port], counts[port]] for port in BOTTOM},
            "bridge": bridge, "width_m": size[0], "length_m": size[1]}


def cap_library(header):
    """The corner's cornerCAP.lib path and section, from the .lib line in the run's header."""
    lines = logical_lines(header)
    found = [line.split()[1:3] for line in lines
             if line.lower().startswith(".lib") and "cornercap.lib" in line.lower()]
    if len(found) != 1 or len(found[0]) != 2:
        raise KitError(f"{header}: no single cornerCAP.lib line")
    return found[0][0], found[0][1]


def unit_sigma(header, width_m, length_m):
    """Relative sigma of one cap_cmim unit, from the mismatch section of the corner's CAP line."""
    library, section = cap_library(header)
    section = section.lower().removesuffix("_mismatch") + "_mismatch"
    lines = logical_lines(library)
    inside = False
    include = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".lib" and len(words) > 1 and words[1].lower() == section:
            inside = True
        elif inside and words[0].lower() == ".endl":
            break
        elif inside and words[0].lower() == ".include":
            include = words[1].strip("'\"")
    if include is None:
        raise KitError(f"{library}: no section {section} with an .include")
    models = os.path.join(os.path.dirname(library), include)

    body = []
    inside = False
    for line in logical_lines(models):
        if line.lower().startswith(".subckt cap_cmim "):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            break
        elif inside:
            body.append(line)
    text = "\n".join(body)
    spread = AGAUSS.search(text)
    if not spread or not SCALE.search(text) or not MISMATCH_ON.search(text):
        raise KitError(f"{models}: cap_cmim's mismatch is not agauss(1, a, n) scaled by 1/sqrt(area)")
    relative = float(spread.group(1)) / float(spread.group(2))
    area_um2 = width_m * length_m * 1e12
    return relative / math.sqrt(area_um2), f"{section} in {os.path.basename(library)}"
