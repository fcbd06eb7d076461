import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import (MeasureError, average_power, crossings, edge_delays, frequency, period_jitter_pp, settle_to_final,  # noqa: E402
                     phase_errors, read_columns, read_wrdata, reference_spur_dbc, settle_time,
                     time_interval_error, window_mean)

CASES = Path(__file__).resolve().parent / "cases" / "measure"
PS = 1e-12
NS = 1e-9
F_REF = 50e6
F_OUT = 600e6


# WRDATA FILES

@pytest.mark.parametrize("name, single_scale", [
    ("paired.txt", None), ("paired.txt", False),
    ("single.txt", None), ("single.txt", True),
    ("named.txt", None), ("named.txt", True),
])
def test_read_wrdata_layouts(name, single_scale):
    waves = read_wrdata(CASES / name, ["v(a)", "v(b)"], single_scale)
    reference = read_wrdata(CASES / "paired.txt", ["v(a)", "v(b)"])

    t, a = waves["v(a)"]
    assert t.size == 59
    assert t[-1] == pytest.approx(5 * NS)
    assert np.max(np.abs(a - np.sin(2 * np.pi * 100e6 * t))) < 1e-6
    np.testing.assert_array_equal(waves["v(b)"][1], reference["v(b)"][1])
    assert 0.3 < np.max(waves["v(b)"][1]) < 0.9


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


GOOD = "0 0 0 1\n1e-9 0.5 1e-9 2\n2e-9 1 2e-9 3\n"


@pytest.mark.parametrize("text, names, single_scale", [
    ("", ["a", "b"], None),                                          # empty
    ("\n  \n", ["a", "b"], None),                                    # blank lines only
    ("0 0 0 1\n1e-9 0.5 1e-9\n2e-9 1 2e-9 3\n", ["a", "b"], None),   # truncated row
    ("0 0 0 1\n1e-9 0.5 1e-9 x\n2e-9 1 2e-9 3\n", ["a", "b"], None), # text cell
    ("0 0 0 1\n1e-9 nan 1e-9 2\n", ["a", "b"], None),                # not finite
    ("0 0 0 1\n2e-9 0.5 2e-9 2\n1e-9 1 1e-9 3\n", ["a", "b"], None), # time goes back
    ("0 0 0 1\n0 0.5 0 2\n", ["a", "b"], None),                      # time repeats
    (GOOD, ["a", "b", "c", "d"], None),                              # too many names
    (GOOD, ["a"], None),                                             # too few names
    (GOOD, ["a", "b"], True),                                        # wrong layout
    ("0 0 1 2\n1e-9 3 4 5\n", ["a", "b"], None),                     # three vectors on one scale
    ("time a b\n0 0 1\n1e-9 1 2\n", ["b", "a"], None),               # header order differs
    (GOOD, ["a", "a"], None),                                        # repeated name
])
def test_read_wrdata_rejects(tmp_path, text, names, single_scale):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, text), names, single_scale)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["a"])
    assert issubclass(MeasureError, ValueError)


# CROSSINGS

def test_crossings_rise_and_fall_on_asymmetric_wave():
    # Slow 3 ns rise, fast 1 ns fall, 5 ns period
    t = np.arange(0, 15.01, 0.5) * NS
    phase = (t / NS) % 5
    v = np.where(phase <= 3, phase / 3, np.maximum(0, 1 - (phase - 3)))

    rise = crossings(t, v, 0.25, "rise")
    fall = crossings(t, v, 0.25, "fall")

    np.testing.assert_allclose(rise / NS, [0.75, 5.75, 10.75], atol=1e-9)
    np.testing.assert_allclose(fall / NS, [3.75, 8.75, 13.75], atol=1e-9)


def test_crossings_rejects():
    t = np.linspace(0, 1 * NS, 11)
    with pytest.raises(MeasureError):
        crossings(t, np.full(11, 0.2), 0.6)
    with pytest.raises(MeasureError):
        crossings(t, t / NS, 0.5, "falling")
    with pytest.raises(MeasureError):
        crossings(t[::-1], t / NS, 0.5)


# PHASE ERRORS

def reference_edges(count=20, start=3 * NS):
    return start + np.arange(count) / F_REF


