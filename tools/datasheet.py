#!/usr/bin/env python3
"""TAMIS datasheet from the last sign-off run"""

import argparse
import csv
import json
import math
import os
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet_plots  # noqa: E402
import datasheet_text  # noqa: E402
from datasheet_plots import DatasheetError, figures_of  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt_1v20_27", "ss_1v08_m20", "ff_1v32_85"]

# where each bench's figure comes from
SOURCES = {
    "tran": "transistors, extracted core",
    "wake": "transistors, extracted core",
    "power": "transistors, extracted core",
    "codes": "transistors, extracted core",
    "pd": "transistors, extracted core",
    "meta": "transistors, extracted core",
    "x_range": "transistors, extracted core",
    "cmp_noise": "extracted",
    "cmp_tdec": "extracted",
    "cmp_offset": "extracted",
    "cmp_dr2": "extracted",
    "dly_td": "extracted",
    "sw_ron": "schematic",
    "sw_leak": "schematic",
    "sw_stress": "schematic",
    "drv_settle": "schematic",
    "cdac_weights": "schematic",
    "model": "model",
    "agree": "model against transistors, extracted core",
    "logic": "logic",
    "flow": "logic, placed and routed",
}


def read_rows(folder):
    """Rows of a run's spec/values.csv: row, where, value, unit."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file; run signoff first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header {reader.fieldnames} lacks row, where, value and unit")
        rows = []
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                value = float("nan")
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not a number")
            rows.append({"row": record["row"], "where": record["where"], "value": value,
                         "unit": record["unit"] or ""})
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_verdict(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file; run signoff first")
    with open(path) as handle:
        try:
            report = json.load(handle)
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
    if "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict")
    return report["verdict"]


def read_specs(config):
    """Every [[spec]] of a configuration and its includes, by name."""
    specs = {}
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include")
    if include:
        specs.update(read_specs(os.path.join(ROOT, include)))
    for spec in data.get("spec", []):
        specs[spec["name"]] = spec
    return specs


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"{spec['min']:g} min")
    if "max" in spec:
        parts.append(f"{spec['max']:g} max")
    return ", ".join(parts) or "reported"


def corner_of(where):
    for corner in CORNERS:
        if where.startswith(corner):
            return corner, where[len(corner):].strip(" ,")
    return None, where


def table_cells(rows, specs):
    """One line a row: each corner's value, worst first where a row has several at one corner."""
    lines = []
    for name, spec in specs.items():
        found = [row for row in rows if row["row"] == name]
        cells = {corner: [] for corner in CORNERS}
        for row in found:
            corner, detail = corner_of(row["where"])
            if corner is None:
                raise DatasheetError(f"row {name}: unknown corner in {row['where']!r}")
            text = f"{row['value']:.4g}"
            cells[corner].append(f"{text} ({detail})" if detail else text)
        bench = spec["figure"].split(".")[0]
        lines.append({
            "name": name,
            "about": spec.get("about", ""),
            "limit": limit_text(spec),
            "unit": spec.get("unit", ""),
            "cells": [", ".join(cells[corner]) or "-" for corner in CORNERS],
            "source": SOURCES.get(bench, "unknown"),
            "bench": bench,
            "stretch": bool(spec.get("stretch")),
            "measured": bool(found),
        })
    return lines


def power_breakdown(figures):
    """Analog power at tt by supply, and VDD split into the replicated blocks and the rest."""
    needed = ["pa_uw", "p_vdd_uw", "p_vref_uw", "p_vcm_uw", "p_cmp_uw", "p_dly_uw", "p_det_uw"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise DatasheetError(f"power bench figures missing: {', '.join(missing)}")
    rest = figures["p_vdd_uw"] - figures["p_cmp_uw"] - figures["p_dly_uw"] - figures["p_det_uw"]
    return [
        ("comparator (VDD)", figures["p_cmp_uw"]),
        ("delay with its 1 uA bias (VDD)", figures["p_dly_uw"]),
        ("detector (VDD)", figures["p_det_uw"]),
        ("switches, drivers' gates and the rest of VDD", rest),
        ("array and drivers (VREF)", figures["p_vref_uw"]),
        ("dummies (VCM)", figures["p_vcm_uw"]),
        ("total", figures["pa_uw"]),
    ]


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with local changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "tamis"))
    parser.add_argument("--core", default=os.path.join(ROOT, "build", "signoff", "core"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    args = parser.parse_args(argv)

    # name the tree before the plots and the datasheet change it
    tree = commit()

    try:
        print(f"reading {args.run}")
        rows = read_rows(args.run)
        verdict = read_verdict(args.run)
        core_verdict = read_verdict(args.core)
        specs = read_specs(os.path.join(ROOT, "signoff", "tamis.toml"))
        lines = table_cells(rows, specs)
        power = power_breakdown(figures_of(datasheet_plots.run_log(args.run, "power", "tt_1v20_27")))

        print("drawing the plots")
        plots = datasheet_plots.draw(args.run, os.path.dirname(args.out))

        text = datasheet_text.render(lines, power, plots, verdict, core_verdict, tree)
        with open(args.out, "w") as handle:
            handle.write(text)
        print(f"wrote {args.out}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
