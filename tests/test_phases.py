import math

import numpy as np
import pytest

from measure import MeasureError
from pll.common import BenchError
from pll.phases import CYCLES, LAND, TARGET, about_mean, check_landing, figures, log_slope, ring_delays, second_point, spacing_errors, toward

PS = 1e-12
PERIOD = 1 / 600e6
VDD = 1.2


def phase_edges(offsets=np.zeros(8), cycles=12, jitter=None):
    """Rising edges of ph0 to ph7, phase k at k eighths of the period plus offsets[k]."""
    base = 3e-9 + PERIOD * np.arange(cycles)
    if jitter is not None:
        base = base + jitter
    return [base + k * PERIOD / 8 + offsets[k] for k in range(8)]


def test_even_phases_give_no_error():
    assert spacing_errors(phase_edges()) == pytest.approx(np.zeros(8), abs=1e-16)


def test_one_late_phase_shows_on_both_of_its_pairs():
    offsets = np.zeros(8)
    offsets[3] = 5 * PS
    errors = spacing_errors(phase_edges(offsets))
    assert errors[2] == pytest.approx(5 * PS, abs=1e-15)
    assert errors[3] == pytest.approx(-5 * PS, abs=1e-15)
    assert np.delete(errors, [2, 3]) == pytest.approx(np.zeros(6), abs=1e-15)


def test_last_pair_closes_on_the_next_ph0():
    offsets = np.zeros(8)
    offsets[7] = -4 * PS
    errors = spacing_errors(phase_edges(offsets))
    assert errors[6] == pytest.approx(-4 * PS, abs=1e-15)
    assert errors[7] == pytest.approx(4 * PS, abs=1e-15)


def test_errors_average_over_cycles():
    offsets = np.zeros(8)
    edges = phase_edges(offsets)
    edges[1] = edges[1] + np.where(np.arange(edges[1].size) % 2 == 0, 2 * PS, 6 * PS)
    errors = spacing_errors(edges, cycles=10)
    assert errors[0] == pytest.approx(4 * PS, abs=1e-15)


def test_swapped_phases_read_large():
    edges = phase_edges()
    edges[2], edges[5] = edges[5], edges[2]
    with pytest.raises(MeasureError):
        spacing_errors(edges)


@pytest.mark.parametrize("edges", [
    phase_edges()[:7],
    phase_edges(cycles=CYCLES),
    [np.array([1e-9, np.nan])] * 8,
    [phase[::-1] for phase in phase_edges()],
])
def test_garbled_phases_fail(edges):
    with pytest.raises(MeasureError):
        spacing_errors(edges)


# STAGE AND BUFFER DELAYS

RING_PERIOD = 1.8e-9
STAGE_DELAYS = np.array([240, 210, 225, 225]) * PS      # sums to half the period
BUFFER_DELAYS = np.array([150, 160, 140, 155, 150, 145, 170, 150]) * PS


def synthetic_ring(stage_delays=STAGE_DELAYS, buffer_delays=BUFFER_DELAYS, period=RING_PERIOD):
    """A ring whose stage k output lags its input by stage_delays[k], and buffers that lag their inputs."""
    omega = 2 * np.pi / period
    t = np.arange(0, 30e-9, 10 * PS)
    # stage 4's output is sin(omega t); stage 1 takes it turned over
    lags = np.pi + omega * np.cumsum(stage_delays)
    angles = [omega * t - lag for lag in lags]
    waves = {}
    for k in range(4):
        waves[f"v(p{k})"] = (t, 0.9 + 0.15 * np.sin(angles[k]))
        waves[f"v(p{k + 4})"] = (t, 0.9 - 0.15 * np.sin(angles[k]))
    for k in range(8):
        angle = angles[k % 4] - (np.pi if k >= 4 else 0) - omega * buffer_delays[k]
        waves[f"v(ph{k})"] = (t, VDD / 2 * (1 + np.sin(angle)))
    return waves


def test_ring_delays_known_answer():
    stages, buffers = ring_delays(synthetic_ring(), VDD, 15e-9)
    assert np.array(stages) == pytest.approx(STAGE_DELAYS, abs=0.2 * PS)
    assert np.array(buffers) == pytest.approx(BUFFER_DELAYS, abs=0.2 * PS)


def test_ring_delays_tell_stages_and_buffers_apart():
    stages, buffers = ring_delays(synthetic_ring(STAGE_DELAYS[::-1], BUFFER_DELAYS[::-1]), VDD, 15e-9)
    assert np.array(stages) == pytest.approx(STAGE_DELAYS[::-1], abs=0.2 * PS)
    assert np.array(buffers) == pytest.approx(BUFFER_DELAYS[::-1], abs=0.2 * PS)


