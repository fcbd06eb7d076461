import copy
import json
import math
import sys
from pathlib import Path

import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from harness import CheckError, drift_counts  # noqa: E402
from model.core import AnalogCore, Controls, CoreError, load_parameters, parameters_from_dict  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
PERIOD = 20e-9
BIAS = Controls(startup_en=True, preset=True, div_rst=True, therm=0b0111111, ratio_sel=2)
SEARCH = Controls(preset=True, div_rst=False, therm=0b0111111, ratio_sel=2)
CLOSE = Controls(preset=False, div_rst=True, therm=0b0111111, ratio_sel=2)
CLOSED = Controls(preset=False, div_rst=False, pfd_en=True, therm=0b0111111, ratio_sel=2)


def typical():
    return json.loads((CASES / "typical.json").read_text())


def core(**changes):
    values = typical()
    values.update(changes)
    return AnalogCore(parameters_from_dict(values))


def band6_at(frequency):
    """The typical part with every band scaled so that band 6 runs at frequency."""
    bands = typical()["band_frequency_hz"]
    return core(band_frequency_hz=[band * frequency / bands[6] for band in bands])


def run(part, controls, cycles):
    return [part.cycle(controls) for _ in range(cycles)]


def biased(part):
    run(part, BIAS, 32)
    assert part.bias_ok
    return part


# DIVIDED CLOCK IN SEARCH

def test_ring_five_percent_fast_counts_33_in_a_trial():
    # 630 MHz / 12 gives an edge every 19.048 ns from release; the window of
    # cycles 4 to 35 holds edges 5 to 37.
    part = biased(band6_at(1.05 * 600e6))
    cycles = run(part, SEARCH, 36)
    first = cycles[0][0][0]
    assert first == pytest.approx(12 / 630e6, rel=1e-9)
    window = sum(len(edges) for edges, _ in cycles[4:36])
    assert window == 33


@pytest.mark.parametrize("frequency, expected", [(606e6, 32), (630e6, 33), (570e6, 31), (310e6, 16)])
def test_trial_count_follows_frequency(frequency, expected):
    part = biased(band6_at(frequency))
    cycles = run(part, SEARCH, 36)
    edges = [index * PERIOD + offset for index, (found, _) in enumerate(cycles) for offset in found]
    inside = [time for time in edges if 4 * PERIOD <= time < 36 * PERIOD]
    step = 12 / frequency
    assert len(inside) == math.floor(36 * PERIOD / step) - math.ceil(4 * PERIOD / step) + 1 == expected


def test_ratio_sets_the_division():
    part = biased(band6_at(606e6))
    counts = {}
    for code, ratio in ((0, 8), (1, 10), (2, 12)):
        part.cycle(Controls(preset=True, div_rst=True, therm=0b0111111, ratio_sel=code))
        controls = Controls(preset=True, div_rst=False, therm=0b0111111, ratio_sel=code)
        counts[ratio] = sum(len(edges) for edges, _ in run(part, controls, 32))
    assert counts == {8: 48, 10: 38, 12: 32}


def test_divider_held_in_reset_gives_no_edges():
    part = biased(core())
    held = Controls(preset=True, div_rst=True, therm=0b0111111)
    assert all(not edges for edges, _ in run(part, held, 50))


# BIAS

def test_bias_collapses_in_power_down_and_returns_only_after_bias():
    part = biased(core())
    part.cycle(Controls(pd_core=True, therm=0b0111111))
    assert not part.bias_ok

    # No start-up: the ring stays dead and a release is a violation
    run(part, Controls(preset=True, div_rst=True, therm=0b0111111), 40)
    assert not part.bias_ok
    assert all(not edges for edges, _ in run(part, SEARCH, 40))
    assert any("bias collapsed" in violation for violation in part.violations)

    # 0.5 us of start-up is 25 cycles, and an interrupted start-up begins again
    run(part, BIAS, 24)
    assert not part.bias_ok
    part.cycle(Controls(preset=True, div_rst=True, therm=0b0111111))
    run(part, BIAS, 24)
    assert not part.bias_ok
    part.cycle(BIAS)
    assert part.bias_ok


def test_bypass_collapses_the_bias():
    part = biased(core())
    part.cycle(Controls(pd_core=True, bypass_core=True, therm=0b0111111))
    assert not part.bias_ok


# CLOSED LOOP

def close(part, cycles):
    run(part, SEARCH, 36)
    part.cycle(CLOSE)
    return run(part, CLOSED, cycles)


@pytest.mark.parametrize("frequency, sign", [(630e6, -1), (570e6, 1)])
def test_first_error_sign_follows_the_ring(frequency, sign):
    # A fast ring's divided edge leads the reference, so its error is negative
    part = biased(band6_at(frequency))
    close(part, 1)
    error, frequency_error = part.loop_state()
    assert math.copysign(1, error) == sign
    # and its first pump pulse moves the ring toward 600 MHz
    assert math.copysign(1, frequency_error - (frequency / 600e6 - 1)) == sign


