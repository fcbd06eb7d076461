import dataclasses
import json

import numpy as np

import bands

from pll.bias import preset_voltage
from pll.common import BANDS, BenchError, F_REF, log
from pll.pump import pump_sweeps, tail_currents
from pll.ring import held_runs, nearest_band, range_ends

# Ring frequency per ampere of tail current at the preset: 0.67 to 0.69 MHz/uA over the bands at tt, ss and ff
KAPPA = 0.68e12
ESTIMATE_SPREAD = 0.08
RATIOS = (8, 12)


def sweep_span(corner, v_preset):
    return max(0.2, v_preset - 0.4), min(corner.vdd - 0.15, v_preset + 0.4)


def expected_frequency(vctrl, tail, vdd, v_preset, f_preset=None):
    """f(v) of a band from its tail current against vctrl: f ~ I_tail / (vdd - v), the swing's height, pinned at the
    preset to f_preset, or to KAPPA I_tail there. Within 15% of the ring from 0.3 V to where it stops counting."""
    vctrl, tail = np.asarray(vctrl, dtype=float), np.asarray(tail, dtype=float)
    if vctrl.shape != tail.shape or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0) or np.any(tail <= 0):
        raise BenchError("the tail current needs rising vctrl and positive currents")
    if not vctrl[0] <= v_preset <= vctrl[-1]:
        raise BenchError(f"the preset {v_preset:.3f} V lies outside the tail sweep")
    tail_preset = float(np.interp(v_preset, vctrl, tail))
    scale = (KAPPA * tail_preset if f_preset is None else f_preset) * (vdd - v_preset) / tail_preset
    return lambda volts: scale * float(np.interp(volts, vctrl, tail)) / (vdd - volts)


def usable_span(pumps, band, v_preset):
    """The band's control range where both pumps at N = 8 and 12 stay within tolerance and vbp tracks vctrl."""
    ranges = [bands.usable_range(pump["vctrl"], pump["up"], pump["dn"], pump["tail"], v_preset, vbp=pump["vbp"])
              for pump in (pumps[(band, ratio)] for ratio in RATIOS)]
    return max(r[0] for r in ranges), min(r[1] for r in ranges)


def balanced(requests, cost, parts=2):
    """The requests split into parts of about equal cost, each keeping the requests' order."""
    loads, chosen = [0.0] * parts, [[] for _ in range(parts)]
    for index in sorted(range(len(requests)), key=lambda index: -cost(requests[index])):
        part = loads.index(min(loads))
        loads[part] += cost(requests[index])
        chosen[part].append(index)
    return [[requests[index] for index in sorted(part)] for part in chosen if part]


def held_together(corner, folder, requests, name):
    """held_runs of the requests in one deck, rows in the requests' order."""
    return held_runs(corner, folder, requests, f"{name}_0")


def band_sweeps(corner, folder, wanted, v_preset, pumps, presets=None, name="ring"):
    """[low end, preset, high end] rows of each band in `wanted` at the corner.

    The low end and the preset are held-start runs sized from the tail current; a preset already measured can be
    given in presets. The window test then sets where each range ends.
    """
    vdd = corner.vdd
    presets = dict(presets or {})
    usable = {band: usable_span(pumps, band, v_preset) for band in wanted}
    guess = {band: expected_frequency(pumps[(band, 12)]["vctrl"], pumps[(band, 12)]["tail"], vdd, v_preset) for band in wanted}
    requests = [(band, usable[band][0], (0.0, 0.0), guess[band](usable[band][0])) for band in wanted]
    requests += [(band, v_preset, (0.0, 0.0), guess[band](v_preset)) for band in wanted if band not in presets]
    rows = held_together(corner, folder, requests, name)
    lows = {band: rows[index] for index, band in enumerate(wanted)}
    for request, row in zip(requests[len(wanted):], rows[len(wanted):]):
        presets[request[0]] = row
    for band in wanted:
        if presets[band]["f"] is None:
            raise BenchError(f"band {band} does not oscillate at the preset ({v_preset:.3f} V)")

    # Each end that the held run did not reach is searched for from the preset, the high end always.
    searches = {}
    for band in wanted:
        predict = expected_frequency(pumps[(band, 12)]["vctrl"], pumps[(band, 12)]["tail"], vdd, v_preset,
                                     presets[band]["f"])
        searches[(band, 2)] = {"band": band, "inside": v_preset, "row": presets[band], "limit": usable[band][1],
                               "predict": predict}
        if lows[band]["f"] is None:
            searches[(band, 0)] = {"band": band, "inside": v_preset, "row": presets[band], "limit": usable[band][0],
                                   "predict": predict}
    ends = range_ends(corner, folder, searches, f"{name}_end")
    return {band: [ends.get((band, 0), lows[band]), presets[band], ends[(band, 2)]] for band in wanted}


def oscillator_plan(corner, folder):
    """Preset, usable control range and frequency span of every band at this corner."""
    v_preset = preset_voltage(corner, folder)
    pumps = pump_sweeps(corner, folder, range(BANDS), RATIOS, *sweep_span(corner, v_preset))
    sweeps = band_sweeps(corner, folder, list(range(BANDS)), v_preset, pumps)
    usable = {band: (sweep[0]["vctrl"], sweep[2]["vctrl"]) for band, sweep in sweeps.items()}
    frequencies = {band: [row["f"] for row in sweep] for band, sweep in sweeps.items()}
    (folder / "plan.json").write_text(json.dumps({"corner": corner.name, "preset": v_preset, "usable": usable,
                                                   "sweeps": sweeps}, indent=1))
    return {"preset": v_preset, "usable": usable, "pumps": pumps, "sweeps": sweeps, "spans": bands.spans(frequencies),
            "presets": {band: sweep[1]["f"] for band, sweep in sweeps.items()}}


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


