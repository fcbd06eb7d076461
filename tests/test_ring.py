import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pytest

from pll.common import BenchError
from pll.ring import control_points, nearest_band, vbp_gain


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
