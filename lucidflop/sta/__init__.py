"""Yosys script templates, filled like the deck templates, for the checks that Yosys runs on our libraries."""

from __future__ import annotations

from pathlib import Path

from ..decks import fill
from ..errors import LucidflopError

HERE = Path(__file__).parent


class ScriptError(LucidflopError):
    """A script template is missing, or a placeholder is left unfilled or filled with nothing it names."""


def render(name: str, **values: object) -> str:
    """Fill every {placeholder} of sta/NAME.ys."""
    return fill(HERE / f"{name}.ys", values, ScriptError)


def render_tcl(name: str, **values: object) -> str:
    """Fill every {placeholder} of sta/NAME.tcl, an OpenSTA script."""
    return fill(HERE / f"{name}.tcl", values, ScriptError)
