#!/usr/bin/env python3
import argparse
import concurrent.futures
import dataclasses
import json
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BEHAVIOURAL = ROOT / "benches/behavioural/blocks.spice"
LEAF_CELLS = ["delay_cell", "replica_bias", "charge_pump", "loop_filter", "pfd", "tspc_divider", "phase_buffer", "ref_buffer"]

F_REF = 50e6
C1 = 40e-12
T_REF = 1 / F_REF
RATIO_CODES = {8: (0, 0), 10: (0, 1), 12: (1, 0)}

# Sequencer timing in reference cycles
RESET_CYCLES = 2
BIAS_CYCLES = 32
SETTLE_WINDOW = 3.5e-6
FIRST_EDGE = 5e-9
CLOCK_TO_Q = 0.3e-9

# Serializer load: four sg13g2_dfrbp_1 CLK pins (2.8 fF each in the kit's typical Liberty) and 20 fF of wire
SERIALIZER_LOAD = 4 * 2.8e-15 + 20e-15


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


KNOWN_CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 27, "typ", "typ"),
    "ss": Corner("ss", "ss", 1.14, 105, "wcs", "wcs"),
    "ff": Corner("ff", "ff", 1.26, -40, "bcs", "bcs"),
}


def corner_from_environment(default):
    if "SIGNOFF_CORNER" not in os.environ:
        return KNOWN_CORNERS[default]
    environ = os.environ
    return Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                  float(environ["SIGNOFF_TEMP"]), environ.get("SIGNOFF_RES", "typ"), environ.get("SIGNOFF_CAP", "typ"))


def log(message):
    print(message, file=sys.stderr, flush=True)


# DECK PARTS

def header_lines(corner, folder):
    if "SIGNOFF_HEADER" in os.environ:
        return [f'.include "{os.environ["SIGNOFF_HEADER"]}"']
    return [f".lib {MODELS}/cornerMOSlv.lib mos_{corner.process}",
            f".lib {MODELS}/cornerRES.lib res_{corner.res}",
            f".lib {MODELS}/cornerCAP.lib cap_{corner.cap}",
            f".temp {corner.temp}",
            f".param vdd={corner.vdd}"]


def subcircuits(text):
    return {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}


