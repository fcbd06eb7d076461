import dataclasses

import numpy as np

import measure

from pll.common import (THERM, BenchError, band_alters, band_lines, deck_head, echo_values, nodeset_lines, oscillator_lines,
                        in_turn, run_ngspice, supply_lines)

EXTREMES = (-40.0, 105.0)
KICKED = {"vbp": 1, "vbn": -1}
STEP_AT = 1e-9


def preset_voltage(corner, folder):
    lines = deck_head("loop filter preset", corner, folder) + supply_lines(corner.vdd) + [
        f"vpreset preset 0 {corner.vdd}", "vpd pd 0 0", "xfilter vdda vss vctrl preset pd loop_filter",
        ".control", "op", "echo PRESET $&v(vctrl)", ".endc", ".end"]
    text, _ = run_ngspice("\n".join(lines) + "\n", folder, "preset", 5)
    return echo_values(text, "PRESET")[0][0]


def pole_frequency(frequency, magnitude):
    """-3 dB frequency of a low-pass response, taken against its lowest-frequency magnitude."""
    frequency, magnitude = (np.asarray(array, dtype=float) for array in (frequency, magnitude))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 3:
        raise BenchError("the response needs equal arrays of at least three points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise BenchError("the response holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError("the response must rise in frequency from above zero")
    if magnitude[0] <= 0:
        raise BenchError("the response has no low-frequency magnitude")
    relative = magnitude / magnitude[0]
    below = np.nonzero(relative < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise BenchError("the response does not fall by 3 dB within the sweep")
    if np.any(relative[:below[0]] > 1.05):
        raise BenchError("the response peaks before its -3 dB point, so it is no single pole")
    high = below[0]
    if high == 0:
        raise BenchError("the response starts below its own -3 dB level")
    # Interpolated on log frequency and dB between the bracketing points.
    level = -10 * np.log10(2)
    decibels = 20 * np.log10(relative[high - 1:high + 1])
    logs = np.log10(frequency[high - 1:high + 1])
    return float(10 ** np.interp(level, decibels[::-1], logs[::-1]))


def step_pole(t, v, start, kick):
    """Pole of a node from its step response: 1/(2 pi tau), tau the time to 63% of the held kick after the step."""
    t, v = (np.asarray(array, dtype=float) for array in (t, v))
    if t.ndim != 1 or t.shape != v.shape or t.size < 3 or not np.all(np.isfinite(v)):
        raise BenchError("the step response needs equal finite arrays of at least three points")
    if not np.isfinite(kick) or abs(kick) < 1e-4:
        raise BenchError("the held kick is too small to time a step")
    before = t <= start
    if not before.any() or before.all():
        raise BenchError("the step response does not bracket the step")
    rise = (v - v[before][-1]) / kick
    reached = np.nonzero((rise >= 1 - np.exp(-1)) & ~before)[0]
    if reached.size == 0:
        raise BenchError("the node does not reach 63% of its held kick")
    high = reached[0]
    tau = float(np.interp(1 - np.exp(-1), rise[high - 1:high + 1], t[high - 1:high + 1])) - start
    if tau <= 0:
        raise BenchError("the node moved before the step")
    return 1 / (2 * np.pi * tau)


def node_figures(free, held, probe, node="vbp"):
    """Figures of the kicked node (vbp or vbn) that do not depend on the ring's gain.

    free: vbp, vbn and the ring's supply current for the idle node, the probe current, held UP and held DN.
    held: current into the node from a source holding it at its idle voltage, idle, UP and DN.
    """
    if node not in KICKED:
        raise BenchError(f"no kicked node {node}")
    if len(free) != 4 or len(held) != 3:
        raise BenchError("the vbp deck printed the wrong number of points")
    if probe <= 0:
        raise BenchError("the probe current must sink from vbp")
    column = 0 if node == "vbp" else 1
    vbp, vbn, ring = free[0]
    idle_v, probe_v, up_v, dn_v = (row[column] for row in free)
    resistance = (idle_v - probe_v) / probe
    if resistance <= 0:
        raise BenchError(f"{node} did not fall under the probe current")
    tail = -ring / 4
    if tail <= 0:
        raise BenchError("the ring draws no tail current")
    idle, up, dn = (row[0] for row in held)
    # On vbp UP adds a leg to the sink and DN takes its idle leg away. On vbn UP sources and DN sinks.
    sign = KICKED[node]
    i2_up, i2_dn = sign * (up - idle), sign * (idle - dn)
    return {"vbp": vbp, "vbn": vbn, "r_vbp": resistance, "tail": tail, "i2_up": i2_up, "i2_dn": i2_dn,
            "y_up": i2_up / tail, "y_dn": i2_dn / tail, "kick_up": up_v - idle_v, "kick_dn": dn_v - idle_v}


def held_ring_lines(vdd):
    """The bias with four ring stages held in one switched state, inputs at vdda and at vctrl.

    A ring linearised at its balanced point is an unstable loop whose resonance would show in an .ac of vbp,
    so the stages are held open. Each stage then draws its whole tail current on one side, as the replica does.
    """
    bias = [line for line in oscillator_lines(vdd, buffers=False) if not line.startswith(("xring", "xinput"))]
    stages = [f"xstage{k} vdda_ring vss vdda_ring vctrl s{k}p s{k}n vbn vbp {THERM} delay_cell" for k in range(4)]
    return bias + stages


STEP_STOP = 8e-9                     # the vbn step is timed to 63% of its kick, at 4.5 ns for the slowest pole met


def node_sections(vdd, band, vctrl, probe, nodes, tag):
    """Control lines for one band and vctrl of node_deck: the free operating points, then each node held, then
    the .ac of vbp and the timed UP step of vbn."""
    states = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1)}

    def pump(state):
        up, dn = states[state]
        return [f"alter vup = {vdd * up}", f"alter vupb = {vdd * (1 - up)}", f"alter vdn = {vdd * dn}", f"alter vdnb = {vdd * (1 - dn)}"]

    free = f"echo NODE{tag} $&v(vbp) $&v(vbn) $&i(vring)"
    lines = [*band_alters(vdd, band), f"alter vset = {vctrl}", *pump("idle"), "op", free,
             "let idle_vbp = v(vbp)", "let idle_vbn = v(vbn)", 'set idle_vbp = "$&idle_vbp"', 'set idle_vbn = "$&idle_vbn"',
             "destroy all"]
    for node in nodes:
        lines += [f"alter iprobe_{node} dc = {probe}", "op", free.replace("NODE", f"PROBE{node}"), "destroy all",
                  f"alter iprobe_{node} dc = 0"]
    lines += [*pump("up"), "op", free, "destroy all", *pump("dn"), "op", free, "destroy all"]
    for node in nodes:
        lines += [f"alter vhold_{node} dc = $idle_{node}", f"alter rhold_{node} = 1e-3"]
        for state in states:
            lines += [*pump(state), "op", f"echo HELD{node}{tag} $&i(vhold_{node})", "destroy all"]
        lines.append(f"alter rhold_{node} = 1e12")
    lines += pump("idle")
    if "vbp" in nodes:
        lines += ["alter iprobe_vbp ac = 1", "ac dec 40 1e5 1e11", "let magnitude = abs(v(vbp))",
                  f"wrdata vbp_ac{tag}.txt magnitude", "destroy all", "alter iprobe_vbp ac = 0"]
    if "vbn" in nodes:
        # The kick steers a leg between vbni and vbn, so a lone .ac probe on vbn would show the bias loop's own
        # impedance at vbni. The pole is taken from UP switched on instead.
        lines += [f"alter @vup[pulse] = [ 0 {vdd} {STEP_AT} 20p 20p 1 2 ]",
                  f"alter @vupb[pulse] = [ {vdd} 0 {STEP_AT} 20p 20p 1 2 ]",
                  f"tran 50p {STEP_STOP:.4g} 0 50p", f"wrdata vbn_step{tag}.txt v(vbn)", "destroy all",
                  f"alter @vup[pulse] = [ 0 0 {STEP_AT} 20p 20p 1 2 ]", f"alter @vupb[pulse] = [ {vdd} {vdd} {STEP_AT} 20p 20p 1 2 ]"]
    return lines


