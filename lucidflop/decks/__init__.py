"""SPICE deck templates with named {placeholders}, rendered to the exact text sent to ngspice."""

from __future__ import annotations

import re
from pathlib import Path

from ..errors import LucidflopError

HERE = Path(__file__).parent
_PLACEHOLDER = re.compile(r"\{([a-z_][a-z0-9_]*)\}")


class DeckError(LucidflopError):
    """A template is missing, or a placeholder is left unfilled or filled with nothing it names."""


def fill(path: Path, values: dict[str, object], error: type[LucidflopError] = DeckError) -> str:
    """Fill every {placeholder} of a template file; a missing file, or a missing or unused value, raises."""
    if not path.is_file():
        raise error(f"missing template {path}")
    text = path.read_text()
    wanted = set(_PLACEHOLDER.findall(text))
    missing = wanted - set(values)
    unused = set(values) - wanted
    if missing or unused:
        raise error(f"template {path.name}: missing {sorted(missing)}, unused {sorted(unused)}")
    return _PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


def render(name: str, **values: object) -> str:
    """Fill every {placeholder} of decks/NAME.sp; a missing or unused value is an error."""
    return fill(HERE / f"{name}.sp", values)
