import numpy as np

import measure

from pll.common import (F_REF, RATIO_CODES, SERIALIZER_LOAD, BenchError, deck_head, inner_nodes, log, netlist_text,
                        pwl, run_ngspice, supply_lines)

CLOCK_EDGE = 40e-12
RESET_CYCLES = 6
STEADY_PERIODS = 3
STEPS = 20                           # a clock period; 40 moved no output edge by more than 3 ps at tt
# The ring's low level at lock at each corner, for the phase buffer's inputs
RING_LOW = {"tt": 0.65, "ss": 0.6, "ff": 0.7}


# CLOCKS

def clock_edges(period, first, count, gaps):
    """Rising edge times: one a period from `first`, with an extra pause before each rising edge index in `gaps`."""
    edges, time = [], first
    for index in range(count):
        time += gaps.get(index, 0.0)
        edges.append(time)
        time += period
    return np.array(edges)


def clock_points(rises, period):
    """(time, level) steps of a clock whose high phase lasts half a period after each rise."""
    points = [(0, 0)]
    for rise in rises:
        points += [(rise - CLOCK_EDGE / 2, 1), (rise + period / 2 - CLOCK_EDGE / 2, 0)]
    return points


def first_edge_count(clock_rises, release, out_rises, gap_edge, gap):
    """Input cycles from release to the first output edge, checked against the pauses.

    The clock pauses for `gap` before and after the rising edge `gap_edge`, so an
    output edge that falls in the pause after it was caused by that edge alone.
    Returns the number of clock rises after release up to the one that caused the
    first output edge, or raises when no output edge follows release.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    after = out_rises[out_rises > release]
    if not after.size:
        raise measure.MeasureError("no output edge after release")
    first = after[0]
    edge_time = clock_rises[gap_edge]
    if edge_time < first < edge_time + gap:
        cause = gap_edge
    else:
        # Outside the pause the cause is taken as the last clock rise at least 20 ps before the edge
        cause = int(np.searchsorted(clock_rises, first - 20e-12)) - 1
    return int(np.count_nonzero((clock_rises > release) & (clock_rises <= clock_rises[max(cause, 0)]))), first


def steady_periods(out_rises, count):
    """The last `count` output periods (s)."""
    periods = np.diff(out_rises)
    if periods.size < count:
        raise measure.MeasureError(f"{periods.size} output periods where {count} are needed")
    return periods[-count:]


# DIVIDER

def clock_pin_load(name, node):
    """A kit flip-flop's clock pin as its input inverter and the 5 fF that this drives inside the cell."""
    return [f"x{name} {name}_inside {node} vddd vss sg13g2_inv_1", f"x{name}_inside {name}_inside vss cparasitic C=5f"]


