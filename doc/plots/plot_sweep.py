#!/usr/bin/env python3
# =============================================================================
# plot_sweep.py  whole-circuit sweep waveforms for the datasheet
# =============================================================================

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from measure import waves  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder of the sweep bench")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    run = pathlib.Path(args.run)
    logic = waves.read(run / "sweep.txt")
    trace = waves.read(run / "trace.txt")
    time_us = logic["time"] * 1e6
    supply = np.median(logic["v(vdd)"])
    code = sum((logic[f"v(code{bit})"] > supply / 2).astype(int) << bit for bit in (2, 1, 0))

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6.5))
    axes[0].plot(time_us, code, color="black")
    axes[0].set_ylabel("CODE")
    axes[0].set_yticks(range(8))
    axes[1].plot(trace["time"] * 1e6, trace["v(vctrl)"] * 1e3, color="tab:blue")
    axes[1].set_ylabel("VCTRL (mV)")
    axes[2].plot(trace["time"] * 1e6, trace["v(xdut.env)"] * 1e3, label="ENV", color="tab:red")
    axes[2].plot(trace["time"] * 1e6, trace["v(xdut.envref)"] * 1e3, label="ENVREF", color="tab:gray")
    axes[2].set_ylabel("envelope (mV)")
    axes[2].legend(loc="upper left", fontsize=8)
    axes[3].plot(trace["time"] * 1e6, trace["v(xdut.cmp)"], label="CMP", color="tab:green")
    axes[3].plot(time_us, logic["v(done)"], label="DONE", color="black", linestyle="--")
    axes[3].set_ylabel("V")
    axes[3].set_xlabel("time (us)")
    axes[3].legend(loc="upper left", fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    if args.title:
        axes[0].set_title(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
