import math
import re

import numpy as np
import pytest

import measure
from pll import noise
from pll.common import BenchError


PERIOD = 1.6e-9


def kick_train(shifts, signals=4, settle=0.3):
    """Crossings of an unkicked ring and of a kicked one whose edges move by each shift, settling within `settle` cycles."""
    kicks = PERIOD * (2.5 * np.arange(1, len(shifts) + 1) + 0.3 * (0.37 * np.arange(len(shifts)) % 1))
    reference, kicked = [], []
    for signal in range(signals):
        edges = 0.5e-9 + signal * PERIOD / signals + PERIOD * np.arange(int(kicks[-1] / PERIOD) + 4)
        total = np.zeros_like(edges)
        for time, shift in zip(kicks, shifts):
            after = edges - time
            ramp = np.clip(after / (settle * PERIOD), 0, 1)
            total += shift * ramp
        reference.append(edges)
        kicked.append(edges + total)
    return reference, kicked, kicks


# KICKS

def test_kick_shifts_recover_known_steps_and_sign():
    shifts = np.array([2e-12, -1e-12, 0.5e-12, -3e-12, 0.0, 1.5e-12, -0.25e-12, 4e-12])
    reference, kicked, kicks = kick_train(shifts)
    found, resolution = noise.kick_shifts(reference, kicked, kicks, PERIOD, settle=1.0)
    assert np.allclose(found, shifts, rtol=0, atol=1e-16)
    assert resolution < 1e-16


def test_kick_shifts_later_edges_read_positive():
    reference, kicked, kicks = kick_train(np.full(6, 1e-12))
    found, _ = noise.kick_shifts(reference, kicked, kicks, PERIOD, settle=1.0)
    assert np.all(found > 0.9e-12) and np.all(found < 1.1e-12)
    found, _ = noise.kick_shifts(kicked, reference, kicks, PERIOD, settle=1.0)
    assert np.all(found < -0.9e-12)


def test_kick_shifts_skip_edges_under_the_next_pulse():
    shifts = np.array([1e-12, 3e-12, -2e-12, 1e-12, 4e-12, -1e-12])
    reference, kicked, kicks = kick_train(shifts)
    index = np.searchsorted(reference[0], kicks[2]) - 1
    reference[0][index] = kicks[2] - 5e-12
    kicked[0][index] = reference[0][index] + 50e-12
    found, _ = noise.kick_shifts(reference, kicked, kicks, PERIOD, settle=1.0, guard=15e-12)
    assert np.allclose(found, shifts, rtol=0, atol=1e-16)
    found, _ = noise.kick_shifts(reference, kicked, kicks, PERIOD, settle=1.0, guard=0.0)
    assert not np.allclose(found, shifts, rtol=0, atol=1e-13)


def test_kick_shifts_read_before_settling_are_wrong():
    shifts = np.array([1e-12, 3e-12, -2e-12, 1e-12, 4e-12, -1e-12])
    reference, kicked, kicks = kick_train(shifts, settle=1.5)
    found, _ = noise.kick_shifts(reference, kicked, kicks, PERIOD, settle=0.2)
    assert not np.allclose(found, shifts, rtol=0.05, atol=0)


def test_shifts_from_eight_phase_waveforms():
    """A ring of sines whose kicked copy jumps ahead in phase after each kick: its edges come earlier."""
    t = np.arange(0, 40 * PERIOD, PERIOD / 200)
    kicks = PERIOD * np.array([8.3, 15.6, 22.1, 29.8])
    steps = np.array([0.02, -0.01, 0.03, -0.015])
    advance = sum(step * np.clip((t - time) / (0.2 * PERIOD), 0, 1) for time, step in zip(kicks, steps))
    waves = {}
    for k in range(noise.PHASES):
        waves[f"v(r{k})"] = (t, 0.8 + 0.3 * np.sin(2 * np.pi * t / PERIOD - k * np.pi / 4))
        waves[f"v(k{k})"] = (t, 0.8 + 0.3 * np.sin(2 * np.pi * t / PERIOD + advance - k * np.pi / 4))
    reference = noise.differential_edges(waves, "r")
    kicked = noise.differential_edges(waves, "k")
    assert len(reference) == 8
    found, _ = noise.kick_shifts(reference, kicked, kicks, PERIOD)
    assert np.allclose(found, -steps * PERIOD / (2 * np.pi), rtol=1e-3, atol=0)


