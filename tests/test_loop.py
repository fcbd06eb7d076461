import math

import numpy as np
import pytest

from measure import MeasureError
from pll.common import BenchError
from pll.fit import extended_grid, grid_points, moved_grid, pfd_without_sampler, vbn_gain, vbp_gain
from pll.loop import (correction_sign, count_errors, cycle_errors, locked_stretch, model_error_pct, path_skew,
                      ring_edges, ripple_jitter_pp, step_difference)

PS = 1e-12
NS = 1e-9
T_REF = 20 * NS
T_RING = T_REF / 12


# CYCLE INDEX

def test_cycle_errors_index_by_period():
    times = 3 * NS + T_REF * np.array([0, 1, 2, 4]) + np.array([0, 0, 0.5 * NS, 0.5 * NS])
    cycles = cycle_errors(times, [10 * PS, 20 * PS, 30 * PS, 40 * PS], 3 * NS, T_REF)
    assert sorted(cycles) == [0, 1, 2, 4]
    assert cycles[4] == pytest.approx(40 * PS)


@pytest.mark.parametrize("times, errors", [
    ([3 * NS, 3 * NS + T_REF / 2], [0.0, 0.0]),
    ([3 * NS, 3 * NS], [0.0, 0.0]),
    ([3 * NS, math.nan], [0.0, 0.0]),
    ([3 * NS], [0.0, 0.0]),
    ([], []),
])
def test_cycle_errors_garbled(times, errors):
    with pytest.raises(MeasureError):
        cycle_errors(times, errors, 3 * NS, T_REF)


# STEP DIFFERENCE

def test_step_difference_known_answer():
    plain = {index: 30 * PS for index in range(11)}
    step = dict(plain) | {5: -470 * PS, 6: -300 * PS, 7: -100 * PS}
    indices, difference = step_difference(step, plain, 5)
    assert indices.tolist() == [5, 6, 7, 8, 9, 10]
    np.testing.assert_allclose(difference[:3], [-500 * PS, -330 * PS, -130 * PS])
    assert np.all(difference[3:] == 0)

    _, reverse = step_difference(plain, step, 5)
    np.testing.assert_allclose(reverse, -difference)


def test_step_difference_missing_edges():
    plain = {index: 0.0 for index in range(11)}
    with pytest.raises(MeasureError):
        step_difference({index: 0.0 for index in range(6, 11)}, plain, 5)
    with pytest.raises(MeasureError):
        step_difference({index: 0.0 for index in range(11) if index != 8}, plain, 5)


# COUNT ERRORS

def clock(count, start=0.3 * NS):
    return start + T_RING * np.arange(count)


def test_count_errors_exact_ratio():
    ph0 = clock(12 * 6 + 5)
    fb = ph0[2::12] + 150 * PS
    assert count_errors(fb, ph0, 12) == (0, fb.size - 1)


def test_count_errors_short_and_halved():
    ph0 = clock(12 * 6 + 5)
    fb = ph0[[2, 14, 25, 37, 50]] + 150 * PS
    assert count_errors(fb, ph0, 12) == (2, 4)
    assert count_errors(ph0[2::6] + 150 * PS, ph0, 12)[0] == (ph0[2::6].size - 1)
    assert count_errors(ph0[2::12] + 150 * PS, ph0, 6)[0] == (ph0[2::12].size - 1)


def test_count_errors_periods_outside_ph0_are_left_out():
    ph0 = clock(30, start=25 * NS)
    fb = np.array([5 * NS, 25.5 * NS, 25.5 * NS + 12 * T_RING, 80 * NS])
    assert count_errors(fb, ph0, 12) == (0, 1)


@pytest.mark.parametrize("fb, ph0", [
    (np.array([1 * NS, 0.5 * NS]), clock(40)),
    (np.array([1 * NS, math.nan]), clock(40)),
    (np.array([1 * NS]), clock(40)),
    (np.array([100 * NS, 120 * NS]), clock(40)),
    (np.array([1 * NS, 21 * NS]), np.array([])),
])
def test_count_errors_garbled(fb, ph0):
    with pytest.raises(MeasureError):
        count_errors(fb, ph0, 12)


# CORRECTION SIGN