def cell_lines(folder, behavioural):
    """Behavioural stand-ins come first, because ngspice keeps the first definition of a subcircuit."""
    lines = []
    if behavioural:
        stand_ins = subcircuits(BEHAVIOURAL.read_text())
        unknown = [name for name in behavioural if name not in stand_ins]
        if unknown:
            raise BenchError(f"no behavioural stand-in for {', '.join(unknown)}")
        path = folder / "behavioural.spice"
        path.write_text("\n".join(stand_ins[name] for name in behavioural) + "\n")
        lines.append(f'.include "{path}"')
    lines.append(f'.include "{STDCELLS}"')
    if "SIGNOFF_NETLIST" in os.environ:
        lines.append(f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    else:
        for cell in LEAF_CELLS:
            if cell in behavioural or cell == "delay_cell" and "ring" in behavioural:
                continue
            path = ROOT / f"build/netlist/{cell}.spice"
            if path.exists():
                lines.append(f'.include "{path}"')
    if "ring" not in behavioural:
        lines.append(f'.include "{ROOT}/design/ring.spice"')
    lines.append(f'.include "{ROOT}/design/sylvan_tick_core.spice"')
    return lines


def pwl(points, vdd, edge=100e-12):
    """A digital line from (time, level) steps, with real edges."""
    words, level = ["0", f"{points[0][1] * vdd:g}"], points[0][1]
    for time, new in points[1:]:
        if new != level:
            words += [f"{time:.6e}", f"{level * vdd:g}", f"{time + edge:.6e}", f"{new * vdd:g}"]
            level = new
    return "pwl(" + " ".join(words) + ")"


def run_ngspice(deck, folder, name, minutes):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    init = folder / ".spiceinit"
    if not init.exists() and "SIGNOFF_HEADER" not in os.environ:
        osdi = sorted((PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        init.write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {file}\n" for file in osdi))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {minutes} minutes on {path}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = [line for line in text.split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open|singular matrix", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path}: {bad[0] if bad else 'exit ' + str(done.returncode)}")
    return text, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


# BLOCK DECKS

def deck_head(title, corner, folder, behavioural=()):
    """The last .temp wins in ngspice, so a deck may run its corner's models at another temperature."""
    return [f"* {title} at {corner.name}", *header_lines(corner, folder), f".temp {corner.temp}",
            *cell_lines(folder, list(behavioural))]


def supply_lines(vdd):
    return [f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}", "vss vss 0 0"]


def band_lines(vdd, band):
    lines = []
    for bit in range(3):
        level = vdd * (band >> bit & 1)
        lines += [f"vb{bit} b{bit} 0 {level}", f"vb{bit}n b{bit}n 0 {vdd - level}"]
    return lines


def oscillator_lines(vdd, up=0, dn=0, startup=0, buffers=True):
    """Bias and ring with the eight phase buffers as their load, each buffer with its serializer load.

    Without buffers each phase carries the buffers' input capacitance instead (25 fF, from the phase_buffer bench).
    """
    lines = [f"vpd pd 0 0", f"vstartup startup_en 0 {vdd * startup}",
             f"vup up 0 {vdd * up}", f"vupb upb 0 {vdd * (1 - up)}", f"vdn dn 0 {vdd * dn}", f"vdnb dnb 0 {vdd * (1 - dn)}",
             "vsel sel 0 0", "vbyp byp 0 0",
             "xbias vdda vss vctrl vbn vbp b0 b1 b2 b0n b1n b2n pd startup_en up upb dn dnb replica_bias",
             f"vring vdda_ring 0 {vdd}",
             "xring vdda_ring vss vbn vbp b0 b1 b2 b0n b1n b2n p0 p1 p2 p3 p4 p5 p6 p7 ring"]
    if not buffers:
        lines += [f"xinput{k} p{k} vss cparasitic C=25f" for k in range(8)]
    for k in range(8 if buffers else 0):
        lines += [f"xbuf{k} vddd vss p{k} p{(k + 4) % 8} byp sel ph{k} phase_buffer",
                  f"xload{k} ph{k} vss cparasitic C={SERIALIZER_LOAD:.4g}",
                  f"xclock{k} dummy{k} ph{k} vddd vss sg13g2_inv_1"]
    return lines


def echo_values(text, tag):
    """Rows that a deck echoed as 'TAG value value ...'."""
    rows = []
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == [tag]:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise BenchError(f"unreadable line from ngspice: {line.strip()}") from None
    if not rows:
        raise BenchError(f"ngspice printed no {tag} line")
    return rows


def preset_voltage(corner, folder):
    lines = deck_head("loop filter preset", corner, folder) + supply_lines(corner.vdd) + [
        f"vpreset preset 0 {corner.vdd}", "vpd pd 0 0", "xfilter vdda vss vctrl preset pd loop_filter",
        ".control", "op", "echo PRESET $&v(vctrl)", ".endc", ".end"]
    text, _ = run_ngspice("\n".join(lines) + "\n", folder, "preset", 5)
    return echo_values(text, "PRESET")[0][0]


def ring_sweep(corner, folder, band, voltages, tag=""):
    """Frequency and swing of the ring at each vctrl, started from a state near its orbit.

    A point where the ring gives fewer than three rising crossings after 10 ns reads as None.
    """
    vdd = corner.vdd
    name = f"ring_band{band}{tag}"
    lines = deck_head(f"ring sweep, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        f"vset vset 0 {voltages[0]}", "rset vset vctrl 100", "cset vctrl 0 1p",
        *oscillator_lines(vdd, buffers=False),
        f".ic v(p0)={vdd} v(p4)={vdd / 2} v(p1)={vdd} v(p5)={vdd / 2} v(p2)={vdd / 2} v(p6)={vdd} v(p3)={vdd / 2} v(p7)={vdd}",
        ".control", "set wr_singlescale", "set numdgt=12"]
    for index, volts in enumerate(voltages):
        lines += [f"alter vset = {volts}", "tran 10p 40n", f"wrdata {name}_{index}.txt v(p0) v(p4) i(vring)", "destroy all"]
    lines += [".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, name, 20)
    rows = []
    for index, volts in enumerate(voltages):
        waves = measure.read_wrdata(folder / f"{name}_{index}.txt", ["v(p0)", "v(p4)", "i(vring)"], single_scale=True)
        t, p0 = waves["v(p0)"]
        try:
            edges = measure.crossings(t, p0 - waves["v(p4)"][1], 0.0, "rise")
        except measure.MeasureError:
            edges = np.array([])
        edges = edges[edges > 10e-9][-4:]
        if edges.size < 3:
            rows.append({"vctrl": volts, "f": None})
            continue
        window = (t >= edges[0]) & (t <= edges[-1])
        current = np.trapezoid(waves["i(vring)"][1][window], t[window]) / (edges[-1] - edges[0])
        rows.append({"vctrl": volts, "f": measure.frequency(edges), "high": float(p0[window].max()),
                     "low": float(p0[window].min()), "i_ring": -float(current)})
    return rows


def pump_sweep(corner, folder, band, ratio, low, high, step=0.01):
    """Main pump currents and the ring's tail current against vctrl, the pump output held at vctrl."""
    vdd = corner.vdd
    r1, r0 = RATIO_CODES[ratio]
    lines = deck_head(f"pump sweep, band {band}, N = {ratio}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        "vout vctrl 0 0.6", f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}",
        *oscillator_lines(vdd, buffers=False),
        "xpump vdda vss pump_up pump_upb pump_dn pump_dnb vctrl vbn b0 b1 b2 b0n b1n b2n r1 r0 pd charge_pump",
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


def bias_node(corner, folder, band, vctrl, probe=2e-6):
    """vbp against a probe current, and with the second pump's UP and DN held on."""
    vdd = corner.vdd
    lines = deck_head(f"vbp node, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        f"vset vctrl 0 {vctrl}", "iprobe vbp 0 0", *oscillator_lines(vdd, buffers=False), ".control",
        "op", "echo NODE $&v(vbp) $&v(vbn) $&i(vring)", "destroy all",
        f"alter iprobe = {probe}", "op", "echo NODE $&v(vbp) $&v(vbn) $&i(vring)", "destroy all",
        "alter iprobe = 0", f"alter vup = {vdd}", f"alter vupb = 0", "op", "echo NODE $&v(vbp) $&v(vbn) $&i(vring)", "destroy all",
        "alter vup = 0", f"alter vupb = {vdd}", f"alter vdn = {vdd}", "alter vdnb = 0", "op",
        "echo NODE $&v(vbp) $&v(vbn) $&i(vring)", ".endc", ".end"]
    text, _ = run_ngspice("\n".join(lines) + "\n", folder, f"vbp_band{band}", 5)
    rows = echo_values(text, "NODE")
    if len(rows) != 4:
        raise BenchError("the vbp deck printed the wrong number of points")
    (vbp, vbn, _), (vbp_probe, _, _), (vbp_up, _, _), (vbp_dn, _, _) = rows
    resistance = (vbp - vbp_probe) / probe
    return {"vbp": vbp, "vbn": vbn, "r_vbp": resistance, "i2_up": (vbp - vbp_up) / resistance,
            "i2_dn": (vbp_dn - vbp) / resistance, "offset": vbp - vctrl}


def bias_start(corner, folder, band):
    """Time for vbn to settle within 1% of its final value from all nodes at zero, with the start-up enabled."""
    vdd = corner.vdd
    lines = deck_head(f"bias start-up, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        f"vpreset preset 0 {vdd}", "xfilter vdda vss vctrl preset pd loop_filter",
        *oscillator_lines(vdd, startup=1, buffers=False),
        ".tran 20p 0.7u uic", ".save v(vbn)",
        ".control", "run", "set wr_singlescale", "set numdgt=12", "wrdata start.txt v(vbn)", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, "bias_start", 15)
    t, vbn = measure.read_wrdata(folder / "start.txt", ["vbn"], single_scale=True)["vbn"]
    return measure.settle_to_final(t, vbn, 0.01, 0.1e-6)


def pfd_check(corner, folder):
    """UP and DN with pfd_en low while both clocks run, then the UP width for a 1 ns late feedback edge."""
    vdd = corner.vdd
    lines = deck_head("pfd enable", corner, folder) + supply_lines(vdd) + [
        f"vref ref_source 0 pulse(0 {vdd} 2n 100p 100p {T_REF / 2 - 100e-12} {T_REF})", "rref ref_source ref 50",
        f"vfb fb_source 0 pulse(0 {vdd} 3n 100p 100p {T_REF / 2 - 100e-12} {T_REF})", "rfb fb_source fb 50",
        f"ven pfd_en 0 {pwl([(0, 0), (100e-9, 1)], vdd)}",
        "xpfd vddd vss ref fb pfd_en up upb dn dnb pfd",
        *(f"xload_{name} {name} vss cparasitic C=10f" for name in ("up", "upb", "dn", "dnb")),
        ".tran 10p 160n",
        ".control", "run",
        "meas tran up_off max v(up) from=1n to=99n", "meas tran dn_off max v(dn) from=1n to=99n",
        f"meas tran up_rise when v(up)={vdd / 2} rise=1 from=100n", f"meas tran up_fall when v(up)={vdd / 2} fall=1 from=100n",
        f"meas tran dn_rise when v(dn)={vdd / 2} rise=1 from=100n", f"meas tran dn_fall when v(dn)={vdd / 2} fall=1 from=100n",
        "echo PFD $&up_off $&dn_off $&up_rise $&up_fall $&dn_rise $&dn_fall", ".endc", ".end"]
    text, _ = run_ngspice("\n".join(lines) + "\n", folder, "pfd_enable", 10)
    up_off, dn_off, up_rise, up_fall, dn_rise, dn_fall = echo_values(text, "PFD")[0]
    return {"pfd_disabled_peak_mv": 1e3 * max(up_off, dn_off), "pfd_up_width_ns": 1e9 * (up_fall - up_rise),
            "pfd_dn_width_ns": 1e9 * (dn_fall - dn_rise)}


def netlist_text(folder):
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join((ROOT / f"build/netlist/{cell}.spice").read_text() for cell in LEAF_CELLS
                     if (ROOT / f"build/netlist/{cell}.spice").exists())


def inner_nodes(text, cell):
    """Nets of a subcircuit that are not its ports."""
    body = subcircuits(text).get(cell)
    if body is None:
        raise BenchError(f"the netlist holds no {cell}")
    lines = body.replace("\n+", " ").split("\n")
    ports = {word.lower() for word in lines[0].split()[2:]}
    nodes = set()
    for line in lines[1:]:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0].lower() not in "xmrc":
            continue
        nodes.update(word.lower() for word in words[1:-1])
    return sorted(nodes - ports - {"0"})


def divider_check(corner, folder, states=8, seed=7):
    """Ratio of the divider from seeded random power-up states at each N, with reset held, then released."""
    vdd = corner.vdd
    nodes = inner_nodes(netlist_text(folder), "tspc_divider")
    generator = np.random.default_rng(seed)
    failures, cases = 0, 0
    for ratio, (r1, r0) in RATIO_CODES.items():
        period = 1 / (ratio * F_REF)
        for state in range(states):
            levels = generator.choice([0.0, vdd], size=len(nodes))
            t_release = 3e-9
            t_end = t_release + 8.5 * ratio * period
            lines = deck_head(f"divider, N = {ratio}, state {state}", corner, folder) + supply_lines(vdd) + [
                f"vclk clk_source 0 pulse(0 {vdd} 0.3n 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})",
                "rclk clk_source clk 50", f"vrst rst 0 {pwl([(0, 1), (t_release, 0)], vdd)}",
                f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}",
                "xdiv vddd vss clk rst r1 r0 out tspc_divider",
                "xload_pfd pfd_clock out vddd vss sg13g2_inv_1", "xload_count count_clock out vddd vss sg13g2_inv_1",
                "xwire out vss cparasitic C=20f",
                ".ic " + " ".join(f"v(xdiv.{node})={level:g}" for node, level in zip(nodes, levels)),
                f".tran {period / 50:.4e} {t_end:.4e} 0 {period / 50:.4e} uic", ".save v(out)",
                ".control", "run", "set wr_singlescale", "set numdgt=12", f"wrdata divider_{ratio}_{state}.txt v(out)",
                ".endc", ".end"]
            run_ngspice("\n".join(lines) + "\n", folder, f"divider_{ratio}_{state}", 5)
            t, out = measure.read_wrdata(folder / f"divider_{ratio}_{state}.txt", ["v(out)"], single_scale=True)["v(out)"]
            cases += 1
            held = out[(t > 1.5e-9) & (t < t_release)]
            try:
                edges = measure.crossings(t, out, vdd / 2, "rise")
                periods = np.diff(edges[edges > t_release])[-6:]
                good = periods.size == 6 and np.allclose(periods, ratio * period, rtol=0.01) and np.ptp(held) < 0.1 * vdd
            except measure.MeasureError:
                good = False
            if not good:
                failures += 1
                log(f"divider: N = {ratio}, power-up state {state} fails")
    return {"divider_cases": cases, "divider_failures": failures}


# OSCILLATOR PLAN

def parallel(function, arguments, workers=2):
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda item: function(*item), arguments))


