import numpy as np

import measure

from pll.bias import preset_voltage
from pll.common import (BenchError, band_lines, corner_from_environment, deck_head, log, oscillator_lines, print_figures,
                        ring_start, run_folder, run_ngspice, supply_lines)

PHASES = 8
TARGET = 600e6
BAND = 4
CYCLES = 10
SETTLE = 12e-9
PROBE = 16e-9
PROBE_SETTLE = 9e-9
K_GUESS = -3e9          # Hz/V near the preset, for the first step toward the target
STEP_LIMIT = 0.12       # V
PROBES = 4
PROBE_TOLERANCE = 0.005


def spacing_errors(edges, cycles=CYCLES):
    """Mean of each adjacent rising-edge spacing less a period's eighth, over the last cycles of ph0.

    edges holds the rising edges of ph0 to ph7. Pair k runs from ph_k to ph_(k+1), and pair 7 from ph7 to the next ph0.
    """
    if len(edges) != PHASES:
        raise measure.MeasureError(f"{len(edges)} phases where {PHASES} are needed")
    edges = [np.asarray(phase, dtype=float) for phase in edges]
    for k, phase in enumerate(edges):
        if phase.ndim != 1 or phase.size < 2 or not np.all(np.isfinite(phase)) or np.any(np.diff(phase) <= 0):
            raise measure.MeasureError(f"ph{k} needs two or more finite, increasing edges")
    starts = edges[0][:-1]
    starts = starts[-cycles:]
    if starts.size < cycles:
        raise measure.MeasureError(f"ph0 holds {starts.size + 1} edges where {cycles + 1} are needed")
    errors = np.zeros((cycles, PHASES))
    for row, start in enumerate(starts):
        end = edges[0][np.searchsorted(edges[0], start, side="right")]
        period = end - start
        times = [start]
        for phase in edges[1:]:
            inside = phase[(phase > times[-1]) & (phase < end)]
            if not inside.size:
                raise measure.MeasureError(f"a phase gives no edge in order between ph0 edges at {start * 1e9:.3f} ns")
            times.append(inside[0])
        times.append(end)
        errors[row] = np.diff(times) - period / PHASES
    return errors.mean(axis=0)


def ring_deck(corner, folder, name, vctrl, length, saved, band=BAND, buffers=True):
    vdd = corner.vdd
    lines = deck_head(f"ring and phase buffers, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        f"vset vctrl 0 {vctrl:.6f}", *oscillator_lines(vdd, buffers=buffers), ring_start(vdd),
        f".tran 10p {length:.4g}", ".save " + " ".join(saved),
        ".control", "run", "set wr_singlescale", "set numdgt=12", f"wrdata {name}.txt " + " ".join(saved), ".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, name, 10)
    return measure.read_wrdata(folder / f"{name}.txt", saved, single_scale=True), cpu


def probe(corner, folder, name, vctrl, band=BAND, buffers=True):
    """Ring frequency at vctrl from a short run."""
    waves, cpu = ring_deck(corner, folder, name, vctrl, PROBE, ["v(p0)", "v(p4)"], band, buffers)
    t = waves["v(p0)"][0]
    edges = measure.crossings(t, waves["v(p0)"][1] - waves["v(p4)"][1], 0.0, "rise")
    edges = edges[edges > PROBE_SETTLE]
    if edges.size < 3:
        raise BenchError(f"band {band} does not oscillate at vctrl {vctrl:.3f} V")
    return measure.frequency(edges), cpu


def toward(v_from, f_from, slope):
    step = (TARGET - f_from) / slope
    return v_from + float(np.clip(step, -STEP_LIMIT, STEP_LIMIT))


def phases(arguments):
    """Eight phases at 600 MHz in one mismatch sample: band 4, with vctrl found by short probe runs of the same sample."""
    corner = corner_from_environment(arguments.corner)
    folder = run_folder(corner, "phases")
    vdd = corner.vdd

    # VCTRL FOR 600 MHZ
    points = [(preset_voltage(corner, folder), None)]
    cpu = 0.0
    for index in range(PROBES):
        v_probe = points[-1][0]
        f_probe, cpu_probe = probe(corner, folder, f"probe{index}", v_probe)
        cpu += cpu_probe
        points[-1] = (v_probe, f_probe)
        if abs(f_probe - TARGET) <= PROBE_TOLERANCE * TARGET:
            break
        if len(points) == 1:
            slope = K_GUESS
        else:
            (v_a, f_a), (v_b, f_b) = points[-2:]
            slope = (f_b - f_a) / (v_b - v_a)
            if not slope < 0:
                raise BenchError(f"the ring does not speed up as vctrl falls ({f_a / 1e6:.1f} MHz at {v_a:.3f} V, "
                                 f"{f_b / 1e6:.1f} MHz at {v_b:.3f} V)")
        points.append((toward(v_probe, f_probe, slope), None))
    vctrl = points[-1][0]

    # PHASES
    saved = [f"v(ph{k})" for k in range(PHASES)]
    length = SETTLE + (CYCLES + 2) / TARGET
    waves, cpu_phases = ring_deck(corner, folder, "phases", vctrl, length, saved)
    t = waves["v(ph0)"][0]
    edges = [measure.crossings(t, waves[name][1], vdd / 2, "rise") for name in saved]
    edges = [phase[phase > SETTLE] for phase in edges]
    errors = spacing_errors(edges)
    worst = int(np.argmax(np.abs(errors)))
    f_ring = measure.frequency(edges[0])
    log(f"phases at {corner.name}: probes {', '.join(f'{f / 1e6:.1f} MHz at {v:.4f} V' for v, f in points if f)}, "
        f"run at {vctrl:.4f} V gave {f_ring / 1e6:.1f} MHz; pair errors "
        f"{', '.join(f'{error * 1e12:+.1f}' for error in errors)} ps")
    if abs(f_ring - TARGET) > 0.02 * TARGET:
        raise BenchError(f"the ring ran at {f_ring / 1e6:.1f} MHz, more than 2% from {TARGET / 1e6:.0f} MHz")
    print_figures({"spacing_error_ps": 1e12 * float(np.abs(errors[worst])), "worst_pair": worst,
                   "frequency_mhz": f_ring / 1e6, "vctrl_v": vctrl, "phases_cpu_s": cpu + cpu_phases})
