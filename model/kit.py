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
PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
MODEL_USE = re.compile(r"^c\w*\s+\S+\s+\S+\s+cmim_core\b", re.IGNORECASE)
GEOMETRY = re.compile(r"\bl\s*=\s*l/sf\b.*\bw\s*=\s*w/sf\b|\bw\s*=\s*w/sf\b.*\bl\s*=\s*l/sf\b", re.IGNORECASE)
MODEL_CARD = re.compile(r"\.model\s+cmim_core\s+c\s*\(", re.IGNORECASE)
SETTING = re.compile(r"(\w+)\s*=\s*([^\s()]+)")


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


def array_units(netlist, header):
    """Unit count of every group of tamis_cdac, the unit's size, and the bridge in units.

    Groups are keyed by bottom port (b0 to b9, bd) with the plate they sit on. The bridge
    joins top and x, and the dither unit bd is two units in series through bm, counted as one
    group on x. Every capacitor is a cap_cmim with m=1, and all but the bridge are of one size.
    The bridge's capacitors may be of their own size, all alike, and the bridge is then
    given in units by the kit's cap_cmim capacitance at the corner that header names.
    """
    lines = logical_lines(netlist)
    start = [index for index, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", CELL]]
    if len(start) != 1:
        raise KitError(f"{netlist}: {len(start)} definitions of {CELL}")
    header_ports = lines[start[0]].split()[2:]
    if header_ports != PORTS:
        raise KitError(f"{netlist}: {CELL} ports {' '.join(header_ports)}, expected {' '.join(PORTS)}")

    groups = {port: None for port in BOTTOM}
    counts = {port: 0 for port in BOTTOM}
    units = []
    bridges = []
    series = []
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        fields = line.split()
        if len(fields) < 4 or fields[3] != "cap_cmim":
            raise KitError(f"{netlist}: {CELL} holds more than cap_cmim units: {line}")
        settings = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
        try:
            repeat = spice_number(settings.get("m", "1"))
            size = (spice_number(settings.get("w", "0")), spice_number(settings.get("l", "0")))
        except KitError as error:
            raise KitError(f"{netlist}: {fields[0]} has an {error}") from None
        if repeat != 1:
            raise KitError(f"{netlist}: {fields[0]} has m={settings['m']}; units must be repeated")
        if min(size) <= 0:
            raise KitError(f"{netlist}: {fields[0]} has no positive w and l")
        plus, minus = fields[1], fields[2]
        if {plus, minus} == {"top", "x"}:
            bridges.append((fields[0], size))
            continue
        units.append((fields[0], size))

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
    expected = [frozenset(("x", DITHER_MIDDLE)), frozenset((DITHER_MIDDLE, "bd"))]
    if sorted(series, key=sorted) != sorted(expected, key=sorted):
        raise KitError(f"{netlist}: the dither unit is not one unit from x to bm and one from bm to bd")
    counts["bd"] = 1
    empty = [port for port, plate in groups.items() if plate is None]
    if empty or not bridges:
        raise KitError(f"{netlist}: {CELL} lacks units on {', '.join(empty) or 'its bridge'}")

    # one unit size, and one size for the bridge
    unit = units[0][1]
    for name, size in units:
        if not alike(size, unit):
            raise KitError(f"{netlist}: {name} is {microns(size)} against the unit's {microns(unit)}; "
                           "only the bridge may differ")
    bridge = bridges[0][1]
    for name, size in bridges:
        if not alike(size, bridge):
            raise KitError(f"{netlist}: bridge capacitor {name} is {microns(size)} against "
                           f"{bridges[0][0]}'s {microns(bridge)}; the bridge's capacitors must be alike")

    ratio = 1.0 if alike(bridge, unit) else cmim_farads(header, *bridge) / cmim_farads(header, *unit)
    return {"groups": {port: [groups[port], counts[port]] for port in BOTTOM},
            "bridge": len(bridges), "bridge_cu": len(bridges) * ratio,
            "width_m": unit[0], "length_m": unit[1],
            "bridge_width_m": bridge[0], "bridge_length_m": bridge[1]}


def alike(size, other):
    return all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(size, other))


def microns(size):
    return f"{size[0] * 1e6:g} x {size[1] * 1e6:g} um"


