import numpy as np
import pytest

from measure import MeasureError
from pll.power_down import power_down_current

NS = 1e-9
UA = 1e-6
PERIOD = 20 * NS


def supply(static, pulse, t_end=80 * NS, width=1 * NS, first=5 * NS, step=0.01 * NS):
    """ngspice's source current of a supply that delivers static plus a pulse of width each period after first."""
    t = np.arange(0, t_end + step / 2, step)
    inside = ((t - first) % PERIOD < width) & (t >= first)
    return t, -(static + pulse * inside)


# KNOWN ANSWERS

def test_static_and_edge_charge_add():
    t, current = supply(10 * UA, 1000 * UA)
    # 1 mA for 1 ns in every 20 ns is 50 uA
    assert power_down_current(t, [current], PERIOD, 20 * NS) == pytest.approx(60 * UA, rel=1e-3)


def test_both_supplies_count():
    t, analog = supply(5 * UA, 0)
    _, digital = supply(20 * UA, 400 * UA)
    assert power_down_current(t, [analog, digital], PERIOD, 20 * NS) == pytest.approx(45 * UA, rel=1e-3)
    assert power_down_current(t, [digital, analog], PERIOD, 20 * NS) == pytest.approx(45 * UA, rel=1e-3)


def test_only_whole_periods_are_averaged():
    # 70 ns after the settle would hold a pulse in three periods and a half
    t, current = supply(0, 1000 * UA, t_end=90 * NS)
    assert power_down_current(t, [current], PERIOD, 20 * NS) == pytest.approx(50 * UA, rel=1e-3)


def test_settling_is_left_out():
    t, current = supply(10 * UA, 0)
    current = current - 5e-3 * (t < 10 * NS)
    assert power_down_current(t, [current], PERIOD, 20 * NS) == pytest.approx(10 * UA, rel=1e-3)


# BAD INPUT

def test_current_into_the_supplies_fails():
    t, current = supply(10 * UA, 0)
    with pytest.raises(MeasureError):
        power_down_current(t, [-current], PERIOD, 20 * NS)


def test_no_current_fails():
    t, _ = supply(10 * UA, 0)
    with pytest.raises(MeasureError):
        power_down_current(t, [], PERIOD, 20 * NS)


def test_short_run_fails():
    t, current = supply(10 * UA, 0, t_end=30 * NS)
    with pytest.raises(MeasureError):
        power_down_current(t, [current], PERIOD, 20 * NS)


def test_garbled_current_fails():
    t, current = supply(10 * UA, 0)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        power_down_current(t, [current], PERIOD, 20 * NS)
    with pytest.raises(MeasureError):
        power_down_current(t, [current[:-3]], PERIOD, 20 * NS)
    with pytest.raises(MeasureError):
        power_down_current(t[::-1], [current], PERIOD, 20 * NS)
