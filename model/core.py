import copy
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from model.loop import PATHS, LoopParameters, ModelError, SampledLoop

BANDS = 8
RATIOS = {0: 8, 1: 10, 2: 12}
LOCK_WINDOW = 0.5e-9             # s, threshold of the pfd's lock sampler


class CoreError(ValueError):
    pass


# PARAMETERS

@dataclass(frozen=True)
class CoreParameters:
    source: str
    f_ref: float
    band_frequency: tuple
    k_vco: tuple
    k_vbp: tuple
    preset: float
    control_range: tuple
    tail_current: tuple
    pump_ratio: dict
    pump2_ratio: float
    r_vbp: tuple
    vbp_pole: tuple
    c1: float
    bias_start: float
    leakage: float = 0.0
    reset_pulse: float = 0.0
    pump_mismatch: float = 0.0
    pump_vbn_ratio: float = 0.0
    k_vbn: tuple = (0.0,) * BANDS
    r_vbn: tuple = (0.0,) * BANDS
    vbn_pole: tuple = (0.0,) * BANDS
    path_gains: dict = field(default_factory=dict)  # {ratio: {path: (gain, spread)}}

    @property
    def period(self):
        return 1.0 / self.f_ref

    def loop(self, band, ratio):
        """Loop constants on one band at one ratio."""
        tail = self.tail_current[band]
        return LoopParameters(ratio=ratio, k_vco=self.k_vco[band], k_vbp=self.k_vbp[band],
                              i_pump=tail * self.pump_ratio[ratio], i_pump2=tail * self.pump2_ratio,
                              r_vbp=self.r_vbp[band], vbp_pole_hz=self.vbp_pole[band], c1=self.c1,
                              f_ref=self.f_ref, leakage=self.leakage, reset_pulse=self.reset_pulse,
                              pump_mismatch=self.pump_mismatch, i_pump_vbn=tail * self.pump_vbn_ratio,
                              k_vbn=self.k_vbn[band], r_vbn=self.r_vbn[band], vbn_pole_hz=self.vbn_pole[band],
                              **{f"{key}_{path}": value for path, pair in self.path_gains.get(ratio, {}).items()
                                 for key, value in zip(("gain", "spread"), pair)})


