"""lucidflop: reference timing data for sky130 flip-flops, latches and clock gates, from ngspice."""

__version__ = "0.1.0"
