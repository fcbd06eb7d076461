import dataclasses

import numpy as np

import measure

from pll.common import THERM, BenchError, band_lines, deck_head, echo_values, oscillator_lines, run_ngspice, supply_lines

EXTREMES = (-40.0, 105.0)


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


def node_figures(free, held, probe):
    """Figures of the vbp node that do not depend on the ring's gain.

    free: vbp, vbn and the ring's supply current for the idle node, the probe current, held UP and held DN.
    held: current into vbp from a source holding it at its idle voltage, idle, UP and DN.
    """
    if len(free) != 4 or len(held) != 3:
        raise BenchError("the vbp deck printed the wrong number of points")
    if probe <= 0:
        raise BenchError("the probe current must sink from vbp")
    (vbp, vbn, ring), (vbp_probe, _, _), (vbp_up, _, _), (vbp_dn, _, _) = free
    resistance = (vbp - vbp_probe) / probe
    if resistance <= 0:
        raise BenchError("vbp did not fall under the probe current")
    tail = -ring / 4
    if tail <= 0:
        raise BenchError("the ring draws no tail current")
    idle, up, dn = (row[0] for row in held)
    # UP adds a leg to the vbp sink, DN takes its idle leg away.
    i2_up, i2_dn = up - idle, idle - dn
    return {"vbp": vbp, "vbn": vbn, "r_vbp": resistance, "tail": tail, "i2_up": i2_up, "i2_dn": i2_dn,
            "y_up": i2_up / tail, "y_dn": i2_dn / tail, "kick_up": vbp_up - vbp, "kick_dn": vbp_dn - vbp}


def held_ring_lines(vdd):
    """The bias with four ring stages held in one switched state, inputs at vdda and at vctrl.

    A ring linearised at its balanced point is an unstable loop whose resonance would show in an .ac of vbp,
    so the stages are held open. Each stage then draws its whole tail current on one side, as the replica does.
    """
    bias = [line for line in oscillator_lines(vdd, buffers=False) if not line.startswith(("xring", "xinput"))]
    stages = [f"xstage{k} vdda_ring vss vdda_ring vctrl s{k}p s{k}n vbn vbp {THERM} delay_cell" for k in range(4)]
    return bias + stages


def bias_node(corner, folder, band, vctrl, probe=2e-6):
    """The vbp node at a held vctrl: resistance, second-pump currents and held kicks, and its pole by .ac."""
    vdd = corner.vdd
    states = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1)}

    def pump(state):
        up, dn = states[state]
        return [f"alter vup = {vdd * up}", f"alter vupb = {vdd * (1 - up)}", f"alter vdn = {vdd * dn}", f"alter vdnb = {vdd * (1 - dn)}"]

    free = "echo NODE $&v(vbp) $&v(vbn) $&i(vring)"
    lines = deck_head(f"vbp node, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        f"vset vctrl 0 {vctrl}", "iprobe vbp 0 dc 0 ac 1", "vhold hold 0 0", "rhold hold vbp 1e12",
        *held_ring_lines(vdd), ".control",
        "op", free, "let idle = v(vbp)", 'set idle_vbp = "$&idle"', "destroy all",
        f"alter iprobe dc = {probe}", "op", free, "destroy all", "alter iprobe dc = 0",
        *pump("up"), "op", free, "destroy all", *pump("dn"), "op", free, "destroy all",
        "alter vhold dc = $idle_vbp", "alter rhold = 1e-3"]
    for state in states:
        lines += [*pump(state), "op", "echo HELD $&i(vhold)", "destroy all"]
    lines += [*pump("idle"), "alter rhold = 1e12", "ac dec 40 1e5 1e11", "set wr_singlescale", "set numdgt=12",
              "let magnitude = abs(v(vbp))", "wrdata vbp_ac.txt magnitude", ".endc", ".end"]
    text, _ = run_ngspice("\n".join(lines) + "\n", folder, f"vbp_band{band}", 5)
    # vhold's current flows from hold into vbp through rhold, so it is the current into vbp, negated
    held = [[-row[0]] for row in echo_values(text, "HELD")]
    figures = node_figures(echo_values(text, "NODE"), held, probe)
    frequency, magnitude = measure.read_wrdata(folder / "vbp_ac.txt", ["magnitude"], single_scale=True)["magnitude"]
    figures["offset"] = figures["vbp"] - vctrl
    figures["vbp_pole"] = pole_frequency(frequency, magnitude)
    return figures


def start_time(corner, folder, band):
    """Time for vbn to settle within 1% of its final value from all nodes at zero, with the start-up enabled."""
    vdd = corner.vdd
    lines = deck_head(f"bias start-up, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        f"vpreset preset 0 {vdd}", "xfilter vdda vss vctrl preset pd loop_filter",
        *oscillator_lines(vdd, startup=1, buffers=False),
        ".tran 50p 0.6u uic", ".save v(vbn)",
        ".control", "run", "set wr_singlescale", "set numdgt=12", "wrdata start.txt v(vbn)", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, "bias_start", 15)
    t, vbn = measure.read_wrdata(folder / "start.txt", ["vbn"], single_scale=True)["vbn"]
    return measure.settle_to_final(t, vbn, 0.01, 0.1e-6)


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
    times = {}
    for temperature in extremes:
        place = folder / f"start{temperature:+.0f}"
        place.mkdir(exist_ok=True)
        times[temperature] = start_time(dataclasses.replace(corner, temp=temperature), place, band)
    return worst_start(times)[0]
