"""Trip points of decisions over an input, from sweeps and from searches."""

import math

import numpy as np

from runsar.measure import MeasureError


def trip_point(vin, bits):
    """Input at the one decision change of a swept input, taken as the
    midpoint of the two inputs either side of it."""
    vin = np.asarray(vin, dtype=float)
    bits = np.asarray(bits)
    if vin.ndim != 1 or vin.shape != bits.shape or vin.size < 2:
        raise MeasureError("vin and bits must be equal-length sequences of two or more")
    if not np.all(np.isfinite(vin)):
        raise MeasureError("vin holds NaN")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    step = np.diff(vin)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("vin is not strictly monotonic")

    bits = bits.astype(bool)
    changes = np.nonzero(bits[1:] != bits[:-1])[0]
    if changes.size == 0:
        raise MeasureError(f"decision stays {int(bits[0])} over the sweep")
    if changes.size > 1:
        places = ", ".join(f"{vin[i]:g}" for i in changes)
        raise MeasureError(f"decision changes {changes.size} times (after {places})")
    index = changes[0]
    return float((vin[index] + vin[index + 1]) / 2)


def search_trip(levels, bits, resolution, rising=True):
    """Trip point of a search's decisions at distinct levels, taken in any order.

    The decisions must change once over the sorted levels, from 0 to 1 when
    rising (from 1 to 0 otherwise), and the two levels either side of the
    change must lie within resolution.
    """
    if not (math.isfinite(resolution) and resolution > 0):
        raise MeasureError(f"resolution must be positive, got {resolution!r}")
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if levels.ndim != 1 or levels.shape != bits.shape or levels.size < 2:
        raise MeasureError("levels and bits must be equal-length sequences of two or more")
    order = np.argsort(levels, kind="stable")
    sorted_levels = levels[order]
    if np.any(np.diff(sorted_levels) == 0):
        raise MeasureError("the search judged one level twice")
    trip = trip_point(sorted_levels, bits[order])
    if bool(bits[order][0]) == rising:
        raise MeasureError(f"the decisions {'fall' if rising else 'rise'} as the level rises")
    below = sorted_levels[sorted_levels < trip].max()
    above = sorted_levels[sorted_levels > trip].min()
    if above - below > resolution * (1 + 1e-9):
        raise MeasureError(f"the decisions bracket the trip only to {above - below:.3g}, "
                           f"coarser than {resolution:.3g}")
    return trip


