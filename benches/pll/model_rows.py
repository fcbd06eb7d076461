import json
import os
import re
import subprocess
import sys

import numpy as np

import bands
from measure import MeasureError

from pll.bias import node_deck
from pll.common import BANDS, F_REF, ROOT, BenchError, log, in_turn, view_note
from pll.gain import path_gains, path_sides
from pll.pump import bias_state, locked_voltage
from pll.ring import held_runs, vbn_figures, vbp_figures

sys.path.insert(0, str(ROOT))
from model.loop import LoopParameters, ModelError, bandwidth_peaking, damping, natural_frequency  # noqa: E402

RATIOS = (8, 10, 12)
C1 = 40e-12
GAIN_STEP = 0.015
PROBE = 20e-6
PROBED_ESTIMATE = 0.85               # the vbn probe moves the ring some 10% from the target


def local_gain(rows):
    """K_VCO (Hz/V, positive when the ring slows as vctrl rises) and the frequency at the midpoint of two sweep rows."""
    if len(rows) != 2 or any(row.get("f") is None for row in rows):
        raise BenchError("the gain sweep needs two oscillating points")
    (v_low, f_low), (v_high, f_high) = ((row["vctrl"], row["f"]) for row in rows)
    if v_high <= v_low:
        raise BenchError("the gain sweep's points must rise in vctrl")
    gain = (f_low - f_high) / (v_high - v_low)
    if gain <= 0:
        raise BenchError(f"the ring does not slow as vctrl rises ({gain / 1e9:.2f} GHz/V)")
    return gain, 0.5 * (f_low + f_high)


def lock_point(rows, target):
    """vctrl at which the line through two sweep rows reaches the target."""
    gain, middle = local_gain(rows)
    v_middle = 0.5 * (rows[0]["vctrl"] + rows[1]["vctrl"])
    return v_middle + (middle - target) / gain


def lock_guess(plan, ratio):
    """The band the search keeps at N, the vctrl at which its plan sweep reaches the target, and the sweep's
    frequency against vctrl, for sizing runs."""
    target = ratio * F_REF
    band, _ = bands.pick_band(plan["spans"], plan["presets"], target)
    rows = sorted((row for row in plan["sweeps"][band] if row.get("f") is not None), key=lambda row: row["vctrl"])
    volts, frequencies = [row["vctrl"] for row in rows], [row["f"] for row in rows]
    return band, locked_voltage(plan["sweeps"][band], target), lambda value: float(np.interp(value, volts, frequencies))


def operating_points(corner, folder, plan):
    """Band the search keeps at each N, its locked vctrl and the ring's local gain there, from two runs
    GAIN_STEP either side of where the plan sweep reaches the target, in a deck for each N."""
    guesses = {ratio: lock_guess(plan, ratio) for ratio in RATIOS}

    def pair(ratio):
        band, v_guess, frequency = guesses[ratio]
        requests = [(band, v_guess + side * GAIN_STEP, (0.0, 0.0), frequency(v_guess + side * GAIN_STEP)) for side in (-1, 1)]
        return held_runs(corner, folder, requests, f"ring_gain_n{ratio}",
                         nodeset=bias_state(plan["pumps"][(band, 12)], v_guess))

    points = {}
    for ratio, rows in zip(RATIOS, in_turn(pair, [(ratio,) for ratio in RATIOS])):
        k_vco, _ = local_gain(rows)
        points[ratio] = {"band": guesses[ratio][0], "v_lock": lock_point(rows, ratio * F_REF), "k_vco": k_vco}
    return points


def node_kick(figures):
    """A second-pump kick in loop_constants' form from bias.node_deck's figures of its node."""
    return {"i_up": figures["i2_up"], "i_dn": figures["i2_dn"], "r": figures["r_vbp"], "pole": figures["vbp_pole"]}


