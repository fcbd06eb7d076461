#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LOOP_VECTORS = ["v(ref_clk)", "v(xcore.refb)", "v(fb)", "v(ph0)", "v(xcore.vctrl)", "i(vdda)", "i(vddd)"]


def lock(loop_path, t_close, corner, output):
    waves = measure.read_wrdata(loop_path, LOOP_VECTORS, single_scale=True)
    ref = measure.crossings(*waves["v(xcore.refb)"], 0.6, "rise")
    fb = measure.crossings(*waves["v(fb)"], 0.6, "rise")
    times, errors = measure.phase_errors(ref, fb)
    t, vctrl = waves["v(xcore.vctrl)"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=110, sharex=True)
    top.plot((times - t_close) * 1e6, errors * 1e12, ".-", markersize=3)
    top.set_ylabel("phase error (ps)")
    top.axhline(0, color="black", linewidth=0.5)
    top.set_title(f"Whole transistor loop, N = 12, {corner}\n(schematic, make loop-full)", fontsize=9)
    bottom.plot((t - t_close) * 1e6, vctrl, linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time from CLOSE (us)")
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="Lock transient of the whole transistor loop (make loop-full) as a PNG")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--loop", help="the run's loop.txt, by default build/loop_full/CORNER/loop.txt")
    parser.add_argument("--close", type=float, default=685.3e-9, help="CLOSE time of the loop run (s)")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    loop = arguments.loop or f"build/loop_full/{arguments.corner}/loop.txt"
    lock(loop, arguments.close, arguments.corner, Path(arguments.out) / f"lock_{arguments.corner}.png")


if __name__ == "__main__":
    main()