def walk_back(corner, folder, band, sweep, v_preset, step=0.025, tries=8):
    """The usable range ends where the ring stops, so an end that does not oscillate is walked towards the preset."""
    if sweep[1]["f"] is None:
        raise BenchError(f"band {band} does not oscillate at the preset ({v_preset:.3f} V)")
    sweep = list(sweep)
    for end, direction in ((0, 1), (2, -1)):
        count = 0
        while sweep[end]["f"] is None:
            count += 1
            volts = sweep[end]["vctrl"] + direction * step
            if count > tries or (volts - v_preset) * direction > 0:
                raise BenchError(f"band {band} stops between its preset and {sweep[end]['vctrl']:.3f} V")
            sweep[end] = ring_sweep(corner, folder, band, [volts], tag=f"_end{end}_{count}")[0]
    return sweep


def oscillator_plan(corner, folder):
    """Preset, usable control range and frequency span of every band at this corner."""
    v_preset = preset_voltage(corner, folder)
    low, high = max(0.2, v_preset - 0.4), min(corner.vdd - 0.15, v_preset + 0.4)
    pumps = parallel(lambda band, ratio: pump_sweep(corner, folder, band, ratio, low, high),
                     [(band, ratio) for band in range(8) for ratio in (8, 12)])
    usable = {}
    for index, band in enumerate(range(8)):
        ranges = [bands.usable_range(pump["vctrl"], pump["up"], pump["dn"], pump["tail"], v_preset, vbp=pump["vbp"])
                  for pump in pumps[2 * index:2 * index + 2]]
        usable[band] = (max(r[0] for r in ranges), min(r[1] for r in ranges))
    sweeps = parallel(lambda band: ring_sweep(corner, folder, band, [usable[band][0], v_preset, usable[band][1]]),
                      [(band,) for band in range(8)])
    sweeps = [walk_back(corner, folder, band, sweep, v_preset) for band, sweep in enumerate(sweeps)]
    usable = {band: (sweep[0]["vctrl"], sweep[2]["vctrl"]) for band, sweep in enumerate(sweeps)}
    frequencies = {band: [row["f"] for row in sweep] for band, sweep in enumerate(sweeps)}
    (folder / "plan.json").write_text(json.dumps({"corner": corner.name, "preset": v_preset, "usable": usable,
                                                   "sweeps": sweeps}, indent=1))
    return {"preset": v_preset, "usable": usable, "pumps": dict(zip([(b, r) for b in range(8) for r in (8, 12)], pumps)),
            "sweeps": dict(enumerate(sweeps)), "spans": bands.spans(frequencies),
            "presets": {band: sweep[1]["f"] for band, sweep in enumerate(sweeps)}}