def test_phase_errors_sign():
    ref = reference_edges()
    fb = ref + 37 * PS

    times, errors = phase_errors(ref, fb)
    np.testing.assert_allclose(times, ref)
    np.testing.assert_allclose(errors / PS, 37, atol=1e-6)

    times, errors = phase_errors(fb, ref)
    np.testing.assert_allclose(times, fb)
    np.testing.assert_allclose(errors / PS, -37, atol=1e-6)


def test_phase_errors_pairs_nearest_edge():
    ref = reference_edges()
    fb = np.delete(ref + 37 * PS, 3)
    fb = np.sort(np.append(fb, ref[8] + 6 * NS))   # stray edge, further than the true one

    times, errors = phase_errors(ref, fb)

    np.testing.assert_allclose(times, np.delete(ref, 3))
    np.testing.assert_allclose(errors / PS, 37, atol=1e-6)


def test_phase_errors_too_few_pairs():
    ref = reference_edges()
    with pytest.raises(MeasureError):
        phase_errors(ref, ref[:1] + 37 * PS)
    with pytest.raises(MeasureError):
        phase_errors(ref, ref[-1] + np.array([15, 35]) * NS)
    with pytest.raises(MeasureError):
        phase_errors(ref[:1], ref)


# SETTLING

T_CLOSE = 1e-6
T_STEP = T_CLOSE + 3.5e-6


