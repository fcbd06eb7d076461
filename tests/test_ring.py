import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pytest

import numpy as np

from pll import ring
from pll.common import BenchError
from pll.ring import control_points, end_probes, nearest_band, range_ends, ring_row, run_plan, vbp_gain


# K_VBP FROM A PROBE BOTH WAYS
def probe_rows(gain=1.6e9, centre=0.600, step=0.004, f_centre=600e6):
    """Runs on a ring whose frequency falls by gain Hz for every volt that vbp rises."""
    sink = {"f": f_centre + gain * step, "vbp": centre - step}
    source = {"f": f_centre - gain * step, "vbp": centre + step}
    return sink, source


def test_vbp_gain_known_answer():
    gain, excursion = vbp_gain(*probe_rows())
    assert gain == pytest.approx(1.6e9, rel=1e-9)
    assert excursion == pytest.approx(0.008, rel=1e-9)


def test_vbp_gain_unequal_sides():
    sink = {"f": 612e6, "vbp": 0.595}
    source = {"f": 600e6, "vbp": 0.603}
    assert vbp_gain(sink, source) == pytest.approx((1.5e9, 0.008))


def test_vbp_gain_sign_follows_the_ring():
    sink, source = probe_rows(gain=-0.4e9)
    assert vbp_gain(sink, source)[0] == pytest.approx(-0.4e9)


def test_vbp_gain_swapped_runs_fail():
    sink, source = probe_rows()
    with pytest.raises(BenchError):
        vbp_gain(source, sink)


@pytest.mark.parametrize("change", ["no_f", "none_f", "no_vbp", "nan_vbp", "zero_f", "text_f", "equal_vbp"])
def test_vbp_gain_rejects_garbled_runs(change):
    sink, source = probe_rows()
    if change == "no_f":
        del sink["f"]
    elif change == "none_f":
        source["f"] = None
    elif change == "no_vbp":
        del source["vbp"]
    elif change == "nan_vbp":
        sink["vbp"] = math.nan
    elif change == "zero_f":
        sink["f"] = 0.0
    elif change == "text_f":
        sink["f"] = "fast"
    elif change == "equal_vbp":
        source["vbp"] = sink["vbp"]
    with pytest.raises(BenchError):
        vbp_gain(sink, source)


# TUNING CURVE POINTS
def test_control_points_span_the_range():
    volts = control_points(0.40, 0.85, 10)
    assert len(volts) == 10
    assert volts[0] == pytest.approx(0.40)
    assert volts[-1] == pytest.approx(0.85)
    assert volts[1] - volts[0] == pytest.approx(0.05)


@pytest.mark.parametrize("low, high, points", [(0.85, 0.40, 10), (0.6, 0.6, 10), (0.4, 0.85, 9),
                                               (math.nan, 0.85, 10), (0.4, math.inf, 12)])
def test_control_points_reject_bad_ranges(low, high, points):
    with pytest.raises(BenchError):
        control_points(low, high, points)


# NEAREST BAND FROM A START

PRESETS = [263e6, 298e6, 369e6, 441e6, 549e6, 656e6, 798e6, 937e6]


def presets_of(asked):
    def preset_of(numbers):
        asked.extend(numbers)
        return [PRESETS[number] for number in numbers]
    return preset_of


@pytest.mark.parametrize("target, start, expected", [
    (600e6, 4, 4),      # 549 MHz is 51 MHz off, 656 MHz 56 MHz
    (620e6, 4, 5),
    (900e6, 1, 7),      # widens upward band by band
    (250e6, 6, 0),      # and downward
    (400e6, 3, 2),      # 369 MHz is 31 MHz off, 441 MHz 41 MHz
])
def test_nearest_band_known_answer(target, start, expected):
    asked = []
    band, known = nearest_band(presets_of(asked), target, start)
    assert band == expected
    assert band == min(range(8), key=lambda number: abs(PRESETS[number] - target))
    assert len(asked) == len(set(asked))


def test_nearest_band_asks_only_the_neighbours_when_the_start_is_right():
    asked = []
    nearest_band(presets_of(asked), 600e6, 4)
    assert sorted(asked) == [3, 4, 5]


@pytest.mark.parametrize("frequencies, start, message", [
    ([None] * 8, 4, "does not oscillate"),
    (PRESETS, 8, "no band 8"),
])
def test_nearest_band_garbled(frequencies, start, message):
    with pytest.raises(BenchError, match=message):
        nearest_band(lambda numbers: [frequencies[number] for number in numbers], 600e6, start)


# HELD RUNS

def test_run_plan_known_answer():
    release, stop, step = run_plan(500e6, edges=4, slow=0.8)
    assert release == pytest.approx(2.5e-9)
    assert stop == pytest.approx(2.5e-9 + 4 * 2.5e-9)
    assert step == pytest.approx(50e-12)
    # Below 200 MHz the step is a hundredth of the expected period
    assert run_plan(100e6)[2] == pytest.approx(100e-12)
    assert run_plan(None) == (10e-9, 40e-9, 50e-12)


