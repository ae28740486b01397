"""Partial inductance tests"""

import math
from decimal import Context, Decimal, localcontext

import numpy as np
import pytest
from scipy.constants import mu_0

from ladder import inductance
from ladder.errors import MeasurementError
from ladder.inductance import Bar, inductance_matrix, mutual_inductance, self_inductance

UM = 1e-6


def bar(start, end, across, height, name="bar", axis="x"):
    # lengths in um
    return Bar(name, axis, start * UM, end * UM, ((across[0] * UM, across[1] * UM), (height[0] * UM, height[1] * UM)))


# Self-inductance against the classical formula

# (mu0 / 2 pi) l [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l] with mu0 / 2 pi = 2e-7 H/m
@pytest.mark.parametrize("length, width, thickness, classical", [
    (100, 1, 1, 1.021928e-10),
    (200, 2, 0.49, 2.232786e-10),
    (1000, 10, 3, 1.107772e-09),
    (10000, 1, 0.5, 1.999611e-08),
    (100000, 1, 0.5, 2.460122e-07),
])
def test_long_thin_bar_matches_classical_formula(length, width, thickness, classical):
    inductance = self_inductance(bar(0, length, (0, width), (0, thickness)))
    assert inductance == pytest.approx(classical, rel=0.01)


# Hoer and Love's sum in 120-digit arithmetic (mpmath), where floats lose every digit
@pytest.mark.parametrize("length, width, thickness, exact", [
    (10000, 1, 0.5, 1.999190820529e-08),
    (1, 1000, 1, 1.481302100523e-15),
])
def test_cancelling_bar_matches_extended_precision(length, width, thickness, exact):
    inductance = self_inductance(bar(0, length, (0, width), (0, thickness)))
    assert inductance == pytest.approx(exact, rel=1e-9)


# Mutual inductance against Neumann's filaments

# (mu0 / 2 pi) [l asinh(l / d) - sqrt(l^2 + d^2) + d] with mu0 / 2 pi = 2e-7 H/m
@pytest.mark.parametrize("length, distance, side, neumann", [
    (100, 5, 0.1, 5.476509e-11),
    (100, 2, 0.05, 7.250140e-11),
])
def test_thin_filaments_match_neumann(length, distance, side, neumann):
    first = bar(0, length, (0, side), (0, side))
    second = bar(0, length, (distance, distance + side), (0, side))
    assert mutual_inductance(first, second) == pytest.approx(neumann, rel=0.01)


def test_bars_far_apart_tend_to_neumann():
    # 100 um bars of 1 um square section; Neumann's value at each centre distance
    neumann = {10: 4.186471e-11, 30: 2.349732e-11, 100: 9.343200e-12, 1000: 9.991692e-13}
    errors = []
    for distance, expected in neumann.items():
        first = bar(0, 100, (0, 1), (0, 1))
        second = bar(0, 100, (distance, distance + 1), (0, 1))
        errors.append(abs(mutual_inductance(first, second) / expected - 1))
    assert errors == sorted(errors, reverse=True)
    assert errors[0] < 1e-4
    assert errors[-1] < 1e-6


# (mu0 / 4 pi) [(l1 + l2 + s) ln(l1 + l2 + s) - (l1 + s) ln(l1 + s) - (l2 + s) ln(l2 + s) + s ln s]
@pytest.mark.parametrize("first_length, gap, second_length, side, filaments, tolerance", [
    (50, 0, 50, 0.1, 6.931472e-12, 0.001),
    (50, 0, 50, 1, 6.931472e-12, 0.01),
    (50, 20, 30, 1, 2.743585e-12, 0.001),
])
def test_collinear_bars_couple_weakly(first_length, gap, second_length, side, filaments, tolerance):
    first = bar(0, first_length, (0, side), (0, side))
    second = bar(first_length + gap, first_length + gap + second_length, (0, side), (0, side))
    mutual = mutual_inductance(first, second)
    assert mutual > 0
    assert mutual < 0.2 * math.sqrt(self_inductance(first) * self_inductance(second))
    assert mutual == pytest.approx(filaments, rel=tolerance)