def kick_scales(pump, vbp, vbn):
    """Each kick path's scale for pll.gain: the main pump's current, and each second-pump kick's current times the
    resistance of its node."""
    return {"vctrl": 0.5 * (pump["up"] + pump["dn"]), "vbp": 0.5 * (vbp["i_up"] + vbp["i_dn"]) * vbp["r"],
            "vbn": 0.5 * (vbn["i_up"] + vbn["i_dn"]) * vbn["r"]}


def loop_constants(ratio, gains, pump, vbp, vbn, gains_by_path, c1=C1, reset_pulse=0.0):
    """The phase-domain model's constants at one ratio, for the blocks bench's rows and the loop bench's comparison.

    gains holds the ring's k_vco, k_vbp and k_vbn (Hz/V), pump the main pump's up and dn currents (A), vbp and vbn
    each kick's i_up, i_dn (A), r (ohm) and pole (Hz), and gains_by_path pll.gain.path_gains' {node: (gain, spread)}.
    """
    i_pump = 0.5 * (pump["up"] + pump["dn"])
    paths = {"main": gains_by_path["vctrl"], "vbp": gains_by_path["vbp"], "vbn": gains_by_path["vbn"]}
    try:
        return LoopParameters(ratio=ratio, k_vco=gains["k_vco"], k_vbp=gains["k_vbp"], i_pump=i_pump,
                              i_pump2=0.5 * (vbp["i_up"] + vbp["i_dn"]), r_vbp=vbp["r"], vbp_pole_hz=vbp["pole"],
                              c1=c1, f_ref=F_REF, reset_pulse=reset_pulse, pump_mismatch=(pump["dn"] - pump["up"]) / i_pump,
                              i_pump_vbn=0.5 * (vbn["i_up"] + vbn["i_dn"]), r_vbn=vbn["r"], k_vbn=gains["k_vbn"],
                              vbn_pole_hz=vbn["pole"],
                              **{f"{key}_{path}": value for path, pair in paths.items() for key, value in zip(("gain", "spread"), pair)})
    except ModelError as error:
        raise BenchError(f"loop constants at N = {ratio}: {error}") from None


def gain_figures(ratio, parameters):
    """Each kick path's measured gain and spread, as the blocks and loop benches print them."""
    figures = {}
    for path in ("main", "vbp", "vbn"):
        figures[f"gain_{path}_n{ratio}"] = getattr(parameters, f"gain_{path}")
        figures[f"spread_{path}_n{ratio}_ps"] = getattr(parameters, f"spread_{path}") * 1e12
    return figures


