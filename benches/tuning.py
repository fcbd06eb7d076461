#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands  # noqa: E402
import measure  # noqa: E402
from pll.common import KNOWN_CORNERS, ROOT, BenchError, log  # noqa: E402
from pll.plan import oscillator_plan  # noqa: E402
from pll.ring import tuning_curves  # noqa: E402


def sweep(corner, points):
    folder = ROOT / "build/tuning" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    plan = oscillator_plan(corner, folder)
    curves = tuning_curves(corner, folder, points=points, usable=plan["usable"])
    record = {"corner": corner.name, "preset": plan["preset"],
              "curves": {str(band): curve for band, curve in curves.items()}}
    (folder / "curves.json").write_text(json.dumps(record, indent=1))
    return record


def plot(records, output):
    figure, axes = plt.subplots(1, len(records), figsize=(3.2 * len(records), 3.4), dpi=100, sharey=True)
    for axis, record in zip(axes, records):
        for band, curve in sorted(record["curves"].items(), key=lambda item: int(item[0])):
            points = [(volts, hertz) for volts, hertz in curve if hertz is not None]
            axis.plot([volts for volts, _ in points], [hertz / 1e6 for _, hertz in points], ".-", markersize=3,
                      linewidth=0.8, label=f"band {band}")
        axis.axvline(record["preset"], color="grey", linestyle=":")
        for target in (400, 500, 600):
            axis.axhline(target, color="black", linewidth=0.4)
        axis.set_title(f"{record['corner']} (schematic)", fontsize=9)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("ring frequency (MHz)")
    axes[-1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--points", type=int, default=12)
    parser.add_argument("--out", default=str(ROOT / "doc/tuning.png"))
    arguments = parser.parse_args()
    try:
        records = [sweep(KNOWN_CORNERS[name], arguments.points) for name in arguments.corners.split(",")]
        plot(records, arguments.out)
    except (BenchError, KeyError, measure.MeasureError, bands.BandError) as error:
        log(f"tuning: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
