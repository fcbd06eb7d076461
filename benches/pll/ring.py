import dataclasses

import numpy as np

import bands
import measure

from pll.bias import preset_voltage, vbn_gain
from pll.common import BenchError, F_REF, band_lines, deck_head, log, oscillator_lines, parallel, run_ngspice, supply_lines
from pll.pump import pump_sweep


def ring_runs(corner, folder, band, points, name, node="vbp"):
    """Frequency, swing, current and the mean of the probed node (vbp or vbn) of the ring at each (vctrl, probe) point.

    probe is a current drawn out of the node (negative pushes into it), beside the real replica bias.
    A point where the ring gives fewer than three rising crossings after 10 ns reads as None.
    """
    vdd = corner.vdd
    lines = deck_head(f"ring, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        f"vset vset 0 {points[0][0]}", "rset vset vctrl 100", "cset vctrl 0 1p", f"iprobe {node} 0 {points[0][1]}",
        *oscillator_lines(vdd, buffers=False),
        f".ic v(p0)={vdd} v(p4)={vdd / 2} v(p1)={vdd} v(p5)={vdd / 2} v(p2)={vdd / 2} v(p6)={vdd} v(p3)={vdd / 2} v(p7)={vdd}",
        ".control", "set wr_singlescale", "set numdgt=12"]
    for index, (volts, probe) in enumerate(points):
        lines += [f"alter vset = {volts}", f"alter iprobe = {probe}", "tran 25p 40n",
                  f"wrdata {name}_{index}.txt v(p0) v(p4) i(vring) v({node})", "destroy all"]
    lines += [".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, name, 20)
    rows = []
    for index, (volts, probe) in enumerate(points):
        waves = measure.read_wrdata(folder / f"{name}_{index}.txt", ["v(p0)", "v(p4)", "i(vring)", f"v({node})"],
                                    single_scale=True)
        t, p0 = waves["v(p0)"]
        try:
            edges = measure.crossings(t, p0 - waves["v(p4)"][1], 0.0, "rise")
        except measure.MeasureError:
            edges = np.array([])
        edges = edges[edges > 10e-9][-4:]
        if edges.size < 3:
            rows.append({"vctrl": volts, "probe": probe, "f": None})
            continue
        window = (t >= edges[0]) & (t <= edges[-1])
        span = edges[-1] - edges[0]
        current = np.trapezoid(waves["i(vring)"][1][window], t[window]) / span
        mean = np.trapezoid(waves[f"v({node})"][1][window], t[window]) / span
        rows.append({"vctrl": volts, "probe": probe, "f": measure.frequency(edges), "high": float(p0[window].max()),
                     "low": float(p0[window].min()), "i_ring": -float(current), node: float(mean)})
    return rows


def ring_sweep(corner, folder, band, voltages, tag=""):
    """Frequency and swing of the ring at each vctrl, started from a state near its orbit."""
    return ring_runs(corner, folder, band, [(volts, 0.0) for volts in voltages], f"ring_band{band}{tag}")


def walk_back(corner, folder, band, sweep, v_preset, resolution=0.02):
    """The usable range ends where the ring stops, so an end that does not oscillate is bisected towards the preset.

    The end kept is the last point found oscillating, within the resolution of where the ring stops.
    """
    if sweep[1]["f"] is None:
        raise BenchError(f"band {band} does not oscillate at the preset ({v_preset:.3f} V)")
    sweep = list(sweep)
    for end in (0, 2):
        alive, dead, count = sweep[1], sweep[end], 0
        while dead["f"] is None and abs(dead["vctrl"] - alive["vctrl"]) > resolution:
            count += 1
            middle = ring_sweep(corner, folder, band, [0.5 * (alive["vctrl"] + dead["vctrl"])], tag=f"_end{end}_{count}")[0]
            if middle["f"] is None:
                dead = middle
            else:
                alive = middle
        if dead["f"] is None:
            sweep[end] = alive
    return sweep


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


def band_hold(corner, folder, target=12 * F_REF, extremes=(-40.0, 105.0), start=4):
    """Margin with which the band picked at each temperature extreme still holds the target at the other.

    Both runs keep the corner's process and supply. The band is the one whose preset frequency lies nearest
    the target, as the search picks it, found from the bands next to start outwards.
    """
    picked, at = {}, {}
    for temperature in extremes:
        here = dataclasses.replace(corner, temp=temperature)
        place = folder / f"temp{temperature:+.0f}"
        place.mkdir(exist_ok=True)
        v_preset = preset_voltage(here, place)
        try:
            picked[temperature], _ = nearest_band(
                lambda numbers: parallel(lambda band: ring_sweep(here, place, band, [v_preset])[0]["f"],
                                         [(band,) for band in numbers]), target, start)
        except BenchError as error:
            raise BenchError(f"{error} at {temperature:+.0f} C") from None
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


def k_vbp(corner, folder, band, vctrl, probe=20e-6):
    """The ring's frequency per volt on vbp with vctrl held, from a probe current drawn out of and pushed into vbp."""
    if probe <= 0:
        raise BenchError("the vbp probe current must be positive")
    # Runs in parallel may share a folder, so the deck is named by its point.
    name = f"kvbp_band{band}_{1e3 * vctrl:.0f}mv"
    sink, source = ring_runs(corner, folder, band, [(vctrl, probe), (vctrl, -probe)], name)
    gain, excursion = vbp_gain(sink, source)
    return {"k_vbp_hz_per_v": gain, "vbp_excursion_v": excursion, "vbp_low": sink["vbp"], "vbp_high": source["vbp"]}


def k_vbn(corner, folder, band, vctrl, probe=20e-6):
    """The ring's frequency per volt on vbn with vctrl held, from a probe current drawn out of and pushed into vbn.

    K_vbn is taken as df/dvbn, so it is positive when the ring speeds up as vbn rises, as UP raises it.
    """
    if probe <= 0:
        raise BenchError("the vbn probe current must be positive")
    name = f"kvbn_band{band}_{1e3 * vctrl:.0f}mv"
    rows = ring_runs(corner, folder, band, [(vctrl, probe), (vctrl, -probe)], name, node="vbn")
    if any(row["f"] is None for row in rows):
        raise BenchError(f"the ring stopped under the vbn probe at band {band}, {vctrl:.3f} V")
    return vbn_gain(*((row["f"], row["vbn"]) for row in rows))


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
    sweeps = parallel(lambda band: ring_sweep(corner, folder, band, voltages[band], tag="_curve"),
                      [(band,) for band in range(8)])
    return {band: [(row["vctrl"], row["f"]) for row in sweep] for band, sweep in enumerate(sweeps)}
