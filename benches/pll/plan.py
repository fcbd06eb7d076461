import json

import numpy as np

import bands

from pll.bias import preset_voltage
from pll.common import F_REF, parallel
from pll.pump import pump_sweep
from pll.ring import ring_sweep, walk_back


def oscillator_plan(corner, folder):
    """Preset, usable control range and frequency span of every band at this corner."""
    v_preset = preset_voltage(corner, folder)
    low, high = max(0.2, v_preset - 0.4), min(corner.vdd - 0.15, v_preset + 0.4)
    pumps = parallel(lambda band, ratio: pump_sweep(corner, folder, band, ratio, low, high),
                     [(band, ratio) for band in range(8) for ratio in (8, 12)])
    usable = {}
    for index, band in enumerate(range(8)):
        ranges = [bands.usable_range(pump["vctrl"], pump["up"], pump["dn"], pump["tail"], v_preset, vbp=pump["vbp"])
                  for pump in pumps[2 * index:2 * index + 2]]
        usable[band] = (max(r[0] for r in ranges), min(r[1] for r in ranges))
    sweeps = parallel(lambda band: ring_sweep(corner, folder, band, [usable[band][0], v_preset, usable[band][1]]),
                      [(band,) for band in range(8)])
    sweeps = parallel(lambda band, sweep: walk_back(corner, folder, band, sweep, v_preset), list(enumerate(sweeps)))
    usable = {band: (sweep[0]["vctrl"], sweep[2]["vctrl"]) for band, sweep in enumerate(sweeps)}
    frequencies = {band: [row["f"] for row in sweep] for band, sweep in enumerate(sweeps)}
    (folder / "plan.json").write_text(json.dumps({"corner": corner.name, "preset": v_preset, "usable": usable,
                                                   "sweeps": sweeps}, indent=1))
    return {"preset": v_preset, "usable": usable, "pumps": dict(zip([(b, r) for b in range(8) for r in (8, 12)], pumps)),
            "sweeps": dict(enumerate(sweeps)), "spans": bands.spans(frequencies),
            "presets": {band: sweep[1]["f"] for band, sweep in enumerate(sweeps)}}


def plan_figures(plan, ratio=12):
    target = ratio * F_REF
    low, high, overlap = bands.coverage(plan["spans"])
    band, margin = bands.pick_band(plan["spans"], plan["presets"], target)
    figures = {"range_low_mhz": low / 1e6, "range_high_mhz": high / 1e6, "band_overlap_pct": overlap,
               "band_reach_pct": bands.reach(plan["spans"], plan["presets"]), "preset_v": plan["preset"]}
    for number in range(8):
        figures[f"preset_b{number}_mhz"] = plan["presets"][number] / 1e6
        figures[f"usable_low_b{number}_v"], figures[f"usable_high_b{number}_v"] = plan["usable"][number]
    return figures, band, margin


def ring_constants(plan, band, stages=4):
    """K_VCO, I_D, g_m and C_B of a band at the preset.

    Two secants of the ring sweep give K_VCO. The symmetric load gives g_m = 2 I_D / V_ov with
    V_ov = omega / K_VCO, and the ring gives C_B = pi g_m / (n omega).
    """
    sweep = plan["sweeps"][band]
    (v_low, f_high), (v_preset, f_preset), (v_high, f_low) = ((row["vctrl"], row["f"]) for row in sweep)
    k_vco = 0.5 * ((f_high - f_preset) / (v_preset - v_low) + (f_preset - f_low) / (v_high - v_preset))
    tail = sweep[1]["i_ring"] / stages
    overdrive = f_preset / k_vco
    g_m = 2 * tail / overdrive
    c_b = np.pi * g_m / (stages * 2 * np.pi * f_preset)
    return {"kvco_preset_ghz_per_v": k_vco / 1e9, "id_preset_ua": tail * 1e6, "gm_ms": g_m * 1e3, "cb_ff": c_b * 1e15}
