import json
import math
import os
import re
from pathlib import Path

import numpy as np

import measure

from pll.common import (BUFFER_INPUT, BenchError, LEAF_CELLS, cell_netlist, RATIO_CODES, SERIALIZER_LOAD, STDCELLS, band_lines,
                        echo_values, header_lines, log, in_turn, pwl, run_ngspice, subcircuits, supply_lines, THERM, therm_code)

ROOT = Path(__file__).resolve().parents[2]
BEHAVIOURAL = ROOT / "benches/behavioural/blocks.spice"

# Loop blocks by their stand-in names. The ring stands for delay_cell and design/ring.spice.
BLOCKS = ["ring", "replica_bias", "charge_pump", "loop_filter", "pfd", "tspc_divider", "phase_buffer", "ref_buffer"]
NETLIST_CELL = {"ring": "delay_cell"}
NEW_PORTS = {"delay_cell": "t6n", "replica_bias": "t6n", "charge_pump": "t6n", "pfd": "phase_ok"}

RING_TERMS = ("f0", "vbn0", "vbp0", "kn", "kp", "knn", "kpp", "knp", "cvbn", "cvbp")
DIFFERENTIAL_START = {0: 1.0, 4: 0.5, 1: 1.0, 5: 0.5, 2: 0.5, 6: 1.0, 3: 0.5, 7: 1.0}

# Run lengths and steps of the fit's decks, cut to 37 to 43% of their CPU with the lock point within 0.23 mV and the
# settling run's settle time, offset and spur within a tenth of their rows' margins of the uncut fit at tt, ss and
# ff (doc/attempts/ci_cpu.md). The gate load's first mean holds its first three edges inside the 7 ns flat. The
# band pick's runs are those of the phases bench's pick: the ring's vbn and vbp come from sources, so its period
# holds from the second cycle, and the preset frequencies move by about 0.1% from 20 ns at 10 ps.
PICK_RUN = {"length": 14.5e-9, "settle": 2.5e-9, "step": 33e-12}
GRID_SETTLE = 2.5e-9
GRID_STEP = 33e-12
GATE_FLAT = 7e-9
GATE_STEP = 20e-12


# CELLS AND STAND-INS

def netlists():
    """{cell: subcircuit text} of the transistor cells on hand."""
    if "SIGNOFF_NETLIST" in os.environ:
        return subcircuits(open(os.environ["SIGNOFF_NETLIST"]).read())
    found = {}
    for cell in LEAF_CELLS:
        path = cell_netlist(cell)
        if path.exists():
            found.update(subcircuits(path.read_text()))
    return found


def ports(text):
    header = text.split("\n")[0]
    for line in text.split("\n")[1:]:
        if not line.startswith("+"):
            break
        header += " " + line[1:]
    return header.lower().split()[2:]


def stand_ins(forced=()):
    """Blocks that run as stand-ins: those asked for and those whose netlist is missing or has the old ports."""
    cells = netlists()
    missing = []
    for block in BLOCKS:
        cell = NETLIST_CELL.get(block, block)
        text = cells.get(cell)
        if block in forced or text is None or (cell in NEW_PORTS and NEW_PORTS[cell] not in ports(text)):
            missing.append(block)
    return missing


def with_parameters(text, values):
    """A subcircuit with some of its .param defaults replaced."""
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^(\.param\b.*?\s){name}=\S+", rf"\g<1>{name}={value:.9g}", text)
        if count != 1:
            raise BenchError(f"the stand-in has no parameter {name}")
    return text


# The PFD's lock sampler behind its input gates: instances named xs and CS in design/pfd.sch
SAMPLER = re.compile(r"(?i)^(xs|xcs)\d")
SAMPLER_PORTS = {"vddd", "vss", "pfd_en", "phase_ok"}


