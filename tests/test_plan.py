import math

import numpy as np
import pytest

from pll.common import OP_OPTIONS, BenchError, nodeset_lines
from pll.plan import balanced, candidate_bands, expected_frequency

VDD = 1.2


# EXPECTED FREQUENCY FROM THE TAIL CURRENT

def tail_sweep():
    vctrl = np.linspace(0.2, 0.95, 76)
    return vctrl, 2e-3 * (0.96 - vctrl) ** 2 / 0.49


def test_expected_frequency_pinned_at_the_preset():
    vctrl, tail = tail_sweep()
    predict = expected_frequency(vctrl, tail, VDD, 0.57, f_preset=550e6)
    assert predict(0.57) == pytest.approx(550e6, rel=1e-9)
    # I_tail / (vdd - v): at 0.765 V a quarter of the current at the preset, over a swing of 0.435 V against 0.63 V
    assert predict(0.765) == pytest.approx(550e6 * 0.25 * 0.63 / 0.435, rel=1e-3)
    assert predict(0.40) > predict(0.57) > predict(0.70)


def test_expected_frequency_from_kappa_without_a_preset():
    vctrl, tail = tail_sweep()
    tail_preset = float(np.interp(0.57, vctrl, tail))
    assert expected_frequency(vctrl, tail, VDD, 0.57)(0.57) == pytest.approx(0.68e12 * tail_preset, rel=1e-9)


@pytest.mark.parametrize("change", ["reversed", "short", "dead", "outside"])
def test_expected_frequency_rejects(change):
    vctrl, tail = tail_sweep()
    preset = 0.57
    if change == "reversed":
        vctrl = vctrl[::-1]
    elif change == "short":
        vctrl, tail = vctrl[:1], tail[:1]
    elif change == "dead":
        tail[10] = 0.0
    else:
        preset = 0.99
    with pytest.raises(BenchError):
        expected_frequency(vctrl, tail, VDD, preset)


# BANDS THAT COULD BE NEAREST

PRESETS = {0: 263e6, 1: 298e6, 2: 369e6, 3: 441e6, 4: 549e6, 5: 656e6, 6: 798e6, 7: 937e6}


def test_candidate_bands_known_answer():
    # 549 and 656 MHz lie 51 and 56 MHz from 600 MHz, within each other's 8%
    assert candidate_bands(PRESETS, 600e6) == [4, 5]
    assert candidate_bands(PRESETS, 600e6, spread=0.0) == [4]
    assert candidate_bands(PRESETS, 400e6) == [2, 3]
    assert candidate_bands(PRESETS, 900e6) == [6, 7]


def test_candidate_bands_do_not_depend_on_order():
    shuffled = dict(reversed(list(PRESETS.items())))
    assert candidate_bands(shuffled, 600e6) == candidate_bands(PRESETS, 600e6)


def test_candidate_bands_always_hold_the_nearest():
    for target in np.linspace(200e6, 1000e6, 81):
        nearest = min(PRESETS, key=lambda band: abs(PRESETS[band] - target))
        assert nearest in candidate_bands(PRESETS, target)


def test_candidate_bands_need_estimates():
    with pytest.raises(BenchError):
        candidate_bands({}, 600e6)


# RUNS SPLIT BY COST

def test_balanced_parts_keep_order_and_cost():
    costs = [5, 1, 4, 2, 3, 3]
    parts = balanced(costs, lambda cost: cost)
    assert sorted(cost for part in parts for cost in part) == sorted(costs)
    assert abs(sum(parts[0]) - sum(parts[1])) <= 1
    for part in parts:
        assert [costs.index(cost) for cost in part] == sorted(costs.index(cost) for cost in part)
    assert balanced([7], lambda cost: cost) == [[7]]


# NODESETS

def test_nodeset_lines_known_answer():
    lines = nodeset_lines({"vbn": 0.5, "xbias.aout": 0.3612}, [("vbn_ring", "vbn")])
    assert lines == [".nodeset v(vbn)=0.5 v(xbias.aout)=0.3612 v(vbn_ring)=0.5"]
    assert nodeset_lines(None) == [OP_OPTIONS]
    with pytest.raises(KeyError):
        nodeset_lines({"vbp": 0.55}, [("vbn_ring", "vbn")])
    assert not math.isnan(float(lines[0].split("=")[-1]))
