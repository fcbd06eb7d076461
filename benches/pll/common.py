import os
import re
import signal
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path



ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BEHAVIOURAL = ROOT / "benches/behavioural/blocks.spice"
LEAF_CELLS = ["delay_cell", "replica_bias", "charge_pump", "loop_filter", "pfd", "tspc_divider", "phase_buffer", "ref_buffer"]
DRAWN_CELLS = ["delay_cell", "replica_bias"]

F_REF = 50e6
C1 = 40e-12
T_REF = 1 / F_REF
RATIO_CODES = {8: (0, 0), 10: (0, 1), 12: (1, 0)}
BANDS = 8

# Band ports of the ring, the replica bias and the pump: therm[6:0], then their complements
THERM = " ".join([f"t{k}" for k in range(7)] + [f"t{k}n" for k in range(7)])

# Sequencer timing in reference cycles
RESET_CYCLES = 2
BIAS_CYCLES = 32
SETTLE_WINDOW = 3.5e-6
FIRST_EDGE = 5e-9
CLOCK_TO_Q = 0.3e-9

# Serializer load: four sg13g2_dfrbp_1 CLK pins (2.8 fF each in the kit's typical Liberty) and 20 fF of wire
SERIALIZER_LOAD = 4 * 2.8e-15 + 20e-15

# A phase's load from the two phase-buffer inputs on it, for decks without the buffers. The extracted ring runs with
# the buffers at ss, band 7, vctrl 0.52 V as with 34.4 fF of cap_cpara a phase (4/0.4 um pair; 22.2 fF with the
# 3/0.33 um pair), so 36 fF bounds it.
BUFFER_INPUT = 36e-15


# The bias and ring never reach their operating point by Newton's method from zero, so decks of them without a
# nodeset go straight to gmin stepping in steps of 3. A nodeset of the bias's nets from a DC run nearby brings the
# operating point in some 30 iterations where gmin stepping takes 140 to 400.
OP_OPTIONS = ".options noopiter gminfactor=3"


class BenchError(RuntimeError):
    pass


def cell_netlist(cell):
    """A leaf cell's netlist for runs outside signoff: a drawn cell's extraction (make layout), else its schematic."""
    if cell in DRAWN_CELLS:
        return ROOT / f"build/layout/{cell}.pex.spice"
    return ROOT / f"build/netlist/{cell}.spice"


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
            path = cell_netlist(cell)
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


LEDGER = []
LEDGER_LOCK = threading.Lock()


