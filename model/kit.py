"""Array netlist and the kit's capacitor mismatch"""

import math
import os
import re

PORTS = ["top", "x", "b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7", "b8", "b9", "bd", "bm"]
BOTTOM = PORTS[2:-1]
DITHER_MIDDLE = "bm"
CELL = "tamis_cdac"
CORE = "cmim_core"
MISMATCH_SCALE = "(1+(cap_carea_mm-1)/sqrt(l*w*1e12))"
SPREAD_TAIL = "(mm_ok!=1?0:"
QUOTES = {"'": "'", '"': '"', "{": "}"}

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


def assignments(text, source):
    """The name=value pairs of a SPICE line's tail; a quoted or braced value may hold spaces."""
    pairs = {}
    text = text.strip()
    position = 0
    while position < len(text):
        equals = text.find("=", position)
        name = text[position:equals].strip() if equals > 0 else ""
        if not name or " " in name:
            raise KitError(f"{source}: {text} is not a list of name=value")
        position = equals + 1
        while text[position:position + 1] == " ":
            position += 1
        closing = QUOTES.get(text[position:position + 1])
        if closing:
            end = text.find(closing, position + 1)
            if end < 0:
                raise KitError(f"{source}: {text} has an unclosed {text[position]}")
            value, position = text[position + 1:end], end + 1
        else:
            end = text.find(" ", position)
            end = len(text) if end < 0 else end
            value, position = text[position:end], end
        if not value:
            raise KitError(f"{source}: {name} has no value in {text}")
        pairs[name.lower()] = value
        while text[position:position + 1] == " ":
            position += 1
    return pairs


def compact(text):
    return "".join(text.split()).lower()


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
            for name, value in assignments(line[len(".param"):], library).items():
                names[name] = expression(value, names, library)
    if include is None:
        raise KitError(f"{library}: no section {section} with an .include")
    models = os.path.join(os.path.dirname(library), include)
    return names, models, f"{section} in {os.path.basename(library)}"


def cmim_model(models):
    """The kit's cap_cmim in one pass: its parameters, its cmim_core instances and that model's card."""
    params = {}
    cores = []
    card = None
    inside = False
    for line in logical_lines(models):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "cap_cmim":
            inside = True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword == ".param":
            params.update(assignments(line[len(".param"):], models))
        elif inside and len(words) > 3 and words[3].lower() == CORE:
            cores.append(assignments(" ".join(words[4:]), models))
        elif keyword == ".model" and len(words) > 3 and words[1].lower() == CORE:
            if card is not None:
                raise KitError(f"{models}: more than one .model {CORE}")
            tail = line.split(None, 3)[3].strip()
            if words[2].lower() != "c" or not (tail.startswith("(") and tail.endswith(")")):
                raise KitError(f"{models}: .model {CORE} is not a C model with its settings in parentheses")
            card = assignments(tail[1:-1], models)
    if not cores:
        raise KitError(f"{models}: no cap_cmim subcircuit placing {CORE}")
    if card is None:
        raise KitError(f"{models}: no .model {CORE} C")
    return {"params": params, "cores": cores, "card": card}


def cmim_farads(header, width_m, length_m):
    """Nominal capacitance of one cap_cmim of width_m by length_m at the header's corner.

    The kit's cap_cmim places cmim_core at l/sf by w/sf, and ngspice's capacitor model gives
    CJ times that area plus CJSW times its perimeter.
    """
    names, models, _ = cmim_section(header, mismatch=False)
    model = cmim_model(models)
    if not all(compact(core.get("l", "")) == "l/sf" and compact(core.get("w", "")) == "w/sf"
               for core in model["cores"]):
        raise KitError(f"{models}: cap_cmim does not place {CORE} at l=l/sf w=w/sf")
    if "sf" not in model["params"]:
        raise KitError(f"{models}: cap_cmim has no sf")
    scale = expression(model["params"]["sf"], names, models)
    if "cj" not in model["card"] or "cjsw" not in model["card"]:
        raise KitError(f"{models}: {CORE} lacks CJ or CJSW")
    area = expression(model["card"]["cj"], names, models)
    edge = expression(model["card"]["cjsw"], names, models)
    width, length = width_m / scale, length_m / scale
    return area * width * length + edge * 2 * (width + length)


def unit_sigma(header, width_m, length_m):
    """Relative sigma of one cap_cmim of this size, from the mismatch section of the corner's CAP line.

    The kit draws cap_carea_mm = agauss(1, a, n) with mismatch on and scales each instance by
    1 + (cap_carea_mm - 1) / sqrt(area in um2), so sigma is a / n / sqrt(area).
    """
    _, models, source = cmim_section(header, mismatch=True)
    model = cmim_model(models)
    params = model["params"]
    spread = compact(params.get("cap_carea_mm", ""))
    arguments = spread.removeprefix("agauss(").removesuffix(")").split(",", 2)
    form = (compact(params.get("mm_ok", "")) == "1" and spread.startswith("agauss(") and len(arguments) == 3
            and arguments[0] == "1" and arguments[2].startswith(SPREAD_TAIL) and arguments[2].endswith(")")
            and all(compact(core.get("scale", "")) == MISMATCH_SCALE for core in model["cores"]))
    if not form:
        raise KitError(f"{models}: cap_cmim's mismatch is not agauss(1, a, n) scaled by 1/sqrt(area)")
    relative = spice_number(arguments[1]) / spice_number(arguments[2][len(SPREAD_TAIL):-1])
    area_um2 = width_m * length_m * 1e12
    return relative / math.sqrt(area_um2), source
