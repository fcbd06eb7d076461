import json
import math
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.loop import (LoopParameters, ModelError, SampledLoop, bandwidth_peaking, closed_loop,  # noqa: E402
                        continuous_closed_loop, damping, last_outside, linear_step_response, loop_resistance,
                        natural_frequency, poles, refit, settle_time, static_offset, step_response)
from model.noise import (check_sources, control_phase_noise, edge_jitter_psd, integrated_jitter,  # noqa: E402
                         isf_from_kicks, jitter_by_source, load_sources, oscillator_shaped, pump_timing_psd,
                         reference_shaped, ring_phase_noise)

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "tests" / "cases" / "model" / "sources.json"
PLOT = ROOT / "model" / "plot_noise.py"
PS = 1e-12
NS = 1e-9
T_REF = 20 * NS
F_OSC = 600e6
T_OSC = 1 / F_OSC


def first_cut(**changes):
    # K_VCO 4 GHz/V, K_vbp 1.6 GHz/V, 6 uA and 150 uA pumps, 340 ohm on vbp
    values = dict(ratio=12, k_vco=4e9, k_vbp=1.6e9, i_pump=6e-6, i_pump2=150e-6, r_vbp=340.0, vbp_pole_hz=120e6)
    values.update(changes)
    return LoopParameters(**values)


def aimed(f_n=0.85e6, zeta=1.2, **changes):
    values = dict(k_vco=3.98e9, k_vbp=1.6e9, i_d=645e-6, r_vbp=337.0, vbp_pole_hz=120e6, ratio=12)
    values.update(changes)
    return refit(f_n=f_n, zeta=zeta, **values)["parameters"]


# CONTINUOUS CONSTANTS

def test_natural_frequency_and_damping_by_hand():
    # omega_n^2 = 6 uA * 4 GHz/V / (12 * 40 pF) = 5e13, so f_n = 7.0711e6 / 2 pi
    # R = 150 uA * 340 * 1.6 / (4 * 6 uA) = 3.4 kohm, zeta = 3.4k * 40p * 7.0711e6 / 2
    p = first_cut()
    assert natural_frequency(p) == pytest.approx(1.12540e6, rel=1e-5, abs=0)
    assert loop_resistance(p) == pytest.approx(3400.0, rel=1e-12, abs=0)
    assert damping(p) == pytest.approx(0.480833, rel=1e-5, abs=0)


def test_damping_follows_the_vbp_gain_not_the_vctrl_gain():
    low = first_cut(k_vbp=0.8e9)
    assert damping(low) == pytest.approx(damping(first_cut()) / 2, rel=1e-12, abs=0)
    assert natural_frequency(low) == natural_frequency(first_cut())


def test_vbn_kick_adds_to_the_loop_resistor_by_hand():
    # vbn path: 30 uA * 1140 ohm * 2.5 GHz/V = 85.5 MHz against 4 GHz/V * 6 uA, so R grows by 3562.5 ohm
    p = first_cut(i_pump_vbn=30e-6, r_vbn=1140.0, k_vbn=2.5e9, vbn_pole_hz=60e6)
    assert loop_resistance(p) == pytest.approx(3400.0 + 3562.5, rel=1e-12, abs=0)
    assert natural_frequency(p) == natural_frequency(first_cut())


def test_two_equal_kick_paths_match_one_of_twice_the_current():
    # Half the second pump on vbp and half on a vbn node with the same gain, drop and pole is the same loop
    one = first_cut()
    two = first_cut(i_pump2=75e-6, i_pump_vbn=75e-6, r_vbn=340.0, k_vbn=1.6e9, vbn_pole_hz=120e6)
    f = np.geomspace(1e4, 25e6, 50)
    assert np.allclose(closed_loop(two, f), closed_loop(one, f), rtol=1e-9, atol=1e-12)
    assert np.allclose(step_response(two, 100 * PS, 40), step_response(one, 100 * PS, 40), rtol=0, atol=1e-16)


def test_vbn_kick_damps_the_loop():
    # The vbp kick alone gives zeta near 0.48 and peaking; the vbn kick raises zeta and lowers the peaking
    bare = first_cut()
    damped = first_cut(i_pump_vbn=30e-6, r_vbn=1140.0, k_vbn=2.5e9, vbn_pole_hz=60e6)
    assert damping(damped) > 2 * damping(bare)
    assert bandwidth_peaking(damped)[1] < bandwidth_peaking(bare)[1] / 2
    assert len(poles(damped)) == 4 and len(poles(bare)) == 3


