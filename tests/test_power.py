import numpy as np
import pytest

from pll.power import PowerError, block_power, metered_core, table, total

CORE = """* a core of two blocks
.subckt sylvan_tick_core vdda vddd vss in out
xring vdda vss in mid ring
xbuf0 vddd vss mid out
+ phase_buffer
xpfd vddd vss in up pfd
.ends
"""


def currents(meters, amps, t):
    return {f"i(v.xcore.{source})": np.full_like(t, amps[key]) for key, source in meters.items()}


# THE METERED COPY

def test_each_supply_pin_gets_its_own_source():
    text, meters = metered_core(CORE)
    assert set(meters) == {("xring", "vdda"), ("xbuf0", "vddd"), ("xpfd", "vddd")}
    assert ".subckt sylvan_tick_core_metered vdda vddd vss in out" in text
    assert "xring vdda_xring vss in mid ring" in text
    assert "vm_xring_vdda vdda vdda_xring 0" in text
    # a continuation line joins its card
    assert "xbuf0 vddd_xbuf0 vss mid out phase_buffer" in text


def test_an_unknown_instance_fails():
    with pytest.raises(PowerError, match="no block"):
        metered_core(CORE.replace("xpfd", "xmystery"))


def test_a_missing_core_fails():
    with pytest.raises(PowerError, match="no subcircuit"):
        metered_core(CORE.replace("sylvan_tick_core", "other_core"))


# POWER BY BLOCK

def test_known_currents_give_known_power():
    _, meters = metered_core(CORE)
    t = np.linspace(0, 10e-9, 101)
    amps = {("xring", "vdda"): 2.5e-3, ("xbuf0", "vddd"): 1e-3, ("xpfd", "vddd"): 0.2e-3}
    power = block_power(t, 1.2, currents(meters, amps, t), meters, 2e-9, 8e-9)
    assert power[("ring", "vdda")] == pytest.approx(3.0e-3)
    assert power[("phase buffers", "vddd")] == pytest.approx(1.2e-3)
    assert power[("PFD and lock sampler", "vddd")] == pytest.approx(0.24e-3)
    assert total(power) == pytest.approx(4.44e-3)


def test_the_table_puts_the_largest_block_first_either_way():
    for first, second in ((3e-3, 1e-3), (1e-3, 3e-3)):
        lines = table({("ring", "vdda"): first, ("phase buffers", "vddd"): second})
        largest = "ring" if first > second else "phase buffers"
        assert lines[1].startswith(largest)
        assert lines[-1].split()[-1] == "4.000"


def test_a_missing_current_fails():
    _, meters = metered_core(CORE)
    t = np.linspace(0, 10e-9, 101)
    found = currents(meters, {key: 1e-3 for key in meters}, t)
    found.pop("i(v.xcore.vm_xring_vdda)")
    with pytest.raises(PowerError, match="no current"):
        block_power(t, 1.2, found, meters, 2e-9, 8e-9)
