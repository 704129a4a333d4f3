"""The measurement error: every failure to measure a waveform or to find a bracket raises it."""

from lucidflop.errors import LucidflopError


class MeasureError(LucidflopError):
    """No crossing, unsettled output, no bracket, a count exceeded, no D-Q minimum, or garbled input."""
