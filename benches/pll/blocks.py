from pll.bias import bias_start, node_deck
from pll.common import F_REF, corner_from_environment, log, log_cpu, in_turn, print_figures, run_folder
from pll.divider import divider_check
from pll.model_rows import RATIOS, core_parameters, dynamics_figures, jitter_figures, lock_time, measure_loops, operating_points
from pll.offset import offset_check
from pll.pfd import pfd_check
from pll.plan import band_hold, oscillator_plan, plan_figures, ring_constants
from pll.power_down import power_down_check
from pll.pump import bias_state, pump_check
from usage import cpu_seconds

JITTER_CORNERS = ("ss",)


def blocks(arguments):
    corner = corner_from_environment(arguments.corner)
    folder = run_folder(corner, "blocks")

    # Bands and their usable control range
    plan = oscillator_plan(corner, folder)
    figures, band, margin = plan_figures(plan)
    print_figures(figures)
    more = ring_constants(plan, band)

    # Locked points, pumps and PFD
    points = operating_points(corner, folder, plan)
    pump, pumps = pump_check(corner, folder, plan, band, 12 * F_REF,
                             [(points[ratio]["band"], points[ratio]["v_lock"]) for ratio in RATIOS])
    more |= pump
    more |= pfd_check(corner, folder)
    offsets, charges = offset_check(corner, folder, plan, points, pumps)
    more |= offsets
    loops, constants = measure_loops(corner, folder, plan, points, pumps, charges, more["pfd_reset_pulse_ps"] * 1e-12)
    more |= constants

    # vbp node of every band at the preset
    found = in_turn(lambda number: node_deck(corner, folder, [(number, plan["preset"])], f"nodes_b{number}",
                                              nodeset=bias_state(plan["pumps"][(number, 12)], plan["preset"]))[0],
                     [(number,) for number in range(8)])
    nodes = {number: result["vbp"] for number, result in enumerate(found)}
    for number in range(8):
        node = nodes[number]
        more[f"vbp_pole_b{number}_mhz"] = node["vbp_pole"] / 1e6
        more[f"r_vbp_b{number}_ohm"] = node["r_vbp"]
        more[f"vbp_offset_b{number}_mv"] = node["offset"] * 1e3
        more[f"kick_dn_b{number}_mv"] = node["kick_dn"] * 1e3
    more["vbp_pole_mhz"] = min(node["vbp_pole"] for node in nodes.values()) / 1e6

    # Model rows
    more |= dynamics_figures(loops)
    more["bias_start_us"] = bias_start(corner, folder, band) * 1e6
    more |= lock_time(folder, core_parameters(corner, plan, loops, more["bias_start_us"] * 1e-6))
    if corner.name in JITTER_CORNERS:
        more |= jitter_figures(corner, folder, loops[12])

    # Temperature hold and divider
    more |= band_hold(corner, folder, plan, start=band)
    more |= divider_check(corner, folder, figures["range_high_mhz"])
    more |= power_down_check(corner, folder)

    more["blocks_cpu_min"] = cpu_seconds() / 60
    log_cpu("blocks", corner)
    print_figures(more)
    log(f"blocks at {corner.name}: band {band} holds {F_REF * 12 / 1e6:.0f} MHz, preset {100 * margin:+.1f}% off, "
        f"{more['blocks_cpu_min']:.1f} CPU-minutes")