def test_kick_shifts_refuse_bad_input():
    reference, kicked, kicks = kick_train(np.full(6, 1e-12))
    with pytest.raises(measure.MeasureError):
        noise.kick_shifts(reference, kicked[:-1], kicks, PERIOD)
    with pytest.raises(measure.MeasureError):
        noise.kick_shifts(reference, kicked, kicks[::-1], PERIOD)
    with pytest.raises(measure.MeasureError):
        noise.kick_shifts(reference, kicked, kicks, -PERIOD)
    with pytest.raises(measure.MeasureError):
        noise.kick_shifts(reference, [edges + PERIOD / 3 for edges in kicked], kicks, PERIOD)
    with pytest.raises(measure.MeasureError):
        noise.kick_shifts([edges[:3] for edges in reference], [edges[:3] for edges in kicked], kicks, PERIOD)
    broken = [edges.copy() for edges in kicked]
    broken[0][5] = np.nan
    with pytest.raises(measure.MeasureError):
        noise.kick_shifts(reference, broken, kicks, PERIOD)


def test_kick_waveform_carries_each_charge():
    times = np.array([1e-9, 3e-9, 5e-9])
    charges = np.array([1e-15, 2e-15, 1e-15])
    text = noise.kick_waveform(times, charges)
    values = np.array([float(word) for word in re.match(r"pwl\((.*)\)", text)[1].split()])
    t, i = values[0::2], values[1::2]
    assert np.all(np.diff(t) > 0)
    for time, charge in zip(times, charges):
        window = (t >= time - 20e-12) & (t <= time + 20e-12)
        assert np.trapezoid(i[window], t[window]) == pytest.approx(charge, rel=1e-9)
        centroid = np.trapezoid(i[window] * t[window], t[window]) / charge
        assert centroid == pytest.approx(time, abs=1e-15)


def test_kick_plan_spreads_phases_and_pairs_some():
    fractions, phases, charges = noise.kick_plan()
    assert 20 <= phases.size <= 50
    assert sorted(set(phases)) == list(range(noise.KICK_PHASES))
    repeated = phases[1:] == phases[:-1]
    assert np.all(charges[1:][repeated] == noise.CHECK_CHARGE) and np.all(charges[:-1][repeated] == noise.KICK_CHARGE)
    assert np.all(fractions[1:][repeated] == fractions[:-1][repeated])
    assert set(phases[charges == noise.CHECK_CHARGE]) == set(range(0, noise.KICK_PHASES, noise.CHECK_EVERY))
    # The phases leave no gap of a tenth of a cycle, even when each kick lands 0.01 cycle off
    unique = np.array([fractions[phases == number][0] for number in range(noise.KICK_PHASES)])
    for drift in (0.0, 0.01, -0.01):
        moved = np.sort((unique + drift * np.arange(noise.KICK_PHASES)) % 1)
        assert np.max(np.diff(np.append(moved, moved[0] + 1))) < 0.1


def test_kick_schedule_keeps_phases_and_gaps():
    fractions = np.array([0.0, 0.5, 0.05, 0.05, 0.55, 0.9])
    times = noise.kick_schedule(fractions, 10e-9, PERIOD, gap=1.25)
    assert np.allclose(((times - 10e-9) / PERIOD) % 1, fractions, atol=1e-9)
    gaps = np.diff(times) / PERIOD
    assert np.all(gaps >= 1.25 - 1e-9) and np.all(gaps < 2.25)
    assert gaps[0] == pytest.approx(1.5) and gaps[2] == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        noise.kick_schedule(np.array([0.2, 1.0]), 0.0, PERIOD)
    with pytest.raises(measure.MeasureError):
        noise.kick_schedule(np.array([0.2, 0.4]), 0.0, -PERIOD)