def test_loop_locks_and_phase_ok_follows_the_error():
    part = biased(core())
    cycles = close(part, 300)
    flags = [ok for _, ok in cycles]
    assert not all(flags[2:40])
    assert all(flags[150:])
    error, frequency_error = part.loop_state()
    assert abs(error) < 20e-12 and abs(frequency_error) < 1e-4
    assert all(len(edges) == 1 for edges, _ in cycles[150:])


def test_leaky_part_holds_frequency_out_of_phase():
    part = biased(AnalogCore(load_parameters(CASES / "leaky_vctrl.json")))
    cycles = close(part, 400)
    error, _ = part.loop_state()
    assert -1.5e-9 < error < -0.5e-9
    assert not any(ok for _, ok in cycles[100:])
    assert all(len(edges) == 1 for edges, _ in cycles[300:])


def test_slow_part_rails_and_never_locks():
    part = biased(AnalogCore(load_parameters(CASES / "bands_all_slow.json")))
    part.cycle(Controls(startup_en=True, preset=True, div_rst=True, therm=0b1111111, ratio_sel=2))
    controls = [Controls(preset=True, div_rst=False, therm=0b1111111), Controls(preset=False, therm=0b1111111),
                Controls(preset=False, div_rst=False, pfd_en=True, therm=0b1111111)]
    run(part, controls[0], 10)
    part.cycle(controls[1])
    cycles = run(part, controls[2], 400)
    assert not any(ok for _, ok in cycles[10:])
    _, frequency_error = part.loop_state()
    # 343 MHz plus 0.1 V at 2 GHz/V is 543 MHz at most
    assert frequency_error < 543 / 600 - 1 + 0.01


# DRIFT WITH THE LOOP OPEN

def edge_times(part, controls, cycles):
    start = part.time
    return [start + index * PERIOD + offset
            for index, (edges, _) in enumerate(run(part, controls, cycles)) for offset in edges]


@pytest.mark.parametrize("rate", [0.01, -0.01, 0.003])
def test_drift_runs_fb_at_the_rate_from_its_last_edge(rate):
    part = biased(core())
    run(part, SEARCH, 36)
    part.cycle(CLOSE)
    last = edge_times(part, CLOSED, 300)[-1]
    part.drift(rate)
    start = part.time
    cycles = run(part, CLOSED, 100)
    edges = [start + index * PERIOD + offset for index, (found, _) in enumerate(cycles) for offset in found]
    step = PERIOD / (1 + rate)
    assert edges[0] == pytest.approx(last + step, abs=1e-15)
    assert all(later - earlier == pytest.approx(step, rel=1e-9) for earlier, later in zip(edges, edges[1:]))
    assert not any(ok for _, ok in cycles[1:])
    assert part.loop_state() is None


def test_drift_ends_when_the_loop_opens():
    part = biased(core())
    close(part, 300)
    part.drift(0.01)
    run(part, CLOSED, 50)
    part.cycle(CLOSE)
    cycles = run(part, CLOSED, 300)
    assert part.loop_state() is not None
    assert all(ok for _, ok in cycles[150:])


def test_drift_needs_a_closed_loop_and_a_usable_rate():
    with pytest.raises(CoreError, match="loop closed"):
        biased(core()).drift(0.01)
    for rate in (float("nan"), "0.01", True, 1.0, -0.9):
        part = biased(core())
        close(part, 50)
        with pytest.raises(CoreError):
            part.drift(rate)


def test_drift_counts_known_walks():
    ahead = [index * PERIOD / 1.01 for index in range(200)]
    behind = [index * PERIOD / 0.99 for index in range(200)]
    assert drift_counts(ahead, 0.0, 100 * PERIOD, PERIOD) == pytest.approx(1.0, abs=1e-9)
    assert drift_counts(behind, 0.0, 100 * PERIOD, PERIOD) == pytest.approx(-1.0, abs=1e-9)
    assert drift_counts(ahead, 0.3 * PERIOD, 50.3 * PERIOD, PERIOD) == pytest.approx(0.5, abs=1e-9)
    assert drift_counts(ahead, 100 * PERIOD, 0.0, PERIOD) == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("rises, end, period", [
    ([0.0, 20.0, 10.0, 30.0], 25.0, 20.0),
    ([0.0], 0.0, 20.0),
    ([0.0, 20.0, 40.0], 40.0, 20.0),
    ([0.0, 20.0, 40.0], 30.0, 0.0),
    ([0.0, 20.0, 40.0], 30.0, float("nan")),
])
def test_drift_counts_rejects_bad_input(rises, end, period):
    with pytest.raises(CheckError):
        drift_counts(rises, 0.0, end, period)