# Symmetry, coupling and scaling

def offset_pair(scale=1.0):
    first = bar(0, 50 * scale, (0, 2 * scale), (0, 1 * scale), name="first")
    second = bar(20 * scale, 90 * scale, (5 * scale, 6 * scale), (3 * scale, 5 * scale), name="second")
    return first, second


def test_mutual_is_symmetric():
    first, second = offset_pair()
    assert mutual_inductance(first, second) == pytest.approx(mutual_inductance(second, first), rel=1e-12)


@pytest.mark.parametrize("second", [
    bar(0, 100, (0, 2), (1, 3), name="stacked"),
    bar(10, 60, (2, 3), (0, 1), name="beside"),
    bar(-20, 50, (0.5, 1.5), (0.25, 0.75), name="inside"),
])
def test_coupling_stays_under_one(second):
    first = bar(0, 100, (0, 2), (0, 1), name="first")
    mutual = mutual_inductance(first, second)
    assert 0 < mutual < math.sqrt(self_inductance(first) * self_inductance(second))


def test_inductance_scales_with_size():
    first, second = offset_pair()
    large_first, large_second = offset_pair(1000)
    assert self_inductance(large_first) == pytest.approx(1000 * self_inductance(first), rel=1e-9)
    assert mutual_inductance(large_first, large_second) == pytest.approx(
        1000 * mutual_inductance(first, second), rel=1e-9)


# Splitting a bar

def test_bar_split_along_axis_adds_up():
    whole = bar(0, 100, (0, 2), (0, 1))
    head = bar(0, 40, (0, 2), (0, 1))
    tail = bar(40, 100, (0, 2), (0, 1))
    parts = self_inductance(head) + self_inductance(tail) + 2 * mutual_inductance(head, tail)
    assert self_inductance(whole) == pytest.approx(parts, rel=1e-6)


@pytest.mark.parametrize("length, width, thickness, cut", [
    (1, 1000, 1, "across"),
    (100, 2, 1, "across"),
    (100, 2, 1, "height"),
])
def test_bar_split_across_axis_adds_up(length, width, thickness, cut):
    # each half carries half the current, so L = (L1 + L2 + 2 M12) / 4
    whole = bar(0, length, (0, width), (0, thickness))
    if cut == "across":
        halves = [bar(0, length, (0, width / 2), (0, thickness)), bar(0, length, (width / 2, width), (0, thickness))]
    else:
        halves = [bar(0, length, (0, width), (0, thickness / 2)), bar(0, length, (0, width), (thickness / 2, thickness))]
    parts = self_inductance(halves[0]) + self_inductance(halves[1]) + 2 * mutual_inductance(*halves)
    assert self_inductance(whole) == pytest.approx(parts / 4, rel=1e-6)


# Axes and the matrix

def test_axis_only_relabels():
    along_x = bar(0, 50, (0, 2), (0, 1), axis="x")
    along_z = bar(0, 50, (0, 2), (0, 1), axis="z")
    assert self_inductance(along_z) == self_inductance(along_x)


def test_orthogonal_bars_are_refused():
    first = bar(0, 50, (0, 2), (0, 1), name="east strap", axis="x")
    second = bar(0, 50, (0, 2), (0, 1), name="north strap", axis="y")
    with pytest.raises(MeasurementError, match="orthogonal"):
        mutual_inductance(first, second)
    with pytest.raises(MeasurementError, match="north strap"):
        inductance_matrix([first, second])


def test_matrix_holds_self_and_mutual():
    first, second = offset_pair()
    matrix = inductance_matrix([first, second])
    assert matrix.shape == (2, 2)
    assert np.array_equal(matrix, matrix.T)
    assert matrix[0, 0] == self_inductance(first)
    assert matrix[1, 1] == self_inductance(second)
    assert matrix[0, 1] == mutual_inductance(first, second)


