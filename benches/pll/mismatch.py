import numpy as np

import measure

from pll.bias import preset_voltage
from pll.common import (band_lines, corner_from_environment, deck_head, oscillator_lines, print_figures, ring_start, run_folder,
                        run_ngspice, supply_lines)


def mismatch(arguments):
    """Delay of ring stage 1 and of phase buffer 0 in one mismatch sample, at the preset of the band nearest 600 MHz.

    Band 4's preset (549 MHz in the blocks bench at tt) lies nearest 600 MHz since the preset moved to the middle of the bands.
    """
    corner = corner_from_environment(arguments.corner)
    folder = run_folder(corner, "mismatch")
    vdd = corner.vdd
    band = arguments.band if arguments.band is not None else 4
    v_preset = preset_voltage(corner, folder)
    lines = deck_head(f"stage and buffer delay, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        f"vset vctrl 0 {v_preset}", *oscillator_lines(vdd),
        ring_start(vdd),
        ".tran 10p 30n", ".save v(p0) v(p4) v(p7) v(p3) v(ph0)",
        ".control", "run", "set wr_singlescale", "set numdgt=12", "wrdata delays.txt v(p0) v(p4) v(p7) v(p3) v(ph0)",
        ".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, "delays", 10)
    names = ["v(p0)", "v(p4)", "v(p7)", "v(p3)", "v(ph0)"]
    waves = measure.read_wrdata(folder / "delays.txt", names, single_scale=True)
    t = waves["v(p0)"][0]
    stage_out = measure.crossings(t, waves["v(p0)"][1] - waves["v(p4)"][1], 0.0, "rise")
    stage_in = measure.crossings(t, waves["v(p7)"][1] - waves["v(p3)"][1], 0.0, "rise")
    buffer_out = measure.crossings(t, waves["v(ph0)"][1], vdd / 2, "rise")
    late = stage_out[stage_out > 15e-9]
    stage = measure.edge_delays(stage_in[stage_in > 15e-9], stage_out)
    buffer = measure.edge_delays(late, buffer_out)
    print_figures({"stage_delay_ps": 1e12 * float(np.mean(stage)), "buffer_delay_ps": 1e12 * float(np.mean(buffer)),
                   "frequency_mhz": measure.frequency(late) / 1e6, "mismatch_cpu_s": cpu})
