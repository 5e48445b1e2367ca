import math

import numpy as np
from numba import njit

# jitter grid for the boundary search, in rms jitters either side of the mean
GRID_SIGMAS = 12.0
GRID_POINTS = 97
# error regions a pattern's shifted density mixes, the nearest first
REGIONS = 4
Z95 = 1.959964


class Case:
    """One decision as the estimator sees it.

    rows[slicer] holds the signal at each jitter grid point (axis 0) per cursor bit (axis 1),
    slicer 0 for the one selected after a one and 1 after a zero. Cursor main is the decided
    bit, previous the bit before it (which selects the slicer) and older the one before that
    (the selected slicer's own last decision, which sets its hysteresis). thresholds[slicer, b]
    is that slicer's trip point after its last decision b, and margins[slicer] the overdrive
    below which it does not resolve in time.
    """

    def __init__(self, rows, main, previous, older, thresholds, margins, noise, jitter):
        self.rows = np.ascontiguousarray(rows, dtype=np.float64)
        self.main, self.previous, self.older = int(main), int(previous), int(older)
        self.thresholds = np.ascontiguousarray(thresholds, dtype=np.float64)
        self.margins = np.ascontiguousarray(margins, dtype=np.float64)
        self.noise = float(noise)
        self.jitter = float(jitter)

    def grid(self):
        if self.jitter == 0:
            return np.zeros(1)
        return np.linspace(-GRID_SIGMAS, GRID_SIGMAS, GRID_POINTS) * self.jitter


class Estimate:
    def __init__(self, mean, deviation, samples):
        self.mean = float(mean)
        self.deviation = float(deviation)
        self.samples = int(samples)

    @property
    def upper(self):
        return self.mean + Z95 * self.deviation

    @property
    def lower(self):
        return max(self.mean - Z95 * self.deviation, 0.0)


def error_rate(case, wrong_previous, samples, seed, shifted=True):
    """Error probability of one decision given that the previous decision was right or wrong.

    With shifted set, each drawn bit pattern's noise and jitter are drawn from a mixture of
    normal densities, one moved to the nearest point of each error region along the jitter
    grid and weighted by that point's density, and each error is weighted by f(n)/f*(n) with
    f* the whole mixture, as in improved importance sampling. Without it, the estimate is plain
    Monte Carlo. The four hypotheses of the decided and previous bits are drawn in equal numbers
    and their estimates averaged.
    """
    grid = case.grid()
    means, variances = _sample(case.rows, grid, case.main, case.previous, case.older, case.thresholds,
                               case.margins, case.noise, case.jitter, int(wrong_previous), samples // 4,
                               seed, shifted)
    count = samples // 4
    return Estimate(np.mean(means), math.sqrt(np.sum(variances / count)) / 4, 4 * count)


@njit(cache=True)
def _signal(row_values, grid, jitter_value):
    points = grid.shape[0]
    if points == 1:
        return row_values[0]
    place = (jitter_value - grid[0]) / (grid[1] - grid[0])
    if place <= 0:
        return row_values[0]
    if place >= points - 1:
        return row_values[points - 1]
    index = int(place)
    fraction = place - index
    return row_values[index] * (1 - fraction) + row_values[index + 1] * fraction


@njit(cache=True)
def _direct(rows, slicer, bits, grid, jitter_value):
    points = grid.shape[0]
    low = 0
    fraction = 0.0
    if points > 1:
        place = (jitter_value - grid[0]) / (grid[1] - grid[0])
        place = min(max(place, 0.0), points - 1.0)
        low = min(int(place), points - 2)
        fraction = place - low
    value = 0.0
    for k in range(rows.shape[2]):
        if bits[k] != 0:
            value += rows[slicer, low, k] * (1 - fraction)
            if points > 1:
                value += rows[slicer, low + 1, k] * fraction
    return value


@njit(cache=True)
def _regions(distances, boundaries, grid, minima, shift_noise, shift_jitter, log_weights):
    """Nearest points of the pattern's error regions along the jitter grid, up to REGIONS of them.

    Each local minimum of the distance is the nearest point of one region. A region weighs in the
    mixture as the density at that point, exp(-d/2). Returns the number of regions.
    """
    points = distances.shape[0]
    found = 0
    for g in range(points):
        falling = g == 0 or distances[g] < distances[g - 1]
        rising = g == points - 1 or distances[g] <= distances[g + 1]
        if falling and rising:
            minima[found] = g
            found += 1
    order = np.argsort(distances[minima[:found]])
    count = min(found, REGIONS)
    nearest = distances[minima[order[0]]]
    total = 0.0
    for r in range(count):
        g = minima[order[r]]
        shift_noise[r] = boundaries[g]
        shift_jitter[r] = grid[g]
        log_weights[r] = -(distances[g] - nearest) / 2
        total += math.exp(log_weights[r])
    for r in range(count):
        log_weights[r] -= math.log(total)
    return count


