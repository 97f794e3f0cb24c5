import argparse
import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from autoscip import bench, design, measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SIZE = (6.4, 3.6)


# READING
def read_table(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    header, rows = lines[0], lines[1:]
    if not rows:
        raise measure.RecordError(f"{path} holds no rows")
    return {name: np.array([float(row[k]) for row in rows]) for k, name in enumerate(header)}


def read_values(path):
    """Rows of a signoff run's values.csv as {row: [(corner, value), ...]}."""
    values = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            try:
                value = float(row["value"])
            except ValueError:
                continue
            values.setdefault(row["row"], []).append((row["where"].split()[0], value))
    return values


def ideal_db(frequency):
    result = design.design()
    z = np.exp(-2j * math.pi * frequency / design.FS_OUT)
    gain = np.polyval(result.numerator_mod[::-1], z) / np.polyval(result.denominator_mod[::-1], z)
    return 20 * math.log10(abs(gain) / design.L)


# CURVES
def response(records, values, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(os.path.join(records, f"response_{corner}.txt"))
        axes.semilogx(table["hz"], table["model_db"], color=COLOURS[corner], label=f"model, {corner}")
    axes.semilogx(table["hz"], table["ideal_db"], "k--", linewidth=0.8, label="H'(z)")
    passband = ideal_db(design.TONE)
    gains = dict(values.get("gain_1k92", []))
    stops = dict(values.get("attenuation_76k8", []))
    for corner in CORNERS:
        if corner in gains and corner in stops:
            level = passband + gains[corner]
            axes.plot([design.TONE, 76.8e3], [level, level - stops[corner]], "o", color=COLOURS[corner],
                      markerfacecolor="none", label=f"transistors, {corner}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(-100, 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "response.png"), dpi=100)


def spectrum(tone, out):
    _, _, _, y, _, _ = bench.record(tone, "tone")
    record = y[-measure.OUTPUT_RECORD:]
    bins = np.abs(measure.spectrum(record - np.mean(record), measure.OUTPUT_RECORD))
    level = 20 * np.log10(np.maximum(bins, 1e-12) / bins[measure.TONE_BIN])
    frequency = np.arange(len(bins)) * design.TONE
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:] / 1e3, level[1:], linewidth=0.8)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBc)")
    axes.set_ylim(-120, 5)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "spectrum.png"), dpi=100)


def calibration(folder, out):
    time, (_, enable, done, vcm, vout) = measure.read_columns(os.path.join(folder, "calibrate.txt"), 5)
    code_time, bits = measure.read_columns(os.path.join(folder, "calibrate_code.txt"), 6)
    threshold = 0.5 * max(enable.max(), 1e-3)
    start = measure.rising_edges(time, enable, threshold)[0]
    code = sum((bit > threshold).astype(int) << (5 - k) for k, bit in enumerate(bits))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot((time - start) * 1e6, (vout - vcm) * 1e3, linewidth=0.5)
    upper.set_ylabel("vout - vcm (mV)")
    upper.set_ylim(-30, 30)
    upper.grid(True, linewidth=0.3)
    lower.step((code_time - start) * 1e6, code, where="post")
    lower.plot((time - start) * 1e6, 63 * (done > threshold), linewidth=0.8, label="done")
    lower.set_ylabel("Trim code")
    lower.set_xlabel("Time from enable (us)")
    lower.grid(True, linewidth=0.3)
    lower.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "calibration.png"), dpi=100)


def offset(records, values, out):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), sharey=True)
    for corner in CORNERS:
        table = read_table(os.path.join(records, f"offset_{corner}.txt"))
        for side, column in zip(axes, ("before_mv", "after_mv")):
            side.hist(table[column], bins=40, histtype="step", color=COLOURS[corner], label=f"model, {corner}")
    for side, row in zip(axes, ("offset_uncalibrated", "offset_calibrated")):
        points = values.get(row, [])
        side.plot([v for _, v in points], np.full(len(points), 2.0), "kv", markersize=4, label="transistors")
    axes[0].set_xlabel("Before calibration (mV)")
    axes[1].set_xlabel("After calibration (mV)")
    axes[0].set_ylabel("Samples")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "offset.png"), dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/plots.py")
    parser.add_argument("--records", required=True, help="folder of the model's record tables")
    parser.add_argument("--values", required=True, help="values.csv of a signoff run")
    parser.add_argument("--tone", required=True, help="run folder of the tone bench at tt")
    parser.add_argument("--calibrate", required=True, help="run folder of one calibrate sample at tt")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    values = read_values(args.values)
    try:
        response(args.records, values, args.out)
        spectrum(args.tone, args.out)
        calibration(args.calibrate, args.out)
        offset(args.records, values, args.out)
    except (OSError, measure.RecordError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
