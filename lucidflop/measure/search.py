"""Signed-offset search of a pass/fail edge (Method, Search and warm starts; design review R1)."""

from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from lucidflop.measure import _checks
from lucidflop.measure.errors import MeasureError


@dataclass
class Probe:
    offset: float
    passed: bool
    margin: float | None = None


@dataclass
class SearchResult:
    value: float          # smallest passing offset found, s
    fail_offset: float    # largest failing offset found, s (value - fail_offset <= resolution, up to the
                          # float rounding of the midpoints: a few ulp of the offsets, 1e-26 s at 100 ps)
    steps: int            # probes made
    probes: list[Probe] = field(default_factory=list)
    bracket: tuple[float, float] | None = None  # (fail, passed) when the closing began
    widened: int = 0      # probes past a warm start's pair before its bracket held


class _Prober:
    """Calls the probe, checks that it answered True or False, and records every call."""

    def __init__(self, probe: Callable[[float], bool]):
        if not callable(probe):
            raise MeasureError(f"probe must be callable, got {probe!r}")
        self._probe = probe
        self.probes: list[Probe] = []

    def __call__(self, offset: float) -> bool:
        answer = self._probe(offset)
        margin = None
        if isinstance(answer, tuple):
            if len(answer) != 2:
                raise MeasureError(f"probe({offset!r}) returned {answer!r}, not (passed, margin)")
            answer, margin = answer
            if margin is not None:
                margin = _checks.number("probe margin", margin)
                if (margin >= 0.0) != bool(answer):
                    raise MeasureError(
                        f"probe({offset!r}) returned passed={answer!r} with margin {margin!r}: a margin is "
                        f">= 0 exactly when the probe passes")
        if not isinstance(answer, (bool, np.bool_)):
            raise MeasureError(f"probe({offset!r}) returned {answer!r}, not True or False")
        self.probes.append(Probe(offset=float(offset), passed=bool(answer), margin=margin))
        return bool(answer)

    def margin(self, offset: float) -> float | None:
        """The margin of the last probe at exactly this offset."""
        for p in reversed(self.probes):
            if p.offset == offset:
                return p.margin
        return None


def bisection_count(bracket: float, resolution: float, max_bisect: int) -> int:
    """Probes that halve `bracket` to at most `resolution`: ceil(log2(bracket / resolution)).

    Counted by exact halving (a division by 2 is exact in binary floating point), so a bracket of
    resolution * 2**40 needs 40 and anything wider needs 41. More than max_bisect raises MeasureError.
    """
    n, width = 0, bracket
    while width > resolution:
        if n == max_bisect:
            raise MeasureError(
                f"bisection of a {bracket * 1e12:.6g} ps bracket to {resolution * 1e12:.6g} ps needs more "
                f"than {max_bisect} probes"
            )
        width /= 2.0
        n += 1
    return n


def _range_text(floor: float, far: float) -> str:
    return f"[{floor * 1e12:.6g} ps, {far * 1e12:.6g} ps]"


def _bisect(prober: _Prober, fail: float, passed: float, resolution: float, max_bisect: int,
            widened: int = 0) -> SearchResult:
    res = _narrow(prober, fail, passed, resolution, max_bisect)
    res.bracket, res.widened = (fail, passed), widened
    return res


def _narrow(prober: _Prober, fail: float, passed: float, resolution: float, max_bisect: int) -> SearchResult:
    if prober.margin(fail) is not None or prober.margin(passed) is not None:
        return _close(prober, fail, passed, resolution, max_bisect)
    n = bisection_count(passed - fail, resolution, max_bisect)
    for _ in range(n):
        mid = fail + (passed - fail) / 2.0
        if prober(mid):
            passed = mid
        else:
            fail = mid
    return SearchResult(value=passed, fail_offset=fail, steps=len(prober.probes), probes=prober.probes)


NUDGE = 0.45  # of the resolution: the least step past an estimated edge