# PAUSED REFERENCE

@pytest.mark.parametrize("pause, survives", [(0.3e-6, True), (2e-6, False)])
def test_pause_slows_the_ring_and_a_long_one_collapses_the_bias(pause, survives):
    part = biased(core())
    close(part, 300)
    edges = part.pause(pause)
    gaps = [later - earlier for earlier, later in zip(edges, edges[1:])]
    assert len(gaps) >= 5
    assert all(later > earlier for earlier, later in zip(gaps, gaps[1:]))
    assert part.bias_ok == survives


def locked(**changes):
    part = biased(core(**changes))
    close(part, 400)
    return part


def errors_after(part, cycles):
    """Phase error that the loop reads after each of cycles closed cycles."""
    errors = []
    for _ in range(cycles):
        part.cycle(CLOSED)
        errors.append(part.loop_state()[0])
    return errors


@pytest.mark.parametrize("leakage", [0.0, -50e-9])
@pytest.mark.parametrize("pause", [0.4e-9, 5e-9, 15e-9])
def test_short_pause_delays_the_next_reference_edge(pause, leakage):
    # 50 nA into vctrl makes the divided clock lag by about 0.17 ns, so its edge falls inside the pause
    part = locked(leakage_a=leakage)
    reference = copy.deepcopy(part._loop)
    reference.shift_reference(pause)
    expected = [reference.step() for _ in range(6)]

    edges = part.pause(pause)
    errors = errors_after(part, 6)
    assert errors == pytest.approx(expected, abs=1e-15)
    assert part._loop.edges == reference.edges

    assert len(edges) <= 1
    paired = edges[0] if edges else 0.0
    if leakage:
        assert 0.1e-9 < paired < 0.3e-9
    else:
        assert paired < 1e-12
    assert errors[0] == pytest.approx(paired - pause, abs=1e-15)


def test_pauses_in_a_row_make_one_pause():
    for first, second in ((5e-9, 10e-9), (0.2e-6, 0.1e-6)):
        split, whole = locked(), locked()
        start = split.time
        edges = [start + edge for edge in split.pause(first)]
        edges += [start + first + edge for edge in split.pause(second)]
        assert edges == pytest.approx([start + edge for edge in whole.pause(first + second)], abs=25e-12)
        assert errors_after(split, 4) == pytest.approx(errors_after(whole, 4), abs=25e-12)


@pytest.mark.parametrize("leakage", [50e-9, 0.0, -50e-9])
def test_pause_longer_than_a_period_holds_dn_from_the_unmet_edge(leakage):
    # The divided edge that the removed reference edge would have met sets DN
    # and nothing ends it: vbp steps toward -K_vbp I2 r_vbp and vctrl ramps.
    # The next divided edge comes when the ring has counted N from it. 50 nA
    # out of vctrl puts that edge about 0.17 ns before the pause, 50 nA in puts
    # it inside.
    part = biased(core(leakage_a=leakage))
    close(part, 399)
    before = part.time
    last, _ = part.cycle(CLOSED)
    start = part.time
    loop = part._loop.p
    ring = loop.f_out * (1 + part._loop.frequency_error) - sum(part._loop.kick_frequencies)
    edges = [start + edge for edge in part.pause(1.5 * PERIOD)]
    assert 1 <= len(edges) <= 2
    unmet = ([before + edge for edge in last] + edges)[-2]
    assert abs(unmet - start) < 0.3e-9
    assert (unmet < start - 0.1e-9) if leakage > 0 else (unmet > start + 0.1e-9) if leakage < 0 else True

    kick = loop.k_vbp * loop.i_pump2 * loop.r_vbp
    tau = 1 / (2 * math.pi * loop.vbp_pole_hz)
    ramp = loop.k_vco * (loop.i_pump - loop.leakage) / loop.c1
    ring += ramp * max(start - unmet, 0.0)

    def counted(time):
        return ring * time - kick * (time + tau * math.expm1(-time / tau)) - ramp * time**2 / 2 - loop.ratio
    expected = unmet + brentq(counted, 0.5 * PERIOD, 2 * PERIOD)
    assert start + 1.3 * PERIOD < expected < start + 1.5 * PERIOD
    assert expected - 25e-12 < edges[-1] < expected + 2e-12
    flags = [ok for _, ok in run(part, CLOSED, 2)]
    assert flags == [True, False]


def test_pause_across_a_period_hands_the_loop_back_without_a_slip():
    # Just short of a period the pause is a shift, just past it DN is held.
    # Both end with the same pairing, so the edges and errors that follow agree.
    first = []
    errors = []
    for pause in (0.999 * PERIOD, 1.001 * PERIOD):
        part = locked()
        start = part.time
        part.pause(pause)
        edges, _ = part.cycle(CLOSED)
        first.append(start + pause + edges[0])
        errors.append(errors_after(part, 3))
    assert first[1] == pytest.approx(first[0], abs=50e-12)
    assert all(-0.7 * PERIOD < error < 0 for error in errors[0] + errors[1])
    assert errors[1] == pytest.approx(errors[0], abs=1e-9)


