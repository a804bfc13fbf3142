"""TAMIS datasheet plots"""

import glob
import json
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


DECISION_CM = {"td_d0_ns": 0.50, "td_d1_ns": 0.28, "td_d2_ns": 0.17, "td_d3_ns": 0.12, "td_d4_ns": 0.092}
LAST_BIT_CM = 0.056
SIZE = (6.0, 3.2)
DPI = 90


class DatasheetError(Exception):
    pass


def figures_of(log):
    """The `name = number` lines of one bench run's log."""
    if not os.path.isfile(log):
        raise DatasheetError(f"{log}: no such file")
    figures = {}
    with open(log) as handle:
        for line in handle:
            parts = line.split("=")
            if len(parts) != 2:
                continue
            name, text = parts[0].strip(), parts[1].strip()
            if not name.isidentifier():
                continue
            try:
                figures[name] = float(text)
            except ValueError:
                continue
    return figures


def run_log(run, bench, corner):
    """A bench run's post.log where it has one, else its run.log."""
    folder = os.path.join(run, "spec", bench, corner)
    for name in ("post.log", "run.log"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            return path
    raise DatasheetError(f"{folder}: no run log")


def model_curves(run, corner):
    path = os.path.join(run, "spec", "model", corner, "model_plots.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        try:
            data = json.load(handle)
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
    needed = ["dnl_uncal", "inl_uncal", "dnl_cal", "inl_cal", "sndr_uncal_db", "sndr_cal_db",
              "spectrum_db", "spectrum_label"]
    missing = [key for key in needed if key not in data]
    if missing:
        raise DatasheetError(f"{path}: missing {', '.join(missing)}")
    return data


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return name


def linearity(data, folder):
    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    for axis, kind in zip(axes, ("dnl", "inl")):
        for name, label in (("uncal", "before calibration"), ("cal", "after calibration")):
            values = data[f"{kind}_{name}"]
            axis.plot(np.arange(len(values)), values, lw=0.6, label=label)
        axis.set_ylabel(f"{kind.upper()}, LSB")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7, loc="upper right")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"DNL and INL of the worst draw, model, {data.get('corner', '')}", fontsize=9)
    return save(figure, folder, "datasheet_linearity.png")


def histogram(data, folder):
    figure, axis = plt.subplots(figsize=SIZE)
    low = min(min(data["sndr_uncal_db"]), min(data["sndr_cal_db"]))
    high = max(max(data["sndr_uncal_db"]), max(data["sndr_cal_db"]))
    bins = np.linspace(np.floor(low), np.ceil(high), 60)
    axis.hist(data["sndr_uncal_db"], bins=bins, alpha=0.6, label="uncalibrated")
    axis.hist(data["sndr_cal_db"], bins=bins, alpha=0.6, label="calibrated")
    axis.axvline(55, color="k", lw=0.8, ls="--")
    axis.set_xlabel("SNDR, dB")
    axis.set_ylabel("draws")
    axis.legend(fontsize=7)
    axis.set_title(f"SNDR over {len(data['sndr_cal_db'])} mismatch draws, model, "
                   f"{data.get('corner', '')}", fontsize=9)
    return save(figure, folder, "datasheet_sndr.png")


def spectrum(data, folder):
    figure, axis = plt.subplots(figsize=SIZE)
    power = np.asarray(data["spectrum_db"])
    frequency = np.linspace(0, 0.5, len(power))
    axis.plot(frequency, power, lw=0.6)
    axis.set_xlabel("frequency / sample rate")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"{data['spectrum_label']}, model, {data.get('corner', '')}", fontsize=9)
    return save(figure, folder, "datasheet_spectrum.png")


def decision_time(run, folder):
    figure, axis = plt.subplots(figsize=SIZE)
    folders = sorted(glob.glob(os.path.join(run, "spec", "cmp_tdec", "*")))
    if not folders:
        raise DatasheetError(f"{run}: no cmp_tdec runs")
    for path in folders:
        figures = figures_of(os.path.join(path, "run.log"))
        points = [(cm, figures[name]) for name, cm in DECISION_CM.items() if name in figures]
        if "tdec_ns" in figures:
            points.append((LAST_BIT_CM, figures["tdec_ns"]))
        if len(points) < 6:
            raise DatasheetError(f"{path}: fewer than six decision times")
        points.sort()
        axis.plot([cm for cm, _ in points], [td for _, td in points], "o-", ms=3,
                  label=os.path.basename(path))
    axis.set_xlabel("common mode, V")
    axis.set_ylabel("decision time at 1 mV, ns")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Comparator decision time against common mode, extracted (cmp_tdec)", fontsize=9)
    return save(figure, folder, "datasheet_tdec.png")


def draw(run, folder, corner="tt_1v20_27"):
    """Every plot, as (title, file name relative to the datasheet)."""
    data = model_curves(run, corner)
    data["corner"] = corner
    plots = [
        ("DNL and INL before and after calibration", linearity(data, folder)),
        ("SNDR histogram over the mismatch draws", histogram(data, folder)),
        ("Spectrum", spectrum(data, folder)),
        ("Comparator decision time against common mode", decision_time(run, folder)),
    ]
    if not os.path.isfile(os.path.join(folder, "core_layout.png")):
        raise DatasheetError("doc/core_layout.png is missing; run make doc/core_layout.png")
    plots.append(("Layout of the comparator, detector and delay", "core_layout.png"))
    return plots