def _estimate(prober: _Prober, fail: float, passed: float) -> float | None:
    """The edge by the secant through the two probes inside [fail, passed] whose margins lie nearest
    zero, or by false position on the ends where that secant leaves the bracket; None without margins."""
    near = sorted((p for p in prober.probes if p.margin is not None and fail <= p.offset <= passed),
                  key=lambda p: abs(p.margin))
    for a, b in ((near[0], near[1]),) if len(near) >= 2 else ():
        if a.margin != b.margin and a.offset != b.offset:
            x = a.offset - a.margin * (b.offset - a.offset) / (b.margin - a.margin)
            if fail < x < passed:
                return x
    mf, mp = prober.margin(fail), prober.margin(passed)
    if mf is None or mp is None or not mp > 0.0 > mf:
        return None
    return passed - mp * (passed - fail) / (mp - mf)


def _close(prober: _Prober, fail: float, passed: float, resolution: float, max_steps: int) -> SearchResult:
    """Close [fail, passed] to `resolution` from margin estimates of the edge, halving where there is
    no estimate or where two steps did not halve the bracket. Each step aims past the estimate, by the
    larger of NUDGE of the resolution and half the estimate's last change, so that the end farther from it
    moves in: with a good estimate both ends close on the edge in a step or two."""
    widths: list[float] = []
    last = None
    n = 0
    while passed - fail > resolution:
        if n == max_steps:
            raise MeasureError(
                f"the bracket [{fail * 1e12:.6g} ps, {passed * 1e12:.6g} ps] is still wider than "
                f"{resolution * 1e12:.6g} ps after {max_steps} steps")
        w = passed - fail
        est = _estimate(prober, fail, passed)
        stalled = len(widths) >= 2 and w > 0.5 * widths[-2]
        if est is None or stalled:
            x = fail + w / 2.0
        else:
            d = max(NUDGE * resolution, 0.5 * abs(est - last) if last is not None else 0.0)
            x = est + d if passed - est > est - fail else est - d
            edge = min(NUDGE * resolution, 0.25 * w)
            x = min(max(x, fail + edge), passed - edge)
        last = est
        widths.append(w)
        n += 1
        if prober(x):
            passed = x
        else:
            fail = x
    return SearchResult(value=passed, fail_offset=fail, steps=len(prober.probes), probes=prober.probes)


