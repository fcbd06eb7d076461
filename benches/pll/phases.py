import math

import numpy as np

import measure

from pll.common import (BenchError, LEDGER, corner_from_environment, deck_head, log, oscillator_lines, print_figures,
                        ring_start, run_folder, run_ngspice, supply_lines, band_lines)
from pll.fit import PICK_RUN, bias_points, pick_band, preset_voltage, ring_frequencies

PHASES = 8
STAGES = 4
TARGET = 600e6

# MEASURED RUN
# From the step and cycle study in doc/attempts/ci_cpu.md (phases bench, attempt 1)
SETTLE = 8e-9
CYCLES = 2
STEP = 20e-12
LAND = 0.01             # a measured run may land this far from the target, as a share of it

# BAND PICK AND CHEAP POINTS
# The loop's own pick (pick_band) and the slope run take the fit's short runs of the ring alone (PICK_RUN).
LOG_SLOPE = -5.4        # 1/V, d ln f / d vctrl near the preset at tt, for placing the second cheap point
SLOPE_SPAN = (0.01, 0.08)   # V, least and most distance of the second cheap point from the preset

# Frequency of the loaded ring on its live bias in the measured run's window over that of the ring alone on the
# bias's operating point at the same vctrl. Taken from one run without mismatch at each corner on the extracted
# ring and bias, with the phase buffer of design/phase_buffer.sch.
BUFFERED = {"tt": 0.972, "ss": 0.990, "ff": 0.957}

# Probe of the drawn bench
PROBE = 16e-9
PROBE_SETTLE = 9e-9


# SPACING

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


# STAGE AND BUFFER DELAYS

def ring_outputs(waves):
    """Differential output of each stage: p_k less p_(k+4)."""
    return [waves[f"v(p{k})"][1] - waves[f"v(p{k + STAGES})"][1] for k in range(STAGES)]


def mean_delay(starts, ends, first):
    """Mean delay from each start edge after first to the next end edge."""
    return float(np.mean(measure.edge_delays(starts[starts > first], ends)))


def about_mean(delays, index=0):
    """One delay less the mean of its sample's delays (R21), so that a shift of the whole ring's frequency cancels."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise BenchError("a sample needs two or more finite delays")
    if not 0 <= index < delays.size:
        raise BenchError(f"no delay {index} among {delays.size}")
    return float(delays[index] - np.mean(delays))


def ring_delays(waves, vdd, first):
    """Mean delay of each ring stage and of each phase buffer over the edges after first."""
    missing = [name for name in [f"v(p{k})" for k in range(8)] + [f"v(ph{k})" for k in range(8)] if name not in waves]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the run")
    t = waves["v(p0)"][0]
    differential = ring_outputs(waves)

    # STAGES
    # Stage 1 takes p7 less p3, the last stage's output turned over; each later stage takes the one before
    rising = [measure.crossings(t, output, 0.0, "rise") for output in differential]
    falling = [measure.crossings(t, output, 0.0, "fall") for output in differential]
    inputs = [falling[STAGES - 1]] + rising[:-1]
    stages = [mean_delay(start, end, first) for start, end in zip(inputs, rising)]

    # BUFFERS
    # Buffer k takes p_k less p_(k+4), rising for k below 4 and falling for the rest
    starts = rising + falling
    buffers = [mean_delay(starts[k], measure.crossings(t, waves[f"v(ph{k})"][1], vdd / 2, "rise"), first)
               for k in range(2 * STAGES)]
    return stages, buffers


# DECKS

def ring_deck(corner, folder, name, vctrl, length, saved, band, buffers=True, step=10e-12):
    vdd = corner.vdd
    lines = deck_head(f"ring and phase buffers, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        f"vset vctrl 0 {vctrl:.6f}", *oscillator_lines(vdd, buffers=buffers), ring_start(vdd),
        f".tran {step:.4g} {length:.4g}", ".save " + " ".join(saved),
        ".control", "run", "set wr_singlescale", "set numdgt=12", f"wrdata {name}.txt " + " ".join(saved), ".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, name, 10)
    return measure.read_wrdata(folder / f"{name}.txt", saved, single_scale=True), cpu


def probe(corner, folder, name, vctrl, band, buffers=True):
    """Ring frequency at vctrl from a short run."""
    waves, cpu = ring_deck(corner, folder, name, vctrl, PROBE, ["v(p0)", "v(p4)"], band, buffers)
    t = waves["v(p0)"][0]
    edges = measure.crossings(t, waves["v(p0)"][1] - waves["v(p4)"][1], 0.0, "rise")
    edges = edges[edges > PROBE_SETTLE]
    if edges.size < 3:
        raise BenchError(f"band {band} does not oscillate at vctrl {vctrl:.3f} V")
    return measure.frequency(edges), cpu


PHASE_NETS = [f"v(ph{k})" for k in range(PHASES)]
RING_NETS = [f"v(p{k})" for k in range(2 * STAGES)]


def measured_run(corner, folder, name, vctrl, band, settle=SETTLE, cycles=CYCLES, step=STEP):
    """Phases, frequency and delays of one run of the ring, bias and loaded buffers at vctrl."""
    length = settle + (cycles + 2) * (1 + LAND) / TARGET
    waves, _ = ring_deck(corner, folder, name, vctrl, length, RING_NETS + PHASE_NETS, band, step=step)
    return figures(waves, corner.vdd, settle, cycles)


def figures(waves, vdd, settle, cycles):
    t = waves["v(ph0)"][0]
    edges = [measure.crossings(t, waves[name][1], vdd / 2, "rise") for name in PHASE_NETS]
    edges = [phase[phase > settle] for phase in edges]
    errors = spacing_errors(edges, cycles)
    stages, buffers = ring_delays(waves, vdd, settle)
    return {"errors": errors, "frequency": measure.frequency(edges[0][-cycles - 1:]), "stages": stages, "buffers": buffers}


# VCTRL FOR THE TARGET

def log_slope(v_a, f_a, v_b, f_b):
    """d ln f / d vctrl between two points; the ring must speed up as vctrl falls."""
    if v_a == v_b or not (f_a > 0 and f_b > 0):
        raise BenchError("two distinct points with positive frequencies are needed for a slope")
    slope = math.log(f_b / f_a) / (v_b - v_a)
    if not slope < 0:
        raise BenchError(f"the ring does not speed up as vctrl falls ({f_a / 1e6:.1f} MHz at {v_a:.4f} V, "
                         f"{f_b / 1e6:.1f} MHz at {v_b:.4f} V)")
    return slope


def toward(v_from, f_from, slope, target=TARGET):
    """vctrl at which a ring of this log slope, running f_from at v_from, runs at the target."""
    return v_from + math.log(target / f_from) / slope


def second_point(v_preset, f_preset, buffered):
    """vctrl of the second cheap point: where the guessed slope puts the target, at least and at most SLOPE_SPAN away."""
    step = math.log(TARGET / (buffered * f_preset)) / LOG_SLOPE
    low, high = SLOPE_SPAN
    return v_preset + math.copysign(min(max(abs(step), low), high), step)


def check_landing(frequency):
    """The spacings are taken against the run's own period, but a run far from the target is another operating point."""
    if not abs(frequency / TARGET - 1) <= LAND:
        raise BenchError(f"the ring ran at {frequency / 1e6:.1f} MHz, more than {LAND:.0%} from {TARGET / 1e6:.0f} MHz")


