#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands  # noqa: E402
import measure  # noqa: E402
from pll.blocks import blocks  # noqa: E402
from pll.drawn import drawn  # noqa: E402
from pll.common import KNOWN_CORNERS, RATIO_CODES, BenchError, log  # noqa: E402
from pll.loop import loop  # noqa: E402
from pll.loop_full import loop_full  # noqa: E402
from pll.phases import phases  # noqa: E402
from pll.pump import pump_ratio  # noqa: E402

BENCHES = {"blocks": blocks, "drawn": drawn, "loop": loop, "loop-full": loop_full, "phases": phases, "pump-ratio": pump_ratio}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt", choices=sorted(KNOWN_CORNERS))
    parser.add_argument("--behavioural", default="", help="cells replaced by their stand-ins, with commas between them")
    parser.add_argument("--band", type=int)
    parser.add_argument("--ratio", type=int, default=12, choices=sorted(RATIO_CODES))
    parser.add_argument("--minutes", type=float, default=100)
    arguments = parser.parse_args()
    try:
        BENCHES[arguments.bench](arguments)
    except (BenchError, measure.MeasureError, bands.BandError) as error:
        log(f"pll_bench: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