def test_pause_rejects_a_bad_length():
    part = core()
    for length in (0.0, -1e-6, math.inf, "1e-6"):
        with pytest.raises(CoreError):
            part.pause(length)


def test_controls_that_are_no_thermometer_code_are_recorded():
    part = core()
    part.cycle(Controls(therm=0b0000101))
    assert any("thermometer" in violation for violation in part.violations)


# PARAMETER FILE

def test_typical_file_loads():
    parameters = load_parameters(CASES / "typical.json")
    assert parameters.band_frequency[6] == 622e6
    assert parameters.pump_ratio[8] == pytest.approx(parameters.pump_ratio[12] * 12 / 8, rel=1e-4)
    assert parameters.loop(6, 12).i_pump == pytest.approx(645e-6 / 110, rel=1e-3)


def test_missing_file_raises(tmp_path):
    with pytest.raises(CoreError):
        load_parameters(tmp_path / "none.json")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text((CASES / "typical.json").read_text()[:-40])
    with pytest.raises(CoreError):
        load_parameters(path)


@pytest.mark.parametrize("change", [
    {"band_frequency_hz": [233e6, 298e6]},
    {"band_frequency_hz": [686e6, 622e6, 558e6, 493e6, 429e6, 364e6, 298e6, 233e6]},
    {"k_vco_hz_per_v": "4 GHz/V"},
    {"preset_v": 0.9},
    {"control_range_v": [0.534]},
    {"pump_ratio": {"8": 0.0136, "12": 0.0091}},
    {"c1_f": -40e-12},
    {"bias_start_s": float("nan")},
    {"source": ""},
    {"kit": "nokit"},
])
def test_bad_parameters_raise(change):
    values = typical()
    values.update(change)
    with pytest.raises(CoreError):
        parameters_from_dict(values)


def test_missing_parameter_raises():
    values = typical()
    del values["r_vbp_ohm"]
    with pytest.raises(CoreError):
        parameters_from_dict(values)


# VBN KICK

VBN = {"pump_vbn_ratio": 0.045, "k_vbn_hz_per_v": 2.5e9, "r_vbn_ohm": 1140, "vbn_pole_hz": 60e6}


def test_vbn_kick_reaches_the_loop():
    values = typical() | VBN
    loop = parameters_from_dict(values).loop(6, 12)
    assert loop.i_pump_vbn == pytest.approx(0.045 * 645.0e-6)
    assert (loop.k_vbn, loop.r_vbn, loop.vbn_pole_hz) == (2.5e9, 1140.0, 60e6)
    assert parameters_from_dict(typical()).loop(6, 12).i_pump_vbn == 0.0


@pytest.mark.parametrize("missing", sorted(VBN))
def test_vbn_kick_needs_all_four_keys(missing):
    values = typical() | {key: value for key, value in VBN.items() if key != missing}
    with pytest.raises(CoreError, match="vbn kick needs all"):
        parameters_from_dict(values)


# KICK PATHS' GAINS

GAINS = {"path_gains": {str(ratio): {"main": [1.2 + ratio / 100, 20e-12], "vbp": [2.5, 90e-12], "vbn": [2.4, 100e-12]}
                        for ratio in (8, 10, 12)}}


def test_path_gains_reach_the_loop_at_their_own_ratio():
    parameters = parameters_from_dict(typical() | GAINS)
    assert parameters.loop(6, 8).gain_main == pytest.approx(1.28)
    assert parameters.loop(6, 12).gain_main == pytest.approx(1.32)
    loop = parameters.loop(3, 10)
    assert (loop.gain_vbp, loop.spread_vbp, loop.gain_vbn, loop.spread_vbn) == (2.5, 90e-12, 2.4, 100e-12)
    assert parameters_from_dict(typical()).loop(6, 12).gain_main == 1.0


@pytest.mark.parametrize("change", [
    lambda gains: gains.pop("10"),
    lambda gains: gains["8"].pop("vbn"),
    lambda gains: gains["8"].__setitem__("main", [1.2]),
    lambda gains: gains["12"].__setitem__("vbp", [-1.0, 1e-10]),
    lambda gains: gains["12"].__setitem__("vbp", ["2", 1e-10]),
    lambda gains: gains.__setitem__("6", gains["8"]),
])
def test_garbled_path_gains_are_refused(change):
    values = typical() | json.loads(json.dumps(GAINS))
    change(values["path_gains"])
    with pytest.raises(CoreError):
        parameters_from_dict(values)