def pfd_without_sampler(text):
    """The PFD's subcircuit with its lock sampler left out and phase_ok held low.

    The settling run never reads phase_ok, and the sampler's devices would take a third of its CPU. The sampler's
    input gates stay, so ref, fb, up and dn carry the product's loads. A left-out device may touch no port but the
    supplies, pfd_en and phase_ok.
    """
    lines = text.strip().split("\n")
    header = ports(text)
    if not lines[0].lower().startswith(".subckt pfd ") or "phase_ok" not in header:
        raise BenchError("the PFD's subcircuit has no phase_ok port")
    kept, dropped = [], []
    for line in lines:
        (dropped if SAMPLER.match(line) else kept).append(line)
    if not dropped:
        raise BenchError("the PFD's netlist names no lock sampler device (xs or CS)")
    for line in dropped:
        touched = set(line.lower().split()[1:]) & set(header)
        if touched - SAMPLER_PORTS:
            raise BenchError(f"a lock sampler device touches {', '.join(sorted(touched - SAMPLER_PORTS))}: {line}")
    head = 1
    while head < len(kept) and kept[head].startswith("+"):
        head += 1
    if any(" phase_ok " in f" {line.lower()} " for line in kept[head:] if not line.startswith("*")):
        raise BenchError("phase_ok is driven outside the lock sampler")
    return "\n".join(kept[:-1] + ["rhold_phase_ok phase_ok vss 1meg", kept[-1]])


def cell_lines(folder, tag, behavioural, extra=("ring_divider",), ring_terms=None, core=False, sampler=True):
    """Includes for one deck. Stand-ins come first, because ngspice keeps the first definition of a subcircuit.

    With sampler False and the PFD in transistors, the PFD runs without its lock sampler (pfd_without_sampler).
    """
    known = subcircuits(BEHAVIOURAL.read_text())
    texts = []
    if not sampler and "pfd" not in behavioural:
        cells = netlists()
        if "pfd" not in cells:
            raise BenchError("no PFD netlist to leave the lock sampler out of")
        texts.append(pfd_without_sampler(cells["pfd"]))
    for name in list(behavioural) + list(extra):
        if name not in known:
            raise BenchError(f"no behavioural stand-in for {name}")
        text = known[name]
        if ring_terms and name in ("ring", "ring_divider"):
            text = with_parameters(text, {key: ring_terms[key] for key in RING_TERMS} | ({"bandstep": 1} if name == "ring" else {}))
        texts.append(text)
    path = (folder / f"standin_{tag}.spice").resolve()
    path.write_text("\n".join(texts) + "\n")
    lines = [f'.include "{path}"', f'.include "{STDCELLS}"']
    if "SIGNOFF_NETLIST" in os.environ:
        lines.append(f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    else:
        for cell in LEAF_CELLS:
            block = "ring" if cell == "delay_cell" else cell
            path = cell_netlist(cell)
            if block not in behavioural and path.exists():
                lines.append(f'.include "{path}"')
    if "ring" not in behavioural:
        lines.append(f'.include "{ROOT}/design/ring.spice"')
    if core:
        lines.append(f'.include "{ROOT}/design/sylvan_tick_core.spice"')
    return lines


def deck_head(title, corner, folder, tag, behavioural, **options):
    return [f"* {title} at {corner.name}", *header_lines(corner, folder), f".temp {corner.temp}",
            *cell_lines(folder, tag, behavioural, **options)]


def ring_start(prefix, vdd, behavioural):
    """.ic that starts the ring from a differential state near its orbit."""
    if "ring" in behavioural:
        return f".ic v({prefix}xring.x)=1 v({prefix}xring.y)=0"
    return ".ic " + " ".join(f"v({prefix}p{k})={vdd * level:g}" for k, level in DIFFERENTIAL_START.items())


# PRESET

def preset_voltage(corner, folder, behavioural):
    lines = deck_head("loop filter preset", corner, folder, "preset", behavioural, extra=()) + supply_lines(corner.vdd) + [
        f"vpreset preset 0 {corner.vdd}", "vpd pd 0 0", "xfilter vdda vss vctrl preset pd loop_filter",
        ".control", "op", "echo PRESET $&v(vctrl)", ".endc", ".end"]
    text, _ = run_ngspice("\n".join(lines) + "\n", folder, "preset", 5)
    return echo_values(text, "PRESET")[0][0]


# BIAS AND RING POINTS

SECOND_PUMP = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1)}


