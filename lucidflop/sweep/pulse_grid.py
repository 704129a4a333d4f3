"""min_pulse_width slew points: the shipped ones and the midpoints added around misses and the bend."""

from __future__ import annotations

from collections.abc import Callable, Generator
from dataclasses import dataclass, field

from ..measure import MeasureError

# the specification's bound on a table against a direct run between its points
BOUND_PCT = 5.0
BOUND_PS = 2.0
MAX_POINTS = 13
# an interval is split past this share of the bound
SPLIT_SHARE = 0.5
# a ramp-limited width and its floor agree to this
FLOOR_AGREE_PS = 0.01


def bound_ps(measured_ps: float) -> float:
    return max(BOUND_PCT / 100.0 * abs(measured_ps), BOUND_PS)


@dataclass(frozen=True)
class Width:
    """One measured slew point: the table's width and the two ramps back to back."""

    value_ps: float
    floor_ps: float
    ramp_limited: bool  # the floor itself passes


def bend_share(left: Width, right: Width) -> float | None:
    """None where both ends are, or neither end is, ramp-limited. Otherwise the cell's need meets the ramps'
    floor inside the interval; where the need is monotone there, the widths and the straight line both lie
    between the floor at the left end and the larger end value (the floor rises with slew). That span as a
    share of the bound at that floor."""
    if left.ramp_limited == right.ramp_limited:
        return None
    return (max(left.value_ps, right.value_ps) - left.floor_ps) / bound_ps(left.floor_ps)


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
    def share(self) -> float:
        """The miss as a share of the bound."""
        return self.error_ps / bound_ps(self.measured)

    @property
    def misses(self) -> bool:
        return self.share > 1.0

    @property
    def splits(self) -> bool:
        return self.share > SPLIT_SHARE


@dataclass
class Refined:
    index: list[float]
    values: list[float]  # ps
    added: list[float]
    checks: list[Check] = field(default_factory=list)
    bends: list[tuple[float, float, float]] = field(default_factory=list)  # (left, right, bend_share) kept whole

    @property
    def misses(self) -> list[Check]:
        return [c for c in self.checks if c.misses]

    @property
    def open_bends(self) -> list[tuple[float, float, float]]:
        """Bends whose span may exceed the bound: the table's error there is not held."""
        return [b for b in self.bends if b[2] > 1.0]

    @property
    def worst(self) -> Check | None:
        return max(self.checks, key=lambda c: (c.share, c.x), default=None)


def _width(x: float, w) -> Width:
    if not isinstance(w, Width) or not w.value_ps >= w.floor_ps - FLOOR_AGREE_PS \
            or (w.ramp_limited and abs(w.value_ps - w.floor_ps) > FLOOR_AGREE_PS):
        raise MeasureError(f"the measurement at {x} ns returned {w!r}, not a width at or above its floor that "
                           "equals the floor where ramp-limited")
    return w


def rounds(shipped: list[float], max_points: int = MAX_POINTS) -> Generator[list[float], dict, Refined]:
    """Round 1 measures the shipped points, every later round the midpoint of each interval split in the
    round before (at first every interval). An interval is split at its midpoint, the largest share
    first, while the table has fewer than max_points points, where its midpoint misses the straight line
    between its ends by more than SPLIT_SHARE of the bound, or where it holds the bend (bend_share) and
    its span is past SPLIT_SHARE of the bound. The midpoints of the intervals left whole are the table's
    checks. A generator: it yields the slews (ns) a round needs and takes {slew: Width} for them."""
    if len(shipped) < 2 or any(b <= a for a, b in zip(shipped, shipped[1:])):
        raise MeasureError(f"a min_pulse_width index must hold two increasing points or more: {shipped}")
    index = list(shipped)
    values: dict[float, Width] = {}
    pending = list(zip(index, index[1:]))
    need = list(index)
    checks: list[Check] = []
    bends: list[tuple[float, float, float]] = []
    while need:
        got = yield need
        lacking = [x for x in need if x not in got]
        if lacking:
            raise MeasureError(f"the measurement returned no width at {lacking[:3]} ns")
        values.update({x: _width(x, got[x]) for x in need})
        found = []
        for a, b in pending:
            mid = (a + b) / 2
            if mid in values:
                c = Check(mid, values[mid].value_ps, (values[a].value_ps + values[b].value_ps) / 2)
                bend = bend_share(values[a], values[b])
                share = max(c.share, 0.0 if bend is None else bend)
                found.append((share, c, a, b, bend))
        split = []
        for share, c, a, b, bend in sorted(found, key=lambda f: -f[0]):
            if share > SPLIT_SHARE and len(index) + len(split) < max_points:
                split.append((a, b))
            else:
                checks.append(c)
                if bend is not None:
                    bends.append((a, b, bend))
        index = sorted(index + [(a + b) / 2 for a, b in split])
        pending = [iv for a, b in split for iv in ((a, (a + b) / 2), ((a + b) / 2, b))]
        if not found:  # round 1: the shipped points only
            pending = list(zip(index, index[1:]))
        need = [(a + b) / 2 for a, b in pending if (a + b) / 2 not in values]
    return Refined(index, [values[x].value_ps for x in index], [x for x in index if x not in shipped],
                   sorted(checks, key=lambda c: c.x), sorted(bends))


def refine(shipped: list[float], lookup: Callable[[list[float]], dict], max_points: int = MAX_POINTS) -> Refined:
    """rounds() driven by lookup, which returns {slew: Width} for the slews it is given."""
    run = rounds(shipped, max_points)
    try:
        need = next(run)
        while True:
            need = run.send(lookup(need))
    except StopIteration as done:
        return done.value

