# ============================================================================
# plot_model.py
# PNG plots of the model's THD and noise-density tables
# ============================================================================
# Usage: python3 scripts/plot_model.py THD_CSV DENSITY_CSV FOLDER

import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SIZE_IN = (5.0, 3.4)
DPI     = 110


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"plot_model: no table at {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plot_model: {path} holds no rows")
    return rows


def by_corner(rows, x, y):
    series = defaultdict(lambda: ([], []))
    for row in rows:
        try:
            series[row["corner"]][0].append(float(row[x]))
            series[row["corner"]][1].append(float(row[y]))
        except (KeyError, ValueError):
            sys.exit(f"plot_model: a row lacks a number in {x} or {y}")
    return series


# ---------------------------------------------------------------- THD against amplitude

def plot_thd(rows, path):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    channel = by_corner(rows, "amplitude_mvpp", "thd_code0_db")
    alone = by_corner(rows, "amplitude_mvpp", "thd_g1_slice_db")
    for index, corner in enumerate(sorted(channel)):
        colour = f"C{index}"
        axes.plot(*channel[corner], color=colour, marker="o", markersize=3, label=f"channel, {corner}")
        axes.plot(*alone[corner], color=colour, linestyle="--", linewidth=1,
                  label=f"G1 slice alone, {corner}")
    axes.set_xlabel("input, mVpp differential")
    axes.set_ylabel("THD, dB")
    axes.set_title("Model THD at code 0, 1 kHz", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------- input noise density

def plot_density(rows, path):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    corners = sorted({row["corner"] for row in rows})
    corner = "tt" if "tt" in corners else corners[0]
    for code in range(4):
        series = by_corner([row for row in rows if row["corner"] == corner],
                           "frequency_hz", f"vin_code{code}_nv_rthz")
        frequency, density = series[corner]
        axes.loglog(frequency, density, label=f"code {code}")
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("input noise, nV/√Hz")
    axes.set_title(f"Model input-referred noise density, {corner}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_model.py THD_CSV DENSITY_CSV FOLDER")
    thd, density, folder = sys.argv[1:]
    folder = Path(folder)
    plot_thd(read_rows(thd), folder / "model_thd.png")
    plot_density(read_rows(density), folder / "model_noise_density.png")
    print(f"wrote {folder / 'model_thd.png'} and {folder / 'model_noise_density.png'}")


if __name__ == "__main__":
    main()