def test_negative_vbp_gain_works_against_the_vbn_kick_by_hand():
    # K_vbp of -0.4 GHz/V takes 150 uA * 340 ohm * 0.4 GHz/V = 20.4 MHz off the vbn path's 85.5 MHz
    p = first_cut(k_vbp=-0.4e9, i_pump_vbn=30e-6, r_vbn=1140.0, k_vbn=2.5e9, vbn_pole_hz=60e6)
    assert loop_resistance(p) == pytest.approx((85.5e6 - 20.4e6) / (4e9 * 6e-6), rel=1e-12, abs=0)


def test_kicks_that_slow_the_ring_on_up_fail():
    with pytest.raises(ModelError, match="must speed the ring on UP"):
        first_cut(k_vbp=-0.4e9)


@pytest.mark.parametrize("change, message", [
    (dict(i_pump_vbn=30e-6), "r_vbn must be positive"),
    (dict(i_pump_vbn=30e-6, r_vbn=1140.0, k_vbn=2.5e9), "vbn_pole_hz must be positive"),
    (dict(i_pump_vbn=-30e-6), "must not be negative"),
    (dict(i_pump_vbn=30e-6, r_vbn=1140.0, k_vbn=float("nan"), vbn_pole_hz=60e6), "not finite"),
])
def test_vbn_kick_rejects_a_partial_or_garbled_path(change, message):
    with pytest.raises(ModelError, match=message):
        first_cut(**change)


# SAMPLED CLOSED LOOP

def test_sampled_loop_tends_to_the_textbook_loop():
    # A reference a thousand times faster, with a vbp pole far above it
    p = first_cut(f_ref=50e9, vbp_pole_hz=1e14)
    f = np.geomspace(1e4, 3e7, 60)
    sampled = closed_loop(p, f)
    textbook = continuous_closed_loop(p, f)
    assert np.max(np.abs(sampled - textbook) / np.abs(textbook)) < 2e-3
    assert abs(closed_loop(p, [0.0])[0] - 1) < 1e-12


def test_continuous_limit_bandwidth_against_the_closed_form():
    # omega_3dB = omega_n sqrt(1 + 2 z^2 + sqrt((1 + 2 z^2)^2 + 1)), 2.808 f_n at zeta = 1.2
    p = aimed(f_n=0.75e6, vbp_pole_hz=1e14, f_ref=50e9)
    bandwidth, peaking = bandwidth_peaking(p)
    assert bandwidth == pytest.approx(0.75e6 * 2.8078, rel=2e-3, abs=0)
    textbook = 20 * np.log10(np.max(np.abs(continuous_closed_loop(p, np.geomspace(1e4, 1e7, 20000)))))
    assert peaking == pytest.approx(textbook, abs=0.01)


def test_sampling_at_the_reference_widens_the_loop():
    # f_n 0.75 MHz, zeta 1.2 sampled at 50 MHz: 2.43 MHz and 1.0 dB, against 2.11 MHz continuous
    bandwidth, peaking = bandwidth_peaking(aimed(f_n=0.75e6))
    assert bandwidth == pytest.approx(2.43e6, abs=0.02e6)
    assert peaking == pytest.approx(0.98, abs=0.05)


def test_closed_loop_is_unity_at_dc_and_falls_at_half_the_reference():
    p = aimed()
    assert closed_loop(p, 0.0) == pytest.approx(1.0, abs=1e-12)
    assert abs(closed_loop(p, 25e6)) < 0.35


@pytest.mark.parametrize("pole", [10e6, 40e6, 1e12])
def test_vbp_pole_spreads_the_kick(pole):
    # Only 1 - exp(-T / tau) of the proportional kick lands before the next edge
    p = aimed(vbp_pole_hz=pole)
    landed = -math.expm1(-T_REF * 2 * math.pi * pole)
    gain = (p.k_vbp * p.i_pump2 * p.r_vbp * landed + p.k_vco * p.i_pump * T_REF / p.c1) / p.f_out
    assert linear_step_response(p, 10 * PS, 2)[1] == pytest.approx(-10 * PS * (1 - gain), rel=1e-9, abs=0)
    assert step_response(p, 10 * PS, 2)[1] == pytest.approx(-10 * PS * (1 - gain), rel=2e-3, abs=0)


def test_unstable_sampled_loop_raises():
    # A proportional kick of more than twice the error each cycle
    p = first_cut(i_pump2=150e-6 * 20)
    assert np.max(np.abs(poles(p))) > 1
    with pytest.raises(ModelError):
        closed_loop(p, [1e6])