def _number(values, key, positive=True):
    if key not in values:
        raise CoreError(f"missing parameter {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CoreError(f"{key} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise CoreError(f"{key} must be positive, not {value!r}")
    return float(value)


def _per_band(values, key, positive=True):
    value = values.get(key)
    if isinstance(value, list):
        if len(value) != BANDS:
            raise CoreError(f"{key} needs {BANDS} values, one a band, not {len(value)}")
        return tuple(_number({key: item}, key, positive) for item in value)
    return (_number(values, key, positive),) * BANDS


def parameters_from_dict(values):
    if not isinstance(values, dict):
        raise CoreError("the parameters must be a JSON object")
    known = {"source", "f_ref_hz", "band_frequency_hz", "k_vco_hz_per_v", "k_vbp_hz_per_v", "preset_v",
             "control_range_v", "tail_current_a", "pump_ratio", "pump2_ratio", "r_vbp_ohm", "vbp_pole_hz",
             "c1_f", "bias_start_s", "leakage_a", "reset_pulse_s", "pump_mismatch", "pump_vbn_ratio",
             "k_vbn_hz_per_v", "r_vbn_ohm", "vbn_pole_hz", "path_gains"}
    unknown = sorted(set(values) - known)
    if unknown:
        raise CoreError(f"unknown parameters {unknown}")
    source = values.get("source")
    if not isinstance(source, str) or not source.strip():
        raise CoreError("source must say where the parameters come from")

    if not isinstance(values.get("band_frequency_hz"), list):
        raise CoreError(f"band_frequency_hz must list {BANDS} frequencies")
    band_frequency = _per_band(values, "band_frequency_hz")
    if any(high <= low for low, high in zip(band_frequency, band_frequency[1:])):
        raise CoreError("band frequencies must rise with the band")
    if not isinstance(values.get("tail_current_a"), list):
        raise CoreError(f"tail_current_a must list {BANDS} currents")

    window = values.get("control_range_v")
    if not isinstance(window, list) or len(window) != 2:
        raise CoreError("control_range_v must be [low, high]")
    low = _number({"control_range_v": window[0]}, "control_range_v")
    high = _number({"control_range_v": window[1]}, "control_range_v")
    preset = _number(values, "preset_v")
    if not low < preset < high:
        raise CoreError(f"the preset {preset} V must lie inside the control range [{low}, {high}] V")

    ratios = values.get("pump_ratio")
    if not isinstance(ratios, dict) or sorted(ratios) != ["10", "12", "8"]:
        raise CoreError('pump_ratio must give x for "8", "10" and "12"')
    pump_ratio = {int(key): _number(ratios, key) for key in ratios}

    vbn_keys = ("pump_vbn_ratio", "k_vbn_hz_per_v", "r_vbn_ohm", "vbn_pole_hz")
    given = [key for key in vbn_keys if key in values]
    if given and len(given) != len(vbn_keys):
        raise CoreError(f"the vbn kick needs all of {list(vbn_keys)}, not only {given}")
    vbn = {}
    if given:
        vbn = dict(pump_vbn_ratio=_number(values, "pump_vbn_ratio"), k_vbn=_per_band(values, "k_vbn_hz_per_v"),
                   r_vbn=_per_band(values, "r_vbn_ohm"), vbn_pole=_per_band(values, "vbn_pole_hz"))

    path_gains = {}
    if "path_gains" in values:
        given = values["path_gains"]
        if not isinstance(given, dict) or sorted(given) != ["10", "12", "8"]:
            raise CoreError('path_gains must give the kick paths for "8", "10" and "12"')
        for ratio, paths in given.items():
            if not isinstance(paths, dict) or sorted(paths) != sorted(PATHS):
                raise CoreError(f"path_gains at N = {ratio} must give {list(PATHS)}")
            pairs = {}
            for path, pair in paths.items():
                if not isinstance(pair, list) or len(pair) != 2:
                    raise CoreError(f"path_gains at N = {ratio}, {path}, must be [gain, spread]")
                key = f"path_gains {ratio} {path}"
                pairs[path] = (_number({key: pair[0]}, key), _number({key: pair[1]}, key, positive=False))
            path_gains[int(ratio)] = pairs

    return CoreParameters(
        source=source, f_ref=_number(values, "f_ref_hz"), band_frequency=band_frequency,
        k_vco=_per_band(values, "k_vco_hz_per_v"), k_vbp=_per_band(values, "k_vbp_hz_per_v", positive=False),
        preset=preset, control_range=(low, high), tail_current=_per_band(values, "tail_current_a"),
        pump_ratio=pump_ratio, pump2_ratio=_number(values, "pump2_ratio"), r_vbp=_per_band(values, "r_vbp_ohm"),
        vbp_pole=_per_band(values, "vbp_pole_hz"), c1=_number(values, "c1_f"),
        bias_start=_number(values, "bias_start_s"),
        leakage=_number(values, "leakage_a", positive=False) if "leakage_a" in values else 0.0,
        reset_pulse=_number(values, "reset_pulse_s", positive=False) if "reset_pulse_s" in values else 0.0,
        pump_mismatch=_number(values, "pump_mismatch", positive=False) if "pump_mismatch" in values else 0.0,
        path_gains=path_gains, **vbn)


def load_parameters(path):
    """Core parameters of one corner from a JSON file.

    The file holds these keys:

        source              where the numbers come from
        f_ref_hz            reference frequency
        band_frequency_hz   ring frequency at the preset, one value a band, rising
        k_vco_hz_per_v      ring gain on vctrl with vbp following, per band or one value
        k_vbp_hz_per_v      ring gain on vbp with vctrl held (-df/dvbp, either sign), per band or one value
        preset_v            vctrl at the preset
        control_range_v     [low, high], the usable control range
        tail_current_a      replica tail current I_D, one value a band
        pump_ratio          {"8": x, "10": x, "12": x}, main pump current over I_D
        pump2_ratio         second pump current over I_D
        r_vbp_ohm           resistance of the vbp node, per band or one value
        vbp_pole_hz         pole of the vbp node, per band or one value
        c1_f                loop capacitor
        bias_start_s        time the start-up needs to build the bias from zero

    and may add leakage_a, reset_pulse_s and pump_mismatch as the loop model
    takes them, and the vbn kick as four keys together: pump_vbn_ratio (its
    current over I_D), k_vbn_hz_per_v, r_vbn_ohm and vbn_pole_hz (per band or
    one value). path_gains may give each kick path's measured gain and spread
    at each ratio, {"8": {"main": [gain, spread_s], "vbp": [...], "vbn": [...]},
    "10": ..., "12": ...}; without it every path's gain is 1. A missing, unknown
    or malformed key raises CoreError.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CoreError(f"cannot read {path}: {error}") from error
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise CoreError(f"{path} is not valid JSON: {error}") from error
    return parameters_from_dict(values)


# CONTROLS

@dataclass(frozen=True)
class Controls:
    pd_core: bool = False
    bypass_core: bool = False
    startup_en: bool = False
    preset: bool = True
    pfd_en: bool = False
    div_rst: bool = True
    therm: int = 0
    ratio_sel: int = 2


class _RecordingLoop(SampledLoop):
    """The sampled loop with every divided-clock edge kept in loop time.

    The loop's own look-ahead runs on plain SampledLoop copies, so only real
    edges are recorded here.
    """

    def __init__(self, *args, **kwargs):
        self.edges = []
        self.foreseen = 0              # edges recorded from a copy run ahead, not yet met
        super().__init__(*args, **kwargs)

    def foresee(self, times):
        """Record edges that a copy of this loop found ahead; the loop must meet each of them again."""
        self.edges.extend(times)
        self.foreseen += len(times)

    def _divided_edge(self, enabled):
        if self.foreseen:
            known = self.edges[len(self.edges) - self.foreseen]
            if known != self._time:
                raise CoreError(f"the loop met a divided edge at {self._time:.15g} s, its copy at {known:.15g} s")
            self.foreseen -= 1
        else:
            self.edges.append(self._time)
        super()._divided_edge(enabled)

    def limit_speed(self, highest):
        # The main pump stops at the fast end of the usable control range.
        if -self.vctrl_offset > highest:
            self._speed = highest
            self._publish()


# CORE

class AnalogCore:
    """Bias, ring, divider and loop of the core in reference cycles.

    Times are seconds from the first call. Each cycle() covers one reference
    period from the rising edge that the controls follow, and pause() covers a
    stretch with no reference edges. phase_ok comes out one cycle after the
    reference edge that it judges, as the pfd's retiming flip-flop gives it.

    The main pump is taken to stop at the fast end of the usable control range.
    Past its slow end the ring loses its swing and the self-biased loop falls
    into its zero-current state, so the bias collapses until a BIAS period with
    the start-up enabled rebuilds it, as it does in power-down and bypass.
    """

    def __init__(self, parameters):
        if not isinstance(parameters, CoreParameters):
            raise CoreError("parameters must be CoreParameters")
        self.p = parameters
        self.time = 0.0
        self.bias_ok = False
        self.violations = []
        self._startup = 0.0
        self._controls = Controls()
        self._band = 0
        self._ratio = 12
        self._speed = 0.0              # V, vctrl below the preset
        self._ring_cycles = 0.0        # ring cycles since the last divided edge
        self._divider_running = False
        self._window = 0
        self._sampled = True
        self._loop = None
        self._drifting = False
        self._held = None              # (loop, state) that the last long pause left

    @classmethod
    def from_file(cls, path):
        return cls(load_parameters(path))

    # Ring

    def ring_running(self):
        return self.bias_ok and not self._controls.pd_core

    def ring_frequency(self):
        """Ring frequency (Hz) outside the closed loop, from the band and the held vctrl."""
        return self.p.band_frequency[self._band] + self.p.k_vco[self._band] * self._speed

    def target(self):
        return self._ratio * self.p.f_ref

    def loop_state(self):
        """(phase error in s, relative frequency error) of the closed loop, or None while it is open."""
        if self._loop is None:
            return None
        return self._loop.phase_error, self._loop.frequency_error

    # Cycles

    def cycle(self, controls):
        """(divided-clock rising edges as offsets in [0, T_ref), phase_ok) for one reference cycle."""
        self._apply(controls)
        edges = self._advance(self.p.period, reference_edge=True)
        ok = self._sampled
        self._sampled = self._sample()
        self._window += 1
        return edges, ok

    def pause(self, duration):
        """Divided-clock edges (offsets) while the reference stops for duration seconds.

        With the loop closed, a pause shorter than a reference period delays
        the loop's next reference edge. A longer one holds DN from the first
        divided edge that has no reference edge to meet until the reference
        returns.
        """
        if isinstance(duration, bool) or not isinstance(duration, (int, float)) or not 0 < duration < math.inf:
            raise CoreError("a pause must last a positive time")
        return self._advance(float(duration), reference_edge=False)

    def drift(self, rate):
        """Open the closed loop, as a pump that stops would, and run the divided clock at (1 + rate) times f_ref.

        The free run starts from the last divided edge, so fb's phase walks rate
        counts a reference cycle from where the loop held it (ahead for a
        positive rate). It ends when the controls next open the loop.
        """
        if isinstance(rate, bool) or not isinstance(rate, (int, float)) or not math.isfinite(rate):
            raise CoreError(f"a drift must be a finite rate, not {rate!r}")
        if self._loop is None:
            raise CoreError("a drift needs the loop closed")
        frequency = self.target() * (1 + rate)
        speed = (frequency - self.p.band_frequency[self._band]) / self.p.k_vco[self._band]
        low, high = self.p.control_range
        if not self.p.preset - high <= speed <= self.p.preset - low:
            raise CoreError(f"a drift of {rate} needs vctrl outside the usable control range on band {self._band}")

        loop = self._loop
        last = loop.edges[self._loop_taken - 1] + self._loop_origin if self._loop_taken else self.time
        self._speed = speed
        self._ring_cycles = min(max((self.time - last) * frequency, 0.0), self._ratio * (1 - 1e-9))
        self._loop = None
        self._drifting = True

    def _sample(self):
        # The lock sampler flags a wide UP or DN pulse. With the PFD held off
        # there are no pulses, and with no divided clock UP stays high.
        if not self._controls.pfd_en:
            return True
        if self._loop is None:
            return False
        error = self._errors.get(self._window)
        return error is None or abs(error) < LOCK_WINDOW

    def _apply(self, controls):
        previous = self._controls
        self._controls = controls
        band = bin(controls.therm & 0x7F).count("1")
        if controls.therm & 0x7F != (1 << band) - 1:
            self.violations.append(f"{self.time * 1e6:.3f} us: therm {controls.therm:07b} is not a thermometer code")
        if controls.ratio_sel not in RATIOS:
            self.violations.append(f"{self.time * 1e6:.3f} us: ratio_sel {controls.ratio_sel} is not a ratio")
        self._band = band
        self._ratio = RATIOS.get(controls.ratio_sel, 12)

        # Bias
        if controls.pd_core or controls.bypass_core:
            self.bias_ok = False
            self._startup = 0.0
        elif not self.bias_ok:
            self._startup = self._startup + self.p.period if controls.startup_en else 0.0
            self.bias_ok = self._startup >= self.p.bias_start * (1 - 1e-9)

        # Divider
        released = previous.div_rst and not controls.div_rst
        if released and not self.bias_ok:
            self.violations.append(f"{self.time * 1e6:.3f} us: divider released with the bias collapsed")
        if controls.div_rst or not self.ring_running():
            self._divider_running = False
            self._ring_cycles = 0.0
        elif released:
            self._divider_running = True
            self._ring_cycles = 0.0

        # Preset and loop
        if controls.preset:
            self._speed = 0.0
        self._drifting = self._drifting and controls.pfd_en and self._divider_running and self.ring_running()
        closing = controls.pfd_en and self._divider_running and self.ring_running() and not self._drifting
        if not closing:
            if self._loop is not None:
                self._speed = self._loop_speed()
            self._loop = None
        elif self._loop is None:
            self._open_loop()

    def _open_loop(self, origin=None, now=None):
        # The divider's next edge lies N ring cycles on from its last, and the
        # enabled PFD pairs it with the next reference edge, the loop's edge 0.
        if origin is None:
            origin, window = self.time + self.p.period, self._window + 1
        else:
            window = self._window
        frequency = self.ring_frequency()
        now = self.time if now is None else now
        error = (self._ratio - self._ring_cycles) / frequency - (origin - now)
        parameters = self.p.loop(self._band, self._ratio)
        self._loop = _RecordingLoop(parameters, phase_error=error, frequency_error=frequency / self.target() - 1)
        self._loop_origin = origin
        self._loop_window = window
        self._loop_steps = 0
        self._loop_shift = 0.0
        self._loop_covered = -math.inf
        self._loop_taken = 0
        self._loop_speed0 = -self._loop.vctrl_offset - self._speed
        self._errors = {}

    def _loop_speed(self):
        return -self._loop.vctrl_offset - self._loop_speed0

    def _advance(self, length, reference_edge):
        start = self.time
        end = start + length
        if self._loop is not None and reference_edge:
            edges = self._advance_loop(start, end)
        elif self._loop is not None:
            edges = self._pause_loop(start, end)
        elif self._divider_running and self.ring_running():
            edges = self._advance_free(start, end)
        else:
            edges = []
        self.time = end
        return [edge - start for edge in edges]

    def _advance_free(self, start, end):
        frequency = self.ring_frequency()
        edges = []
        time = start + (self._ratio - self._ring_cycles) / frequency
        while time < end:
            edges.append(time)
            time += self._ratio / frequency
        self._ring_cycles = self._ratio - (time - end) * frequency
        return edges

    def _advance_loop(self, start, end):
        loop = self._loop
        try:
            while self._loop is not None and self._loop_covered < end - 1e-15:
                error = loop.step()
                self._errors[self._loop_window + self._loop_steps] = error
                self._loop_steps += 1
                self._loop_covered = self._loop_origin + self._loop_shift + self._loop_steps * self.p.period
                self._check_range()
        except ModelError:
            self._collapse()
        return self._take_edges(loop, start, end)

    def _take_edges(self, loop, start, end):
        edges = []
        for local in loop.edges[self._loop_taken:]:
            absolute = local + self._loop_origin
            if absolute >= end:
                break
            edges.append(max(absolute, start))
            self._loop_taken += 1
        return edges

    def _pause_loop(self, start, end):
        resumed = self._held is not None and self._held[0] is self._loop and self._loop_covered == -math.inf
        # Right after closing, the loop has already met the reference edge that the pause removes.
        ahead = self._loop_covered > start + self.p.period / 2
        if end - start < self.p.period and not resumed and not ahead:
            return self._shift_loop(start, end)
        return self._hold_down(start, end, resumed, ahead)

    def _shift_loop(self, start, end):
        loop = self._loop
        loop.shift_reference(end - start)
        self._loop_shift += end - start
        self._loop_covered = end

        # The divided edges inside the pause come from a copy run through the
        # returning reference edge. The loop meets them again on its next step.
        probe = copy.deepcopy(loop)
        try:
            probe.step()
        except ModelError:
            pass
        loop.foresee([local for local in probe.edges[len(loop.edges):] if local + self._loop_origin < end])
        return self._take_edges(loop, start, end)

    def _hold_down(self, start, end, resumed, ahead, step=20e-12):
        """The closed loop with the reference stopped: the first divided edge left unmet sets DN, and DN stays on."""
        loop = self._loop
        parameters = loop.p
        band = self._band
        paths = parameters.kick_paths
        if resumed:
            speed, kicks, rest, cycles, down_since = self._held[1]
        else:
            frequency = self.target() * (1 + loop.frequency_error)
            speed = self._loop_speed()
            kicks = loop.kick_frequencies
            # What the ring's frequency holds beyond the preset line and the kicks stays as it was.
            rest = frequency - self.p.band_frequency[band] - self.p.k_vco[band] * speed - sum(kicks)
            last = loop.edges[self._loop_taken - 1] + self._loop_origin if self._loop_taken else start
            cycles = min(max((start - last) * frequency, 0.0), self._ratio * (1 - 1e-9))
            down_since = None
            if not ahead:
                # A divided edge that came before the removed reference edge has set DN already.
                probe = copy.deepcopy(loop)
                try:
                    error = probe.step()
                except ModelError:
                    error = math.inf
                if error <= 0:
                    down_since = start + error
        self._loop = None

        slope = (parameters.leakage - parameters.i_pump * (1 + parameters.pump_mismatch / 2)) / parameters.c1
        # Each second-pump node (vbp, vbn) carries its kick in Hz from the loop, and DN pulls it toward -K I r.
        targets = [-gain * drop for gain, drop, _ in paths]
        slow_end = self.p.preset - self.p.control_range[1]
        edges = []
        time = start
        while time < end:
            length = min(step, end - time)
            frequency = self.p.band_frequency[band] + self.p.k_vco[band] * speed + rest + sum(kicks)
            if frequency <= 0 or speed < slow_end:
                self._collapse()
                return edges
            cycles += frequency * length
            if cycles >= self._ratio:
                cycles -= self._ratio
                edges.append(time)
                if down_since is None:
                    down_since = time
            down = down_since is not None
            speed += (slope if down else parameters.leakage / parameters.c1) * length
            kicks = [kick + ((target if down else 0.0) - kick) * min(length / tau, 1.0)
                     for kick, target, (_, _, tau) in zip(kicks, targets, paths)]
            time += length

        # The kicks decay once DN ends, and what they still take from the
        # ring's phase goes into its count, because the new loop starts them
        # at zero.
        self._speed = speed
        self._ring_cycles = cycles + sum(kick * tau for kick, (_, _, tau) in zip(kicks, paths))
        if down_since is None:
            # The returning reference edge sets UP and meets the next divided edge.
            self._open_loop(origin=end, now=end)
        else:
            # The returning reference edge ends DN, so the next divided edge meets the one after it.
            self._open_loop(origin=end + self.p.period, now=end)
            self._loop_window += 1
            self._errors[self._window] = down_since - end
        self._held = (self._loop, (speed, kicks, rest, cycles, down_since))
        return edges

    def _check_range(self):
        low, high = self.p.control_range
        speed = self._loop_speed()
        if speed < self.p.preset - high:
            self._collapse()
        else:
            self._loop.limit_speed(self.p.preset - low + self._loop_speed0)

    def _collapse(self):
        self.bias_ok = False
        self._startup = 0.0
        self._divider_running = False
        self._ring_cycles = 0.0
        self._speed = 0.0
        self._loop = None
