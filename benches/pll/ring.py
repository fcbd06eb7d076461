import numpy as np

import measure

from pll.bias import vbn_gain
from pll.common import (BenchError, band_alters, band_lines, deck_head, nodeset_lines, oscillator_lines, in_turn, ring_start,
                         run_ngspice, supply_lines)

# HELD START
# From the initial state the ring's first cycles pull the stages' tail nodes some 50 mV and kick vbn through the
# tail gates, and the bias loop then rings for some 40 ns at 0.1 to 0.3% of the frequency. So the ring runs its
# first cycles on ideal copies of vbn and vbp and is switched onto the bias lines at release, with the bias still
# at its operating point, which the oscillating ring leaves within a few ppm.
STEP = 50e-12                        # 0.2% slow at 640 MHz and 1.9% at 1.5 GHz against 25 ps, at tt
STEPS_PER_PERIOD = 100               # below 200 MHz; 50 read 0.16% low at 263 MHz
RELEASE_PERIODS = 1
MEASURED_PERIODS = 1
SLOW_ESTIMATE = 0.9                  # a run is sized for a ring this much slower than its estimate
DEFAULT_RELEASE = 10e-9              # without an estimate: released at 10 ns, stopped at 40 ns
DEFAULT_STOP = 40e-9

# WINDOW TEST
# Where a band's usable range ends is set by the first cut's window test: three rising crossings or more after
# 10 ns of a 40 ns run from the initial state. It counts slow rings only, which need no 25 ps steps.
WINDOW_SKIP = 10e-9
WINDOW_STOP = 40e-9
WINDOW_STEP = 800e-12
WINDOW_FREQUENCY = 78e6              # expected frequency at which the window test stops counting three crossings
END_RESOLUTION = 0.02
END_ROUNDS = 5

NODES = ("vbp", "vbn")



def run_plan(frequency, edges=MEASURED_PERIODS + 1, slow=SLOW_ESTIMATE, steps=STEPS_PER_PERIOD):
    """(release, stop, step) of a held-start run of a ring expected near frequency (Hz), or the 40 ns window for None.

    The run is sized for a ring `slow` times its expected frequency: released after RELEASE_PERIODS, then long
    enough for `edges` rising crossings. The step is STEP, or 1/steps of the expected period where that is longer.
    """
    if frequency is None:
        return DEFAULT_RELEASE, DEFAULT_STOP, STEP
    if not (np.isfinite(frequency) and frequency > 0):
        raise BenchError(f"no run length for an expected frequency of {frequency}")
    period = 1 / (slow * frequency)
    release = RELEASE_PERIODS * period
    return release, release + edges * period, max(STEP, 1 / (steps * frequency))


