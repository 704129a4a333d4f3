"""Pure measurement functions of waveforms and searches over a probe callable.

Imports neither decks nor spice: every function takes numpy arrays (times in s, voltages in V) or a
probe callable, so each definition is tested on synthetic waveforms without ngspice.
"""

from lucidflop.measure.readout import (
    OUTCOMES,
    classify,
    clock_gate_pass,
    ff_pass,
    full_swing_pulse,
    latch_pass,
    pushout_limit,
    still_pass,
    crossing_times,
    final_rail,
    first_crossing,
    last_crossing,
    t50_input,
    t_last50,
    transition,
)
from lucidflop.measure.errors import MeasureError
from lucidflop.measure.search import Probe, SearchResult, bisection_count, find_edge, warm_between, warm_start
from lucidflop.measure.setup import RuleA, d_q, rule_a, rule_a_offsets
from lucidflop.measure.thresholds import Thresholds

__all__ = [
    "MeasureError", "Thresholds",
    "crossing_times", "first_crossing", "last_crossing", "final_rail", "t_last50", "t50_input", "transition",
    "OUTCOMES", "classify", "pushout_limit", "ff_pass", "still_pass", "latch_pass", "clock_gate_pass",
    "full_swing_pulse",
    "Probe", "SearchResult", "bisection_count", "find_edge", "warm_between", "warm_start",
    "RuleA", "d_q", "rule_a", "rule_a_offsets",
]