def measure_loops(corner, folder, plan, points, pumps, charges, reset_pulse):
    """Loop constants at N = 8, 10 and 12, each on the band the search keeps and at its locked vctrl.

    points come from operating_points, pumps holds the main pump at each (band, v_lock, ratio) and charges the
    charge run of pll.offset at each ratio, whose offset cycles give each kick path's gain. K_vbp, K_vbn and the vbp
    and vbn nodes each come from a deck a ratio.
    """
    states = {ratio: bias_state(plan["pumps"][(points[ratio]["band"], 12)], points[ratio]["v_lock"]) for ratio in RATIOS}

    def gains(ratio):
        # On the low bands the vbp probe moves the ring by 0.3% only, so its runs settle one period longer and are
        # read over three periods after a fourth; two periods read K_vbp up to 9% off at N = 8 at tt. The vbn probe
        # moves the ring by 10%, and two periods right after release serve.
        point = points[ratio]
        requests = [(point["band"], point["v_lock"], pair, ratio * F_REF) for pair in ((PROBE, 0.0), (-PROBE, 0.0))]
        vbp = held_runs(corner, folder, requests, f"ring_kvbp_n{ratio}", measured=3, slow=0.9, skip=1,
                        nodeset=states[ratio])
        requests = [(point["band"], point["v_lock"], pair, ratio * F_REF) for pair in ((0.0, PROBE), (0.0, -PROBE))]
        vbn = held_runs(corner, folder, requests, f"ring_kvbn_n{ratio}", measured=2, slow=PROBED_ESTIMATE, skip=0,
                        nodeset=states[ratio])
        return vbp_figures(*vbp), vbn_figures(*vbn, point["band"], point["v_lock"])

    def nodes(ratio):
        point = (points[ratio]["band"], points[ratio]["v_lock"])
        return node_deck(corner, folder, [point], f"nodes_n{ratio}", nodes=("vbp", "vbn"), nodeset=states[ratio])[0]

    loops, figures = {}, {}
    for ratio in RATIOS:
        point = points[ratio]
        gain, gain_vbn = gains(ratio)
        found = nodes(ratio)
        vbp, vbn = node_kick(found["vbp"]), node_kick(found["vbn"])
        pump = pumps[(point["band"], point["v_lock"], ratio)]
        scales = kick_scales(pump, vbp, vbn)
        try:
            by_path = path_gains(charges[ratio], scales)
        except MeasureError as error:
            raise BenchError(f"the pumps' gains at N = {ratio}: {error}") from None
        sides = path_sides(charges[ratio], scales)
        log(f"pumps' gains at N = {ratio}, fb late and fb early: " + ", ".join(
            f"{node} {up:.2f} and {dn:.2f}" for node, (up, dn) in sides.items()))
        ring = {"k_vco": point["k_vco"], "k_vbp": gain["k_vbp_hz_per_v"], "k_vbn": gain_vbn["k_vbn_hz_per_v"]}
        parameters = loop_constants(ratio, ring, pump, vbp, vbn, by_path, reset_pulse=reset_pulse)
        loops[ratio] = {"parameters": parameters, "point": point, "pump": pump}
        figures |= {f"band_n{ratio}": point["band"], f"lock_vctrl_n{ratio}_v": point["v_lock"],
                    f"kvco_n{ratio}_ghz_per_v": point["k_vco"] / 1e9, f"kvbp_n{ratio}_ghz_per_v": parameters.k_vbp / 1e9,
                    f"id_n{ratio}_ua": pump["tail"] * 1e6, f"pump_n{ratio}_ua": parameters.i_pump * 1e6,
                    f"pump2_n{ratio}_ua": parameters.i_pump2 * 1e6, f"r_vbp_n{ratio}_ohm": parameters.r_vbp,
                    f"vbp_pole_n{ratio}_mhz": parameters.vbp_pole_hz / 1e6,
                    f"kvbn_n{ratio}_ghz_per_v": parameters.k_vbn / 1e9, f"pump_vbn_n{ratio}_ua": parameters.i_pump_vbn * 1e6,
                    f"r_vbn_n{ratio}_ohm": parameters.r_vbn, f"vbn_pole_n{ratio}_mhz": parameters.vbn_pole_hz / 1e6,
                    **gain_figures(ratio, parameters),
                    f"fn_n{ratio}_mhz": natural_frequency(parameters) / 1e6, f"zeta_n{ratio}": damping(parameters)}
    log("pumps' gains at small errors (main, vbp, vbn): " + "; ".join(
        f"N = {ratio} {loop['parameters'].gain_main:.2f}, {loop['parameters'].gain_vbp:.2f}, {loop['parameters'].gain_vbn:.2f}"
        for ratio, loop in loops.items()))
    return loops, figures


def dynamics_figures(loops):
    """Closed-loop bandwidth and peaking of the reference-rate sampled model at each ratio."""
    figures = {}
    for ratio, loop in loops.items():
        try:
            bandwidth, peaking = bandwidth_peaking(loop["parameters"])
        except ModelError as error:
            raise BenchError(f"the model at N = {ratio}: {error}") from None
        figures[f"bandwidth_n{ratio}_mhz"] = bandwidth / 1e6
        figures[f"peaking_n{ratio}_db"] = peaking
    return figures