def ring_deck(corner, folder, runs, name, held=True, nodeset=None):
    """One ngspice run of the ring with its replica bias for each run (band, vctrl, probes, release, stop, step).

    probes gives the current drawn out of vbp and out of vbn (negative pushes into it), beside the real replica
    bias. With held, the ring's bias ports follow ideal copies of vbn and vbp until release and are then switched
    onto them. nodeset is a bias state near the runs (nodeset_lines). Returns the waveforms of each run: p0, p4,
    the ring's supply current, vbp and vbn.
    """
    vdd = corner.vdd
    first = runs[0]
    lines = deck_head(f"ring, band {first[0]}", corner, folder) + supply_lines(vdd) + band_lines(vdd, first[0]) + [
        f"vset vset 0 {first[1]}", "rset vset vctrl 100", "cset vctrl 0 1p",
        f"iprobe_vbp vbp 0 {first[2][0]}", f"iprobe_vbn vbn 0 {first[2][1]}"]
    if held:
        lines += [*oscillator_lines(vdd, buffers=False, ring_bias=("vbn_ring", "vbp_ring")),
                  f"vfree free 0 pulse(0 1 {first[3]:.4e} 1p 1p 1 2)",
                  "ecopy_n vbn_copy 0 vbn 0 1", "ecopy_p vbp_copy 0 vbp 0 1",
                  "sfree_n vbn vbn_ring free 0 closing", "sfree_p vbp vbp_ring free 0 closing",
                  "shold_n vbn_copy vbn_ring 0 free opening", "shold_p vbp_copy vbp_ring 0 free opening",
                  ".model closing sw vt=0.5 vh=0.1 ron=1e-3 roff=1e12",
                  ".model opening sw vt=-0.5 vh=0.1 ron=1e-3 roff=1e12"]
    else:
        lines += oscillator_lines(vdd, buffers=False)
    copies = [(f"{node}_{kind}", node) for node in ("vbn", "vbp") for kind in ("ring", "copy")] if held else []
    vectors = "v(p0) v(p4) i(vring) v(vbp) v(vbn)"
    lines += [*nodeset_lines(nodeset, copies), ring_start(vdd), f".save {vectors}", ".control", "set wr_singlescale",
              "set numdgt=12"]
    for index, (band, volts, probes, release, stop, step) in enumerate(runs):
        lines += [*band_alters(vdd, band), f"alter vset = {volts}", f"alter iprobe_vbp = {probes[0]}",
                  f"alter iprobe_vbn = {probes[1]}"]
        if held:
            lines.append(f"alter @vfree[pulse] = [ 0 1 {release:.4e} 1p 1p 1 2 ]")
        lines += [f"tran {step:.4g} {stop:.4e} 0 {step:.4g}", f"wrdata {name}_{index}.txt {vectors}", "destroy all"]
    lines += [".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, name, 30)
    names = vectors.split()
    return [measure.read_wrdata(folder / f"{name}_{index}.txt", names, single_scale=True) for index in range(len(runs))]


def ring_row(waves, volts, probe, after, least, measured=MEASURED_PERIODS):
    """Frequency over the last `measured` whole periods after `after`, with the swing, the ring's current and the
    means of vbp and vbn over them. The frequency reads None where fewer than `least` rising crossings of
    p0 - p4 follow."""
    t, p0 = waves["v(p0)"]
    try:
        edges = measure.crossings(t, p0 - waves["v(p4)"][1], 0.0, "rise")
    except measure.MeasureError:
        edges = np.array([])
    edges = edges[edges > after]
    if edges.size < least:
        return {"vctrl": volts, "probe": probe, "f": None}
    edges = edges[-(measured + 1):]
    window = (t >= edges[0]) & (t <= edges[-1])
    row = {"vctrl": volts, "probe": probe, "f": measure.frequency(edges), "high": float(p0[window].max()),
           "low": float(p0[window].min()), "i_ring": -measure.window_mean(t, waves["i(vring)"][1], edges[0], edges[-1])}
    for node in NODES:
        row[node] = measure.window_mean(t, waves[f"v({node})"][1], edges[0], edges[-1])
    return row


def held_runs(corner, folder, requests, name, measured=MEASURED_PERIODS, slow=SLOW_ESTIMATE, skip=0, nodeset=None,
              steps=STEPS_PER_PERIOD):
    """Held-start runs of (band, vctrl, (probe on vbp, probe on vbn), expected frequency or None) in one deck.

    A run with an expected frequency is sized by run_plan and measured over its last `measured` periods, `skip`
    whole periods or more after release; one that falls short runs once more for twice as long and reads None
    after that. Released on its orbit, a ring reads within 0.05% of its settled frequency from the first period. A run without one is released at 10 ns and stopped at 40 ns, and reads None with fewer than three
    rising crossings after release.
    """
    requests = list(requests)
    if not requests:
        raise BenchError("no ring runs asked for")
    edges = measured + 1 + skip
    runs = [(band, volts, probes, *run_plan(frequency, edges, slow, steps)) for band, volts, probes, frequency in requests]
    least = [3 if frequency is None else edges for *_, frequency in requests]
    rows = [ring_row(wave, run[1], run[2], run[3], count, measured)
            for wave, run, count in zip(ring_deck(corner, folder, runs, name, nodeset=nodeset), runs, least)]
    short = [index for index, row in enumerate(rows) if row["f"] is None and requests[index][3] is not None]
    if short:
        again = [(*runs[index][:4], 2 * runs[index][4] - runs[index][3], runs[index][5]) for index in short]
        for index, wave, run in zip(short, ring_deck(corner, folder, again, f"{name}_longer", nodeset=nodeset), again):
            rows[index] = ring_row(wave, run[1], run[2], run[3], least[index], measured)
    return rows


def ring_runs(corner, folder, band, points, name, node="vbp", frequencies=None):
    """Frequency, swing, current and the mean of vbp and vbn of the ring at each (vctrl, probe) point.

    probe is a current drawn out of the node (vbp or vbn; negative pushes into it), beside the real replica bias.
    The ring starts held (held_runs), and frequencies, one a point, size the runs.
    """
    if node not in NODES:
        raise BenchError(f"no probe node {node}")
    if frequencies is None:
        frequencies = [None] * len(points)
    if len(frequencies) != len(points):
        raise BenchError("ring_runs needs one expected frequency a point")
    requests = [(band, volts, (probe, 0.0) if node == "vbp" else (0.0, probe), frequency)
                for (volts, probe), frequency in zip(points, frequencies)]
    rows = held_runs(corner, folder, requests, name)
    for row, (_, probe) in zip(rows, points):
        row["probe"] = probe
    return rows


def ring_sweep(corner, folder, band, voltages, tag="", frequencies=None):
    """Frequency and swing of the ring at each vctrl, started on held bias lines."""
    return ring_runs(corner, folder, band, [(volts, 0.0) for volts in voltages], f"ring_band{band}{tag}",
                     frequencies=frequencies)


def window_runs(corner, folder, requests, name):
    """The window test at each (band, vctrl, expected frequency): a row with the frequency over the last three
    periods, or two where it counts only three rising crossings, as the first cut measured it. The step is
    WINDOW_STEP, or 8% of the expected period where that is shorter."""
    runs = [(band, volts, (0.0, 0.0), 0.0, WINDOW_STOP, min(WINDOW_STEP, max(STEP, 0.08 / frequency)))
            for band, volts, frequency in requests]
    waves = ring_deck(corner, folder, runs, name, held=False)
    return [ring_row(wave, volts, 0.0, WINDOW_SKIP, 3, measured=3) for wave, (_, volts, _) in zip(waves, requests)]


# RANGE ENDS
def end_probes(search):
    """The vctrl values to test next towards one range end, from what the search knows.

    The first round tests the end itself where the ring is expected well above the window test's limit, and
    otherwise the two points END_RESOLUTION apart around where it is expected to stop counting. Later rounds
    step outwards while nothing has failed, step back once where both failed, and otherwise halve the gap
    between the furthest point that runs and the nearest that does not.
    """
    inside, limit, predict = search["inside"], search["limit"], search["predict"]
    direction = 1.0 if limit > inside else -1.0
    alive, dead = search["alive"], search["dead"]
    if search["round"] == 0:
        if predict(limit) >= 2 * WINDOW_FREQUENCY:
            return [limit]
        volts = np.linspace(inside, limit, 201)
        frequencies = np.array([predict(value) for value in volts])
        below = np.nonzero(frequencies < WINDOW_FREQUENCY)[0]
        flip = volts[below[0]] if below.size else limit
        probes = [flip - direction * END_RESOLUTION / 2, flip + direction * END_RESOLUTION / 2]
        return sorted({min(max(value, min(inside, limit)), max(inside, limit)) for value in probes
                       if direction * (value - inside) > 0}, key=lambda value: direction * value)
    if dead is None:
        step = alive + direction * END_RESOLUTION
        return [limit if direction * (step - limit) >= 0 else step]
    if search["round"] == 1 and alive == inside and abs(dead - inside) > 3 * END_RESOLUTION:
        return [dead - 2 * direction * END_RESOLUTION]
    return [0.5 * (alive + dead)]


def end_done(search):
    if search["dead"] is None:
        return search["alive"] == search["limit"]
    return abs(search["dead"] - search["alive"]) <= END_RESOLUTION + 1e-9


def range_ends(corner, folder, searches, name):
    """The end of each usable range that the window test sets, to END_RESOLUTION, as the row of the furthest point
    from the inside that runs.

    searches maps a key to {"band", "inside": a vctrl where the ring runs, "row": its row, "limit": the end the pumps
    allow, "predict": expected frequency against vctrl}. Each round's tests of every open search run in two decks.
    A search still open after END_ROUNDS keeps the furthest point found running, which lies inside the range.
    """
    states = {key: dict(search, alive=search["inside"], dead=None, round=0, tested=[]) for key, search in searches.items()}
    for count in range(END_ROUNDS):
        asked = [(key, volts) for key, state in states.items() if not end_done(state) for volts in end_probes(state)]
        if not asked:
            break
        halves = [asked]
        rows = in_turn(lambda part, half: window_runs(corner, folder,
                                                       [(states[key]["band"], volts, states[key]["predict"](volts))
                                                        for key, volts in half], f"{name}_{count}{part}"),
                        list(enumerate(halves)))
        for half, found in zip(halves, rows):
            for (key, volts), row in zip(half, found):
                states[key]["tested"].append((volts, row))
        for key in {key for key, _ in asked}:
            state = states[key]
            state["round"] += 1
            direction = 1.0 if state["limit"] > state["inside"] else -1.0
            dead = [volts for volts, row in state["tested"] if row["f"] is None]
            state["dead"] = min(dead, key=lambda volts: direction * volts) if dead else None
            running = [(volts, row) for volts, row in state["tested"] if row["f"] is not None
                       and (state["dead"] is None or direction * (state["dead"] - volts) > 0)]
            if running:
                state["alive"], state["row"] = max(running, key=lambda item: direction * item[0])
    return {key: state["row"] for key, state in states.items()}


# BAND PICKED BY THE SEARCH
def nearest_band(preset_of, target, start, bands=8):
    """The band whose preset frequency lies nearest the target, trying the bands next to start first.

    Preset frequencies rise with the band, so the search widens only while the nearest band found lies at an
    edge of those tried. preset_of(list of bands) gives their frequencies; a band that does not oscillate fails.
    """
    if not 0 <= start < bands:
        raise BenchError(f"no band {start} to start from")
    known = {}

    def ask(numbers):
        numbers = [number for number in numbers if 0 <= number < bands and number not in known]
        for number, frequency in zip(numbers, preset_of(numbers)):
            if frequency is None or not frequency > 0:
                raise BenchError(f"band {number} does not oscillate at its preset")
            known[number] = frequency

    ask([start - 1, start, start + 1])
    while True:
        best = min(known, key=lambda number: abs(known[number] - target))
        step = -1 if best == min(known) else 1 if best == max(known) else 0
        if step == 0 or not 0 <= best + step < bands:
            return best, known
        ask([best + step])


# GAINS ON THE BIAS LINES
def vbp_gain(sink, source):
    """K_vbp in Hz/V and the vbp excursion, from a run with the probe drawing current out of vbp and one pushing it in.

    K_vbp is taken as -df/dvbp, so it is positive like K_VCO when the ring slows as vbp rises.
    """
    try:
        f_sink, f_source = float(sink["f"]), float(source["f"])
        vbp_sink, vbp_source = float(sink["vbp"]), float(source["vbp"])
    except (KeyError, TypeError, ValueError):
        raise BenchError("a vbp probe run gave no frequency or no vbp") from None
    if not all(np.isfinite([f_sink, f_source, vbp_sink, vbp_source])) or min(f_sink, f_source) <= 0:
        raise BenchError("a vbp probe run gave a frequency or vbp that is not a positive number")
    excursion = vbp_source - vbp_sink
    if excursion <= 0:
        raise BenchError(f"vbp moved {1e3 * excursion:.2f} mV the wrong way under the probe")
    return (f_sink - f_source) / excursion, excursion


def vbp_figures(sink, source):
    gain, excursion = vbp_gain(sink, source)
    return {"k_vbp_hz_per_v": gain, "vbp_excursion_v": excursion, "vbp_low": sink["vbp"], "vbp_high": source["vbp"]}


def vbn_figures(sink, source, band, vctrl):
    if sink["f"] is None or source["f"] is None:
        raise BenchError(f"the ring stopped under the vbn probe at band {band}, {vctrl:.3f} V")
    return vbn_gain((sink["f"], sink["vbn"]), (source["f"], source["vbn"]))


def k_vbp(corner, folder, band, vctrl, probe=20e-6, frequency=None):
    """The ring's frequency per volt on vbp with vctrl held, from a probe current drawn out of and pushed into vbp."""
    if probe <= 0:
        raise BenchError("the vbp probe current must be positive")
    # Runs in parallel may share a folder, so the deck is named by its point.
    name = f"kvbp_band{band}_{1e3 * vctrl:.0f}mv"
    sink, source = ring_runs(corner, folder, band, [(vctrl, probe), (vctrl, -probe)], name, frequencies=[frequency] * 2)
    return vbp_figures(sink, source)


def k_vbn(corner, folder, band, vctrl, probe=20e-6, frequency=None):
    """The ring's frequency per volt on vbn with vctrl held, from a probe current drawn out of and pushed into vbn.

    K_vbn is taken as df/dvbn, so it is positive when the ring speeds up as vbn rises, as UP raises it.
    """
    if probe <= 0:
        raise BenchError("the vbn probe current must be positive")
    name = f"kvbn_band{band}_{1e3 * vctrl:.0f}mv"
    rows = ring_runs(corner, folder, band, [(vctrl, probe), (vctrl, -probe)], name, node="vbn", frequencies=[frequency] * 2)
    return vbn_figures(*rows, band, vctrl)


def bias_line_gains(corner, folder, band, vctrl, frequency, probe=20e-6):
    """k_vbp and k_vbn at one point from one deck of four runs."""
    if probe <= 0:
        raise BenchError("the probe current must be positive")
    probes = [(probe, 0.0), (-probe, 0.0), (0.0, probe), (0.0, -probe)]
    rows = held_runs(corner, folder, [(band, vctrl, pair, frequency) for pair in probes],
                     f"kvb_band{band}_{1e3 * vctrl:.0f}mv")
    return vbp_figures(*rows[:2]), vbn_figures(*rows[2:], band, vctrl)


# TUNING CURVES
def control_points(low, high, points):
    """Evenly spaced control voltages from the low end of a usable range to its high end."""
    if points < 10:
        raise BenchError(f"a tuning curve needs ten or more points, not {points}")
    if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
        raise BenchError(f"the usable range {low} to {high} V is empty")
    return [float(volts) for volts in np.linspace(low, high, points)]


def tuning_curves(corner, folder, points=10, usable=None):
    """Frequency against vctrl of every band across its usable range, from oscillator_plan unless given as {band: (low, high)}."""
    if usable is None:
        from pll.plan import oscillator_plan
        usable = oscillator_plan(corner, folder)["usable"]
    missing = [band for band in range(8) if band not in usable]
    if missing:
        raise BenchError(f"no usable range for band {missing[0]}")
    voltages = {band: control_points(*usable[band], points) for band in range(8)}
    sweeps = in_turn(lambda band: ring_sweep(corner, folder, band, voltages[band], tag="_curve"),
                      [(band,) for band in range(8)])
    return {band: [(row["vctrl"], row["f"]) for row in sweep] for band, sweep in enumerate(sweeps)}
