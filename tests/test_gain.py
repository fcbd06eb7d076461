import numpy as np
import pytest

import measure
from model.loop import natural_frequency

from pll.common import BenchError
from pll.gain import SIGNS, charge_gain, path_gains, side_gains
from pll.model_rows import kick_scales, loop_constants
from pll.offset import GAIN_ERRORS

PS = 1e-12
ERRORS = np.array([0.0, 0.0, *GAIN_ERRORS])


def cycle_charges(gain, spread, scale, sign, aligned, errors=ERRORS):
    """Charge of each cycle from the path's law, on top of a fixed charge at aligned edges."""
    errors = np.asarray(errors)
    excess = (gain - 1) * spread * np.sign(errors) * -np.expm1(-np.abs(errors) / spread)
    return aligned + sign * scale * (errors + excess)


# KNOWN ANSWERS

@pytest.mark.parametrize("sign", [-1, 1])
def test_gain_known_answer_under_a_large_aligned_charge(sign):
    # The aligned cycles carry three times the signal of 25 ps, which the fit's intercept must take.
    scale = 3.3e-6
    charges = cycle_charges(1.5, 400 * PS, scale, sign, aligned=3 * scale * 25 * PS)
    gain, spread = charge_gain(ERRORS, charges, scale, sign)
    assert gain == pytest.approx(1.5, rel=0.02)
    assert spread == pytest.approx(400 * PS, rel=0.2)


def test_gain_in_either_order_of_the_cycles():
    charges = cycle_charges(2.4, 90 * PS, 0.042, -1, aligned=4e-12)
    forward = charge_gain(ERRORS, charges, 0.042, -1)
    backward = charge_gain(ERRORS[::-1], charges[::-1], 0.042, -1)
    assert forward == pytest.approx(backward, rel=1e-9)


def test_gain_and_spread_of_a_short_spread():
    # Slope 2.5 only close to zero: the fit through 25 ps reads less, and the spread comes back longer to make up
    # the excess at 500 ps.
    charges = cycle_charges(2.5, 30 * PS, 0.04, 1, aligned=-1e-12)
    gain, spread = charge_gain(ERRORS, charges, 0.04, 1)
    secant = 1 + 1.5 * 30 * PS * -np.expm1(-25 / 30) / (25 * PS)
    assert 0.9 * secant < gain < 2.5
    assert (gain - 1) * spread == pytest.approx(1.5 * 30 * PS, rel=0.15)


def test_gain_scales_inversely_with_the_path_current():
    charges = cycle_charges(1.2, 200 * PS, 3e-6, -1, aligned=0.0)
    assert charge_gain(ERRORS, charges, 6e-6, -1)[0] == pytest.approx(0.6, rel=0.02)


def test_unit_gain_reads_one():
    charges = cycle_charges(1.0, 100 * PS, 5e-6, -1, aligned=1e-16)
    assert charge_gain(ERRORS, charges, 5e-6, -1)[0] == pytest.approx(1.0, rel=1e-6)


def test_swapped_sign_fails():
    charges = cycle_charges(1.5, 400 * PS, 3.3e-6, -1, aligned=2e-16)
    with pytest.raises(measure.MeasureError):
        charge_gain(ERRORS, charges, 3.3e-6, 1)


def test_swapped_errors_fail():
    # fb less ref read as ref less fb turns the slope over
    charges = cycle_charges(1.5, 400 * PS, 3.3e-6, -1, aligned=2e-16)
    with pytest.raises(measure.MeasureError):
        charge_gain(-ERRORS, charges, 3.3e-6, -1)


# GARBLED INPUT

def garbled():
    charges = cycle_charges(1.5, 400 * PS, 3.3e-6, -1, aligned=2e-16)
    bent = charges.copy()
    bent[ERRORS == 10 * PS] += 3.3e-6 * 10 * PS
    no_large = np.abs(ERRORS) <= 25 * PS
    one_side = ERRORS <= 10 * PS
    return [(ERRORS, np.where(ERRORS == 25 * PS, np.nan, charges), 3.3e-6, -1),
            (ERRORS[:-1], charges, 3.3e-6, -1),
            (ERRORS, charges, 0.0, -1),
            (ERRORS, charges, float("nan"), -1),
            (ERRORS, charges, 3.3e-6, 0),
            (ERRORS, bent, 3.3e-6, -1),
            (ERRORS[no_large], charges[no_large], 3.3e-6, -1),
            (ERRORS[one_side], charges[one_side], 3.3e-6, -1),
            (np.array([]), np.array([]), 3.3e-6, -1),
            (ERRORS.reshape(2, -1), charges.reshape(2, -1), 3.3e-6, -1)]


@pytest.mark.parametrize("case", range(10))
def test_garbled_input_fails(case):
    with pytest.raises(measure.MeasureError):
        charge_gain(*garbled()[case])