def divider_check(corner, folder, top_mhz, states=6, seed=7):
    """Counting at 1.25 times the top band's highest frequency from seeded power-up states, at N = 8, 10 and 12.

    Each ratio runs every state in one deck, one divider each, with reset held while the
    clock runs and released in the clock's low phase. The first output edge after release
    must come on the N-th clock rise, and the last periods must each hold N clock cycles.
    """
    if not 100 <= top_mhz <= 5000:
        raise BenchError(f"top band frequency {top_mhz} MHz is out of range")
    vdd = corner.vdd
    frequency = 1.25 * top_mhz * 1e6
    period = 1 / frequency
    nodes = inner_nodes(netlist_text(folder), "tspc_divider")
    generator = np.random.default_rng(seed)
    figures, failures, cases, cpu = {}, 0, 0, 0.0
    for ratio, (r1, r0) in RATIO_CODES.items():
        gap = max(4 * period, 1e-9)
        t_first = 0.3e-9
        release = t_first + (RESET_CYCLES + 0.75) * period
        gap_edge = RESET_CYCLES + ratio
        count = gap_edge + 1 + (STEADY_PERIODS + 1) * ratio + ratio // 2
        rises = clock_edges(period, t_first, count, {gap_edge: gap, gap_edge + 1: gap})
        t_end = rises[-1] + period
        lines = deck_head(f"divider, N = {ratio}, {states} power-up states", corner, folder) + supply_lines(vdd) + [
            f"vclk clk_source 0 {pwl(clock_points(rises, period), vdd, CLOCK_EDGE)}",
            f"vrst rst 0 {pwl([(0, 1), (release - CLOCK_EDGE / 2, 0)], vdd, CLOCK_EDGE)}",
            f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}"]
        initial = []
        for state in range(states):
            levels = generator.choice([0.0, vdd], size=len(nodes))
            lines += [f"rclk{state} clk_source clk{state} 50",
                      f"xdiv{state} vddd vss clk{state} rst r1 r0 out{state} tspc_divider",
                      *clock_pin_load(f"pfd{state}", f"out{state}"), *clock_pin_load(f"count{state}", f"out{state}"),
                      f"xwire{state} out{state} vss cparasitic C=20f"]
            initial += [f"v(xdiv{state}.{node})={level:g}" for node, level in zip(nodes, levels)]
        saved = " ".join(["v(clk0)"] + [f"v(out{state})" for state in range(states)])
        lines += [".ic " + " ".join(initial),
                  f".tran {period / STEPS:.4e} {t_end:.4e} 0 {period / STEPS:.4e} uic", f".save {saved}",
                  ".control", "run", "set wr_singlescale", "set numdgt=12", f"wrdata divider_{ratio}.txt {saved}",
                  ".endc", ".end"]
        _, seconds = run_ngspice("\n".join(lines) + "\n", folder, f"divider_{ratio}", 20)
        cpu += seconds
        names = saved.split()
        waves = measure.read_wrdata(folder / f"divider_{ratio}.txt", names, single_scale=True)
        clock = measure.crossings(*waves["v(clk0)"], vdd / 2, "rise")
        counts = []
        for state in range(states):
            t, out = waves[f"v(out{state})"]
            cases += 1
            held = out[(t > release / 2) & (t < release)]
            try:
                edges = measure.crossings(t, out, vdd / 2, "rise")
                first_count, first = first_edge_count(clock, release, edges, gap_edge, gap)
                periods = steady_periods(edges[edges > rises[gap_edge + 1]], STEADY_PERIODS)
                good = (first_count == ratio and np.allclose(periods, ratio * period, rtol=0.01)
                        and np.ptp(held) < 0.1 * vdd)
            except measure.MeasureError as error:
                log(f"divider: N = {ratio}, power-up state {state}: {error}")
                first_count, good = -1, False
            counts.append(first_count)
            if not good:
                failures += 1
                log(f"divider: N = {ratio}, power-up state {state} fails, first edge after {first_count} cycles")
        # Every state must give the same count, so the worst one is reported
        figures[f"divider_first_edge_cycles_n{ratio}"] = float(max(counts, key=lambda value: abs(value - ratio)))
    log(f"divider at {corner.name}, {frequency / 1e6:.0f} MHz: {cpu:.1f} s of CPU")
    return figures | {"divider_clock_mhz": frequency / 1e6, "divider_cases": cases, "divider_failures": failures}


# PATH SKEW

def skew_figures(ref_pin, ref_pfd, ph0, fb, period):
    """Edge-by-edge delays (s) of the reference path and of ph0 to fb, and their difference.

    Each reference pin edge is paired with the next buffered edge. Each fb edge is paired
    with the last ph0 edge before it, which must lie within half a ph0 period.
    """
    ref_delays = measure.edge_delays(ref_pin, ref_pfd)
    ph0 = np.asarray(ph0, dtype=float)
    fb = np.asarray(fb, dtype=float)
    fb = fb[fb > ph0[0]]
    if not fb.size:
        raise measure.MeasureError("no fb edge after the first ph0 edge")
    cause = ph0[np.searchsorted(ph0, fb) - 1]
    fb_delays = fb - cause
    if np.any(fb_delays >= period / 2):
        raise measure.MeasureError("an fb edge lies more than half a ph0 period after its ph0 edge")
    if np.ptp(ref_delays) > 5e-12 or np.ptp(fb_delays) > 5e-12:
        raise measure.MeasureError("the delays change from edge to edge by more than 5 ps")
    return {"path_skew_ps": 1e12 * (np.mean(ref_delays) - np.mean(fb_delays)),
            "ref_path_ps": 1e12 * float(np.mean(ref_delays)), "fb_path_ps": 1e12 * float(np.mean(fb_delays))}