# LOOP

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
             *(f"vb{bit} b{bit} 0 {vdd * (band >> bit & 1)}" for bit in range(3)),
             f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}",
             "xcore vdda vddd vss ref_clk pd bypass startup_en preset pfd_en div_rst b0 b1 b2 r1 r0",
             "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb sylvan_tick_core",
             "* SERIALIZER LOADS",
             *(f"xload{k} ph{k} vss cparasitic C={SERIALIZER_LOAD:.4g}" for k in range(8)),
             ".option method=trap",
             f".tran {tstep:.4g} {tstop:.6g} 0 {tstep:.4g}",
             ".save v(xcore.refb) v(fb) v(ph0) v(xcore.vctrl) i(vdda) i(vddd)",
             ".control", "run",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             "wrdata loop.txt v(xcore.refb) v(fb) v(ph0) v(xcore.vctrl) i(vdda) i(vddd)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", t_close


def loop_figures(folder, corner, t_close, t_end):
    names = ["v(xcore.refb)", "v(fb)", "v(ph0)", "v(xcore.vctrl)", "i(vdda)", "i(vddd)"]
    waves = dict(zip(["refb", "fb", "ph0", "vctrl", "idda", "iddd"],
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
    spur = measure.reference_spur_dbc(window, F_REF)
    return {"settle_us": settle * 1e6, "phase_error_ps": abs(mean) * 1e12, "power_mw": power * 1e3,
            "reference_spur_dbc": spur, "output_mhz": measure.frequency(window) / 1e6}


def mismatch(arguments):
    """Delay of ring stage 1 and of phase buffer 0 in one mismatch sample, at 600 MHz on the band the plan picks."""
    corner = corner_from_environment(arguments.corner)
    folder = run_folder(corner, "mismatch")
    vdd = corner.vdd
    band = arguments.band if arguments.band is not None else 6
    v_preset = preset_voltage(corner, folder)
    lines = deck_head(f"stage and buffer delay, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        f"vset vctrl 0 {v_preset}", *oscillator_lines(vdd),
        f".ic v(p0)={vdd} v(p4)={vdd / 2} v(p1)={vdd} v(p5)={vdd / 2} v(p2)={vdd / 2} v(p6)={vdd} v(p3)={vdd / 2} v(p7)={vdd}",
        ".tran 10p 30n", ".save v(p0) v(p4) v(p7) v(p3) v(ph0)",
        ".control", "run", "set wr_singlescale", "set numdgt=12", "wrdata delays.txt v(p0) v(p4) v(p7) v(p3) v(ph0)",
        ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, "delays", 10)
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
                   "frequency_mhz": measure.frequency(late) / 1e6})


