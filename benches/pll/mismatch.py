import numpy as np

import measure

from pll.bias import preset_voltage
from pll.common import (BenchError, band_lines, corner_from_environment, deck_head, oscillator_lines, print_figures, ring_start,
                        run_folder, run_ngspice, supply_lines)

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
    """Mean delay of each ring stage and of each phase buffer over the edges after SETTLED."""
    missing = [name for name in [f"v(p{k})" for k in range(8)] + [f"v(ph{k})" for k in range(8)] if name not in waves]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the mismatch run")
    t = waves["v(p0)"][0]

    # STAGES
    # Stage 1 takes p7 less p3, the last stage's output turned over; each later stage takes the one before
    outputs = [measure.crossings(t, output, 0.0, "rise") for output in ring_outputs(waves)]
    inputs = [measure.crossings(t, -ring_outputs(waves)[STAGES - 1], 0.0, "rise")] + outputs[:-1]
    stages = [mean_delay(start, end) for start, end in zip(inputs, outputs)]

    # BUFFERS
    # Buffer k takes p_k less p_(k+4), rising for k below 4 and falling for the rest
    buffers = []
    for k in range(2 * STAGES):
        direction = "rise" if k < STAGES else "fall"
        start = measure.crossings(t, ring_outputs(waves)[k % STAGES], 0.0, direction)
        buffers.append(mean_delay(start, measure.crossings(t, waves[f"v(ph{k})"][1], vdd / 2, "rise")))
    return stages, buffers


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
    lines = deck_head(f"stage and buffer delays, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        f"vset vctrl 0 {v_preset}", *oscillator_lines(vdd),
        ring_start(vdd),
        ".tran 10p 30n", ".save " + " ".join(names),
        ".control", "run", "set wr_singlescale", "set numdgt=12", "wrdata delays.txt " + " ".join(names),
        ".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, "delays", 10)
    waves = measure.read_wrdata(folder / "delays.txt", names, single_scale=True)
    stages, buffers = ring_delays(waves, vdd)
    late = measure.crossings(waves["v(p0)"][0], ring_outputs(waves)[0], 0.0, "rise")
    late = late[late > SETTLED]
    print_figures({"stage_delay_ps": 1e12 * about_mean(stages), "buffer_delay_ps": 1e12 * about_mean(buffers),
                   "stage1_delay_ps": 1e12 * stages[0], "buffer0_delay_ps": 1e12 * buffers[0],
                   "stage_spread_ps": 1e12 * float(np.ptp(stages)), "buffer_spread_ps": 1e12 * float(np.ptp(buffers)),
                   "frequency_mhz": measure.frequency(late) / 1e6, "mismatch_cpu_s": cpu})