def test_correction_sign_right_way():
    assert correction_sign([-500 * PS, -380 * PS, -250 * PS], 0.4e-3, 500 * PS) == 1
    assert correction_sign([500 * PS, 380 * PS, 250 * PS], -0.4e-3, -500 * PS) == 1


@pytest.mark.parametrize("differences, vctrl", [
    ([-500 * PS, -380 * PS, -250 * PS], -0.4e-3),
    ([-500 * PS, -620 * PS, -750 * PS], 0.4e-3),
    ([-500 * PS, -620 * PS, -750 * PS], -0.4e-3),
])
def test_correction_sign_wrong_way(differences, vctrl):
    assert correction_sign(differences, vctrl, 500 * PS) == 0


@pytest.mark.parametrize("differences, vctrl, step", [
    ([500 * PS, 380 * PS], 0.4e-3, 500 * PS),
    ([-1000 * PS, -800 * PS], 0.4e-3, 500 * PS),
    ([-500 * PS], 0.4e-3, 500 * PS),
    ([-500 * PS, math.nan], 0.4e-3, 500 * PS),
    ([-500 * PS, -400 * PS], math.nan, 500 * PS),
    ([0.0, 0.0], 0.4e-3, 0.0),
])
def test_correction_sign_garbled(differences, vctrl, step):
    with pytest.raises(MeasureError):
        correction_sign(differences, vctrl, step)


# PATH SKEW

def skew_case(reference_delay, divider_delay, cycles=6):
    pin = 4 * NS + T_REF * np.arange(cycles)
    ph0 = 0.2 * NS + T_RING * np.arange(12 * cycles + 30)
    fb = ph0[10::12][:cycles] + divider_delay
    return pin, pin + reference_delay, ph0, fb


def test_path_skew_known_answer():
    pin, ref, ph0, fb = skew_case(150 * PS, 350 * PS)
    np.testing.assert_allclose(path_skew(pin, ref, ph0, fb, 350 * PS), -200 * PS, atol=1e-15)

    pin, ref, ph0, fb = skew_case(350 * PS, 150 * PS)
    np.testing.assert_allclose(path_skew(pin, ref, ph0, fb, 150 * PS), 200 * PS, atol=1e-15)


def test_path_skew_garbled():
    pin, ref, ph0, fb = skew_case(150 * PS, 350 * PS)
    with pytest.raises(MeasureError):
        path_skew(pin, ref, ph0, fb[::-1], 350 * PS)
    with pytest.raises(MeasureError):
        path_skew(pin, ref, ph0, fb + 10 * T_REF, 350 * PS)
    with pytest.raises(MeasureError):
        path_skew(pin[:1], ref, ph0, fb, 350 * PS)


# MODEL COMPARISON

def test_model_error_picks_the_largest_difference_in_either_place():
    model = np.array([-500, -350, -200, -100]) * PS
    early = np.array([-500, -300, -200, -100]) * PS
    late = np.array([-500, -350, -200, -125]) * PS
    assert model_error_pct(early, model, 500 * PS) == pytest.approx(10.0)
    assert model_error_pct(late, model, 500 * PS) == pytest.approx(5.0)
    assert model_error_pct(model, early, -500 * PS) == pytest.approx(10.0)


@pytest.mark.parametrize("simulated, model, step", [
    ([0.0, 1.0], [0.0], 500 * PS),
    ([], [], 500 * PS),
    ([0.0, math.nan], [0.0, 0.0], 500 * PS),
    ([0.0], [0.0], 0.0),
])
def test_model_error_garbled(simulated, model, step):
    with pytest.raises(MeasureError):
        model_error_pct(simulated, model, step)


# RING EDGES AND LOCKED STRETCH

def test_ring_edges_from_divided_angle():
    t = np.linspace(0, 100 * NS, 20001)
    angle = 2 * np.pi * 50e6 * t - 0.3
    edges = ring_edges(t, np.cos(angle), np.sin(angle), 12)
    np.testing.assert_allclose(np.diff(edges), T_RING, rtol=1e-6)
    assert np.min(np.abs(2 * np.pi * 50e6 * edges - 0.3)) < 1e-6
    with pytest.raises(MeasureError):
        ring_edges(t, np.cos(-angle), np.sin(-angle), 12)
    with pytest.raises(MeasureError):
        ring_edges(t[:-1], np.cos(angle), np.sin(angle), 12)


