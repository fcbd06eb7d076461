"""Simulation netlist of a drawn cell from Magic's flat extraction: parallel fingers merged, ports as in the schematic."""
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTIONS = ("ad", "pd", "as", "ps")


class NetlistError(RuntimeError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def node(name):
    """Magic's names for unlabelled nets (m1_120_372#) and subcell nets (R3/a_n100_n400#) as plain SPICE names."""
    return name.lower().replace("/", "_").rstrip("#").replace("#", "_")


def cards(text):
    return text.replace("\n+", " ").splitlines()


def subcircuit(text, cell=None):
    """Ports and body cards of one subcircuit, or of the first if no cell is named."""
    lines, inside, ports, body = cards(text), False, None, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and not inside and (cell is None or words[1].lower() == cell.lower()):
            inside, ports = True, [word.lower() for word in words[2:] if "=" not in word]
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside and not words[0].startswith("*"):
            body.append(words)
    raise NetlistError(f"no complete subcircuit {cell or ''}")


def parameters(words):
    named = OrderedDict()
    for word in words:
        key, _, text = word.partition("=")
        if not text:
            raise NetlistError(f"cannot read the parameter {word!r}")
        named[key.lower()] = text
    return named


def merge(body):
    """Parallel MOS fingers (same model, size, gate and bulk, same two channel nodes either way round) as one device
    with m, each junction carrying its node's summed area and perimeter divided by m, so the totals stay as drawn."""
    groups, others, capacitors = OrderedDict(), [], []
    for words in body:
        kind = words[0][0].lower()
        if kind == "x" and len(words) > 5 and words[5].lower() in MOS:
            drain, gate, source, bulk = (node(word) for word in words[1:5])
            named = parameters(words[6:])
            count = round(value(named.pop("m", "1")))
            size = tuple(sorted((key, value(text)) for key, text in named.items() if key not in JUNCTIONS))
            key = (words[5].lower(), gate, bulk, frozenset((drain, source)), size)
            group = groups.setdefault(key, {"drain": drain, "source": source, "m": 0,
                                            "sums": dict.fromkeys(JUNCTIONS, 0.0), "size": named})
            if drain != group["drain"]:
                drain, source = source, drain
                named = {{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key): text
                         for key, text in named.items()}
            for junction in JUNCTIONS:
                group["sums"][junction] += count * value(named.get(junction, "0"))
            group["m"] += count
        elif kind == "c":
            first, second = sorted((node(words[1]), node(words[2])))
            if first != second:
                capacitors.append(["C", first, second, words[3]])
        elif kind in "xr":
            others.append(["X"] + [word if "=" in word else node(word) for word in words[1:]])
        else:
            raise NetlistError(f"cannot read the card {' '.join(words)!r}")
    devices = []
    for (model, gate, bulk, _, _), group in groups.items():
        size = " ".join(f"{key}={text}" for key, text in group["size"].items() if key not in JUNCTIONS + ("pre_layout",))
        junctions = " ".join(f"{key}={group['sums'][key] / group['m']:.6g}" for key in JUNCTIONS)
        # The kit's models add the gate's overlap and fringe to its contacts unless pre_layout=0, and the extraction
        # holds them already.
        devices.append(["X", group["drain"], gate, group["source"], bulk, model, size, junctions, f"m={group['m']}",
                        "pre_layout=0"])

    # Magic writes the coupling capacitances in an order that changes from run to run, and ngspice's figures move
    # slightly with the order of the cards, so they go out sorted.
    capacitors.sort(key=lambda words: (words[1], words[2], value(words[3])))
    return devices, others + capacitors


def write(cell, ports, devices, others, source):
    lines = [f"* {cell}, extracted by Magic from {source}, parallel fingers merged (layout/netlist.py)",
             f".subckt {cell} {' '.join(ports)}"]
    for index, words in enumerate(devices):
        lines.append(f"X{index} " + " ".join(words[1:]))
    for index, words in enumerate(others):
        lines.append(f"{words[0]}w{index} " + " ".join(words[1:]))
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path, help="Magic's flat ngspice netlist")
    parser.add_argument("schematic", type=Path, help="the cell's schematic netlist, for its port order")
    parser.add_argument("cell")
    parser.add_argument("-o", "--output", type=Path, required=True)
    options = parser.parse_args(arguments)

    ports, _ = subcircuit(options.schematic.read_text(), options.cell)
    _, body = subcircuit(options.extracted.read_text())
    devices, others = merge(body)

    # A resistor's body extracts as a net of its own that only capacitances reach, which leaves the DC matrix singular.
    wired = set(ports) | {word for words in devices for word in words[1:5]} | \
        {word for words in others if words[0] == "X" for word in words[1:] if "=" not in word}
    floating = [words for words in others if words[0] == "C" and not {words[1], words[2]} <= wired]
    others = [words for words in others if words not in floating]
    nets = {word for words in devices for word in words[1:5]} | {word for words in others for word in words[1:3]}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NetlistError(f"the extraction has no net for the ports {', '.join(missing)}")
    options.output.write_text(write(options.cell, ports, devices, others, options.extracted.name))
    print(f"{options.cell}: {len(body)} cards, {len(devices)} MOS after merging, {len(others)} others, "
          f"{len(floating)} capacitances to unwired nets left out")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"netlist.py: {error}")
