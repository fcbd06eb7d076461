import numpy as np

from pll.bias import bias_node, bias_start
from pll.common import F_REF, corner_from_environment, log, parallel, print_figures, run_folder
from pll.divider import divider_check
from pll.pfd import pfd_check
from pll.plan import loop_constants, oscillator_plan, plan_figures
from pll.ring import band_hold


def blocks(arguments):
    corner = corner_from_environment(arguments.corner)
    folder = run_folder(corner, "blocks")
    plan = oscillator_plan(corner, folder)
    figures, band, margin = plan_figures(plan)
    print_figures(figures)

    # Currents that follow the band
    more = {}
    for number in range(8):
        pump = plan["pumps"][(number, 12)]
        v_preset = plan["preset"]
        more[f"id_b{number}_ua"] = np.interp(v_preset, pump["vctrl"], pump["tail"]) * 1e6
        more[f"pump_up_b{number}_ua"] = np.interp(v_preset, pump["vctrl"], pump["up"]) * 1e6
        more[f"pump_dn_b{number}_ua"] = np.interp(v_preset, pump["vctrl"], pump["dn"]) * 1e6
        eight = plan["pumps"][(number, 8)]
        more[f"pump_up_n8_b{number}_ua"] = np.interp(v_preset, eight["vctrl"], eight["up"]) * 1e6
        more[f"pump_dn_n8_b{number}_ua"] = np.interp(v_preset, eight["vctrl"], eight["dn"]) * 1e6
    ratios = [more[f"pump_up_b{number}_ua"] / more[f"id_b{number}_ua"] for number in range(8)]
    more["pump_band_spread_pct"] = 100 * (max(ratios) / min(ratios) - 1)
    nodes = parallel(lambda number: bias_node(corner, folder, number, plan["preset"]), [(number,) for number in range(8)])
    for number, node in enumerate(nodes):
        more[f"vbp_kohm_b{number}"] = node["r_vbp"] / 1e3
        more[f"pump2_up_b{number}_ua"] = node["i2_up"] * 1e6
        more[f"vbp_offset_b{number}_mv"] = node["offset"] * 1e3
    more |= loop_constants(plan, nodes[band], band)
    more["bias_start_us"] = bias_start(corner, folder, band) * 1e6
    more |= band_hold(corner, folder)
    more |= pfd_check(corner, folder)
    more |= divider_check(corner, folder)
    print_figures(more)
    log(f"blocks at {corner.name}: band {band} holds {F_REF * 12 / 1e6:.0f} MHz, preset {100 * margin:+.1f}% off")
