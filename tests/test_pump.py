import numpy as np
import pytest

from pll.common import BenchError
from pll.pump import locked_voltage, mismatch, pump_ratios, pump_table, ratio_scaling


# UP/DN MISMATCH
def sweep_case():
    vctrl = np.linspace(0.4, 0.8, 41)
    up = np.full(vctrl.size, 4e-6)
    dn = 4e-6 * (1 + 0.5 * (vctrl - 0.6))       # DN rises 5% every 0.1 V, equal at 0.6 V
    return {"vctrl": vctrl, "up": up, "dn": dn}


def test_mismatch_known_answer():
    result = mismatch(sweep_case(), 0.65, (0.45, 0.75))
    assert result["at_lock"] == pytest.approx(0.025 / 1.0125, rel=1e-6)
    assert result["worst"] == pytest.approx(-0.075 / 0.9625, rel=1e-6)
    assert result["worst_v"] == pytest.approx(0.45)


def test_mismatch_sign_follows_the_stronger_leg():
    case = sweep_case()
    swapped = {"vctrl": case["vctrl"], "up": case["dn"], "dn": case["up"]}
    assert mismatch(swapped, 0.65, (0.45, 0.75))["at_lock"] == pytest.approx(-mismatch(case, 0.65, (0.45, 0.75))["at_lock"])


def test_mismatch_worst_in_both_orders():
    case = sweep_case()
    flipped = dict(case, dn=4e-6 * (1 - 0.5 * (case["vctrl"] - 0.6)))
    assert mismatch(case, 0.6, (0.45, 0.75))["worst_v"] == pytest.approx(0.45)
    assert mismatch(flipped, 0.6, (0.45, 0.75))["worst_v"] == pytest.approx(0.75)


def test_mismatch_interpolates_the_span_ends():
    case = sweep_case()
    coarse = {key: value[::10] for key, value in case.items()}
    low_end = np.interp(0.47, [0.4, 0.5], [-0.1 / 0.95, -0.05 / 0.975])    # beyond the worst sweep point, -0.0513
    result = mismatch(coarse, 0.6, (0.47, 0.73))
    assert result["worst"] == pytest.approx(low_end, rel=1e-9)
    assert result["worst_v"] == pytest.approx(0.47)


@pytest.mark.parametrize("change", [
    lambda case: case.pop("dn"),
    lambda case: case.update(up=case["up"][:-1]),
    lambda case: case.update(vctrl=case["vctrl"][::-1]),
    lambda case: case["dn"].__setitem__(5, np.nan),
    lambda case: case["up"].__setitem__(5, 0.0),
])
def test_mismatch_rejects_garbled_sweeps(change):
    case = sweep_case()
    change(case)
    with pytest.raises(BenchError):
        mismatch(case, 0.6, (0.45, 0.75))


@pytest.mark.parametrize("lock, span", [(0.9, (0.45, 0.75)), (0.6, (0.3, 0.75)), (0.6, (0.75, 0.45))])
def test_mismatch_rejects_points_outside_the_sweep(lock, span):
    with pytest.raises(BenchError):
        mismatch(sweep_case(), lock, span)


# LOCKED VOLTAGE
def ring_rows():
    return [{"vctrl": 0.60, "f": 680e6}, {"vctrl": 0.64, "f": 560e6}, {"vctrl": 0.68, "f": 400e6}]


def test_locked_voltage_known_answer():
    assert locked_voltage(ring_rows(), 600e6) == pytest.approx(0.60 + 0.04 * 80 / 120)
    assert locked_voltage(ring_rows(), 480e6) == pytest.approx(0.66)


def test_locked_voltage_takes_rows_in_any_order():
    assert locked_voltage(ring_rows()[::-1], 600e6) == pytest.approx(locked_voltage(ring_rows(), 600e6))


def test_locked_voltage_skips_stopped_points():
    rows = ring_rows() + [{"vctrl": 0.75, "f": None}]
    assert locked_voltage(rows, 600e6) == pytest.approx(0.60 + 0.04 * 80 / 120)