def bias_points(corner, folder, behavioural, points, name="bias"):
    """vbn and vbp of the replica bias at each (band, vctrl, second pump state), by operating points.

    The second pump is held on to reach the kicks the loop gives vbp.
    """
    vdd = corner.vdd
    lines = deck_head("bias points", corner, folder, name, behavioural, extra=()) + supply_lines(vdd) + band_lines(vdd, 0) + [
        f"vset vctrl 0 {points[0][1]}", "vpd pd 0 0", "vstartup startup_en 0 0",
        "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
        f"xbias vdda vss vctrl vbn vbp {THERM} pd startup_en up upb dn dnb replica_bias", ".control"]
    for band, volts, state in points:
        up, dn = SECOND_PUMP[state]
        lines += [f"alter vt{k} = {vdd * bit}" for k, bit in enumerate(therm_code(band))]
        lines += [f"alter vt{k}n = {vdd * (1 - bit)}" for k, bit in enumerate(therm_code(band))]
        lines += [f"alter vset = {volts}", f"alter vup = {vdd * up}", f"alter vupb = {vdd * (1 - up)}",
                  f"alter vdn = {vdd * dn}", f"alter vdnb = {vdd * (1 - dn)}", "op", "echo BIAS $&v(vbn) $&v(vbp)", "destroy all"]
    lines += [".endc", ".end"]
    text, _ = run_ngspice("\n".join(lines) + "\n", folder, name, 5)
    rows = echo_values(text, "BIAS")
    if len(rows) != len(points):
        raise BenchError(f"the bias deck printed {len(rows)} points where {len(points)} were expected")
    return [{"band": band, "vctrl": volts, "state": state, "vbn": vbn, "vbp": vbp}
            for (band, volts, state), (vbn, vbp) in zip(points, rows)]


def ring_lines(corner, folder, behavioural, band, name, vbn, vbp, buffers=True):
    """The ring with vbn and vbp from sources, each phase with its phase buffer and serializer load.

    Without buffers each phase carries BUFFER_INPUT for the buffers' inputs.
    """
    vdd = corner.vdd
    lines = deck_head(f"ring, band {band}", corner, folder, name, behavioural, extra=()) + supply_lines(vdd) + band_lines(vdd, band) + [
        f"vvbn vbn 0 {vbn}", f"vvbp vbp 0 {vbp}", f"vring vdda_ring 0 {vdd}",
        f"xring vdda_ring vss vbn vbp {THERM} p0 p1 p2 p3 p4 p5 p6 p7 ring", "vsel sel 0 0", "vbyp byp 0 0"]
    for k in range(8):
        if buffers:
            lines += [f"xbuf{k} vddd vss p{k} p{(k + 4) % 8} byp sel vss ph{k} phase_buffer",
                      f"xload{k} ph{k} vss cparasitic C={SERIALIZER_LOAD:.4g}",
                      f"xclock{k} dummy{k} ph{k} vddd vss sg13g2_inv_1"]
        else:
            lines.append(f"xinput{k} p{k} vss cparasitic C={BUFFER_INPUT:.4g}")
    return lines + [ring_start("", vdd, behavioural)]


def differential_edges(folder, name, settle, more=()):
    waves = measure.read_wrdata(folder / f"{name}.txt", ["v(p0)", "v(p4)", *more], single_scale=True)
    t, p0 = waves["v(p0)"]
    try:
        edges = measure.crossings(t, p0 - waves["v(p4)"][1], 0.0, "rise")
    except measure.MeasureError:
        edges = np.array([])
    return edges[edges > settle], np.ptp(p0[t > settle])


