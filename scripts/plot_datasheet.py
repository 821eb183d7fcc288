#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py
# Typical-curve figures of the datasheet
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
CODES = [0, 1, 2, 3]
STYLE = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
COLOUR = {0: "tab:blue", 1: "tab:orange", 2: "tab:green", 3: "tab:red"}
RUN_FOLDER = re.compile(r"^(?P<corner>\w+?)_code_(?P<code>\d)(\.0)?$")
SETTING_FOLDER = re.compile(r"^(?P<corner>\w+?)_code_0(\.0)?_lp_(?P<lp>\d)(\.0)?$")
SETTINGS = {0: "10 kHz", 1: "5 kHz", 2: "2.5 kHz", 3: "1.25 kHz"}
SIZE = (6.0, 3.6)
DPI = 110


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- reading

def read_columns(path, columns):
    """Rows of a wrdata file or a whitespace table, as an array of columns."""
    if not path.is_file():
        raise PlotError(f"missing record {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != columns:
            raise PlotError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return np.array(rows).T


def runs(folder, bench, record):
    """{(corner, code): path} of one curve bench's runs."""
    found = {}
    base = folder / bench
    if not base.is_dir():
        raise PlotError(f"missing run folder {base}")
    for run in sorted(base.iterdir()):
        match = RUN_FOLDER.match(run.name)
        if match:
            found[(match["corner"], int(match["code"]))] = run / record
    missing = [f"{corner} code {code}" for corner in CORNERS for code in CODES
               if (corner, code) not in found]
    if missing:
        raise PlotError(f"{bench}: no run at " + ", ".join(missing))
    return found


def setting_runs(folder):
    """{(corner, lp): path} of the lowpass-setting curve runs at code 0."""
    found = {}
    base = folder / "curves_lp"
    if not base.is_dir():
        raise PlotError(f"missing run folder {base}")
    for run in sorted(base.iterdir()):
        match = SETTING_FOLDER.match(run.name)
        if match:
            found[(match["corner"], int(match["lp"]))] = run / "gain.dat"
    missing = [f"{corner} lp {lp}" for corner in CORNERS for lp in SETTINGS if (corner, lp) not in found]
    if missing:
        raise PlotError("curves_lp: no run at " + ", ".join(missing))
    return found


# ---------------------------------------------------------------- figures

def gain_figure(curves, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for (corner, code), path in sorted(runs(curves, "curves_ac", "gain.dat").items()):
        if corner not in CORNERS:
            continue
        frequency, gain = read_columns(path, 2)
        axes.semilogx(frequency, gain, STYLE[corner], color=COLOUR[code], linewidth=1.2,
                      label=f"code {code}" if corner == "tt" else None)
    axes.set_xlim(1, 1e6)
    axes.set_ylim(-30, 25)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("(outp − outn)/(inp − inn) (dB)")
    axes.set_title("Gain, extracted core: tt solid, ss_cold dashed, ff_hot dotted", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def setting_figure(settings, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for (corner, lp), path in sorted(setting_runs(settings).items()):
        if corner not in CORNERS:
            continue
        frequency, gain = read_columns(path, 2)
        axes.semilogx(frequency, gain, STYLE[corner], color=COLOUR[lp], linewidth=1.2,
                      label=SETTINGS[lp] if corner == "tt" else None)
    axes.set_xlim(1, 1e6)
    axes.set_ylim(-40, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("(outp − outn)/(inp − inn) (dB)")
    axes.set_title("Gain at each lowpass setting, code 0, trim at reset, extracted core:\n"
                   "tt solid, ss_cold dashed, ff_hot dotted", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def noise_figure(curves, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for (corner, code), path in sorted(runs(curves, "curves_noise", "density.dat").items()):
        if corner != "tt":
            continue
        frequency, density = read_columns(path, 2)
        band = (frequency >= 10) & (frequency <= 20e3)
        axes.loglog(frequency[band], density[band], "-", color=COLOUR[code], linewidth=1.2,
                    label=f"code {code}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/√Hz)")
    axes.set_title("Input-referred noise density at tt, extracted core", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's typical curves.")
    parser.add_argument("--curves", type=Path, required=True, help="spec folder of make curves")
    parser.add_argument("--settings", type=Path, required=True, help="spec folder of the lowpass-setting curves")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)

    try:
        gain_figure(args.curves, args.out / "gain_frequency.png")
        noise_figure(args.curves, args.out / "noise_density.png")
        setting_figure(args.settings, args.out / "gain_settings.png")
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
