import numpy as np

import measure

from pll.common import (BIAS_CYCLES, CLOCK_TO_Q, FIRST_EDGE, F_REF, RATIO_CODES, RESET_CYCLES, SERIALIZER_LOAD, SETTLE_WINDOW,
                        T_REF, BenchError, cell_lines, corner_from_environment, header_lines, log, print_figures, pwl,
                        run_folder, run_ngspice, therm_code)
from pll.plan import oscillator_plan, plan_figures


def loop_deck(corner, folder, behavioural, band, ratio, tstop, tstep):
    vdd = corner.vdd
    t_release = FIRST_EDGE + RESET_CYCLES * T_REF + CLOCK_TO_Q
    t_close = t_release + BIAS_CYCLES * T_REF
    r1, r0 = RATIO_CODES[ratio]
    lines = [f"* sylvan-tick loop at {corner.name}, N = {ratio}, band {band}", *header_lines(corner, folder),
             *cell_lines(folder, behavioural),
             "* SUPPLIES AND REFERENCE",
             f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}", "vss vss 0 0",
             f"vref ref_source 0 pulse(0 {vdd} {FIRST_EDGE} 100p 100p {T_REF / 2 - 100e-12} {T_REF})",
             "rref ref_source ref_clk 50",
             "* SEQUENCER LINES: RESET, BIAS, then CLOSE with the band override",
             "vpd pd 0 0", "vbypass bypass 0 0",
             f"vstartup startup_en 0 {pwl([(0, 0), (t_release, 1), (t_close, 0)], vdd)}",
             f"vpreset preset 0 {pwl([(0, 1), (t_close, 0)], vdd)}",
             f"vpfd_en pfd_en 0 {pwl([(0, 0), (t_close, 1)], vdd)}",
             f"vdiv_rst div_rst 0 {pwl([(0, 1), (t_close, 0)], vdd)}",
             *(f"vt{slice_} t{slice_} 0 {vdd * bit}" for slice_, bit in enumerate(therm_code(band))),
             f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}",
             "xcore vdda vddd vss ref_clk pd bypass startup_en preset pfd_en div_rst t0 t1 t2 t3 t4 t5 t6 r1 r0",
             "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb phase_ok sylvan_tick_core",
             "* SERIALIZER LOADS",
             *(f"xload{k} ph{k} vss cparasitic C={SERIALIZER_LOAD:.4g}" for k in range(8)),
             ".option method=trap",
             f".tran {tstep:.4g} {tstop:.6g} 0 {tstep:.4g}",
             ".save v(ref_clk) v(xcore.refb) v(fb) v(ph0) v(xcore.vctrl) i(vdda) i(vddd)",
             ".control", "run",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             "wrdata loop.txt v(ref_clk) v(xcore.refb) v(fb) v(ph0) v(xcore.vctrl) i(vdda) i(vddd)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", t_close


def loop_figures(folder, corner, ratio, t_close, t_end):
    names = ["v(ref_clk)", "v(xcore.refb)", "v(fb)", "v(ph0)", "v(xcore.vctrl)", "i(vdda)", "i(vddd)"]
    waves = dict(zip(["ref_clk", "refb", "fb", "ph0", "vctrl", "idda", "iddd"],
                     measure.read_wrdata(folder / "loop.txt", names, single_scale=True).values()))
    half = corner.vdd / 2
    ref_edges = measure.crossings(*waves["refb"], half, "rise")
    fb_edges = measure.crossings(*waves["fb"], half, "rise")
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    settle, mean = measure.settle_time(times, errors, t_close, t_end, 20e-12, cycles=10)
    t0, t1 = t_end - 10 * T_REF, t_end
    power = sum(measure.average_power(waves[name][0], np.full_like(waves[name][0], corner.vdd), waves[name][1], t0, t1,
                                      source_current=True) for name in ("idda", "iddd"))
    ph0 = measure.crossings(*waves["ph0"], half, "rise")
    window = ph0[(ph0 >= t_end - 50 * T_REF) & (ph0 <= t_end)]

    # Static offset from the ref_clk pin to ph0 at its buffer output, over the last 10 reference cycles
    pin_edges = measure.crossings(*waves["ref_clk"], half, "rise")
    pin_times, pin_errors = measure.phase_errors(pin_edges, ph0, period=1 / (ratio * F_REF))
    recent = pin_errors[(pin_times >= t0) & (pin_times <= t1)]
    if recent.size < 5:
        raise BenchError("too few ref_clk edges with a ph0 edge in the last 10 cycles")
    spur = measure.reference_spur_dbc(window, F_REF)
    return {"settle_us": settle * 1e6, "pfd_offset_ps": mean * 1e12, "phase_error_ps": abs(float(np.mean(recent))) * 1e12,
            "power_mw": power * 1e3,
            "reference_spur_dbc": spur, "output_mhz": measure.frequency(window) / 1e6}


def loop_full(arguments):
    corner = corner_from_environment(arguments.corner)
    folder = run_folder(corner, "loop_full")
    behavioural = [name for name in arguments.behavioural.split(",") if name]
    band = arguments.band
    if band is None:
        plan = oscillator_plan(corner, folder)
        figures, band, margin = plan_figures(plan, arguments.ratio)
        log(f"ring sweep at {corner.name}: band {band}, preset {100 * margin:+.1f}% off the target")
    tstop = FIRST_EDGE + (RESET_CYCLES + BIAS_CYCLES) * T_REF + CLOCK_TO_Q + SETTLE_WINDOW + 20e-9
    tstep = 1 / (50 * arguments.ratio * F_REF)
    deck, t_close = loop_deck(corner, folder, behavioural, band, arguments.ratio, tstop, tstep)
    text, cpu = run_ngspice(deck, folder, "loop", arguments.minutes)
    figures = loop_figures(folder, corner, arguments.ratio, t_close, t_close + SETTLE_WINDOW)
    figures["loop_cpu_min"] = cpu / 60
    figures["band"] = band
    log(f"whole loop at {corner.name}: band {band}, CPU {cpu / 60:.1f} min, behavioural: {', '.join(behavioural) or 'none'}")
    print_figures(figures)