def core_parameters(corner, plan, loops, bias_start_s):
    """The analog core's parameters for the logic bench's model, in model/core.py's format."""
    presets = [plan["presets"][band] for band in range(BANDS)]
    gains = []
    for band in range(BANDS):
        (v_low, f_high), _, (v_high, f_low) = ((row["vctrl"], row["f"]) for row in plan["sweeps"][band])
        gains.append((f_high - f_low) / (v_high - v_low))
    tails = [plan["sweeps"][band][1]["i_ring"] / 4 for band in range(BANDS)]
    reference = loops[12]
    vbp_share = reference["parameters"].k_vbp / reference["point"]["k_vco"]
    x = {str(ratio): loop["parameters"].i_pump / loop["pump"]["tail"] for ratio, loop in loops.items()}
    y = reference["parameters"].i_pump2 / reference["pump"]["tail"]
    vbn_share = reference["parameters"].k_vbn / reference["point"]["k_vco"]
    low = max(plan["usable"][band][0] for band in range(BANDS))
    high = min(plan["usable"][band][1] for band in range(BANDS))
    return {"source": f"blocks bench at {corner.name} ({corner.process}, {corner.vdd} V, {corner.temp} C), {view_note()}",
            "f_ref_hz": F_REF, "band_frequency_hz": presets, "k_vco_hz_per_v": gains,
            "k_vbp_hz_per_v": [gain * vbp_share for gain in gains], "preset_v": plan["preset"],
            "control_range_v": [low, high], "tail_current_a": tails, "pump_ratio": x, "pump2_ratio": y,
            "r_vbp_ohm": reference["parameters"].r_vbp, "vbp_pole_hz": reference["parameters"].vbp_pole_hz,
            "c1_f": C1, "bias_start_s": bias_start_s, "reset_pulse_s": reference["parameters"].reset_pulse,
            "pump_mismatch": reference["parameters"].pump_mismatch,
            "pump_vbn_ratio": reference["parameters"].i_pump_vbn / reference["pump"]["tail"],
            "k_vbn_hz_per_v": [gain * vbn_share for gain in gains], "r_vbn_ohm": reference["parameters"].r_vbn,
            "vbn_pole_hz": reference["parameters"].vbn_pole_hz,
            "path_gains": {str(ratio): {path: [getattr(loop["parameters"], f"gain_{path}"),
                                               getattr(loop["parameters"], f"spread_{path}")] for path in ("main", "vbp", "vbn")}
                           for ratio, loop in loops.items()}}


def lock_time(folder, parameters, minutes=10):
    """Reset release to lock flag, worst of N = 8, 10 and 12, from the RTL run against the model in Icarus."""
    path = folder / "core_parameters.json"
    path.write_text(json.dumps(parameters, indent=1))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "logic"))
    try:
        done = subprocess.run([sys.executable, str(ROOT / "benches/logic_bench.py"), "lock-time", "--parameters", str(path)],
                              cwd=ROOT, capture_output=True, text=True, timeout=minutes * 60, env=environment)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the lock-time run passed {minutes} minutes") from None
    (folder / "lock_time.log").write_text(done.stdout + done.stderr)
    figures = {name: float(value) for name, value in re.findall(r"^(lock_time\w*_us) = ([0-9.eE+-]+)$", done.stdout, re.M)}
    if done.returncode != 0 or "lock_time_us" not in figures:
        raise BenchError(f"the lock-time run failed (see {folder / 'lock_time.log'})")
    log("lock time from the RTL against the model: " + ", ".join(f"{name} {value:.2f}" for name, value in figures.items()))
    return figures


def jitter_figures(corner, folder, loop):
    """Integrated jitter at 600 MHz from the measured noise sources, each shaped by the model's loop."""
    from pll.noise import noise_sources

    point = loop["point"]
    result = noise_sources(corner, folder, point["band"], point["v_lock"], loop["parameters"])
    figures = {"jitter_ps": result["jitter_s"] * 1e12, "ring_l_1mhz_dbc": result["ring_l_1mhz_dbc"],
               "isf_gamma_rms": result["gamma_rms"], "isf_gamma_dc": result["gamma_dc"],
               "noise_cpu_min": result["cpu_s"] / 60}
    for name, seconds in result["jitter_by_source_s"].items():
        if name != "total":
            figures["jitter_" + re.sub(r"\W+", "_", name) + "_ps"] = seconds * 1e12
    return figures