def node_deck(corner, folder, points, name, probe=2e-6, nodes=("vbp",), nodeset=None):
    """The kicked nodes at each held (band, vctrl) of points, from one deck: resistance, second-pump currents, held
    kicks and pole of each node in nodes, [{node: figures}] in the order of points.

    With node vbn the figures belong to the ring's vbn port behind the filter resistor, and r_vbp holds its resistance.
    nodeset is a bias state near the points (nodeset_lines).
    """
    unknown = [node for node in nodes if node not in KICKED]
    if unknown:
        raise BenchError(f"no kicked node {unknown[0]}")
    vdd = corner.vdd
    first_band, first_vctrl = points[0]
    lines = deck_head(f"bias nodes, band {first_band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, first_band) + [
        *nodeset_lines(nodeset), f"vset vctrl 0 {first_vctrl}",
        *(f"iprobe_{node} {node} 0 dc 0 ac 0" for node in KICKED),
        *(line for node in KICKED for line in (f"vhold_{node} hold_{node} 0 0", f"rhold_{node} hold_{node} {node} 1e12")),
        *held_ring_lines(vdd),
        ".control", "set wr_singlescale", "set numdgt=12"]
    for index, (band, vctrl) in enumerate(points):
        lines += node_sections(vdd, band, vctrl, probe, nodes, f"_{name}_{index}")
    lines += [".endc", ".end"]
    text, _ = run_ngspice("\n".join(lines) + "\n", folder, name, 10)
    results = []
    for index, (band, vctrl) in enumerate(points):
        tag = f"_{name}_{index}"
        rows = echo_values(text, f"NODE{tag}")
        result = {}
        for node in nodes:
            free = [rows[0], echo_values(text, f"PROBE{node}{tag}")[0], rows[1], rows[2]]
            # vhold's current flows from hold into the node through rhold, so it is the current into the node, negated
            held = [[-row[0]] for row in echo_values(text, f"HELD{node}{tag}")]
            figures = node_figures(free, held, probe, node)
            figures["offset"] = figures["vbp"] - vctrl
            if node == "vbp":
                frequency, magnitude = measure.read_wrdata(folder / f"vbp_ac{tag}.txt", ["magnitude"],
                                                           single_scale=True)["magnitude"]
                figures["vbp_pole"] = pole_frequency(frequency, magnitude)
            else:
                t, vbn = measure.read_wrdata(folder / f"vbn_step{tag}.txt", ["v(vbn)"], single_scale=True)["v(vbn)"]
                figures["vbp_pole"] = step_pole(t, vbn, STEP_AT, figures["kick_up"])
            result[node] = figures
        results.append(result)
    return results


