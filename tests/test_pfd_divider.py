import numpy as np
import pytest

from measure import MeasureError
from pll.common import BenchError, Corner
from pll.divider import clock_edges, divider_check, first_edge_count, path_skew, skew_figures, steady_periods
from pll.pfd import (PERIOD, cycle_pulses, fine_offsets, lock_brackets, lock_thresholds, match_figures, pulses,
                     worst)

PS = 1e-12
NS = 1e-9


def square(highs, t_end=40 * NS, step=1 * PS):
    """A 0 to 1 V waveform, high over each (start, stop), with 10 ps edges."""
    t = np.arange(0, t_end, step)
    v = np.zeros_like(t)
    for start, stop in highs:
        v = np.maximum(v, np.clip((t - start) / (10 * PS) + 0.5, 0, 1) * np.clip((stop - t) / (10 * PS) + 0.5, 0, 1))
    return t, v


# PULSES

def test_pulses_known_widths():
    t, v = square([(2 * NS, 2.4 * NS), (12 * NS, 13 * NS)])
    table = pulses(t, v, 0.5)
    np.testing.assert_allclose(table, [[2 * NS, 2.4 * NS], [12 * NS, 13 * NS]], atol=0.5 * PS)


def test_pulses_without_a_pulse_fail():
    t = np.arange(0, 10 * NS, 1 * PS)
    with pytest.raises(MeasureError):
        pulses(t, np.zeros_like(t), 0.5)


def test_cycle_pulses_finds_the_pulse_of_each_cycle():
    table = np.array([[2.1 * NS, 2.5 * NS], [22.0 * NS, 23.0 * NS]])
    widths, rises = cycle_pulses([2 * NS, 12 * NS, 22 * NS], PERIOD, table)
    np.testing.assert_allclose(widths[[0, 2]], [0.4 * NS, 1.0 * NS])
    np.testing.assert_allclose(rises[[0, 2]], [2.1 * NS, 22.0 * NS])
    assert np.isnan(widths[1])


def test_worst_keeps_the_sign_in_either_order():
    assert worst([3.0, -7.0, 5.0]) == -7.0
    assert worst([5.0, -7.0, 3.0][::-1]) == -7.0
    assert worst([-2.0, 6.0]) == 6.0
    with pytest.raises(MeasureError):
        worst([])


# LOCK SAMPLER

def sampler(offsets, early, late):
    """Flags of an ideal sampler: good while fb early by less than `early` and late by less than `late`."""
    offsets = np.asarray(offsets)
    return np.where(offsets < 0, -offsets < early, offsets < late)


def test_thresholds_of_each_sign():
    offsets = np.concatenate([np.arange(0.1, 1.21, 0.1), -np.arange(0.1, 1.21, 0.1)]) * NS
    brackets = lock_brackets(offsets, sampler(offsets, 0.45 * NS, 0.35 * NS))
    np.testing.assert_allclose(brackets, [[0.4 * NS, 0.5 * NS], [0.3 * NS, 0.4 * NS]])
    np.testing.assert_allclose(lock_thresholds(offsets, sampler(offsets, 0.45 * NS, 0.35 * NS)), [0.45 * NS, 0.35 * NS])
    # the reverse gives the reverse, so the signs are not swapped
    np.testing.assert_allclose(lock_thresholds(offsets, sampler(offsets, 0.35 * NS, 0.45 * NS)), [0.35 * NS, 0.45 * NS])


def test_fine_steps_inside_the_brackets():
    fine = fine_offsets(((0.4 * NS, 0.5 * NS), (0.3 * NS, 0.4 * NS)), step=20 * PS)
    np.testing.assert_allclose(fine, np.array([-0.42, -0.44, -0.46, -0.48, 0.32, 0.34, 0.36, 0.38]) * NS)


@pytest.mark.parametrize("offsets, flags", [
    ([0.2, 0.4, -0.2, -0.4], [True, True, True, False]),              # late side never cleared
    ([0.2, 0.4, -0.2, -0.4], [True, False, False, False]),            # early side never good
    ([0.2, 0.4, 0.6, -0.2, -0.4], [False, True, False, True, False]), # late flags not monotonic
    ([0.2, 0.4], [True]),                                             # lengths differ
    ([0.2, np.nan, -0.2, -0.4], [True, False, True, False]),         # not finite
    ([0.2, 0.4, -0.2, -0.4], [1, 0, 1, 0]),                          # flags not boolean
])
def test_bad_sweeps_fail(offsets, flags):
    with pytest.raises(MeasureError):
        lock_brackets(np.array(offsets) * NS, np.array(flags))


# MATCHING

def pfd_tables(errors, reset, up_delay, dn_delay, up_extra=0.0):
    """UP and DN pulse tables of an ideal PFD: the later edge starts the reset pulse."""
    starts = 2 * NS + PERIOD * np.arange(len(errors))
    up, dn = [], []
    for start, error in zip(starts, errors):
        end = start + max(error, 0) + reset
        up.append([start + up_delay, end + up_delay + up_extra])
        dn.append([start + error + dn_delay, end + dn_delay])
    return starts, np.array(up), np.array(dn)


ERRORS = np.array([0.0, 20 * PS, -20 * PS, 100 * PS, -100 * PS, 1 * NS, -1 * NS, 0.0])


def test_match_figures_of_a_matched_pfd():
    starts, up, dn = pfd_tables(ERRORS, 400 * PS, 240 * PS, 240 * PS)
    figures = match_figures(starts, ERRORS, up, dn, np.arange(len(ERRORS)))
    assert figures["pfd_reset_pulse_ps"] == pytest.approx(400, abs=0.01)
    assert figures["pfd_path_mismatch_ps"] == pytest.approx(0, abs=0.01)
    assert figures["pfd_gain_near_zero"] == pytest.approx(1, abs=1e-6)
    assert figures["pfd_gain_error_ps"] == pytest.approx(0, abs=0.01)


