#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LOOP_VECTORS = ["v(xcore.refb)", "v(fb)", "v(ph0)", "v(xcore.vctrl)", "i(vdda)", "i(vddd)"]


def tuning(plan_path, output):
    plan = json.loads(Path(plan_path).read_text())
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band, sweep in enumerate(plan["sweeps"]):
        volts = [row["vctrl"] for row in sweep]
        megahertz = [row["f"] / 1e6 for row in sweep]
        axes.plot(volts, megahertz, "o-", label=f"band {band}")
    axes.axvline(plan["preset"], color="grey", linestyle=":", label="preset")
    for target in (400, 500, 600):
        axes.axhline(target, color="black", linewidth=0.5)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(f"Ring over the usable control range, {plan['corner']} (schematic)", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


def lock(loop_path, t_close, output):
    waves = measure.read_wrdata(loop_path, LOOP_VECTORS, single_scale=True)
    ref = measure.crossings(*waves["v(xcore.refb)"], 0.6, "rise")
    fb = measure.crossings(*waves["v(fb)"], 0.6, "rise")
    times, errors = measure.phase_errors(ref, fb)
    t, vctrl = waves["v(xcore.vctrl)"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=110, sharex=True)
    top.plot((times - t_close) * 1e6, errors * 1e12, ".-", markersize=3)
    top.set_ylabel("phase error (ps)")
    top.axhline(0, color="black", linewidth=0.5)
    top.set_title("Transistor loop from CLOSE, N = 12, tt (schematic)", fontsize=9)
    bottom.plot((t - t_close) * 1e6, vctrl, linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time from CLOSE (us)")
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plan", default="build/blocks/tt/plan.json")
    parser.add_argument("--loop", default="build/loop/tt/loop.txt")
    parser.add_argument("--close", type=float, default=685.3e-9, help="CLOSE time of the loop run (s)")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    tuning(arguments.plan, Path(arguments.out) / "tuning_tt.png")
    lock(arguments.loop, arguments.close, Path(arguments.out) / "lock_tt.png")


if __name__ == "__main__":
    main()