# CYCLE-BY-CYCLE LOOP

def test_step_response_sign_and_final_value():
    p = aimed()
    late = step_response(p, 0.5 * NS, 300)
    assert late[0] == pytest.approx(-0.5 * NS, abs=1e-15)
    assert late[1] > late[0]
    assert abs(late[-1]) < 0.01 * PS

    early = step_response(p, -0.5 * NS, 300)
    assert 0.45 * NS < early[0] < 0.5 * NS
    assert early[1] < early[0]
    assert abs(early[-1]) < 0.01 * PS


def test_first_correction_by_hand():
    # fb leads by 0.5 ns: DN for exactly 0.5 ns, and the next edge comes
    # (K_vbp I2 r_vbp + K_VCO I_pump T / C1) / f_out of the error later.
    p = aimed()
    gain = (p.k_vbp * p.i_pump2 * p.r_vbp + p.k_vco * p.i_pump * T_REF / p.c1) / p.f_out
    errors = step_response(p, 0.5 * NS, 2)
    assert errors[1] == pytest.approx(-0.5 * NS * (1 - gain), rel=2e-3, abs=0)


def test_cycle_model_matches_the_sampled_model_on_small_steps():
    p = aimed()
    for step in (10 * PS, -10 * PS):
        difference = step_response(p, step, 80) - linear_step_response(p, step, 80)
        assert np.max(np.abs(difference)) < 2e-3 * abs(step)


def test_path_gains_add_to_the_first_correction_by_hand():
    # Gains of 101 and 201 over 1 ps saturate at once: the DN pulses run 100 ps longer on the main pump and 200 ps
    # longer on the second.
    p = LoopParameters(**(asdict(aimed()) | dict(gain_main=101.0, spread_main=1 * PS, gain_vbp=201.0, spread_vbp=1 * PS)))
    main = p.k_vco * p.i_pump * T_REF / p.c1 / p.f_out
    kick = p.k_vbp * p.i_pump2 * p.r_vbp / p.f_out
    errors = step_response(p, 0.5 * NS, 2)
    assert errors[1] == pytest.approx(-0.5 * NS + main * 0.6 * NS + kick * 0.7 * NS, rel=2e-3, abs=0)


def test_a_gain_under_one_shortens_the_first_correction():
    # Gain 0.5 over 200 ps: at 500 ps the main pump delivers I (500 - 0.5 * 200 * (1 - exp(-2.5))) ps.
    p = LoopParameters(**(asdict(aimed()) | dict(gain_main=0.5, spread_main=200 * PS)))
    main = p.k_vco * p.i_pump * T_REF / p.c1 / p.f_out
    kick = p.k_vbp * p.i_pump2 * p.r_vbp / p.f_out
    delivered = 0.5 * NS - 100 * PS * (1 - math.exp(-2.5))
    errors = step_response(p, 0.5 * NS, 2)
    assert errors[1] == pytest.approx(-0.5 * NS + main * delivered + kick * 0.5 * NS, rel=2e-3, abs=0)


def test_unit_gains_are_the_plain_loop():
    p = aimed()
    same = LoopParameters(**(asdict(p) | dict(spread_main=50 * PS, spread_vbp=50 * PS, spread_vbn=50 * PS)))
    assert np.array_equal(step_response(p, 0.5 * NS, 20), step_response(same, 0.5 * NS, 20))


def test_path_gains_at_small_errors_match_the_sampled_model():
    p = LoopParameters(**(asdict(aimed()) | dict(gain_main=1.3, spread_main=100 * PS, gain_vbp=1.75, spread_vbp=80 * PS)))
    assert p.path_gain("main") == 1.3 and p.path_gain("vbp") == 1.75 and p.path_gain("vbn") == 1.0
    step = 0.2 * PS
    difference = step_response(p, step, 80) - linear_step_response(p, step, 80)
    assert np.max(np.abs(difference)) < 5e-3 * step
    assert np.max(np.abs(step_response(aimed(), step, 80) - step_response(p, step, 80))) > 0.05 * step


