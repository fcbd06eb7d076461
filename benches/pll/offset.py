import numpy as np

import measure

from pll.common import (F_REF, RATIO_CODES, THERM, BenchError, band_lines, deck_head, log, nodeset_lines, parallel, pwl,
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

def offset_run(corner, folder, ratio, band, v_lock, state):
    """The PFD with its lock sampler, the main pump and the replica bias with its second pump, vctrl held at v_lock
    and ref and fb edges exactly aligned. The ring is left out, since the pumps need only vbn and vctrl.

    Returns the charge into vctrl of each measured cycle and the run's CPU seconds.
    """
    vdd = corner.vdd
    r1, r0 = RATIO_CODES[ratio]
    cycles = SETTLE_CYCLES + MEASURED_CYCLES
    edges = FIRST_EDGE + T_REF * np.arange(cycles)
    steps = [(0, 0)] + [point for edge in edges for point in ((edge - EDGE / 2, 1), (edge + T_REF / 2 - EDGE / 2, 0))]
    name = f"offset_n{ratio}"
    lines = deck_head(f"static offset, N = {ratio}, band {band}, vctrl {v_lock:.4f} V", corner, folder) + supply_lines(vdd) + [
        *band_lines(vdd, band), f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}", "vpd pd 0 0", "vstartup startup_en 0 0",
        f"vpfd_en pfd_en 0 {vdd}", f"vset vctrl 0 {v_lock:.6f}",
        # The current into vset rings from step to step under trap, and ngspice takes Euler steps at breakpoints, so
        # a trapezoidal sum of it afterwards is off by hundreds of aC. The simulator integrates it instead, by its
        # own rule at every step, into 1 pF at a gain of 1e6: one volt on charge is one aC.
        "fcharge 0 charge vset 1e6", "ccharge charge 0 1p", ".ic v(charge)=0",
        f"vref ref_source 0 {pwl(steps, vdd, EDGE)}", "rref ref_source ref 50",
        f"vfb fb_source 0 {pwl(steps, vdd, EDGE)}", "rfb fb_source fb 50",
        "xpfd vddd vss ref fb pfd_en up upb dn dnb up2 up2b dn2 dn2b phase_ok pfd",
        "xload_ok phase_ok vss cparasitic C=5f",
        f"xpump vdda vss up upb dn dnb vctrl vbn {THERM} r1 r0 pd charge_pump",
        f"xbias vdda vss vctrl vbn vbp {THERM} pd startup_en up2 up2b dn2 dn2b replica_bias",
        *nodeset_lines(state),
        # At the default truncation tolerance the cycles scattered by +-30 aC at tt. At 1.5 they lie within 2 aC of
        # a run at 0.5, for a third of its CPU.
        ".option method=trap", ".options trtol=1.5", f".tran 10p {edges[-1] + 3 * T_REF / 4 + 1e-9:.6e} 0 1n",
        ".save " + " ".join(NAMES),
        ".control", "run", "set wr_singlescale", "set numdgt=15", f"wrdata {name}.txt {' '.join(NAMES)}", ".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, name, 10)
    waves = measure.read_wrdata(folder / f"{name}.txt", NAMES, single_scale=True)
    t, charge = waves["v(charge)"]
    ref = measure.crossings(*waves["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(*waves["v(fb)"], vdd / 2, "rise")
    if ref.size != cycles or fb.size != cycles or np.max(np.abs(fb - ref)) > 1e-12:
        raise BenchError(f"the offset deck at N = {ratio} did not give {cycles} aligned edge pairs")
    charges = cycle_charges(t, charge * 1e-18, ref[SETTLE_CYCLES:])
    log(f"static offset at N = {ratio}, {corner.name}: {1e18 * np.mean(charges):.1f} aC a cycle "
        f"({', '.join(f'{1e18 * value:.1f}' for value in charges)}), {cpu:.1f} s of CPU")
    return charges, cpu


def offset_check(corner, folder, plan, points, pumps):
    """Static offset at each ratio's locked point: points from operating_points, pumps the main pump at each
    (band, v_lock, ratio), and the plan's pump sweeps for the bias's nets there."""
    ratios = sorted(points)
    states = {ratio: bias_state(plan["pumps"][(points[ratio]["band"], 12)], points[ratio]["v_lock"]) for ratio in ratios}
    found = parallel(lambda ratio: offset_run(corner, folder, ratio, points[ratio]["band"], points[ratio]["v_lock"],
                                              states[ratio]), [(ratio,) for ratio in ratios])
    figures, offsets = {}, {}
    for ratio, (charges, _) in zip(ratios, found):
        i_up = pumps[(points[ratio]["band"], points[ratio]["v_lock"], ratio)]["up"]
        offsets[ratio] = static_offset(charges, i_up)
        figures[f"static_charge_n{ratio}_ac"] = 1e18 * float(np.mean(charges))
        figures[f"static_offset_n{ratio}_ps"] = 1e12 * offsets[ratio]
    figures["static_offset_ps"] = 1e12 * worst_offset(offsets)
    figures["static_offset_cpu_s"] = sum(cpu for _, cpu in found)
    return figures
