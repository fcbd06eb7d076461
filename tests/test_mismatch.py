import numpy as np
import pytest

from pll.common import BenchError
from pll.mismatch import about_mean, ring_delays

PS = 1e-12
VDD = 1.2
PERIOD = 1.8e-9
STAGE_DELAYS = np.array([240, 210, 225, 225]) * PS      # sums to half the period
BUFFER_DELAYS = np.array([150, 160, 140, 155, 150, 145, 170, 150]) * PS


def synthetic_ring(stage_delays=STAGE_DELAYS, buffer_delays=BUFFER_DELAYS):
    """A ring whose stage k output lags its input by stage_delays[k], and buffers that lag their inputs."""
    omega = 2 * np.pi / PERIOD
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
    stages, buffers, _ = ring_delays(synthetic_ring(), VDD)
    assert np.array(stages) == pytest.approx(STAGE_DELAYS, abs=0.2 * PS)
    assert np.array(buffers) == pytest.approx(BUFFER_DELAYS, abs=0.2 * PS)


def test_ring_delays_tell_stages_and_buffers_apart():
    stages, buffers, _ = ring_delays(synthetic_ring(STAGE_DELAYS[::-1], BUFFER_DELAYS[::-1]), VDD)
    assert np.array(stages) == pytest.approx(STAGE_DELAYS[::-1], abs=0.2 * PS)
    assert np.array(buffers) == pytest.approx(BUFFER_DELAYS[::-1], abs=0.2 * PS)


def test_ring_delays_missing_phase():
    waves = synthetic_ring()
    del waves["v(ph5)"]
    with pytest.raises(BenchError):
        ring_delays(waves, VDD)


@pytest.mark.parametrize("delays, index, expected", [
    ([240, 210, 225, 225], 0, 15), ([210, 240, 225, 225], 0, -15), ([210, 240, 225, 225], 1, 15), ([5, 5], 1, 0)])
def test_about_mean(delays, index, expected):
    assert about_mean(delays, index) == pytest.approx(expected)


@pytest.mark.parametrize("delays, index", [([240], 0), ([240, float("nan")], 0), ([], 0), ([1, 2], 2), ([1, 2], -1)])
def test_about_mean_refuses_garbled_samples(delays, index):
    with pytest.raises(BenchError):
        about_mean(delays, index)