def test_each_kick_path_takes_its_own_gain():
    # The vbn kick alone at gain 2 moves the loop as the same kick with twice its current.
    base = LoopParameters(**(asdict(aimed()) | dict(i_pump_vbn=20e-6, r_vbn=1000.0, k_vbn=2e9, vbn_pole_hz=60e6)))
    doubled = LoopParameters(**(asdict(base) | dict(gain_vbn=2.0, spread_vbn=1.0)))
    twice = LoopParameters(**(asdict(base) | dict(i_pump_vbn=40e-6)))
    small = 0.2 * PS
    assert linear_step_response(doubled, small, 40) == pytest.approx(linear_step_response(twice, small, 40), rel=1e-9, abs=1e-24)
    assert loop_resistance(doubled) == pytest.approx(loop_resistance(twice), rel=1e-12)
    assert loop_resistance(doubled) > loop_resistance(base)


def test_main_gain_sets_the_natural_frequency_and_the_resistance():
    p = aimed()
    gained = LoopParameters(**(asdict(p) | dict(gain_main=1.44, spread_main=1 * NS)))
    assert natural_frequency(gained) == pytest.approx(1.2 * natural_frequency(p), rel=1e-12)
    assert loop_resistance(gained) == pytest.approx(loop_resistance(p) / 1.44, rel=1e-12)
    assert damping(gained) == pytest.approx(damping(p) / 1.2, rel=1e-12)


def test_static_offset_takes_the_main_gain():
    # (0.05 * 3.44 uA * 400 ps - 1 nA * 20 ns) / (1.5 * 0.975 * 3.44 uA), spread long against the offset
    p = LoopParameters(**(asdict(aimed()) | dict(pump_mismatch=0.05, reset_pulse=400e-12, leakage=1e-9,
                                                  gain_main=1.5, spread_main=2 * NS)))
    assert static_offset(p) == pytest.approx(14.549 * PS / 1.5, rel=1e-3, abs=0)
    assert SampledLoop.locked(p).phase_error == pytest.approx(14.549 * PS / 1.5, abs=0.05 * PS)


def test_a_loop_started_with_fb_ahead_runs_dn_once():
    # Divided edge 0 comes 5 ns before reference edge 0, so DN runs alone for 5 ns and then both reset.
    p = aimed()
    loop = SampledLoop(p, phase_error=-5 * NS)
    loop._run(0.0, True)
    assert -loop._speed == pytest.approx(p.i_pump * 5 * NS / p.c1, rel=1e-6)


@pytest.mark.parametrize("mismatch, reset, leakage, expected", [
    # (0.05 * 3.44 uA * 400 ps - 1 nA * 20 ns) / (0.975 * 3.44 uA)
    (0.05, 400e-12, 1e-9, 14.549 * PS),
    # -3 nA * 20 ns / 3.44 uA: leakage speeds the ring, so fb leads
    (0.0, 400e-12, 3e-9, -17.442 * PS),
    # -0.05 * 400 ps / 0.975: the DN pulse of the locked error runs at the weaker DN
    (-0.05, 400e-12, 0.0, -20.513 * PS),
])
def test_static_offset_in_lock(mismatch, reset, leakage, expected):
    p = aimed(f_n=0.85e6)
    p = LoopParameters(**(asdict(p) | dict(pump_mismatch=mismatch, reset_pulse=reset, leakage=leakage)))
    assert p.i_pump == pytest.approx(3.43998e-6, rel=1e-5, abs=0)
    assert static_offset(p) == pytest.approx(expected, rel=1e-3, abs=0)
    loop = SampledLoop.locked(p)
    assert loop.phase_error == pytest.approx(expected, abs=0.05 * PS)
    assert step_response(p, 0.5 * NS, 400)[-1] == pytest.approx(expected, abs=0.05 * PS)


def test_drift_runs_the_ring_free():
    # A ring 1% fast gains T / 1.01 - T on the reference every cycle
    loop = SampledLoop(aimed(), phase_error=100 * PS, frequency_error=0.01)
    errors = [loop.drift() for _ in range(5)]
    assert np.diff(errors) == pytest.approx(T_REF / 1.01 - T_REF, rel=1e-9, abs=0)
    assert loop.vctrl_offset < 0
    assert loop.frequency_error == pytest.approx(0.01, rel=1e-12, abs=0)


def test_slow_ring_raises_vctrl_offset_and_locks_from_a_frequency_error():
    loop = SampledLoop(aimed(), phase_error=2 * NS, frequency_error=-0.12)
    assert loop.vctrl_offset > 0
    errors = [loop.step() for _ in range(600)]
    assert max(errors) > 5 * NS
    assert abs(errors[-1]) < 1 * PS
    assert abs(loop.frequency_error) < 1e-6