def test_ring_delays_missing_phase():
    waves = synthetic_ring()
    del waves["v(ph5)"]
    with pytest.raises(BenchError):
        ring_delays(waves, VDD, 15e-9)


def test_ring_delays_with_no_edge_after_first():
    with pytest.raises(MeasureError):
        ring_delays(synthetic_ring(), VDD, 40e-9)


@pytest.mark.parametrize("delays, index, expected", [
    ([240, 210, 225, 225], 0, 15), ([210, 240, 225, 225], 0, -15), ([210, 240, 225, 225], 1, 15), ([5, 5], 1, 0)])
def test_about_mean(delays, index, expected):
    assert about_mean(delays, index) == pytest.approx(expected)


@pytest.mark.parametrize("delays, index", [([240], 0), ([240, float("nan")], 0), ([], 0), ([1, 2], 2), ([1, 2], -1)])
def test_about_mean_refuses_garbled_samples(delays, index):
    with pytest.raises(BenchError):
        about_mean(delays, index)


def test_figures_of_one_run():
    # 3 ns of settling and three cycles; the buffer outputs of the synthetic ring are evenly spaced
    result = figures(synthetic_ring(STAGE_DELAYS * 0 + RING_PERIOD / 8, BUFFER_DELAYS * 0 + 150 * PS), VDD, 3e-9, 3)
    assert result["frequency"] == pytest.approx(1 / RING_PERIOD, rel=1e-4)
    assert result["errors"] == pytest.approx(np.zeros(8), abs=0.2 * PS)
    assert result["stages"] == pytest.approx([RING_PERIOD / 8] * 4, abs=0.2 * PS)
    assert result["buffers"] == pytest.approx([150 * PS] * 8, abs=0.2 * PS)


def test_figures_see_a_late_buffer():
    buffers = BUFFER_DELAYS * 0 + 150 * PS
    buffers[2] += 6 * PS
    result = figures(synthetic_ring(STAGE_DELAYS * 0 + RING_PERIOD / 8, buffers), VDD, 3e-9, 3)
    assert result["errors"][1] == pytest.approx(6 * PS, abs=0.2 * PS)
    assert result["errors"][2] == pytest.approx(-6 * PS, abs=0.2 * PS)
    assert about_mean(result["buffers"], 2) == pytest.approx(6 * PS * 7 / 8, abs=0.2 * PS)


# VCTRL FOR THE TARGET

@pytest.mark.parametrize("v_a, v_b", [(0.55, 0.57), (0.57, 0.55)])
def test_log_slope_known_answer_in_both_orders(v_a, v_b):
    f = {0.55: 600e6, 0.57: 600e6 * math.exp(-5.0 * 0.02)}
    assert log_slope(v_a, f[v_a], v_b, f[v_b]) == pytest.approx(-5.0)


@pytest.mark.parametrize("points", [(0.55, 600e6, 0.57, 620e6), (0.55, 600e6, 0.57, 600e6), (0.55, 600e6, 0.55, 590e6),
                                    (0.55, 0.0, 0.57, 590e6), (0.55, 600e6, 0.57, float("nan"))])
def test_log_slope_refuses_a_ring_that_does_not_follow_vctrl(points):
    with pytest.raises(BenchError):
        log_slope(*points)


def test_toward_moves_vctrl_the_right_way():
    assert toward(0.57, 550e6, -5.0) == pytest.approx(0.57 + math.log(600 / 550) / -5.0)
    assert toward(0.57, 550e6, -5.0) < 0.57
    assert toward(0.57, 650e6, -5.0) > 0.57
    assert toward(0.57, 600e6, -5.0) == pytest.approx(0.57)


def test_second_point_keeps_its_distance():
    assert second_point(0.57, 550e6, 1.0) == pytest.approx(0.57 + math.log(600 / 550) / -5.4)
    assert abs(second_point(0.57, 600e6, 1.0) - 0.57) == pytest.approx(0.01)
    assert second_point(0.57, 601e6, 1.0) == pytest.approx(0.58)
    assert second_point(0.57, 599e6, 1.0) == pytest.approx(0.56)
    assert second_point(0.57, 300e6, 1.0) == pytest.approx(0.49)
    assert second_point(0.57, 1200e6, 1.0) == pytest.approx(0.65)


@pytest.mark.parametrize("share", [0.0, 0.5, -0.5, 0.99, -0.99])
def test_a_run_near_the_target_lands(share):
    check_landing(TARGET * (1 + share * LAND))


@pytest.mark.parametrize("frequency", [TARGET * (1 + 1.01 * LAND), TARGET * (1 - 1.01 * LAND), TARGET * 2, TARGET / 2,
                                       float("nan")])
def test_a_run_off_the_target_fails(frequency):
    with pytest.raises(BenchError):
        check_landing(frequency)
