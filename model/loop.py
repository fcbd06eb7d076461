import math
from dataclasses import MISSING, dataclass, fields

import numpy as np
from scipy.optimize import brentq


class ModelError(ValueError):
    pass


RATIOS = (8, 10, 12)
PATHS = ("main", "vbp", "vbn")


# PARAMETERS

@dataclass(frozen=True)
class LoopParameters:
    """Loop constants measured by the block benches at one corner.

    K_VCO is a magnitude. UP sinks current from vctrl, and the ring speeds up as
    vctrl falls, so UP speeds the ring. DN raises vbp and slows the ring. A
    positive leakage is current leaving vctrl, which speeds the ring as UP does,
    so the locked loop settles with the divided clock leading. pump_mismatch is
    (I_dn - I_up) / I_pump with I_pump the mean of the two.

    The second pump kicks two nodes: vbp through r_vbp, and vbn through the
    vbn filter resistor r_vbn. UP lowers vbp and raises vbn, and both speed the
    ring. A loop with i_pump_vbn = 0 has the vbp kick alone. K_vbp is -df/dvbp with vctrl held, positive
    when the ring slows as vbp rises; on a low band it can come out negative, and then the vbp kick works
    against the vbn kick. The kicks together must speed the ring on UP.

    The charge that a kick path delivers for a phase error e is not I e. Its switch lines do not settle inside the
    reset pulse, so a longer pulse delivers more than its width's share: each path (main pump into C1, second pump
    into vbp and into vbn) delivers I (e + (g - 1) s (1 - exp(-|e| / s)) sgn e), with g its gain at small errors
    and s the spread beyond which it grows by I a second. gain_main and spread_main hold this for the main pump,
    gain_vbp, spread_vbp, gain_vbn and spread_vbn for the second pump's kicks.
    """
    ratio: int               # N
    k_vco: float             # Hz/V, vbp following vctrl
    k_vbp: float             # Hz/V, vctrl held, -df/dvbp, either sign
    i_pump: float            # A
    i_pump2: float           # A, second pump into vbp
    r_vbp: float             # ohm
    vbp_pole_hz: float       # Hz
    c1: float = 40e-12       # F
    f_ref: float = 50e6      # Hz
    leakage: float = 0.0     # A leaving vctrl
    reset_pulse: float = 0.0 # s
    pump_mismatch: float = 0.0
    i_pump_vbn: float = 0.0  # A, second pump's kick into vbn
    r_vbn: float = 0.0       # ohm, vbn filter resistor
    k_vbn: float = 0.0       # Hz/V, vctrl and vbp held
    vbn_pole_hz: float = 0.0 # Hz
    gain_main: float = 1.0   # charge over I e at small errors, main pump
    spread_main: float = 0.0 # s
    gain_vbp: float = 1.0    # second pump into vbp
    spread_vbp: float = 0.0  # s
    gain_vbn: float = 1.0    # second pump into vbn
    spread_vbn: float = 0.0  # s

    def __post_init__(self):
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, (int, np.integer)) or self.ratio not in RATIOS:
            raise ModelError(f"ratio must be one of {RATIOS}, not {self.ratio!r}")
        for name in ("k_vco", "i_pump", "i_pump2", "r_vbp", "vbp_pole_hz", "c1", "f_ref"):
            _check(name, getattr(self, name), positive=True)
        _check("k_vbp", self.k_vbp)
        _check("leakage", self.leakage)
        _check("reset_pulse", self.reset_pulse)
        _check("pump_mismatch", self.pump_mismatch)
        if self.reset_pulse < 0 or self.reset_pulse >= 0.5 / self.f_ref:
            raise ModelError(f"reset_pulse {self.reset_pulse:g} s must lie in [0, T_ref/2)")
        if abs(self.pump_mismatch) >= 1:
            raise ModelError(f"pump_mismatch {self.pump_mismatch:g} must lie inside (-1, 1)")
        vbn = ("i_pump_vbn", "r_vbn", "k_vbn", "vbn_pole_hz")
        for name in vbn:
            if _check(name, getattr(self, name)) < 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name):g}")
        if self.i_pump_vbn > 0:
            for name in vbn[1:]:
                _check(name, getattr(self, name), positive=True)
        for path in PATHS:
            _check(f"gain_{path}", getattr(self, f"gain_{path}"), positive=True)
            if _check(f"spread_{path}", getattr(self, f"spread_{path}")) < 0:
                raise ModelError(f"spread_{path} must not be negative")
            if getattr(self, f"gain_{path}") != 1 and getattr(self, f"spread_{path}") <= 0:
                raise ModelError(f"spread_{path} must be positive where gain_{path} is not 1")
        if sum(self.path_gain(name) * gain * drop for name, (gain, drop, _) in zip(self.kick_names, self.kick_paths)) <= 0:
            raise ModelError("the second pump's kicks must speed the ring on UP (K_vbp I2 r_vbp + K_vbn I2n r_vbn > 0)")

    @classmethod
    def from_dict(cls, values):
        """Parameters from a mapping such as a bench's JSON; every key without a default is required."""
        if not isinstance(values, dict):
            raise ModelError(f"loop parameters must be a mapping, not {type(values).__name__}")
        known = {field.name: field for field in fields(cls)}
        unknown = sorted(set(values) - set(known))
        if unknown:
            raise ModelError(f"unknown loop parameters {unknown}")
        missing = [name for name, field in known.items() if name not in values and field.default is MISSING]
        if missing:
            raise ModelError(f"missing loop parameters {missing}")
        return cls(**values)

    @property
    def period(self):
        return 1.0 / self.f_ref

    @property
    def f_out(self):
        return self.ratio * self.f_ref

    @property
    def kick_paths(self):
        """(K, I r, tau) of each node the second pump kicks: vbp, then vbn where its kick is built."""
        paths = [(self.k_vbp, self.i_pump2 * self.r_vbp, 1 / (2 * math.pi * self.vbp_pole_hz))]
        if self.i_pump_vbn > 0:
            paths.append((self.k_vbn, self.i_pump_vbn * self.r_vbn, 1 / (2 * math.pi * self.vbn_pole_hz)))
        return paths

    @property
    def kick_names(self):
        """The paths of kick_paths: vbp, then vbn where its kick is built."""
        return ["vbp", "vbn"][:len(self.kick_paths)]

    def path_gain(self, path):
        """Charge over I e at small errors of a path: main, vbp or vbn."""
        if path not in PATHS:
            raise ModelError(f"no kick path {path!r}")
        return getattr(self, f"gain_{path}")

    def pfd_extra(self, gap, path):
        """Time (s) for which the leading pump's current runs on beyond the gap between the edges, on a path, so that
        the path delivers its measured charge; negative where it delivers less than I gap."""
        gain, spread = self.path_gain(path), getattr(self, f"spread_{path}")
        return (gain - 1) * spread * -math.expm1(-gap / spread) if gain != 1 else 0.0


