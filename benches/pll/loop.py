import json
import math
import resource
import sys

import numpy as np

import measure

from pll.bias import STEP_AT, pole_frequency, step_pole
from pll.common import (F_REF, RATIO_CODES, SERIALIZER_LOAD, T_REF, THERM, BenchError, band_lines, corner_from_environment,
                        echo_values, log, log_cpu, in_turn, print_figures, pwl, run_folder, run_ngspice, supply_lines,
                        therm_code)
from pll import power
from pll.gain import path_gains
from pll.model_rows import gain_figures, kick_scales, loop_constants
from pll.offset import charge_run
from pll.fit import ROOT, deck_head, fit, frequency, ring_start, ring_terms, stand_ins, start_angle, vbn_gain, vbp_gain

sys.path.insert(0, str(ROOT))
from model.loop import static_offset, step_response  # noqa: E402

STEP = 0.5e-9
START_ERROR = 2e-9
BAND = 20e-12
FINAL_CYCLES = 10

# Settling run timing from t = 0, where the deck's operating point holds the preset
T_CLOSE = 2e-9
FIRST_REFERENCE = 5e-9
# The step comes after the 3 us limit and the ten cycles of the settled mean, so that a settle time
# up to 3.1 us can be read. The step response falls to a fifth or less within five cycles at tt and ss, so 25
# cycles hold all of it.
STEP_AFTER_CLOSE = 3.3e-6
AFTER_STEP = 0.5e-6

# Transistor runs: ten reference cycles, the step on the sixth reference edge. The ripple run puts a 24 mV sine at
# 10 MHz (48 mV peak to peak) on vdda and vddd together, from t = 0.
CYCLES = 10
MOVED_EDGE = 5
RIPPLE = 24e-3
F_RIPPLE = 10e6

# Time steps, as points a ring period at N. Against runs at 100 points, the settling run at 50 keeps its settle
# time within 20 ns, its offset within 2.9 ps and its step response within 2.7 ps at tt, and at 40 points it misses
# three of these by more than a tenth of their rows' margins. The transistor runs take about 6100 accepted points
# at any limit of 33 points or fewer, so a longer limit only adds rejected points and iterations, and 50 points costs
# no more than 33. At 33 points their step response at tt strayed by up to 35 ps from the run at 50 points, which
# stays within 6.3 ps of a run at 200, because the transistor ring's own frequency moves with the step
# (doc/attempts/ci_cpu.md).
SETTLE_POINTS = 50
TRANSISTOR_POINTS = 50
WAVES = ["v(ref_clk)", "v(xcore.refb)", "v(fb)", "v(ph0)", "v(xcore.vctrl)", "v(xcore.vbp)", "i(vdda)", "i(vddd)"]
CORE = ROOT / "design/sylvan_tick_core.spice"


def time_step(ratio, points):
    return 1 / (points * ratio * F_REF)


# MEASUREMENT