def run_folder(corner, bench):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / bench / corner.name))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def plan_figures(plan, ratio=12):
    target = ratio * F_REF
    low, high, overlap = bands.coverage(plan["spans"])
    band, margin = bands.pick_band(plan["spans"], plan["presets"], target)
    figures = {"range_low_mhz": low / 1e6, "range_high_mhz": high / 1e6, "band_overlap_pct": overlap,
               "band_reach_pct": bands.reach(plan["spans"], plan["presets"]), "preset_v": plan["preset"]}
    for number in range(8):
        figures[f"preset_b{number}_mhz"] = plan["presets"][number] / 1e6
        figures[f"usable_low_b{number}_v"], figures[f"usable_high_b{number}_v"] = plan["usable"][number]
    return figures, band, margin


def band_hold(corner, folder, target=12 * F_REF, extremes=(-40.0, 105.0)):
    """Margin with which the band picked at each temperature extreme still holds the target at the other.

    Both runs keep the corner's process and supply. The band is the one whose preset frequency lies nearest
    the target, as the search picks it.
    """
    picked, at = {}, {}
    for temperature in extremes:
        here = dataclasses.replace(corner, temp=temperature)
        place = folder / f"temp{temperature:+.0f}"
        place.mkdir(exist_ok=True)
        v_preset = preset_voltage(here, place)
        presets = parallel(lambda band: ring_sweep(here, place, band, [v_preset])[0]["f"], [(band,) for band in range(8)])
        if None in presets:
            raise BenchError(f"band {presets.index(None)} does not oscillate at its preset at {temperature:+.0f} C")
        picked[temperature] = min(range(8), key=lambda band: abs(presets[band] - target))
        at[temperature] = (here, place, v_preset)
    margins = {}
    for chosen, other in (extremes, extremes[::-1]):
        band = picked[chosen]
        here, place, v_preset = at[other]
        low, high = max(0.2, v_preset - 0.4), min(here.vdd - 0.15, v_preset + 0.4)
        ranges = [bands.usable_range(pump["vctrl"], pump["up"], pump["dn"], pump["tail"], v_preset, vbp=pump["vbp"])
                  for pump in parallel(lambda ratio: pump_sweep(here, place, band, ratio, low, high), [(8,), (12,)])]
        usable = (max(r[0] for r in ranges), min(r[1] for r in ranges))
        sweep = walk_back(here, place, band, ring_sweep(here, place, band, [usable[0], v_preset, usable[1]]), v_preset)
        frequencies = [sweep[0]["f"], sweep[2]["f"]]
        margins[chosen] = 100 * min(max(frequencies) - target, target - min(frequencies)) / target
        log(f"band hold: band {band} picked at {chosen:+.0f} C spans {min(frequencies) / 1e6:.0f} to "
            f"{max(frequencies) / 1e6:.0f} MHz at {other:+.0f} C")
    return {"band_hold_margin_pct": min(margins.values()), "band_picked_cold": picked[extremes[0]],
            "band_picked_hot": picked[extremes[1]]}


