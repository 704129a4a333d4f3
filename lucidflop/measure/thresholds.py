"""The library's measurement thresholds (Liberty's *_threshold_pct / 100) and the settle band."""

from dataclasses import dataclass

from lucidflop.measure import _checks
from lucidflop.measure.errors import MeasureError


@dataclass(frozen=True)
class Thresholds:
    """Thresholds as fractions of vdd; times are measured where a waveform crosses vdd * fraction.

    Defaults are the shipped tt_025C_1v80 header's: input and output 50%, slew 20%-80%,
    slew_derate_from_library 1.0. settle_pct is the band "within 10% of a rail" that decides a settled end.
    """

    vdd: float
    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    slew_lower_rise: float = 0.2
    slew_upper_rise: float = 0.8
    slew_lower_fall: float = 0.2
    slew_upper_fall: float = 0.8
    slew_derate: float = 1.0
    settle_pct: float = 10.0

    def __post_init__(self):
        _checks.positive("vdd", self.vdd)
        for name in ("input_rise", "input_fall", "output_rise", "output_fall",
                     "slew_lower_rise", "slew_upper_rise", "slew_lower_fall", "slew_upper_fall"):
            x = _checks.number(name, getattr(self, name))
            if not 0.0 < x < 1.0:
                raise MeasureError(f"threshold {name} must be a fraction of vdd in (0, 1), got {x!r}")
        for edge in ("rise", "fall"):
            lo, hi = getattr(self, f"slew_lower_{edge}"), getattr(self, f"slew_upper_{edge}")
            if not lo < hi:
                raise MeasureError(f"slew_lower_{edge} {lo!r} must lie below slew_upper_{edge} {hi!r}")
        _checks.positive("slew_derate", self.slew_derate)
        _checks.settle_fraction(self.settle_pct)

    def input_v(self, direction: str) -> float:
        """Input threshold in volts for a 'rise' or 'fall' of the input."""
        return self.vdd * getattr(self, f"input_{_edge(direction)}")

    def output_v(self, direction: str) -> float:
        """Output threshold in volts for a 'rise' or 'fall' of the output."""
        return self.vdd * getattr(self, f"output_{_edge(direction)}")

    def slew_v(self, direction: str) -> tuple[float, float]:
        """(lower, upper) slew thresholds in volts for a 'rise' or 'fall'."""
        d = _edge(direction)
        return self.vdd * getattr(self, f"slew_lower_{d}"), self.vdd * getattr(self, f"slew_upper_{d}")

    def high_band_v(self) -> float:
        """A value at or above this (volts) is within settle_pct of VDD."""
        return self.vdd * (1.0 - self.settle_pct / 100.0)

    def low_band_v(self) -> float:
        """A value at or below this (volts) is within settle_pct of ground."""
        return self.vdd * (self.settle_pct / 100.0)


def _edge(direction: str) -> str:
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be 'rise' or 'fall', got {direction!r}")
    return direction
