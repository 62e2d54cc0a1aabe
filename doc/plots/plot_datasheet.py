#!/usr/bin/env python3
# =============================================================================
# plot_datasheet.py  datasheet curves from one sign-off run
# =============================================================================

import argparse
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from measure import waves  # noqa: E402
from measure.waves import level_db, phasor, real  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}


# ---------------------------------------------------------------- gain against frequency

def plot_gain(spec, output):
    figure, axis = plt.subplots(figsize=(6.5, 3.8))
    for corner in CORNERS:
        table = waves.read(spec / "postamp_ac" / corner / "postamp_ac.txt")
        frequency = real(table, "frequency")
        level = level_db(phasor(table, "v(outp)") - phasor(table, "v(outn)"))
        axis.semilogx(frequency, level, color=COLOURS[corner], label=corner)
    axis.axhline(50, color="gray", linestyle=":", linewidth=1)
    axis.axvline(600e6, color="gray", linestyle=":", linewidth=1)
    axis.set_xlim(1e5, 1e10)
    axis.set_ylim(0, 60)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


# ---------------------------------------------------------------- trip over mismatch

def sampled(values, row):
    found = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            corner = re.sub(r" sample \d+$", "", record["where"])
            found.setdefault(corner, []).append(float(record["value"]))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ValueError(f"{row} has no values at {', '.join(missing)}")
    return found


def plot_trip(spec, output):
    figure, axis = plt.subplots(figsize=(6.5, 3.5))
    for row, marker, label in (("trip_level", "o", "200 MHz"), ("trip_600mhz", "s", "600 MHz")):
        found = sampled(spec / "values.csv", row)
        for index, corner in enumerate(CORNERS):
            trips = found[corner]
            offset = -0.12 if row == "trip_level" else 0.12
            axis.plot(np.full(len(trips), index + offset), trips, marker, color=COLOURS[corner],
                      markerfacecolor="none" if row == "trip_600mhz" else COLOURS[corner],
                      label=label if index == 0 else None)
    axis.axhspan(150, 220, color="gray", alpha=0.15)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("trip (mVpp at the post-amplifier output)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


# ---------------------------------------------------------------- model over every placement

def read_trace(path):
    lines = path.read_text().split("\n")
    if lines[0].split() != ["time_ns", "code", "done", "vctrl_v"]:
        raise ValueError(f"{path} has an unknown header")
    values = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if values.ndim != 2 or values.shape[1] != 4 or len(values) < 2:
        raise ValueError(f"{path} holds no trace")
    return values


def plot_model(spec, output, corner="tt"):
    folder = spec / "model" / corner
    figure, (codes, vctrl) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 5))
    colours = plt.get_cmap("viridis")
    cases = [(f"300mhz_code{kin}", kin, "-") for kin in range(8)] + [("300mhz_none", None, ":")]
    for name, kin, style in cases:
        trace = read_trace(folder / f"model_sweep_{name}_trace.txt")
        colour = "gray" if kin is None else colours(kin / 8)
        label = "none in band" if kin is None else f"code {kin}"
        time_us = trace[:, 0] / 1e3
        codes.plot(time_us, trace[:, 1] + (0 if kin is None else 0.04 * (kin - 3.5)), style, color=colour, label=label)
        vctrl.plot(time_us, trace[:, 3] * 1e3, style, color=colour)
        held = np.flatnonzero(trace[:, 2] > 0.5)
        if len(held):
            codes.plot(time_us[held[0]], trace[held[0], 1], "o", color=colour)
    codes.set_ylabel("CODE")
    codes.set_yticks(range(8))
    codes.legend(fontsize=7, ncol=3, loc="upper right")
    vctrl.set_ylabel("VCTRL (mV)")
    vctrl.set_xlabel("time (us)")
    for axis in (codes, vctrl):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="build/signoff/acquisition of a sign-off run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args()
    spec = pathlib.Path(args.run) / "spec"
    out = pathlib.Path(args.out)
    plot_gain(spec, out / "gain_corners.png")
    plot_trip(spec, out / "trip_samples.png")
    plot_model(spec, out / "model_sweep_tt.png")


if __name__ == "__main__":
    main()