def bias_node(corner, folder, band, vctrl, probe=2e-6, node="vbp"):
    """The kicked node at a held vctrl: resistance, second-pump currents and held kicks, and its pole.

    With node="vbn" the figures belong to the ring's vbn port behind the filter resistor, and r_vbp holds its resistance.
    """
    return node_deck(corner, folder, [(band, vctrl)], f"{node}_band{band}", probe, (node,))[0][node]


def start_time(corner, folder, band, stop=0.2e-6, window=0.05e-6):
    """Time for vbn to settle within 1% of its final value from all nodes at zero, with the start-up enabled.

    The final value is vbn's mean over the run's last window. A run whose vbn leaves the band after its last
    window has begun, or is still outside it at the end, runs again three times as long.
    """
    vdd = corner.vdd
    for attempt in range(2):
        lines = deck_head(f"bias start-up, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
            f"vpreset preset 0 {vdd}", "xfilter vdda vss vctrl preset pd loop_filter",
            *oscillator_lines(vdd, startup=1, buffers=False),
            f".tran 50p {stop:.4g} 0 100p uic", ".save v(vbn)",
            ".control", "run", "set wr_singlescale", "set numdgt=12", "wrdata start.txt v(vbn)", ".endc", ".end"]
        run_ngspice("\n".join(lines) + "\n", folder, "bias_start", 15)
        t, vbn = measure.read_wrdata(folder / "start.txt", ["vbn"], single_scale=True)["vbn"]
        try:
            settled = measure.settle_to_final(t, vbn, 0.01, window)
        except measure.MeasureError:
            settled = stop
        if settled < stop - window:
            return settled
        stop *= 3
    raise BenchError(f"vbn does not settle within {stop / 3 * 1e6:.2f} us at {corner.temp:+.0f} C")


def worst_start(times):
    """The longest start-up of {temperature: seconds}, with its temperature."""
    if not times:
        raise BenchError("no start-up times")
    for temperature, seconds in times.items():
        if seconds is None or not np.isfinite(seconds) or seconds < 0:
            raise BenchError(f"no valid start-up time at {temperature:+.0f} C")
    temperature = max(times, key=lambda key: times[key])
    return times[temperature], temperature


def bias_start(corner, folder, band, extremes=EXTREMES):
    """Start-up at both temperature ends of the corner's process and supply; the worst of them."""
    places = [folder / f"start{temperature:+.0f}" for temperature in extremes]
    for place in places:
        place.mkdir(exist_ok=True)
    found = in_turn(lambda temperature, place: start_time(dataclasses.replace(corner, temp=temperature), place, band),
                     list(zip(extremes, places)))
    return worst_start(dict(zip(extremes, found)))[0]


def vbn_gain(sink, source):
    """K_vbn in Hz/V and the vbn excursion from (frequency, mean vbn) with the probe drawing out of and pushing into vbn."""
    (f_sink, vbn_sink), (f_source, vbn_source) = sink, source
    if not all(np.isfinite([f_sink, f_source, vbn_sink, vbn_source])) or min(f_sink, f_source) <= 0:
        raise BenchError("a vbn probe run gave a frequency or vbn that is not a positive number")
    excursion = vbn_source - vbn_sink
    if excursion <= 0:
        raise BenchError(f"vbn moved {1e3 * excursion:.2f} mV the wrong way under the probe")
    gain = (f_source - f_sink) / excursion
    if gain <= 0:
        raise BenchError(f"the ring does not speed up as vbn rises ({gain / 1e9:.2f} GHz/V)")
    return {"k_vbn_hz_per_v": gain, "vbn_excursion_v": excursion, "vbn_low": vbn_sink, "vbn_high": vbn_source}
