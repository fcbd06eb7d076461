import numpy as np

import measure

from pll.common import BenchError, deck_head, log, in_turn, pwl, run_ngspice, supply_lines

# The PFD resets itself every cycle, so a short reference period serves every case
PERIOD = 10e-9
EDGE = 100e-12
DISABLED_CYCLES = 3
SETTLE_CYCLES = 2
RETIME_CYCLES = 2
MATCH_OFFSETS = [0.0, 20e-12, -20e-12, 100e-12, -100e-12, 1e-9, -1e-9, 0.0]
COARSE_OFFSETS = [0.1e-9 * k for k in range(1, 13)]
FINE_STEP = 20e-12
NAMES = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(phase_ok)"]


# EDGES AND PULSES

def pulses(t, v, level):
    """(rise, fall) times of every whole high pulse of v."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count == 0 or np.any(falls[:count] <= rises[:count]) or np.any(rises[1:count] <= falls[:count - 1]):
        raise measure.MeasureError("rises and falls do not alternate")
    return np.column_stack([rises[:count], falls[:count]])


def cycle_pulses(starts, period, pulse_table):
    """Width and rise time of the pulse that rises within half a period of each start, NaN where there is none."""
    widths = np.full(len(starts), np.nan)
    rises = np.full(len(starts), np.nan)
    for index, start in enumerate(starts):
        inside = np.nonzero(np.abs(pulse_table[:, 0] - start) < period / 2)[0]
        if inside.size > 1:
            raise measure.MeasureError(f"{inside.size} pulses in the cycle at {start:g} s")
        if inside.size:
            rises[index] = pulse_table[inside[0], 0]
            widths[index] = pulse_table[inside[0], 1] - pulse_table[inside[0], 0]
    return widths, rises


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if not values.size or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values))])


# LOCK SAMPLER

def lock_brackets(offsets, flags, tolerance=FINE_STEP):
    """(largest error flagged good, smallest flagged bad) in s, for fb early and for fb late.

    Both kinds must be present on each side, and a good error may lie above a bad one
    by no more than the tolerance, which allows for a sampler on the edge of deciding.
    """
    offsets = np.asarray(offsets, dtype=float)
    flags = np.asarray(flags)
    if offsets.ndim != 1 or offsets.shape != flags.shape or not offsets.size:
        raise measure.MeasureError("offsets and flags must be 1-D lists of one length")
    if not np.all(np.isfinite(offsets)) or flags.dtype != bool:
        raise measure.MeasureError("offsets must be finite and flags true or false")
    brackets = []
    for side, name in ((-1, "early"), (1, "late")):
        magnitude = side * offsets
        chosen = magnitude > 0
        good, bad = magnitude[chosen & flags], magnitude[chosen & ~flags]
        if not good.size or not bad.size:
            raise measure.MeasureError(f"the {name} sweep does not cross the threshold")
        if good.max() - bad.min() > tolerance:
            raise measure.MeasureError(f"{name} flags are not monotonic: good at {good.max():.3g} s, bad at {bad.min():.3g} s")
        brackets.append((float(good.max()), float(bad.min())))
    return tuple(brackets)


def lock_thresholds(offsets, flags, tolerance=FINE_STEP):
    """Phase error (s) that clears phase_ok, fb early and fb late, midway between the last good and the first bad."""
    return tuple(sum(bracket) / 2 for bracket in lock_brackets(offsets, flags, tolerance))


def fine_offsets(brackets, step=FINE_STEP):
    """Signed offsets at step spacing strictly inside each bracket, early side negative."""
    offsets = []
    for side, (good, bad) in zip((-1, 1), brackets):
        count = int(np.floor((bad - good) / step - 1e-6))
        offsets += [side * (good + step * k) for k in range(1, count + 1)]
    return offsets


# FIGURES

def match_figures(t_ref, measured, up_table, dn_table, cycles):
    """Reset pulse, path mismatch and gain of UP less DN over the matching cycles (indices into t_ref).

    The path mismatch is the worst of the clock-to-output difference and the width
    difference at zero error, and of UP at +e less DN at -e.
    """
    t_ref, measured = np.asarray(t_ref, dtype=float), np.asarray(measured, dtype=float)
    cycles = np.asarray(cycles)
    up_width, up_rise = cycle_pulses(t_ref[cycles], PERIOD, up_table)
    dn_width, dn_rise = cycle_pulses(t_ref[cycles] + measured[cycles], PERIOD, dn_table)
    if np.any(np.isnan(up_width)) or np.any(np.isnan(dn_width)):
        raise measure.MeasureError("a matching cycle has no UP or DN pulse")
    error = measured[cycles]
    zero = np.abs(error) < 5e-12
    if not zero.any():
        raise measure.MeasureError("no cycle at zero phase error")
    skews = list((up_rise - t_ref[cycles])[zero] - (dn_rise - t_ref[cycles] - error)[zero])
    skews += list((up_width - dn_width)[zero])
    for index in np.nonzero(error > 5e-12)[0]:
        mirror = np.nonzero(np.abs(error + error[index]) < 5e-12)[0]
        if mirror.size != 1:
            raise measure.MeasureError(f"no single mirror case for {error[index]:g} s")
        skews.append(up_width[index] - dn_width[mirror[0]])
    small = np.abs(error) <= 25e-12
    if np.ptp(error[small]) < 30e-12:
        raise measure.MeasureError("the small errors do not span both signs")
    slope = np.polyfit(error[small], (up_width - dn_width)[small], 1)[0]
    near = np.abs(error) <= 105e-12
    return {"pfd_reset_pulse_ps": 1e12 * float(np.mean(np.concatenate([up_width[zero], dn_width[zero]]))),
            "pfd_path_mismatch_ps": 1e12 * worst(skews),
            "pfd_gain_near_zero": float(slope),
            "pfd_gain_error_ps": 1e12 * worst((up_width - dn_width - error)[near])}


# DECKS

def run_pfd(corner, folder, name, offsets, disabled):
    """One run with one fb offset a reference cycle, pfd_en low for the first `disabled` cycles.

    A truncation tolerance of 1 keeps the widths within a few ps while idle stretches take long steps. The sweeps
    that look for the lock sampler's threshold need it too: at the default tolerance a sample on the edge of deciding
    stopped the coarse sweep at fast_hot_low with "Timestep too small".

    Returns the reference edges, the measured offsets, the UP and DN pulses, phase_ok
    as read for each cycle (true, false, or None where the run ends too soon) and the
    peaks while disabled.
    """
    vdd = corner.vdd
    offsets = np.asarray(offsets, dtype=float)
    starts = 2e-9 + PERIOD * np.arange(len(offsets))
    t_enable = starts[disabled] - PERIOD / 2 if disabled else 0.0
    ref_points, fb_points = [(0, 0)], [(0, 0)]
    for start, offset in zip(starts, offsets):
        ref_points += [(start - EDGE / 2, 1), (start + PERIOD / 2 - EDGE / 2, 0)]
        fb_points += [(start + offset - EDGE / 2, 1), (start + offset + PERIOD / 2 - EDGE / 2, 0)]
    enable = pwl([(0, 0), (t_enable, 1)], vdd) if disabled else f"{vdd}"
    peaks = [f"meas tran {node}_off max v({node}) from=1n to={t_enable:.6e}" for node in ("up", "dn", "phase_ok")]
    lines = deck_head(f"pfd, {name}", corner, folder) + supply_lines(vdd) + [
        f"vref ref_source 0 {pwl(ref_points, vdd, EDGE)}", "rref ref_source ref 50",
        f"vfb fb_source 0 {pwl(fb_points, vdd, EDGE)}", "rfb fb_source fb 50",
        f"ven pfd_en 0 {enable}",
        "xpfd vddd vss ref fb pfd_en up upb dn dnb up2 up2b dn2 dn2b phase_ok pfd",
        *(f"xload_{node} {node} vss cparasitic C=10f" for node in ("up", "upb", "dn", "dnb", "up2", "up2b", "dn2", "dn2b")),
        "xload_ok phase_ok vss cparasitic C=5f",
        ".options trtol=1",
        f".tran 20p {starts[-1] + PERIOD:.6e} 0 200p", ".save " + " ".join(NAMES),
        ".control", "run", "set wr_singlescale", "set numdgt=12", f"wrdata {name}.txt {' '.join(NAMES)}",
        *(peaks if disabled else []),
        "echo PFD " + (" ".join(f"$&{node}_off" for node in ("up", "dn", "phase_ok")) if disabled else "0 0 0"),
        ".endc", ".end"]
    text, cpu = run_ngspice("\n".join(lines) + "\n", folder, name, 20)
    log(f"pfd {name} at {corner.name}: {cpu:.1f} s of CPU")
    waves = measure.read_wrdata(folder / f"{name}.txt", NAMES, single_scale=True)
    t_ref = measure.crossings(*waves["v(ref)"], vdd / 2, "rise")
    if t_ref.size != offsets.size:
        raise measure.MeasureError(f"{t_ref.size} reference edges for {offsets.size} cycles")
    fb_edges = measure.crossings(*waves["v(fb)"], vdd / 2, "rise")
    measured = np.array([fb_edges[np.argmin(np.abs(fb_edges - start))] - start for start in t_ref])
    if np.max(np.abs(measured - offsets)) > 30e-12:
        raise measure.MeasureError("the fb edges do not follow the planned offsets")
    t, phase_ok = waves["v(phase_ok)"]
    read = t_ref + RETIME_CYCLES * PERIOD + PERIOD / 2
    flags = [bool(level > vdd / 2) if time < t[-1] else None for time, level in zip(read, np.interp(read, t, phase_ok))]
    return {"t_ref": t_ref, "measured": measured, "flags": flags, "peaks": echo_row(text),
            "up": pulses(*waves["v(up)"], vdd / 2), "dn": pulses(*waves["v(dn)"], vdd / 2)}


def pfd_check(corner, folder):
    """UP and DN with pfd_en low while both clocks run, the reset pulse and matching, and the lock sampler's thresholds.

    A coarse sweep of the fb offset brackets each threshold, and a second run steps through the brackets. The coarse
    sweep runs beside the matching cycles.
    """
    disabled = [1e-9 if k % 2 else -1e-9 for k in range(DISABLED_CYCLES)]
    coarse = [value for offset in COARSE_OFFSETS for value in (offset, -offset)]
    tail = [0.0] * (RETIME_CYCLES + 1)
    runs = [("pfd_match", disabled + [0.0] * SETTLE_CYCLES + MATCH_OFFSETS + tail, DISABLED_CYCLES),
            ("pfd_coarse", [0.0] * SETTLE_CYCLES + coarse + tail, 0)]
    first, sweep = in_turn(lambda name, offsets, count: run_pfd(corner, folder, name, offsets, count), runs)
    up_off, dn_off, ok_off = first["peaks"]
    figures = {"pfd_disabled_peak_mv": 1e3 * max(up_off, dn_off), "pfd_disabled_phase_ok_mv": 1e3 * ok_off}
    start = DISABLED_CYCLES + SETTLE_CYCLES
    figures |= match_figures(first["t_ref"], first["measured"], first["up"], first["dn"],
                             np.arange(start, start + len(MATCH_OFFSETS)))

    measured, flags = [], []
    for run, (_, offsets, count) in zip((first, sweep), runs):
        judged = [index for index in range(count + SETTLE_CYCLES, len(offsets)) if run["flags"][index] is not None]
        if not all(run["flags"][index] for index in judged if abs(offsets[index]) <= 100e-12):
            raise measure.MeasureError("phase_ok is low with a phase error of 100 ps or less")
        measured += list(run["measured"][judged])
        flags += [run["flags"][index] for index in judged]
    fine = fine_offsets(lock_brackets(measured, flags, tolerance=0.0))
    second = run_pfd(corner, folder, "pfd_fine", [0.0] * SETTLE_CYCLES + fine + [0.0] * (RETIME_CYCLES + 1), 0)
    kept = range(SETTLE_CYCLES, SETTLE_CYCLES + len(fine))
    measured += [second["measured"][index] for index in kept]
    flags += [second["flags"][index] for index in kept]
    early, late = lock_thresholds(measured, np.array(flags, dtype=bool))
    figures["lock_threshold_early_ns"] = 1e9 * early
    figures["lock_threshold_late_ns"] = 1e9 * late
    return figures


def echo_row(text):
    rows = [line.split()[1:] for line in text.split("\n") if line.split()[:1] == ["PFD"]]
    if len(rows) != 1:
        raise BenchError("ngspice printed no PFD line")
    try:
        return [float(word) for word in rows[0]]
    except ValueError:
        raise BenchError(f"a pfd measure failed: {' '.join(rows[0])}") from None