def test_locked_stretch():
    times = T_REF * np.arange(20)
    errors = np.zeros(20)
    errors[6] = 30 * PS
    assert locked_stretch(times, errors, 20 * PS, cycles=5) == pytest.approx(times[7])
    assert locked_stretch(times, np.zeros(20), 20 * PS, cycles=5) == pytest.approx(times[0])
    with pytest.raises(MeasureError):
        locked_stretch(times[:3], errors[:3], 20 * PS, cycles=5)


# SURFACE GAINS

def test_surface_gains_known_answer():
    # f = 600 MHz (1 + 4 dn - 2 dp + 1 dn^2 + 0 dp^2 + 3 dn dp) about (0.5, 0.6)
    surface = {"f0": 600e6, "vbn0": 0.5, "vbp0": 0.6, "kn": 4.0, "kp": -2.0, "knn": 1.0, "kpp": 0.0, "knp": 3.0}
    # at dn = 0.01, dp = -0.02: df/dvbn = 600e6 (4 + 0.02 - 0.06), df/dvbp = 600e6 (-2 + 0.03)
    assert vbn_gain(surface, 0.51, 0.58) == pytest.approx(600e6 * 3.96)
    assert vbp_gain(surface, 0.51, 0.58) == pytest.approx(600e6 * -1.97)


# PFD WITHOUT ITS LOCK SAMPLER (settling run)

PFD_CASE = """.subckt pfd vddd vss ref fb pfd_en up upb dn dnb up2 up2b dn2 dn2b phase_ok
x1 up upb ref vddd reset_n vddd vss sg13g2_dfrbp_1
x2 dn dnb fb vddd reset_n vddd vss sg13g2_dfrbp_1
x15 up_n up vddd vss sg13g2_inv_1
xs5 quiet up_n dn_n vddd vss sg13g2_and2_1
xs13 phase_ok phase_ok_n ref_copy quiet pfd_en vddd vss sg13g2_dfrbp_1
XCS6 quiet vss cparasitic C=2f
XC1 reset_n vss cparasitic C=3f
.ends pfd"""


def test_pfd_without_sampler_drops_only_the_sampler():
    text = pfd_without_sampler(PFD_CASE)
    names = [line.split()[0] for line in text.split("\n")[1:-1]]
    assert names == ["x1", "x2", "x15", "XC1", "rhold_phase_ok"]
    assert text.startswith(".subckt pfd ") and text.endswith(".ends pfd")


@pytest.mark.parametrize("line, old", [
    ("xs5 quiet up_n dn_n vddd vss sg13g2_and2_1", "xs5 quiet up dn_n vddd vss sg13g2_and2_1"),
    ("XCS6 quiet vss", "XCS6 ref vss"),
    ("x15 up_n up vddd vss sg13g2_inv_1", "x15 phase_ok up vddd vss sg13g2_inv_1"),
])
def test_pfd_without_sampler_refuses_a_sampler_on_the_detector(line, old):
    with pytest.raises(BenchError):
        pfd_without_sampler(PFD_CASE.replace(line, old))


@pytest.mark.parametrize("text", [
    "\n".join(line for line in PFD_CASE.split("\n") if not line.lower().startswith(("xs", "xcs"))),
    PFD_CASE.replace(" phase_ok\n", "\n", 1),
    PFD_CASE.replace(".subckt pfd ", ".subckt pump "),
])
def test_pfd_without_sampler_refuses_a_netlist_without_one(text):
    with pytest.raises(BenchError):
        pfd_without_sampler(text)


# RIPPLE

def test_ripple_jitter_known_answer():
    plain = 2 * NS + T_RING * np.arange(120)
    shift = 7 * PS * np.sin(2 * np.pi * 10e6 * plain)
    assert ripple_jitter_pp(plain, plain + shift, 0.0, 1e-6) == pytest.approx(14 * PS, rel=0.02)
    assert ripple_jitter_pp(plain + shift, plain, 0.0, 1e-6) == pytest.approx(14 * PS, rel=0.02)