@pytest.mark.parametrize("frequency_error", [-0.3, 0.3])
def test_cycle_slips_keep_the_pfd_pairing(frequency_error):
    # A loop with zeta near 0.1 slips a few cycles before it locks
    loop = SampledLoop(first_cut(i_pump2=30e-6), phase_error=2 * NS, frequency_error=frequency_error)
    errors = np.array([loop.step() for _ in range(1500)])
    assert np.max(np.abs(errors)) < 2 * T_REF
    assert loop._dropped != 0
    assert abs(errors[-1]) < 1 * PS


def test_pfd_back_on_pairs_with_the_next_divided_edge():
    loop = SampledLoop(aimed(), phase_error=0.0, frequency_error=-0.05)
    drifted = [loop.drift() for _ in range(30)]
    assert drifted[-1] == pytest.approx(29 * T_REF * 0.05 / 0.95, rel=1e-9, abs=0)
    assert 0 <= loop.step() < T_REF


def proportional_only(**changes):
    # Proportional gain K_vbp I2 r_vbp / f_out = 1.2e9 * 200 uA * 500 / 600 MHz = 0.2, integral path idle
    values = dict(ratio=12, k_vco=4e9, k_vbp=1.2e9, i_pump=1e-12, i_pump2=200e-6, r_vbp=500.0, vbp_pole_hz=500e6)
    values.update(changes)
    return LoopParameters(**values)


def test_settle_time_by_hand():
    # e_k = -200 ps * 0.8^k: 21.5 ps at k = 10 and 17.2 ps at k = 11, so the last cycle outside 20 ps is 10
    assert settle_time(proportional_only(), -200 * PS, 0.0) == pytest.approx(10 * T_REF, rel=1e-9, abs=0)
    # Twice the kick: 0.6^4 * 200 = 25.9 ps, 0.6^5 * 200 = 15.6 ps
    settle = settle_time(proportional_only(i_pump2=400e-6), -200 * PS, 0.0)
    assert settle == pytest.approx(4 * T_REF, rel=1e-9, abs=0)


def test_settle_time_of_the_aimed_loop():
    settle = settle_time(aimed(), 2 * NS, 0.0)
    assert 0.8e-6 < settle < 2.0e-6


def test_settle_time_raises_when_not_settled():
    with pytest.raises(ModelError):
        settle_time(aimed(), 2 * NS, 0.0, cycles=30)


@pytest.mark.parametrize("errors, index", [
    ([50 * PS, -30 * PS, 5 * PS, 1 * PS, 0.0], 1),
    ([5 * PS, -30 * PS, 50 * PS, 1 * PS, 0.0], 2),
    ([0.0, 1 * PS, 2 * PS], -1),
])
def test_last_outside_picks_the_latest_in_either_order(errors, index):
    assert last_outside(errors, 0.0, 20 * PS) == index


# PUMP SIZING

def test_refit_round_trip():
    fit = refit(3.98e9, 1.6e9, 645e-6, 337.0, 120e6, 12)
    p = fit["parameters"]
    assert natural_frequency(p) == pytest.approx(0.85e6, rel=1e-12, abs=0)
    assert damping(p) == pytest.approx(1.2, rel=1e-12, abs=0)
    # (2 pi 0.85 MHz)^2 * 12 * 40 pF / 3.98 GHz/V = 3.44 uA
    assert fit["i_pump"] == pytest.approx(3.440e-6, rel=1e-3, abs=0)
    assert fit["x"] == pytest.approx(3.440e-6 / 645e-6, rel=1e-3, abs=0)
    assert fit["y"] == pytest.approx(2 * 1.2 * 3.98e9 * 3.44e-6 / (40e-12 * 2 * math.pi * 0.85e6 * 337 * 1.6e9)
                                     / 645e-6, rel=1e-3, abs=0)
    assert 2.7e6 < fit["bandwidth_hz"] < 2.9e6
    assert fit["peaking_db"] < 1.5


def test_refit_ratios_scale_as_one_over_n():
    eight = refit(3.98e9, 1.6e9, 645e-6, 337.0, 120e6, 8)
    twelve = refit(3.98e9, 1.6e9, 645e-6, 337.0, 120e6, 12)
    assert eight["x"] / twelve["x"] == pytest.approx(8 / 12, rel=1e-12, abs=0)


# GARBLED INPUT

GOOD = dict(ratio=12, k_vco=4e9, k_vbp=1.6e9, i_pump=6e-6, i_pump2=150e-6, r_vbp=340.0, vbp_pole_hz=120e6)


