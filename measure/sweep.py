# =============================================================================
# sweep.py  Band selection and spot values of a sweep
# =============================================================================

import numpy as np

from measure.wrdata import MeasureError

# wrdata prints nine significant digits, so grid points and band edges are
# matched to a relative 1e-9 rather than exactly.
EDGE = 1e-9


def _ghz(frequency):
    return f"{frequency / 1e9:.6g} GHz"


def check_span(frequency, low, high):
    if frequency[0] > low * (1 + EDGE) or frequency[-1] < high * (1 - EDGE):
        raise MeasureError(f"sweep {_ghz(frequency[0])} to {_ghz(frequency[-1])} "
                           f"does not cover {_ghz(low)} to {_ghz(high)}")


def band(frequency, low, high, minimum=3):
    """Mask of the grid points from low to high, edges included."""
    if low >= high:
        raise MeasureError(f"band {_ghz(low)} to {_ghz(high)} is empty")
    check_span(frequency, low, high)
    inside = (frequency >= low * (1 - EDGE)) & (frequency <= high * (1 + EDGE))
    if inside.sum() < minimum:
        raise MeasureError(f"{inside.sum()} grid points from {_ghz(low)} to {_ghz(high)}, "
                           f"at least {minimum} needed")
    return inside


def spot(frequency, values, point):
    """Value at one frequency, interpolated linearly only between grid points."""
    check_span(frequency, point, point)
    hit = np.isclose(frequency, point, rtol=EDGE, atol=0)
    if hit.any():
        return values[np.argmax(hit)]
    return np.interp(point, frequency, values)
