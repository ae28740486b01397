"""Partial inductance of rectangular bars"""

import math
from dataclasses import dataclass
from decimal import Context, Decimal, getcontext, localcontext
from numbers import Real

import numpy as np
from scipy.constants import mu_0

from ladder.errors import MeasurementError

AXES = ("x", "y", "z")

# Relative error allowed in the corner sum; above it the sum is redone in decimal arithmetic
TARGET_ERROR = 1e-10

# Bound on a float term's error in ulps of its value. The error of the float sum
# stayed under 0.7 ulp of its largest terms over 300 random bar pairs checked
# against an 80-digit evaluation, so 4 leaves a margin.
FLOAT_TERM_ULPS = 4

# Bound on the error of the sum in the platform's extended floats (64-bit mantissa on x86), in ulps of
# the magnitudes of the parts inside each term. That sum settles most cancelling pairs of the drawn
# ground at a fraction of the decimal sum's cost. Over the 7191 bar pairs of its network, checked before
# rounding against a 60-digit decimal sum, the error stayed under 0.52 ulp, so 16 leaves a wide margin.
EXTENDED = np.longdouble
EXTENDED_EPS = float(np.finfo(EXTENDED).eps)
EXTENDED_TERM_ULPS = 16

# Decimal digits kept beyond the cancellation, and guard digits inside each term
DECIMAL_MARGIN = 13
DECIMAL_GUARD = 4


@dataclass(frozen=True)
class Bar:
    """Rectangular bar whose current flows along axis from start to end.

    Lengths are in metres. section gives the bar's extents along the other two
    axes in x, y, z order, each as (low, high): (y, z) for an x bar, (x, z) for
    a y bar and (x, y) for a z bar.
    """

    name: str
    axis: str
    start: float
    end: float
    section: tuple

    def __post_init__(self):
        if self.axis not in AXES:
            raise MeasurementError(f"bar {self.name!r}: axis {self.axis!r} is not one of x, y, z")
        object.__setattr__(self, "start", _coordinate(self, "start", self.start))
        object.__setattr__(self, "end", _coordinate(self, "end", self.end))
        if self.end <= self.start:
            raise MeasurementError(f"bar {self.name!r}: end {self.end} m is not beyond start {self.start} m")

        # section as two (low, high) extents
        try:
            extents = tuple(tuple(extent) for extent in self.section)
        except TypeError:
            extents = ()
        if len(extents) != 2 or any(len(extent) != 2 for extent in extents):
            raise MeasurementError(f"bar {self.name!r}: section {self.section!r} is not two (low, high) extents")
        extents = tuple(tuple(_coordinate(self, "section", value) for value in extent) for extent in extents)
        for low, high in extents:
            if high <= low:
                raise MeasurementError(f"bar {self.name!r}: section extent ({low}, {high}) m has no width")
        object.__setattr__(self, "section", extents)

    @property
    def length(self):
        return self.end - self.start

    @property
    def area(self):
        (low1, high1), (low2, high2) = self.section
        return (high1 - low1) * (high2 - low2)


