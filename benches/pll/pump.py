import math

import numpy as np

import measure

from pll.common import (BANDS, OP_OPTIONS, RATIO_CODES, THERM, BenchError, bias_nodes, deck_head, oscillator_lines, run_ngspice,
                        supply_lines, therm_code)

RATIOS = (8, 10, 12)


def pump_lines(vdd, up=0, dn=0):
    """The main pump on its own supply, output at vctrl, with static UP and DN levels."""
    return [f"vpump vdda_pump 0 {vdd}",
            f"xpump vdda_pump vss pump_up pump_upb pump_dn pump_dnb vctrl vbn {THERM} r1 r0 pd charge_pump",
            f"vpump_up pump_up 0 {vdd * up}", f"vpump_upb pump_upb 0 {vdd * (1 - up)}",
            f"vpump_dn pump_dn 0 {vdd * dn}", f"vpump_dnb pump_dnb 0 {vdd * (1 - dn)}"]


# PUMP COPIES
# Copies of the main pump for each N, idle, with UP held on and with DN held on, each on its own supply and with its
# output held at vctrl through its own ammeter. At DC the copies share only gates (vbn and the band lines), so each
# reads as the one pump would in that state, and one DC solution gives them all. The N-select is wired per copy
# because switching it within a sweep sent every point to gmin stepping.
PUMP_STATES = (("idle", 0, 0), ("up", 1, 0), ("dn", 0, 1))
LEVEL = {0: "0", 1: "vdda"}


def pump_copies(vdd, ratios):
    lines = []
    for ratio in ratios:
        r1, r0 = (LEVEL[bit] for bit in RATIO_CODES[ratio])
        for tag, up, dn in PUMP_STATES:
            copy = f"{tag}_n{ratio}"
            lines += [f"vsupply_{copy} vdda_{copy} 0 {vdd}", f"vm_{copy} out_{copy} vctrl 0",
                      f"xpump_{copy} vdda_{copy} vss {LEVEL[up]} {LEVEL[1 - up]} {LEVEL[dn]} {LEVEL[1 - dn]} out_{copy} "
                      f"vbn {THERM} {r1} {r0} pd charge_pump"]
    return lines


def pump_vectors(ratios):
    return ["v(vctrl)", "i(vring)", "v(vbp)"] + [f"i(v{kind}_{tag}_n{ratio})" for ratio in ratios
                                                 for kind, tag in (("m", "idle"), ("m", "up"), ("m", "dn"), ("supply", "idle"))]


# DC PATH
# A pump deck is one DC sweep of a path variable, along which the band lines and vctrl follow piecewise-linear
# B-sources. A line moves at most PATH_STEP between two points of the path, so that each point starts near the one
# before; a band switched at once sent the next point to gmin stepping, 1 to 2 s a point.
PATH_STEP = 0.12


def path_points(states, step=PATH_STEP):
    """The path through `states`, each {node: volts} over the same nodes, with points inserted wherever a line
    would move further than step. Returns the points and the index of each state among them."""
    if not states or any(set(state) != set(states[0]) for state in states):
        raise BenchError("a DC path needs states over the same nodes")
    points, kept = [dict(states[0])], [0]
    for state in states[1:]:
        previous = points[-1]
        count = max(1, math.ceil(max(abs(state[node] - previous[node]) for node in state) / step - 1e-9))
        for k in range(1, count + 1):
            points.append({node: previous[node] + (state[node] - previous[node]) * k / count for node in state})
        kept.append(len(points) - 1)
    return points, kept