@pytest.mark.parametrize("change", [
    dict(i_pump=0.0), dict(i_pump=-6e-6), dict(i_pump2=-1e-6), dict(k_vco=float("nan")),
    dict(k_vbp=float("inf")), dict(r_vbp=0.0), dict(vbp_pole_hz=-1.0), dict(c1=0.0), dict(ratio=9),
    dict(ratio=12.0), dict(ratio=True), dict(i_pump="6u"), dict(leakage=float("nan")),
    dict(reset_pulse=-1e-12), dict(reset_pulse=15e-9), dict(pump_mismatch=1.5),
    dict(gain_main=0.0), dict(gain_vbp=-1.2, spread_vbp=1e-10), dict(gain_vbn=float("nan")), dict(gain_main=1.2),
    dict(gain_vbp=1.5, spread_vbp=-1e-11), dict(spread_main=float("inf")), dict(gain_vbn="1.5", spread_vbn=1e-10),
])
def test_parameters_reject_garbled_values(change):
    with pytest.raises(ModelError):
        LoopParameters(**(GOOD | change))


def test_parameters_from_dict():
    assert LoopParameters.from_dict(GOOD) == LoopParameters(**GOOD)
    for key in GOOD:
        partial = dict(GOOD)
        del partial[key]
        with pytest.raises(ModelError):
            LoopParameters.from_dict(partial)
    with pytest.raises(ModelError):
        LoopParameters.from_dict(GOOD | {"i_pmup": 1e-6})
    with pytest.raises(ModelError):
        LoopParameters.from_dict([("ratio", 12)])


@pytest.mark.parametrize("call", [
    lambda p: closed_loop(p, [26e6]),
    lambda p: closed_loop(p, [-1.0]),
    lambda p: closed_loop(p, [float("nan")]),
    lambda p: closed_loop(p, []),
    lambda p: SampledLoop(p, phase_error=float("nan")),
    lambda p: SampledLoop(p, frequency_error=-1.0),
    lambda p: SampledLoop(asdict(p)),
    lambda p: step_response(p, 0.5e-9, 0),
    lambda p: step_response(p, 25e-9, 10),
    lambda p: settle_time(p, 1e-9, 0.0, band=0.0),
    lambda p: settle_time(p, 1e-9, 0.0, cycles=10),
    lambda p: refit(3.98e9, 1.6e9, 645e-6, 337.0, 120e6, 12, zeta=-1.2),
    lambda p: refit(3.98e9, 1.6e9, 0.0, 337.0, 120e6, 12),
    lambda p: refit(float("nan"), 1.6e9, 645e-6, 337.0, 120e6, 12),
    lambda p: refit(3.98e9, 1.6e9, 645e-6, 337.0, 120e6, 11),
    lambda p: last_outside([], 0.0, 1e-12),
    lambda p: last_outside([0.0, float("nan")], 0.0, 1e-12),
])
def test_calls_reject_garbled_input(call):
    with pytest.raises(ModelError):
        call(aimed())
    assert issubclass(ModelError, ValueError)


# NOISE
def test_flat_floor_integrates_by_hand():
    # 2 * 1e-10 * (25e6 - 1e4) = 4.998e-3 rad^2, sqrt / (2 pi 600 MHz) = 18.753 ps
    f = np.geomspace(1e3, 1e8, 50)
    assert integrated_jitter(f, np.full(f.size, -100.0), F_OSC) == pytest.approx(18.753 * PS, rel=1e-4, abs=0)


def test_one_over_f_squared_integrates_by_hand():
    # L = 1e-10 (1 MHz / f)^2: 2 * 100 * (1/10 kHz - 1/25 MHz) = 0.019992 rad^2, so 37.506 ps
    f = np.array([1e3, 1e9])
    level = -100 - 20 * np.log10(f / 1e6)
    assert integrated_jitter(f, level, F_OSC) == pytest.approx(37.506 * PS, rel=1e-4, abs=0)
    assert integrated_jitter(f, level, F_OSC, f_low=1e6, f_high=2e6) == pytest.approx(
        math.sqrt(2 * 100 * (1e-6 - 0.5e-6)) / (2 * math.pi * F_OSC), rel=1e-9, abs=0)


def kicks(gamma, count=32, charge=1e-15, q_max=100e-15, start=3):
    # Kick times spread over later cycles and out of order
    x = (np.arange(count) * 7 % count) / count
    times = (start + np.arange(count) + x) * T_OSC
    shifts = -gamma(x) * T_OSC * charge / (2 * np.pi * q_max)
    return times, shifts, charge, q_max


