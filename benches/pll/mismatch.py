import numpy as np

import measure

from pll.bias import preset_voltage
from pll.common import BenchError, corner_from_environment, print_figures, run_folder
from pll.phases import ring_deck

STAGES = 4
SETTLED = 15e-9


def ring_outputs(waves):
    """Differential output of each stage: p_k less p_(k+4)."""
    return [waves[f"v(p{k})"][1] - waves[f"v(p{k + STAGES})"][1] for k in range(STAGES)]


def mean_delay(starts, ends, first=SETTLED):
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


def ring_delays(waves, vdd):
    """Mean delay of each ring stage and of each phase buffer over the edges after SETTLED, and ph0's stage edges."""
    missing = [name for name in [f"v(p{k})" for k in range(8)] + [f"v(ph{k})" for k in range(8)] if name not in waves]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the mismatch run")
    t = waves["v(p0)"][0]
    differential = ring_outputs(waves)

    # STAGES
    # Stage 1 takes p7 less p3, the last stage's output turned over; each later stage takes the one before
    rising = [measure.crossings(t, output, 0.0, "rise") for output in differential]
    falling = [measure.crossings(t, output, 0.0, "fall") for output in differential]
    inputs = [falling[STAGES - 1]] + rising[:-1]
    stages = [mean_delay(start, end) for start, end in zip(inputs, rising)]

    # BUFFERS
    # Buffer k takes p_k less p_(k+4), rising for k below 4 and falling for the rest
    starts = rising + falling
    buffers = [mean_delay(starts[k], measure.crossings(t, waves[f"v(ph{k})"][1], vdd / 2, "rise")) for k in range(2 * STAGES)]
    return stages, buffers, rising[0][rising[0] > SETTLED]


def mismatch(arguments):
    """Delays of the four ring stages and the eight phase buffers in one mismatch sample, at the preset of band 4.

    Band 4's preset (549 MHz in the blocks bench at tt) lies nearest 600 MHz since the preset moved to the middle of the
    bands. stage_delay_ps is stage 1's delay and buffer_delay_ps buffer 0's, each less the mean over its sample.
    """
    corner = corner_from_environment(arguments.corner)
    folder = run_folder(corner, "mismatch")
    vdd = corner.vdd
    band = arguments.band if arguments.band is not None else 4
    v_preset = preset_voltage(corner, folder)
    names = [f"v(p{k})" for k in range(8)] + [f"v(ph{k})" for k in range(8)]
    waves, cpu = ring_deck(corner, folder, "delays", v_preset, 30e-9, names, band)
    stages, buffers, late = ring_delays(waves, vdd)
    print_figures({"stage_delay_ps": 1e12 * about_mean(stages), "buffer_delay_ps": 1e12 * about_mean(buffers),
                   "stage1_delay_ps": 1e12 * stages[0], "buffer0_delay_ps": 1e12 * buffers[0],
                   "stage_spread_ps": 1e12 * float(np.ptp(stages)), "buffer_spread_ps": 1e12 * float(np.ptp(buffers)),
                   "frequency_mhz": measure.frequency(late) / 1e6, "mismatch_cpu_s": cpu})