def piecewise(corners, variable="v(path)"):
    """A B-source expression through (x, y) corners, linear between them and flat beyond the ends."""
    if len(corners) == 1:
        return f"{corners[0][1]:.12g}"
    expression = f"{corners[-1][1]:.12g}"
    for (x0, y0), (x1, y1) in zip(corners[-2::-1], corners[:0:-1]):
        slope = (y1 - y0) / (x1 - x0)
        piece = f"{y0:.12g}" if slope == 0 else f"({y0:.12g} + {slope:.12g} * ({variable} - {x0:.12g}))"
        expression = f"({variable} <= {x1:.12g}) ? {piece} : ({expression})"
    return f"({variable} <= {corners[0][0]:.12g}) ? {corners[0][1]:.12g} : ({expression})"


def path_sources(points):
    """B-sources that drive each node of the path from v(path), with the collinear points left out.

    ngspice's E-source table rounds its corners, which left the lines tens of millivolts off at the kept points.
    """
    lines = []
    for node in points[0]:
        values = [point[node] for point in points]
        corners = [0] + [index for index in range(1, len(values) - 1)
                         if abs(values[index + 1] - 2 * values[index] + values[index - 1]) > 1e-12] + [len(values) - 1]
        lines.append(f"bpath_{node} {node} 0 v = {piecewise([(index, values[index]) for index in sorted(set(corners))])}")
    return lines


def band_levels(vdd, band):
    levels = {}
    for slice_, bit in enumerate(therm_code(band)):
        levels[f"t{slice_}"], levels[f"t{slice_}n"] = vdd * bit, vdd * (1 - bit)
    return levels


def pump_states(columns, kept, ratios):
    """Pump figures at the kept points of the path, from its columns: the path, then pump_vectors(ratios).

    Returns {"vctrl", "tail", "vbp": arrays, ratio: {"up", "dn", "tail", "vbp", "supply"}}. Current into vctrl from
    an ammeter: a sinking UP leg draws from it.
    """
    if columns.shape[1] != len(pump_vectors(ratios)) + 1:
        raise BenchError(f"the pump deck wrote {columns.shape[1]} columns where {len(pump_vectors(ratios)) + 1} were expected")
    if not np.allclose(columns[:, 0], np.arange(len(columns))):
        raise BenchError("the pump deck's path does not run 0, 1, 2 ...")
    if max(kept) >= len(columns):
        raise BenchError(f"the pump deck gave {len(columns)} points where {max(kept) + 1} were expected")
    rows = columns[kept]
    figures = {"vctrl": rows[:, 1], "tail": -rows[:, 2] / 4, "vbp": rows[:, 3]}
    for index, ratio in enumerate(ratios):
        idle, up, dn, supply = (rows[:, 4 + 4 * index + k] for k in range(4))
        figures[ratio] = {"up": idle - up, "dn": dn - idle, "tail": figures["tail"], "vbp": figures["vbp"],
                          "supply": -supply}
    return figures


def pump_deck(corner, folder, name, states, ratios):
    """The pump copies for each N with the oscillator's bias and ring at each state {node: volts} of the band lines
    and vctrl, as one DC sweep along the path through them. figures["bias"] holds the bias's nets at each state."""
    vdd = corner.vdd
    points, kept = path_points(states)
    nets = bias_nodes(folder)
    vectors = pump_vectors(ratios) + [f"v({net})" for net in nets]
    deck = deck_head(f"main pump, {name}", corner, folder) + supply_lines(vdd) + [
        OP_OPTIONS, "vpath path 0 0", *path_sources(points), *oscillator_lines(vdd, buffers=False),
        *pump_copies(vdd, ratios),
        ".control", f"dc vpath 0 {len(points) - 1} 1", "set wr_singlescale", "set numdgt=12",
        f"wrdata {name}.txt {' '.join(vectors)}", ".endc", ".end"]
    run_ngspice("\n".join(deck) + "\n", folder, name, 10)
    columns = measure.read_columns(folder / f"{name}.txt", len(vectors) + 1)
    figures = pump_states(columns[:, :len(pump_vectors(ratios)) + 1], kept, ratios)
    figures["bias"] = {net: columns[kept, len(pump_vectors(ratios)) + 1 + index] for index, net in enumerate(nets)}
    asked = np.array([state["vctrl"] for state in states])
    if np.max(np.abs(figures["vctrl"] - asked)) > 1e-6:
        raise BenchError(f"vctrl in the pump deck {name} strays from the points asked for")
    return figures


