import numpy as np
import pytest

from measure import MeasureError
from pll.phases import spacing_errors

PS = 1e-12
PERIOD = 1 / 600e6


def phase_edges(offsets=np.zeros(8), cycles=12, jitter=None):
    """Rising edges of ph0 to ph7, phase k at k eighths of the period plus offsets[k]."""
    base = 3e-9 + PERIOD * np.arange(cycles)
    if jitter is not None:
        base = base + jitter
    return [base + k * PERIOD / 8 + offsets[k] for k in range(8)]


def test_even_phases_give_no_error():
    assert spacing_errors(phase_edges()) == pytest.approx(np.zeros(8), abs=1e-16)


def test_one_late_phase_shows_on_both_of_its_pairs():
    offsets = np.zeros(8)
    offsets[3] = 5 * PS
    errors = spacing_errors(phase_edges(offsets))
    assert errors[2] == pytest.approx(5 * PS, abs=1e-15)
    assert errors[3] == pytest.approx(-5 * PS, abs=1e-15)
    assert np.delete(errors, [2, 3]) == pytest.approx(np.zeros(6), abs=1e-15)


def test_last_pair_closes_on_the_next_ph0():
    offsets = np.zeros(8)
    offsets[7] = -4 * PS
    errors = spacing_errors(phase_edges(offsets))
    assert errors[6] == pytest.approx(-4 * PS, abs=1e-15)
    assert errors[7] == pytest.approx(4 * PS, abs=1e-15)


def test_errors_average_over_cycles():
    offsets = np.zeros(8)
    edges = phase_edges(offsets)
    edges[1] = edges[1] + np.where(np.arange(edges[1].size) % 2 == 0, 2 * PS, 6 * PS)
    errors = spacing_errors(edges, cycles=10)
    assert errors[0] == pytest.approx(4 * PS, abs=1e-15)


def test_swapped_phases_read_large():
    edges = phase_edges()
    edges[2], edges[5] = edges[5], edges[2]
    with pytest.raises(MeasureError):
        spacing_errors(edges)


@pytest.mark.parametrize("edges", [
    phase_edges()[:7],
    phase_edges(cycles=10),
    [np.array([1e-9, np.nan])] * 8,
    [phase[::-1] for phase in phase_edges()],
])
def test_garbled_phases_fail(edges):
    with pytest.raises(MeasureError):
        spacing_errors(edges)