def phases(arguments):
    """Eight phases at 600 MHz in one mismatch sample, on the band that the loop picks at this corner.

    The band comes from the loop's own pick (pick_band): the replica bias's operating points at the preset for
    all eight bands, then four short runs of the ring alone on held vbn and vbp. One more such run on the picked
    band, at the vctrl where a guessed slope puts 600 MHz, gives the slope. With BUFFERED, the ratio of the loaded
    ring with its live bias to the ring alone, they give the vctrl of the measured run. A measured run that lands
    more than LAND from 600 MHz serves as the one probe, and the run is repeated at the vctrl that its frequency
    and the slope give. A sample takes about a CPU-minute: 25 to 28 s for the pick (of which 5 to 7 s for the
    operating points), 6 to 7 s for the slope and 21 to 23 s for the measured run.
    """
    corner = corner_from_environment(arguments.corner)
    folder = run_folder(corner, "phases")
    start = len(LEDGER)

    # BAND
    v_preset = preset_voltage(corner, folder, ())
    band, presets = pick_band(corner, folder, (), v_preset, TARGET, **PICK_RUN)
    f_preset = presets[band]

    # VCTRL
    buffered = BUFFERED.get(corner.name, 1.0)
    v_second = second_point(v_preset, f_preset, buffered)
    row = bias_points(corner, folder, (), [(band, v_second, "idle")], "bias_slope")[0]
    f_second = ring_frequencies(corner, folder, (), band, [(row["vbn"], row["vbp"])], "slope", buffers=False,
                                **PICK_RUN)[0]
    slope = log_slope(v_preset, f_preset, v_second, f_second)
    vctrl = toward(v_preset, buffered * f_preset, slope)

    # MEASURED RUN
    result = measured_run(corner, folder, "phases", vctrl, band)
    runs = [(vctrl, result["frequency"])]
    if abs(result["frequency"] / TARGET - 1) > LAND:
        vctrl = toward(vctrl, result["frequency"], slope)
        result = measured_run(corner, folder, "phases_again", vctrl, band)
        runs.append((vctrl, result["frequency"]))
    f_alone = f_preset * math.exp(slope * (runs[0][0] - v_preset))
    cpu = sum(seconds for _, _, seconds in LEDGER[start:])
    errors = result["errors"]
    worst = int(np.argmax(np.abs(errors)))
    log(f"phases at {corner.name}: band {band} ({', '.join(f'{b}: {f / 1e6:.1f}' for b, f in sorted(presets.items()))} "
        f"MHz at the preset {v_preset:.4f} V, ring alone), {f_second / 1e6:.1f} MHz at {v_second:.4f} V, "
        f"runs {', '.join(f'{f / 1e6:.1f} MHz at {v:.4f} V' for v, f in runs)}, buffered over alone "
        f"{runs[0][1] / f_alone:.4f}; pair errors {', '.join(f'{error * 1e12:+.1f}' for error in errors)} ps")
    check_landing(result["frequency"])
    print_figures({"spacing_error_ps": 1e12 * float(np.abs(errors[worst])), "worst_pair": worst,
                   "stage_delay_ps": 1e12 * about_mean(result["stages"]),
                   "buffer_delay_ps": 1e12 * about_mean(result["buffers"]),
                   "stage_spread_ps": 1e12 * float(np.ptp(result["stages"])),
                   "buffer_spread_ps": 1e12 * float(np.ptp(result["buffers"])),
                   "band": band, "frequency_mhz": result["frequency"] / 1e6, "vctrl_v": vctrl, "probes": len(runs) - 1,
                   "phases_cpu_s": cpu})