def run_ngspice(deck, folder, name, minutes, niceness=0):
    """Runs one deck and returns its output and the CPU seconds of that ngspice process alone.

    os.wait4 reaps the one child and gives its own usage.
    Each run's CPU time goes into its log and into LEDGER as (folder, name, seconds). A run with a positive niceness
    yields its core to the others, for runs that are off a bench's longest chain.
    """
    path = folder / f"{name}.sp"
    path.write_text(deck)
    init = folder / ".spiceinit"
    if not init.exists() and "SIGNOFF_HEADER" not in os.environ:
        osdi = sorted((PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        init.write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {file}\n" for file in osdi))
    # ngspice's notes on stderr would otherwise break into the echoed lines on stdout, so stderr goes to a file.
    notes = folder / f"{name}.err"
    with notes.open("w") as errors:
        process = subprocess.Popen(["nice", "-n", str(niceness), "ngspice", "-b", path.name], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=errors,
                                   text=True)
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        try:
            text = process.stdout.read()
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
            process.stdout.close()
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    with LEDGER_LOCK:
        LEDGER.append((str(folder), name, seconds))
    stderr = notes.read_text()
    notes.unlink()
    (folder / f"{name}.log").write_text(text + stderr + f"\nCPU time of this run: {seconds:.2f} s\n")
    if process.returncode == -signal.SIGKILL:
        raise BenchError(f"ngspice ran past {minutes} minutes on {path}")
    bad = [line for line in (text + stderr).split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open|singular matrix", line)]
    if process.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path}: {bad[0] if bad else 'exit ' + str(process.returncode)}")
    return text, seconds


def deck_family(name):
    """A deck's name without its numbers, so that runs of one kind sum together: ring_band4_end2_1 -> ring_band_end."""
    return re.sub(r"_+$", "", re.sub(r"[-+]?\d+(mv)?", "", name)) or name


def ledger_minutes(start=0):
    """CPU minutes of the runs logged since LEDGER[start], summed by deck family, largest first."""
    with LEDGER_LOCK:
        rows = LEDGER[start:]
    families = {}
    for _, name, seconds in rows:
        families[deck_family(name)] = families.get(deck_family(name), 0.0) + seconds / 60
    return dict(sorted(families.items(), key=lambda item: -item[1]))


def log_cpu(bench, corner, start=0):
    """Logs the CPU minutes of the bench's ngspice runs by deck family."""
    families = ledger_minutes(start)
    log(f"{bench} at {corner.name} ({view_note()}), CPU minutes of its ngspice runs: {sum(families.values()):.1f}, by deck: "
        + ", ".join(f"{name} {minutes:.2f}" for name, minutes in families.items()))


def deck_head(title, corner, folder, behavioural=()):
    """The last .temp wins in ngspice, so a deck may run its corner's models at another temperature."""
    return [f"* {title} at {corner.name}", *header_lines(corner, folder), f".temp {corner.temp}",
            *cell_lines(folder, list(behavioural))]


def supply_lines(vdd):
    return [f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}", "vss vss 0 0"]


def therm_code(band):
    """Thermometer code of a band number: band k turns on slices 0 to k - 1."""
    if not 0 <= band < BANDS:
        raise BenchError(f"no band {band}")
    return [1 if slice_ < band else 0 for slice_ in range(BANDS - 1)]


def band_lines(vdd, band):
    lines = []
    for slice_, bit in enumerate(therm_code(band)):
        lines += [f"vt{slice_} t{slice_} 0 {vdd * bit}", f"vt{slice_}n t{slice_}n 0 {vdd * (1 - bit)}"]
    return lines


def band_alters(vdd, band):
    """Control lines that set band_lines' sources to another band."""
    lines = []
    for slice_, bit in enumerate(therm_code(band)):
        lines += [f"alter vt{slice_} = {vdd * bit}", f"alter vt{slice_}n = {vdd * (1 - bit)}"]
    return lines


def ring_start(vdd, copies=("p",)):
    """.ic that starts each ring copy (phase nets COPY0 to COPY7) from a differential state near its orbit."""
    levels = {0: vdd, 4: vdd / 2, 1: vdd, 5: vdd / 2, 2: vdd / 2, 6: vdd, 3: vdd / 2, 7: vdd}
    return ".ic " + " ".join(f"v({copy}{k})={levels[k]:g}" for copy in copies for k in range(8))


def oscillator_lines(vdd, up=0, dn=0, startup=0, buffers=True, ring_bias=("vbn", "vbp")):
    """Bias and ring with the eight phase buffers as their load, each buffer with its serializer load.

    Without buffers each phase carries the buffers' input capacitance instead (BUFFER_INPUT).
    ring_bias names the nets on the ring's vbn and vbp ports.
    """
    lines = ["vpd pd 0 0", f"vstartup startup_en 0 {vdd * startup}",
             f"vup up 0 {vdd * up}", f"vupb upb 0 {vdd * (1 - up)}", f"vdn dn 0 {vdd * dn}", f"vdnb dnb 0 {vdd * (1 - dn)}",
             "vsel sel 0 0", "vbyp byp 0 0",
             f"xbias vdda vss vctrl vbn vbp {THERM} pd startup_en up upb dn dnb replica_bias",
             f"vring vdda_ring 0 {vdd}",
             f"xring vdda_ring vss {ring_bias[0]} {ring_bias[1]} {THERM} p0 p1 p2 p3 p4 p5 p6 p7 ring"]
    if not buffers:
        lines += [f"xinput{k} p{k} vss cparasitic C={BUFFER_INPUT:.4g}" for k in range(8)]
    for k in range(8 if buffers else 0):
        lines += [f"xbuf{k} vddd vss p{k} p{(k + 4) % 8} byp sel pd ph{k} phase_buffer",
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


def run_folder(corner, bench):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / bench / corner.name))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def subfolder(folder, name):
    """A folder of its own for a deck that writes files under fixed names, so that its runs keep apart."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    return place


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def in_turn(function, arguments):
    """function(*item) for each item, one after another, so that a bench runs one ngspice process at a time."""
    return [function(*item) for item in arguments]


def netlist_text(folder):
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join(cell_netlist(cell).read_text() for cell in LEAF_CELLS if cell_netlist(cell).exists())


def view_note(folder=None):
    """Which leaf cells the benches simulate as extracted, from the marks that signoff puts in its netlist."""
    text = netlist_text(folder)
    extracted = [cell for cell in LEAF_CELLS if re.search(rf"(?im)^\*\s*{cell}, extracted\b", text)]
    if not extracted:
        return "schematic cells"
    return f"extracted {' and '.join(extracted)}, schematic other cells"


def bias_nodes(folder):
    """vbn, vbp and the replica bias's inner nets, whose DC values make a nodeset for a deck of the bias."""
    return ["vbn", "vbp"] + [f"xbias.{node}" for node in inner_nodes(netlist_text(folder), "replica_bias")]


def nodeset_lines(state, copies=()):
    """A .nodeset from a bias state {node: volts}, and for each (copy, node) in copies the copy at its node's value.

    Without one the operating point goes straight to gmin stepping (OP_OPTIONS).
    """
    if not state:
        return [OP_OPTIONS]
    values = dict(state) | {copy: state[node] for copy, node in copies}
    return [".nodeset " + " ".join(f"v({node})={volts:.6g}" for node, volts in values.items())]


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
