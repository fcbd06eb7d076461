import json
import math
import resource
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

import measure

from pll.common import (BUFFER_INPUT, BenchError, RATIO_CODES, SERIALIZER_LOAD, THERM, T_REF, band_lines, deck_head, echo_values,
                        oscillator_lines, ring_start, run_ngspice, supply_lines)

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.loop import LoopParameters, ModelError  # noqa: E402
from model.noise import isf_from_kicks, jitter_by_source, ring_phase_noise  # noqa: E402

PHASES = 8
KICK_PHASES = 20
KICK_STEP = (3 - math.sqrt(5)) / 2   # golden-ratio steps, so that the phases stay spread when the period drifts
KICK_GAP = 1.25                      # least cycles between kicks
KICK_CHARGE = 1e-15
CHECK_CHARGE = 2e-15                 # a second kick at every fifth phase, for the linearity check
CHECK_EVERY = 5
KICK_RAMP = 5e-12
KICK_FLAT = 10e-12
STEPS_PER_CYCLE = 200
WARM_UP = 12e-9
SETTLE_CYCLES = 0.75                 # after a kick, before its shift is read
CYCLE_POINTS = 8                     # frozen points of one stage's cycle
NOISE_LOW, NOISE_HIGH = 1e3, 1e9
CONTROL_HIGH = 100e6
FIT_HIGH = 25e6                      # the bias and the pump roll off above the jitter band
EDGE_HIGH = 100e9


# NOISE SPECTRA