def path_skew(corner, folder, ratio=12):
    """ref_clk pin to the PFD's reference input, less ph0 to its fb input, in lock at N = 12.

    The reference path carries the core's loads on refb: the PFD, the inverter to refn,
    the bypass inputs of the phase buffers, the logic clock and the wire. ph0 comes from
    a phase buffer driven like the ring, loaded by a serializer and the divider, and fb
    carries the PFD, the Gray counter's clock and the wire.
    """
    vdd = corner.vdd
    low = RING_LOW.get(corner.process)
    if low is None:
        raise BenchError(f"no ring level for process {corner.process}")
    r1, r0 = RATIO_CODES[ratio]
    period = 1 / (ratio * F_REF)
    edge = 100e-12
    cycles = 3
    t_release = 2e-9
    # ph0 is placed so that fb reaches the PFD near the buffered reference, as in lock
    t_ref = 5e-9
    t_ph0 = t_ref - (ratio - 1) * period
    while t_ph0 < t_release + 0.3 * period:
        t_ph0 += period
    t_end = t_ref + cycles * ratio * period + 2e-9
    ring = f"{period / 2 - edge:.4e} {period:.4e}"
    lines = deck_head(f"path skew, N = {ratio}", corner, folder) + supply_lines(vdd) + [
        # REFERENCE PATH
        f"vref ref_source 0 pulse(0 {vdd} {t_ref - edge / 2:.4e} {edge} {edge} {1 / F_REF / 2 - edge:.4e} {1 / F_REF:.4e})",
        "rref ref_source ref_clk 50",
        "xref vddd vss ref_clk refb ref_buffer",
        "xrefn refn refb vddd vss sg13g2_inv_1",
        "xlogic logic_q logic_qn refb vddd vddd vddd vss sg13g2_dfrbp_1",
        "xref_wire refb vss cparasitic C=20f",
        # RING PHASES AND BUFFERS
        f"vp0 p0_source 0 pulse({low} {vdd} {t_ph0 - edge:.4e} {edge} {edge} {ring})",
        f"vp4 p4_source 0 pulse({vdd} {low} {t_ph0 - edge:.4e} {edge} {edge} {ring})",
        "rp0 p0_source p0 100", "rp4 p4_source p4 100",
        "vbyp bypass 0 0", f"vstill_p still_p 0 {vdd}", f"vstill_n still_n 0 {low}",
        "xbuf0 vddd vss p0 p4 refb bypass vss ph0 phase_buffer",
        *(f"xbuf{k} vddd vss still_p still_n refb bypass vss ph{k} phase_buffer" for k in (1, 2, 3)),
        *(f"xbuf{k} vddd vss still_p still_n refn bypass vss ph{k} phase_buffer" for k in (4, 5, 6, 7)),
        f"xserializer ph0 vss cparasitic C={SERIALIZER_LOAD:.4g}",
        # DIVIDER AND PFD
        f"vrst div_rst 0 {pwl([(0, 1), (t_release, 0)], vdd)}", f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}",
        "xdiv vddd vss ph0 div_rst r1 r0 fb tspc_divider",
        "xcount count count_n fb vddd vddd vddd vss sg13g2_dfrbp_1",
        "xfb_wire fb vss cparasitic C=20f",
        f"ven pfd_en 0 {vdd}",
        "xpfd vddd vss refb fb pfd_en up upb dn dnb up2 up2b dn2 dn2b phase_ok pfd",
        *(f"xload_{node} {node} vss cparasitic C=10f" for node in ("up", "upb", "dn", "dnb")),
        f".tran {period / 100:.4e} {t_end:.4e} 0 {period / 100:.4e}", ".save v(ref_clk) v(refb) v(ph0) v(fb)",
        ".control", "run", "set wr_singlescale", "set numdgt=12",
        "wrdata path_skew.txt v(ref_clk) v(refb) v(ph0) v(fb)", ".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, "path_skew", 20)
    log(f"path skew at {corner.name}: {cpu:.1f} s of CPU")
    names = ["v(ref_clk)", "v(refb)", "v(ph0)", "v(fb)"]
    waves = measure.read_wrdata(folder / "path_skew.txt", names, single_scale=True)
    edges = {name: measure.crossings(*waves[name], vdd / 2, "rise") for name in names}
    return skew_figures(edges["v(ref_clk)"], edges["v(refb)"], edges["v(ph0)"], edges["v(fb)"], period)