def cycle_errors(times, errors, first_edge, period):
    """{reference edge index: phase error}, counting whole periods from the reference edge at first_edge."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or not times.size:
        raise measure.MeasureError("edge times and phase errors must be equal, non-empty 1-D arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))) or period <= 0:
        raise measure.MeasureError("edge times and phase errors must be finite, with a positive period")
    index = np.rint((times - first_edge) / period).astype(int)
    if np.any(np.abs(times - first_edge - index * period) > period / 4) or np.unique(index).size != index.size:
        raise measure.MeasureError("reference edges do not fall one a period")
    return dict(zip(index.tolist(), errors.tolist()))


def step_difference(with_step, without_step, first_moved):
    """Indices from first_moved on and the phase error of the run with the step less that of the run without."""
    common = sorted(index for index in with_step if index >= first_moved and index in without_step)
    if not common or common[0] != first_moved:
        raise measure.MeasureError(f"edge {first_moved}, the first moved one, is missing from a run")
    if common != list(range(first_moved, common[-1] + 1)):
        raise measure.MeasureError("a run lost an edge pair after the step")
    return np.array(common), np.array([with_step[index] - without_step[index] for index in common])


def count_errors(fb_edges, ph0_edges, ratio):
    """Divided-clock periods that do not hold exactly ratio ph0 rising edges, over the periods ph0 covers."""
    fb, ph0 = (np.asarray(edges, dtype=float) for edges in (fb_edges, ph0_edges))
    for name, edges in (("fb", fb), ("ph0", ph0)):
        if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise measure.MeasureError(f"{name} edges must be two or more finite, increasing times")
    if ratio < 1:
        raise measure.MeasureError("the ratio must be positive")
    periods = [(a, b) for a, b in zip(fb[:-1], fb[1:]) if a >= ph0[0] and b <= ph0[-1]]
    if not periods:
        raise measure.MeasureError("no divided-clock period lies inside the ph0 record")
    counts = [np.count_nonzero((ph0 > a) & (ph0 <= b)) for a, b in periods]
    return sum(count != ratio for count in counts), len(counts)


def ripple_jitter_pp(plain, rippled, start, stop):
    """Peak-to-peak of the ripple run's ph0 edges less the plain run's, pairing the edges between start and stop in order.

    Both runs start from one state, so their edges pair in order and the difference is what the ripple alone moves,
    however far the ripple pulls the ring. Counts inside the window that differ by more than one edge mean a run lost
    or gained edges, which fails.
    """
    plain, rippled = (np.asarray(edges, dtype=float) for edges in (plain, rippled))
    for name, edges in (("plain", plain), ("ripple", rippled)):
        if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise measure.MeasureError(f"the {name} run's ph0 edges must be three or more finite, increasing times")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise measure.MeasureError("the ripple window must be finite and end after it starts")
    before = np.count_nonzero(plain <= start), np.count_nonzero(rippled <= start)
    if before[0] != before[1]:
        raise measure.MeasureError(f"the runs hold {before[0]} and {before[1]} ph0 edges before the window")
    inside = [edges[(edges > start) & (edges <= stop)] for edges in (plain, rippled)]
    count = min(inside[0].size, inside[1].size)
    if abs(inside[0].size - inside[1].size) > 1 or count < 3:
        raise measure.MeasureError(f"the runs hold {inside[0].size} and {inside[1].size} ph0 edges in the window")
    return float(np.ptp(inside[1][:count] - inside[0][:count]))


def correction_sign(differences, vctrl_difference, step):
    """1 when the loop corrects a reference step the right way, else 0.

    differences is the phase error (fb less ref) with the step less that without, from the first moved edge on.
    A reference delayed by step first reads about -step, and the loop must then slow the ring, so vctrl rises
    and the difference moves back towards zero.
    """
    differences = np.asarray(differences, dtype=float)
    if differences.ndim != 1 or differences.size < 2 or not np.all(np.isfinite(differences)):
        raise measure.MeasureError("the step difference needs two or more finite cycles")
    if not math.isfinite(vctrl_difference) or not math.isfinite(step) or step == 0:
        raise measure.MeasureError("vctrl difference and step must be finite, the step not zero")
    if abs(differences[0] + step) > abs(step) / 2:
        raise measure.MeasureError(f"the first moved edge reads {differences[0] * 1e12:.0f} ps, not about {-step * 1e12:.0f} ps")
    phase_right = (differences[-1] - differences[0]) * step > 0
    vctrl_right = vctrl_difference * step > 0
    return int(phase_right and vctrl_right)


def path_skew(ref_pin, ref_pfd, ph0, fb, divider_delay):
    """Skew of each cycle: ref_clk pin to the PFD's reference input, less ph0 to the PFD's divided-clock input.

    The ph0 edge that clocks a divided edge is the one nearest divider_delay before it.
    """
    ref_pin, ref_pfd, ph0, fb = (np.asarray(edges, dtype=float) for edges in (ref_pin, ref_pfd, ph0, fb))
    for name, edges in (("ref_clk", ref_pin), ("reference", ref_pfd), ("ph0", ph0), ("fb", fb)):
        if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise measure.MeasureError(f"{name} edges must be two or more finite, increasing times")
    period = float(np.median(np.diff(ref_pfd)))
    ring_period = float(np.median(np.diff(ph0)))
    skews = []
    for edge in ref_pfd:
        before = ref_pin[ref_pin < edge]
        near = fb[np.abs(fb - edge) < period / 2]
        if not before.size or edge - before[-1] > period / 2 or not near.size:
            continue
        clocking = ph0[np.argmin(np.abs(near[0] - divider_delay - ph0))]
        if abs(near[0] - clocking - divider_delay) > ring_period / 2:
            continue
        skews.append((edge - before[-1]) - (near[0] - clocking))
    if not skews:
        raise measure.MeasureError("no cycle holds a ref_clk, reference, ph0 and fb edge together")
    return np.array(skews)


def model_error_pct(simulated, model, step):
    """Largest difference between the simulated and the model's step response, as a share of the step (%)."""
    simulated, model = np.asarray(simulated, dtype=float), np.asarray(model, dtype=float)
    if simulated.ndim != 1 or simulated.shape != model.shape or not simulated.size:
        raise measure.MeasureError("the simulated and model responses must be equal, non-empty 1-D arrays")
    if not (np.all(np.isfinite(simulated)) and np.all(np.isfinite(model))) or not math.isfinite(step) or step == 0:
        raise measure.MeasureError("responses and step must be finite, the step not zero")
    return float(100 * np.max(np.abs(simulated - model)) / abs(step))


def ring_edges(t, x, y, ratio):
    """Ring rising edges rebuilt from the divided oscillator's angle: one every 2 pi / ratio of angle."""
    t, x, y = (np.asarray(values, dtype=float) for values in (t, x, y))
    if not (t.shape == x.shape == y.shape) or t.size < 2:
        raise measure.MeasureError("time and the oscillator's x and y must be equal arrays of two or more points")
    cycles = ratio * np.unwrap(np.arctan2(y, x)) / (2 * np.pi)
    if np.any(np.diff(cycles) <= 0) or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("the oscillator's angle must advance with time")
    whole = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, t)


