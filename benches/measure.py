import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# WAVEFORM FILES

def read_wrdata(path, names, single_scale=None):
    """Read an ngspice wrdata file into {name: (t, v)}.

    The paired layout has a time column before every vector, and with
    wr_singlescale there is one time column first. single_scale=None picks the
    layout from the column count. A wr_vecnames header line is accepted and its
    names must match `names`.
    """
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names):
        raise MeasureError(f"repeated vector name in {names}")

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error

    rows = [(number, line.split())
            for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    header = None
    if rows and not any(_is_number(token) for token in rows[0][1]):
        header = rows.pop(0)[1]
    if not rows:
        raise MeasureError(f"{path} holds no data")

    width = len(rows[0][1])
    for number, tokens in rows:
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns where {width} were expected")
    try:
        table = np.array([tokens for _, tokens in rows], dtype=float)
    except ValueError:
        number, token = next((number, token) for number, tokens in rows
                             for token in tokens if not _is_number(token))
        raise MeasureError(f"{path}:{number}: '{token}' is not a number") from None
    bad = np.nonzero(~np.all(np.isfinite(table), axis=1))[0]
    if bad.size:
        raise MeasureError(f"{path}:{rows[bad[0]][0]}: value is not finite")

    # Layout
    count = len(names)
    paired_fits = width == 2 * count
    single_fits = width == count + 1
    if single_scale is None:
        # An even column count can also be vectors on one scale, so the paired
        # reading is taken only when every time column matches the first.
        if paired_fits and np.array_equal(table[:, 0::2], np.repeat(table[:, :1], count, axis=1)):
            single_scale = False
        elif single_fits:
            single_scale = True
        else:
            raise MeasureError(f"{path}: {width} columns do not fit {count} vectors")
    elif (single_scale and not single_fits) or (not single_scale and not paired_fits):
        layout = "one time column" if single_scale else "paired time columns"
        raise MeasureError(f"{path}: {width} columns do not fit {count} vectors with {layout}")

    if header is not None:
        if len(header) != width:
            raise MeasureError(f"{path}: header has {len(header)} names for {width} columns")
        found = header[1:] if single_scale else header[1::2]
        if [name.lower() for name in found] != [name.lower() for name in names]:
            raise MeasureError(f"{path}: header names {found} differ from {names}")

    # Split into vectors
    result = {}
    for index, name in enumerate(names):
        time_column, value_column = (0, index + 1) if single_scale else (2 * index, 2 * index + 1)
        t = table[:, time_column].copy()
        stuck = np.nonzero(np.diff(t) <= 0)[0]
        if stuck.size:
            raise MeasureError(f"{path}:{rows[stuck[0] + 1][0]}: time does not increase")
        result[name] = (t, table[:, value_column].copy())
    return result


def read_columns(path, count):
    """The numbers of a wrdata file as rows of `count` columns, in the order written, for sweeps whose scale repeats."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != count:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns where {count} were expected")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return np.array(rows)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# INPUT CHECKS

def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("fewer than 2 time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time or value is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def _edges(edges, minimum, what="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{what} must be a 1-D list of times")
    if edges.size < minimum:
        raise MeasureError(f"{edges.size} {what} where at least {minimum} are needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} must be finite and increasing")
    return edges


# EDGES AND PHASE

def crossings(t, v, level, edge="rise"):
    """Times (s) where v crosses level, by linear interpolation between samples."""
    t, v = _series(t, v)
    high = v >= level
    if edge == "rise":
        index = np.nonzero(~high[:-1] & high[1:])[0]
    elif edge == "fall":
        index = np.nonzero(high[:-1] & ~high[1:])[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if not index.size:
        raise MeasureError(f"no {edge} crossing of {level}")

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def phase_errors(ref_edges, fb_edges, period=None):
    """Pair each reference edge with the nearest feedback edge.

    Returns (ref_times, fb - ref) in s for the pairs closer than half a
    reference period, so a late feedback edge gives a positive error. The
    period defaults to the median reference edge spacing.
    """
    ref = _edges(ref_edges, 2, "reference edges")
    fb = _edges(fb_edges, 1, "feedback edges")
    if period is None:
        period = float(np.median(np.diff(ref)))
    if period <= 0:
        raise MeasureError("reference period must be positive")

    after = np.searchsorted(fb, ref)
    left = fb[np.maximum(after - 1, 0)]
    right = fb[np.minimum(after, fb.size - 1)]
    nearest = np.where(np.abs(left - ref) <= np.abs(right - ref), left, right)
    error = nearest - ref
    paired = np.abs(error) < period / 2
    if np.count_nonzero(paired) < 2:
        raise MeasureError(f"{np.count_nonzero(paired)} edge pairs where at least 2 are needed")
    return ref[paired], error[paired]


def settle_time(times, errors, t_close, t_step, band, cycles=10):
    """Settling of the phase error after the loop closes.

    The mean is taken over the last `cycles` pairs before t_step. Returns
    (settle, mean) in s, where settle is the last pair time in (t_close, t_step)
    whose error lies outside mean +- band, less t_close, or 0.
    """
    times, errors = _series(times, errors)
    if t_step <= t_close:
        raise MeasureError("t_step must come after t_close")
    if band <= 0 or cycles < 1:
        raise MeasureError("band and cycles must be positive")
    before = times < t_step
    if np.count_nonzero(before) < cycles:
        raise MeasureError(f"{np.count_nonzero(before)} pairs before the step where {cycles} are needed")
    mean = float(np.mean(errors[before][-cycles:]))

    outside = times[np.abs(errors - mean) > band]

    # A reference edge with no feedback edge within half a period leaves no
    # pair at all, so each hole in the pair sequence is counted as outside.
    spacing = np.median(np.diff(times))
    holes = np.nonzero(np.diff(times) > 1.5 * spacing)[0]
    outside = np.concatenate([outside, times[holes + 1] - spacing])

    late = outside[(outside > t_close) & (outside < t_step)]
    settle = float(late.max() - t_close) if late.size else 0.0
    return settle, mean


# SUPPLY POWER

def average_power(t, v, i, t0, t1, source_current=True):
    """Mean power (W) drawn from a supply over [t0, t1], by trapezoids.

    With source_current=True, i is ngspice's i(vdd), which flows from the plus
    to the minus terminal inside the source and is therefore negative while the
    supply delivers power, so its sign is flipped. With False, i is the current
    drawn by the circuit. v may be a constant.
    """
    t = np.asarray(t, dtype=float)
    try:
        v = np.broadcast_to(np.asarray(v, dtype=float), t.shape)
    except ValueError:
        raise MeasureError(f"voltage shape {np.shape(v)} does not fit time {t.shape}") from None
    t, current = _series(t, i)
    if not np.all(np.isfinite(v)):
        raise MeasureError("voltage is not finite")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:g} to {t1:g} s is not inside the data {t[0]:g} to {t[-1]:g} s")

    power = v * current * (-1.0 if source_current else 1.0)
    inside = (t > t0) & (t < t1)
    grid = np.concatenate([[t0], t[inside], [t1]])
    samples = np.interp(grid, t, power)
    energy = np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2)
    return float(energy / (t1 - t0))


# CLOCK FIGURES

def frequency(edges):
    """Mean frequency (Hz) from edge times of one polarity."""
    edges = _edges(edges, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def period_jitter_pp(edges):
    """Largest minus smallest period (s) between successive edges."""
    edges = _edges(edges, 3)
    return float(np.ptp(np.diff(edges)))


def time_interval_error(edges):
    """Edge times (s) less an ideal clock of the same mean period, by a line fit."""
    edges = _edges(edges, 3)
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges - edges[0], 1)
    return edges - edges[0] - (offset + slope * index)


def reference_spur_dbc(edges, f_ref):
    """Reference spur (dBc, one side) from output rising-edge times.

    The edges over a whole number of reference periods are fitted by an ideal
    clock plus a sinusoidal time error at f_ref. The error amplitude A gives the
    phase deviation beta = 2 pi f_out A, and the narrow-band FM sideband is
    20 log10(beta / 2).
    """
    edges = _edges(edges, 3, "output edges")
    if f_ref <= 0:
        raise MeasureError("f_ref must be positive")
    ref_period = 1.0 / f_ref
    whole = math.floor((edges[-1] - edges[0]) / ref_period * (1 + 1e-9))
    if whole < 4:
        raise MeasureError(f"edges cover {whole} reference periods where at least 4 are needed")

    # The edge that closes the last period is dropped, so that the window holds
    # exactly `whole` reference periods of samples.
    out_period = (edges[-1] - edges[0]) / (edges.size - 1)
    window = edges[edges - edges[0] < whole * ref_period - out_period / 2]
    elapsed = window - window[0]
    index = np.arange(window.size) - (window.size - 1) / 2

    # The line and the f_ref component are fitted together, because a sinusoid
    # over whole periods is not orthogonal to a ramp and a line fitted first
    # would take part of it.
    angle = 2 * np.pi * f_ref * elapsed
    basis = np.column_stack([np.ones_like(index), index, np.cos(angle), np.sin(angle)])
    (_, slope, cosine, sine), *_ = np.linalg.lstsq(basis, elapsed, rcond=None)

    beta = 2 * np.pi / slope * math.hypot(cosine, sine)
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def window_mean(t, v, t0, t1):
    """Time average of v over [t0, t1], by trapezoids, with the waveform interpolated at both ends of the window."""
    t, v = _series(t, v)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:g} to {t1:g} s is not inside the data {t[0]:g} to {t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    grid = np.concatenate([[t0], t[inside], [t1]])
    samples = np.interp(grid, t, v)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (t1 - t0))


def settle_to_final(t, v, tolerance, window):
    """Last time the waveform lies outside final * (1 +- tolerance), where final is its mean over the last window."""
    t, v = _series(t, v)
    if t[-1] - t[0] <= window:
        raise MeasureError("the waveform is shorter than the final window")
    tail = t >= t[-1] - window
    final = np.trapezoid(v[tail], t[tail]) / (t[tail][-1] - t[tail][0])
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band has no width")
    outside = np.nonzero(np.abs(v - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise MeasureError("the waveform is still outside its band at the end")
    return float(t[last + 1] - t[0])


def edge_delays(starts, ends):
    """For each start edge, the delay to the first end edge after it; starts with no later end are dropped."""
    starts = _edges(starts, 1, "start edges")
    ends = _edges(ends, 1, "end edges")
    index = np.searchsorted(ends, starts, side="right")
    kept = index < ends.size
    if not kept.any():
        raise MeasureError("no end edge follows a start edge")
    return ends[index[kept]] - starts[kept]