def fit_white_flicker(f, psd):
    """White level and flicker corner (Hz) of psd = white (1 + corner / f), fitted by least squares on relative error.

    The fit is linear in white and white * corner with weights 1 / psd, so a decade of large values does not
    outweigh a decade of small ones.
    """
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or psd.shape != f.shape or f.size < 4:
        raise measure.MeasureError("a spectrum needs matching 1-D frequency and density arrays of 4 or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise measure.MeasureError("the spectrum is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise measure.MeasureError("spectrum frequencies must be positive and increasing")
    if np.any(psd <= 0):
        raise measure.MeasureError("a noise density must be positive")
    basis = np.column_stack([np.ones_like(f), 1 / f]) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white <= 0:
        raise measure.MeasureError("the spectrum has no white floor")
    return float(white), float(max(flicker, 0.0) / white)


def integrate_psd(f, psd):
    """Integral of a one-sided density over its frequency span, as a power law between samples."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or psd.shape != f.shape or f.size < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise measure.MeasureError("a spectrum needs positive, increasing frequencies matching its densities")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise measure.MeasureError("a noise density must be finite and positive")
    ratio = f[1:] / f[:-1]
    slope = np.log(psd[1:] / psd[:-1]) / np.log(ratio)
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    area = np.where(flat, psd[:-1] * f[:-1] * np.log(ratio), psd[:-1] * f[:-1] * np.expm1(safe * np.log(ratio)) / safe)
    return float(np.sum(area))


# KICKED RING

def kick_shifts(reference_edges, kicked_edges, kick_times, period, settle=SETTLE_CYCLES, guard=KICK_RAMP + KICK_FLAT):
    """Shift (s) of the ring's edges that each kick causes, kicked less unkicked, positive when later.

    Each list pairs the crossings of one signal in the two runs. The offset between the runs is averaged over
    the edges from `settle` cycles after a kick to `guard` before the next kick, whose pulse has begun by then,
    and a kick's shift is the step in that offset. Returns (shifts, resolution), the resolution being the
    largest standard error of a window's mean.
    """
    if len(reference_edges) != len(kicked_edges) or not reference_edges:
        raise measure.MeasureError("the reference and kicked runs must give the same signals")
    kicks = measure._edges(kick_times, 1, "kick times")
    if not (period > 0 and math.isfinite(period)):
        raise measure.MeasureError("the period must be positive")
    times, offsets = [], []
    for reference, kicked in zip(reference_edges, kicked_edges):
        reference = measure._edges(reference, 2, "reference edges")
        kicked = measure._edges(kicked, 2, "kicked edges")
        index = np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)
        nearest = np.where(np.abs(kicked[index - 1] - reference) <= np.abs(kicked[index] - reference),
                           kicked[index - 1], kicked[index])
        offset = nearest - reference
        if np.any(np.abs(offset) > period / 4):
            raise measure.MeasureError("an edge of the kicked run lies over a quarter period from the reference")
        times.append(reference)
        offsets.append(offset)
    times = np.concatenate(times)
    offsets = np.concatenate(offsets)

    starts = np.concatenate([[kicks[0] - period], kicks + settle * period])
    ends = np.concatenate([kicks - guard, [times.max() + period]])
    means, errors = [], []
    for start, end in zip(starts, ends):
        window = offsets[(times >= start) & (times < end)]
        if window.size < 4:
            raise measure.MeasureError(f"{window.size} edges between {start:.4g} s and {end:.4g} s, where 4 are needed")
        means.append(window.mean())
        errors.append(window.std(ddof=1) / math.sqrt(window.size))
    return np.diff(means), float(max(errors))


def kick_waveform(kick_times, charges):
    """Trapezoidal current pulses (A) centred on the kick times, each carrying its charge (C)."""
    points = []
    for time, charge in zip(kick_times, charges):
        level = charge / (KICK_RAMP + KICK_FLAT)
        start = time - KICK_FLAT / 2 - KICK_RAMP
        points += [(start, 0.0), (start + KICK_RAMP, level), (start + KICK_RAMP + KICK_FLAT, level),
                   (start + 2 * KICK_RAMP + KICK_FLAT, 0.0)]
    return "pwl(0 0 " + " ".join(f"{time:.6e} {level:.6e}" for time, level in points) + ")"


def ring_parts(vdd):
    """Bias lines and ring lines of the oscillator with the ring sweep's phase loads, the ring as one cell."""
    lines = oscillator_lines(vdd, buffers=False)
    ring = [line for line in lines if line.split()[0].lower().startswith(("vring", "xring", "xinput"))]
    if not any(line.lower().startswith("xring") for line in ring):
        raise BenchError("the oscillator has no ring instance")
    phases = " ".join(f"p{k}" for k in range(PHASES))
    cell = [f".subckt kick_ring vdda vss vbn vbp {THERM} {phases}", *ring, ".ends kick_ring"]
    return [line for line in lines if line not in ring], cell


def differential_edges(waves, prefix, rise_only=False):
    edges = []
    for k in range(PHASES // 2):
        t, plus = waves[f"v({prefix}{k})"]
        difference = plus - waves[f"v({prefix}{k + 4})"][1]
        for edge in ("rise",) if rise_only else ("rise", "fall"):
            edges.append(measure.crossings(t, difference, 0.0, edge))
    return edges


def ring_deck(corner, folder, band, vctrl, t_stop, step, kick):
    """Two copies of the ring on one replica bias, r unkicked and k kicked on p0, from the same start.

    The bias carries both rings' gate load. A move of vbn or vbp that a kick causes reaches both rings, so that
    small part of the kick's effect drops out of the shift.
    """
    vdd = corner.vdd
    phases = " ".join(f"p{k}" for k in range(PHASES))
    bias, cell = ring_parts(vdd)
    lines = deck_head(f"ring kicks, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        ".options method=trap sparse", *cell, f"vset vset 0 {vctrl}", "rset vset vctrl 100", "cset vctrl 0 1p", *bias]
    saved = ["v(vbn)", "v(vbp)"]
    for copy in ("r", "k"):
        lines.append(f"x{copy} vdda vss vbn vbp {THERM} {phases.replace('p', copy)} kick_ring")
        saved += [f"v({copy}{k})" for k in range(PHASES)]
    lines += [f"ikick 0 k0 {kick}", ring_start(vdd, ("r", "k")), f".tran {step:.4e} {t_stop:.4e} 0 {step:.4e}",
              ".save " + " ".join(saved), ".control", "run", "set wr_singlescale", "set numdgt=12",
              f"wrdata ring_kicks.txt {' '.join(saved)}", ".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, "ring_kicks", 20)
    return measure.read_wrdata(folder / "ring_kicks.txt", saved, single_scale=True), cpu


def ring_isf(corner, folder, band, vctrl, f_target):
    """ISF of node p0 from kicks in one transient, against an unkicked copy of the ring in the same deck.

    Both copies share the time steps, so the numerical error of the crossing times largely cancels. The kicks
    are placed by the target period, and each one's phase is read afterwards from the unkicked copy.
    """
    period = 1 / f_target
    fractions, phases, charges = kick_plan()
    kick_times = kick_schedule(fractions, WARM_UP + period, period)
    t_stop = kick_times[-1] + 2 * period
    waves, cpu = ring_deck(corner, folder, band, vctrl, t_stop, period / STEPS_PER_CYCLE,
                           kick_waveform(kick_times, charges))

    reference = differential_edges(waves, "r")
    kicked = differential_edges(waves, "k")
    reference = [edges[edges > WARM_UP] for edges in reference]
    kicked = [edges[edges > WARM_UP] for edges in kicked]
    rising = reference[0]
    if rising.size < 4 or rising[0] > kick_times[0]:
        raise BenchError(f"the ring does not run at {vctrl:.3f} V on band {band}")
    period = float(np.mean(np.diff(rising)))
    if abs(period * f_target - 1) > 0.05:
        raise BenchError(f"the ring runs at {1e-6 / period:.0f} MHz at {vctrl:.3f} V on band {band}, "
                         f"not near {f_target / 1e6:.0f} MHz")
    shifts, resolution = kick_shifts(reference, kicked, kick_times, period)

    # Phase from the reference copy's rising crossing of p0 - p4
    previous = rising[np.searchsorted(rising, kick_times) - 1]
    phase_times = kick_times - previous

    t, p0 = waves["v(r0)"]
    cycle = (t >= rising[1]) & (t <= rising[-2])
    swing = float(p0[cycle].max() - p0[cycle].min())
    return {"period": period, "kick_times": kick_times, "phase_times": phase_times, "phases": phases, "charges": charges,
            "shifts": shifts, "resolution": resolution, "swing": swing, "waves": waves, "rising": rising, "cpu": cpu}


def kick_plan():
    """Cycle fraction, phase number and charge of each kick in order.

    Every fifth phase takes a larger kick right after its first, at the same fraction.
    """
    fractions, phases, charges = [], [], []
    for phase in range(KICK_PHASES):
        for charge in (KICK_CHARGE, CHECK_CHARGE) if phase % CHECK_EVERY == 0 else (KICK_CHARGE,):
            fractions.append(phase * KICK_STEP % 1)
            phases.append(phase)
            charges.append(charge)
    return np.array(fractions), np.array(phases), np.array(charges)


def kick_schedule(fractions, start, period, gap=KICK_GAP):
    """Kick times at the given fractions of the cycle after `start`, each the earliest at least `gap` cycles after
    the one before."""
    fractions = np.asarray(fractions, dtype=float)
    if fractions.ndim != 1 or not fractions.size or np.any(fractions < 0) or np.any(fractions >= 1):
        raise measure.MeasureError("kick phases must be fractions of a cycle in [0, 1)")
    if not period > 0 or not gap > 0:
        raise measure.MeasureError("the period and the gap must be positive")
    times, earliest = [], start
    for fraction in fractions:
        cycles = math.ceil((earliest - start) / period - fraction - 1e-9)
        times.append(start + (cycles + fraction) * period)
        earliest = times[-1] + gap * period
    return np.array(times)


def charge_linearity(small_shifts, large_shifts, ratio):
    """Slope of the larger kicks' shifts against the smaller ones' at the same phases, over the charge ratio.

    It reads 1 where the shift is linear in the charge. Returns (that slope, the largest departure from the
    linear shift over the largest shift of the smaller kicks).
    """
    small_shifts = np.asarray(small_shifts, dtype=float)
    large_shifts = np.asarray(large_shifts, dtype=float)
    if small_shifts.shape != large_shifts.shape or small_shifts.size < 2 or not ratio > 1:
        raise measure.MeasureError("the linearity check needs two or more pairs of kicks and a larger second charge")
    if not (np.all(np.isfinite(small_shifts)) and np.all(np.isfinite(large_shifts))):
        raise measure.MeasureError("a kick's shift is not finite")
    if not np.any(small_shifts):
        raise measure.MeasureError("the smaller kicks move no edge")
    scaled = large_shifts / ratio
    slope = float(np.dot(scaled, small_shifts) / np.dot(small_shifts, small_shifts))
    worst = float(np.max(np.abs(scaled - small_shifts)) / np.max(np.abs(small_shifts)))
    return slope, worst


def isf_figures(kicks, capacitance):
    """Gamma at each phase from its kicks, scaled to the smaller charge and averaged."""
    q_max = capacitance * kicks["swing"]
    phases, charges = kicks["phases"], kicks["charges"]
    scaled = kicks["shifts"] * KICK_CHARGE / charges
    # Pairs straddle the cycle's start now and then, so a phase takes its first kick's time, not a mean
    numbers = np.unique(phases)
    times = np.array([kicks["phase_times"][phases == number][0] for number in numbers])
    shifts = np.array([scaled[phases == number].mean() for number in numbers])
    isf = isf_from_kicks(times, shifts, kicks["period"], KICK_CHARGE, q_max)

    small = (charges == KICK_CHARGE) & np.isin(phases, phases[charges == CHECK_CHARGE])
    slope, worst = charge_linearity(kicks["shifts"][small], kicks["shifts"][charges == CHECK_CHARGE],
                                    CHECK_CHARGE / KICK_CHARGE)
    resolution = 2 * np.pi * kicks["resolution"] / kicks["period"] * q_max / KICK_CHARGE
    return {"gamma_rms": isf["gamma_rms"], "gamma_dc": isf["gamma_dc"], "q_max": q_max, "x": isf["x"],
            "gamma": isf["gamma"], "charge_ratio": slope, "charge_worst": worst, "isf_resolution": float(resolution)}


def cyclostationary_gamma(x, gamma, points_x, white):
    """Gamma_rms weighted by the node's white noise along the cycle, sqrt(mean(Gamma^2 S) / mean(S)).

    The frozen points' white levels are interpolated around the cycle to the ISF's phases, and both means are
    taken by trapezoids with the cycle closed at x = 1.
    """
    x, gamma = np.asarray(x, dtype=float), np.asarray(gamma, dtype=float)
    points_x, white = np.asarray(points_x, dtype=float), np.asarray(white, dtype=float)
    if x.shape != gamma.shape or points_x.shape != white.shape or x.size < 2 or points_x.size < 2:
        raise measure.MeasureError("the ISF and the noise along the cycle need matching arrays")
    if np.any(white <= 0) or not np.all(np.isfinite(white)) or not np.all(np.isfinite(gamma)):
        raise measure.MeasureError("the noise along the cycle must be finite and positive")
    order = np.argsort(x)
    closed_x = np.concatenate([x[order], [x[order][0] + 1]])
    closed_gamma = np.concatenate([gamma[order], [gamma[order][0]]])
    level = np.interp(closed_x, points_x, white, period=1.0)
    return math.sqrt(np.trapezoid(closed_gamma**2 * level, closed_x) / np.trapezoid(level, closed_x))


# FROZEN STAGE

def cycle_points(kicks, count=CYCLE_POINTS):
    """Voltages of stage 1 (inputs p7, p3 and outputs p0, p4) at evenly spaced points of one ring cycle from the
    rising crossing of p0 - p4, and the mean bias."""
    waves = kicks["waves"]
    rising = kicks["rising"]
    times = rising[-3] + kicks["period"] * np.arange(count) / count
    points = []
    for time in times:
        points.append({name: float(np.interp(time, *waves[f"v(r{k})"])) for name, k in
                       (("inp", 7), ("inn", 3), ("outp", 0), ("outn", 4))})
    bias = {name: float(np.mean(waves[f"v({name})"][1][waves[f"v({name})"][0] > WARM_UP])) for name in ("vbn", "vbp")}
    return points, bias


def stage_lines(points, bias, holds):
    """One stage a cycle point with its inputs held and the next stage and the phase load on its outputs."""
    lines = [f"vbn_hold vbn_hold 0 {bias['vbn']:.6f}", f"vbp_hold vbp_hold 0 {bias['vbp']:.6f}"]
    for m, point in enumerate(points):
        lines += [f"vinp{m} inp{m} 0 {point['inp']:.6f}", f"vinn{m} inn{m} 0 {point['inn']:.6f}",
                  f"xstage{m} vdda vss inp{m} inn{m} outp{m} outn{m} vbn_hold vbp_hold {THERM} delay_cell",
                  f"xnext{m} vdda vss outp{m} outn{m} nextp{m} nextn{m} vbn_hold vbp_hold {THERM} delay_cell",
                  *(f"xload{m}{node} {node}{m} vss cparasitic C={BUFFER_INPUT:.4g}" for node in ("outp", "outn", "nextp", "nextn"))]
        if holds is None:
            lines += [f"vholdp{m} outp{m} 0 {point['outp']:.6f}", f"vholdn{m} outn{m} 0 {point['outn']:.6f}"]
        else:
            lines += [f"iinj{m} outp{m} 0 dc {holds[m][0]:.9e} ac 1", f"iholdn{m} outn{m} 0 dc {holds[m][1]:.9e}"]
    return lines


def stage_noise(corner, folder, band, points, bias, f_osc):
    """Noise current of a ring output node (A^2/Hz), referred by .noise to a current source on the node.

    The outputs are held by current sources that carry what the held inputs and loads draw at that point of
    the cycle, which a first operating point with voltage holds gives. The same deck's ac run gives the node's
    capacitance at f_osc.
    """
    vdd = corner.vdd
    head = deck_head(f"frozen stage, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band)
    lines = head + [".options sparse", *stage_lines(points, bias, None), ".control", "op"]
    lines += [f"echo HOLD {m} $&i(vholdp{m}) $&i(vholdn{m})" for m in range(len(points))] + [".endc", ".end"]
    text, cpu = run_ngspice("\n".join(lines) + "\n", folder, "stage_hold", 5)
    rows = {int(row[0]): row[1:] for row in echo_values(text, "HOLD")}
    if sorted(rows) != list(range(len(points))):
        raise BenchError("the hold deck missed a cycle point")

    lines = head + [".options sparse", *stage_lines(points, bias, rows), ".control", "op"]
    lines += [f"echo HELD {m} $&v(outp{m}) $&v(outn{m})" for m in range(len(points))]
    lines += [f"ac lin 1 {f_osc:.6e} {f_osc:.6e}"]
    for m in range(len(points)):
        lines += [f"let zr = real(v(outp{m}))", f"let zi = imag(v(outp{m}))", f"echo NODE {m} $&zr $&zi"]
    for m in range(len(points)):
        lines += [f"noise v(outp{m}) iinj{m} dec 10 {NOISE_LOW:g} {NOISE_HIGH:g}", "setplot previous",
                  "set wr_singlescale", "set numdgt=12", f"wrdata stage_noise_{m}.txt inoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    text, more = run_ngspice("\n".join(lines) + "\n", folder, "stage_noise", 10)
    for m, out_p, out_n in echo_values(text, "HELD"):
        point = points[int(m)]
        if abs(out_p - point["outp"]) > 5e-3 or abs(out_n - point["outn"]) > 5e-3:
            raise BenchError(f"cycle point {int(m)} settles at {out_p:.3f} and {out_n:.3f} V, "
                             f"not {point['outp']:.3f} and {point['outn']:.3f} V")
    capacitance = []
    for m, real, imaginary in echo_values(text, "NODE"):
        # iinj draws its ac current out of the node
        admittance = -1 / complex(real, imaginary)
        capacitance.append(admittance.imag / (2 * np.pi * f_osc))
    spectra = []
    for m in range(len(points)):
        f, density = measure.read_wrdata(folder / f"stage_noise_{m}.txt", ["inoise_spectrum"],
                                         single_scale=True)["inoise_spectrum"]
        spectra.append((f, density**2))
    return spectra, float(np.mean(capacitance)), cpu + more


# BIAS AND PUMPS

def bias_gains(corner, folder, band, vctrl, delta=5e-3):
    """dvbp/dvctrl and dvbn/dvctrl of the replica bias, by central differences."""
    vdd = corner.vdd
    lines = deck_head(f"bias gains, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        ".options sparse", f"vset vctrl 0 {vctrl}", *oscillator_lines(vdd, buffers=False), ".control"]
    for volts in (vctrl - delta, vctrl + delta):
        lines += [f"alter vset = {volts:.6f}", "op", "echo GAIN $&v(vbp) $&v(vbn)"]
    lines += [".endc", ".end"]
    text, cpu = run_ngspice("\n".join(lines) + "\n", folder, "bias_gains", 5)
    rows = echo_values(text, "GAIN")
    if len(rows) != 2:
        raise BenchError("the bias gain deck printed the wrong number of points")
    (vbp_low, vbn_low), (vbp_high, vbn_high) = rows
    return (vbp_high - vbp_low) / (2 * delta), (vbn_high - vbn_low) / (2 * delta), cpu


def vbn_gain(k_vco, k_vbp, vbp_follow, vbn_follow):
    """Frequency gain (Hz/V) of vbn with vbp held, from the gains along vctrl.

    The ring slows as vbp rises, so df = -K_vbp dvbp + K_vbn dvbn, and along vctrl -K_VCO = -K_vbp g_p + K_vbn g_n.
    """
    if vbn_follow == 0:
        raise BenchError("vbn does not follow vctrl")
    return (k_vbp * vbp_follow - k_vco) / vbn_follow


def bias_noise(corner, folder, band, vctrl, k_vbp, k_vbn):
    """Frequency noise of the ring (Hz^2/Hz) from the bias's noise on vbp and vbn, with the second pump off and on.

    A bench probe adds the two nodes with the ring's gains, so that their correlation is kept.
    """
    vdd = corner.vdd
    lines = deck_head(f"bias noise, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        ".options sparse", f"vset vctrl 0 dc {vctrl} ac 1", *oscillator_lines(vdd, buffers=False),
        f"eprobe_vbp probe_vbp 0 vbp 0 {-k_vbp:.6e}", f"eprobe_frequency probe probe_vbp vbn 0 {k_vbn:.6e}",
        ".control"]
    for tag, on in (("off", 0), ("on", 1)):
        lines += [f"alter vup = {vdd * on}", f"alter vupb = {vdd * (1 - on)}", f"alter vdn = {vdd * on}",
                  f"alter vdnb = {vdd * (1 - on)}",
                  f"noise v(probe) vset dec 10 {NOISE_LOW:g} {CONTROL_HIGH:g}", "setplot previous", "set wr_singlescale", "set numdgt=12",
                  f"wrdata bias_noise_{tag}.txt onoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, "bias_noise", 5)
    spectra = {}
    for tag in ("off", "on"):
        f, density = measure.read_wrdata(folder / f"bias_noise_{tag}.txt", ["onoise_spectrum"],
                                         single_scale=True)["onoise_spectrum"]
        spectra[tag] = (f, density**2)
    return spectra, cpu


def pump_noise(corner, folder, band, vctrl, ratio):
    """Output current noise (A^2/Hz) of the main pump with UP and DN on, its output held at vctrl through a probe."""
    vdd = corner.vdd
    r1, r0 = RATIO_CODES[ratio]
    lines = deck_head(f"pump noise, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        ".options sparse", f"vset vctrl 0 dc {vctrl} ac 1", f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}",
        *oscillator_lines(vdd, buffers=False),
        f"xpump vdda vss pump_up pump_upb pump_dn pump_dnb pump_out vbn {THERM} r1 r0 pd charge_pump",
        f"vpump_up pump_up 0 {vdd}", "vpump_upb pump_upb 0 0", f"vpump_dn pump_dn 0 {vdd}", "vpump_dnb pump_dnb 0 0",
        "vprobe_sense pump_out vctrl 0", "hprobe probe 0 vprobe_sense 1",
        ".control", f"noise v(probe) vset dec 10 {NOISE_LOW:g} {CONTROL_HIGH:g}", "setplot previous", "set wr_singlescale",
        "set numdgt=12", "wrdata pump_noise.txt onoise_spectrum", ".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, "pump_noise", 5)
    f, density = measure.read_wrdata(folder / "pump_noise.txt", ["onoise_spectrum"], single_scale=True)["onoise_spectrum"]
    return (f, density**2), cpu


# EDGES

def edge_slope(t, v, level, edge="rise"):
    """dv/dt (V/s) at each crossing of level, from the two samples that straddle it."""
    t, v = measure._series(t, v)
    times = measure.crossings(t, v, level, edge)
    index = np.searchsorted(t, times)
    return (v[index] - v[index - 1]) / (t[index] - t[index - 1])


def edge_jitter(corner, folder, name, driven, held, hold_node, out_node, step, t_stop):
    """Rms timing noise (s) of one rising output edge: the output noise voltage of the last stage at its
    switching point over the output's slope there.

    The driven copy gives the slope in a transient. In the held copy a bench source holds the last stage's
    input at the voltage that puts its output at vdd/2, so .noise sees that stage and its load alone.
    """
    vdd = corner.vdd
    driven_out = f"v(a_{out_node.split('_', 1)[1]})"
    head = deck_head(f"{name} edge noise", corner, folder) + supply_lines(vdd)
    lines = head + [".options method=trap sparse", *driven, f".tran {step:.4e} {t_stop:.4e} 0 {step:.4e}",
                    ".control", "run", "set wr_singlescale", "set numdgt=12", f"wrdata {name}_edge.txt {driven_out}",
                    ".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, f"{name}_edge", 5)
    t, v = measure.read_wrdata(folder / f"{name}_edge.txt", [driven_out], single_scale=True)[driven_out]
    slope = float(np.max(edge_slope(t, v, vdd / 2, "rise")))

    lines = head + [".options sparse", *held, f"vhold {hold_node} 0 dc {vdd / 2} ac 1", ".control",
                    f"dc vhold 0 {vdd} {vdd / 200:.6g}", f"meas dc trip when v({out_node})={vdd / 2} cross=1",
                    "alter vhold dc = $&trip", "op", f"echo TRIP $&v({out_node}) $&v({hold_node})",
                    f"noise v({out_node}) vhold dec 10 {NOISE_LOW:g} {EDGE_HIGH:g}", "setplot previous",
                    "set wr_singlescale", "set numdgt=12", f"wrdata {name}_noise.txt onoise_spectrum", ".endc", ".end"]
    text, more = run_ngspice("\n".join(lines) + "\n", folder, f"{name}_noise", 5)
    level, trip = echo_values(text, "TRIP")[0]
    if abs(level - vdd / 2) > 0.05 * vdd:
        raise BenchError(f"the {name} output sits at {level:.3f} V with its last stage held at its switching point")
    f, density = measure.read_wrdata(folder / f"{name}_noise.txt", ["onoise_spectrum"], single_scale=True)["onoise_spectrum"]
    white_v, flicker_v = split_edge_noise(f, density**2)
    return {"sigma_v": math.sqrt(white_v), "slope": slope, "jitter": math.sqrt(white_v) / slope,
            "flicker": flicker_v / slope**2, "trip": trip, "cpu": cpu + more}


def split_edge_noise(f, psd, fit_high=FIT_HIGH):
    """(White variance in V^2, flicker coefficient in V^2) of a node's noise, psd ~ flicker / f + white part.

    The flicker coefficient comes from a fit below fit_high, where the node does not yet roll off, and the
    white variance is the rest of the spectrum integrated over the whole sweep. Flicker wanders slowly, so
    it moves neighbouring edges together and must not be spread as white jitter.
    """
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    low = f <= fit_high
    if np.count_nonzero(low) < 4 or f[-1] < 100 * fit_high:
        raise measure.MeasureError("the edge noise sweep must reach two decades past the fit")
    white, corner = fit_white_flicker(f[low], psd[low])
    flicker = white * corner
    rest = np.maximum(psd - flicker / f, 1e-3 * psd)
    return integrate_psd(f, rest), flicker


def edge_source(edges, rate):
    """Jitter and flicker corner of independent edge noises that add at one edge, each taken once a cycle of `rate`.

    A white jitter sigma at that rate has the one-sided timing density 2 sigma^2 / rate, and the flicker parts
    add as densities, so the corner is rate * sum(flicker) / (2 sum(sigma^2)).
    """
    if not edges:
        raise measure.MeasureError("no edge noise to add")
    variance = sum(edge["jitter"]**2 for edge in edges)
    flicker = sum(edge["flicker"] for edge in edges)
    if not variance > 0 or flicker < 0 or not rate > 0:
        raise measure.MeasureError("edge noise must have a positive white part and a rate")
    return {"jitter_s": math.sqrt(variance), "flicker_corner_hz": rate * flicker / (2 * variance)}


def buffer_edge(corner, folder, kicks):
    """ph0's buffer driven by the kicked deck's unkicked p0 and p4, through 100 ohm, with its serializer load."""
    vdd = corner.vdd
    waves = kicks["waves"]
    rising = kicks["rising"]
    t0 = rising[-4]
    span = (t0 - 0.2 * kicks["period"], rising[-1])
    sources = []
    for k, node in ((0, "inp"), (4, "inn")):
        t, v = waves[f"v(r{k})"]
        window = (t >= span[0]) & (t <= span[1])
        points = " ".join(f"{time - span[0]:.6e} {level:.6f}" for time, level in zip(t[window], v[window]))
        sources += [f"va_{node}_source a_{node}_source 0 pwl({points})", f"ra_{node} a_{node}_source a_{node} 100"]
    common = 0.5 * (waves["v(r0)"][1].mean() + waves["v(r4)"][1].mean())
    load = lambda tag: [f"x{tag}_load {tag}_out vss cparasitic C={SERIALIZER_LOAD:.4g}",
                        f"x{tag}_clock {tag}_dummy {tag}_out vddd vss sg13g2_inv_1"]
    driven = [*sources, "va_byp a_byp 0 0", "va_sel a_sel 0 0",
              "xa vddd vss a_inp a_inn a_byp a_sel vss a_out phase_buffer", *load("a")]
    held = [f"vb_inp b_inp 0 {common:.6f}", f"vb_inn b_inn 0 {common:.6f}", "vb_byp b_byp 0 0", "vb_sel b_sel 0 0",
            "xb vddd vss b_inp b_inn b_byp b_sel vss b_out phase_buffer", *load("b")]
    return edge_jitter(corner, folder, "buffer", driven, held, "xb.amp", "b_out", kicks["period"] / 400,
                       span[1] - span[0])


def divider_edge(corner, folder, ratio):
    """The divider's first output edge after reset release, and its output stage held at its switching point."""
    vdd = corner.vdd
    r1, r0 = RATIO_CODES[ratio]
    period = T_REF / ratio
    load = lambda tag: [f"x{tag}_pfd {tag}_pfd_clock {tag}_out vddd vss sg13g2_inv_1",
                        f"x{tag}_count {tag}_count_clock {tag}_out vddd vss sg13g2_inv_1",
                        f"x{tag}_wire {tag}_out vss cparasitic C=20f"]
    driven = [f"va_clock a_clock_source 0 pulse(0 {vdd} 0.3n 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})",
              "ra_clock a_clock_source a_clock 50", f"va_rst a_rst 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)",
              f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}",
              "xa vddd vss a_clock a_rst r1 r0 a_out tspc_divider", *load("a")]
    held = ["vb_clock b_clock 0 0", "vb_rst b_rst 0 0", "xb vddd vss b_clock b_rst r1 r0 b_out tspc_divider", *load("b")]
    return edge_jitter(corner, folder, "divider", driven, held, "xb.q2", "b_out", period / 100,
                       3e-9 + (ratio + 2) * period)


def pfd_edge(corner, folder):
    """UP's rising edge from the reference, and the flip-flop's output stage held at its switching point."""
    vdd = corner.vdd
    clock = f"pulse(0 {vdd} 2n 100p 100p {T_REF / 2 - 100e-12} {T_REF})"
    late = f"pulse(0 {vdd} 3n 100p 100p {T_REF / 2 - 100e-12} {T_REF})"
    load = lambda tag: [f"x{tag}_load_{name} {tag}_{name} vss cparasitic C=10f" for name in ("up", "upb", "dn", "dnb", "up2", "up2b", "dn2", "dn2b")]
    driven = [f"va_ref a_ref_source 0 {clock}", "ra_ref a_ref_source a_ref 50",
              f"va_fb a_fb_source 0 {late}", "ra_fb a_fb_source a_fb 50", f"va_en a_en 0 {vdd}",
              "xa vddd vss a_ref a_fb a_en a_up a_upb a_dn a_dnb a_up2 a_up2b a_dn2 a_dn2b a_ok pfd", *load("a")]
    held = ["vb_ref b_ref 0 0", "vb_fb b_fb 0 0", f"vb_en b_en 0 {vdd}",
            "xb vddd vss b_ref b_fb b_en b_up b_upb b_dn b_dnb b_up2 b_up2b b_dn2 b_dn2b b_ok pfd", *load("b")]
    return edge_jitter(corner, folder, "pfd", driven, held, "xb.up_t", "b_up", 4e-12, 3.5e-9)


# ALL SOURCES

def noise_sources(corner, folder, band, vctrl, loop):
    """Measured noise inputs of the model at one corner and band, with the ring held at vctrl, in SI units.

    Writes noise_sources.json in the sources format of model/plot_noise.py.
    """
    if isinstance(loop, dict):
        try:
            loop = LoopParameters.from_dict(loop)
        except ModelError as error:
            raise BenchError(f"noise: {error}") from None
    if not isinstance(loop, LoopParameters):
        raise BenchError("noise: the loop parameters are missing")
    if loop.reset_pulse <= 0:
        raise BenchError("noise: the pump duty needs the measured reset pulse")
    folder = Path(folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    f_osc = loop.f_out
    duty = loop.reset_pulse * loop.f_ref
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Ring
    kicks = ring_isf(corner, folder, band, vctrl, f_osc)
    points, bias = cycle_points(kicks)
    spectra, capacitance, _ = stage_noise(corner, folder, band, points, bias, 1 / kicks["period"])
    isf = isf_figures(kicks, capacitance)
    fits = [fit_white_flicker(*spectrum) for spectrum in spectra]
    white = float(np.mean([level for level, _ in fits]))
    corner_hz = float(np.mean([level * corner for level, corner in fits]) / white)
    ring = {"gamma_rms": isf["gamma_rms"], "gamma_dc": isf["gamma_dc"], "white_psd": white,
            "flicker_corner_hz": corner_hz, "q_max": isf["q_max"], "nodes": PHASES}
    gamma_weighted = cyclostationary_gamma(isf["x"], isf["gamma"], np.arange(CYCLE_POINTS) / CYCLE_POINTS,
                                        [level for level, _ in fits])

    # Bias and second pump as frequency noise, written as vbp noise of the same effect
    vbp_follow, vbn_follow, _ = bias_gains(corner, folder, band, vctrl)
    k_vbn = vbn_gain(loop.k_vco, loop.k_vbp, vbp_follow, vbn_follow)
    bias_spectra, _ = bias_noise(corner, folder, band, vctrl, loop.k_vbp, k_vbn)
    f, off = bias_spectra["off"]
    on = bias_spectra["on"][1]
    inside = f <= FIT_HIGH
    bias_white, bias_corner = fit_white_flicker(f[inside], off[inside] / loop.k_vbp**2)

    # The second pump adds its noise only while it conducts. Where turning it on lowers the bias's own noise a
    # little, its share is taken as a millionth of that noise rather than as nothing, so that the fit can run.
    added = np.maximum(on - off, 1e-6 * off) * duty
    pump2_white, pump2_corner = fit_white_flicker(f[inside], added[inside] / loop.k_vbp**2)
    control = {"bias": {"gain_hz_per_v": loop.k_vbp, "voltage_psd": bias_white, "flicker_corner_hz": bias_corner},
               "second pump": {"gain_hz_per_v": loop.k_vbp, "voltage_psd": pump2_white,
                               "flicker_corner_hz": pump2_corner}}

    # Main pump
    pump_f, pump_psd = pump_noise(corner, folder, band, vctrl, loop.ratio)[0]
    inside = pump_f <= FIT_HIGH
    pump_white, pump_corner = fit_white_flicker(pump_f[inside], pump_psd[inside])

    # Edges
    buffer = buffer_edge(corner, folder, kicks)
    divider = divider_edge(corner, folder, loop.ratio)
    pfd = pfd_edge(corner, folder)
    reference = edge_source([divider, pfd, pfd], loop.f_ref)
    output = edge_source([buffer], f_osc)

    sources = {"corner": corner.name, "loop": asdict(loop), "ring": ring, "control": control,
               "pump": {"current_psd": pump_white, "duty": duty, "flicker_corner_hz": pump_corner},
               "pfd_divider": reference, "buffers": output}
    (folder.parent / "noise_sources.json").write_text(json.dumps(sources, indent=1))
    try:
        shaped = jitter_by_source(sources)
        free_running = ring_phase_noise(np.array([1e6]), f_osc, **ring)[0]
        weighted = ring_phase_noise(np.array([1e6]), f_osc, **dict(ring, gamma_rms=gamma_weighted))[0]
    except ModelError as error:
        raise BenchError(f"noise: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    return {
        "sources": sources, "jitter_s": shaped["total"]["jitter_s"],
        "jitter_by_source_s": {name: curve["jitter_s"] for name, curve in shaped.items()},
        "ring_l_1mhz_dbc": float(free_running), "ring_l_1mhz_cyclostationary_dbc": float(weighted),
        "gamma_rms_cyclostationary": gamma_weighted, "f_ring": 1 / kicks["period"],
        "gamma_rms": isf["gamma_rms"], "gamma_dc": isf["gamma_dc"], "q_max": isf["q_max"],
        "node_capacitance": capacitance, "swing": kicks["swing"],
        "kick_linearity": isf["charge_ratio"], "kick_worst_departure": isf["charge_worst"],
        "isf_resolution": isf["isf_resolution"],
        "isf_x": isf["x"].tolist(), "isf_gamma": isf["gamma"].tolist(),
        "node_white_psd": white, "node_flicker_corner_hz": corner_hz,
        "node_white_by_point": [level for level, _ in fits], "node_corner_by_point": [c for _, c in fits],
        "vbp_follow": vbp_follow, "vbn_follow": vbn_follow, "k_vbn": k_vbn, "pump_duty": duty,
        "bias_vbp_psd": bias_white, "bias_flicker_corner_hz": bias_corner,
        "pump_current_psd": pump_white, "pump_flicker_corner_hz": pump_corner,
        "buffer_jitter_s": buffer["jitter"], "buffer_slope": buffer["slope"], "buffer_sigma_v": buffer["sigma_v"],
        "buffer_flicker_corner_hz": output["flicker_corner_hz"], "reference_flicker_corner_hz": reference["flicker_corner_hz"],
        "divider_jitter_s": divider["jitter"], "divider_slope": divider["slope"], "divider_sigma_v": divider["sigma_v"],
        "pfd_jitter_s": pfd["jitter"], "pfd_slope": pfd["slope"], "pfd_sigma_v": pfd["sigma_v"],
        "cpu_s": after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime,
    }