def loop_constants(plan, node, band, ratio=12, stages=4):
    """C_B, g_m and I_D of the band that holds the target, and the loop's f_n and zeta refitted from them.

    Two secants of the ring sweep give K_VCO at the preset. The symmetric load gives g_m = 2 I_D / V_ov
    with V_ov = omega / K_VCO, and the ring gives C_B = pi g_m / (n omega).
    """
    sweep = plan["sweeps"][band]
    (v_low, f_high), (v_preset, f_preset), (v_high, f_low) = ((row["vctrl"], row["f"]) for row in sweep)
    k_vco = 0.5 * ((f_high - f_preset) / (v_preset - v_low) + (f_preset - f_low) / (v_high - v_preset))
    pump = plan["pumps"][(band, ratio)]
    tail = float(np.interp(v_preset, pump["vctrl"], pump["tail"]))
    i_pump = float(np.interp(v_preset, pump["vctrl"], 0.5 * (pump["up"] + pump["dn"])))
    overdrive = f_preset / k_vco
    g_m = 2 * tail / overdrive
    c_b = np.pi * g_m / (stages * 2 * np.pi * f_preset)
    resistance = node["i2_up"] * node["r_vbp"] / i_pump
    omega_n = np.sqrt(i_pump * k_vco / (ratio * C1))
    return {"kvco_mhz_per_v": k_vco / 1e6, "id_ua": tail * 1e6, "gm_ms": g_m * 1e3, "cb_ff": c_b * 1e15,
            "pump_ua": i_pump * 1e6, "x_ratio": i_pump / tail, "y_ratio": node["i2_up"] / tail,
            "r_equivalent_kohm": resistance / 1e3, "loop_fn_mhz": omega_n / (2 * np.pi) / 1e6,
            "loop_zeta": resistance * C1 * omega_n / 2}