def _coordinate(bar, field, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise MeasurementError(f"bar {bar.name!r}: {field} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"bar {bar.name!r}: {field} {value} is not finite")
    return value


def self_inductance(bar):
    """Partial self-inductance of bar in henries."""
    return mutual_inductance(bar, bar)


def mutual_inductance(a, b):
    """Partial mutual inductance of two parallel bars in henries.

    Bars on different axes are orthogonal and have zero partial mutual
    inductance, so the caller leaves that pair out; here it raises.
    """
    for bar in (a, b):
        if not isinstance(bar, Bar):
            raise MeasurementError(f"{bar!r} is not a Bar")
    if a.axis != b.axis:
        raise MeasurementError(
            f"bars {a.name!r} ({a.axis}) and {b.name!r} ({b.axis}) are orthogonal, "
            "so their partial mutual inductance is zero and is not computed")

    intervals = [((a.start, a.end), (b.start, b.end))] + list(zip(a.section, b.section))
    total = _corner_sum(intervals)
    return mu_0 / (4 * math.pi) * total / (a.area * b.area)


def inductance_matrix(bars):
    """Partial inductance matrix in henries of bars that share one axis."""
    bars = list(bars)
    if not bars:
        raise MeasurementError("no bars to build an inductance matrix from")
    for bar in bars:
        if not isinstance(bar, Bar):
            raise MeasurementError(f"{bar!r} is not a Bar")
        if bar.axis != bars[0].axis:
            raise MeasurementError(
                f"bar {bar.name!r} lies along {bar.axis} and bar {bars[0].name!r} along {bars[0].axis}; "
                "one matrix holds one axis, because orthogonal bars do not couple")

    matrix = np.zeros((len(bars), len(bars)))
    for row, first in enumerate(bars):
        for column in range(row, len(bars)):
            matrix[row, column] = matrix[column, row] = mutual_inductance(first, bars[column])
    return matrix


# Hoer and Love's corner sum
#
# The sixfold volume integral of 1/r over two parallel bars is a signed sum of
# F, the function whose second derivative in each of x, y and z is 1/r, over
# the 64 differences of the bars' faces (C. Hoer and C. Love, "Exact Inductance
# Equations for Rectangular Conductors With Applications to More Complicated
# Geometries", 1965, in the form used by A. E. Ruehli, "Inductance Calculations
# in a Complex Integrated Circuit Environment", 1972). F is even in each
# argument, so every difference is taken as its magnitude and equal ones are
# merged.
#
# The values of F grow as the fifth power of the geometry's largest distance,
# while the result scales with both cross-sections, so the sum cancels badly
# for long thin bars, for bars much wider than long and for bars far apart: a
# bar 100 times longer than wide loses about 8 of the 16 digits of a float. The
# sum is first taken in floats with an exact summation (math.fsum), and its
# error is bounded from its largest terms. When that bound exceeds
# TARGET_ERROR, the sum is taken again in extended floats where the platform
# has them, and failing that the differences and the sum are recomputed in
# decimal arithmetic with enough digits to cover the measured cancellation,
# and again with more digits until the bound is met. Touching and collinear bars give
# zero differences, where the terms of F that vanish in the limit are left out.

def _second_difference(interval_a, interval_b, number):
    # g(b1 - a0) + g(b0 - a1) - g(b1 - a1) - g(b0 - a0), with g even
    (low_a, high_a), (low_b, high_b) = interval_a, interval_b
    low_a, high_a, low_b, high_b = map(number, (low_a, high_a, low_b, high_b))
    weights = {}
    for distance, sign in ((high_b - low_a, 1), (low_b - high_a, 1), (high_b - high_a, -1), (low_b - low_a, -1)):
        distance = abs(distance)
        weights[distance] = weights.get(distance, 0) + sign
    return [(distance, weight) for distance, weight in weights.items() if weight]


def _corner_terms(intervals, number, primitive):
    axes = [_second_difference(interval_a, interval_b, number) for interval_a, interval_b in intervals]
    terms = []
    for x, weight_x in axes[0]:
        for y, weight_y in axes[1]:
            for z, weight_z in axes[2]:
                terms.append(weight_x * weight_y * weight_z * primitive(x, y, z))
    return terms


def _corner_sum(intervals):
    # float sum, kept when its error bound is small enough
    terms = _corner_terms(intervals, float, _primitive_float)
    total = math.fsum(terms)
    magnitude = math.fsum(abs(term) for term in terms)
    if total > 0 and FLOAT_TERM_ULPS * 2.0 ** -52 * magnitude <= TARGET_ERROR * total:
        return total

    # extended sum, where the platform's long double is longer than a float
    if EXTENDED_EPS < 2.0 ** -52:
        total, magnitude = _extended_sum(intervals)
        if total > 0 and EXTENDED_TERM_ULPS * EXTENDED_EPS * magnitude <= TARGET_ERROR * total:
            return total

    # decimal sum with digits for the cancellation, raised until the bound holds
    cancellation = magnitude / total if total > 0 else 1e16
    for _ in range(8):
        digits = int(math.log10(max(cancellation, 1.0))) + DECIMAL_MARGIN
        with localcontext(Context(prec=digits + DECIMAL_GUARD)):
            terms = _corner_terms(intervals, Decimal, _primitive_decimal)
            total = sum(terms, Decimal(0))
            magnitude = sum((abs(term) for term in terms), Decimal(0))
        if total > 0 and magnitude * Decimal(10) ** (1 - digits) <= Decimal(TARGET_ERROR) * total:
            return float(total)
        cancellation = max(float(magnitude / total) if total > 0 else 0.0, cancellation * 1e8)
    raise MeasurementError(f"corner sum of {intervals} did not converge")


def _primitive(x, y, z, sqrt, log, atan):
    # F(x, y, z) for x, y, z >= 0, its vanishing terms left out
    x2, y2, z2 = x * x, y * y, z * z
    r = sqrt(x2 + y2 + z2)
    value = (x2 * x2 + y2 * y2 + z2 * z2 - 3 * (x2 * y2 + y2 * z2 + z2 * x2)) * r / 60

    # asinh(u / v) as log((u + r) / v), exact for u >= 0
    if x and (y or z):
        value += (y2 * z2 / 4 - (y2 * y2 + z2 * z2) / 24) * x * log((x + r) / sqrt(y2 + z2))
    if y and (x or z):
        value += (x2 * z2 / 4 - (x2 * x2 + z2 * z2) / 24) * y * log((y + r) / sqrt(x2 + z2))
    if z and (x or y):
        value += (x2 * y2 / 4 - (x2 * x2 + y2 * y2) / 24) * z * log((z + r) / sqrt(x2 + y2))

    if x and y and z:
        xyz = x * y * z
        value -= xyz * (z2 * atan(x * y / (z * r)) + y2 * atan(x * z / (y * r)) + x2 * atan(y * z / (x * r))) / 6
    return value


def _extended_sum(intervals):
    # every term at once in extended floats, each split into two floats so that fsum adds them exactly;
    # the bound is taken from the parts inside each term, which can cancel as the terms do
    axes = [_second_difference(interval_a, interval_b, EXTENDED) for interval_a, interval_b in intervals]
    grids = np.meshgrid(*[np.array([distance for distance, _ in axis], dtype=EXTENDED) for axis in axes],
                        indexing="ij")
    weights = np.prod(np.meshgrid(*[np.array([weight for _, weight in axis], dtype=EXTENDED) for axis in axes],
                                  indexing="ij"), axis=0)
    values, sizes = _primitive_array(*grids)
    terms = (weights * values).ravel()
    high = terms.astype(float)
    low = (terms - high.astype(EXTENDED)).astype(float)
    total = math.fsum(np.concatenate([high, low]))
    return total, math.fsum(np.abs(weights * sizes).ravel().astype(float))


def _primitive_array(x, y, z):
    # F over arrays, the terms that vanish in the limit masked out as in _primitive, and the sum of the
    # magnitudes of its parts
    x2, y2, z2 = x * x, y * y, z * z
    r = np.sqrt(x2 + y2 + z2)
    fourth, mixed = x2 * x2 + y2 * y2 + z2 * z2, 3 * (x2 * y2 + y2 * z2 + z2 * x2)
    value = (fourth - mixed) * r / 60
    size = (fourth + mixed) * r / 60
    one = EXTENDED(1)
    for u, v2, w2 in ((x, y2, z2), (y, x2, z2), (z, x2, y2)):
        kept = (u > 0) & ((v2 > 0) | (w2 > 0))
        rest = np.sqrt(np.where(kept, v2 + w2, one))
        # asinh rather than the float sum's logarithm, which loses digits when its argument is near 1
        hyperbolic = np.where(kept, u * np.arcsinh(np.where(kept, u / rest, one)), 0)
        value += (v2 * w2 / 4 - (v2 * v2 + w2 * w2) / 24) * hyperbolic
        size += (v2 * w2 / 4 + (v2 * v2 + w2 * w2) / 24) * hyperbolic
    kept = (x > 0) & (y > 0) & (z > 0)
    sx, sy, sz = (np.where(kept, side, one) for side in (x, y, z))
    sr = np.where(kept, r, one)
    angles = (sz * sz * np.arctan(sx * sy / (sz * sr)) + sy * sy * np.arctan(sx * sz / (sy * sr))
              + sx * sx * np.arctan(sy * sz / (sx * sr)))
    angles = np.where(kept, sx * sy * sz * angles / 6, 0)
    return value - angles, size + angles


def _primitive_float(x, y, z):
    return _primitive(x, y, z, math.sqrt, math.log, math.atan)


def _primitive_decimal(x, y, z):
    return _primitive(x, y, z, Decimal.sqrt, _log_decimal, _atan_decimal)


def _log_decimal(value):
    # float logarithm corrected through one exp, which is faster than Decimal.ln
    guess = Decimal(math.log(value))
    ratio = value * (-guess).exp()
    return guess + 2 * _odd_series((ratio - 1) / (ratio + 1), 1)


def _atan_decimal(value):
    # halve the angle until the series converges fast; value > 0
    halvings = 0
    while value > Decimal("0.1"):
        value = value / (1 + (1 + value * value).sqrt())
        halvings += 1
    return _odd_series(value, -1) * 2 ** halvings


def _odd_series(value, sign):
    # value + sign value^3 / 3 + value^5 / 5 + ..., atanh for sign 1 and atan for -1
    limit = abs(value).scaleb(-getcontext().prec - 2)
    square = sign * value * value
    power = value
    total = value
    order = 1
    while True:
        power *= square
        order += 2
        term = power / order
        if abs(term) <= limit:
            return total
        total += term