def cap_library(header):
    """The corner's cornerCAP.lib path and section, from the .lib line in the run's header."""
    lines = logical_lines(header)
    found = [line.split()[1:3] for line in lines
             if line.lower().startswith(".lib") and "cornercap.lib" in line.lower()]
    if len(found) != 1 or len(found[0]) != 2:
        raise KitError(f"{header}: no single cornerCAP.lib line")
    return found[0][0], found[0][1]


def expression(text, names, source):
    """A product of numbers and parameters, the form the kit's capacitor values take."""
    value = 1.0
    for factor in text.strip("'{}\" ").split("*"):
        factor = factor.strip()
        if factor.lower() in names:
            value *= names[factor.lower()]
        else:
            try:
                value *= spice_number(factor)
            except KitError:
                raise KitError(f"{source}: {text} is not a product of numbers and parameters") from None
    return value


def cmim_section(header, mismatch):
    """The corner's CAP section, or its mismatch twin: its parameters, its model file, its name."""
    library, section = cap_library(header)
    section = section.lower().removesuffix("_mismatch") + ("_mismatch" if mismatch else "")
    inside = False
    include = None
    names = {}
    for line in logical_lines(library):
        words = line.split()
        if words[0].lower() == ".lib" and len(words) > 1 and words[1].lower() == section:
            inside = True
        elif inside and words[0].lower() == ".endl":
            break
        elif inside and words[0].lower() == ".include":
            include = words[1].strip("'\"")
        elif inside and words[0].lower() == ".param":
            match = PARAM.match(line)
            if not match:
                raise KitError(f"{library}: unreadable line in {section}: {line}")
            names[match.group(1).lower()] = expression(match.group(2), names, library)
    if include is None:
        raise KitError(f"{library}: no section {section} with an .include")
    models = os.path.join(os.path.dirname(library), include)
    return names, models, f"{section} in {os.path.basename(library)}"


def cmim_body(models):
    """The lines of the cap_cmim subcircuit and the .model cards of a model file."""
    body = []
    cards = []
    inside = False
    for line in logical_lines(models):
        lower = line.lower()
        if lower.startswith(".subckt cap_cmim "):
            inside = True
        elif inside and lower.startswith(".ends"):
            inside = False
        elif inside:
            body.append(line)
        elif lower.startswith(".model "):
            cards.append(line)
    if not body:
        raise KitError(f"{models}: no cap_cmim subcircuit")
    return body, cards


def cmim_farads(header, width_m, length_m):
    """Nominal capacitance of one cap_cmim of width_m by length_m at the header's corner.

    The kit's cap_cmim places cmim_core at l/sf by w/sf, and ngspice's capacitor model gives
    CJ times that area plus CJSW times its perimeter.
    """
    names, models, _ = cmim_section(header, mismatch=False)
    body, cards = cmim_body(models)
    uses = [line for line in body if MODEL_USE.match(line)]
    if not uses or not all(GEOMETRY.search(line) for line in uses):
        raise KitError(f"{models}: cap_cmim does not place cmim_core at l=l/sf w=w/sf")
    scales = [match.group(2) for match in map(PARAM.match, body) if match and match.group(1).lower() == "sf"]
    if len(scales) != 1:
        raise KitError(f"{models}: cap_cmim has no single sf")
    scale = expression(scales[0], names, models)

    card = [line for line in cards if MODEL_CARD.match(line)]
    if len(card) != 1:
        raise KitError(f"{models}: no single .model cmim_core C")
    settings = {key.lower(): value for key, value in SETTING.findall(card[0])}
    if "cj" not in settings or "cjsw" not in settings:
        raise KitError(f"{models}: cmim_core lacks CJ or CJSW")
    area = expression(settings["cj"], names, models)
    edge = expression(settings["cjsw"], names, models)
    width, length = width_m / scale, length_m / scale
    return area * width * length + edge * 2 * (width + length)


def unit_sigma(header, width_m, length_m):
    """Relative sigma of one cap_cmim of this size, from the mismatch section of the corner's CAP line."""
    _, models, source = cmim_section(header, mismatch=True)
    body, _ = cmim_body(models)
    text = "\n".join(body)
    spread = AGAUSS.search(text)
    if not spread or not SCALE.search(text) or not MISMATCH_ON.search(text):
        raise KitError(f"{models}: cap_cmim's mismatch is not agauss(1, a, n) scaled by 1/sqrt(area)")
    relative = float(spread.group(1)) / float(spread.group(2))
    area_um2 = width_m * length_m * 1e12
    return relative / math.sqrt(area_um2), source
