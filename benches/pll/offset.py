import numpy as np

import measure

from pll.common import (F_REF, RATIO_CODES, THERM, BenchError, band_lines, deck_head, log, nodeset_lines, pwl,
                        run_ngspice, supply_lines)
from pll.pump import bias_state

T_REF = 1 / F_REF
EDGE = 100e-12
FIRST_EDGE = 5e-9
# The extracted replica bias moves the cycle charge for three cycles from the deck's start (N = 8 at tt: -2.0, 15.3,
# 8.8, 12.0, 11.6 and 12.5 aC), so three cycles settle before the two that are measured.
SETTLE_CYCLES = 3
MEASURED_CYCLES = 2
STEADY = 0.1                         # each cycle within 10% of the mean charge or within STEADY_FLOOR of it
STEADY_FLOOR = 5e-18
NAMES = ["v(charge)", "v(ref)", "v(fb)"]


# CHARGE AND OFFSET

def cycle_charges(t, charge, edges, period=T_REF):
    """Charge (C) delivered into the held vctrl over each reference cycle, from the running integral of the current
    into vctrl, taken a quarter period before each edge and three quarters after, where the pump is quiet."""
    t, charge = measure._series(t, charge)
    edges = measure._edges(edges, 1, "reference edges")
    if not period > 0:
        raise measure.MeasureError("the period must be positive")
    starts, stops = edges - period / 4, edges + 3 * period / 4
    if starts[0] < t[0] or stops[-1] > t[-1]:
        raise measure.MeasureError("a cycle runs outside the waveform")
    return np.interp(stops, t, charge) - np.interp(starts, t, charge)