def test_charge_linearity_reads_one_when_linear_and_half_when_saturating():
    small = np.array([1e-12, -2e-12, 0.5e-12, 3e-12])
    slope, worst = noise.charge_linearity(small, 2 * small, 2.0)
    assert slope == pytest.approx(1.0, abs=1e-12) and worst == pytest.approx(0.0, abs=1e-12)
    slope, worst = noise.charge_linearity(small, small, 2.0)
    assert slope == pytest.approx(0.5) and worst == pytest.approx(0.5)
    slope, _ = noise.charge_linearity(small, -2 * small, 2.0)
    assert slope == pytest.approx(-1.0)
    with pytest.raises(measure.MeasureError):
        noise.charge_linearity(small, 2 * small[:-1], 2.0)
    with pytest.raises(measure.MeasureError):
        noise.charge_linearity(small, 2 * small, 0.5)
    with pytest.raises(measure.MeasureError):
        noise.charge_linearity(np.zeros(4), small, 2.0)


def test_isf_of_a_known_sine():
    """Shifts built from Gamma(x) = 0.6 cos(2 pi x) + 0.1 give back its rms and mean, and a linear check."""
    fractions, phases, charges = noise.kick_plan()
    x = (fractions + 0.01) % 1
    gamma = 0.6 * np.cos(2 * np.pi * x) + 0.1
    q_max = 150e-15
    shifts = -gamma * charges / q_max * PERIOD / (2 * np.pi)
    kicks = {"period": PERIOD, "phase_times": x * PERIOD, "phases": phases, "charges": charges, "shifts": shifts,
             "swing": 0.5, "resolution": 0.0}
    figures = noise.isf_figures(kicks, q_max / 0.5)
    assert figures["gamma_dc"] == pytest.approx(0.1, rel=0.02)
    assert figures["gamma_rms"] == pytest.approx(math.sqrt(0.6**2 / 2 + 0.1**2), rel=0.02)
    assert figures["q_max"] == pytest.approx(q_max)
    assert figures["charge_ratio"] == pytest.approx(1.0)
    assert np.max(figures["gamma"]) == pytest.approx(0.7, rel=0.02)


def test_cyclostationary_gamma_weights_by_noise():
    x = np.arange(24) / 24
    gamma = np.where(x < 0.5, 1.0, 0.0)
    points = np.arange(8) / 8
    flat = noise.cyclostationary_gamma(x, gamma, points, np.full(8, 2e-22))
    assert flat == pytest.approx(math.sqrt(np.trapezoid(np.append(gamma, gamma[0]) ** 2, np.append(x, 1.0))))
    quiet_where_sensitive = noise.cyclostationary_gamma(x, gamma, points, np.where(points < 0.5, 1e-22, 3e-22))
    loud_where_sensitive = noise.cyclostationary_gamma(x, gamma, points, np.where(points < 0.5, 3e-22, 1e-22))
    assert quiet_where_sensitive < flat < loud_where_sensitive
    with pytest.raises(measure.MeasureError):
        noise.cyclostationary_gamma(x, gamma, points, np.zeros(8))


# SPECTRA

def test_white_and_flicker_fit_exact():
    f = np.geomspace(1e3, 1e9, 61)
    white, corner = noise.fit_white_flicker(f, 2e-22 * (1 + 3e5 / f))
    assert white == pytest.approx(2e-22, rel=1e-9)
    assert corner == pytest.approx(3e5, rel=1e-9)
    white, corner = noise.fit_white_flicker(f, np.full_like(f, 5e-18))
    assert white == pytest.approx(5e-18, rel=1e-9) and corner == pytest.approx(0, abs=1e-6)


