#!/usr/bin/env python3
"""Td steps of the delay against the comparator's regeneration at each armed decision."""

import math
import os
import re
import sys

DECISIONS = ["d0", "d1", "d2", "d3", "d4"]
CODES = 64


class DelayError(Exception):
    pass


def read_figures(text):
    """Every 'name = value' line of a run log, as text; a name printed twice keeps its last value."""
    return dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", text))


def figure(figures, name):
    if name not in figures:
        raise DelayError(f"no {name} in the run log")
    try:
        value = float(figures[name])
    except ValueError as error:
        raise DelayError(f"unreadable {name}: {figures[name]}") from error
    if not math.isfinite(value):
        raise DelayError(f"unreadable {name}: {figures[name]}")
    return value


def delays(figures):
    """Td of every code, in ns, in code order."""
    table = [figure(figures, f"td_code{code}_ns") for code in range(CODES)]
    if min(table) <= 0:
        raise DelayError("a code gave no positive Td")
    return table


def regeneration(figures, decision):
    """Decision time at 1 mV and one e-fold of regeneration, from 1 mV and 0.1 mV."""
    slow = figure(figures, f"tdec01_{decision}_ns")
    fast = figure(figures, f"tdec_{decision}_ns")
    if slow <= fast:
        raise DelayError(f"{decision} decides no later at 0.1 mV than at 1 mV")
    return fast, (slow - fast) / math.log(10)


def bracket(table, target):
    """The step between the two adjacent Td values, over all codes, that enclose target."""
    ordered = sorted(table)
    if not ordered[0] <= target <= ordered[-1]:
        raise DelayError(f"Td {target:.3f} ns lies outside the delay's range "
                         f"{ordered[0]:.3f} to {ordered[-1]:.3f} ns")
    for low, high in zip(ordered, ordered[1:]):
        if low <= target <= high:
            return high - low
    raise DelayError("no bracket found")


def steps(figures):
    """step_efolds of each armed decision, then the largest."""
    table = delays(figures)
    results = {}
    for decision in DECISIONS:
        target, efold = regeneration(figures, decision)
        results[decision] = bracket(table, target) / efold
    return table, results


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else "run.log")
    try:
        with open(path) as log:
            figures = read_figures(log.read())
        table, results = steps(figures)
        print(f"dly_post: {len(table)} codes from {min(table):.3f} to {max(table):.3f} ns", file=sys.stderr)
    except (OSError, DelayError) as error:
        print(f"dly_post: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"td_max_ns = {max(table):.4f}")
    print(f"td_min_ns = {min(table):.4f}")
    for decision, value in results.items():
        print(f"step_efolds_{decision} = {value:.4f}")
    print(f"step_efolds = {max(results.values()):.4f}")


if __name__ == "__main__":
    main()