class TripSearch:
    """Trip-point search over short simulations, each round placed from a measured quantity.

    Run every input of .propose(), pass each decision with the run's measured
    value to .record(), and repeat until .done.  .low and .high are then
    judged inputs of opposite decision at most resolution apart.  The measured
    value should be close to linear in the input and near zero at the trip.
    It only places points, and the bracket comes from the decisions alone.
    rising=True is a comparator whose output goes from 0 to 1 as the input
    rises.  The search fails when the decisions are not monotonic, when the
    window holds no trip, or after max_runs runs.
    """

    def __init__(self, low, high, resolution, start=None, rising=True, max_runs=24):
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise MeasureError(f"need low < high, got {low!r} and {high!r}")
        if not (math.isfinite(resolution) and resolution > 0):
            raise MeasureError(f"resolution must be positive, got {resolution!r}")
        start = (low + high) / 2 if start is None else start
        if not (math.isfinite(start) and low + 1.5 * resolution <= start <= high - 1.5 * resolution):
            raise MeasureError(f"start {start!r} is not a resolution and a half inside "
                               f"[{low:g}, {high:g}]")
        self.window = (float(low), float(high))
        self.resolution = float(resolution)
        self.start = float(start)
        self.rising = rising
        self.max_runs = max_runs
        self.decisions = {}
        self.measured = {}
        self.rounds = 0
        self.gallops = 0

    @property
    def runs(self):
        return len(self.decisions)

    def record(self, point, decision, measured):
        point = float(point)
        if not self.window[0] <= point <= self.window[1]:
            raise MeasureError(f"{point:g} lies outside the window "
                               f"[{self.window[0]:g}, {self.window[1]:g}]")
        if point in self.decisions:
            raise MeasureError(f"{point:g} has already been judged")
        if measured is None or not math.isfinite(measured):
            raise MeasureError(f"measured value {measured!r} at {point:g} is not finite")
        self.decisions[point] = bool(decision)
        self.measured[point] = float(measured)

    def _ends(self):
        below = [point for point, bit in self.decisions.items() if bit != self.rising]
        above = [point for point, bit in self.decisions.items() if bit == self.rising]
        low, high = max(below, default=None), min(above, default=None)
        if low is not None and high is not None and low > high:
            raise MeasureError(f"decisions are not monotonic: {int(self.rising)} at {high:g} "
                               f"but {int(not self.rising)} at {low:g} above it")
        return low, high

    @property
    def low(self):
        return self._ends()[0]

    @property
    def high(self):
        return self._ends()[1]

    @property
    def done(self):
        low, high = self._ends()
        return low is not None and high is not None and high - low <= self.resolution * (1 + 1e-9)

    @property
    def trip(self):
        if not self.done:
            raise MeasureError(f"search not converged, bracket is [{self.low}, {self.high}]")
        return (self.low + self.high) / 2

    def estimate(self):
        """Zero of the line through the two measured values nearest zero, or None.

        Values of both signs are preferred, so the zero is interpolated
        rather than extrapolated whenever the runs straddle it.
        """
        positive = sorted((value, point) for point, value in self.measured.items() if value >= 0)
        negative = sorted((-value, point) for point, value in self.measured.items() if value < 0)
        if positive and negative:
            chosen = [positive[0][1], negative[0][1]]
        else:
            chosen = [point for _, point in (positive or negative)[:2]]
        if len(chosen) < 2:
            return None
        first, second = chosen
        rise = self.measured[second] - self.measured[first]
        if rise == 0:
            return None
        zero = first - self.measured[first] * (second - first) / rise
        return zero if math.isfinite(zero) else None

    def propose(self):
        """Inputs to run next, one or two, and a window end when the bracket rests on it."""
        low, high = self._ends()
        if self.done:
            raise MeasureError("search has already converged")
        floor, ceiling = self.window
        if low is None and floor in self.decisions:
            raise MeasureError(f"decision is {int(self.rising)} across the window, down to {floor:g}")
        if high is None and ceiling in self.decisions:
            raise MeasureError(f"decision is {int(not self.rising)} across the window, up to {ceiling:g}")
        left = floor if low is None else low
        right = ceiling if high is None else high
        width = right - left
        step = self.resolution
        points = None

        # narrow bracket: cut into cells of one resolution
        if width < 3 * step:
            cells = math.ceil(width / step * (1 - 1e-9))
            points = [left + width * index / cells for index in range(1, cells)]
            if low is None:
                points.insert(0, floor)
            if high is None:
                points.append(ceiling)

        # a pair half a resolution either side of the start, later of the measured zero
        if points is None:
            centre = self.start if not self.decisions else self.estimate()
            if centre is not None and left + 1.5 * step <= centre <= right - 1.5 * step:
                points = [centre - step / 2, centre + step / 2]

        # Away from the one judged side. The measured zero can miss the trip by
        # an offset that the measured quantity does not carry, so a single cell
        # of one resolution is tried first, then pairs of cells growing fourfold.
        if points is None and (low is None) != (high is None):
            edge, end = (high, floor) if low is None else (low, ceiling)
            direction = 1 if end > edge else -1
            if self.gallops == 0:
                points = [edge + direction * step]
            else:
                reach = step * 4 ** (self.gallops - 1)
                if abs(end - edge) <= 2 * reach:
                    points = sorted([(edge + end) / 2, end])
                else:
                    points = sorted([edge + direction * reach, edge + direction * 2 * reach])
            self.gallops += 1

        # trisect a closed bracket
        if points is None:
            points = [left + width / 3, left + 2 * width / 3]

        if self.runs + len(points) > self.max_runs:
            raise MeasureError(f"no bracket of {step:g} within {self.max_runs} runs, "
                               f"bracket is [{left:g}, {right:g}] after {self.runs}")
        self.rounds += 1
        return points