def ring_constants(plan, band, stages=4):
    """K_VCO, I_D, g_m and C_B of a band at the preset.

    Two secants of the ring sweep give K_VCO. The symmetric load gives g_m = 2 I_D / V_ov with
    V_ov = omega / K_VCO, and the ring gives C_B = pi g_m / (n omega).
    """
    sweep = plan["sweeps"][band]
    (v_low, f_high), (v_preset, f_preset), (v_high, f_low) = ((row["vctrl"], row["f"]) for row in sweep)
    k_vco = 0.5 * ((f_high - f_preset) / (v_preset - v_low) + (f_preset - f_low) / (v_high - v_preset))
    tail = sweep[1]["i_ring"] / stages
    overdrive = f_preset / k_vco
    g_m = 2 * tail / overdrive
    c_b = np.pi * g_m / (stages * 2 * np.pi * f_preset)
    return {"kvco_preset_ghz_per_v": k_vco / 1e9, "id_preset_ua": tail * 1e6, "gm_ms": g_m * 1e3, "cb_ff": c_b * 1e15}


# TEMPERATURE HOLD
def candidate_bands(estimates, target, spread=ESTIMATE_SPREAD):
    """The bands whose preset frequency could lie nearest the target when each lies within spread of its estimate."""
    if not estimates:
        raise BenchError("no preset estimates")
    reach = min(abs(value - target) + spread * value for value in estimates.values())
    return sorted(band for band, value in estimates.items() if abs(value - target) - spread * value <= reach)


def temperature_side(corner, folder, plan, temperature, target, start):
    """The band that the search picks at one temperature, with a way to sweep any band there.

    At the corner's own temperature this is the plan. Elsewhere the presets are estimated from the tail currents
    there, and only the bands that could lie nearest the target are run. Should a run fall outside the estimate's
    spread, the search asks band by band from start instead.
    """
    if temperature == corner.temp:
        band, _ = nearest_band(lambda numbers: [plan["presets"][number] for number in numbers], target, start)
        return {"band": band, "sweep": lambda number: plan["sweeps"][number], "corner": corner}
    here = dataclasses.replace(corner, temp=temperature)
    place = folder / f"temp{temperature:+.0f}"
    place.mkdir(exist_ok=True)
    v_preset = preset_voltage(here, place)
    tails = tail_currents(here, place, [(number, v_preset) for number in range(BANDS)], "tails")
    estimates = {number: KAPPA * tails[(number, v_preset)]["tail"] for number in range(BANDS)}
    presets = {}

    def preset_of(numbers):
        numbers = [number for number in numbers if number not in presets]
        requests = [(number, v_preset, (0.0, 0.0), estimates[number]) for number in numbers]
        if requests:
            rows = held_together(here, place, requests, "ring_preset_" + "_".join(map(str, numbers)))
            presets.update(zip(numbers, rows))
        return [presets[number]["f"] for number in numbers]

    try:
        candidates = candidate_bands(estimates, target)
        measured = dict(zip(candidates, preset_of(candidates)))
        if all(value is not None and abs(value / estimates[number] - 1) <= ESTIMATE_SPREAD for number, value in measured.items()):
            band = min(measured, key=lambda number: abs(measured[number] - target))
        else:
            band, _ = nearest_band(lambda numbers: [presets[number]["f"] if number in presets else preset_of([number])[0]
                                                    for number in numbers], target, start)
    except BenchError as error:
        raise BenchError(f"{error} at {temperature:+.0f} C") from None

    def sweep(number):
        pumps = pump_sweeps(here, place, [number], RATIOS, *sweep_span(here, v_preset))
        known = {number: presets[number]} if number in presets else {}
        return band_sweeps(here, place, [number], v_preset, pumps, known, name=f"ring_band{number}")[number]

    return {"band": band, "sweep": sweep, "corner": here}


def band_hold(corner, folder, plan, target=12 * F_REF, extremes=(-40.0, 105.0), start=4):
    """Margin with which the band picked at each temperature extreme still holds the target at the other.

    Both sides keep the corner's process and supply. The band is the one whose preset frequency lies nearest
    the target, as the search picks it, found from the bands next to start outwards.
    """
    sides = {temperature: temperature_side(corner, folder, plan, temperature, target, start) for temperature in extremes}
    margins = {}
    for chosen, other in (extremes, extremes[::-1]):
        band = sides[chosen]["band"]
        sweep = sides[other]["sweep"](band)
        frequencies = [sweep[0]["f"], sweep[2]["f"]]
        margins[chosen] = 100 * min(max(frequencies) - target, target - min(frequencies)) / target
        log(f"band hold: band {band} picked at {chosen:+.0f} C spans {min(frequencies) / 1e6:.0f} to "
            f"{max(frequencies) / 1e6:.0f} MHz at {other:+.0f} C")
    return {"band_hold_margin_pct": min(margins.values()), "band_picked_cold": sides[extremes[0]]["band"],
            "band_picked_hot": sides[extremes[1]]["band"]}