def test_white_and_flicker_fit_refuses_garbage():
    f = np.geomspace(1e3, 1e9, 61)
    psd = 2e-22 * (1 + 3e5 / f)
    for bad_f, bad_psd in ((f[:-1], psd), (f[::-1], psd), (f, -psd), (f[:3], psd[:3])):
        with pytest.raises(measure.MeasureError):
            noise.fit_white_flicker(bad_f, bad_psd)
    broken = psd.copy()
    broken[4] = np.nan
    with pytest.raises(measure.MeasureError):
        noise.fit_white_flicker(f, broken)


def test_integrate_psd_flat_and_flicker():
    f = np.geomspace(1e3, 1e6, 31)
    assert noise.integrate_psd(f, np.full_like(f, 1e-18)) == pytest.approx(1e-18 * (1e6 - 1e3), rel=1e-9)
    assert noise.integrate_psd(f, 1e-12 / f) == pytest.approx(1e-12 * math.log(1e3), rel=1e-9)
    with pytest.raises(measure.MeasureError):
        noise.integrate_psd(f, np.zeros_like(f))


def test_split_edge_noise_separates_flicker_from_white():
    f = np.geomspace(1e3, 100e9, 81)
    flicker, white, pole = 2e-12, 1e-17, 1e9
    psd = flicker / f + white / (1 + (f / pole) ** 2)
    variance, found = noise.split_edge_noise(f, psd)
    assert found == pytest.approx(flicker, rel=1e-3)
    expected = white * pole * (math.atan(f[-1] / pole) - math.atan(f[0] / pole))
    assert variance == pytest.approx(expected, rel=0.01)
    with pytest.raises(measure.MeasureError):
        noise.split_edge_noise(f[f < 1e9], psd[f < 1e9])


def test_edge_source_adds_variances_and_flicker():
    edges = [{"jitter": 1e-12, "flicker": 3e-27}, {"jitter": 2e-12, "flicker": 1e-27}]
    source = noise.edge_source(edges, 50e6)
    assert source["jitter_s"] == pytest.approx(math.sqrt(5) * 1e-12)
    assert source["flicker_corner_hz"] == pytest.approx(50e6 * 4e-27 / (2 * 5e-24))
    assert noise.edge_source(edges[::-1], 50e6) == pytest.approx(source)
    with pytest.raises(measure.MeasureError):
        noise.edge_source([], 50e6)
    with pytest.raises(measure.MeasureError):
        noise.edge_source([{"jitter": 0.0, "flicker": 0.0}], 50e6)


# EDGES AND GAINS

def test_edge_slope():
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 0.3e-9) * 2e10, 0, 1.2)
    assert noise.edge_slope(t, v, 0.6, "rise")[0] == pytest.approx(2e10, rel=1e-9)
    falling = 1.2 - v
    assert noise.edge_slope(t, falling, 0.6, "fall")[0] == pytest.approx(-2e10, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        noise.edge_slope(t, v, 0.6, "fall")


def test_vbn_gain_from_gains_along_vctrl():
    # df = -K_vbp dvbp + K_vbn dvbn with K_vbp 1.5 GHz/V and K_vbn 2 GHz/V; vbp follows vctrl and vbn falls 1.25 V/V
    k_vco = 1.5e9 * 1.0 + 2e9 * 1.25
    assert noise.vbn_gain(k_vco, 1.5e9, 1.0, -1.25) == pytest.approx(2e9)
    with pytest.raises(BenchError):
        noise.vbn_gain(k_vco, 1.5e9, 1.0, 0.0)


def test_noise_sources_refuse_missing_loop(tmp_path):
    with pytest.raises(BenchError):
        noise.noise_sources(None, tmp_path, 3, 0.55, None)
    loop = {"ratio": 12, "k_vco": 4e9, "k_vbp": 1.6e9, "i_pump": 6e-6, "i_pump2": 2e-6, "r_vbp": 5e3,
            "vbp_pole_hz": 100e6}
    with pytest.raises(BenchError):
        noise.noise_sources(None, tmp_path, 3, 0.55, loop)
    with pytest.raises(BenchError):
        noise.noise_sources(None, tmp_path, 3, 0.55, dict(loop, ratio=11, reset_pulse=400e-12))
