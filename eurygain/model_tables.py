# ============================================================================
# model_tables.py
# THD and noise-density tables from fitted model parameters
# ============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from eurygain import model

PARAMETERS = "model_parameters.json"

THD_AMPLITUDES_MVPP = [25, 50, 100, 200, 300, 400, 500, 600, 700, 800]
DENSITY_BAND        = (10.0, 100e3)
DENSITY_PER_DECADE  = 10


class TableError(Exception):
    pass


# ---------------------------------------------------------------- reading

def corner_records(folder):
    """(corner, channel) for every model bench run under folder, by corner name."""
    paths = sorted(Path(folder).glob(f"spec/model/*/{PARAMETERS}"))
    if not paths:
        raise TableError(f"{folder}: no {PARAMETERS} under spec/model/*/")
    records = []
    for path in paths:
        try:
            record = json.loads(path.read_text())
            channel = model.channel_from_record(record)
        except (ValueError, KeyError, TypeError) as error:
            raise TableError(f"{path}: not a model parameter record ({error})") from None
        corner = record.get("corner") or path.parent.name
        records.append((corner, channel))
    return records


# ---------------------------------------------------------------- tables

def thd_table(records, amplitudes_mvpp=THD_AMPLITUDES_MVPP):
    rows = []
    amplitudes = np.array(amplitudes_mvpp, float) * 1e-3
    for corner, channel in records:
        code0 = channel.thd_db(0, amplitudes)
        alone = model.slice_thd_db(channel.core, amplitudes)
        for amplitude, thd, slice_thd in zip(amplitudes_mvpp, code0, alone):
            rows.append((corner, amplitude, float(thd), float(slice_thd)))
    return ["corner", "amplitude_mvpp", "thd_code0_db", "thd_g1_slice_db"], rows


def density_table(records, band=DENSITY_BAND, per_decade=DENSITY_PER_DECADE):
    rows = []
    f = model.band_grid(band, per_decade)
    for corner, channel in records:
        densities = [np.sqrt(sum(channel.input_noise(code, f).values())) for code in range(4)]
        for index, frequency in enumerate(f):
            rows.append((corner, float(frequency)) + tuple(1e9 * float(d[index]) for d in densities))
    return ["corner", "frequency_hz"] + [f"vin_code{code}_nv_rthz" for code in range(4)], rows


def write_csv(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(header)]
    for row in rows:
        lines.append(",".join(value if isinstance(value, str) else f"{value:.6g}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- summaries

def thd_summary(rows):
    lines = ["model THD at code 0, 1 kHz (model, from the fitted parameters)",
             f"  {'corner':<14} {'amplitude':>10} {'channel':>10} {'G1 slice':>10}"]
    for corner, amplitude, thd, slice_thd in rows:
        if amplitude in (100, 400, 800):
            lines.append(f"  {corner:<14} {amplitude:>6} mVpp {thd:>7.1f} dB {slice_thd:>7.1f} dB")
    return "\n".join(lines)


def density_summary(records):
    lines = ["model input-referred noise (model, from the fitted parameters)",
             f"  {'corner':<14} {'code':>4} {'1 kHz':>14} {'10 kHz':>14} {'100 Hz-10 kHz':>16}"]
    for corner, channel in records:
        for code in range(4):
            at = [math.sqrt(sum(channel.input_noise(code, np.array([f])).values())[0])
                  for f in (1e3, 10e3)]
            total = channel.input_noise_rms(code)
            lines.append(f"  {corner:<14} {code:>4} {1e9 * at[0]:>8.1f} nV/rtHz {1e9 * at[1]:>8.1f} nV/rtHz"
                         f" {1e6 * total:>10.1f} uVrms")
    return "\n".join(lines)


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eurygain.model_tables",
                                     description="Tables of the model from the model bench's runs.")
    parser.add_argument("table", choices=["thd", "noise_density"])
    parser.add_argument("runs", type=Path, help="signoff sim output folder of the model bench")
    parser.add_argument("--out", type=Path, required=True, help="CSV file to write")
    options = parser.parse_args(argv)
    try:
        records = corner_records(options.runs)
        if options.table == "thd":
            header, rows = thd_table(records)
            summary = thd_summary(rows)
        else:
            header, rows = density_table(records)
            summary = density_summary(records)
    except TableError as error:
        print(f"model_tables: error: {error}", file=sys.stderr)
        return 1
    write_csv(options.out, header, rows)
    print(summary)
    print(f"model_tables: {len(rows)} rows written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
