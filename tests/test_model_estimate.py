import math

import numpy as np
import pytest

from model import estimate


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def linear_case(cursors, thresholds, noise, jitter=0.0, slopes=None):
    """Cursors fixed in time (or moving linearly with jitter), as the estimator's rows."""
    grid = estimate.Case(np.zeros((2, 1, 1)), 0, 0, 0, np.zeros((2, 2)), np.zeros(2), noise, jitter).grid()
    slopes = np.zeros(len(cursors)) if slopes is None else np.asarray(slopes)
    row = np.array([np.asarray(cursors) + slopes * shift for shift in grid])
    return estimate.Case(np.array([row, row]), 0, 1, 2, thresholds, np.zeros(2), noise, jitter)


def pulse_case(shape, threshold, noise, jitter):
    """A lone main cursor whose value follows shape(t) over the jitter grid, no DFE."""
    grid = estimate.Case(np.zeros((2, 1, 1)), 0, 0, 0, np.zeros((2, 2)), np.zeros(2), noise, jitter).grid()
    row = np.zeros((len(grid), 3))
    row[:, 0] = shape(grid)
    return estimate.Case(np.array([row, row]), 0, 1, 2, np.full((2, 2), threshold), np.zeros(2), noise, jitter)


def closed_form(cursors, thresholds, noise):
    """Error probability averaged over every pattern, with a right previous decision."""
    total = 0.0
    patterns = list(np.ndindex(*([2] * len(cursors))))
    for bits in patterns:
        value = float(np.dot(cursors, bits))
        slicer = 0 if bits[1] == 1 else 1
        threshold = thresholds[slicer, bits[2]]
        margin = (value - threshold) if bits[0] == 1 else (threshold - value)
        total += q_function(margin / noise)
    return total / len(patterns)


def test_linear_case_against_q_function():
    cursors = [0.100, 0.020, -0.008, 0.004]
    # a one-tap DFE, thresholds half a cursor either side of the mid level
    mid = (0.100 + 0.020 - 0.008 + 0.004) / 2 - 0.010
    thresholds = np.array([[mid + 0.010, mid + 0.010], [mid - 0.010, mid - 0.010]])
    noise = 0.005
    exact = closed_form(cursors, thresholds, noise)
    assert 1e-13 < exact < 1e-10
    result = estimate.error_rate(linear_case(cursors, thresholds, noise), False, 20000, seed=3)
    assert result.lower <= exact <= result.upper
    assert abs(result.mean - exact) < 0.05 * exact


def test_swapped_dfe_sign_misses_the_closed_form():
    cursors = [0.100, 0.020, -0.008, 0.004]
    mid = (0.100 + 0.020 - 0.008 + 0.004) / 2 - 0.010
    right = np.array([[mid + 0.010, mid + 0.010], [mid - 0.010, mid - 0.010]])
    noise = 0.005
    swapped = estimate.error_rate(linear_case(cursors, right[::-1], noise), False, 20000, seed=3)
    assert swapped.mean > 100 * closed_form(cursors, right, noise)


def test_plain_monte_carlo_inside_interval():
    cursors = [0.060, 0.012, -0.010, 0.006, 0.003]
    slopes = [-0.5e9, 0.25e9, 0.125e9, -0.075e9, 0.05e9]
    mid = sum(cursors) / 2 - 0.006
    thresholds = np.array([[mid + 0.006, mid + 0.007], [mid - 0.006, mid - 0.005]])
    case = linear_case(cursors, thresholds, 0.005, 5e-12, slopes)
    plain = estimate.error_rate(case, False, 8_000_000, seed=11, shifted=False)
    assert 3e-5 < plain.mean < 3e-4
    shifted = estimate.error_rate(case, False, 40000, seed=12)
    assert shifted.lower <= plain.mean <= shifted.upper
    # sample for sample the shifted draws carry less variance
    assert shifted.deviation ** 2 * shifted.samples < plain.deviation ** 2 * plain.samples


def test_triangle_fails_on_both_sides_of_its_peak():
    # 100 mV with 1 mV/ps edges, sampled at its peak against 70 mV
    case = pulse_case(lambda t: 0.100 - 1e9 * np.abs(t), 0.070, 2e-3, 5e-12)
    # a one fails when n - |j| < -30 mV, on either side of the peak, and a zero never
    exact = q_function(30 / math.sqrt(29))
    assert exact == pytest.approx(1.267e-8, rel=1e-3)
    result = estimate.error_rate(case, False, 40000, seed=1)
    assert result.lower <= exact <= result.upper
    assert abs(result.mean - exact) < 0.1 * exact


def test_far_tail_of_the_jitter():
    tau, offset, threshold, noise, jitter = 60e-12, 40e-12, 0.033, 1e-3, 5e-12

    def shape(t):
        return 0.100 * np.exp(-(offset + t) ** 2 / (2 * tau ** 2))

    # the error density peaks at about 9.4 rms jitters, inside the grid's reach but past 8
    times = np.linspace(-16 * jitter, 16 * jitter, 200001)
    density = np.exp(-times ** 2 / (2 * jitter ** 2)) / (jitter * math.sqrt(2 * math.pi))
    tail = np.array([q_function(x) for x in (shape(times) - threshold) / noise])
    exact = 0.5 * float(np.trapezoid(density * tail, times))
    assert 1e-22 < exact < 1e-21
    assert 9 * jitter < times[np.argmax(density * tail)] < 10 * jitter
    result = estimate.error_rate(pulse_case(shape, threshold, noise, jitter), False, 40000, seed=1)
    assert result.lower <= exact <= result.upper
    assert abs(result.mean - exact) < 0.1 * exact


def test_chain_counts_propagation():
    right = [1e-12, 2e-12]
    wrong = [0.5, 0.5]
    rates = estimate.chain(right, wrong)
    # each error of one phase gives the other a one-in-two chance of an error of its own
    assert rates[0] == pytest.approx(1e-12 + 0.5 * 2e-12, rel=1e-6)
    assert rates[1] == pytest.approx(2e-12 + 0.5 * 1e-12, rel=1e-6)
    swapped = estimate.chain(right[::-1], wrong)
    assert swapped[0] == pytest.approx(rates[1], rel=1e-6)