def test_sine_isf_has_no_dc():
    times, shifts, charge, q_max = kicks(lambda x: np.sin(2 * np.pi * x))
    isf = isf_from_kicks(times, shifts, T_OSC, charge, q_max)
    assert isf["gamma_rms"] == pytest.approx(1 / math.sqrt(2), rel=1e-9, abs=0)
    assert isf["gamma_dc"] == pytest.approx(0.0, abs=1e-12)
    assert np.all(np.diff(isf["x"]) > 0)


def test_isf_sign_and_scale():
    # A kick that delays the later edges by T q / (2 pi q_max) everywhere is Gamma = -1
    times, shifts, charge, q_max = kicks(lambda x: -np.ones_like(x))
    isf = isf_from_kicks(times, shifts, T_OSC, charge, q_max)
    assert np.all(shifts > 0)
    assert isf["gamma_dc"] == pytest.approx(-1.0, rel=1e-12, abs=0)
    assert isf["gamma_rms"] == pytest.approx(1.0, rel=1e-12, abs=0)
    doubled = isf_from_kicks(times, shifts, T_OSC, 2 * charge, q_max)
    assert doubled["gamma_rms"] == pytest.approx(0.5, rel=1e-12, abs=0)


def test_ring_phase_noise_by_hand():
    # 0.25 * 1e-22 / (2 * (100 fC)^2 * (2 pi 1 MHz)^2) = 3.1663e-11, -105.00 dBc/Hz
    level = ring_phase_noise([1e6], F_OSC, 0.5, 0.0, 1e-22, 0.0, 100e-15, 1)[0]
    assert level == pytest.approx(-104.994, abs=0.01)
    eight = ring_phase_noise([1e6], F_OSC, 0.5, 0.0, 1e-22, 0.0, 100e-15, 8)[0]
    assert eight == pytest.approx(level + 9.031, abs=0.01)
    # Gamma_dc 0.25 and a 1 MHz corner: the 1/f^3 corner is 1 MHz * (0.25 / 0.5)^2 = 250 kHz, where noise doubles
    with_flicker = ring_phase_noise([250e3], F_OSC, 0.5, 0.25, 1e-22, 1e6, 100e-15, 1)[0]
    white = ring_phase_noise([250e3], F_OSC, 0.5, 0.0, 1e-22, 1e6, 100e-15, 1)[0]
    assert white == pytest.approx(level + 12.041, abs=0.01)
    assert with_flicker - white == pytest.approx(3.0103, abs=1e-3)


def test_loop_shaping():
    p = aimed()
    f = np.array([1e4, 25e6])
    # Ring noise well inside the loop is suppressed, reference noise passes
    open_loop = ring_phase_noise(f, F_OSC, 0.5, 0.0, 1e-22, 0.0, 100e-15, 8)
    shaped = oscillator_shaped(p, f, open_loop)
    assert shaped[0] < open_loop[0] - 40
    # PFD jitter 1 ps an edge: 2 (1 ps)^2 / 50 MHz = 4e-32 s^2/Hz, times (2 pi 600 MHz)^2 / 2 is -125.46 dBc/Hz
    reference = reference_shaped(p, f, edge_jitter_psd(1 * PS, 50e6, f))
    assert reference[0] == pytest.approx(-125.46, abs=0.01)
    assert reference[1] < reference[0] - 8


def test_pump_and_control_noise_by_hand():
    p = aimed()
    # 1e-24 * 0.02 / (3.44 uA * 50 MHz)^2
    psd = pump_timing_psd(p, 1e-24, 0.02, [1e5])
    assert psd[0] == pytest.approx(2e-26 / (3.43998e-6 * 50e6) ** 2, rel=1e-5, abs=0)
    # 1.6 GHz/V, 1e-16 V^2/Hz at 1 MHz: 2.56e-10 / 2 is -98.93 dBc/Hz
    assert control_phase_noise([1e6], 1.6e9, 1e-16)[0] == pytest.approx(-98.928, abs=0.01)


def test_jitter_by_source_adds_in_quadrature():
    result = jitter_by_source(load_sources(SOURCES))
    assert set(result) == {"ring", "control vbn", "pump", "pfd_divider", "buffers", "total"}
    parts = [curve["jitter_s"] for name, curve in result.items() if name != "total"]
    assert result["total"]["jitter_s"] == pytest.approx(math.sqrt(sum(part**2 for part in parts)), rel=1e-3, abs=0)
    assert 1 * PS < result["total"]["jitter_s"] < 50 * PS


