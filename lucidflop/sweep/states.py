"""Constraint states of a flop pin, found from the cell's next_state function."""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from ..measure.errors import MeasureError

KINDS = ("setup", "hold")
ASYNC_KINDS = ("recovery", "removal")  # an asynchronous pin released against the clock
EDGES = {"rise": (False, True), "fall": (True, False)}  # (old, new) level

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([0-9]+)|([!'&*|+^()]))")


@dataclass(frozen=True)
class State:
    pin: str
    kind: str
    edge: str
    start_q_high: bool
    side: tuple[tuple[str, bool], ...]
    held: tuple[tuple[str, bool], ...]
    captured_high: bool
    clock_idle: bool = False  # history: an asynchronous clear held from t = 0 with no clock edge
    # history: the tested pin's level at the first capture (None: start_q_high, the pin passes straight
    # to Q) and the side pins held elsewhere then, which move to their levels with the tested pin
    first_pin_high: bool | None = None
    first_side: tuple[tuple[str, bool], ...] = ()
    # latch and clock gate: the level held before the window opened, and the stored node's name
    held_high: bool | None = None
    group: str = "ff"
    stored: str = "Q"
    # history: the data path that loaded Q at the first capture, where the tested pin selects it
    via: str | None = None

    @property
    def q_moves(self) -> bool:
        return self.start_q_high != self.captured_high

    @property
    def criterion(self) -> str:
        if self.group == "latch":
            return "latch_dq" if self.q_moves else "q_still"
        if self.group == "statetable":
            return "gclk_pulse" if self.captured_high else "gclk_low"
        return "ff_pushout" if self.q_moves else "q_still"

    @property
    def name(self) -> str:
        if self.held_high is not None:
            return f"{self.stored}={int(self.start_q_high)} held={int(self.held_high)}"
        return (_state_name(dict(self.side), self.start_q_high) + (" clock idle" if self.clock_idle else "")
                + (f" via {self.via}" if self.via else ""))


# Liberty boolean functions
def _tokens(expression: str) -> list[str]:
    tokens, position = [], 0
    text = expression.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise MeasureError(f"garbled function {expression!r} at {text[position:]!r}")
        name, number, symbol = match.groups()
        if number is not None and number not in ("0", "1"):
            raise MeasureError(f"garbled function {expression!r}: constant {number}")
        tokens.append(name or number or symbol)
        position = match.end()
    return tokens


def _is_name(token: str) -> bool:
    return token[0].isalpha() or token[0] == "_"


class _Parser:
    def __init__(self, expression: str, values: dict[str, bool]):
        self.expression = expression
        self.tokens = _tokens(expression)
        self.position = 0
        self.values = values

    def peek(self) -> str | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self) -> str:
        token = self.peek()
        if token is None:
            raise MeasureError(f"garbled function {self.expression!r}: ends early")
        self.position += 1
        return token

    def parse(self) -> bool:
        value = self.or_term()
        if self.peek() is not None:
            raise MeasureError(f"garbled function {self.expression!r}: trailing {self.peek()!r}")
        return value

    def or_term(self) -> bool:
        value = self.xor_term()
        while self.peek() in ("|", "+"):
            self.take()
            value = self.xor_term() | value
        return value

    def xor_term(self) -> bool:
        value = self.and_term()
        while self.peek() == "^":
            self.take()
            value = self.and_term() ^ value
        return value

    def and_term(self) -> bool:
        value = self.unary()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or not (_is_name(token) or token in ("0", "1", "!", "(")):
                return value
            value = self.unary() & value

    def unary(self) -> bool:
        if self.peek() == "!":
            self.take()
            return not self.unary()
        value = self.primary()
        while self.peek() == "'":
            self.take()
            value = not value
        return value

    def primary(self) -> bool:
        token = self.take()
        if token == "(":
            value = self.or_term()
            if self.take() != ")":
                raise MeasureError(f"garbled function {self.expression!r}: unclosed parenthesis")
            return value
        if token in ("0", "1"):
            return token == "1"
        if _is_name(token):
            if token not in self.values:
                raise MeasureError(f"function {self.expression!r} names {token}, which has no value")
            return bool(self.values[token])
        raise MeasureError(f"garbled function {self.expression!r}: unexpected {token!r}")


def evaluate(expression: str, values: dict[str, bool]) -> bool:
    return _Parser(expression, values).parse()


def _names(expression: str) -> set[str]:
    return {t for t in _tokens(expression) if _is_name(t)}


def _state_name(side: dict[str, bool], start_q_high: bool) -> str:
    return " ".join([f"{p}={int(v)}" for p, v in sorted(side.items())] + [f"Q={int(start_q_high)}"])


# Pin roles in the search
def _plan(cell, pin: str, kind: str, edge: str) -> tuple[list[str], dict[str, bool]]:
    """Side inputs of PIN and the held levels of the asynchronous pins."""
    if kind not in KINDS:
        raise MeasureError(f"constraint kind {kind!r} is neither setup nor hold")
    if edge not in EDGES:
        raise MeasureError(f"edge {edge!r} is neither rise nor fall")
    ff = cell.ff
    if not ff:
        raise MeasureError(f"{cell.name} is no edge-triggered flop (state group {cell.state_group})")
    if pin not in cell.inputs:
        raise MeasureError(f"{cell.name} has no input {pin}; its inputs: {', '.join(cell.inputs)}")
    clock = ff["clocked_on"]
    if pin in _names(clock):
        raise MeasureError(f"{pin} is the clock of {cell.name}, not a constrained pin")

    async_exprs = [ff[k] for k in ("clear", "preset") if k in ff]
    async_pins = sorted(set().union(*map(_names, async_exprs))) if async_exprs else []
    if pin in async_pins:
        raise MeasureError(f"{pin} of {cell.name} is asynchronous (clear or preset); it has no data states")
    held = None
    for levels in itertools.product((False, True), repeat=len(async_pins)):
        trial = dict(zip(async_pins, levels))
        if not any(evaluate(e, trial) for e in async_exprs):
            held = trial
            break
    if held is None:
        raise MeasureError(f"{cell.name}: no level of {', '.join(async_pins)} releases clear and preset")

    names = _names(ff["next_state"])
    if pin not in names:
        raise MeasureError(f"{pin} does not appear in next_state {ff['next_state']!r} of {cell.name}")
    side = sorted(names - {pin, ff["iq"], ff.get("iqn")} - set(held))
    for name in side:
        if name not in cell.inputs or name in _names(clock):
            raise MeasureError(f"next_state of {cell.name} names {name}, which is no data input")
    return side, held


def _next(cell, levels: dict[str, bool], q_high: bool) -> bool:
    """next_state with these input levels and Q at q_high."""
    values = {**levels, cell.ff["iq"]: q_high}
    if cell.ff.get("iqn"):
        values[cell.ff["iqn"]] = not q_high
    return evaluate(cell.ff["next_state"], values)


def _captures(cell, pin, edge, start_q_high, side, held) -> tuple[bool, bool]:
    """next_state with PIN at its old level, then at its new level."""
    return tuple(_next(cell, {**side, **held, pin: level}, start_q_high) for level in EDGES[edge])


def _loads(cell, pin: str, level: bool, side: dict, held: dict, q_high: bool) -> bool:
    """The first capture with these levels sets Q to q_high whatever Q held before."""
    return all(_next(cell, {**side, **held, pin: level}, iq) == q_high for iq in (False, True))


def first_capture(cell, pin: str, edge: str, start_q_high: bool, side: dict[str, bool],
                  held: dict[str, bool]) -> tuple[bool | None, tuple[tuple[str, bool], ...]]:
    """The levels at a history's first capture that set Q to start_q_high: (None, ()) where the tested
    pin at start_q_high does it with the state's side levels (it passes straight to Q), else the pin's
    level and the side pins held elsewhere, fewest moves first, the tested pin's own move before a side
    pin's. Enable pins need this: DE low keeps Q, so D=1 with Q=0 is loaded through DE=1, D=0."""
    if _loads(cell, pin, start_q_high, side, held, start_q_high):
        return None, ()
    old = EDGES[edge][0]
    found = []
    for level in (old, not old):
        moved = _fewest_moves(cell, pin, level, side, held, start_q_high)
        if moved is not None:
            found.append((len(moved) + (level != old), len(moved), moved, level))
    if not found:
        raise MeasureError(f"{cell.name} {pin}: no first capture sets Q={int(start_q_high)} with "
                           f"{_state_name(side, start_q_high)}")
    _, _, moved, level = min(found)
    return level, moved


def _fewest_moves(cell, pin: str, level: bool, side: dict[str, bool], held: dict[str, bool],
                  q_high: bool) -> tuple[tuple[str, bool], ...] | None:
    """The side pins moved away from the state's levels, fewest first, for a first capture with PIN at
    level to load q_high; None where no levels do."""
    names = sorted(side)
    found = []
    for levels in itertools.product((False, True), repeat=len(names)):
        trial = dict(zip(names, levels))
        if _loads(cell, pin, level, trial, held, q_high):
            moved = tuple((n, trial[n]) for n in names if trial[n] != side[n])
            found.append((len(moved), moved))
    return min(found)[1] if found else None


def selecting_pins(cell) -> set[str]:
    """Pins whose level picks the data path that loads Q (sdfxtp_1: SCE); none where no path passes."""
    try:
        paths = data_paths(cell)
    except MeasureError:
        return set()
    levels: dict[str, set[tuple[str, bool]]] = {}
    for path_pin, side in paths:
        for p, v in side:
            levels.setdefault(p, set()).add((path_pin, v))
    return {p for p, seen in levels.items() if len({v for _, v in seen}) == 2 and len({q for q, _ in seen}) == 2}


def loading_paths(cell, pin: str, edge: str, start_q_high: bool, side: dict[str, bool],
                  held: dict[str, bool]) -> list[tuple[bool | None, tuple[tuple[str, bool], ...], str | None]]:
    """(pin level, moved side pins, path) of each first capture a state's history is run after. A pin that
    selects the data path gets one a level, fewest moves each, since the cell keeps a trace of the path
    that loaded Q (plain sdfxtp_1 SCE setup rise, D=0 SCD=1 Q=0 at (0.0351, 1.185) ns: 243.5 ps after a
    load through SCD, 239.2 ps through D); any other pin gets first_capture's one."""
    if pin not in selecting_pins(cell):
        return [(*first_capture(cell, pin, edge, start_q_high, side, held), None)]
    paths = data_paths(cell)
    out = []
    for level in EDGES[edge]:
        moved = _fewest_moves(cell, pin, level, side, held, start_q_high)
        if moved is None:
            raise MeasureError(f"{cell.name} {pin}: no first capture with {pin}={int(level)} sets "
                               f"Q={int(start_q_high)} with {_state_name(side, start_q_high)}")
        at = {**side, **dict(moved), pin: level}
        via = [p for p, s in paths if all(at[n] == v for n, v in s)]
        if len(set(via)) != 1:
            raise MeasureError(f"{cell.name} {pin}: the first capture {at} passes {via or 'no data pin'}")
        out.append((None if level == start_q_high and not moved else level, moved, via[0]))
    return out


def _states(cell, pin, kind, edge, start_q_high, side, held) -> list[State]:
    old, new = _captures(cell, pin, edge, start_q_high, side, held)
    if old == new:
        return []
    return [State(pin=pin, kind=kind, edge=edge, start_q_high=start_q_high,
                  side=tuple(sorted(side.items())), held=tuple(sorted(held.items())),
                  captured_high=new if kind == "setup" else old,
                  first_pin_high=first_pin, first_side=first_side, via=via)
            for first_pin, first_side, via in loading_paths(cell, pin, edge, start_q_high, side, held)]


def data_paths(cell) -> list[tuple[str, tuple[tuple[str, bool], ...]]]:
    """(pin, side levels) under which next_state is that data or scan-in pin whatever Q holds: the
    paths a CLK->Q delay is measured through, D's first. dfxtp_1: D alone; edfxtp_1: D with DE=1;
    sdfxtp_1: D with SCE=0 and SCD at either level, SCD with SCE=1 and D at either level."""
    ff = cell.ff
    if not ff:
        raise MeasureError(f"{cell.name} is no edge-triggered flop (state group {cell.state_group})")
    held = dict(released_levels(cell))
    names = _names(ff["next_state"]) - {ff["iq"], ff.get("iqn")} - set(held)
    roles = ("data", "scan_in")
    out = []
    for pin in sorted((p for p in cell.inputs if cell.pins[p] in roles and p in names),
                      key=lambda p: (roles.index(cell.pins[p]), p)):
        others = sorted(names - {pin})
        for levels in itertools.product((False, True), repeat=len(others)):
            side = dict(zip(others, levels))
            if all(_loads(cell, pin, v, side, held, v) for v in (False, True)):
                out.append((pin, tuple(sorted(side.items()))))
    if not out:
        raise MeasureError(f"{cell.name}: no side levels pass a data pin straight to Q ({ff['next_state']!r})")
    return out


def path_name(pin: str, side: tuple[tuple[str, bool], ...]) -> str:
    return " ".join([pin] + [f"{p}={int(v)}" for p, v in side])


def make_state(cell, pin: str, kind: str, edge: str, start_q_high: bool, side: dict[str, bool],
               via: str | None = None) -> State:
    side_pins, held = _plan(cell, pin, kind, edge)
    if sorted(side) != side_pins:
        raise MeasureError(
            f"{cell.name} {pin}: side inputs are {side_pins or 'none'}, the state assigns {sorted(side)}"
        )
    found = _states(cell, pin, kind, edge, bool(start_q_high), {p: bool(v) for p, v in side.items()}, held)
    if not found:
        raise MeasureError(
            f"{cell.name} {kind} {pin} {edge}: state {_state_name(side, start_q_high)} captures the same "
            f"value at either level of {pin}, so it has no bracket"
        )
    picked = [st for st in found if via is None or st.via == via]
    if len(picked) != 1:
        raise MeasureError(f"{cell.name} {kind} {pin} {edge}: state {_state_name(side, start_q_high)} is loaded "
                           f"via {', '.join(str(st.via) for st in found)}; name one (asked: {via})")
    return picked[0]


def clear_pin(cell) -> str:
    """The active-low input of the clear in the ff group: `!RESET_B` gives RESET_B."""
    expr = ((cell.ff or {}).get("clear") or "").replace(" ", "")
    pins = [p for p in cell.inputs if expr == f"!{p}"]
    if len(pins) != 1:
        raise MeasureError(f"{cell.name}: clear {expr!r} is not one active-low input")
    return pins[0]


def released_levels(cell) -> tuple[tuple[str, bool], ...]:
    """The level of each asynchronous pin (clear, preset) that releases them all, e.g. (("RESET_B", True),)."""
    return tuple(sorted(_plan(cell, cell.pin_of_role("data"), "setup", "rise")[1].items()))


def release_states(cell, pin: str, kind: str, edge: str) -> list[State]:
    """The states of recovery or removal of an active-low clear: the clear held from the history on,
    Q cleared, D high, and the clear released (rising) against the clock. The history clocks once while
    the clear holds, or (clock idle) holds it from t = 0 with no clock edge, as after power-up; the
    larger constraint is written. Recovery passes where the clock captures D (Q toggles), removal where
    Q stays cleared."""
    if kind not in ASYNC_KINDS:
        raise MeasureError(f"constraint kind {kind!r} is neither recovery nor removal")
    ff = cell.ff
    if not ff:
        raise MeasureError(f"{cell.name} is no edge-triggered flop (state group {cell.state_group})")
    if ff.get("preset"):
        raise MeasureError(f"{cell.name}: recovery and removal against a preset are not built")
    if ff.get("clear", "").replace(" ", "") != f"!{pin}":
        raise MeasureError(f"{pin} of {cell.name} is not its active-low clear ({ff.get('clear')!r})")
    if edge != "rise":
        raise MeasureError(f"{cell.name} {kind} {pin}: an active-low clear is released by a rise, not a {edge}")
    data = cell.pin_of_role("data")
    names = _names(ff["next_state"])
    if data not in names:
        raise MeasureError(f"{cell.name}: next_state {ff['next_state']!r} does not name its data pin {data}")
    side = tuple(sorted({data: True, **{n: False for n in names - {data, ff["iq"], ff.get("iqn")}}}.items()))
    cleared = {ff["iq"]: False, **({ff["iqn"]: True} if ff.get("iqn") else {})}
    if not evaluate(ff["next_state"], {**dict(side), **cleared}):
        raise MeasureError(f"{cell.name}: D high does not capture a 1, so its release has no bracket")
    return [State(pin=pin, kind=kind, edge=edge, start_q_high=False, side=side, held=(),
                  captured_high=kind == "recovery", clock_idle=idle) for idle in (False, True)]


def level_states(cell, pin: str, kind: str, edge: str) -> list[State]:
    """States of a latch's data pin against its enable's fall, or of a clock gate's enable against its
    clock's rise. While the window is open the stored node follows the tested pin's old level, so that
    level starts every probe; the level held before the window opened is free, and each gets its own
    history (plain dlxtp_1 setup fall at 10 ps slews: 39.3 ps after holding 1, 34.1 ps after 0)."""
    if kind not in KINDS:
        raise MeasureError(f"constraint kind {kind!r} is neither setup nor hold")
    if edge not in EDGES:
        raise MeasureError(f"edge {edge!r} is neither rise nor fall")
    if cell.latch:
        data, stored = cell.latch["data_in"], "Q"
        if pin != data:
            raise MeasureError(f"{pin} is not the data_in of the latch {cell.name} ({data})")
    elif cell.statetable:
        stored = cell.statetable["internal"]
        if pin not in cell.inputs or cell.pins[pin] != "enable":
            raise MeasureError(f"{pin} is not the enable of the clock gate {cell.name}")
        _check_statetable(cell)
    else:
        raise MeasureError(f"{cell.name} is neither a latch nor a statetable cell")
    old, new = EDGES[edge]
    return [State(pin=pin, kind=kind, edge=edge, start_q_high=old, side=(), held=(),
                  captured_high=new if kind == "setup" else old, held_high=held,
                  group=cell.state_group, stored=stored) for held in (False, True)]


def _check_statetable(cell) -> None:
    """The clock gate's statetable must be the positive-edge latch this sweep drives: the internal node
    follows the enable while the clock is low and holds while it is high."""
    table = cell.statetable["table"].replace(" ", "")
    if cell.statetable["inputs"].split() != [cell.pin_of_role("clock"), cell.pin_of_role("enable")] \
            or table != "LL:-:L,LH:-:H,H-:-:N":
        raise MeasureError(f"{cell.name}: statetable {cell.statetable['inputs']!r} {cell.statetable['table']!r} "
                           "is not a latch open while the clock is low")


def constraint_states(cell, pin: str, kind: str, edge: str) -> list[State]:
    if cell.state_group in ("latch", "statetable"):
        return level_states(cell, pin, kind, edge)
    if kind in ASYNC_KINDS:
        return release_states(cell, pin, kind, edge)
    side_pins, held = _plan(cell, pin, kind, edge)
    states = []
    for levels in itertools.product((False, True), repeat=len(side_pins)):
        for start_q_high in (False, True):
            states += _states(cell, pin, kind, edge, start_q_high, dict(zip(side_pins, levels)), held)
    if not states:
        raise MeasureError(f"{cell.name} {kind} {pin} {edge}: no state in which {pin} changes the capture")
    return states
