#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import analyse  # noqa: E402

DOC = analyse.ROOT / "doc"


def sweep(name, variable, figure):
    runs = [run for run in analyse.read_runs(analyse.RECORDS / f"{name}.txt") if run.runs()]
    x = np.array([run.params[variable] if variable in run.params else run.figures[variable] for run in runs])
    y = np.array([run.figures[figure] for run in runs])
    order = np.argsort(x)
    return x[order], y[order]


def panel(axes, name, variable, figure, scale, title, xlabel, ylabel):
    for view, style, colour in [("", "o", "tab:blue"), ("_schematic", "s", "tab:green")]:
        x, y = sweep(f"{name}_x8_tt{view}", variable, figure)
        if name == "voltage":
            keep = (x > 0.6 - analyse.SAME) & (x < 1.2 + analyse.SAME)
            x, y = x[keep], y[keep]
        x = x * scale
        fit = analyse.quadratic(x, y)
        label = "extracted" if not view else "schematic"
        axes.plot(x, y, style, color=colour, markersize=3, label=f"{label}, bow {fit['bow_pct']:+.1f} %")
        dense = np.linspace(x[0], x[-1], 100)
        axes.plot(dense, np.polyval([fit["c2"], fit["c1"], fit["c0"]], dense), "-", color=colour, linewidth=0.8)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)


def control():
    figure, grid = plt.subplots(2, 2, figsize=(8, 6))
    panel(grid[0][0], "voltage", "vring", "f_mhz", 1, "voltage control", "ring voltage (V)", "f (MHz)")
    panel(grid[0][1], "current", "idd_ua", "f_mhz", 1e-3, "current control (paper, Fig. 4a)", "ring current (mA)",
          "f (MHz)")
    panel(grid[1][0], "resistive", "vin", "vctrl_v", 1, "resistive input (paper, Fig. 4b)", "vin (V)", "v(ctrl) (V)")
    panel(grid[1][1], "resistive", "vin", "f_mhz", 1, "resistive input", "vin (V)", "f (MHz)")
    figure.tight_layout()
    figure.savefig(DOC / "study_control.png", dpi=110)


def ratio():
    rows, lowest = analyse.ratio_rows("x8")
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner, style in zip(analyse.CORNERS, ["o-", "s-", "^-"]):
        points = [(row["ratio"], row["figures"][corner]["inl_pct"]) for row in rows if row["figures"][corner]]
        axes.plot(*zip(*points), style, markersize=4, label=corner)
    failing = [row["ratio"] for row in rows if row["corners"] is None or row["headroom_v"] < 0]
    for value in failing:
        axes.axvspan(value * 0.93, value * 1.07, color="grey", alpha=0.2)
    axes.set_xscale("log")
    axes.set_xticks([row["ratio"] for row in rows])
    axes.set_xticklabels([f"{row['ratio']:g}" for row in rows], fontsize=7)
    axes.set_xlabel("R1/R2 (grey: stops or misses the headroom)", fontsize=8)
    axes.set_ylabel("INL, 9 points (% of span)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "study_ratio.png", dpi=110)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["control", "ratio"]:
        {"control": control, "ratio": ratio}[name]()