# GLUE

def test_path_gains_reads_each_node_with_its_own_sign_and_scale():
    scales = {"vctrl": 3.3e-6, "vbp": 0.0424, "vbn": 0.0426}
    laws = {"vctrl": (1.7, 300 * PS), "vbp": (2.5, 400 * PS), "vbn": (2.0, 500 * PS)}
    run = {"errors": ERRORS, "charges": {node: cycle_charges(*laws[node], scales[node], SIGNS[node], aligned=1e-13)
                                         for node in SIGNS}}
    gains = path_gains(run, scales)
    assert set(gains) == {"vctrl", "vbp", "vbn"}
    for node, (gain, _) in laws.items():
        assert gains[node][0] == pytest.approx(gain, rel=0.1)
    assert gains["vbp"][0] > gains["vbn"][0] > gains["vctrl"][0]
    with pytest.raises(KeyError):
        path_gains(run, {"vctrl": 3.3e-6, "vbp": 0.0424})


# INTO THE MODEL

PUMP = {"up": 3.2e-6, "dn": 3.4e-6}
VBP = {"i_up": 180e-6, "i_dn": 190e-6, "r": 230.0, "pole": 140e6}
VBN = {"i_up": 36e-6, "i_dn": 38e-6, "r": 1140.0, "pole": 60e6}
RING = {"k_vco": 3.2e9, "k_vbp": 0.4e9, "k_vbn": 3.1e9}


def test_kick_scales_are_the_mean_currents_times_their_nodes():
    scales = kick_scales(PUMP, VBP, VBN)
    assert scales["vctrl"] == pytest.approx(3.3e-6)
    assert scales["vbp"] == pytest.approx(185e-6 * 230)
    assert scales["vbn"] == pytest.approx(37e-6 * 1140)


def test_loop_constants_carry_each_node_gain_to_its_own_path():
    gains = {"vctrl": (1.7, 20 * PS), "vbp": (2.6, 90 * PS), "vbn": (2.4, 100 * PS)}
    p = loop_constants(12, RING, PUMP, VBP, VBN, gains, c1=41e-12, reset_pulse=300 * PS)
    assert (p.gain_main, p.spread_main) == (1.7, 20 * PS)
    assert (p.gain_vbp, p.spread_vbp) == (2.6, 90 * PS)
    assert (p.gain_vbn, p.spread_vbn) == (2.4, 100 * PS)
    assert (p.i_pump, p.i_pump2, p.i_pump_vbn) == pytest.approx((3.3e-6, 185e-6, 37e-6))
    assert (p.r_vbp, p.r_vbn, p.vbp_pole_hz, p.vbn_pole_hz) == (230.0, 1140.0, 140e6, 60e6)
    assert p.pump_mismatch == pytest.approx(0.2 / 3.3)
    assert (p.k_vco, p.k_vbp, p.k_vbn, p.c1, p.reset_pulse) == (3.2e9, 0.4e9, 3.1e9, 41e-12, 300 * PS)


def test_a_larger_main_gain_widens_the_loop():
    unit = {"vctrl": (1.0, 0.0), "vbp": (1.0, 0.0), "vbn": (1.0, 0.0)}
    base = natural_frequency(loop_constants(12, RING, PUMP, VBP, VBN, unit))
    gained = natural_frequency(loop_constants(12, RING, PUMP, VBP, VBN, unit | {"vctrl": (1.44, 20 * PS)}))
    assert gained == pytest.approx(1.2 * base)


def test_loop_constants_refuse_a_bad_gain():
    with pytest.raises(BenchError):
        loop_constants(12, RING, PUMP, VBP, VBN, {"vctrl": (-1.2, 20 * PS), "vbp": (2.6, 90 * PS), "vbn": (2.4, 100 * PS)})


# UNEQUAL SIDES

def test_unequal_sides_read_their_mean_slope():
    # DN (fb early) 1.4 times as strong as UP, each side straight: the slope through both is their mean
    scale = 4.9e-6
    gains = np.where(ERRORS < 0, 1.4, 1.0)
    charges = -3.5e-18 - scale * gains * ERRORS
    gain, _ = charge_gain(ERRORS, charges, scale, -1)
    assert gain == pytest.approx(1.2, rel=0.02)
    up, dn = side_gains(ERRORS, charges, scale, -1)
    assert up == pytest.approx([1.0, 1.0]) and dn == pytest.approx([1.4, 1.4])


def test_sides_apart_by_more_than_twice_fail():
    scale = 4.9e-6
    charges = -scale * np.where(ERRORS < 0, 2.5, 1.0) * ERRORS
    with pytest.raises(measure.MeasureError, match="differ"):
        charge_gain(ERRORS, charges, scale, -1)
