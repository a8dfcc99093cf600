#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "geoband" / "spec"
OUT = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss_cold", "ff_hot")


def table(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing; run signoff run signoff/geoband.toml first")
    with open(path) as handle:
        names = handle.readline().split()
    return names, np.loadtxt(path, skiprows=1, ndmin=2)


def figure():
    plot = plt.figure(figsize=(5, 3.2), dpi=100)
    return plot, plot.add_subplot(1, 1, 1)


def save(plot, name):
    plot.tight_layout()
    plot.savefig(OUT / name)
    plt.close(plot)


# VREF AGAINST TEMPERATURE
def vref_temperature():
    plot = plt.figure(figsize=(6, 3.2), dpi=100)
    for panel, setting in enumerate(("0", "1")):
        axes = plot.add_subplot(1, 2, panel + 1)
        for corner in CORNERS:
            _, data = table(RUN / "tc" / f"{corner}_range_{setting}" / "tc.dat")
            axes.plot(data[:, 0], 1000 * data[:, 1], marker=".", label=corner)
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel("VREF (mV), RANGE " + ("low" if setting == "0" else "high"))
        axes.legend(fontsize=6)
        axes.grid(True, linewidth=0.3)
    save(plot, "vref_temperature.png")


# START-UP
def startup():
    plot, axes = figure()
    for corner in CORNERS:
        names, data = table(RUN / "startup" / f"{corner}_range_1" / "startup.dat")
        axes.plot(data[:, 0] * 1e6, data[:, 1], label=corner)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREF (V), RANGE high")
    axes.axvline(10, color="grey", linewidth=0.5)
    axes.axvline(100, color="grey", linewidth=0.5)
    axes.axvline(181, color="grey", linewidth=0.5)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    save(plot, "startup.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    vref_temperature()
    startup()
    return 0


if __name__ == "__main__":
    sys.exit(main())
