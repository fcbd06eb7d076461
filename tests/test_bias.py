import numpy as np
import pytest

from pll.bias import node_figures, pole_frequency, step_pole, vbn_gain, worst_start
from pll.common import BenchError

MHZ = 1e6


def single_pole(pole, resistance=250.0):
    frequency = np.logspace(5, 11, 241)
    return frequency, resistance / np.sqrt(1 + (frequency / pole) ** 2)


# VBP POLE

@pytest.mark.parametrize("pole", [40 * MHZ, 256 * MHZ, 1.3e9])
def test_pole_of_single_pole(pole):
    frequency, magnitude = single_pole(pole)
    assert pole_frequency(frequency, magnitude) == pytest.approx(pole, rel=0.01)


def test_pole_ignores_scale():
    frequency, magnitude = single_pole(80 * MHZ)
    assert pole_frequency(frequency, 7 * magnitude) == pytest.approx(80 * MHZ, rel=0.01)


def test_pole_two_poles_is_lower():
    frequency, magnitude = single_pole(100 * MHZ)
    second = 1 / np.sqrt(1 + (frequency / (100 * MHZ)) ** 2)
    assert pole_frequency(frequency, magnitude * second) == pytest.approx(64.4 * MHZ, rel=0.02)


def test_pole_peaking_raises():
    frequency = np.logspace(5, 11, 241)
    s = 1j * frequency / (100 * MHZ)
    magnitude = np.abs(1 / (s ** 2 + 0.2 * s + 1))
    with pytest.raises(BenchError, match="peaks"):
        pole_frequency(frequency, magnitude)


@pytest.mark.parametrize("frequency, magnitude, message", [
    ([1e6, 1e7], [1.0, 0.5], "three points"),
    ([1e6, 1e7, 1e8], [1.0, 0.5], "three points"),
    ([1e6, 1e8, 1e7], [1.0, 0.9, 0.5], "rise"),
    ([0.0, 1e7, 1e8], [1.0, 0.9, 0.5], "rise"),
    ([1e6, 1e7, 1e8], [1.0, np.nan, 0.5], "finite"),
    ([1e6, 1e7, 1e8], [0.0, 0.0, 0.0], "low-frequency"),
    ([1e6, 1e7, 1e8], [1.0, 0.99, 0.98], "3 dB"),
])
def test_pole_bad_input_raises(frequency, magnitude, message):
    with pytest.raises(BenchError, match=message):
        pole_frequency(frequency, magnitude)


# VBP NODE FIGURES

FREE = [[0.635, 0.447, -3.04e-3], [0.6346, 0.447, -3.04e-3], [0.602, 0.447, -3.04e-3], [0.675, 0.447, -3.04e-3]]


def test_node_figures_known():
    held = [[0.0], [180e-6], [-170e-6]]
    figures = node_figures(FREE, held, 2e-6)
    assert figures["r_vbp"] == pytest.approx(200.0)
    assert figures["tail"] == pytest.approx(760e-6)
    assert figures["i2_up"] == pytest.approx(180e-6)
    assert figures["i2_dn"] == pytest.approx(170e-6)
    assert figures["y_up"] == pytest.approx(180 / 760)
    assert figures["kick_up"] == pytest.approx(-0.033)
    assert figures["kick_dn"] == pytest.approx(0.040)


def test_node_figures_swapped_legs_go_negative():
    held = [[0.0], [-170e-6], [180e-6]]
    figures = node_figures(FREE, held, 2e-6)
    assert figures["i2_up"] < 0 and figures["i2_dn"] < 0


@pytest.mark.parametrize("free, held, probe, message", [
    (FREE[:3], [[0.0], [1e-4], [-1e-4]], 2e-6, "number of points"),
    (FREE, [[0.0], [1e-4]], 2e-6, "number of points"),
    (FREE, [[0.0], [1e-4], [-1e-4]], 0.0, "probe"),
    ([FREE[1], FREE[0], FREE[2], FREE[3]], [[0.0], [1e-4], [-1e-4]], 2e-6, "did not fall"),
    ([[0.635, 0.447, 1e-3]] + FREE[1:], [[0.0], [1e-4], [-1e-4]], 2e-6, "tail"),
])
def test_node_figures_bad_input_raises(free, held, probe, message):
    with pytest.raises(BenchError, match=message):
        node_figures(free, held, probe)