def _check(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive, not {value:g}")
    return float(value)


# CONTINUOUS CONSTANTS

def natural_frequency(p):
    """f_n (Hz) from omega_n^2 = g I_pump K_VCO / (N C1), with K_VCO in Hz/V and g the main pump's gain."""
    return math.sqrt(p.gain_main * p.i_pump * p.k_vco / (p.ratio * p.c1)) / (2 * math.pi)


def loop_resistance(p):
    """R = (g_vbp I2 r_vbp K_vbp + g_vbn I2n r_vbn K_vbn) / (g K_VCO I_pump), the resistor in series with C1 that
    gives the same kick."""
    kick = sum(p.path_gain(name) * gain * drop for name, (gain, drop, _) in zip(p.kick_names, p.kick_paths))
    return kick / (p.k_vco * p.gain_main * p.i_pump)


def damping(p):
    return loop_resistance(p) * p.c1 * 2 * math.pi * natural_frequency(p) / 2


def static_offset(p):
    """Locked phase error (s, positive when fb lags) from pump mismatch, reset pulse and leakage.

    Each cycle both pumps run for the reset pulse, so a stronger DN removes
    m I_pump t_rst of speed-up charge, and the leakage adds leakage T_ref. The
    UP (or DN) pulse of the locked error makes up the difference.
    """
    charge = p.pump_mismatch * p.i_pump * p.reset_pulse - p.leakage * p.period
    current = p.i_pump * (1 - p.pump_mismatch / 2) if charge >= 0 else p.i_pump * (1 + p.pump_mismatch / 2)
    return charge / (p.gain_main * current)


# SAMPLED LINEAR MODEL

def _state_space(p):
    """One reference cycle of the linearised loop, with the pump charge as an impulse at the reference edge.

    State [x, u, w...] just before reference edge k: x is the divided clock's
    lag (s), u the speed-up step of vctrl (V), and one w for each kicked node
    (vbp, vbn), its speed-up step (V). The edge adds g I e / C1 to u and
    g2 I2 r e / tau to w, with e = x - r_k and g, g2 the PFD's gains at small
    errors (path_gain). Over the cycle u holds, w decays by
    a = exp(-T / tau), and the ring gains (K u T + sum K_w w tau (1 - a)) / f_out,
    by which its edges come earlier.
    """
    period = p.period
    f_out = p.f_out
    paths = p.kick_paths
    size = 2 + len(paths)
    transition = np.eye(size)
    transition[0, 1] = -p.k_vco * period / f_out
    charge = np.zeros(size)
    charge[1] = p.gain_main * p.i_pump / p.c1
    for row, (name, (gain, drop, tau)) in enumerate(zip(p.kick_names, paths), start=2):
        decay = math.exp(-period / tau)
        transition[0, row] = -gain * tau * (1 - decay) / f_out
        transition[row, row] = decay
        charge[row] = p.path_gain(name) * drop / tau
    sense = np.zeros(size)
    sense[0] = 1.0
    a = transition @ (np.eye(size) + np.outer(charge, sense))
    b = -transition @ charge
    return a, b, sense


def poles(p):
    """Closed-loop poles in z of the sampled loop."""
    a, _, _ = _state_space(p)
    return np.linalg.eigvals(a)


def closed_loop(p, f):
    """H(e^{j 2 pi f T}) from reference timing to divided-clock timing, H(0) = 1, for 0 <= f <= f_ref / 2."""
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)):
        raise ModelError("frequencies must be finite and not empty")
    if np.any(f < 0) or np.any(f > p.f_ref / 2 * (1 + 1e-12)):
        raise ModelError(f"frequencies must lie in [0, f_ref/2] = [0, {p.f_ref / 2:g}] Hz")
    a, b, c = _state_space(p)
    if np.max(np.abs(np.linalg.eigvals(a))) >= 1:
        raise ModelError("the sampled loop is unstable")

    z = np.exp(2j * np.pi * f.ravel() / p.f_ref)
    size = a.shape[0]
    systems = z[:, None, None] * np.eye(size) - a
    response = np.linalg.solve(systems, np.broadcast_to(b, (z.size, size))[..., None])[..., 0] @ c
    return response.reshape(f.shape)


