import numpy as np

import measure

from pll.common import BenchError, RATIO_CODES, THERM, band_lines, deck_head, oscillator_lines, run_ngspice, supply_lines


def pump_sweep(corner, folder, band, ratio, low, high, step=0.01):
    """Main pump currents and the ring's tail current against vctrl, the pump output held at vctrl."""
    vdd = corner.vdd
    r1, r0 = RATIO_CODES[ratio]
    lines = deck_head(f"pump sweep, band {band}, N = {ratio}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        "vout vctrl 0 0.6", f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}",
        *oscillator_lines(vdd, buffers=False),
        f"xpump vdda vss pump_up pump_upb pump_dn pump_dnb vctrl vbn {THERM} r1 r0 pd charge_pump",
        "vpump_up pump_up 0 0", f"vpump_upb pump_upb 0 {vdd}", "vpump_dn pump_dn 0 0", f"vpump_dnb pump_dnb 0 {vdd}",
        ".control"]
    cases = [("idle", 0, 0), ("up", 1, 0), ("dn", 0, 1)]
    name = f"pump_band{band}_n{ratio}"
    for tag, up, dn in cases:
        lines += [f"alter vpump_up = {vdd * up}", f"alter vpump_upb = {vdd * (1 - up)}",
                  f"alter vpump_dn = {vdd * dn}", f"alter vpump_dnb = {vdd * (1 - dn)}",
                  f"dc vout {low:.4f} {high:.4f} {step}", "set wr_singlescale", "set numdgt=12",
                  f"wrdata {name}_{tag}.txt i(vout) i(vring) v(vbp)", "destroy all"]
    lines += [".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, name, 10)
    idle, up, dn = (measure.read_wrdata(folder / f"{name}_{tag}.txt", ["i(vout)", "i(vring)", "v(vbp)"], single_scale=True)
                    for tag, _, _ in cases)
    vctrl = idle["i(vout)"][0]
    if not all(np.array_equal(vctrl, other["i(vout)"][0]) for other in (up, dn)):
        raise BenchError("the pump sweeps differ in their points")
    # Current into vctrl from the source: a sinking UP leg draws from it.
    return {"vctrl": vctrl, "up": idle["i(vout)"][1] - up["i(vout)"][1], "dn": dn["i(vout)"][1] - idle["i(vout)"][1],
            "tail": -idle["i(vring)"][1] / 4, "vbp": idle["v(vbp)"][1]}
