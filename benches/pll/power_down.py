import numpy as np

import measure

from pll.common import (F_REF, RATIO_CODES, SERIALIZER_LOAD, T_REF, BenchError, deck_head, log,
                        run_ngspice, supply_lines)

SETTLE_CYCLES = 1
CYCLES = 2
EDGE = 100e-12


def power_down_current(t, source_currents, period, settle):
    """Mean current (A) drawn from the supplies over the whole periods that fit after settle.

    source_currents holds ngspice's i(v...) of each supply, which is negative while the supply delivers, so the
    sum is turned over. The window ends on the last whole period, so a clock edge is never counted twice or left out.
    """
    if not source_currents:
        raise measure.MeasureError("no supply current given")
    if not period > 0:
        raise measure.MeasureError(f"period {period} s is not positive")
    t = np.asarray(t, dtype=float)
    total = np.zeros_like(t)
    for current in source_currents:
        current = np.asarray(current, dtype=float)
        if current.shape != t.shape:
            raise measure.MeasureError(f"a supply current of shape {current.shape} does not fit time {t.shape}")
        total = total - current
    # A run that ends on a whole period ends a rounding error short of it
    cycles = int(np.floor((t[-1] - settle) / period + 1e-6))
    if settle < t[0] or cycles < 1:
        raise measure.MeasureError(f"no whole period of {period:g} s between {settle:g} and {t[-1]:g} s")
    drawn = measure.window_mean(t, total, settle, min(settle + cycles * period, t[-1]))
    if drawn < 0:
        raise measure.MeasureError(f"the supplies take in {-drawn:g} A, so the currents are garbled or turned over")
    return drawn


def power_down_check(corner, folder):
    """Supply current of the analog core with pd high, bypass low and the reference running."""
    vdd = corner.vdd
    r1, r0 = RATIO_CODES[12]
    t_end = (SETTLE_CYCLES + CYCLES) * T_REF
    # Coarse steps between the reference's edges: against 50 ps steps they moved the current by 1.5% at tt.
    step = 0.5e-9
    reference = f"pulse(0 {vdd} {T_REF / 4:.4e} {EDGE:.4e} {EDGE:.4e} {T_REF / 2 - EDGE:.4e} {T_REF:.4e})"

    # Controls as the sequencer holds them in RESET: band 0, N = 12, divider in reset, preset on, PFD off
    lines = deck_head("analog core in power-down", corner, folder) + supply_lines(vdd) + [
        f"vref ref_source 0 {reference}", "rref ref_source ref_clk 50",
        f"vpd pd 0 {vdd}", "vbypass bypass 0 0", "vstartup startup_en 0 0", f"vpreset preset 0 {vdd}",
        "vpfd_en pfd_en 0 0", f"vdiv_rst div_rst 0 {vdd}",
        *(f"vt{k} t{k} 0 0" for k in range(7)), f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}",
        "xcore vdda vddd vss ref_clk pd bypass startup_en preset pfd_en div_rst " + " ".join(f"t{k}" for k in range(7)),
        "+ r1 r0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb phase_ok sylvan_tick_core",
        *(f"xload{k} ph{k} vss cparasitic C={SERIALIZER_LOAD:.4g}" for k in range(8)),
        "xfb_load fb vss cparasitic C=20f", "xok_load phase_ok vss cparasitic C=10f",
        # Nets that pd leaves to leakage stall the operating point at ss, where gmin stepping failed and source
        # stepping took up to 70 s of CPU. A 1 TOhm shunt on every net with gmin stepped by 5 finds it in 3 to 6 s and
        # draws under a nanoampere in all.
        ".options noopiter gminfactor=5 rshunt=1e12", f".tran {step / 5:.4g} {t_end:.4e} 0 {step:.4g}", ".save i(vdda) i(vddd) v(ph0) v(ph4)",
        ".control", "run", "set wr_singlescale", "set numdgt=12", "wrdata power_down.txt i(vdda) i(vddd) v(ph0) v(ph4)",
        ".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, "power_down", 10)
    names = ["i(vdda)", "i(vddd)", "v(ph0)", "v(ph4)"]
    waves = measure.read_wrdata(folder / "power_down.txt", names, single_scale=True)
    t = waves["i(vdda)"][0]
    settle = SETTLE_CYCLES * T_REF
    analog = power_down_current(t, [waves["i(vdda)"][1]], T_REF, settle)
    digital = power_down_current(t, [waves["i(vddd)"][1]], T_REF, settle)

    # Every phase must be held low, not left floating or following the reference
    late = t > settle
    highest = max(float(np.max(waves[name][1][late])) for name in ("v(ph0)", "v(ph4)"))
    if highest > 0.1 * vdd:
        raise BenchError(f"a phase rises to {highest:.3f} V in power-down, where it must be held low")
    log(f"power-down at {corner.name}: vdda {analog * 1e6:.2f} uA, vddd {digital * 1e6:.2f} uA "
        f"with the reference at {F_REF / 1e6:.0f} MHz, {cpu:.1f} s of CPU")
    return {"power_down_current_ua": (analog + digital) * 1e6, "power_down_vdda_ua": analog * 1e6,
            "power_down_vddd_ua": digital * 1e6, "power_down_cpu_s": cpu}