def settling(sign=1):
    # 200 ps decaying with 400 ns around a 15 ps offset leaves a 20 ps band
    # after tau ln 10 = 921 ns, so the last pair outside is at 920 ns.
    times = np.arange(0, 5.5e-6, 1 / F_REF)
    errors = sign * (15 * PS + 200 * PS * np.exp(-(times - T_CLOSE) / 400e-9))
    errors[times < T_CLOSE] = sign * 3000 * PS
    errors[times >= T_STEP] += 500 * PS
    return times, errors


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_exponential(sign):
    times, errors = settling(sign)
    settle, mean = settle_time(times, errors, T_CLOSE, T_STEP, 20 * PS)
    assert settle == pytest.approx(920 * NS, abs=1e-3 * NS)
    assert mean == pytest.approx(sign * 15 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("first, second", [(300, 30), (30, 300)])
def test_settle_time_takes_last_excursion(first, second):
    times, errors = settling()
    errors[np.isclose(times, T_CLOSE + 1.5e-6, rtol=0, atol=1 * NS)] += first * PS
    errors[np.isclose(times, T_CLOSE + 2.5e-6, rtol=0, atol=1 * NS)] -= second * PS
    settle, _ = settle_time(times, errors, T_CLOSE, T_STEP, 20 * PS)
    assert settle == pytest.approx(2.5e-6, abs=1e-3 * NS)


def test_settle_time_counts_missing_pair():
    times, errors = settling()
    keep = np.abs(times - (T_CLOSE + 2.2e-6)) > 1 * NS
    settle, _ = settle_time(times[keep], errors[keep], T_CLOSE, T_STEP, 20 * PS)
    assert settle == pytest.approx(2.2e-6, abs=1e-3 * NS)


def test_settle_time_never_outside():
    times = np.arange(0, 2e-6, 1 / F_REF)
    settle, mean = settle_time(times, np.full(times.size, -40 * PS), 0.5e-6, 1.5e-6, 20 * PS)
    assert settle == 0
    assert mean == pytest.approx(-40 * PS)


def test_settle_time_too_few_cycles():
    times = np.arange(0, 2e-6, 1 / F_REF)
    with pytest.raises(MeasureError):
        settle_time(times, np.zeros(times.size), 0, times[9], 20 * PS, cycles=10)


# POWER

def test_average_power_constant():
    t = np.linspace(0, 100 * NS, 101)
    drawn = average_power(t, np.full(t.size, 1.2), np.full(t.size, -2.5e-3), 10 * NS, 90 * NS)
    assert drawn == pytest.approx(3e-3, rel=1e-12)

    drawn = average_power(t, 1.2, np.full(t.size, 2.5e-3), 10 * NS, 90 * NS, source_current=False)
    assert drawn == pytest.approx(3e-3, rel=1e-12)


def test_average_power_sinusoid():
    # 1.2 V + 0.1 V ripple against 2 mA + 1 mA in phase: 2.4 mW + 0.1 * 1 mA / 2
    period = 1 / 10e6
    t = np.linspace(0, 12 * period, 12001)
    angle = 2 * np.pi * t / period
    v = 1.2 + 0.1 * np.sin(angle)
    i = -(2e-3 + 1e-3 * np.sin(angle))
    t0 = 0.3337 * period
    assert average_power(t, v, i, t0, t0 + 10 * period) == pytest.approx(2.45e-3, rel=1e-5)


def test_average_power_window_outside_data():
    t = np.linspace(0, 100 * NS, 101)
    i = np.full(t.size, -1e-3)
    for t0, t1 in [(-1 * NS, 50 * NS), (50 * NS, 101 * NS), (60 * NS, 40 * NS)]:
        with pytest.raises(MeasureError):
            average_power(t, 1.2, i, t0, t1)


# WINDOW MEAN

def test_window_mean_sine_over_whole_periods():
    # 0.55 V with 0.2 V of ripple at 600 MHz, coarse samples that fall off the window's ends
    period = 1 / F_OUT
    t = np.arange(0, 20 * period, 25 * PS)
    v = 0.55 + 0.2 * np.sin(2 * np.pi * t / period + 0.4)
    t0 = 3.37 * period
    assert window_mean(t, v, t0, t0 + 3 * period) == pytest.approx(0.55, abs=2e-5)


def test_window_mean_ramp_and_unequal_steps():
    t = np.array([0.0, 1.0, 1.5, 4.0, 10.0]) * NS
    v = 2.0 * t / NS
    assert window_mean(t, v, 1.2 * NS, 7.0 * NS) == pytest.approx(8.2, rel=1e-12)
    # A window between two samples is the ramp's value at its middle
    assert window_mean(t, v, 5.0 * NS, 6.0 * NS) == pytest.approx(11.0, rel=1e-12)


def test_window_mean_counts_the_ends_of_the_window():
    # Samples every 25 ps, edges of the window between them: a mean over the inner samples' span
    # divided by the window reads low by up to two steps in 5 ns.
    t = np.arange(0, 10 * NS, 25 * PS)
    v = np.full(t.size, 0.55)
    assert window_mean(t, v, 2.0101 * NS, 7.0199 * NS) == pytest.approx(0.55, rel=1e-12)


@pytest.mark.parametrize("t, v, t0, t1", [
    (np.linspace(0, 10, 11) * NS, np.ones(11), -1 * NS, 5 * NS),
    (np.linspace(0, 10, 11) * NS, np.ones(11), 5 * NS, 11 * NS),
    (np.linspace(0, 10, 11) * NS, np.ones(11), 6 * NS, 4 * NS),
    (np.linspace(0, 10, 11) * NS, np.r_[np.ones(10), np.nan], 1 * NS, 4 * NS),
    (np.r_[0, 2, 1, 3] * NS, np.ones(4), 0.5 * NS, 2.5 * NS),
    (np.linspace(0, 10, 11) * NS, np.ones(10), 1 * NS, 4 * NS),
])
def test_window_mean_rejects(t, v, t0, t1):
    with pytest.raises(MeasureError):
        window_mean(t, v, t0, t1)


# COLUMNS OF A SWEEP

def test_read_columns_keeps_a_repeating_scale(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.30 1.0e-6 2\n 0.31 1.1e-6 3\n\n 0.30 1.2e-6 4\n")
    table = read_columns(path, 3)
    assert table.shape == (3, 3)
    assert table[2].tolist() == [0.30, 1.2e-6, 4.0]


@pytest.mark.parametrize("text", ["", "0.3 1e-6\n", "0.3 1e-6 2\n0.31 x 3\n", "0.3 nan 2\n", "0.3 1e-6 2 5\n"])
def test_read_columns_rejects(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_columns(path, 3)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "none.txt", 3)


# CLOCK FIGURES

def test_frequency():
    edges = 2 * NS + np.arange(121) / F_OUT
    edges[1:-1] += 3 * PS * np.sin(np.arange(1, 120))
    assert frequency(edges) == pytest.approx(F_OUT, rel=1e-12)
    with pytest.raises(MeasureError):
        frequency(edges[:1])


@pytest.mark.parametrize("periods", [[1.0, 1.0, 1.3, 1.1, 0.9, 1.0], [1.0, 0.9, 1.1, 1.3, 1.0, 1.0]])
def test_period_jitter_pp(periods):
    edges = np.concatenate([[0], np.cumsum(periods)]) * NS
    assert period_jitter_pp(edges) == pytest.approx(0.4 * NS, abs=1e-6 * PS)
    with pytest.raises(MeasureError):
        period_jitter_pp(edges[:2])


def test_time_interval_error():
    # One late edge in the middle shifts the fitted line by 1/61 of its delay
    edges = 5 * NS + np.arange(61) / (F_OUT * 1.001)
    edges[30] += 6.1 * PS
    expected = np.full(61, -0.1)
    expected[30] = 6.0
    np.testing.assert_allclose(time_interval_error(edges) / PS, expected, atol=1e-3)


# REFERENCE SPUR

def modulated_edges(beta, f_out=F_OUT, f_mod=F_REF, periods=10.5):
    # Sampled carrier with phase beta sin(2 pi f_mod t), 64 points a cycle
    t = np.arange(0, periods / F_REF, 1 / (64 * f_out))
    v = np.sin(2 * np.pi * f_out * t + beta * np.sin(2 * np.pi * f_mod * t + 0.7))
    return crossings(t, v, 0.0, "rise")


@pytest.mark.parametrize("beta, expected", [(0.02, -40.0), (0.004, -53.98), (0.04, -33.98)])
def test_reference_spur_known_modulation(beta, expected):
    assert reference_spur_dbc(modulated_edges(beta), F_REF) == pytest.approx(expected, abs=0.05)


def test_reference_spur_off_grid_carrier():
    edges = modulated_edges(0.02, f_out=F_OUT * 1.0007)
    assert reference_spur_dbc(edges, F_REF) == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("f_out, beta, f_mod", [(F_OUT, 0.0, F_REF), (F_OUT * 1.0007, 0.0, F_REF),
                                                (F_OUT, 0.02, 2 * F_REF)])
def test_reference_spur_ignores_other_errors(f_out, beta, f_mod):
    edges = modulated_edges(beta, f_out=f_out, f_mod=f_mod)
    assert reference_spur_dbc(edges, F_REF) < -90


def test_reference_spur_too_short():
    with pytest.raises(MeasureError):
        reference_spur_dbc(modulated_edges(0.02, periods=3.9), F_REF)


# SETTLING TO A FINAL VALUE
def test_settle_to_final_of_a_known_exponential():
    t = np.linspace(0, 2e-6, 20001)
    v = 0.6 * (1 - np.exp(-t / 50e-9))
    # within 1% once exp(-t/tau) < 0.01, at tau * ln(100)
    assert settle_to_final(t, v, 0.01, 0.1e-6) == pytest.approx(50e-9 * math.log(100), abs=1e-9)


def test_settle_to_final_takes_the_last_excursion_in_either_order():
    t = np.linspace(0, 1e-6, 1001)
    early, late = np.full_like(t, 1.0), np.full_like(t, 1.0)
    early[100], early[300] = 1.5, 1.05
    late[100], late[300] = 1.05, 1.5
    assert settle_to_final(t, early, 0.01, 0.1e-6) == pytest.approx(t[301])
    assert settle_to_final(t, late, 0.01, 0.1e-6) == pytest.approx(t[301])


def test_settle_to_final_rejects_short_or_unsettled_data():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settle_to_final(t, np.ones_like(t), 0.01, 2e-6)
    ramp = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        settle_to_final(t, ramp, 0.001, 0.05e-6)


# EDGE DELAYS
def test_edge_delays_pair_each_start_with_the_next_end():
    starts = np.array([1.0, 2.0, 3.0]) * 1e-9
    ends = starts + 40e-12
    assert edge_delays(starts, ends) == pytest.approx([40e-12] * 3)
    # the reverse pairing is a whole period less a delay, never a negative delay
    assert edge_delays(ends, starts) == pytest.approx([960e-12] * 2)


def test_edge_delays_fail_without_a_later_edge():
    with pytest.raises(MeasureError):
        edge_delays([2e-9], [1e-9])
    with pytest.raises(MeasureError):
        edge_delays([], [1e-9])