# VBN NODE FIGURES

FREE_VBN = [[0.633, 0.447, -3.04e-3], [0.633, 0.4447, -3.04e-3], [0.633, 0.517, -3.04e-3], [0.633, 0.378, -3.04e-3]]


def test_vbn_figures_known():
    held = [[0.0], [-60e-6], [57e-6]]
    figures = node_figures(FREE_VBN, held, 2e-6, node="vbn")
    assert figures["r_vbp"] == pytest.approx(1150.0)
    assert figures["i2_up"] == pytest.approx(60e-6)
    assert figures["i2_dn"] == pytest.approx(57e-6)
    assert figures["kick_up"] == pytest.approx(0.070)
    assert figures["kick_dn"] == pytest.approx(-0.069)


def test_vbn_figures_swapped_legs_go_negative():
    held = [[0.0], [57e-6], [-60e-6]]
    figures = node_figures(FREE_VBN, held, 2e-6, node="vbn")
    assert figures["i2_up"] < 0 and figures["i2_dn"] < 0


def test_node_figures_unknown_node_raises():
    with pytest.raises(BenchError, match="no kicked node"):
        node_figures(FREE_VBN, [[0.0], [-6e-5], [6e-5]], 2e-6, node="vctrl")


# STEP POLE

def single_step(pole, kick=0.07, start=1e-9):
    t = np.linspace(0, 40e-9, 8001)
    rise = np.where(t > start, 1 - np.exp(-(t - start) * 2 * np.pi * pole), 0.0)
    return t, 0.447 + kick * rise


@pytest.mark.parametrize("pole, kick", [(50 * MHZ, 0.07), (120 * MHZ, -0.069)])
def test_step_pole_known(pole, kick):
    t, v = single_step(pole, kick)
    assert step_pole(t, v, 1e-9, kick) == pytest.approx(pole, rel=0.01)


@pytest.mark.parametrize("t, v, kick, message", [
    ([0.0, 1e-9], [0.4, 0.5], 0.07, "three points"),
    ([0.0, 1e-9, 2e-9], [0.4, np.nan, 0.5], 0.07, "finite"),
    ([0.0, 1e-9, 2e-9], [0.4, 0.4, 0.5], 0.0, "too small"),
    ([2e-9, 3e-9, 4e-9], [0.4, 0.4, 0.5], 0.07, "bracket"),
    ([0.0, 1e-9, 2e-9, 3e-9], [0.4, 0.4, 0.41, 0.42], 0.07, "63%"),
])
def test_step_pole_bad_input_raises(t, v, kick, message):
    with pytest.raises(BenchError, match=message):
        step_pole(t, v, 1e-9, kick)


# VBN GAIN

def test_vbn_gain_known():
    result = vbn_gain((590e6, 0.427), (645e6, 0.447))
    assert result["k_vbn_hz_per_v"] == pytest.approx(2.75e9)
    assert result["vbn_excursion_v"] == pytest.approx(0.020)


@pytest.mark.parametrize("sink, source, message", [
    ((645e6, 0.427), (590e6, 0.447), "speed up"),
    ((590e6, 0.447), (645e6, 0.427), "wrong way"),
    ((np.nan, 0.427), (645e6, 0.447), "positive"),
    ((0.0, 0.427), (645e6, 0.447), "positive"),
])
def test_vbn_gain_bad_input_raises(sink, source, message):
    with pytest.raises(BenchError, match=message):
        vbn_gain(sink, source)


# START-UP

def test_worst_start_both_orders():
    assert worst_start({-40.0: 310e-9, 105.0: 120e-9}) == (310e-9, -40.0)
    assert worst_start({-40.0: 120e-9, 105.0: 310e-9}) == (310e-9, 105.0)


@pytest.mark.parametrize("times", [{}, {-40.0: None, 105.0: 1e-7}, {-40.0: np.nan}, {105.0: -1e-9}])
def test_worst_start_bad_input_raises(times):
    with pytest.raises(BenchError):
        worst_start(times)