def test_ripple_jitter_large_swing_pairs_in_order():
    plain = 2 * NS + T_RING * np.arange(120)
    shift = 3 * T_RING * np.sin(2 * np.pi * 10e6 * (plain - plain[0]))
    assert ripple_jitter_pp(plain, plain + shift, 0.0, plain[-1] + NS) == pytest.approx(6 * T_RING, rel=0.02)


def test_ripple_jitter_window():
    plain = 2 * NS + T_RING * np.arange(120)
    rippled = plain.copy()
    rippled[:10] += 30 * PS
    rippled[50] += 5 * PS
    rippled[110:] += 40 * PS
    assert ripple_jitter_pp(plain, rippled, plain[9] + 100 * PS, plain[100] + PS) == pytest.approx(5 * PS)
    assert ripple_jitter_pp(plain, rippled[:-12], plain[9] + 100 * PS, plain[100] + PS) == pytest.approx(5 * PS)


@pytest.mark.parametrize("plain, rippled", [
    (2 * NS + T_RING * np.arange(20), 2 * NS + T_RING * np.arange(1, 21)),
    (2 * NS + T_RING * np.arange(20), np.r_[2 * NS + T_RING * np.arange(5), 2 * NS + T_RING * np.arange(7, 20)]),
    (2 * NS + T_RING * np.arange(20), np.r_[2 * NS, math.nan, 2 * NS + T_RING * np.arange(2, 20)]),
    (2 * NS + T_RING * np.arange(2), 2 * NS + T_RING * np.arange(2)),
    ([], []),
])
def test_ripple_jitter_garbled(plain, rippled):
    with pytest.raises(MeasureError):
        ripple_jitter_pp(plain, rippled, 2.5 * NS, 1e-6)


# FIT GRID

GRID = {"low": 0.531, "centre": 0.571, "high": 0.611, "kick_low": 0.5, "kick_high": 0.5}


def test_grid_points_at_both_ends():
    points = grid_points(2, GRID)
    assert [(volts, state) for _, volts, state in points[:3]] == [(0.531, "idle"), (0.571, "idle"), (0.611, "idle")]
    assert sorted((volts, state) for _, volts, state in points[3:]) == [
        (0.531, "dn"), (0.531, "up"), (0.611, "dn"), (0.611, "up")]


def test_moved_grid_draws_in_the_failed_end():
    moved = moved_grid(GRID, [(0.611, "idle", 0.0)])
    assert moved["high"] == pytest.approx(0.591) and moved["low"] == 0.531
    moved = moved_grid(GRID, [(0.611, "idle", 0.0), (0.611, "dn", 0.027)])
    assert moved["high"] == pytest.approx(0.584)
    moved = moved_grid(GRID, [(0.611, "dn", 0.027)])
    assert moved["high"] == pytest.approx(0.584) and moved["low"] == 0.531
    moved = moved_grid(GRID, [(0.611, "dn", 0.001)])
    assert moved["high"] == pytest.approx(0.606)
    moved = moved_grid(GRID, [(0.531, "up", -0.02)])
    assert moved["low"] == pytest.approx(0.551) and moved["high"] == 0.611
    moved = moved_grid(GRID, [(0.531, "idle", 0.0)])
    assert moved["low"] == pytest.approx(0.551) and moved["high"] == 0.611


def test_moved_grid_recentres_past_the_centre():
    moved = moved_grid(GRID, [(0.611, "dn", 0.05)])
    assert moved["high"] == pytest.approx(0.561) and moved["centre"] == pytest.approx(0.546)


@pytest.mark.parametrize("failed", [[], [(0.571, "idle", 0.0)], [(0.6, "dn", 0.02)], [(0.611, "dn", 0.065)]])
def test_moved_grid_undecided(failed):
    with pytest.raises(BenchError):
        moved_grid(GRID, failed)


def test_extended_grid_carries_the_nearer_end():
    assert extended_grid(GRID, 0.50)["low"] == pytest.approx(0.49)
    assert extended_grid(GRID, 0.50)["high"] == 0.611
    assert extended_grid(GRID, 0.65)["high"] == pytest.approx(0.66)
    with pytest.raises(BenchError):
        extended_grid(GRID, 0.56)
