import numpy as np

import measure

# Errors within SMALL of zero give the gain, the larger ones the spread over which the PFD's excess builds.
SMALL = 25e-12
ALIGNED = 0.5e-12                    # an error this close to zero counts as aligned edges
SPREADS = np.geomspace(2e-12, 2e-9, 300)
BENT = 2.0                           # largest ratio of two small-error gains on one side
SIDES = 2.0                          # largest ratio of the two sides' gains
# Sign of what UP (fb late) puts into each node: UP sinks charge from vctrl, pulls vbp down and pushes vbn up.
SIGNS = {"vctrl": -1, "vbp": -1, "vbn": 1}


def charge_gain(errors, charges, scale, sign):
    """(small-error gain g, spread s) of one kick path from the charge (or node area) of each cycle against its phase
    error e, fb less ref.

    g is the slope of charge against e through the cycles within SMALL of zero, on both signs, over sign times
    scale: the path's current for a charge, its current times the node's resistance for an area. The larger errors
    fix s in q(e) - q(0) = sign scale (e + (g - 1) s (1 - exp(-|e| / s)) sgn e), whose slope is g scale at small
    errors and scale beyond s. Whatever the aligned cycles carry falls into the fit's intercept.
    """
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or not errors.size:
        raise measure.MeasureError("errors and charges must be equal, non-empty 1-D arrays")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("a cycle lost its charge or its edges")
    if not (np.isfinite(scale) and scale > 0) or sign not in (-1, 1):
        raise measure.MeasureError("the path's scale must be positive and its sign -1 or 1")
    small = np.abs(errors) <= 1.05 * SMALL
    if np.count_nonzero(errors[small] > 5e-12) < 2 or np.count_nonzero(errors[small] < -5e-12) < 2:
        raise measure.MeasureError("the small errors need two cycles or more on each side of zero")
    slope, intercept = np.polyfit(errors[small], charges[small], 1)
    gain = sign * slope / scale
    if gain <= 0:
        raise measure.MeasureError(f"the charge moves the wrong way with the phase error (gain {gain:.3g})")
    # UP and DN may differ, but each point's own gain must agree with the others on its side
    sides = side_gains(errors, charges, scale, sign)
    for name, points in zip(("fb late", "fb early"), sides):
        if np.min(points) <= 0 or np.max(points) > BENT * np.min(points):
            raise measure.MeasureError(f"the charge is not steady in the phase error with {name} "
                                       f"(gains {', '.join(f'{value:.3g}' for value in points)})")
    if max(np.mean(side) for side in sides) > SIDES * min(np.mean(side) for side in sides):
        raise measure.MeasureError("the UP and DN sides' gains differ by more than a factor of 2")

    large = ~small
    if not (errors[large] > 0).any() or not (errors[large] < 0).any():
        raise measure.MeasureError("the spread needs larger errors on both sides of zero")
    signal = sign * (charges[large] - intercept) / scale
    best = None
    for spread in SPREADS:
        shape = errors[large] + (gain - 1) * spread * np.sign(errors[large]) * -np.expm1(-np.abs(errors[large]) / spread)
        residual = float(np.sum((signal - shape) ** 2))
        if best is None or residual < best[1]:
            best = (float(spread), residual)
    return float(gain), best[0]


def side_gains(errors, charges, scale, sign):
    """Each small error's own gain, (charge less the aligned cycles' mean) over sign scale e, for fb late (UP) and
    for fb early (DN)."""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    aligned = np.abs(errors) < ALIGNED
    if not aligned.any():
        raise measure.MeasureError("the gain needs cycles with aligned edges")
    base = float(np.mean(charges[aligned]))
    small = (np.abs(errors) <= 1.05 * SMALL) & (np.abs(errors) > 5e-12)
    gains = sign * (charges[small] - base) / (scale * errors[small])
    return gains[errors[small] > 0], gains[errors[small] < 0]


def path_gains(run, scales):
    """{node: (gain, spread)} of the main pump on vctrl and the second pump on vbp and vbn, from a charge run of
    pll.offset and {node: scale} (the main pump's current, and each kick's current times its node's resistance)."""
    return {node: charge_gain(run["errors"], run["charges"][node], scales[node], SIGNS[node]) for node in SIGNS}


def path_sides(run, scales):
    """{node: (mean gain with fb late, mean gain with fb early)} over the small errors."""
    return {node: tuple(float(np.mean(side)) for side in side_gains(run["errors"], run["charges"][node], scales[node],
                                                                     SIGNS[node])) for node in SIGNS}