def pump_sweeps(corner, folder, bands, ratios, low, high, step=0.01):
    """pump_sweep of every band in `bands` at each N in `ratios`, {(band, ratio): sweep}, from one deck, each band
    swept the other way from the one before."""
    bands, ratios = list(bands), list(ratios)
    count = int(round((high - low) / step)) + 1
    if count < 3 or not bands:
        raise BenchError(f"no pump sweep from {low:.3f} to {high:.3f} V")
    grid = low + step * np.arange(count)
    states = []
    for index, band in enumerate(bands):
        states += [dict(band_levels(corner.vdd, band), vctrl=float(volts))
                   for volts in (grid if index % 2 == 0 else grid[::-1])]
    name = "pump_" + "_".join(f"n{ratio}" for ratio in ratios)
    if bands != list(range(BANDS)):
        name += "_band" + "_".join(map(str, bands))
    figures = pump_deck(corner, folder, name, states, ratios)
    sweeps = {}
    for index, band in enumerate(bands):
        part = slice(index * count, (index + 1) * count)
        order = slice(None) if index % 2 == 0 else slice(None, None, -1)
        bias = {net: value[part][order].copy() for net, value in figures["bias"].items()}
        for ratio in ratios:
            sweeps[(band, ratio)] = {"vctrl": grid.copy(), "bias": bias,
                                     **{key: value[part][order].copy() for key, value in figures[ratio].items()}}
    return sweeps


def bias_state(sweep, vctrl):
    """The bias's nets at vctrl, interpolated along a pump sweep of its band."""
    if not sweep["vctrl"][0] <= vctrl <= sweep["vctrl"][-1]:
        raise BenchError(f"{vctrl:.3f} V lies outside the pump sweep")
    return {net: float(np.interp(vctrl, sweep["vctrl"], values)) for net, values in sweep["bias"].items()}


def pump_sweep(corner, folder, band, ratio, low, high, step=0.01):
    """Main pump currents, its supply current and the ring's tail current against vctrl, the pump output held at vctrl."""
    return pump_sweeps(corner, folder, [band], [ratio], low, high, step)[(band, ratio)]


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


def pump_points(corner, folder, points, name, ratios=RATIOS):
    """Main pump's UP and DN currents, its supply current and the ring's tail current at each (band, vctrl) for
    every N in ratios, from one deck. {(band, vctrl, ratio): figures}"""
    points = list(points)
    if not points:
        raise BenchError("no pump points")
    states = [dict(band_levels(corner.vdd, band), vctrl=vctrl) for band, vctrl in points]
    figures = pump_deck(corner, folder, name, states, ratios)
    return {(band, vctrl, ratio): {key: float(value[index]) for key, value in figures[ratio].items() if key != "vbp"}
            for index, (band, vctrl) in enumerate(points) for ratio in ratios}


def pump_at(corner, folder, vctrl, bands=range(BANDS), ratios=RATIOS, pairs=None):
    """Main pump's UP and DN currents, its supply current and the ring's tail current at one vctrl.

    Every band at every N, or only the (band, N) pairs where pairs is given.
    """
    if pairs is None:
        pairs = [(band, ratio) for band in bands for ratio in ratios]
    used_bands = sorted({band for band, _ in pairs})
    used_ratios = sorted({ratio for _, ratio in pairs})
    table = pump_points(corner, folder, [(band, vctrl) for band in used_bands], f"pump_at_{1000 * vctrl:.0f}mv", used_ratios)
    return {(band, ratio): table[(band, vctrl, ratio)] for band, ratio in pairs}