def test_plot_script_writes_a_png(tmp_path):
    output = tmp_path / "noise.png"
    run = subprocess.run([sys.executable, str(PLOT), str(SOURCES), "-o", str(output)],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "total" in run.stdout


@pytest.mark.parametrize("garble", [
    lambda sources: sources.pop("ring"),
    lambda sources: sources.pop("loop"),
    lambda sources: sources["ring"].pop("q_max"),
    lambda sources: sources["loop"].pop("k_vbp"),
    lambda sources: sources["pump"].update(duty=1.5),
    lambda sources: sources["ring"].update(white_psd=-1e-22),
    lambda sources: sources["control"]["vbn"].update(gain=1.0),
    lambda sources: sources.update(spare={}),
    lambda sources: sources["buffers"].update(jitter_s=0.0),
])
def test_garbled_sources_fail(tmp_path, garble):
    sources = json.loads(SOURCES.read_text())
    garble(sources)
    path = tmp_path / "sources.json"
    path.write_text(json.dumps(sources))
    with pytest.raises(ModelError):
        jitter_by_source(load_sources(path))


def test_plot_script_fails_on_a_garbled_file(tmp_path):
    sources = json.loads(SOURCES.read_text())
    del sources["ring"]["nodes"]
    path = tmp_path / "sources.json"
    path.write_text(json.dumps(sources))
    run = subprocess.run([sys.executable, str(PLOT), str(path), "-o", str(tmp_path / "noise.png")],
                         capture_output=True, text=True, check=False)
    assert run.returncode != 0
    assert "nodes" in run.stderr
    assert not (tmp_path / "noise.png").exists()


def test_unreadable_sources_fail(tmp_path):
    with pytest.raises(ModelError):
        load_sources(tmp_path / "absent.json")
    (tmp_path / "broken.json").write_text("{\"loop\": ")
    with pytest.raises(ModelError):
        load_sources(tmp_path / "broken.json")
    with pytest.raises(ModelError):
        check_sources([1, 2])


@pytest.mark.parametrize("call", [
    lambda: integrated_jitter([1e3, 1e9], [-100.0, float("nan")], F_OSC),
    lambda: integrated_jitter([1e9, 1e3], [-100.0, -100.0], F_OSC),
    lambda: integrated_jitter([2e4, 1e9], [-100.0, -100.0], F_OSC),
    lambda: integrated_jitter([1e3, 1e7], [-100.0, -100.0], F_OSC),
    lambda: integrated_jitter([1e3, 1e9], [-100.0], F_OSC),
    lambda: integrated_jitter([1e3, 1e9], [-100.0, -100.0], 0.0),
    lambda: integrated_jitter([1e3, 1e9], [-100.0, -100.0], F_OSC, f_low=1e6, f_high=1e5),
    lambda: isf_from_kicks(*kicks(np.sin, count=4)[:2], T_OSC, 1e-15, 100e-15),
    lambda: isf_from_kicks(np.zeros(10), np.zeros(10), T_OSC, 1e-15, 100e-15),
    lambda: isf_from_kicks(*kicks(np.sin)[:2], T_OSC, 20e-15, 100e-15),
    lambda: isf_from_kicks(*kicks(np.sin)[:2], T_OSC, -1e-15, 100e-15),
    lambda: isf_from_kicks(*kicks(np.sin)[:2], float("nan"), 1e-15, 100e-15),
    lambda: ring_phase_noise([1e6], F_OSC, 0.5, 0.0, 0.0, 0.0, 100e-15, 8),
    lambda: ring_phase_noise([1e6], F_OSC, 0.5, 0.6, 1e-22, 0.0, 100e-15, 8),
    lambda: ring_phase_noise([1e6], F_OSC, 0.5, 0.0, 1e-22, 0.0, 100e-15, 0),
    lambda: ring_phase_noise([0.0], F_OSC, 0.5, 0.0, 1e-22, 0.0, 100e-15, 8),
    lambda: ring_phase_noise([1e6], F_OSC, float("nan"), 0.0, 1e-22, 0.0, 100e-15, 8),
    lambda: pump_timing_psd(aimed(), 1e-24, 0.0, [1e5]),
    lambda: control_phase_noise([1e6], -1.6e9, 1e-16),
])
def test_noise_rejects_garbled_input(call):
    with pytest.raises(ModelError):
        call()
