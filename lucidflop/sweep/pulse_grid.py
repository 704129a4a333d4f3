"""min_pulse_width slew points: the shipped ones and the midpoints added where one misses."""

from __future__ import annotations

from collections.abc import Callable, Generator
from dataclasses import dataclass, field

from ..measure import MeasureError

# the specification's bound on a table against a direct run between its points
BOUND_PCT = 5.0
BOUND_PS = 2.0
MAX_POINTS = 13
# Where a line bends once inside an interval (the cell's need meeting the ramps' floor) its midpoint
# misses by at least half of the largest miss, so a split is made past half the bound.
SPLIT_SHARE = 0.5


def bound_ps(measured_ps: float) -> float:
    return max(BOUND_PCT / 100.0 * abs(measured_ps), BOUND_PS)


@dataclass(frozen=True)
class Check:
    """A point measured off the written slew points."""

    x: float
    measured: float
    interpolated: float

    @property
    def error_ps(self) -> float:
        return abs(self.interpolated - self.measured)

    @property
    def misses(self) -> bool:
        return self.error_ps > bound_ps(self.measured)

    @property
    def splits(self) -> bool:
        return self.error_ps > SPLIT_SHARE * bound_ps(self.measured)


@dataclass
class Refined:
    index: list[float]
    values: list[float]  # ps
    added: list[float]
    checks: list[Check] = field(default_factory=list)

    @property
    def misses(self) -> list[Check]:
        return [c for c in self.checks if c.misses]

    @property
    def worst(self) -> Check | None:
        return max(self.checks, key=lambda c: (c.error_ps / bound_ps(c.measured), c.x), default=None)


def rounds(shipped: list[float], max_points: int = MAX_POINTS) -> Generator[list[float], dict, Refined]:
    """Round 1 measures the shipped points, every later round the midpoint of each interval split in the
    round before (at first every interval). An interval whose midpoint misses the straight line between
    its ends by more than SPLIT_SHARE of the bound is split there, the worst first, while the table has fewer than
    max_points points; the midpoints of the intervals left whole are the table's checks. A generator:
    it yields the slews (ns) a round needs and takes {slew: value_ps} for them."""
    if len(shipped) < 2 or any(b <= a for a, b in zip(shipped, shipped[1:])):
        raise MeasureError(f"a min_pulse_width index must hold two increasing points or more: {shipped}")
    index = list(shipped)
    values: dict[float, float] = {}
    pending = list(zip(index, index[1:]))
    need = list(index)
    checks: list[Check] = []
    while need:
        got = yield need
        lacking = [x for x in need if x not in got]
        if lacking:
            raise MeasureError(f"the measurement returned no width at {lacking[:3]} ns")
        values.update({x: float(got[x]) for x in need})
        found = []
        for a, b in pending:
            mid = (a + b) / 2
            if mid in values:
                found.append((Check(mid, values[mid], (values[a] + values[b]) / 2), a, b))
        split = []
        for c, a, b in sorted(found, key=lambda f: -f[0].error_ps / bound_ps(f[0].measured)):
            if c.splits and len(index) + len(split) < max_points:
                split.append((c, a, b))
            else:
                checks.append(c)
        index = sorted(index + [c.x for c, _, _ in split])
        pending = [iv for _, a, b in split for iv in ((a, (a + b) / 2), ((a + b) / 2, b))]
        if not found:  # round 1: the shipped points only
            pending = list(zip(index, index[1:]))
        need = [(a + b) / 2 for a, b in pending if (a + b) / 2 not in values]
    return Refined(index, [values[x] for x in index], [x for x in index if x not in shipped],
                   sorted(checks, key=lambda c: c.x))


def refine(shipped: list[float], lookup: Callable[[list[float]], dict], max_points: int = MAX_POINTS) -> Refined:
    """rounds() driven by lookup, which returns {slew: value_ps} for the slews it is given."""
    run = rounds(shipped, max_points)
    try:
        need = next(run)
        while True:
            need = run.send(lookup(need))
    except StopIteration as done:
        return done.value

