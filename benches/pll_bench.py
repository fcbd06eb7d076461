#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BEHAVIOURAL = ROOT / "benches/behavioural/blocks.spice"
LEAF_CELLS = ["delay_cell", "replica_bias", "charge_pump", "loop_filter", "pfd", "tspc_divider", "phase_buffer", "ref_buffer"]

F_REF = 50e6
T_REF = 1 / F_REF
RATIO_CODES = {8: (0, 0), 10: (0, 1), 12: (1, 0)}

# Sequencer timing in reference cycles
RESET_CYCLES = 2
BIAS_CYCLES = 32
SETTLE_WINDOW = 3.5e-6
STEP_RESPONSE = 1.5e-6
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
            if not path.exists():
                raise BenchError(f"{path} is missing; run make netlist")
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
             "set wr_singlescale", "set wr_vecnames",
             "wrdata loop.txt v(xcore.refb) v(fb) v(ph0) v(xcore.vctrl) i(vdda) i(vddd)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", t_close


def loop_figures(folder, corner, t_close, t_end):
    waves = measure.read_wrdata(folder / "loop.txt", ["refb", "fb", "ph0", "vctrl", "idda", "iddd"], single_scale=True)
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


def loop(arguments):
    corner = corner_from_environment(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/loop" / corner.name))
    folder.mkdir(parents=True, exist_ok=True)
    behavioural = [name for name in arguments.behavioural.split(",") if name]
    band = arguments.band
    if band is None:
        raise BenchError("no band given, and the ring sweep is not run here yet")
    tstop = FIRST_EDGE + (RESET_CYCLES + BIAS_CYCLES) * T_REF + CLOCK_TO_Q + SETTLE_WINDOW + 20e-9
    tstep = 1 / (50 * arguments.ratio * F_REF)
    deck, t_close = loop_deck(corner, folder, behavioural, band, arguments.ratio, tstop, tstep)
    text, cpu = run_ngspice(deck, folder, "loop", arguments.minutes)
    figures = loop_figures(folder, corner, t_close, t_close + SETTLE_WINDOW)
    figures["loop_cpu_min"] = cpu / 60
    figures["band"] = band
    log(f"loop at {corner.name}: band {band}, CPU {cpu / 60:.1f} min, behavioural: {', '.join(behavioural) or 'none'}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--corner", default="tt", choices=sorted(KNOWN_CORNERS))
    parser.add_argument("--behavioural", default="", help="cells replaced by their stand-ins, with commas between them")
    parser.add_argument("--band", type=int)
    parser.add_argument("--ratio", type=int, default=12, choices=sorted(RATIO_CODES))
    parser.add_argument("--minutes", type=float, default=100)
    arguments = parser.parse_args()
    try:
        {"loop": loop}[arguments.bench](arguments)
    except (BenchError, measure.MeasureError) as error:
        log(f"pll_bench: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