def test_match_figures_sign_of_a_slow_up_path():
    starts, up, dn = pfd_tables(ERRORS, 300 * PS, 247 * PS, 240 * PS)
    figures = match_figures(starts, ERRORS, up, dn, np.arange(len(ERRORS)))
    assert figures["pfd_path_mismatch_ps"] == pytest.approx(7, abs=0.01)
    starts, up, dn = pfd_tables(ERRORS, 300 * PS, 240 * PS, 247 * PS)
    figures = match_figures(starts, ERRORS, up, dn, np.arange(len(ERRORS)))
    assert figures["pfd_path_mismatch_ps"] == pytest.approx(-7, abs=0.01)
    assert figures["pfd_reset_pulse_ps"] == pytest.approx(300, abs=0.01)


def test_match_figures_see_a_wider_up_pulse():
    starts, up, dn = pfd_tables(ERRORS, 400 * PS, 240 * PS, 240 * PS, up_extra=12 * PS)
    figures = match_figures(starts, ERRORS, up, dn, np.arange(len(ERRORS)))
    assert figures["pfd_path_mismatch_ps"] == pytest.approx(12, abs=0.01)
    assert figures["pfd_gain_error_ps"] == pytest.approx(12, abs=0.01)


def test_match_figures_need_both_signs():
    errors = np.array([0.0, 20 * PS, 100 * PS])
    starts, up, dn = pfd_tables(errors, 400 * PS, 240 * PS, 240 * PS)
    with pytest.raises(MeasureError):
        match_figures(starts, errors, up, dn, np.arange(len(errors)))


# DIVIDER

def test_clock_edges_with_a_pause():
    edges = clock_edges(1 * NS, 0.5 * NS, 5, {3: 2 * NS})
    np.testing.assert_allclose(edges, np.array([0.5, 1.5, 2.5, 5.5, 6.5]) * NS)


@pytest.mark.parametrize("ratio", [8, 10, 12])
def test_first_edge_on_the_paused_clock_edge(ratio):
    period, gap = 0.4 * NS, 1.6 * NS
    gap_edge = 6 + ratio
    clock = clock_edges(period, 0.3 * NS, gap_edge + 30, {gap_edge: gap, gap_edge + 1: gap})
    release = clock[6] + 0.75 * period
    out = np.array([clock[gap_edge] + 0.6 * NS, clock[gap_edge] + 0.6 * NS + ratio * period])
    count, first = first_edge_count(clock, release, out, gap_edge, gap)
    assert count == ratio
    assert first == out[0]


def test_early_first_edge_counts_short():
    period, gap, ratio = 0.4 * NS, 1.6 * NS, 12
    gap_edge = 6 + ratio
    clock = clock_edges(period, 0.3 * NS, gap_edge + 30, {gap_edge: gap, gap_edge + 1: gap})
    release = clock[6] + 0.75 * period
    count, _ = first_edge_count(clock, release, np.array([clock[gap_edge - 2] + 0.3 * NS]), gap_edge, gap)
    assert count == ratio - 2
    with pytest.raises(MeasureError):
        first_edge_count(clock, release, np.array([release - 1 * NS]), gap_edge, gap)


def test_steady_periods():
    np.testing.assert_allclose(steady_periods(np.array([0, 1, 3, 6, 10.0]), 2), [3, 4])
    with pytest.raises(MeasureError):
        steady_periods(np.array([0, 1.0]), 2)


def test_divider_check_refuses_a_missing_frequency(tmp_path):
    corner = Corner("tt", "tt", 1.2, 27, "typ", "typ")
    with pytest.raises(BenchError):
        divider_check(corner, tmp_path, 0)


# PATH SKEW

def skew_edges(ref_delay, fb_delay, period=1 / 600e6):
    ref_pin = np.array([5, 25, 45]) * NS
    ph0 = 3 * NS + period * np.arange(80)
    return ref_pin, ref_pin + ref_delay, ph0, ph0[[10, 22, 34]] + fb_delay, period


def test_skew_sign_and_size():
    figures = skew_figures(*skew_edges(270 * PS, 250 * PS))
    assert figures["path_skew_ps"] == pytest.approx(20, abs=0.01)
    assert figures["ref_path_ps"] == pytest.approx(270, abs=0.01)
    figures = skew_figures(*skew_edges(250 * PS, 270 * PS))
    assert figures["path_skew_ps"] == pytest.approx(-20, abs=0.01)
    assert figures["fb_path_ps"] == pytest.approx(270, abs=0.01)


def test_skew_refuses_a_late_fb_edge():
    with pytest.raises(MeasureError):
        skew_figures(*skew_edges(270 * PS, 1.0 * NS))


def test_skew_refuses_edges_that_move():
    ref_pin, ref_pfd, ph0, fb, period = skew_edges(270 * PS, 250 * PS)
    with pytest.raises(MeasureError):
        skew_figures(ref_pin, ref_pfd + np.array([0, 10 * PS, 0]), ph0, fb, period)


def test_skew_refuses_missing_edges():
    ref_pin, ref_pfd, ph0, fb, period = skew_edges(270 * PS, 250 * PS)
    with pytest.raises(MeasureError):
        skew_figures(ref_pin, ref_pfd, ph0, fb[fb < ph0[0]], period)
    with pytest.raises(MeasureError):
        skew_figures(ref_pin, ref_pfd[:0], ph0, fb, period)


def test_path_skew_refuses_an_unknown_kit_corner(tmp_path):
    corner = Corner("tt", "nokit", 1.2, 27, "typ", "typ")
    with pytest.raises(BenchError):
        path_skew(corner, tmp_path)