def blocks(arguments):
    corner = corner_from_environment(arguments.corner)
    folder = run_folder(corner, "blocks")
    plan = oscillator_plan(corner, folder)
    figures, band, margin = plan_figures(plan)
    print_figures(figures)

    # Currents that follow the band
    more = {}
    for number in range(8):
        pump = plan["pumps"][(number, 12)]
        v_preset = plan["preset"]
        more[f"id_b{number}_ua"] = np.interp(v_preset, pump["vctrl"], pump["tail"]) * 1e6
        more[f"pump_up_b{number}_ua"] = np.interp(v_preset, pump["vctrl"], pump["up"]) * 1e6
        more[f"pump_dn_b{number}_ua"] = np.interp(v_preset, pump["vctrl"], pump["dn"]) * 1e6
        eight = plan["pumps"][(number, 8)]
        more[f"pump_up_n8_b{number}_ua"] = np.interp(v_preset, eight["vctrl"], eight["up"]) * 1e6
        more[f"pump_dn_n8_b{number}_ua"] = np.interp(v_preset, eight["vctrl"], eight["dn"]) * 1e6
    ratios = [more[f"pump_up_b{number}_ua"] / more[f"id_b{number}_ua"] for number in range(8)]
    more["pump_band_spread_pct"] = 100 * (max(ratios) / min(ratios) - 1)
    nodes = parallel(lambda number: bias_node(corner, folder, number, plan["preset"]), [(number,) for number in range(8)])
    for number, node in enumerate(nodes):
        more[f"vbp_kohm_b{number}"] = node["r_vbp"] / 1e3
        more[f"pump2_up_b{number}_ua"] = node["i2_up"] * 1e6
        more[f"vbp_offset_b{number}_mv"] = node["offset"] * 1e3
    more |= loop_constants(plan, nodes[band], band)
    more["bias_start_us"] = bias_start(corner, folder, band) * 1e6
    more |= band_hold(corner, folder)
    more |= pfd_check(corner, folder)
    more |= divider_check(corner, folder)
    print_figures(more)
    log(f"blocks at {corner.name}: band {band} holds {F_REF * 12 / 1e6:.0f} MHz, preset {100 * margin:+.1f}% off")


