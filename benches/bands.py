import numpy as np


class BandError(ValueError):
    pass


def usable_range(vctrl, up, dn, tail, v_preset, tolerance=0.10, vbp=None, tracking=0.010):
    """The span of vctrl at or nearest the preset where both pumps stay within tolerance of x * I_D.

    x is each pump's own ratio to the tail current at the preset voltage. Where vbp is given, it must
    also follow vctrl within the tracking error.
    """
    vctrl, up, dn, tail = (np.asarray(array, dtype=float) for array in (vctrl, up, dn, tail))
    if not (vctrl.shape == up.shape == dn.shape == tail.shape) or vctrl.size < 3:
        raise BandError("the pump sweep needs equal arrays of at least three points")
    if np.any(np.diff(vctrl) <= 0):
        raise BandError("the pump sweep must rise in vctrl")
    if not vctrl[0] <= v_preset <= vctrl[-1]:
        raise BandError(f"the preset {v_preset:.3f} V lies outside the sweep")
    if np.any(tail <= 0):
        raise BandError("the tail current must be positive over the sweep")

    good = np.ones(vctrl.size, dtype=bool)
    for current in (up, dn):
        ratio = current / tail
        nominal = np.interp(v_preset, vctrl, ratio)
        if nominal <= 0:
            raise BandError("a pump delivers no current at the preset")
        good &= np.abs(ratio / nominal - 1) <= tolerance
    if vbp is not None:
        vbp = np.asarray(vbp, dtype=float)
        if vbp.shape != vctrl.shape:
            raise BandError("vbp must have one value for each vctrl")
        good &= np.abs(vbp - vctrl) <= tracking

    if not good.any():
        raise BandError("the pumps or vbp are out of tolerance over the whole sweep")
    # Where the preset itself is out of tolerance, the good span nearest to it is taken.
    candidates = np.nonzero(good)[0]
    centre = int(candidates[np.argmin(np.abs(vctrl[candidates] - v_preset))])
    low = centre
    while low > 0 and good[low - 1]:
        low -= 1
    high = centre
    while high < vctrl.size - 1 and good[high + 1]:
        high += 1
    return vctrl[low], vctrl[high]


def spans(frequencies):
    """(lowest, highest) frequency of each band from {band: [frequencies over the control range]}."""
    if not frequencies:
        raise BandError("no bands")
    result = {}
    for band in sorted(frequencies):
        values = np.asarray(frequencies[band], dtype=float)
        if values.size < 2 or np.any(~np.isfinite(values)) or np.any(values <= 0):
            raise BandError(f"band {band} needs two or more positive frequencies")
        result[band] = (float(values.min()), float(values.max()))
    return result


def coverage(band_spans):
    """range_low, range_high and the least overlap of adjacent bands as a share of the narrower span, in %."""
    bands = sorted(band_spans)
    if bands != list(range(len(bands))) or len(bands) < 2:
        raise BandError("bands must run 0, 1, 2 ... with at least two")
    overlaps = []
    for band in bands[:-1]:
        (low_a, high_a), (low_b, high_b) = band_spans[band], band_spans[band + 1]
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise BandError(f"band {band} or {band + 1} has no span")
        overlaps.append(100 * (min(high_a, high_b) - max(low_a, low_b)) / narrower)
    return min(low for low, _ in band_spans.values()), max(high for _, high in band_spans.values()), min(overlaps)


def reach(band_spans, presets):
    """The least reach, in %, of any band above and below its own preset frequency."""
    worst = np.inf
    for band, (low, high) in band_spans.items():
        preset = presets[band]
        worst = min(worst, 100 * (high / preset - 1), 100 * (1 - low / preset))
    return float(worst)


def pick_band(band_spans, presets, target):
    """The band whose preset frequency lies nearest the target, as the search picks it, if its span holds the target.

    Returns the band and its preset error as a share of the target.
    """
    holding = [band for band, (low, high) in band_spans.items() if low <= target <= high]
    if not holding:
        raise BandError(f"no band reaches {target / 1e6:.1f} MHz")
    band = min(holding, key=lambda number: abs(presets[number] - target))
    return band, (presets[band] - target) / target
