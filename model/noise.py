import json
import math
from pathlib import Path

import numpy as np

from .loop import LoopParameters, ModelError, _check, closed_loop


# IMPULSE SENSITIVITY FUNCTION

def isf_from_kicks(kick_times, phase_shifts, period, charge, q_max):
    """Normalised ISF samples from small-charge kicks on one node.

    A charge kick at kick_times[i] shifts the later edges of the ring by
    phase_shifts[i] seconds (kicked less unkicked, positive when they come
    later). The phase step is -2 pi shift / period rad, and
    Gamma(x) = phase step * q_max / charge at x = (kick time mod period) / period.
    gamma_dc and gamma_rms are the mean and rms of Gamma over one cycle, by
    trapezoids on the sorted samples with the cycle closed at x = 1.
    """
    times = np.asarray(kick_times, dtype=float)
    shifts = np.asarray(phase_shifts, dtype=float)
    if times.ndim != 1 or shifts.shape != times.shape:
        raise ModelError(f"kick times and phase shifts differ in shape: {times.shape} and {shifts.shape}")
    if times.size < 8:
        raise ModelError(f"{times.size} kicks where at least 8 are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(shifts))):
        raise ModelError("kick times or phase shifts are not finite")
    period = _check("period", period, positive=True)
    charge = _check("charge", charge, positive=True)
    q_max = _check("q_max", q_max, positive=True)
    if charge > 0.1 * q_max:
        raise ModelError(f"a kick of {charge:g} C is not small against q_max {q_max:g} C")

    x = np.mod(times / period, 1.0)
    order = np.argsort(x)
    x = x[order]
    if np.any(np.diff(x) <= 0):
        raise ModelError("two kicks fall at the same phase of the cycle")
    gamma = -2 * np.pi * shifts[order] / period * q_max / charge

    closed_x = np.concatenate([x, [x[0] + 1]])
    closed_gamma = np.concatenate([gamma, [gamma[0]]])
    gamma_dc = np.trapezoid(closed_gamma, closed_x)
    gamma_rms = math.sqrt(np.trapezoid(closed_gamma**2, closed_x))
    return {"x": x, "gamma": gamma, "gamma_rms": gamma_rms, "gamma_dc": float(gamma_dc)}


# FREE-RUNNING RING

def _offsets(f_offset, f_osc=None):
    f = np.asarray(f_offset, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("offset frequencies must be finite and positive")
    if f_osc is not None and np.any(f >= f_osc / 2):
        raise ModelError("offset frequencies must lie below half the oscillation frequency")
    return f


def ring_phase_noise(f_offset, f_osc, gamma_rms, gamma_dc, white_psd, flicker_corner_hz, q_max, nodes):
    """Single-sideband L(f) (dBc/Hz) of the free-running ring.

    Each of `nodes` equal, uncorrelated nodes carries white current noise
    white_psd (A^2/Hz, one-sided) with a flicker corner. White noise gives
    Gamma_rms^2 i^2 / (2 q_max^2 dw^2), and flicker gives
    c0^2 i^2 w_1/f / (8 q_max^2 dw^3) with c0 = 2 Gamma_dc, after Hajimiri and
    Lee, "A general theory of phase noise in electrical oscillators".
    """
    f_osc = _check("f_osc", f_osc, positive=True)
    f = _offsets(f_offset, f_osc)
    gamma_rms = _check("gamma_rms", gamma_rms, positive=True)
    gamma_dc = _check("gamma_dc", gamma_dc)
    white_psd = _check("white_psd", white_psd, positive=True)
    corner = _check("flicker_corner_hz", flicker_corner_hz)
    q_max = _check("q_max", q_max, positive=True)
    if corner < 0:
        raise ModelError("flicker_corner_hz must not be negative")
    if isinstance(nodes, bool) or not isinstance(nodes, (int, np.integer)) or nodes < 1:
        raise ModelError(f"nodes must be a positive integer, not {nodes!r}")
    if abs(gamma_dc) > gamma_rms:
        raise ModelError("gamma_dc cannot exceed gamma_rms")

    omega = 2 * np.pi * f
    shape = gamma_rms**2 + gamma_dc**2 * corner / f
    return 10 * np.log10(nodes * white_psd * shape / (2 * q_max**2 * omega**2))


# CONVERSIONS

def timing_to_dbc(timing_psd, f_osc):
    """L (dBc/Hz) at the output for a timing noise PSD (s^2/Hz, one-sided) of its edges."""
    return 10 * np.log10((2 * np.pi * f_osc) ** 2 * np.asarray(timing_psd, dtype=float) / 2)


def edge_jitter_psd(sigma, rate, f, flicker_corner_hz=0.0):
    """One-sided timing PSD (s^2/Hz) of an rms jitter sigma (s) taken once an edge at `rate`, white up to rate/2."""
    sigma = _check("jitter", sigma, positive=True)
    rate = _check("rate", rate, positive=True)
    corner = _check("flicker_corner_hz", flicker_corner_hz)
    if corner < 0:
        raise ModelError("flicker_corner_hz must not be negative")
    return 2 * sigma**2 / rate * (1 + corner / _offsets(f))


def pump_timing_psd(p, current_psd, duty, f, flicker_corner_hz=0.0):
    """Main-pump current noise (A^2/Hz while on) referred to the PFD input as timing noise (s^2/Hz).

    The pump conducts for the fraction `duty` of the reference period (about
    the reset pulse over T_ref in lock), and an error e gives I_pump e f_ref of
    mean current.
    """
    current_psd = _check("current_psd", current_psd, positive=True)
    duty = _check("duty", duty, positive=True)
    corner = _check("flicker_corner_hz", flicker_corner_hz)
    if duty > 1 or corner < 0:
        raise ModelError("duty must lie in (0, 1] and flicker_corner_hz must not be negative")
    return current_psd * duty * (1 + corner / _offsets(f)) / (p.i_pump * p.f_ref) ** 2


def control_phase_noise(f, gain_hz_per_v, voltage_psd, flicker_corner_hz=0.0):
    """Open-loop L (dBc/Hz) of the ring from voltage noise (V^2/Hz) on a control node of gain K (Hz/V): K^2 S_v / (2 f^2)."""
    f = _offsets(f)
    gain = _check("gain_hz_per_v", gain_hz_per_v, positive=True)
    voltage_psd = _check("voltage_psd", voltage_psd, positive=True)
    corner = _check("flicker_corner_hz", flicker_corner_hz)
    if corner < 0:
        raise ModelError("flicker_corner_hz must not be negative")
    return 10 * np.log10(gain**2 * voltage_psd * (1 + corner / f) / (2 * f**2))


# LOOP SHAPING

def oscillator_shaped(p, f, l_dbc):
    """Ring-side noise high-passed by 1 - H."""
    return np.asarray(l_dbc, dtype=float) + 20 * np.log10(np.abs(1 - closed_loop(p, f)))


def reference_shaped(p, f, timing_psd):
    """Reference-side timing noise at the PFD input, low-passed by H, as L at the output (N H in phase)."""
    return timing_to_dbc(timing_psd, p.f_out) + 20 * np.log10(np.abs(closed_loop(p, f)))


# INTEGRATION

def integrated_jitter(f, l_dbc, f_osc, f_low=10e3, f_high=25e6):
    """Rms jitter (s) from L(f) between f_low and f_high: sqrt(2 integral L df) / (2 pi f_osc).

    Each interval between samples is integrated as a power law, which is exact
    for profiles that fall as 1/f^n between samples.
    """
    f = np.asarray(f, dtype=float)
    level = np.asarray(l_dbc, dtype=float)
    if f.ndim != 1 or level.shape != f.shape or f.size < 2:
        raise ModelError("f and L must be 1-D and of one length, at least 2")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(level))):
        raise ModelError("f or L is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ModelError("f must be positive and increasing")
    f_osc = _check("f_osc", f_osc, positive=True)
    f_low = _check("f_low", f_low, positive=True)
    f_high = _check("f_high", f_high, positive=True)
    if f_low >= f_high:
        raise ModelError("f_low must lie below f_high")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise ModelError(f"L(f) covers {f[0]:g} to {f[-1]:g} Hz, not {f_low:g} to {f_high:g} Hz")

    log_f = np.log(f)
    log_s = level / 10 * np.log(10)
    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate([[math.log(f_low)], log_f[inside], [math.log(f_high)]])
    values = np.interp(grid, log_f, log_s)

    f1 = np.exp(grid[:-1])
    ratio = np.exp(np.diff(grid))
    s1 = np.exp(values[:-1])
    slope = np.diff(values) / np.diff(grid)
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    area = np.where(flat, s1 * f1 * np.log(ratio), s1 * f1 * np.expm1(safe * np.log(ratio)) / safe)
    return math.sqrt(2 * float(np.sum(area))) / (2 * math.pi * f_osc)


# SOURCES

SOURCE_KEYS = {
    "ring": ({"gamma_rms", "gamma_dc", "white_psd", "flicker_corner_hz", "q_max", "nodes"}, set()),
    "pump": ({"current_psd", "duty"}, {"flicker_corner_hz"}),
    "pfd_divider": ({"jitter_s"}, {"flicker_corner_hz"}),
    "buffers": ({"jitter_s"}, {"flicker_corner_hz"}),
}
CONTROL_KEYS = ({"gain_hz_per_v", "voltage_psd"}, {"flicker_corner_hz"})


def _keys(name, values, required, optional):
    if not isinstance(values, dict):
        raise ModelError(f"{name} must be a mapping")
    missing = sorted(required - set(values))
    unknown = sorted(set(values) - required - optional)
    if missing or unknown:
        raise ModelError(f"{name}: missing {missing}, unknown {unknown}")


def check_sources(sources):
    """Validate a sources mapping and return it with the loop as LoopParameters."""
    if not isinstance(sources, dict):
        raise ModelError("sources must be a mapping")
    allowed = {"corner", "loop", "control"} | set(SOURCE_KEYS)
    unknown = sorted(set(sources) - allowed)
    if unknown:
        raise ModelError(f"unknown sources {unknown}")
    for name in ("loop", "ring"):
        if name not in sources:
            raise ModelError(f"sources lack '{name}'")
    checked = dict(sources)
    loop = sources["loop"]
    checked["loop"] = loop if isinstance(loop, LoopParameters) else LoopParameters.from_dict(loop)
    for name, (required, optional) in SOURCE_KEYS.items():
        if name in sources:
            _keys(name, sources[name], required, optional)
    control = sources.get("control", {})
    if not isinstance(control, dict):
        raise ModelError("control must map names to sources")
    for name, values in control.items():
        _keys(f"control {name}", values, *CONTROL_KEYS)
    return checked


def load_sources(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from error
    try:
        sources = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from error
    return check_sources(sources)


def jitter_by_source(sources, f=None, f_low=10e3, f_high=25e6, points=600):
    """{name: {"f", "l_dbc", "jitter_s"}} at the output for every source, with the sum as "total".

    The output runs at N f_ref of the loop. Ring and control-node noise are
    high-passed by 1 - H, the main pump and the PFD and divider are low-passed
    by N H, and the buffers add unshaped. The pump noise is referred to the PFD
    input through H, which also passes it through the proportional path, so
    above the loop bandwidth it reads a little high.
    """
    sources = check_sources(sources)
    p = sources["loop"]
    f_osc = p.f_out
    if f is None:
        f = np.geomspace(f_low, f_high, points)
    f = _offsets(f, f_osc)

    levels = {}
    ring = sources["ring"]
    levels["ring"] = oscillator_shaped(p, f, ring_phase_noise(f, f_osc, **ring))
    for name, values in sources.get("control", {}).items():
        levels[f"control {name}"] = oscillator_shaped(p, f, control_phase_noise(f, **values))
    if "pump" in sources:
        levels["pump"] = reference_shaped(p, f, pump_timing_psd(p, f=f, **sources["pump"]))
    if "pfd_divider" in sources:
        values = sources["pfd_divider"]
        psd = edge_jitter_psd(values["jitter_s"], p.f_ref, f, values.get("flicker_corner_hz", 0.0))
        levels["pfd_divider"] = reference_shaped(p, f, psd)
    if "buffers" in sources:
        values = sources["buffers"]
        psd = edge_jitter_psd(values["jitter_s"], f_osc, f, values.get("flicker_corner_hz", 0.0))
        levels["buffers"] = timing_to_dbc(psd, f_osc)

    levels["total"] = 10 * np.log10(sum(10 ** (level / 10) for level in levels.values()))
    return {name: {"f": f, "l_dbc": level, "jitter_s": integrated_jitter(f, level, f_osc, f_low, f_high)}
            for name, level in levels.items()}
