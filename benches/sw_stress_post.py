#!/usr/bin/env python3
"""Gate stress of the sampling switch"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

CELL = "tamis_sw"
GROUNDS = {"0", "gnd"}


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def switch_cell(text):
    """Ports of the switch's subcircuit and its MOS devices as (name, drain, gate, source)."""
    ports, devices, inside = None, [], False
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == CELL:
            ports, inside = fields[2:], True
        elif inside and fields[0].startswith(".ends"):
            break
        elif inside and fields[0].startswith("x") and len(fields) > 5 and re.search(r"_[np]mos", fields[5]):
            devices.append((fields[0], fields[1], fields[2], fields[3]))
    if ports is None:
        raise measure.MeasureError(f"no subcircuit {CELL} in the cells")
    if not devices:
        raise measure.MeasureError(f"no MOS device in {CELL}")
    return ports, devices


def switch_instances(text, ports):
    """Top-level instances of the switch, each with its port-to-node map."""
    found, depth = {}, 0
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            depth += 1
        elif fields[0].startswith(".ends"):
            depth -= 1
        elif depth == 0 and fields[0].startswith("x") and fields[-1] == CELL:
            nodes = fields[1:-1]
            if len(nodes) != len(ports):
                raise measure.MeasureError(f"{fields[0]} has {len(nodes)} nodes, {CELL} has {len(ports)} ports")
            found[fields[0]] = dict(zip(ports, nodes))
    if not found:
        raise measure.MeasureError(f"no instance of {CELL} in the deck")
    return found


def node_voltage(data, instance, ports, node):
    outer = ports.get(node)
    if outer is None:
        return measure.column(data, f"v({instance}.{node})")
    if outer in GROUNDS:
        return np.zeros_like(measure.column(data, "time"))
    return measure.column(data, f"v({outer})")


def worst_stress(data, instances, devices):
    """Largest gate-to-source or gate-to-drain voltage: (volts, instance, device, terminal, time)."""
    time = measure.column(data, "time")
    worst = None
    for instance, ports in instances.items():
        for name, drain, gate, source in devices:
            vg = node_voltage(data, instance, ports, gate)
            for terminal in (drain, source):
                stress = np.abs(vg - node_voltage(data, instance, ports, terminal))
                index = int(np.argmax(stress))
                if worst is None or stress[index] > worst[0]:
                    worst = (float(stress[index]), instance, name, terminal, float(time[index]))
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    cells, deck = os.path.join(folder, "cells.spice"), os.path.join(folder, "run.sp")
    for path in (cells, deck):
        if not os.path.isfile(path):
            raise measure.MeasureError(f"{path}: no such file")
    with open(cells) as handle:
        ports, devices = switch_cell(handle.read())
    with open(deck) as handle:
        instances = switch_instances(handle.read(), ports)
    data = measure.read_wrdata(os.path.join(folder, "sw_stress.txt"))
    volts, instance, device, terminal, when = worst_stress(data, instances, devices)
    measure.emit("vg_max_v", volts)
    measure.emit("vg_max_time_ns", when * 1e9)
    print(f"worst device: {instance}.{device}, gate to {terminal}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        measure.fail(str(error))