def loop(arguments):
    corner = corner_from_environment(arguments.corner)
    if corner.name != "tt" and not arguments.any_corner:
        raise BenchError(f"the whole transistor loop is run at tt only: one corner takes over an hour of CPU, so {corner.name} "
                         "waits for the two-run form (make loop-corners runs it outside CI)")
    folder = run_folder(corner, "loop")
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
    figures = loop_figures(folder, corner, t_close, t_close + SETTLE_WINDOW)
    figures["loop_cpu_min"] = cpu / 60
    figures["band"] = band
    log(f"loop at {corner.name}: band {band}, CPU {cpu / 60:.1f} min, behavioural: {', '.join(behavioural) or 'none'}")
    print_figures(figures)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "loop", "mismatch"])
    parser.add_argument("--corner", default="tt", choices=sorted(KNOWN_CORNERS))
    parser.add_argument("--behavioural", default="", help="cells replaced by their stand-ins, with commas between them")
    parser.add_argument("--band", type=int)
    parser.add_argument("--ratio", type=int, default=12, choices=sorted(RATIO_CODES))
    parser.add_argument("--minutes", type=float, default=100)
    parser.add_argument("--any-corner", action="store_true", help="run the whole loop at a corner other than tt")
    arguments = parser.parse_args()
    try:
        {"blocks": blocks, "loop": loop, "mismatch": mismatch}[arguments.bench](arguments)
    except (BenchError, measure.MeasureError, bands.BandError) as error:
        log(f"pll_bench: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