def find_edge(probe, *, far, floor, first_step=16e-12, resolution=0.1e-12, max_bisect=40,
              warm=None, warm_half=8e-12, beyond=()) -> SearchResult:
    """Smallest passing offset of `probe` (offset in s -> True when it passes), to `resolution`.

    Cold start: `far` must pass; then probe far - s, far - 3s, far - 7s, ... (a doubling step, s =
    first_step) until one fails, the last step clamped to `floor`; floor passing too is an error.
    Warm start (`warm`, a solved neighbour's value, clamped into [floor, far]): probe warm + warm_half,
    which must pass; if it fails it is the failing end and the passing end is sought above by doubling
    the distance from warm up to `far`. Otherwise probe warm - warm_half, which must fail; if it passes,
    the failing end is sought below by doubling down to `floor`. Then bisect the bracket to
    `resolution` in ceil(log2(bracket / resolution)) probes, at most max_bisect; where the probe gives
    margins, close it by false position in at most max_bisect probes.

    beyond: increasing offsets past `far`, probed in turn only where `far` itself fails (a cell whose
    edge lies past the usual far offset); the first that passes closes the bracket with `far` failing.
    """
    far_s = _checks.number("far", far)
    floor_s = _checks.number("floor", floor)
    if not floor_s < far_s:
        raise MeasureError(f"search range {_range_text(floor_s, far_s)} is empty: floor must lie below far")
    step = _checks.positive("first_step", first_step)
    res = _checks.positive("resolution", resolution)
    nmax = _checks.count("max_bisect", max_bisect)
    half = _checks.positive("warm_half", warm_half)
    prober = _Prober(probe)

    further = [_checks.number("beyond", b) for b in beyond]
    if any(not b > a for a, b in zip([far_s] + further, further)):
        raise MeasureError(f"offsets beyond far must increase from {far_s * 1e12:.6g} ps")

    def past_far(widened: int = 0) -> SearchResult | None:
        """far has failed: the bracket from it to the first passing offset beyond, else None."""
        fail = far_s
        for k, b in enumerate(further, 1):
            if prober(b):
                return _bisect(prober, fail, b, res, nmax, widened=widened + k)
            fail = b
        return None

    if warm is None:
        if not prober(far_s):
            found = past_far()
            if found is not None:
                return found
            raise MeasureError(f"the far offset {far_s * 1e12:.6g} ps fails: no passing end to start from"
                               + (f" (nor {len(further)} beyond it)" if further else ""))
        passed, k = far_s, 1
        while True:
            x = max(far_s - (2.0 ** k - 1.0) * step, floor_s)
            if not prober(x):
                return _bisect(prober, x, passed, res, nmax)
            if x == floor_s:
                raise MeasureError(
                    f"no failing offset in the search range {_range_text(floor_s, far_s)}: the floor "
                    f"passes too"
                )
            passed, k = x, k + 1

    w = min(max(_checks.number("warm", warm), floor_s), far_s)
    up = min(w + half, far_s)
    if not prober(up):
        fail, k = up, 1
        while True:
            if up == far_s:
                found = past_far(k)
                if found is not None:
                    return found
                raise MeasureError(
                    f"the far offset {far_s * 1e12:.6g} ps fails: no passing end in the search range "
                    f"{_range_text(floor_s, far_s)}" + (f" (nor {len(further)} beyond it)" if further else "")
                )
            up = min(w + half * 2.0 ** k, far_s)
            if prober(up):
                return _bisect(prober, fail, up, res, nmax, widened=k)
            fail, k = up, k + 1

    passed = up
    down = max(w - half, floor_s)
    k = 1
    while prober(down):
        if down == floor_s:
            raise MeasureError(
                f"no failing offset in the search range {_range_text(floor_s, far_s)}: the floor passes too"
            )
        passed = down
        down = max(w - half * 2.0 ** k, floor_s)
        k += 1
    return _bisect(prober, down, passed, res, nmax, widened=k - 1)


def warm_start(neighbours, x, min_half=8e-12) -> tuple[float, float]:
    """(centre, half-width) of a warm start at axis position x from one or two solved neighbours
    [(position, value), ...], nearest first. Two neighbours: their linear prediction at x, half-width
    the larger of min_half and their difference; one neighbour: its value, half-width min_half."""
    pts = [(_checks.number("neighbour position", p), _checks.number("neighbour value", v)) for p, v in neighbours]
    at = _checks.number("x", x)
    half = _checks.positive("min_half", min_half)
    if len(pts) == 1:
        return pts[0][1], half
    if len(pts) != 2:
        raise MeasureError(f"a warm start takes one or two neighbours, got {len(pts)}")
    (x1, v1), (x2, v2) = pts
    if x1 == x2:
        raise MeasureError(f"the two neighbours sit at the same position {x1!r}")
    centre = v1 + (v2 - v1) * (at - x1) / (x2 - x1)
    return centre, max(half, abs(v2 - v1))


def warm_between(below, above, x, min_half=2e-12, share=0.1) -> tuple[float, float]:
    """(centre, half-width) of a warm start at x between two solved neighbours (position, value), one on
    each side: their linear interpolation, half-width the larger of min_half and `share` of their
    difference. Between close neighbours the interpolation misses by little, and a bracket that does
    not hold widens by doubling (find_edge)."""
    (x1, v1), (x2, v2) = [(_checks.number("neighbour position", p), _checks.number("neighbour value", v))
                          for p, v in (below, above)]
    at = _checks.number("x", x)
    half = _checks.positive("min_half", min_half)
    if not x1 < at < x2:
        raise MeasureError(f"x {at!r} does not lie strictly between the neighbours at {x1!r} and {x2!r}")
    return v1 + (v2 - v1) * (at - x1) / (x2 - x1), max(half, share * abs(v2 - v1))