def bandwidth_peaking(p, points=4000):
    """(-3 dB bandwidth in Hz, peaking in dB) of |H| below f_ref / 2."""
    grid = np.geomspace(p.f_ref * 1e-6, p.f_ref / 2, points)
    gain = 20 * np.log10(np.abs(closed_loop(p, grid)))
    peak = int(np.argmax(gain))
    peaking = max(0.0, float(gain[peak]))

    below = np.nonzero(gain[peak:] < -3)[0]
    if not below.size:
        raise ModelError(f"|H| stays above -3 dB up to f_ref/2 (lowest {gain.min():.2f} dB)")
    high = peak + int(below[0])
    edge = brentq(lambda f: 20 * np.log10(abs(closed_loop(p, f))) + 3, grid[high - 1], grid[high], xtol=1.0)
    return float(edge), peaking


def continuous_closed_loop(p, f):
    """Second-order charge-pump loop, (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    omega = 2 * math.pi * natural_frequency(p)
    zeta = damping(p)
    return (2 * zeta * omega * s + omega**2) / (s**2 + 2 * zeta * omega * s + omega**2)


# CYCLE-BY-CYCLE LOOP

class SampledLoop:
    """The loop advanced one reference cycle at a time through a tri-state PFD.

    Between events the pump currents are constant, so vctrl ramps, vbp and vbn
    move with their poles and the ring's cycle count is integrated in closed form. The
    divided-clock edge is found where the count reaches N. Reference edge k is
    at k T_ref (plus any shift_reference). During the reset pulse both pumps
    run and edges are lost, as in the flip-flop PFD.

    The phase error of cycle k is the time of the divided edge that the PFD
    compares with reference edge k, less that of the reference edge. A cycle
    slip makes the PFD skip an edge, which moves that pairing by one, so a
    slipped loop reads the same locked error as before. With the PFD held off
    the pairing stays, so the error grows by the frequency error, and when the
    PFD comes back on the next reference edge pairs with the next divided edge.

    vctrl_offset is vctrl less its locked value (V). The ring speeds up as
    vctrl falls, so a fast ring reads negative.
    """

    def __init__(self, p, phase_error=0.0, frequency_error=0.0):
        if not isinstance(p, LoopParameters):
            raise ModelError("p must be LoopParameters")
        self.p = p
        phase_error = _check("phase_error", phase_error)
        frequency_error = _check("frequency_error", frequency_error)
        if frequency_error <= -1:
            raise ModelError("frequency_error must be above -1")

        self._f_out = p.f_out
        self._paths = p.kick_paths
        self._i_up = p.i_pump * (1 - p.pump_mismatch / 2)
        self._i_dn = p.i_pump * (1 + p.pump_mismatch / 2)
        self._speed = frequency_error * self._f_out / p.k_vco
        self._kick = (0.0,) * len(self._paths)
        self._up = self._dn = False
        self._reset_end = None
        self._first_edge = 0.0
        self._lead = 0
        self._lead_end = self._no_lead()
        self._shift = 0.0
        self._index = 0
        self._fb_times = {}
        self._fb_count = 0
        self._dropped = 0
        self._enabled = True
        self._saved = None
        self._saved_enabled = True

        # Divided edge 0 lies phase_error after reference edge 0 at t = 0
        if phase_error >= 0:
            self._time = 0.0
            self._cycles = p.ratio - phase_error * self._f_out * (1 + frequency_error)
        else:
            self._time = phase_error
            self._cycles = float(p.ratio)

        self.phase_error = phase_error
        self._publish()

    @classmethod
    def locked(cls, p, max_cycles=5000):
        """A loop run from its static offset until the phase error repeats within 1 fs."""
        loop = cls(p, static_offset(p), 0.0)
        previous = (math.inf, math.inf)
        for _ in range(max_cycles):
            error = loop.step()
            if abs(error - previous[0]) < 1e-15 and abs(loop.frequency_error - previous[1]) < 1e-12:
                return loop
            previous = (error, loop.frequency_error)
        raise ModelError(f"the loop does not lock within {max_cycles} cycles")

    # Stepping

    def step(self):
        """One reference cycle with the PFD enabled; returns its phase error (s)."""
        return self._cycle(enabled=True)

    def drift(self):
        """One reference cycle with the PFD held off; the ring runs free and only leakage acts on vctrl."""
        return self._cycle(enabled=False)

    def shift_reference(self, delay):
        """Delay every reference edge from the next one on by delay (s), |delay| < T_ref."""
        delay = _check("delay", delay)
        if abs(delay) >= self.p.period:
            raise ModelError("a reference shift must be shorter than one reference period")
        self._shift += delay
        if self._ref_time(self._index) < self._time:
            # The moved edge lies inside the cycle already run, so that cycle is run again.
            if self._saved is None or self._ref_time(self._index) <= self._saved[0]:
                raise ModelError("the reference edge cannot move before the last one")
            self._restore(self._saved)
            self._run(self._ref_time(self._index), self._saved_enabled)
            self._publish()

    def _ref_time(self, index):
        return index * self.p.period + self._shift

    def _cycle(self, enabled):
        index = self._index
        start = self._ref_time(index)
        if not enabled:
            self._up = self._dn = False
            self._reset_end = None
            self._lead_end = self._no_lead()
        self._run(start, enabled)
        if enabled and not self._enabled:
            self._dropped = index - self._fb_count
        self._enabled = enabled
        self._reference_edge(enabled)
        paired = index - self._dropped
        self._index += 1
        self._saved = self._snapshot()
        self._saved_enabled = enabled
        self._run(self._ref_time(self._index), enabled)

        if paired in self._fb_times:
            error = self._fb_times[paired] - start
        else:
            error = self._look_ahead(paired, enabled) - start
        for old in [number for number in self._fb_times if number < paired - 2]:
            del self._fb_times[old]
        self.phase_error = error
        self._publish()
        return error

    def _look_ahead(self, index, enabled, max_cycles=10000):
        # A divided edge more than a period late is found on a copy run on in the same mode.
        probe = SampledLoop.__new__(SampledLoop)
        probe.__dict__ = dict(self.__dict__)
        probe._fb_times = dict(self._fb_times)
        for _ in range(max_cycles):
            if index in probe._fb_times:
                return probe._fb_times[index]
            probe._reference_edge(enabled)
            probe._index += 1
            probe._run(probe._ref_time(probe._index), enabled)
        raise ModelError(f"no divided edge within {max_cycles} reference cycles")

    @property
    def kick_frequencies(self):
        """Frequency (Hz) that each kicked node (vbp, then vbn) adds to the ring now."""
        return [gain * kick for (gain, _, _), kick in zip(self._paths, self._kick)]

    def _publish(self):
        self.frequency_error = (self.p.k_vco * self._speed + sum(self.kick_frequencies)) / self._f_out
        self.vctrl_offset = -self._speed

    def _snapshot(self):
        return (self._time, self._speed, self._kick, self._cycles, self._up, self._dn, self._reset_end,
                self._first_edge, self._lead, self._lead_end,
                self._index, self._fb_count, self._dropped, self._enabled, dict(self._fb_times))

    def _restore(self, saved):
        (self._time, self._speed, self._kick, self._cycles, self._up, self._dn, self._reset_end,
         self._first_edge, self._lead, self._lead_end,
         self._index, self._fb_count, self._dropped, self._enabled, fb_times) = saved
        self._fb_times = dict(fb_times)

    # PFD

    def _reference_edge(self, enabled):
        if not enabled:
            return
        if self._reset_end is not None or self._up:
            self._dropped += 1
            return
        self._up = True
        if self._dn:
            self._start_reset(lead=-1)
        else:
            self._first_edge = self._time

    def _divided_edge(self, enabled):
        self._fb_times[self._fb_count] = self._time
        self._fb_count += 1
        if not enabled:
            return
        if self._reset_end is not None or self._dn:
            self._dropped -= 1
            return
        self._dn = True
        if self._up:
            self._start_reset(lead=1)
        else:
            self._first_edge = self._time

    def _no_lead(self):
        return ((-math.inf, 0.0),) * (1 + len(self._paths))

    def _start_reset(self, lead):
        # On each path the leading pump's current runs on (or, for a negative extra, stops) for its extra time.
        gap = self._time - self._first_edge
        self._lead = lead
        extras = [self.p.pfd_extra(gap, path) for path in ["main"] + self.p.kick_names]
        self._lead_end = tuple((self._time + abs(extra), math.copysign(1.0, extra)) for extra in extras)
        if self.p.reset_pulse > 0:
            self._reset_end = self._time + self.p.reset_pulse
        else:
            self._up = self._dn = False

    # Continuous part

    def _currents(self):
        """(speed-up current into C1, [drive of each kicked node: +1 UP, -1 DN, 0 idle or both])."""
        main = self._i_up * self._up - self._i_dn * self._dn + self.p.leakage
        (until, sign), *kicks = self._lead_end
        if self._time < until:
            main += sign * (self._i_up if self._lead > 0 else -self._i_dn)
        second = [int(self._up) - int(self._dn) + (sign * self._lead if self._time < until else 0.0)
                  for until, sign in kicks]
        return main, second

    def _evolve(self, s, main, second):
        """(u, (w...), ring cycles, frequency) after s seconds at constant currents, second the drive of each node."""
        p = self.p
        slope = main / p.c1
        speed = self._speed + slope * s
        cycles = self._cycles + self._f_out * s + p.k_vco * (self._speed * s + slope * s * s / 2)
        frequency = self._f_out + p.k_vco * speed
        kicks = []
        for (gain, drop, tau), old, drive in zip(self._paths, self._kick, second):
            target = drive * drop
            settled = -math.expm1(-s / tau)
            kick = target + (old - target) * (1 - settled)
            cycles += gain * (target * s + (old - target) * tau * settled)
            frequency += gain * kick
            kicks.append(kick)
        return speed, tuple(kicks), cycles, frequency

    def _run(self, end, enabled):
        ratio = self.p.ratio
        while True:
            if self._cycles >= ratio:
                self._cycles -= ratio
                self._divided_edge(enabled)
                continue
            if self._time >= end:
                return

            stop = end if self._reset_end is None else min(end, self._reset_end)
            stop = min([stop] + [until for until, _ in self._lead_end if until > self._time])
            length = stop - self._time
            main, second = self._currents()
            speed, kick, cycles, frequency = self._evolve(length, main, second)
            if frequency <= 0:
                raise ModelError("the ring frequency falls to zero")

            if cycles >= ratio:
                s = brentq(lambda s: self._evolve(s, main, second)[2] - ratio, 0.0, length, xtol=1e-20, rtol=1e-15)
                self._speed, self._kick, _, _ = self._evolve(s, main, second)
                self._time += s
                self._cycles = 0.0
                self._divided_edge(enabled)
                continue

            self._speed, self._kick, self._cycles = speed, kick, cycles
            self._time = stop
            if self._reset_end is not None and stop >= self._reset_end:
                self._up = self._dn = False
                self._reset_end = None


# LOOP FIGURES

def step_response(p, step, cycles):
    """Phase error (s) of each cycle after the reference edges are delayed by step (s) in lock.

    Element 0 is the first cycle with the moved edge, so it reads the static
    offset less step. A negative step reads a little short of it, because the
    ring already speeds up during the UP pulse that the step opens.
    """
    step = _check("step", step)
    cycles = _count("cycles", cycles)
    loop = SampledLoop.locked(p)
    loop.shift_reference(step)
    return np.array([loop.step() for _ in range(cycles)])


def linear_step_response(p, step, cycles):
    """Phase error of each cycle after a reference step (s), from the impulse model of closed_loop, with no offset."""
    step = _check("step", step)
    cycles = _count("cycles", cycles)
    a, b, c = _state_space(p)
    state = np.zeros(a.shape[0])
    errors = []
    for _ in range(cycles):
        errors.append(c @ state - step)
        state = a @ state + b * step
    return np.array(errors)


def last_outside(errors, final, band):
    """Index of the last error outside final +- band, or -1 when none is."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("errors must be a finite, non-empty 1-D sequence")
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    return int(outside[-1]) if outside.size else -1