@pytest.mark.parametrize("frequency", [0.0, -5e8, math.nan, math.inf])
def test_run_plan_rejects_bad_estimates(frequency):
    with pytest.raises(BenchError):
        run_plan(frequency)


def ring_waves(frequency=600e6, stop=12e-9, step=25e-12, vbp=0.55, vbn=0.50):
    """p0 and p4 in antiphase at frequency, with a ring current and the bias lines carrying ripple at 2f."""
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * t
    p0, p4 = 0.9 + 0.3 * np.sin(phase), 0.9 - 0.3 * np.sin(phase)
    ripple = np.sin(2 * phase)
    return {"v(p0)": (t, p0), "v(p4)": (t, p4), "i(vring)": (t, -3.4e-3 + 0.5e-3 * ripple),
            "v(vbp)": (t, vbp + 0.01 * ripple), "v(vbn)": (t, vbn - 0.02 * ripple)}


def test_ring_row_known_answer():
    row = ring_row(ring_waves(), 0.57, (2e-6, 0.0), 2e-9, 4, measured=3)
    assert row["f"] == pytest.approx(600e6, rel=1e-4)
    assert row["i_ring"] == pytest.approx(3.4e-3, rel=1e-4)
    assert row["vbp"] == pytest.approx(0.55, abs=1e-5)
    assert row["vbn"] == pytest.approx(0.50, abs=1e-5)
    assert row["high"] == pytest.approx(1.2, abs=1e-3) and row["low"] == pytest.approx(0.6, abs=1e-3)


def test_ring_row_swapped_phases_still_count_rising_edges():
    waves = ring_waves(frequency=450e6)
    waves["v(p0)"], waves["v(p4)"] = waves["v(p4)"], waves["v(p0)"]
    assert ring_row(waves, 0.57, 0.0, 2e-9, 4)["f"] == pytest.approx(450e6, rel=1e-4)


def test_ring_row_too_few_edges_reads_none():
    waves = ring_waves(frequency=100e6, stop=30e-9)
    assert ring_row(waves, 0.8, 0.0, 10e-9, 3)["f"] is None
    flat = {name: (t, np.full(t.size, 0.6)) for name, (t, _) in ring_waves().items()}
    assert ring_row(flat, 0.8, 0.0, 0.0, 3)["f"] is None


# RANGE ENDS

def stops_at(volts_stop):
    """A window test on a ring that counts up to volts_stop and not beyond."""
    def window_runs(corner, folder, requests, name):
        return [{"vctrl": volts, "probe": 0.0, "f": 100e6 if volts <= volts_stop else None} for _, volts, _ in requests]
    return window_runs


def search(limit=0.95, predict_stop=0.78):
    return {(4, 2): {"band": 4, "inside": 0.57, "row": {"vctrl": 0.57, "f": 549e6}, "limit": limit,
                     "predict": lambda volts: 78e6 * (1 + 10 * (predict_stop - volts))}}


@pytest.mark.parametrize("real_stop", [0.781, 0.775, 0.800, 0.744, 0.62])
def test_range_ends_bracket_the_stop(monkeypatch, real_stop):
    monkeypatch.setattr(ring, "window_runs", stops_at(real_stop))
    row = range_ends(None, None, search(), "end")[(4, 2)]
    assert row["vctrl"] <= real_stop
    assert real_stop - row["vctrl"] <= ring.END_RESOLUTION + 1e-9


def test_range_ends_keep_the_pump_limit_when_the_ring_runs_there(monkeypatch):
    monkeypatch.setattr(ring, "window_runs", stops_at(0.9))
    row = range_ends(None, None, search(limit=0.70, predict_stop=0.85), "end")[(4, 2)]
    assert row["vctrl"] == pytest.approx(0.70)


def test_range_ends_downwards(monkeypatch):
    def window_runs(corner, folder, requests, name):
        return [{"vctrl": volts, "probe": 0.0, "f": 1e9 if volts >= 0.33 else None} for _, volts, _ in requests]
    monkeypatch.setattr(ring, "window_runs", window_runs)
    found = {"band": 1, "inside": 0.57, "row": {"vctrl": 0.57, "f": 300e6}, "limit": 0.30, "predict": lambda volts: 1e9}
    row = range_ends(None, None, {(1, 0): found}, "end")[(1, 0)]
    assert 0.33 <= row["vctrl"] <= 0.33 + ring.END_RESOLUTION


def test_range_ends_keep_the_inside_point_when_nothing_else_runs(monkeypatch):
    monkeypatch.setattr(ring, "window_runs", stops_at(0.0))
    row = range_ends(None, None, search(), "end")[(4, 2)]
    assert row["vctrl"] == 0.57


def test_end_probes_first_round_straddles_the_predicted_stop():
    state = dict(search()[(4, 2)], alive=0.57, dead=None, round=0)
    probes = end_probes(state)
    assert len(probes) == 2
    assert probes[1] - probes[0] == pytest.approx(ring.END_RESOLUTION)
    assert probes[0] < 0.78 + 0.005 < probes[1] + 0.005
