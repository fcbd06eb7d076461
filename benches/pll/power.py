import re

import numpy as np

import measure

SUPPLIES = ("vdda", "vddd")

# Block of each instance of sylvan_tick_core, by the instance's name
GROUPS = [
    (r"xring$", "ring"),
    (r"xbias$", "replica bias and second pump"),
    (r"xpump$", "main pump"),
    (r"xfilter$", "loop filter"),
    (r"xpfd$", "PFD and lock sampler"),
    (r"xrefn?$", "reference buffer"),
    (r"xbuf\d$", "phase buffers"),
    (r"xdiv$", "divider"),
    (r"xdummy\d$", "divider clock dummies"),
    (r"xtherm\d$", "band inverters"),
]


class PowerError(RuntimeError):
    pass


def group_of(instance):
    for pattern, group in GROUPS:
        if re.match(pattern, instance, re.IGNORECASE):
            return group
    raise PowerError(f"no block for the core's instance {instance}")


def metered_core(text, name="sylvan_tick_core", metered="sylvan_tick_core_metered"):
    """A copy of the core in which each instance takes its supplies through 0 V sources of its own.

    Returns the copy's text and {(instance, supply): current vector}.
    """
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise PowerError(f"no subcircuit {name} to meter")
    body = match[0].replace("\n+", " ").splitlines()
    lines, meters = [], {}
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            lines.append(" ".join([".subckt", metered] + words[2:]))
            continue
        if not words or words[0][0].lower() != "x":
            lines.append(line)
            continue
        instance = words[0].lower()
        group_of(instance)
        nodes = words[1:-1]
        for supply in SUPPLIES:
            if supply in nodes:
                nodes = [f"{supply}_{instance}" if node == supply else node for node in nodes]
                source = f"vm_{instance}_{supply}"
                lines.append(f"{source} {supply} {supply}_{instance} 0")
                meters[(instance, supply)] = source
        lines.append(" ".join([words[0]] + nodes + [words[-1]]))
    if not meters:
        raise PowerError(f"no instance of {name} draws from {' or '.join(SUPPLIES)}")
    return "\n".join(lines) + "\n", meters


def vector(source, prefix="xcore"):
    return f"i(v.{prefix}.{source})"


def block_power(t, vdd, currents, meters, t0, t1):
    """Mean power (W) of each block and supply over [t0, t1]: {(block, supply): watts}, from the current of each
    meter's source, which flows from the supply into the block."""
    power = {}
    for (instance, supply), source in meters.items():
        name = vector(source)
        if name not in currents:
            raise PowerError(f"no current {name} in the run")
        key = (group_of(instance), supply)
        power[key] = power.get(key, 0.0) + measure.average_power(t, vdd, currents[name], t0, t1, source_current=False)
    return power


def table(power):
    """Lines of a table of block power in mW, by supply, largest block first."""
    blocks = sorted({block for block, _ in power}, key=lambda block: -sum(power.get((block, supply), 0.0)
                                                                           for supply in SUPPLIES))
    lines = [f"{'block':32s} {'vdda mW':>9s} {'vddd mW':>9s} {'total mW':>9s}"]
    for block in blocks:
        values = [power.get((block, supply), 0.0) * 1e3 for supply in SUPPLIES]
        lines.append(f"{block:32s} {values[0]:9.3f} {values[1]:9.3f} {sum(values):9.3f}")
    totals = [sum(value for (_, supply), value in power.items() if supply == name) * 1e3 for name in SUPPLIES]
    lines.append(f"{'core':32s} {totals[0]:9.3f} {totals[1]:9.3f} {sum(totals):9.3f}")
    return lines


def total(power):
    return float(np.sum(list(power.values())))
