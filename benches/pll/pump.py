import numpy as np

import measure

from pll.common import BANDS, BenchError, RATIO_CODES, THERM, band_lines, deck_head, echo_values, oscillator_lines, run_ngspice, supply_lines, therm_code

RATIOS = (8, 10, 12)


def pump_lines(vdd, up=0, dn=0):
    """The main pump on its own supply, output at vctrl, with static UP and DN levels."""
    return [f"vpump vdda_pump 0 {vdd}",
            f"xpump vdda_pump vss pump_up pump_upb pump_dn pump_dnb vctrl vbn {THERM} r1 r0 pd charge_pump",
            f"vpump_up pump_up 0 {vdd * up}", f"vpump_upb pump_upb 0 {vdd * (1 - up)}",
            f"vpump_dn pump_dn 0 {vdd * dn}", f"vpump_dnb pump_dnb 0 {vdd * (1 - dn)}"]


def pump_sweep(corner, folder, band, ratio, low, high, step=0.01):
    """Main pump currents, its supply current and the ring's tail current against vctrl, the pump output held at vctrl."""
    vdd = corner.vdd
    r1, r0 = RATIO_CODES[ratio]
    lines = deck_head(f"pump sweep, band {band}, N = {ratio}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        "vout vctrl 0 0.6", f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}",
        *oscillator_lines(vdd, buffers=False), *pump_lines(vdd), ".control"]
    cases = [("idle", 0, 0), ("up", 1, 0), ("dn", 0, 1)]
    name = f"pump_band{band}_n{ratio}"
    for tag, up, dn in cases:
        lines += [f"alter vpump_up = {vdd * up}", f"alter vpump_upb = {vdd * (1 - up)}",
                  f"alter vpump_dn = {vdd * dn}", f"alter vpump_dnb = {vdd * (1 - dn)}",
                  f"dc vout {low:.4f} {high:.4f} {step}", "set wr_singlescale", "set numdgt=12",
                  f"wrdata {name}_{tag}.txt i(vout) i(vring) v(vbp) i(vpump)", "destroy all"]
    lines += [".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, name, 10)
    names = ["i(vout)", "i(vring)", "v(vbp)", "i(vpump)"]
    idle, up, dn = (measure.read_wrdata(folder / f"{name}_{tag}.txt", names, single_scale=True) for tag, _, _ in cases)
    vctrl = idle["i(vout)"][0]
    if not all(np.array_equal(vctrl, other["i(vout)"][0]) for other in (up, dn)):
        raise BenchError("the pump sweeps differ in their points")
    # Current into vctrl from the source: a sinking UP leg draws from it.
    return {"vctrl": vctrl, "up": idle["i(vout)"][1] - up["i(vout)"][1], "dn": dn["i(vout)"][1] - idle["i(vout)"][1],
            "tail": -idle["i(vring)"][1] / 4, "vbp": idle["v(vbp)"][1], "supply": -idle["i(vpump)"][1]}


def mismatch(sweep, v_lock, span):
    """UP/DN mismatch (I_dn - I_up) / mean at the locked vctrl, and the worst of it over span = (low, high).

    Returns the signed mismatch at the lock, and the signed mismatch of largest magnitude over the span with its vctrl.
    """
    try:
        vctrl, up, dn = (np.asarray(sweep[key], dtype=float) for key in ("vctrl", "up", "dn"))
    except KeyError as missing:
        raise BenchError(f"the pump sweep has no {missing}") from None
    if not (vctrl.ndim == 1 and vctrl.shape == up.shape == dn.shape) or vctrl.size < 2:
        raise BenchError("the pump sweep needs equal arrays of at least two points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise BenchError("the pump sweep holds a value that is not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise BenchError("the pump sweep must rise in vctrl")
    low, high = span
    if not low <= high:
        raise BenchError(f"the span {low:.3f} to {high:.3f} V is reversed")
    for volts in (v_lock, low, high):
        if not vctrl[0] <= volts <= vctrl[-1]:
            raise BenchError(f"{volts:.3f} V lies outside the pump sweep")
    mean = 0.5 * (up + dn)
    if np.any(mean <= 0) or np.any(up <= 0) or np.any(dn <= 0):
        raise BenchError("a pump leg delivers no current in the sweep")
    ratio = (dn - up) / mean

    # The span's ends are interpolated, so a coarse sweep does not miss them.
    inside = (vctrl > low) & (vctrl < high)
    points = np.concatenate(([low], vctrl[inside], [high]))
    values = np.interp(points, vctrl, ratio)
    worst = int(np.argmax(np.abs(values)))
    return {"at_lock": float(np.interp(v_lock, vctrl, ratio)), "worst": float(values[worst]), "worst_v": float(points[worst])}


def locked_voltage(rows, target):
    """vctrl at which a band's ring sweep reaches the target frequency, by linear interpolation.

    rows are ring sweep points {"vctrl", "f"} in any order. The ring slows as vctrl rises.
    """
    points = sorted(((row["vctrl"], row["f"]) for row in rows if row.get("f") is not None), key=lambda point: point[0])
    if len(points) < 2:
        raise BenchError("the ring sweep needs two or more running points")
    volts = np.array([point[0] for point in points], dtype=float)
    frequency = np.array([point[1] for point in points], dtype=float)
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(frequency) >= 0):
        raise BenchError("the ring must slow as vctrl rises")
    if not frequency[-1] <= target <= frequency[0]:
        raise BenchError(f"the band does not reach {target / 1e6:.1f} MHz in the sweep")
    return float(np.interp(target, frequency[::-1], volts[::-1]))


def pump_at(corner, folder, vctrl, bands=range(BANDS), ratios=RATIOS, pairs=None):
    """Main pump's UP and DN currents, its supply current and the ring's tail current at one vctrl.

    Every band at every N, or only the (band, N) pairs where pairs is given.
    """
    vdd = corner.vdd
    if pairs is None:
        pairs = [(band, ratio) for band in bands for ratio in ratios]
    lines = deck_head(f"pump currents at {vctrl:.3f} V", corner, folder) + supply_lines(vdd) + band_lines(vdd, 0) + [
        f"vout vctrl 0 {vctrl}", "vr1 r1 0 0", "vr0 r0 0 0", *oscillator_lines(vdd, buffers=False), *pump_lines(vdd),
        ".control"]
    for band, ratio in pairs:
        r1, r0 = RATIO_CODES[ratio]
        lines += [f"alter vr1 = {vdd * r1}", f"alter vr0 = {vdd * r0}"]
        for slice_, bit in enumerate(therm_code(band)):
            lines += [f"alter vt{slice_} = {vdd * bit}", f"alter vt{slice_}n = {vdd * (1 - bit)}"]
        for up, dn in ((0, 0), (1, 0), (0, 1)):
            lines += [f"alter vpump_up = {vdd * up}", f"alter vpump_upb = {vdd * (1 - up)}",
                      f"alter vpump_dn = {vdd * dn}", f"alter vpump_dnb = {vdd * (1 - dn)}", "op",
                      f"echo PUMP {band} {ratio} {up} {dn} $&i(vout) $&i(vring) $&i(vpump)", "destroy all"]
    lines += [".endc", ".end"]
    text, _ = run_ngspice("\n".join(lines) + "\n", folder, f"pump_at_{1000 * vctrl:.0f}mv", 10)
    return pump_table(echo_values(text, "PUMP"))


def pump_table(rows):
    """{(band, ratio): {"up", "dn", "tail", "supply"}} from PUMP rows of band, ratio, up, dn, i(vout), i(vring), i(vpump)."""
    states = {}
    for row in rows:
        if len(row) != 7:
            raise BenchError(f"a pump row has {len(row)} values where 7 were expected")
        band, ratio, up, dn = (int(round(value)) for value in row[:4])
        key = (band, ratio, up, dn)
        if key in states:
            raise BenchError(f"band {band}, N = {ratio} appears twice in the pump rows")
        states[key] = row[4:]
    table = {}
    for band, ratio in sorted({(band, ratio) for band, ratio, _, _ in states}):
        try:
            idle, up, dn = (states[(band, ratio, u, d)] for u, d in ((0, 0), (1, 0), (0, 1)))
        except KeyError:
            raise BenchError(f"band {band}, N = {ratio} lacks a pump state") from None
        table[(band, ratio)] = {"up": idle[0] - up[0], "dn": dn[0] - idle[0], "tail": -idle[1] / 4, "supply": -idle[2]}
    return table


def pump_ratios(table, ratio=12):
    """x = mean pump current over I_D for each band at one N, and its spread over the bands in %."""
    bands = sorted(band for band, number in table if number == ratio)
    if len(bands) < 2:
        raise BenchError(f"the spread needs two or more bands at N = {ratio}")
    ratios = {}
    for band in bands:
        entry = table[(band, ratio)]
        if entry["tail"] <= 0 or entry["up"] <= 0 or entry["dn"] <= 0:
            raise BenchError(f"band {band} at N = {ratio} carries no current")
        ratios[band] = 0.5 * (entry["up"] + entry["dn"]) / entry["tail"]
    values = list(ratios.values())
    return ratios, 100 * (max(values) / min(values) - 1)


def pump_check(corner, folder, plan, band, target):
    """Figures of the main pump: x at each N, band following, UP/DN mismatch at the lock and over the usable range, power.

    The locked point is the vctrl at which the band reaches the target in the plan's ring sweep. pump_mismatch_nN is
    the signed (I_dn - I_up) / I_pump at the lock that the model takes.
    """
    v_lock = locked_voltage(plan["sweeps"][band], target)
    table = pump_at(corner, folder, v_lock)
    figures = {"pump_lock_v": v_lock}
    for ratio in RATIOS:
        figures[f"pump_follows_band_n{ratio}_pct"] = pump_ratios(table, ratio)[1]
    figures["pump_follows_band_pct"] = max(figures[f"pump_follows_band_n{ratio}_pct"] for ratio in RATIOS)
    for ratio in RATIOS:
        entry = table[(band, ratio)]
        figures[f"pump_x_n{ratio}_inv"] = entry["tail"] / (0.5 * (entry["up"] + entry["dn"]))
        figures[f"pump_up_n{ratio}_ua"] = entry["up"] * 1e6
        figures[f"pump_dn_n{ratio}_ua"] = entry["dn"] * 1e6
    figures["pump_power_uw"] = table[(band, 12)]["supply"] * corner.vdd * 1e6
    figures["pump_id_ua"] = table[(band, 12)]["tail"] * 1e6

    low, high = plan["usable"][band]
    worst_lock = worst_range = 0.0
    for ratio in RATIOS:
        sweep = pump_sweep(corner, folder, band, ratio, min(low, v_lock) - 0.02, max(high, v_lock) + 0.02)
        result = mismatch(sweep, v_lock, (low, high))
        figures[f"pump_mismatch_n{ratio}"] = result["at_lock"]
        worst_lock = max(worst_lock, abs(result["at_lock"]))
        worst_range = max(worst_range, abs(result["worst"]))
    figures["pump_mismatch_lock_pct"] = 100 * worst_lock
    figures["pump_mismatch_range_pct"] = 100 * worst_range
    return figures


def ratio_scaling(table, band, tolerance=0.05):
    """I_pump(N = 8) / I_pump(N = 12) on one band, which must be 12/8 within the tolerance, so that f_n holds with N."""
    currents = {}
    for ratio in (8, 12):
        entry = table.get((band, ratio))
        if entry is None:
            raise BenchError(f"no pump figures for band {band} at N = {ratio}")
        if entry["up"] <= 0 or entry["dn"] <= 0:
            raise BenchError(f"band {band} at N = {ratio} carries no pump current")
        currents[ratio] = 0.5 * (entry["up"] + entry["dn"])
    scaling = currents[8] / currents[12]
    return scaling, abs(scaling / 1.5 - 1) <= tolerance


def pump_ratio(arguments):
    """The main pump's N-select at the preset on every band: I_pump(8) / I_pump(12) = 1.5 within 5%."""
    from pll.bias import preset_voltage
    from pll.common import corner_from_environment, log, print_figures, run_folder

    corner = corner_from_environment(arguments.corner)
    folder = run_folder(corner, "pump_ratio")
    vctrl = preset_voltage(corner, folder)
    table = pump_at(corner, folder, vctrl, ratios=(8, 12))
    worst, wrong = 1.5, []
    for band in range(BANDS):
        scaling, good = ratio_scaling(table, band)
        worst = max(worst, scaling, key=lambda value: abs(value - 1.5))
        if not good:
            wrong.append(band)
    print_figures({"pump_ratio_n8_n12": worst})
    if wrong:
        raise BenchError(f"pump ratio wrong: I_pump(8) / I_pump(12) is {worst:.3f}, not 1.5, on bands {wrong}")
    log(f"pump ratio: I_pump(8) / I_pump(12) within 5% of 1.5 on every band at {corner.name} (worst {worst:.3f})")
