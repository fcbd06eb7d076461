import resource

from pll.bias import bias_node, bias_start
from pll.common import F_REF, corner_from_environment, log, log_cpu, parallel, print_figures, run_folder, subfolder
from pll.divider import divider_check
from pll.model_rows import core_parameters, dynamics_figures, jitter_figures, lock_time, measure_loops
from pll.pfd import pfd_check
from pll.plan import oscillator_plan, plan_figures, ring_constants
from pll.pump import pump_check
from pll.ring import band_hold

JITTER_CORNERS = ("ss",)


def cpu_minutes():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used) / 60


def blocks(arguments):
    corner = corner_from_environment(arguments.corner)
    folder = run_folder(corner, "blocks")

    # Bands and their usable control range
    plan = oscillator_plan(corner, folder)
    figures, band, margin = plan_figures(plan)
    print_figures(figures)
    more = ring_constants(plan, band)

    # Pumps, bias node and PFD on the bands the search keeps
    pump = pump_check(corner, folder, plan, band, 12 * F_REF)
    more |= pump
    more |= pfd_check(corner, folder)
    loops, constants = measure_loops(corner, folder, plan, more["pfd_reset_pulse_ps"] * 1e-12)
    more |= constants
    nodes = parallel(lambda number: bias_node(corner, subfolder(folder, f"node_b{number}"), number, plan["preset"]),
                     [(number,) for number in range(8)])
    for number, node in enumerate(nodes):
        more[f"vbp_pole_b{number}_mhz"] = node["vbp_pole"] / 1e6
        more[f"r_vbp_b{number}_ohm"] = node["r_vbp"]
        more[f"vbp_offset_b{number}_mv"] = node["offset"] * 1e3
        more[f"kick_dn_b{number}_mv"] = node["kick_dn"] * 1e3
    more["vbp_pole_mhz"] = min(node["vbp_pole"] for node in nodes) / 1e6

    # Model rows
    more |= dynamics_figures(loops)
    more["bias_start_us"] = bias_start(corner, folder, band) * 1e6
    more |= lock_time(folder, core_parameters(corner, plan, loops, more["bias_start_us"] * 1e-6))
    if corner.name in JITTER_CORNERS:
        more |= jitter_figures(corner, folder, loops[12])

    # Temperature hold and divider
    more |= band_hold(corner, folder, start=band)
    more |= divider_check(corner, folder, figures["range_high_mhz"])

    more["blocks_cpu_min"] = cpu_minutes()
    log_cpu("blocks", corner)
    print_figures(more)
    log(f"blocks at {corner.name}: band {band} holds {F_REF * 12 / 1e6:.0f} MHz, preset {100 * margin:+.1f}% off, "
        f"{more['blocks_cpu_min']:.1f} CPU-minutes")
