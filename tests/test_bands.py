import numpy as np
import pytest

from bands import BandError, coverage, pick_band, reach, spans, usable_range


# USABLE CONTROL RANGE
def pump_case():
    vctrl = np.linspace(0.3, 0.9, 61)
    tail = 1e-3 * (1.0 - vctrl)
    up = tail / 110
    dn = tail / 110
    return vctrl, up, dn, tail


def test_usable_range_is_where_both_pumps_hold():
    vctrl, up, dn, tail = pump_case()
    up = up * np.where(vctrl < 0.40, 0.5, 1.0)      # UP collapses below 0.40 V
    dn = dn * np.where(vctrl > 0.75, 0.8, 1.0)      # DN sags above 0.75 V
    low, high = usable_range(vctrl, up, dn, tail, 0.6)
    assert low == pytest.approx(0.40)
    assert high == pytest.approx(0.75)


def test_usable_range_swapped_pumps_give_the_same_span():
    vctrl, up, dn, tail = pump_case()
    up = up * np.where(vctrl > 0.75, 0.8, 1.0)
    dn = dn * np.where(vctrl < 0.40, 0.5, 1.0)
    assert usable_range(vctrl, up, dn, tail, 0.6) == pytest.approx((0.40, 0.75))


def test_usable_range_tolerance_edge():
    vctrl, up, dn, tail = pump_case()
    up = up * np.where(vctrl > 0.805, 1.09, 1.0) * np.where(vctrl > 0.855, 1.2, 1.0)
    assert usable_range(vctrl, up, dn, tail, 0.6)[1] == pytest.approx(0.85)


def test_usable_range_stops_where_vbp_leaves_vctrl():
    vctrl, up, dn, tail = pump_case()
    vbp = vctrl + np.where(vctrl > 0.705, 0.015, -0.005) + np.where(vctrl < 0.395, -0.02, 0.0)
    assert usable_range(vctrl, up, dn, tail, 0.6, vbp=vbp) == pytest.approx((0.40, 0.70))
    with pytest.raises(BandError):
        usable_range(vctrl, up, dn, tail, 0.6, vbp=vbp[:-1])


def test_usable_range_takes_the_nearest_span_when_the_preset_is_out():
    vctrl, up, dn, tail = pump_case()
    vbp = vctrl - np.where(vctrl > 0.655, 0.02, 0.0)
    assert usable_range(vctrl, up, dn, tail, 0.67, vbp=vbp) == pytest.approx((0.30, 0.65))
    vbp = vctrl - np.where(vctrl < 0.705, 0.02, 0.0)
    assert usable_range(vctrl, up, dn, tail, 0.67, vbp=vbp) == pytest.approx((0.71, 0.90))


@pytest.mark.parametrize("change", ["short", "falling", "outside", "dead"])
def test_usable_range_rejects_bad_sweeps(change):
    vctrl, up, dn, tail = pump_case()
    preset = 0.6
    if change == "short":
        vctrl, up, dn, tail = vctrl[:2], up[:2], dn[:2], tail[:2]
    elif change == "falling":
        vctrl = vctrl[::-1]
    elif change == "outside":
        preset = 1.0
    else:
        up = np.zeros_like(up)
    with pytest.raises(BandError):
        usable_range(vctrl, up, dn, tail, preset)


# COVERAGE AND OVERLAP
def test_coverage_of_a_known_plan():
    plan = spans({0: [300e6, 400e6], 1: [370e6, 480e6], 2: [450e6, 620e6]})
    low, high, overlap = coverage(plan)
    assert low == 300e6 and high == 620e6
    # 0/1 overlap 30 MHz of a 100 MHz span, 1/2 overlap 30 MHz of 110 MHz
    assert overlap == pytest.approx(300 / 11)


def test_coverage_reports_a_gap_as_negative():
    plan = spans({0: [300e6, 400e6], 1: [420e6, 500e6]})
    assert coverage(plan)[2] == pytest.approx(-25.0)


def test_coverage_picks_the_worst_pair_in_either_order():
    first = spans({0: [100, 200], 1: [190, 300], 2: [250, 350]})
    second = spans({0: [100, 200], 1: [150, 250], 2: [240, 340]})
    assert coverage(first)[2] == pytest.approx(10.0)
    assert coverage(second)[2] == pytest.approx(10.0)


def test_spans_reject_garbage():
    with pytest.raises(BandError):
        spans({0: [300e6]})
    with pytest.raises(BandError):
        spans({0: [300e6, float("nan")]})
    with pytest.raises(BandError):
        coverage(spans({0: [1, 2], 2: [2, 3]}))


# REACH AND BAND CHOICE
def test_reach_is_the_least_side_of_any_band():
    plan = {0: (85.0, 120.0), 1: (170.0, 230.0)}
    assert reach(plan, {0: 100.0, 1: 200.0}) == pytest.approx(15.0)
    assert reach(plan, {0: 100.0, 1: 180.0}) == pytest.approx(100 * (1 - 170 / 180))


def test_reach_is_negative_when_a_preset_is_outside_its_band():
    assert reach({0: (85.0, 120.0)}, {0: 130.0}) < 0


def test_pick_band_takes_the_nearest_preset_that_holds_the_target():
    plan = {0: (400e6, 620e6), 1: (450e6, 750e6), 2: (580e6, 900e6)}
    presets = {0: 500e6, 1: 590e6, 2: 700e6}
    assert pick_band(plan, presets, 600e6) == (1, pytest.approx(-10 / 600))
    reordered = {k: plan[k] for k in (2, 1, 0)}
    assert pick_band(reordered, presets, 600e6)[0] == 1


def test_pick_band_skips_a_near_preset_whose_span_misses():
    plan = {0: (400e6, 590e6), 1: (610e6, 750e6), 2: (500e6, 900e6)}
    presets = {0: 595e6, 1: 605e6, 2: 700e6}
    assert pick_band(plan, presets, 600e6)[0] == 2


def test_pick_band_fails_when_no_band_reaches():
    with pytest.raises(BandError):
        pick_band({0: (400e6, 500e6)}, {0: 450e6}, 600e6)