@pytest.mark.parametrize("rows, target", [
    (ring_rows(), 700e6),
    ([{"vctrl": 0.6, "f": 680e6}], 600e6),
    ([{"vctrl": 0.60, "f": 400e6}, {"vctrl": 0.64, "f": 560e6}], 500e6),
    ([{"vctrl": 0.6, "f": 680e6}, {"vctrl": 0.6, "f": 560e6}], 600e6),
])
def test_locked_voltage_rejects_bad_sweeps(rows, target):
    with pytest.raises(BenchError):
        locked_voltage(rows, target)


# PUMP TABLE AND BAND FOLLOWING
def pump_rows(x=1 / 200, tail=600e-6, bands=(0, 7), ratio=12, spread=0.0):
    rows = []
    for band in bands:
        i_d = tail * (1 + band / 7)
        pump = x * i_d * (1 + spread * band / 7)
        base = 1e-6      # idle current into vctrl
        rows += [[band, ratio, 0, 0, base, -4 * i_d, -200e-6],
                 [band, ratio, 1, 0, base - pump, -4 * i_d, -201e-6],
                 [band, ratio, 0, 1, base + 1.02 * pump, -4 * i_d, -202e-6]]
    return rows


def test_pump_table_known_answer():
    table = pump_table(pump_rows())
    entry = table[(7, 12)]
    assert entry["tail"] == pytest.approx(1.2e-3)
    assert entry["up"] == pytest.approx(1.2e-3 / 200)
    assert entry["dn"] == pytest.approx(1.02 * 1.2e-3 / 200)
    assert entry["supply"] == pytest.approx(200e-6)


def test_pump_table_ignores_row_order():
    rows = pump_rows()
    assert pump_table(rows[::-1]) == pump_table(rows)


def test_pump_ratios_known_spread():
    ratios, spread = pump_ratios(pump_table(pump_rows(spread=0.08)))
    assert ratios[0] == pytest.approx(1.01 / 200)
    assert spread == pytest.approx(8.0)


def test_pump_ratios_spread_in_both_orders():
    _, rising = pump_ratios(pump_table(pump_rows(spread=0.08)))
    _, falling = pump_ratios(pump_table(pump_rows(spread=-0.08)))
    assert rising == pytest.approx(8.0)
    assert falling == pytest.approx(100 * (1 / 0.92 - 1))


@pytest.mark.parametrize("rows", [
    pump_rows()[:-1],                                   # a band without its DN state
    pump_rows() + pump_rows()[:1],                      # a state twice
    [row[:6] for row in pump_rows()],                   # a value missing
])
def test_pump_table_rejects_garbled_rows(rows):
    with pytest.raises(BenchError):
        pump_table(rows)


def test_pump_ratios_need_two_bands_at_the_ratio():
    with pytest.raises(BenchError):
        pump_ratios(pump_table(pump_rows(bands=(3,))))
    with pytest.raises(BenchError):
        pump_ratios(pump_table(pump_rows()), ratio=8)


def test_pump_ratios_reject_a_dead_pump():
    rows = pump_rows()
    rows[1][4] = rows[0][4]                             # band 0 UP delivers nothing
    with pytest.raises(BenchError):
        pump_ratios(pump_table(rows))


# N-SELECT SCALING

def entry(current):
    return {"up": current, "dn": current, "tail": 600e-6, "supply": 0.0}


def test_ratio_scaling_known_answer():
    scaling, good = ratio_scaling({(4, 8): entry(6e-6), (4, 12): entry(4e-6)}, 4)
    assert scaling == pytest.approx(1.5) and good


def test_ratio_scaling_swapped_legs_fail():
    # N = 8 and N = 12 on each other's legs read 8/12
    scaling, good = ratio_scaling({(4, 8): entry(4e-6), (4, 12): entry(6e-6)}, 4)
    assert scaling == pytest.approx(1 / 1.5) and not good


@pytest.mark.parametrize("table, message", [
    ({(4, 8): entry(6e-6)}, "no pump figures"),
    ({(4, 8): entry(6e-6), (4, 12): entry(0.0)}, "no pump current"),
])
def test_ratio_scaling_garbled(table, message):
    with pytest.raises(BenchError, match=message):
        ratio_scaling(table, 4)