@njit(cache=True)
def _sample(rows, grid, main, previous, older, thresholds, margins, noise, jitter, wrong, count, seed, shifted):
    np.random.seed(seed)
    cursors = rows.shape[2]
    points = grid.shape[0]
    means = np.zeros(4)
    variances = np.zeros(4)
    bits = np.zeros(cursors)
    values = np.zeros(points)
    distances = np.zeros(points)
    boundaries = np.zeros(points)
    minima = np.zeros(points, dtype=np.int64)
    shift_noise = np.zeros(REGIONS)
    shift_jitter = np.zeros(REGIONS)
    log_weights = np.zeros(REGIONS)
    terms = np.zeros(REGIONS)
    for hypothesis in range(4):
        decided = hypothesis & 1
        before = hypothesis >> 1
        total = 0.0
        square = 0.0
        for _ in range(count):
            for k in range(cursors):
                bits[k] = 1.0 if np.random.random() < 0.5 else 0.0
            bits[main] = decided
            bits[previous] = before
            selected = before if wrong == 0 else 1 - before
            slicer = 0 if selected == 1 else 1
            last = int(bits[older]) if older >= 0 else decided
            threshold = thresholds[slicer, last]
            margin = margins[slicer]
            # boundary noise at each jitter point, and the nearest point of each error region
            regions = 1
            shift_noise[0] = 0.0
            shift_jitter[0] = 0.0
            log_weights[0] = 0.0
            if shifted:
                for g in range(points):
                    value = 0.0
                    for k in range(cursors):
                        value += rows[slicer, g, k] * bits[k]
                    values[g] = value
                    if decided == 1:
                        boundary = threshold + margin - value
                        inside = boundary > 0
                    else:
                        boundary = threshold - margin - value
                        inside = boundary < 0
                    distances[g] = 0.0 if inside else (boundary / noise) ** 2
                    if jitter > 0:
                        distances[g] += (grid[g] / jitter) ** 2
                    boundaries[g] = 0.0 if inside else boundary
                regions = _regions(distances, boundaries, grid, minima, shift_noise, shift_jitter, log_weights)

            component = 0
            if regions > 1:
                pick = np.random.random()
                cumulative = 0.0
                for r in range(regions):
                    cumulative += math.exp(log_weights[r])
                    component = r
                    if pick < cumulative:
                        break
            drawn_noise = shift_noise[component] + noise * np.random.standard_normal()
            drawn_jitter = shift_jitter[component] + jitter * np.random.standard_normal() if jitter > 0 else 0.0
            if shifted:
                value = _signal(values, grid, drawn_jitter) + drawn_noise
            else:
                value = _direct(rows, slicer, bits, grid, drawn_jitter) + drawn_noise
            if decided == 1:
                error = value < threshold + margin
            else:
                error = value > threshold - margin
            if error:
                # f*(n)/f(n) summed over the mixture, its largest term taken out before the exponentials
                for r in range(regions):
                    exponent = (2 * drawn_noise * shift_noise[r] - shift_noise[r] * shift_noise[r]) / (2 * noise * noise)
                    if jitter > 0:
                        exponent += ((2 * drawn_jitter * shift_jitter[r] - shift_jitter[r] * shift_jitter[r])
                                     / (2 * jitter * jitter))
                    terms[r] = log_weights[r] + exponent
                largest = terms[0]
                for r in range(1, regions):
                    largest = max(largest, terms[r])
                ratio = 0.0
                for r in range(regions):
                    ratio += math.exp(terms[r] - largest)
                weight = math.exp(-largest) / ratio
                total += weight
                square += weight * weight
        mean = total / count
        means[hypothesis] = mean
        variances[hypothesis] = max(square / count - mean * mean, 0.0)
    return means, variances


def chain(right, wrong):
    """Error rate of two phases that alternate, each selecting on the other's last decision.

    right[p] and wrong[p] are phase p's error probabilities after a right and after a wrong
    decision of the other phase. Returns each phase's stationary error probability.
    """
    (right_a, right_b), (wrong_a, wrong_b) = right, wrong
    # x_a = right_a (1 - x_b) + wrong_a x_b, and the same with a and b swapped
    matrix = np.array([[1.0, right_a - wrong_a], [right_b - wrong_b, 1.0]])
    return np.linalg.solve(matrix, np.array([right_a, right_b]))
