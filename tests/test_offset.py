import numpy as np
import pytest

import measure

from pll.offset import T_REF, cycle_charges, static_offset, worst_offset

EDGES = 5e-9 + T_REF * np.arange(1, 4)


def running_charge(per_cycle, leak=0.0):
    """The integral of a current that leaves per_cycle[k] C in a 1 ns pulse after edge k, plus a steady leak in A,
    with a symmetric kick at each edge that leaves nothing."""
    t = np.linspace(0, EDGES[-1] + T_REF, 200001)
    charge = leak * t
    for edge, amount in zip(EDGES, per_cycle):
        charge += amount * np.clip((t - edge - 0.2e-9) / 1e-9, 0, 1)
        charge += 300e-18 * np.exp(-((t - edge - 0.1e-9) / 30e-12) ** 2)
    return t, charge


# CHARGE A CYCLE

def test_cycle_charges_known_answer():
    t, charge = running_charge([-200e-18, -200e-18, -200e-18], leak=1e-9)
    assert cycle_charges(t, charge, EDGES) == pytest.approx([-180e-18] * 3, abs=1e-21)


def test_cycle_charges_keeps_each_cycle_and_its_sign():
    t, charge = running_charge([120e-18, -40e-18, 60e-18])
    assert cycle_charges(t, charge, EDGES) == pytest.approx([120e-18, -40e-18, 60e-18], abs=1e-21)


def test_cycle_charges_window_is_one_whole_period():
    # A steady current leaves exactly I T a cycle, neither half nor twice that.
    t = np.linspace(0, 80e-9, 8001)
    assert cycle_charges(t, 3e-6 * t, EDGES[:2]) == pytest.approx([60e-15, 60e-15])


@pytest.mark.parametrize("change", [
    lambda t, q, e: (t[::-1], q, e),
    lambda t, q, e: (t, np.where(t > 30e-9, np.nan, q), e),
    lambda t, q, e: (t, q[:-1], e),
    lambda t, q, e: (t, q, e[::-1]),
    lambda t, q, e: (t, q, np.array([])),
    lambda t, q, e: (t[t < EDGES[-1]], q[t < EDGES[-1]], e),
    lambda t, q, e: (t[t > 22e-9], q[t > 22e-9], e),
])
def test_cycle_charges_rejects_garbled_input(change):
    t, charge = running_charge([1e-16] * 3)
    with pytest.raises(measure.MeasureError):
        cycle_charges(*change(t, charge, EDGES))


# OFFSET

def test_static_offset_known_answer_and_sign():
    assert static_offset([-198e-18, -198e-18, -198e-18], 2.82e-6) == pytest.approx(-70.2e-12, rel=1e-3)
    assert static_offset([99e-18, 101e-18], 2e-6) == pytest.approx(50e-12)


def test_static_offset_refuses_cycles_that_have_not_settled():
    with pytest.raises(measure.MeasureError):
        static_offset([-150e-18, -200e-18, -200e-18], 3e-6)
    # small charges may differ by the floor
    assert static_offset([2e-18, 5e-18, 4e-18], 4e-6) == pytest.approx(0.917e-12, rel=1e-2)


@pytest.mark.parametrize("charges, current", [
    ([1e-16], 3e-6), ([], 3e-6), ([1e-16, np.nan], 3e-6), ([[1e-16, 1e-16]], 3e-6),
    ([1e-16, 1e-16], 0.0), ([1e-16, 1e-16], -3e-6), ([1e-16, 1e-16], np.inf),
])
def test_static_offset_rejects_garbled_input(charges, current):
    with pytest.raises(measure.MeasureError):
        static_offset(charges, current)


def test_worst_offset_in_both_orders():
    assert worst_offset({8: 5e-12, 10: -21e-12, 12: 12e-12}) == pytest.approx(21e-12)
    assert worst_offset({12: 12e-12, 10: -21e-12, 8: 5e-12}) == pytest.approx(21e-12)
    assert worst_offset({8: -3e-12, 12: 9e-12}) == pytest.approx(9e-12)
    assert worst_offset({12: 9e-12, 8: -3e-12}) == pytest.approx(9e-12)


@pytest.mark.parametrize("offsets", [{}, {8: np.nan, 12: 1e-12}, {8: None}])
def test_worst_offset_rejects_garbled_input(offsets):
    with pytest.raises(measure.MeasureError):
        worst_offset(offsets)


# GLUE TO THE BLOCKS BENCH

def test_offset_check_reads_each_ratio_at_its_own_point(monkeypatch):
    import pll.offset as offset

    grid = np.array([0.50, 0.55, 0.60])
    plan = {"pumps": {(band, 12): {"vctrl": grid, "bias": {"vbn": grid - 0.05}} for band in (2, 4)}}
    points = {8: {"band": 2, "v_lock": 0.52, "k_vco": 2e9}, 12: {"band": 4, "v_lock": 0.58, "k_vco": 3e9}}
    pumps = {(2, 0.52, 8): {"up": 4e-6}, (2, 0.52, 12): {"up": 1.0}, (4, 0.58, 12): {"up": 2e-6},
             (4, 0.58, 8): {"up": 1.0}}
    seen = []

    def fake_run(corner, folder, ratio, band, v_lock, state):
        seen.append((ratio, band, v_lock, round(state["vbn"], 6)))
        aligned = np.array([40e-18, 40e-18]) if ratio == 8 else np.array([-30e-18, -30e-18])
        return {"aligned": aligned, "errors": None, "charges": {"ratio": ratio}, "cpu": 10.0}

    monkeypatch.setattr(offset, "charge_run", fake_run)
    figures, runs = offset.offset_check(None, None, plan, points, pumps)
    assert {ratio: run["charges"]["ratio"] for ratio, run in runs.items()} == {8: 8, 12: 12}
    assert sorted(seen) == [(8, 2, 0.52, 0.47), (12, 4, 0.58, 0.53)]
    assert figures["static_offset_n8_ps"] == pytest.approx(10.0)
    assert figures["static_offset_n12_ps"] == pytest.approx(-15.0)
    assert figures["static_offset_ps"] == pytest.approx(15.0)
    assert figures["static_offset_cpu_s"] == pytest.approx(20.0)
