import numpy as np
import pytest

import measure

from pll.common import BenchError, run_ngspice
from pll.pump import (bias_state, locked_voltage, mismatch, path_points, path_sources, piecewise, pump_ratios, pump_states,
                      ratio_scaling)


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


# BAND FOLLOWING
def pump_table(x=1 / 200, tail=600e-6, bands=(0, 7), ratio=12, spread=0.0):
    """{(band, ratio): figures} with the pump x of the tail current on band 0, moving by spread on band 7, DN 2% strong."""
    table = {}
    for band in bands:
        i_d = tail * (1 + band / 7)
        pump = x * i_d * (1 + spread * band / 7)
        table[(band, ratio)] = {"up": pump, "dn": 1.02 * pump, "tail": i_d, "supply": 200e-6}
    return table


def test_pump_ratios_known_spread():
    ratios, spread = pump_ratios(pump_table(spread=0.08))
    assert ratios[0] == pytest.approx(1.01 / 200)
    assert spread == pytest.approx(8.0)


def test_pump_ratios_spread_in_both_orders():
    _, rising = pump_ratios(pump_table(spread=0.08))
    _, falling = pump_ratios(pump_table(spread=-0.08))
    assert rising == pytest.approx(8.0)
    assert falling == pytest.approx(100 * (1 / 0.92 - 1))


def test_pump_ratios_need_two_bands_at_the_ratio():
    with pytest.raises(BenchError):
        pump_ratios(pump_table(bands=(3,)))
    with pytest.raises(BenchError):
        pump_ratios(pump_table(), ratio=8)


def test_pump_ratios_reject_a_dead_pump():
    table = pump_table()
    table[(0, 12)]["up"] = 0.0
    with pytest.raises(BenchError):
        pump_ratios(table)


# PUMP COPIES ALONG A DC PATH
def columns(ratios=(8, 12), count=3):
    """Deck columns: path, v(vctrl), i(vring), v(vbp), then idle, up, dn and supply ammeters for each N."""
    rows = []
    for index in range(count):
        row = [float(index), 0.5 + 0.01 * index, -4 * (800e-6 + 10e-6 * index), 0.502 + 0.01 * index]
        for ratio in ratios:
            pump = 48e-6 / ratio
            idle = 1e-9
            row += [idle, idle - pump, idle + 1.03 * pump, -300e-6]
        rows.append(row)
    return np.array(rows)


def test_pump_states_known_answer():
    figures = pump_states(columns(), [0, 2], (8, 12))
    assert figures["vctrl"].tolist() == pytest.approx([0.50, 0.52])
    assert figures["tail"].tolist() == pytest.approx([800e-6, 820e-6])
    assert figures[8]["up"].tolist() == pytest.approx([6e-6, 6e-6])
    assert figures[12]["dn"].tolist() == pytest.approx([4.12e-6, 4.12e-6])
    assert figures[12]["supply"].tolist() == pytest.approx([300e-6, 300e-6])


def test_pump_states_keep_the_ratios_apart():
    swapped = pump_states(columns(ratios=(12, 8)), [1], (12, 8))
    assert swapped[8]["up"][0] == pytest.approx(6e-6)
    assert swapped[12]["up"][0] == pytest.approx(4e-6)


@pytest.mark.parametrize("table, kept", [
    (columns()[:, :-1], [0]),                                 # a column short
    (columns()[[0, 2, 1]], [0]),                              # the path out of order
    (columns(), [3]),                                         # a point past the deck's last
])
def test_pump_states_reject_garbled_decks(table, kept):
    with pytest.raises(BenchError):
        pump_states(table, kept, (8, 12))


def test_path_points_step_lines_gradually():
    states = [{"t0": 0.0, "vctrl": 0.50}, {"t0": 1.2, "vctrl": 0.50}, {"t0": 1.2, "vctrl": 0.51}]
    points, kept = path_points(states, step=0.12)
    assert kept == [0, 10, 11]
    assert [point["t0"] for point in points[:11]] == pytest.approx([0.12 * k for k in range(11)])
    assert max(abs(b["t0"] - a["t0"]) for a, b in zip(points, points[1:])) <= 0.12 + 1e-12


def test_path_points_reject_mixed_nodes():
    with pytest.raises(BenchError):
        path_points([{"t0": 0.0}, {"vctrl": 0.5}])


def test_path_sources_hold_the_lines_at_the_kept_points(tmp_path):
    """ngspice runs the path's B-sources; each line sits on its value at every point of the path, and moves
    linearly between them. An E-source table rounded these corners by tens of millivolts."""
    points, _ = path_points([{"t0": 0.0, "vctrl": 0.30}, {"t0": 1.2, "vctrl": 0.30}, {"t0": 1.2, "vctrl": 0.34},
                             {"t0": 0.0, "vctrl": 0.31}], step=0.4)
    deck = ["* path", "vpath path 0 0", *path_sources(points), "rt0 t0 0 1k", "rvctrl vctrl 0 1k", ".control",
            f"dc vpath 0 {len(points) - 1} 0.5", "set wr_singlescale", "set numdgt=12", "wrdata path.txt v(t0) v(vctrl)",
            ".endc", ".end"]
    run_ngspice("\n".join(deck) + "\n", tmp_path, "path", 1)
    table = measure.read_columns(tmp_path / "path.txt", 3)
    expected = []
    for x in table[:, 0]:
        low, high = points[int(np.floor(x))], points[min(int(np.ceil(x)), len(points) - 1)]
        share = x - np.floor(x)
        expected.append([low[node] + share * (high[node] - low[node]) for node in ("t0", "vctrl")])
    np.testing.assert_allclose(table[:, 1:], expected, atol=1e-9)


def test_piecewise_holds_its_ends():
    assert piecewise([(3, 0.7)]) == "0.7"
    expression = piecewise([(0, 0.0), (10, 1.2)])
    assert expression.startswith("(v(path) <= 0) ? 0 :")


def test_bias_state_interpolates_along_the_sweep():
    sweep = {"vctrl": np.array([0.50, 0.51, 0.52]), "bias": {"vbn": np.array([0.40, 0.42, 0.46])}}
    assert bias_state(sweep, 0.515)["vbn"] == pytest.approx(0.44)
    with pytest.raises(BenchError):
        bias_state(sweep, 0.53)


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