def ring_frequencies(corner, folder, behavioural, band, biases, name, buffers=True, length=12e-9, settle=4e-9, step=10e-12,
                     strict=True):
    """Frequency of the ring with vbn and vbp held at each (vbn, vbp), started near its orbit.

    Unless strict, a point without a full swing gives None in place of failing the bench.
    """
    lines = ring_lines(corner, folder, behavioural, band, name, *biases[0], buffers) + [
        ".control", "set wr_singlescale", "set numdgt=12"]
    for index, (vbn, vbp) in enumerate(biases):
        lines += [f"alter vvbn = {vbn}", f"alter vvbp = {vbp}", f"tran {step:.4g} {length:.4g}",
                  f"wrdata {name}_{index}.txt v(p0) v(p4)", "destroy all"]
    lines += [".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, name, 30)
    result = []
    for index, (vbn, vbp) in enumerate(biases):
        edges, swing = differential_edges(folder, f"{name}_{index}", settle)
        if edges.size < 3 or swing < 0.25 * corner.vdd:
            if strict:
                raise BenchError(f"band {band} does not oscillate with a full swing at vbn {vbn:.3f} V, vbp {vbp:.3f} V")
            result.append(None)
            continue
        result.append(measure.frequency(edges))
    return result


def pick_band(corner, folder, behavioural, v_preset, target, length=20e-9, settle=4e-9, step=10e-12):
    """The band whose preset frequency lies nearest the target, in two rounds of two ring runs.

    The bands rise monotonically, so after bands 2 and 5 the nearest lies among at most four. length, settle and
    step shape each ring run.
    """
    biases = {row["band"]: (row["vbn"], row["vbp"])
              for row in bias_points(corner, folder, behavioural, [(band, v_preset, "idle") for band in range(8)], "bias_bands")}

    def at_preset(band):
        return ring_frequencies(corner, folder, behavioural, band, [biases[band]], f"band{band}", buffers=False,
                                length=length, settle=settle, step=step)[0]

    presets = dict(zip((2, 5), in_turn(at_preset, [(2,), (5,)])))
    if target < presets[2]:
        more = (0, 1)
    elif target > presets[5]:
        more = (6, 7)
    else:
        more = (3, 4)
    presets |= dict(zip(more, in_turn(at_preset, [(band,) for band in more])))
    band = min(presets, key=lambda number: abs(presets[number] - target))
    return band, presets


# SURFACE

def terms(dn, dp):
    dn, dp = np.asarray(dn, dtype=float), np.asarray(dp, dtype=float)
    return np.column_stack([np.ones_like(dn), dn, dp, dn**2, dp**2, dn * dp])


def fit_surface(rows, centre):
    """f(vbn, vbp) = f0 (1 + kn dn + kp dp + knn dn^2 + kpp dp^2 + knp dn dp) about centre = (vbn0, vbp0)."""
    if len(rows) < 7:
        raise BenchError(f"{len(rows)} ring points where at least 7 are needed for the surface and its check")
    vbn0, vbp0 = centre
    dn = np.array([row["vbn"] for row in rows]) - vbn0
    dp = np.array([row["vbp"] for row in rows]) - vbp0
    f = np.array([row["f"] for row in rows])
    matrix = terms(dn, dp)
    if np.linalg.matrix_rank(matrix / np.abs(matrix).max(axis=0)) < 6:
        raise BenchError("the ring points do not span vbn and vbp, so the surface is not defined")
    coefficients, *_ = np.linalg.lstsq(matrix, f, rcond=None)
    residual = f - matrix @ coefficients
    f0 = coefficients[0]
    surface = {"f0": f0, "vbn0": vbn0, "vbp0": vbp0}
    surface |= dict(zip(("kn", "kp", "knn", "kpp", "knp"), coefficients[1:] / f0))
    surface["residual_pct"] = float(100 * np.max(np.abs(residual / f)))
    return surface


def frequency(surface, vbn, vbp):
    dn, dp = np.asarray(vbn) - surface["vbn0"], np.asarray(vbp) - surface["vbp0"]
    return surface["f0"] * (1 + surface["kn"] * dn + surface["kp"] * dp + surface["knn"] * dn**2
                            + surface["kpp"] * dp**2 + surface["knp"] * dn * dp)


def vbp_gain(surface, vbn, vbp):
    """df/dvbp with vbn held (Hz/V)."""
    dn, dp = vbn - surface["vbn0"], vbp - surface["vbp0"]
    return surface["f0"] * (surface["kp"] + 2 * surface["kpp"] * dp + surface["knp"] * dn)


def vbn_gain(surface, vbn, vbp):
    """df/dvbn with vbp held (Hz/V)."""
    dn, dp = vbn - surface["vbn0"], vbp - surface["vbp0"]
    return surface["f0"] * (surface["kn"] + 2 * surface["knn"] * dn + surface["knp"] * dp)


def bias_line(rows):
    """vbn and vbp against vctrl with the second pump idle, as quadratics through the idle points."""
    idle = sorted((row for row in rows if row["state"] == "idle"), key=lambda row: row["vctrl"])
    if len(idle) < 3:
        raise BenchError("the bias line needs three idle points")
    v = [row["vctrl"] for row in idle]
    return {"vbn": np.polyfit(v, [row["vbn"] for row in idle], 2).tolist(),
            "vbp": np.polyfit(v, [row["vbp"] for row in idle], 2).tolist(), "range": (v[0], v[-1])}


def lock_voltage(surface, line, target):
    """vctrl on the idle bias line where the fitted ring runs at the target."""
    grid = np.linspace(*line["range"], 2001)
    f = frequency(surface, np.polyval(line["vbn"], grid), np.polyval(line["vbp"], grid))
    error = f - target
    change = np.nonzero(np.sign(error[:-1]) != np.sign(error[1:]))[0]
    if not change.size:
        raise BenchError(f"the fitted ring does not reach {target / 1e6:.0f} MHz between {grid[0]:.3f} and {grid[-1]:.3f} V")
    index = change[0]
    return float(grid[index] - error[index] * (grid[index + 1] - grid[index]) / (error[index + 1] - error[index]))


# GATE LOAD

def gate_load(corner, folder, behavioural, band, pin, vbn, vbp, step=0.02, flat=GATE_FLAT, ramp=10e-9, tstep=GATE_STEP):
    """Capacitance that the running ring presents on vbn or vbp.

    The pin's source is ramped by step over ramp after flat, and the load is the change in its mean current
    over whole ring cycles divided by the slope. The gates swing with the ring, so a small-signal figure at
    the operating point, where the ring stands still, reads about twice this on vbp.
    """
    values = {"vbn": vbn, "vbp": vbp}
    values[pin] = f"pwl(0 {values[pin]} {flat:.4g} {values[pin]} {flat + ramp:.4g} {values[pin] + step})"
    name = f"gate_{pin}"
    lines = ring_lines(corner, folder, behavioural, band, name, values["vbn"], values["vbp"]) + [
        ".option method=trap", f".tran {tstep:.4g} {flat + ramp:.4g} 0 {tstep:.4g}", ".control", "run", "set wr_singlescale",
        "set numdgt=15", f"wrdata {name}.txt v(p0) v(p4) i(v{pin})", ".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, name, 10)
    edges, _ = differential_edges(folder, name, 2e-9, more=[f"i(v{pin})"])
    t, current = measure.read_wrdata(folder / f"{name}.txt", ["v(p0)", "v(p4)", f"i(v{pin})"], single_scale=True)[f"i(v{pin})"]

    def mean(start, stop):
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 3:
            raise BenchError(f"the ring gives {inside.size} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        window = (t >= inside[0]) & (t <= inside[-1])
        return np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])

    load = -(mean(flat + 1e-9, flat + ramp) - mean(2e-9, flat)) / (step / ramp)
    if not load > 0:
        raise BenchError(f"the ring's load on {pin} reads {load * 1e15:.0f} fF")
    return load, cpu


# DIVIDER

def divider_run(corner, folder, behavioural, ratio, f_ring, low):
    """Ratio, buffer delay and clock-to-output of the divider clocked through a phase buffer from a ring-like pair.

    The pair swings from low to vdda as the ring's outputs do, and reset is released 0.3 of a cycle after a
    rising crossing, as the sequencer releases it on ph0.
    """
    vdd = corner.vdd
    period = 1 / f_ring
    r1, r0 = RATIO_CODES[ratio]
    t_release = 2.3 * period
    t_end = t_release + (3 * ratio + 1.5) * period
    middle, swing = (vdd + low) / 2, (vdd - low) / 2
    lines = deck_head(f"divider, N = {ratio}", corner, folder, "divider", behavioural, extra=()) + supply_lines(vdd) + [
        f"vinp inp 0 sin({middle:.4f} {swing:.4f} {f_ring:.6g} 0 0 0)",
        f"vinn inn 0 sin({middle:.4f} {swing:.4f} {f_ring:.6g} 0 0 180)",
        "vbyp byp 0 0", "vsel sel 0 0", f"vrst rst 0 {pwl([(0, 1), (t_release, 0)], vdd)}",
        f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}",
        "xbuf vddd vss inp inn byp sel vss ph0 phase_buffer", f"xload ph0 vss cparasitic C={SERIALIZER_LOAD:.4g}",
        "xdiv vddd vss ph0 rst r1 r0 fb tspc_divider", "xpfd_clock pfd_clock fb vddd vss sg13g2_inv_1",
        "xwire fb vss cparasitic C=10f",
        ".option method=trap", f".tran {period / 50:.4e} {t_end:.4e} 0 {period / 50:.4e}", ".save v(ph0) v(fb)",
        ".control", "run", "set wr_singlescale", "set numdgt=15", "wrdata divider.txt v(ph0) v(fb)", ".endc", ".end"]
    _, cpu = run_ngspice("\n".join(lines) + "\n", folder, "divider", 10)
    waves = measure.read_wrdata(folder / "divider.txt", ["v(ph0)", "v(fb)"], single_scale=True)
    ph0 = measure.crossings(*waves["v(ph0)"], vdd / 2, "rise")
    fb = measure.crossings(*waves["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > t_release]
    if fb.size < 3:
        raise BenchError(f"the divider gave {fb.size} edges after release where 3 were expected")
    counts = [int(np.count_nonzero((ph0 > a) & (ph0 <= b))) for a, b in zip(fb[:-1], fb[1:])]
    if any(count != ratio for count in counts):
        raise BenchError(f"the divider counts {counts} ph0 edges a period, not {ratio}")
    clocking = ph0[np.searchsorted(ph0, fb) - 1]
    delay = fb - clocking
    first = int(np.count_nonzero((ph0 > t_release) & (ph0 <= clocking[0])))
    crossings = np.arange(1, t_end * f_ring) * period
    buffer_delay = measure.edge_delays(crossings, ph0)
    return {"ratio": ratio, "divider_delay": float(np.mean(delay)), "buffer_delay": float(np.median(buffer_delay)),
            "first_edge_cycles": first}, cpu


# WHOLE FIT

GRID_MOVES = 3
LOCK_MARGIN = 0.01      # V kept between a lock point outside the grid and the grid's new end
KICK_STEP = 0.005       # V, the least that a failed kicked point moves its end


def grid_points(band, grid):
    """vctrl at the grid's low end, centre and high end with the second pump idle, and at both ends with it held up
    and down."""
    points = [(band, grid[end], "idle") for end in ("low", "centre", "high")]
    return points + [(band, grid[end], state) for end in ("low", "high") for state in ("up", "dn")]


def moved_grid(grid, failed):
    """The grid drawn in at each end where a point lost its full swing.

    failed holds (vctrl, state, kick) of those points, kick being the point's vbp less the idle point's at that vctrl.
    An idle point without a full swing pulls its end halfway to the centre. A kicked point alone pulls its end in by
    its kick, which puts the kicked point near the vbp at which the idle point still swung. An end drawn in past the
    centre takes the centre to the middle of the new ends. A band loses its swing at one end of its range (starved
    loads at high vctrl, more so under the held DN kick), so the centre itself must swing.
    """
    if not failed:
        raise BenchError("no failed grid point to move away from")
    moved = dict(grid)
    for volts, state, kick in failed:
        ends = [end for end in ("low", "high") if abs(volts - grid[end]) < 1e-9]
        if not ends:
            raise BenchError(f"the grid's centre at {volts:.3f} V has no full swing")
        end = ends[0]
        inward = 1 if end == "low" else -1
        if state == "idle":
            step = (grid["centre"] - grid[end]) / 2
        else:
            step = inward * max(abs(kick), KICK_STEP)
        if abs(step) > abs(moved[end] - grid[end]):
            moved[end] = grid[end] + step
    if moved["high"] - moved["low"] < 4 * KICK_STEP:
        raise BenchError(f"the grid about {grid['centre']:.3f} V has closed to {moved['low']:.3f} to {moved['high']:.3f} V")
    if not moved["low"] + KICK_STEP <= moved["centre"] <= moved["high"] - KICK_STEP:
        moved["centre"] = (moved["low"] + moved["high"]) / 2
    return moved


def extended_grid(grid, v_lock):
    """The grid with the end nearer v_lock carried LOCK_MARGIN past it."""
    if grid["low"] <= v_lock <= grid["high"]:
        raise BenchError(f"the lock point {v_lock:.3f} V lies inside the grid already")
    extended = dict(grid)
    if v_lock < grid["low"]:
        extended["low"] = v_lock - LOCK_MARGIN
    else:
        extended["high"] = v_lock + LOCK_MARGIN
    return extended


def lock_estimate(surface, line, target):
    """vctrl where the surface, carried along the bias line up to 0.1 V past the grid, meets the target."""
    low, high = line["range"]
    return lock_voltage(surface, {"vbn": line["vbn"], "vbp": line["vbp"], "range": (low - 0.1, high + 0.1)}, target)


def grid_fit(corner, folder, behavioural, band, grid, target, settle=GRID_SETTLE, step=GRID_STEP):
    """Bias points and ring frequencies of the grid, and the (vctrl, state, kick) of its points without a full swing.

    Each run holds five of the target's periods after settle, so that a point 25% below the target still gives the
    three edges that a frequency needs.
    """
    rows = bias_points(corner, folder, behavioural, grid_points(band, grid))
    held = {(row["vctrl"], row["state"]): row["vbp"] for row in rows}
    for row in rows[3:]:
        kick = grid["kick_low"] if row["vctrl"] == grid["low"] else grid["kick_high"]
        row["vbp_held"] = row["vbp"]
        row["vbp"] = held[(row["vctrl"], "idle")] + kick * (row["vbp"] - held[(row["vctrl"], "idle")])
    frequencies = ring_frequencies(corner, folder, behavioural, band, [(row["vbn"], row["vbp"]) for row in rows], "grid0",
                                   length=settle + 5 / target, settle=settle, step=step, strict=False)
    for row, f in zip(rows, frequencies):
        row["f"] = f
    idle = {row["vctrl"]: row["vbp"] for row in rows[:3]}
    return rows, [(row["vctrl"], row["state"], row["vbp"] - idle[row["vctrl"]]) for row in rows if row["f"] is None]


def fit(corner, folder, behavioural, ratio, target, band=None, span=0.04, kick=0.5):
    """Band, fitted ring, gate load and divider at this corner.

    The ring is fitted at seven points: vctrl at the grid's centre and span either side with the second pump idle,
    and the two outer voltages with vbp moved by kick times the second pump's held step up and down. A held
    DN step pushes the ring out of its normal swing, and a PFD pulse of up to a nanosecond reaches about half
    of it through the vbp pole. The grid starts about the preset. A grid point without a full swing draws its end in
    (moved_grid), and a lock point outside the grid carries the nearer end past it, at most GRID_MOVES times in all.
    """
    v_preset = preset_voltage(corner, folder, behavioural)
    if band is None:
        band, presets = pick_band(corner, folder, behavioural, v_preset, target, **PICK_RUN)
    else:
        presets = {}
    log(f"fit at {corner.name}: preset {v_preset:.3f} V, band {band} nearest {target / 1e6:.0f} MHz "
        f"({', '.join(f'{b}: {f / 1e6:.0f}' for b, f in sorted(presets.items()))} MHz at the preset, without buffers)")

    grid, moves = {"low": v_preset - span, "centre": v_preset, "high": v_preset + span,
                   "kick_low": kick, "kick_high": kick}, []
    while True:
        rows, failed = grid_fit(corner, folder, behavioural, band, grid, target)
        if failed:
            if len(moves) == GRID_MOVES:
                raise BenchError(f"band {band} has no full swing at {', '.join(f'{v:.3f} V {state}' for v, state, _ in failed)} "
                                 f"after {GRID_MOVES} moves of the grid")
            moves.append(f"no full swing at {', '.join(f'{v:.3f} V {state}' for v, state, _ in failed)}")
            grid = moved_grid(grid, failed)
            continue
        middle = rows[1]
        surface = fit_surface(rows, (middle["vbn"], middle["vbp"]))
        if surface["residual_pct"] > 1:
            raise BenchError(f"the ring surface misses a point by {surface['residual_pct']:.2f}%")
        line = bias_line(rows)
        try:
            v_lock = lock_voltage(surface, line, target)
            break
        except BenchError:
            if len(moves) == GRID_MOVES:
                raise BenchError(f"band {band} does not reach {target / 1e6:.0f} MHz between {grid['low']:.3f} and "
                                 f"{grid['high']:.3f} V after {GRID_MOVES} moves of the grid") from None
            moves.append(f"lock outside {grid['low']:.3f} to {grid['high']:.3f} V")
            grid = extended_grid(grid, lock_estimate(surface, line, target))
    if moves:
        log(f"fit at {corner.name}: grid moved ({'; '.join(moves)}), now {grid['low']:.3f}, {grid['centre']:.3f} and "
            f"{grid['high']:.3f} V with kicks of {grid['kick_low']:.2f} and {grid['kick_high']:.2f}")
    vbn_lock = float(np.polyval(line["vbn"], v_lock))
    vbp_lock = float(np.polyval(line["vbp"], v_lock))

    (cvbn, _), (cvbp, _), (divider, _) = in_turn(
        lambda kind: gate_load(corner, folder, behavioural, band, kind, vbn_lock, vbp_lock) if kind != "divider"
        else divider_run(corner, folder, behavioural, ratio, target, vbp_lock), [("vbn",), ("vbp",), ("divider",)])
    surface |= {"cvbn": cvbn, "cvbp": cvbp}
    result = {"corner": corner.name, "band": band, "preset": v_preset, "presets": presets, "rows": rows,
              "surface": surface, "line": line, "v_lock": v_lock, "vbn_lock": vbn_lock, "vbp_lock": vbp_lock,
              "f_preset": float(frequency(surface, np.polyval(line["vbn"], v_preset), np.polyval(line["vbp"], v_preset))),
              "vbn_preset": float(np.polyval(line["vbn"], v_preset)), "vbp_preset": float(np.polyval(line["vbp"], v_preset)),
              "grid": grid, "grid_moves": moves, "divider": divider, "stand_ins": list(behavioural)}
    (folder / "fit.json").write_text(json.dumps(result, indent=1, default=float))
    log(f"fit at {corner.name}: f0 {surface['f0'] / 1e6:.1f} MHz at vbn {surface['vbn0']:.3f} V, vbp {surface['vbp0']:.3f} V, "
        f"worst point {surface['residual_pct']:.2f}% off, gate load {cvbn * 1e15:.0f} fF on vbn and {cvbp * 1e15:.0f} fF on vbp, "
        f"divider ÷{divider['ratio']} in {divider['divider_delay'] * 1e12:.0f} ps after a {divider['buffer_delay'] * 1e12:.0f} ps buffer, "
        f"first edge {divider['first_edge_cycles']} cycles after release, lock at {v_lock:.4f} V")
    return result


def ring_terms(result):
    return {key: result["surface"][key] for key in RING_TERMS}


def start_angle(delay, f_ring, ratio):
    """Angle of the divided oscillator that puts its next rising edge delay seconds after t = 0."""
    if not 0 < delay < ratio / f_ring:
        raise BenchError(f"the first divided edge must come within one divided period, not after {delay * 1e9:.2f} ns")
    return -2 * math.pi * f_ring / ratio * delay