def locked_stretch(times, errors, band, cycles=FINAL_CYCLES):
    """Time from which every phase error to the end stays within band of the mean of the last cycles."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size < cycles or cycles < 1:
        raise measure.MeasureError(f"{times.size} cycles where {cycles} are needed")
    final = np.mean(errors[-cycles:])
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if not outside.size:
        return float(times[0])
    return float(times[min(outside[-1] + 1, times.size - 1)])


# REFERENCE

def reference_source(vdd, edges, period=T_REF, edge=100e-12):
    """A 50% reference with its rising crossings at the given times."""
    points = [(0.0, 0.0)]
    for time in edges:
        points += [(time - edge / 2, 0.0), (time + edge / 2, vdd), (time + period / 2 - edge / 2, vdd),
                   (time + period / 2 + edge / 2, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def cpu_now():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def held_controls(vdd, band, ratio):
    """Supplies, band, N-select, power-down and start-up lines that the loop's decks hold static."""
    r1, r0 = RATIO_CODES[ratio]
    return [*supply_lines(vdd), *band_lines(vdd, band), f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}",
            "vpd pd 0 0", "vstartup startup_en 0 0"]


# SETTLING RUN

def settling_run(corner, folder, behavioural, fitted, ratio, minutes):
    vdd = corner.vdd
    tstep = time_step(ratio, SETTLE_POINTS)
    t_step = T_CLOSE + STEP_AFTER_CLOSE
    edges = FIRST_REFERENCE + T_REF * np.arange(int((t_step + AFTER_STEP) / T_REF) + 1)
    edges = np.where(edges > t_step, edges + STEP, edges)
    first_moved = float(edges[edges > t_step][0])
    t_stop = first_moved + AFTER_STEP
    angle = start_angle(FIRST_REFERENCE + START_ERROR, fitted["f_preset"], ratio)
    terms = ring_terms(fitted)
    ring = " ".join(f"{key}={value:.9g}" for key, value in terms.items())
    lines = deck_head(f"sylvan-tick settling run, N = {ratio}, band {fitted['band']}, behavioural ring and divider fitted",
                      corner, folder, "settle", behavioural, sampler=False) + [
        *held_controls(vdd, fitted["band"], ratio),
        f"vpreset preset 0 {pwl([(0, 1), (T_CLOSE, 0)], vdd)}", f"vpfd_en pfd_en 0 {pwl([(0, 0), (T_CLOSE, 1)], vdd)}",
        f"vref ref_source 0 {reference_source(vdd, edges)}", "rref ref_source ref_clk 50",
        "* TRANSISTOR BLOCKS",
        "xref vddd vss ref_clk refb ref_buffer", "xrefn refn refb vddd vss sg13g2_inv_1",
        "xpfd vddd vss refb fb pfd_en up upb dn dnb up2 up2b dn2 dn2b phase_ok pfd",
        f"xpump vdda vss up upb dn dnb vctrl vbn {THERM} r1 r0 pd charge_pump",
        "xfilter vdda vss vctrl preset pd loop_filter",
        f"xbias vdda vss vctrl vbn vbp {THERM} pd startup_en up2 up2b dn2 dn2b replica_bias",
        "* BEHAVIOURAL RING AND DIVIDER, FITTED AT THIS CORNER",
        f"xring vdda vddd vss vbn vbp fb ring_divider {ring} ratio={ratio}",
        f".ic v(xring.x)={math.cos(angle):.9f} v(xring.y)={math.sin(angle):.9f}",
        ".option method=trap", f".tran {tstep:.4g} {t_stop:.6g} 0 {tstep:.4g}",
        ".save v(ref_clk) v(refb) v(fb) v(vctrl) v(vbn) v(vbp) v(xring.x) v(xring.y)",
        ".control", "run", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        "wrdata settle.txt v(ref_clk) v(refb) v(fb) v(vctrl) v(vbn) v(vbp) v(xring.x) v(xring.y)", ".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, "settle", minutes)

    names = ["v(ref_clk)", "v(refb)", "v(fb)", "v(vctrl)", "v(vbn)", "v(vbp)", "v(xring.x)", "v(xring.y)"]
    waves = measure.read_wrdata(folder / "settle.txt", names, single_scale=True)
    t = waves["v(refb)"][0]
    refb = measure.crossings(t, waves["v(refb)"][1], vdd / 2, "rise")
    fb = measure.crossings(t, waves["v(fb)"][1], vdd / 2, "rise")
    times, errors = measure.phase_errors(refb, fb)
    settle, mean = measure.settle_time(times, errors, T_CLOSE, first_moved, BAND, cycles=FINAL_CYCLES)
    before = times[times < first_moved][-FINAL_CYCLES:]
    window = (t >= before[0]) & (t <= before[-1] + T_REF)
    reference_delay = float(np.median(measure.edge_delays(edges[:20], refb)))

    moved = cycle_errors(times[times > first_moved], errors[times > first_moved], first_moved + reference_delay, T_REF)
    if 0 not in moved:
        raise BenchError("the settling run lost the first edge pair after the step")
    last = max(moved)
    response = np.array([moved.get(index, np.nan) for index in range(last + 1)]) - mean
    if not np.all(np.isfinite(response)):
        raise BenchError("the settling run lost an edge pair after the step")

    ring = ring_edges(t, waves["v(xring.x)"][1], waves["v(xring.y)"][1], ratio)
    locked = T_CLOSE + settle
    result = {"settle": settle, "offset": mean, "vctrl": float(np.mean(waves["v(vctrl)"][1][window])),
              "vbn": float(np.mean(waves["v(vbn)"][1][window])), "vbp": float(np.mean(waves["v(vbp)"][1][window])),
              "reference_delay": reference_delay, "response": response, "first_error": float(errors[0]),
              "ring_edges": ring[(ring >= locked) & (ring <= first_moved)], "locked_from": locked, "locked_to": first_moved,
              "cpu": cpu}
    log(f"settling run: first phase error {errors[0] * 1e12:.0f} ps, settled {settle * 1e6:.3f} us after CLOSE, "
        f"mean offset {mean * 1e12:.1f} ps at vctrl {result['vctrl']:.4f} V, reference buffer {reference_delay * 1e12:.0f} ps")
    return result


# BLOCK FIGURES FOR THE MODEL

def model_blocks(corner, folder, behavioural, fitted, ratio, vctrl, probe=2e-6, nudge=0.01):
    """Pump currents at N, the second pump's kicks into vbp and vbn, their resistances and poles and the capacitance on vctrl, at vctrl.

    The ring's gate load on vbn and vbp is the fitted stand-in's, as in the settling run.
    """
    vdd = corner.vdd
    terms = " ".join(f"{key}={value:.9g}" for key, value in ring_terms(fitted).items())
    lines = deck_head(f"loop blocks at vctrl {vctrl:.4f} V", corner, folder, "blocks", behavioural) + [
        *held_controls(vdd, fitted["band"], ratio), "vpreset preset 0 0", f"vset vctrl 0 {vctrl} ac 0", "iprobe vbp 0 0 ac 0", "iprobe_n vbn 0 0",
        "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
        "vup2 up2 0 0", f"vupb2 upb2 0 {vdd}", "vdn2 dn2 0 0", f"vdnb2 dnb2 0 {vdd}",
        f"xpump vdda vss up upb dn dnb vctrl vbn {THERM} r1 r0 pd charge_pump",
        "xfilter vdda vss vctrl preset pd loop_filter",
        f"xbias vdda vss vctrl vbn vbp {THERM} pd startup_en up2 upb2 dn2 dnb2 replica_bias",
        f"xring vdda vddd vss vbn vbp fb ring_divider {terms} ratio={ratio}",
        ".control",
        "op", "echo BLOCK $&i(vset) $&v(vbp) $&v(vbn)",
        f"alter vup = {vdd}", "alter vupb = 0", "op", "echo BLOCK $&i(vset) $&v(vbp) $&v(vbn)",
        "alter vup = 0", f"alter vupb = {vdd}", f"alter vdn = {vdd}", "alter vdnb = 0", "op",
        "echo BLOCK $&i(vset) $&v(vbp) $&v(vbn)", "alter vdn = 0", f"alter vdnb = {vdd}",
        f"alter vup2 = {vdd}", "alter vupb2 = 0", "op", "echo BLOCK $&i(vset) $&v(vbp) $&v(vbn)",
        "alter vup2 = 0", f"alter vupb2 = {vdd}", f"alter vdn2 = {vdd}", "alter vdnb2 = 0", "op",
        "echo BLOCK $&i(vset) $&v(vbp) $&v(vbn)", "alter vdn2 = 0", f"alter vdnb2 = {vdd}",
        f"alter iprobe = {probe}", "op", "echo BLOCK $&i(vset) $&v(vbp) $&v(vbn)", "alter iprobe = 0",
        f"alter iprobe_n = {probe}", "op", "echo BLOCK $&i(vset) $&v(vbp) $&v(vbn)", "alter iprobe_n = 0",
        f"alter vset = {vctrl - nudge}", "op", "echo BLOCK $&i(vset) $&v(vbp) $&v(vbn)",
        f"alter vset = {vctrl + nudge}", "op", "echo BLOCK $&i(vset) $&v(vbp) $&v(vbn)", f"alter vset = {vctrl}",
        "alter @iprobe[acmag] = 1", "ac dec 40 1meg 20g", "set wr_singlescale", "set numdgt=12",
        "wrdata vbp_node.txt mag(v(vbp))", "destroy all", "alter @iprobe[acmag] = 0",
        # The vbn kick is steered between vbn and a dummy, so the bias loop at vbni does not see it, and an .ac
        # probe on vbn would show that loop's impedance. Its pole is timed from UP switched on, as in the blocks bench.
        f"alter @vup2[pulse] = [ 0 {vdd} {STEP_AT} 20p 20p 1 2 ]", f"alter @vupb2[pulse] = [ {vdd} 0 {STEP_AT} 20p 20p 1 2 ]",
        "tran 20p 20n", "wrdata vbn_step.txt v(vbn)", "destroy all",
        "alter @iprobe[acmag] = 0", "alter @vset[acmag] = 1", "ac lin 1 1meg 1meg",
        "let load = -imag(i(vset))/(2*pi*1e6)", "echo LOAD $&load", ".endc", ".end"]
    text, cpu = run_ngspice("\n".join(lines) + "\n", folder, "blocks", 5)
    rows = echo_values(text, "BLOCK")
    if len(rows) != 9:
        raise BenchError(f"the block deck printed {len(rows)} operating points where 9 were expected")
    (idle, vbp, vbn), (up, _, _), (dn, _, _), (_, vbp_up, vbn_up), (_, vbp_dn, vbn_dn), (_, vbp_probe, _), \
        (_, _, vbn_probe), (_, vbp_low, vbn_low), (_, vbp_high, vbn_high) = rows
    r_vbp = (vbp - vbp_probe) / probe
    r_vbn = (vbn - vbn_probe) / probe
    # UP lowers vbp and raises vbn; both speed the ring.
    figures = {"i_up": idle - up, "i_dn": dn - idle, "r_vbp": r_vbp, "i2_up": (vbp - vbp_up) / r_vbp,
               "i2_dn": (vbp_dn - vbp) / r_vbp, "r_vbn": r_vbn, "i2n_up": (vbn_up - vbn) / r_vbn,
               "i2n_dn": (vbn - vbn_dn) / r_vbn, "c1": echo_values(text, "LOAD")[0][0], "vbn": vbn, "vbp": vbp}
    for name in ("i_up", "i_dn", "r_vbp", "i2_up", "i2_dn", "r_vbn", "i2n_up", "i2n_dn", "c1"):
        if not figures[name] > 0:
            raise BenchError(f"the block deck gives {name} = {figures[name]:.4g}, which must be positive")

    surface = fitted["surface"]
    figures["k_vco"] = float(frequency(surface, vbn_low, vbp_low) - frequency(surface, vbn_high, vbp_high)) / (2 * nudge)
    figures["k_vbp"] = -float(vbp_gain(surface, vbn, vbp))
    figures["k_vbn"] = float(vbn_gain(surface, vbn, vbp))
    f, z = measure.read_wrdata(folder / "vbp_node.txt", ["mag(v(vbp))"], single_scale=True)["mag(v(vbp))"]
    figures["vbp_pole"] = pole_frequency(f, z)
    t, v = measure.read_wrdata(folder / "vbn_step.txt", ["v(vbn)"], single_scale=True)["v(vbn)"]
    figures["vbn_pole"] = step_pole(t, v, STEP_AT, vbn_up - vbn)
    # K_vbp may come out negative on a low band; the model checks that the kicks together speed the ring on UP
    for name in ("k_vco", "k_vbn"):
        if not figures[name] > 0:
            raise BenchError(f"the fitted ring gives {name} = {figures[name]:.4g}, which must be positive")
    figures["cpu"] = cpu
    return figures


def model_constants(corner, folder, blocks, fitted, ratio, vctrl):
    """The model's constants at the settled vctrl through the blocks bench's builder, with each kick path's gain from
    the blocks bench's charge run on the fitted band at this vctrl (its PFD, pumps and bias on transistors)."""
    pump = {"up": blocks["i_up"], "dn": blocks["i_dn"]}
    vbp = {"i_up": blocks["i2_up"], "i_dn": blocks["i2_dn"], "r": blocks["r_vbp"], "pole": blocks["vbp_pole"]}
    vbn = {"i_up": blocks["i2n_up"], "i_dn": blocks["i2n_dn"], "r": blocks["r_vbn"], "pole": blocks["vbn_pole"]}
    run = charge_run(corner, folder, ratio, fitted["band"], vctrl, {"vbn": blocks["vbn"], "vbp": blocks["vbp"]})
    try:
        gains = path_gains(run, kick_scales(pump, vbp, vbn))
    except measure.MeasureError as error:
        raise BenchError(f"the pumps' gains at vctrl {vctrl:.4f} V: {error}") from None
    ring = {name: blocks[name] for name in ("k_vco", "k_vbp", "k_vbn")}
    return loop_constants(ratio, ring, pump, vbp, vbn, gains, c1=blocks["c1"]), run["cpu"]


def model_response(parameters, cycles):
    return step_response(parameters, STEP, cycles) - static_offset(parameters)


# TRANSISTOR RUNS

def transistor_deck(corner, folder, behavioural, fitted, ratio, vctrl, reference, t_release, t_stop, name, pfd_on=True,
                    ripple=0.0, meters=None):
    """The whole core on transistors from the fit's lock point, the core's controls held at their LOCKED values.

    With pfd_on False the PFD stays disabled, as in the start run. ripple is the amplitude of the sine on vdda and vddd.
    meters, from power.metered_core, runs the metered copy of the core (core_metered.spice) and saves its currents.
    """
    vdd = corner.vdd
    r1, r0 = RATIO_CODES[ratio]
    tstep = time_step(ratio, TRANSISTOR_POINTS)
    supplies = supply_lines(vdd) if not ripple else [
        f"vdda vdda 0 sin({vdd} {ripple:.4g} {F_RIPPLE:.4g})", f"vddd vddd 0 sin({vdd} {ripple:.4g} {F_RIPPLE:.4g})", "vss vss 0 0"]
    pfd_en = pwl([(0, 0), (0.5e-9, 1)], vdd) if pfd_on else "0"
    saved = " ".join(WAVES + [power.vector(source) for source in (meters or {}).values()])
    core = "sylvan_tick_core_metered" if meters else "sylvan_tick_core"
    lines = deck_head(f"sylvan-tick transistor loop, N = {ratio}, band {fitted['band']}", corner, folder, name,
                      behavioural, extra=(), ring_terms=ring_terms(fitted), core=True) + [
        *([f'.include "{(folder / "core_metered.spice").resolve()}"'] if meters else []),
        *supplies,
        f"vref ref_source 0 {reference}", "rref ref_source ref_clk 50",
        "vpd pd 0 0", "vbypass bypass 0 0", "vstartup startup_en 0 0", "vpreset preset 0 0",
        f"vpfd_en pfd_en 0 {pfd_en}",
        f"vdiv_rst div_rst 0 {pwl([(0, 1), (t_release, 0)], vdd)}",
        *(f"vt{k} t{k} 0 {vdd * bit}" for k, bit in enumerate(therm_code(fitted["band"]))),
        f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}",
        "xcore vdda vddd vss ref_clk pd bypass startup_en preset pfd_en div_rst " + " ".join(f"t{k}" for k in range(7)),
        f"+ r1 r0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb phase_ok {core}",
        "* SERIALIZER LOADS",
        *(f"xload{k} ph{k} vss cparasitic C={SERIALIZER_LOAD:.4g}" for k in range(8)),
        f".ic v(xcore.vctrl)={vctrl:.6f}", ring_start("xcore.", vdd, behavioural),
        ".option method=trap", f".tran {tstep:.4g} {t_stop:.6g} 0 {tstep:.4g}",
        f".save {saved}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        f"wrdata {name}.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_waves(folder, name, vdd, meters=None):
    names = WAVES + [power.vector(source) for source in (meters or {}).values()]
    waves = measure.read_wrdata(folder / f"{name}.txt", names, single_scale=True)
    t = waves["v(fb)"][0]
    edges = {}
    for key, vector in (("pin", "v(ref_clk)"), ("ref", "v(xcore.refb)"), ("fb", "v(fb)"), ("ph0", "v(ph0)")):
        try:
            edges[key] = measure.crossings(t, waves[vector][1], vdd / 2, "rise")
        except measure.MeasureError:
            edges[key] = np.array([])
    return t, waves, edges


def start_run(corner, folder, behavioural, fitted, ratio, vctrl, t_release, minutes, length=40e-9):
    """The divider's first edge and the reference path's delay, from the transistor deck with the PFD disabled.

    The divider's first edge after release depends on its state in reset and on the ring's first cycles, so it is
    taken from the same circuit as the transistor runs. Two reference edges give the delay from the source to refb.
    """
    vdd = corner.vdd
    probes = FIRST_REFERENCE + T_REF * np.arange(2)
    deck = transistor_deck(corner, folder, behavioural, fitted, ratio, vctrl, reference_source(vdd, probes), t_release,
                           length, "start", pfd_on=False)
    _, cpu = run_ngspice(deck, folder, "start", minutes)
    _, _, edges = transistor_waves(folder, "start", vdd)
    fb = edges["fb"][edges["fb"] > t_release]
    if not fb.size:
        raise BenchError(f"the divider gives no edge within {length * 1e9:.0f} ns of the ring's start")
    if edges["ref"].size != probes.size:
        raise BenchError(f"the reference buffer gave {edges['ref'].size} edges for {probes.size}")
    reference_delay = float(np.median(measure.edge_delays(probes, edges["ref"])))
    return edges["ph0"], fb, reference_delay, cpu


def transistor_runs(corner, folder, behavioural, fitted, ratio, minutes):
    """Ten reference cycles from the fit's lock point: plain, with the step, and with supply ripple.

    The reference's edges reach the PFD on the divider's, as they would with no static offset, so each run starts
    with the phase error that the transistors' own offset and the fitted ring's error give it. The step and ripple
    runs less the plain run cancel that start.
    """
    vdd = corner.vdd
    vctrl = fitted["v_lock"]
    # Release 0.7 of a cycle before the third ph0 edge after 4 ns, from the fitted ring's period
    ring_period = 1 / frequency(fitted["surface"], fitted["vbn_lock"], fitted["vbp_lock"])
    t_release = 4e-9 + 2.3 * ring_period
    ph0, fb, reference_delay, start_cpu = start_run(corner, folder, behavioural, fitted, ratio, vctrl, t_release, minutes)
    ring_period = float(np.median(np.diff(ph0[-6:])))
    first_fb = float(fb[0])
    edges = first_fb - reference_delay + T_REF * np.arange(CYCLES + 1)
    t_stop = edges[-1] + STEP + 3e-9
    counted = np.count_nonzero((ph0 > t_release) & (ph0 < first_fb))
    log(f"transistor runs: ring {1e-6 / ring_period:.1f} MHz at vctrl {vctrl:.4f} V, divider released at "
        f"{t_release * 1e9:.2f} ns, first fb edge at {first_fb * 1e9:.2f} ns, {counted} ph0 edges after release, "
        f"reference path {reference_delay * 1e12:.0f} ps")

    # The plain run meters each block's supplies.
    metered, meters = power.metered_core(CORE.read_text())
    (folder / "core_metered.spice").write_text(metered)
    decks = []
    for name, shift, ripple in (("plain", 0.0, 0.0), ("step", STEP, 0.0), ("ripple", 0.0, RIPPLE)):
        moved = np.where(np.arange(edges.size) >= MOVED_EDGE, edges + shift, edges)
        decks.append((name, transistor_deck(corner, folder, behavioural, fitted, ratio, vctrl,
                                            reference_source(vdd, moved), t_release, t_stop, name, ripple=ripple,
                                            meters=meters if name == "plain" else None)))
    seconds = in_turn(lambda name, deck: run_ngspice(deck, folder, name, minutes)[1], decks)

    runs = {}
    for name, _ in decks:
        t, waves, found = transistor_waves(folder, name, vdd, meters if name == "plain" else None)
        for key in ("pin", "ref", "fb", "ph0"):
            if found[key].size < 2:
                raise BenchError(f"the {name} transistor run gives {found[key].size} {key} edges")
        times, errors = measure.phase_errors(found["ref"], found["fb"])
        runs[name] = {"t": t, "waves": waves, "edges": found, "times": times, "errors": errors,
                      "cycles": cycle_errors(times, errors, found["ref"][0], T_REF)}

    plain, step, rippled = runs["plain"], runs["step"], runs["ripple"]
    indices, difference = step_difference(step["cycles"], plain["cycles"], MOVED_EDGE)
    late = plain["t"] >= t_stop - 2e-9
    grid = plain["t"][late]
    vctrl_difference = float(np.mean(np.interp(grid, step["t"], step["waves"]["v(xcore.vctrl)"][1])
                                     - plain["waves"]["v(xcore.vctrl)"][1][late]))
    sign = correction_sign(difference, vctrl_difference, STEP)
    errors_count = [count_errors(run["edges"]["fb"], run["edges"]["ph0"], ratio) for run in (plain, step)]
    # The first divided edge comes out of reset, so it is left out.
    skews = path_skew(plain["edges"]["pin"], plain["edges"]["ref"], plain["edges"]["ph0"], plain["edges"]["fb"][1:],
                      fitted["divider"]["divider_delay"])
    window = (edges[-1] - 5 * T_REF, edges[-1])
    supplies = {vector: measure.average_power(plain["t"], vdd, plain["waves"][vector][1], *window, source_current=True)
                for vector in ("i(vdda)", "i(vddd)")}
    blocks = power.block_power(plain["t"], vdd, {key: wave[1] for key, wave in plain["waves"].items()}, meters, *window)
    # The meters must account for what the supplies deliver, less the serializer loads' and sources' share.
    if abs(power.total(blocks) - sum(supplies.values())) > 0.02 * sum(supplies.values()):
        raise BenchError(f"the blocks draw {power.total(blocks) * 1e3:.3f} mW against the supplies' "
                         f"{sum(supplies.values()) * 1e3:.3f} mW")
    ripple_pp = ripple_jitter_pp(plain["edges"]["ph0"], rippled["edges"]["ph0"], first_fb, edges[-1])
    stretch_from = locked_stretch(plain["times"], plain["errors"], BAND, cycles=5)
    log(f"transistor runs: first error {plain['errors'][0] * 1e12:.0f} ps, step difference "
        f"{', '.join(f'{value * 1e12:.0f}' for value in difference)} ps, vctrl difference {vctrl_difference * 1e3:.2f} mV, "
        f"count errors {errors_count[0][0]} of {errors_count[0][1]} and {errors_count[1][0]} of {errors_count[1][1]}, "
        f"path skew {np.mean(skews) * 1e12:.1f} ps (spread {np.ptp(skews) * 1e12:.1f} ps over {skews.size} edges), "
        f"ripple {ripple_pp * 1e12:.1f} ps peak to peak on ph0, power {supplies['i(vdda)'] * 1e3:.3f} mW on vdda and "
        f"{supplies['i(vddd)'] * 1e3:.3f} mW on vddd")
    log(f"power by block and supply at {corner.name}, plain transistor run, last five reference cycles:")
    for line in power.table(blocks):
        log("  " + line)
    return {"difference": difference, "indices": indices, "vctrl_difference": vctrl_difference, "correction_sign": sign,
            "count_errors": errors_count[0][0] + errors_count[1][0], "periods": errors_count[0][1] + errors_count[1][1],
            "path_skew": float(np.mean(skews)), "power": sum(supplies.values()), "power_vdda": supplies["i(vdda)"],
            "power_vddd": supplies["i(vddd)"], "power_blocks": blocks, "ripple_pp": ripple_pp, "cpu": start_cpu + sum(seconds),
            "ph0": plain["edges"]["ph0"], "locked_from": stretch_from, "locked_to": float(plain["times"][-1])}


# BENCH

def loop(arguments):
    corner = corner_from_environment(arguments.corner)
    folder = run_folder(corner, "loop")
    ratio = arguments.ratio
    target = ratio * F_REF
    behavioural = stand_ins([name for name in arguments.behavioural.split(",") if name])
    log(f"loop at {corner.name}: stand-ins {', '.join(behavioural) or 'none'}; the settling run adds the fitted ring and divider")
    start = cpu_now()

    fitted = fit(corner, folder, behavioural, ratio, target, band=arguments.band)
    fit_cpu = cpu_now() - start

    # One ngspice process at a time: the settling run, the model's blocks at its settled vctrl, then the transistor runs
    settled = settling_run(corner, folder, behavioural, fitted, ratio, arguments.minutes)
    blocks = model_blocks(corner, folder, behavioural, fitted, ratio, settled["vctrl"])
    parameters, charge_cpu = model_constants(corner, folder, blocks, fitted, ratio, settled["vctrl"])
    transistor = transistor_runs(corner, folder, behavioural, fitted, ratio, arguments.minutes)

    first = model_error_pct(settled["response"], model_response(parameters, settled["response"].size), STEP)
    second = model_error_pct(transistor["difference"], model_response(parameters, transistor["difference"].size), STEP)
    log(f"model at {corner.name}: K_VCO {parameters.k_vco / 1e9:.3f} GHz/V, K_vbp {parameters.k_vbp / 1e9:.3f} GHz/V, "
        f"I_pump {parameters.i_pump * 1e6:.2f} uA, I2 {parameters.i_pump2 * 1e6:.2f} uA, r_vbp {parameters.r_vbp / 1e3:.2f} kohm, "
        f"vbp pole {parameters.vbp_pole_hz / 1e6:.0f} MHz, K_vbn {parameters.k_vbn / 1e9:.3f} GHz/V, "
        f"vbn kick {parameters.i_pump_vbn * 1e6:.2f} uA through {parameters.r_vbn:.0f} ohm, vbn pole {parameters.vbn_pole_hz / 1e6:.0f} MHz, "
        f"C on vctrl {parameters.c1 * 1e12:.2f} pF, gains at small errors {parameters.gain_main:.2f} (main pump, spread "
        f"{parameters.spread_main * 1e12:.0f} ps), {parameters.gain_vbp:.2f} and {parameters.gain_vbn:.2f} (second pump on vbp "
        f"and vbn, spreads {parameters.spread_vbp * 1e12:.0f} and {parameters.spread_vbn * 1e12:.0f} ps)")

    stretches = {"settling run (fitted behavioural ring)": (settled["locked_to"] - settled["locked_from"], settled["ring_edges"]),
                 "transistor run without the step": (transistor["locked_to"] - transistor["locked_from"],
                                                     transistor["ph0"][(transistor["ph0"] >= transistor["locked_from"])
                                                                       & (transistor["ph0"] <= transistor["locked_to"])])}
    spur_run = max(stretches, key=lambda name: stretches[name][0])
    spur = measure.reference_spur_dbc(stretches[spur_run][1], F_REF)

    figures = {"settle_us": settled["settle"] * 1e6,
               "phase_error_ps": abs(settled["offset"] + transistor["path_skew"]) * 1e12,
               "power_mw": transistor["power"] * 1e3,
               "model_error_pct": max(first, second),
               "count_errors": transistor["count_errors"],
               "correction_sign": transistor["correction_sign"],
               "reference_spur_dbc": spur,
               "ripple_jitter_pp_ps": transistor["ripple_pp"] * 1e12,
               "fit_cpu_min": fit_cpu / 60, "settle_cpu_min": settled["cpu"] / 60,
               "model_cpu_min": (blocks["cpu"] + charge_cpu) / 60, "transistor_cpu_min": transistor["cpu"] / 60,
               "loop_cpu_min": (cpu_now() - start) / 60,
               "band": fitted["band"], "settle_offset_ps": settled["offset"] * 1e12, "path_skew_ps": transistor["path_skew"] * 1e12,
               "power_vdda_mw": transistor["power_vdda"] * 1e3, "power_vddd_mw": transistor["power_vddd"] * 1e3,
               "model_error_settle_pct": first, "model_error_transistor_pct": second,
               "kvco_mhz_per_v": parameters.k_vco / 1e6, "kvbp_mhz_per_v": parameters.k_vbp / 1e6,
               "pump_ua": parameters.i_pump * 1e6, "pump2_ua": parameters.i_pump2 * 1e6,
               "vbp_pole_mhz": parameters.vbp_pole_hz / 1e6, "kvbn_mhz_per_v": parameters.k_vbn / 1e6,
               "pump_vbn_ua": parameters.i_pump_vbn * 1e6, "vbn_pole_mhz": parameters.vbn_pole_hz / 1e6,
               **gain_figures(ratio, parameters),
               "lock_vctrl_v": settled["vctrl"], "fit_lock_vctrl_v": fitted["v_lock"]}
    (folder / "loop.json").write_text(json.dumps({"figures": figures, "stand_ins": behavioural,
                                                  "settle_response_ps": (settled["response"] * 1e12).tolist(),
                                                  "transistor_difference_ps": (transistor["difference"] * 1e12).tolist(),
                                                  "spur_run": spur_run}, indent=1, default=float))
    transistors = ", ".join(name for name in ("ref_buffer", "pfd", "charge_pump", "replica_bias", "loop_filter")
                            if name not in behavioural) or "none"
    log(f"settle_us, the first model comparison and the offset in phase_error_ps: settling run, ring and divider "
        f"behavioural (fitted at {corner.name}), transistors: {transistors}")
    log(f"count_errors, correction_sign, power_mw, ripple_jitter_pp_ps, the path skew in phase_error_ps and the second "
        f"model comparison: transistor runs from the fit's lock point, stand-ins: {', '.join(behavioural) or 'none'}")
    log(f"reference_spur_dbc: {spur_run}, {stretches[spur_run][0] * 1e6:.2f} us locked")
    log(f"model_error_pct: settling run {first:.1f}%, transistor runs {second:.1f}%")
    if corner.name != "tt":
        log("power_mw is held at tt only")
    log(f"loop at {corner.name}: CPU minutes: fit {fit_cpu / 60:.1f}, settling run {figures['settle_cpu_min']:.1f}, "
        f"model's blocks and charge run {figures['model_cpu_min']:.1f}, start and transistor runs "
        f"{figures['transistor_cpu_min']:.1f}, whole bench {figures['loop_cpu_min']:.1f}")
    log_cpu("loop", corner)
    print_figures(figures)
