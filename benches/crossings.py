#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands  # noqa: E402
import measure  # noqa: E402
from pll.bias import bias_node, preset_voltage, start_time  # noqa: E402
from pll.common import F_REF, ROOT, BenchError, Corner, log, in_turn  # noqa: E402
from pll.divider import divider_check, path_skew  # noqa: E402
from pll.offset import charge_run, static_offset  # noqa: E402
from pll.pfd import pfd_check  # noqa: E402
from pll.pump import pump_at  # noqa: E402
from pll.ring import ring_sweep  # noqa: E402

# Crossings of the corners' ranges that CI does not run
CROSSINGS = {
    "slow_cold": Corner("slow_cold", "ss", 1.14, -40, "wcs", "wcs"),
    "fast_hot_low": Corner("fast_hot_low", "ff", 1.14, 105, "bcs", "bcs"),
    "ss_bcs": Corner("ss_bcs", "ss", 1.14, 105, "bcs", "bcs"),
    "ff_wcs": Corner("ff_wcs", "ff", 1.26, -40, "wcs", "wcs"),
}
TARGETS = (400e6, 500e6, 600e6)
TOP_VCTRL = 0.35


def nearest_miss(presets, target):
    """Smallest distance, as a share of the target, from the target to any band's preset frequency."""
    if not presets or any(value is None or value <= 0 for value in presets):
        raise BenchError("a band gave no preset frequency")
    return min(abs(value - target) for value in presets) / target


def crossing(corner, folder):
    """Each block's shortest bench at one crossing, as rows of (block, figure, value, limit, verdict)."""
    rows = []

    def row(block, figure, value, limit, good):
        rows.append((block, figure, value, limit, "met" if good else "MISSED"))

    v_preset = preset_voltage(corner, folder)
    row("loop_filter", "preset vctrl (V)", f"{v_preset:.3f}", "inside the usable range", 0.25 < v_preset < corner.vdd - 0.25)

    sweeps = in_turn(lambda band: ring_sweep(corner, folder, band, [v_preset, TOP_VCTRL], tag="_crossing"),
                      [(band,) for band in range(8)])
    presets = [sweep[0]["f"] for sweep in sweeps]
    for target in TARGETS:
        miss = nearest_miss(presets, target)
        row("ring", f"nearest preset to {target / 1e6:.0f} MHz", f"{100 * miss:.1f}%", "at most 15%", miss <= 0.15)
    top = sweeps[7][1]["f"]
    if top is None:
        raise BenchError(f"band 7 does not oscillate at {TOP_VCTRL} V")
    row("ring", f"band 7 at {TOP_VCTRL} V (MHz)", f"{top / 1e6:.0f}", "at least 600", top >= 600e6)

    band = min(range(8), key=lambda number: abs(presets[number] - 12 * F_REF))
    start = max(start_time(corner, folder, number) for number in (0, 7))
    row("replica_bias", "start-up, bands 0 and 7 (us)", f"{start * 1e6:.3f}", "at most 0.5", start <= 0.5e-6)
    node = bias_node(corner, folder, band, v_preset)
    row("replica_bias", f"vbp - vctrl, band {band} (mV)", f"{1e3 * node['offset']:+.1f}", "within 10", abs(node["offset"]) <= 0.010)
    row("replica_bias", f"vbp pole, band {band} (MHz)", f"{node['vbp_pole'] / 1e6:.0f}", "at least 40", node["vbp_pole"] >= 40e6)

    pump = pump_at(corner, folder, v_preset, bands=[band], ratios=[12])[(band, 12)]
    mismatch = (pump["dn"] - pump["up"]) / (0.5 * (pump["up"] + pump["dn"]))
    row("charge_pump", f"UP/DN mismatch, band {band}, N = 12", f"{100 * mismatch:+.2f}%", "within 5%", abs(mismatch) <= 0.05)
    aligned = charge_run(corner, folder, 12, band, v_preset, None, errors=())["aligned"]
    offset = static_offset(aligned, pump["up"])
    row("pfd and pumps", f"static offset, band {band}, N = 12, at the preset (ps)", f"{1e12 * offset:+.1f}", "within 25",
        abs(offset) <= 25e-12)

    pfd = pfd_check(corner, folder)
    row("pfd", "reset pulse (ps)", f"{pfd['pfd_reset_pulse_ps']:.0f}", "250 to 600", 250 <= pfd["pfd_reset_pulse_ps"] <= 600)
    row("pfd", "UP and DN with pfd_en low (mV)", f"{pfd['pfd_disabled_peak_mv']:.1f}", "at most 60", pfd["pfd_disabled_peak_mv"] <= 60)
    threshold = min(pfd["lock_threshold_early_ns"], pfd["lock_threshold_late_ns"])
    row("pfd", "lock sampler threshold (ns)", f"{threshold:.2f}", "above the 0.1 ns locked error", threshold > 0.1)

    divider = divider_check(corner, folder, top / 1e6)
    row("tspc_divider", f"miscounts at 1.25 x {top / 1e6:.0f} MHz", f"{divider['divider_failures']:.0f}", "0", divider["divider_failures"] == 0)
    skew = path_skew(corner, folder)
    row("ref_buffer", "path skew (ps)", f"{skew['path_skew_ps']:+.1f}", "within 20", abs(skew["path_skew_ps"]) <= 20)
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("names", nargs="*", default=sorted(CROSSINGS), help="crossings to run")
    arguments = parser.parse_args()
    unknown = sorted(set(arguments.names) - set(CROSSINGS))
    if unknown:
        log(f"crossings: no crossing named {', '.join(unknown)}")
        return 1
    failed = False
    for name in arguments.names:
        corner = CROSSINGS[name]
        folder = ROOT / "build/crossings" / name
        folder.mkdir(parents=True, exist_ok=True)
        try:
            rows = crossing(corner, folder)
        except (BenchError, measure.MeasureError, bands.BandError) as error:
            log(f"crossings: {name}: {error}")
            failed = True
            continue
        lines = [f"## {name} ({corner.process}, {corner.vdd} V, {corner.temp} C, {corner.res} passives)", "",
                 "| Block | Figure | Value | Limit | Verdict |", "|---|---|---|---|---|"]
        lines += [f"| {' | '.join(cells)} |" for cells in rows]
        (folder / "results.md").write_text("\n".join(lines) + "\n")
        print("\n".join(lines) + "\n", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