def tail_currents(corner, folder, points, name):
    """The ring's tail current and the bias state at each (band, vctrl), from one deck without pumps.
    {(band, vctrl): {"tail": amperes, "bias": {net: volts}}}"""
    points = list(points)
    if not points:
        raise BenchError("no tail current points")
    figures = pump_deck(corner, folder, name, [dict(band_levels(corner.vdd, band), vctrl=vctrl) for band, vctrl in points], ())
    return {point: {"tail": float(figures["tail"][index]),
                    "bias": {net: float(values[index]) for net, values in figures["bias"].items()}}
            for index, point in enumerate(points)}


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


def pump_check(corner, folder, plan, band, target, lock_points=()):
    """Figures of the main pump: x at each N, band following, UP/DN mismatch at the lock and over the usable range, power.

    The locked point is the vctrl at which the band reaches the target in the plan's ring sweep. pump_mismatch_nN is
    the signed (I_dn - I_up) / I_pump at the lock that the model takes. One deck gives every band there, the sweep of
    the band over its usable range at each N, and the pump at each further (band, vctrl) of lock_points, which
    comes back as {(band, vctrl, ratio): figures}.
    """
    vdd = corner.vdd
    v_lock = locked_voltage(plan["sweeps"][band], target)
    low, high = plan["usable"][band]
    start, stop = min(low, v_lock) - 0.02, max(high, v_lock) + 0.02
    grid = start + 0.01 * np.arange(int(round((stop - start) / 0.01)) + 1)
    points = [(number, v_lock) for number in range(BANDS)] + list(lock_points)
    states = [dict(band_levels(vdd, number), vctrl=vctrl) for number, vctrl in points]
    states += [dict(band_levels(vdd, band), vctrl=float(volts)) for volts in grid]
    found = pump_deck(corner, folder, "pump_lock", states, RATIOS)
    table = {(number, ratio): {key: float(found[ratio][key][index]) for key in ("up", "dn", "tail", "supply")}
             for index, (number, _) in enumerate(points[:BANDS]) for ratio in RATIOS}

    figures = {"pump_lock_v": v_lock}
    for ratio in RATIOS:
        figures[f"pump_follows_band_n{ratio}_pct"] = pump_ratios(table, ratio)[1]
    figures["pump_follows_band_pct"] = max(figures[f"pump_follows_band_n{ratio}_pct"] for ratio in RATIOS)
    for ratio in RATIOS:
        entry = table[(band, ratio)]
        figures[f"pump_x_n{ratio}_inv"] = entry["tail"] / (0.5 * (entry["up"] + entry["dn"]))
        figures[f"pump_up_n{ratio}_ua"] = entry["up"] * 1e6
        figures[f"pump_dn_n{ratio}_ua"] = entry["dn"] * 1e6
    figures["pump_power_uw"] = table[(band, 12)]["supply"] * vdd * 1e6
    figures["pump_id_ua"] = table[(band, 12)]["tail"] * 1e6

    worst_lock = worst_range = 0.0
    sweep_part = slice(len(points), len(points) + grid.size)
    for ratio in RATIOS:
        sweep = {"vctrl": grid, "up": found[ratio]["up"][sweep_part], "dn": found[ratio]["dn"][sweep_part]}
        result = mismatch(sweep, v_lock, (low, high))
        figures[f"pump_mismatch_n{ratio}"] = result["at_lock"]
        worst_lock = max(worst_lock, abs(result["at_lock"]))
        worst_range = max(worst_range, abs(result["worst"]))
    figures["pump_mismatch_lock_pct"] = 100 * worst_lock
    figures["pump_mismatch_range_pct"] = 100 * worst_range
    at_lock = {(number, vctrl, ratio): {key: float(found[ratio][key][BANDS + index]) for key in ("up", "dn", "tail", "supply")}
               for index, (number, vctrl) in enumerate(lock_points) for ratio in RATIOS}
    return figures, at_lock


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