def settle_time(p, phase_error, frequency_error, band=20e-12, cycles=400, final_cycles=10):
    """Time (s) from closing the loop to the last cycle whose phase error lies outside final +- band.

    The final value is the mean of the last final_cycles cycles, as in the loop
    bench, and those cycles must lie inside the band, or the loop has not settled.
    """
    band = _check("band", band, positive=True)
    cycles = _count("cycles", cycles)
    if cycles <= 2 * final_cycles:
        raise ModelError(f"cycles must exceed {2 * final_cycles}")
    loop = SampledLoop(p, phase_error, frequency_error)
    errors = np.array([loop.step() for _ in range(cycles)])
    final = float(np.mean(errors[-final_cycles:]))
    last = last_outside(errors, final, band)
    if last >= cycles - final_cycles:
        raise ModelError(f"the phase error is still outside +-{band:g} s after {cycles} cycles")
    return max(last, 0) * p.period


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ModelError(f"{name} must be a positive integer, not {value!r}")
    return int(value)


# PUMP SIZING

def refit(k_vco, k_vbp, i_d, r_vbp, vbp_pole_hz, ratio, c1=40e-12, f_n=0.85e6, zeta=1.2, f_ref=50e6):
    """Pump ratios x = I_pump / I_D and y = I_pump2 / I_D that give f_n and zeta.

    I_pump = (2 pi f_n)^2 N C1 / K_VCO, and zeta = R C1 omega_n / 2 with
    R = I2 r_vbp K_vbp / (K_VCO I_pump) gives I2.
    """
    for name, value in (("k_vco", k_vco), ("k_vbp", k_vbp), ("i_d", i_d), ("r_vbp", r_vbp), ("c1", c1),
                        ("f_n", f_n), ("zeta", zeta)):
        _check(name, value, positive=True)
    omega = 2 * math.pi * f_n
    i_pump = omega**2 * ratio * c1 / k_vco
    i_pump2 = 2 * zeta * k_vco * i_pump / (c1 * omega * r_vbp * k_vbp)
    fitted = LoopParameters(ratio, k_vco, k_vbp, i_pump, i_pump2, r_vbp, vbp_pole_hz, c1, f_ref)
    bandwidth, peaking = bandwidth_peaking(fitted)
    return {"x": i_pump / i_d, "y": i_pump2 / i_d, "i_pump": i_pump, "i_pump2": i_pump2,
            "f_n_hz": natural_frequency(fitted), "zeta": damping(fitted),
            "bandwidth_hz": bandwidth, "peaking_db": peaking, "parameters": fitted}