def static_offset(charges, i_up):
    """Static offset (s) from the charges of the measured cycles and the main pump's UP current.

    Negative charge is charge taken from vctrl, as UP takes it, so the loop settles with fb ahead of the reference
    by the offset's magnitude. The cycles must agree, or the run has not settled.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size < 2 or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("the offset needs two or more finite cycle charges")
    if not np.isfinite(i_up) or i_up <= 0:
        raise measure.MeasureError(f"the UP current must be positive, not {i_up:g} A")
    mean = float(np.mean(charges))
    spread = float(np.max(np.abs(charges - mean)))
    if spread > max(STEADY * abs(mean), STEADY_FLOOR):
        raise measure.MeasureError(f"the cycle charges are not steady: {1e18 * mean:.1f} aC, spread {1e18 * spread:.1f} aC")
    return mean / i_up


def worst_offset(offsets):
    """Magnitude of the largest of {ratio: offset}."""
    values = np.array(list(offsets.values()), dtype=float)
    if not values.size or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite offsets to choose from")
    return float(np.max(np.abs(values)))


# DECK

# After the aligned cycles, one fb offset a cycle for the pumps' gains (pll.gain): small errors of both signs, then
# larger ones for the spread over which the PFD's excess builds.
GAIN_ERRORS = (10e-12, -10e-12, 25e-12, -25e-12, 100e-12, -100e-12, 500e-12, -500e-12)
NAMES = ["v(charge)", "v(area_vbp)", "v(area_vbn)", "v(ref)", "v(fb)"]


def charge_run(corner, folder, ratio, band, v_lock, state, errors=GAIN_ERRORS):
    """The PFD with its lock sampler, the main pump and the replica bias with its second pump, vctrl held at v_lock,
    first with ref and fb edges exactly aligned and then with one fb offset a cycle (errors). The ring is left out,
    since the pumps need only vbn and vctrl, and vbp and vbn stay free.

    Returns {"aligned": charge into vctrl of each measured aligned cycle, "errors": fb less ref of every measured
    cycle, "charges": {"vctrl": charge, "vbp": area, "vbn": area} of every measured cycle, "cpu": CPU seconds}, where
    an area is the integral of the node's voltage less its operating point over the cycle (V s).
    """
    vdd = corner.vdd
    r1, r0 = RATIO_CODES[ratio]
    offsets = np.array([0.0] * (SETTLE_CYCLES + MEASURED_CYCLES) + list(errors))
    edges = FIRST_EDGE + T_REF * np.arange(offsets.size)
    ref_steps = [(0, 0)] + [point for edge in edges for point in ((edge - EDGE / 2, 1), (edge + T_REF / 2 - EDGE / 2, 0))]
    fb_steps = [(0, 0)] + [point for edge in edges + offsets
                           for point in ((edge - EDGE / 2, 1), (edge + T_REF / 2 - EDGE / 2, 0))]
    name = f"offset_n{ratio}"
    lines = deck_head(f"static offset and pump gains, N = {ratio}, band {band}, vctrl {v_lock:.4f} V", corner, folder) + supply_lines(vdd) + [
        *band_lines(vdd, band), f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}", "vpd pd 0 0", "vstartup startup_en 0 0",
        f"vpfd_en pfd_en 0 {vdd}", f"vset vctrl 0 {v_lock:.6f}",
        # The current into vset rings from step to step under trap, and ngspice takes Euler steps at breakpoints, so
        # a trapezoidal sum of it afterwards is off by hundreds of aC. The simulator integrates it instead, by its
        # own rule at every step, into 1 pF at a gain of 1e6: one volt on charge is one aC.
        "fcharge 0 charge vset 1e6", "ccharge charge 0 1p",
        # vbp and vbn less their operating points (held on their own sources after the op) integrate into 1 pF at
        # 1 A/V: one volt is 1 mV ns. Each integrator's 1 ohm leak keeps the op finite and is lifted for the transient.
        *(line for node in ("vbp", "vbn") for line in (f"vop_{node} op_{node} 0 0", f"garea_{node} 0 area_{node} {node} op_{node} 1",
                                                     f"carea_{node} area_{node} 0 1p")),
        *(f"rleak_{node} {node} 0 1" for node in ("charge", "area_vbp", "area_vbn")),
        f"vref ref_source 0 {pwl(ref_steps, vdd, EDGE)}", "rref ref_source ref 50",
        f"vfb fb_source 0 {pwl(fb_steps, vdd, EDGE)}", "rfb fb_source fb 50",
        "xpfd vddd vss ref fb pfd_en up upb dn dnb up2 up2b dn2 dn2b phase_ok pfd",
        "xload_ok phase_ok vss cparasitic C=5f",
        f"xpump vdda vss up upb dn dnb vctrl vbn {THERM} r1 r0 pd charge_pump",
        f"xbias vdda vss vctrl vbn vbp {THERM} pd startup_en up2 up2b dn2 dn2b replica_bias",
        *nodeset_lines(state), ".ic v(charge)=0 v(area_vbp)=0 v(area_vbn)=0",
        # At the default truncation tolerance the cycles scattered by +-30 aC at tt. At 1.5 they lie within 2 aC of
        # a run at 0.5, for a third of its CPU.
        ".option method=trap", ".options trtol=1.5",
        ".control", "op", 'set op_vbp = "$&v(vbp)"', 'set op_vbn = "$&v(vbn)"',
        "alter vop_vbp dc = $op_vbp", "alter vop_vbn dc = $op_vbn",
        *(f"alter rleak_{node} = 1e15" for node in ("charge", "area_vbp", "area_vbn")), "destroy all",
        f"tran 10p {edges[-1] + 3 * T_REF / 4 + 1e-9:.6e} 0 1n",
        "set wr_singlescale", "set numdgt=15", f"wrdata {name}.txt {' '.join(NAMES)}", ".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, name, 10)
    waves = measure.read_wrdata(folder / f"{name}.txt", NAMES, single_scale=True)
    ref = measure.crossings(*waves["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(*waves["v(fb)"], vdd / 2, "rise")
    if ref.size != offsets.size or fb.size != offsets.size:
        raise BenchError(f"the offset deck at N = {ratio} gave {ref.size} reference and {fb.size} fb edges for {offsets.size}")
    measured = ref[SETTLE_CYCLES:]
    found = (fb - ref)[SETTLE_CYCLES:]
    if np.max(np.abs(found - offsets[SETTLE_CYCLES:])) > 1e-12:
        raise BenchError(f"the offset deck's fb edges at N = {ratio} do not follow the planned offsets")
    # Each window is one period from its reference edge, so anything steady adds the same to every cycle.
    charges = {"vctrl": cycle_charges(*waves["v(charge)"], measured) * 1e-18,
               "vbp": cycle_charges(*waves["v(area_vbp)"], measured) * 1e-12,
               "vbn": cycle_charges(*waves["v(area_vbn)"], measured) * 1e-12}
    aligned = charges["vctrl"][:MEASURED_CYCLES]
    log(f"static offset at N = {ratio}, {corner.name}: {1e18 * np.mean(aligned):.1f} aC a cycle "
        f"({', '.join(f'{1e18 * value:.1f}' for value in aligned)}), {cpu:.1f} s of CPU")
    return {"aligned": aligned, "errors": found, "charges": charges, "cpu": cpu}


def offset_check(corner, folder, plan, points, pumps):
    """Static offset at each ratio's locked point: points from operating_points, pumps the main pump at each
    (band, v_lock, ratio), and the plan's pump sweeps for the bias's nets there.

    Returns the figures and {ratio: charge_run result}, whose offset cycles give the pumps' gains.
    """
    figures, offsets, runs = {}, {}, {}
    for ratio in sorted(points):
        band, v_lock = points[ratio]["band"], points[ratio]["v_lock"]
        runs[ratio] = charge_run(corner, folder, ratio, band, v_lock, bias_state(plan["pumps"][(band, 12)], v_lock))
        offsets[ratio] = static_offset(runs[ratio]["aligned"], pumps[(band, v_lock, ratio)]["up"])
        figures[f"static_charge_n{ratio}_ac"] = 1e18 * float(np.mean(runs[ratio]["aligned"]))
        figures[f"static_offset_n{ratio}_ps"] = 1e12 * offsets[ratio]
    figures["static_offset_ps"] = 1e12 * worst_offset(offsets)
    figures["static_offset_cpu_s"] = sum(run["cpu"] for run in runs.values())
    return figures, runs