def test_empty_matrix_fails():
    with pytest.raises(MeasurementError, match="no bars"):
        inductance_matrix([])


# Malformed bars

@pytest.mark.parametrize("start, end, section", [
    (math.nan, 1e-5, ((0, 1e-6), (0, 1e-6))),
    (0, math.inf, ((0, 1e-6), (0, 1e-6))),
    (0, 1e-5, ((0, math.nan), (0, 1e-6))),
    (0, 1e-5, ((0, 1e-6), (-math.inf, 1e-6))),
    (0, 0, ((0, 1e-6), (0, 1e-6))),
    (1e-5, 0, ((0, 1e-6), (0, 1e-6))),
    (0, 1e-5, ((0, 0), (0, 1e-6))),
    (0, 1e-5, ((0, 1e-6), (1e-6, 0))),
    (0, 1e-5, ((0, 1e-6),)),
    (0, 1e-5, None),
    ("0", 1e-5, ((0, 1e-6), (0, 1e-6))),
])
def test_malformed_bar_fails_with_its_name(start, end, section):
    with pytest.raises(MeasurementError, match="cell1 source strap"):
        Bar("cell1 source strap", "x", start, end, section)


def test_unknown_axis_fails():
    with pytest.raises(MeasurementError, match="cell1 source strap"):
        Bar("cell1 source strap", "w", 0, 1e-5, ((0, 1e-6), (0, 1e-6)))


# Extended floats against a 60-digit decimal sum

def ground_pairs(count):
    """Bar pairs shaped like the drawn ground's tracks: short, wide and up to 120 um apart."""
    draw = np.random.default_rng(2024)
    pairs = []
    for _ in range(count):
        bars = []
        for name in ("first", "second"):
            start = draw.uniform(0, 120)
            low = draw.uniform(1, 7)
            end, width, thickness = start + draw.uniform(1, 20), draw.uniform(4, 60), draw.uniform(0.4, 8)
            bars.append(bar(start, end, (0, width), (low, low + thickness), name=name))
        pairs.append(bars)
    return pairs


def test_extended_sum_stays_within_its_bound():
    assert inductance.EXTENDED_EPS < 2.0 ** -52, "this platform's long double is no longer than a float"
    worst, accepted, cancelling = 0.0, 0, 0
    for first, second in ground_pairs(60):
        intervals = [((first.start, first.end), (second.start, second.end))] + list(zip(first.section, second.section))
        terms = inductance._corner_terms(intervals, float, inductance._primitive_float)
        magnitude = math.fsum(abs(term) for term in terms)
        cancelling += inductance.FLOAT_TERM_ULPS * 2.0 ** -52 * magnitude > inductance.TARGET_ERROR * math.fsum(terms)
        total, size = inductance._extended_sum(intervals)
        with localcontext(Context(prec=60)):
            exact = float(sum(inductance._corner_terms(intervals, Decimal, inductance._primitive_decimal), Decimal(0)))
        # the total and the reference are both rounded to floats, so their roundings are left out of the error
        error = max(0.0, abs(total - exact) - abs(exact) * 2.0 ** -52)
        worst = max(worst, error / (size * inductance.EXTENDED_EPS))
        if inductance.EXTENDED_TERM_ULPS * inductance.EXTENDED_EPS * size <= inductance.TARGET_ERROR * total:
            accepted += 1
            assert total == pytest.approx(exact, rel=inductance.TARGET_ERROR)
            assert mutual_inductance(first, second) == pytest.approx(
                mu_0 / (4 * math.pi) * exact / (first.area * second.area), rel=inductance.TARGET_ERROR)
    print(f"60 pairs, {cancelling} beyond the float sum: {accepted} settled in extended floats, "
          f"largest error {worst:.2f} ulps of the parts")
    assert cancelling > 10 and accepted > 30
    assert worst < inductance.EXTENDED_TERM_ULPS
