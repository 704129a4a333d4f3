"""A small Liberty parser: groups, simple and complex attributes, strings, comments.

Grammar read here (Liberty Reference Manual, "Library File Syntax"):

    group            kind (arg, ...) { statement ... }
    simple attribute name : value ;
    complex attribute name (value, ...) ;

Values are quoted strings (quotes dropped; a backslash before a newline inside a string is a line
continuation and is dropped with the newline) or bare words (numbers, unquoted names). A backslash
before a newline between values is a line continuation. /* ... */ comments are skipped. Anything else
is a LibertyError naming the line.

The kit's library is 173k lines; read_header_text and find_cell_text take only the part asked for:
the text before the first `cell (` and one cell group found by its name and brace-matched.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterator, Union

from lucidflop.errors import LucidflopError

Value = Union[str, tuple[str, ...]]


class LibertyError(LucidflopError):
    """A Liberty (or LEF) file that is missing, garbled or lacks what is asked of it."""


@dataclass
class Group:
    """One `kind (args) { ... }` group.

    attrs holds (name, value): value is a str for a simple attribute `name : value ;` and a tuple of
    str for a complex attribute `name (v1, v2) ;`. attr_lines[i] is the line of attrs[i].
    """

    kind: str
    args: tuple[str, ...]
    attrs: list[tuple[str, Value]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)
    line: int = 0
    attr_lines: list[int] = field(default_factory=list)
    source: str = ""

    def where(self, line: int | None = None) -> str:
        return f"{self.source or '<text>'}:{self.line if line is None else line}"

    def find(self, name: str) -> list[tuple[Value, int]]:
        """Every value of attribute `name` in this group (not its subgroups), with its line."""
        return [(v, ln) for (n, v), ln in zip(self.attrs, self.attr_lines) if n == name]

    def simple(self, name: str) -> str | None:
        """The one simple attribute `name`, or None when absent; two of them is an error."""
        found = self.find(name)
        if not found:
            return None
        if len(found) > 1:
            raise LibertyError(f"{self.where(found[1][1])}: attribute {name} given twice in {self.kind}")
        value, line = found[0]
        if isinstance(value, tuple):
            raise LibertyError(f"{self.where(line)}: {name} is a complex attribute, expected `{name} : value ;`")
        return value

    def complex(self, name: str) -> tuple[str, ...] | None:
        """The one complex attribute `name (...)`, or None when absent; two of them is an error."""
        found = self.find(name)
        if not found:
            return None
        if len(found) > 1:
            raise LibertyError(f"{self.where(found[1][1])}: attribute {name} given twice in {self.kind}")
        value, line = found[0]
        if not isinstance(value, tuple):
            raise LibertyError(f"{self.where(line)}: {name} is a simple attribute, expected `{name} (...) ;`")
        return value

    def subgroups(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def line_of(self, name: str) -> int:
        found = self.find(name)
        return found[0][1] if found else self.line


_TOKEN = re.compile(
    r"""
    (?P<ws>[ \t\r\f]+)
  | (?P<nl>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<badcomment>/\*)
  | (?P<cont>\\[ \t\r]*\n)
  | (?P<string>"(?:[^"\\\n]|\\\r?\n|\\[^\n])*")
  | (?P<badstring>")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
  | (?P<bad>.)
    """,
    re.S | re.X,
)


@dataclass
class Token:
    kind: str  # "string", "word" or the punctuation character itself
    text: str
    line: int


def tokens(text: str, source: str, first_line: int = 1, start: int = 0) -> Iterator[Token]:
    """Liberty tokens of text[start:], with line numbers counted from first_line."""
    line = first_line
    for m in _TOKEN.finditer(text, start):
        kind = m.lastgroup
        s = m.group()
        if kind == "ws":
            continue
        if kind == "nl":
            line += 1
            continue
        if kind in ("comment", "cont"):
            line += s.count("\n")
            continue
        if kind == "badcomment":
            raise LibertyError(f"{source}:{line}: comment `/*` is never closed")
        if kind == "badstring":
            raise LibertyError(f"{source}:{line}: string is never closed on its line")
        if kind == "bad":
            raise LibertyError(f"{source}:{line}: unexpected character {s!r}")
        if kind == "string":
            body = re.sub(r"\\\r?\n", "", s[1:-1])
            yield Token("string", body, line)
            line += s.count("\n")
            continue
        if kind == "punct":
            yield Token(s, s, line)
            continue
        yield Token("word", s, line)


class _Parser:
    def __init__(self, toks: Iterator[Token], source: str, eof_line: int):
        self.toks = toks
        self.source = source
        self.eof_line = eof_line
        self.peeked: Token | None = None

    def peek(self) -> Token | None:
        if self.peeked is None:
            self.peeked = next(self.toks, None)
        return self.peeked

    def take(self) -> Token | None:
        t = self.peek()
        self.peeked = None
        return t

    def fail(self, line: int, msg: str) -> LibertyError:
        return LibertyError(f"{self.source}:{line}: {msg}")

    def expect(self, kind: str, what: str) -> Token:
        t = self.take()
        if t is None:
            raise self.fail(self.eof_line, f"file ends where {what} was expected")
        if t.kind != kind:
            raise self.fail(t.line, f"expected {what}, found {t.text!r}")
        return t

    def value(self, what: str) -> Token:
        t = self.take()
        if t is None:
            raise self.fail(self.eof_line, f"file ends where {what} was expected")
        if t.kind not in ("string", "word"):
            raise self.fail(t.line, f"expected {what}, found {t.text!r}")
        return t

    def args(self) -> tuple[str, ...]:
        """After `(`: comma-separated values up to `)`; `()` gives no values."""
        out: list[str] = []
        t = self.peek()
        if t is not None and t.kind == ")":
            self.take()
            return ()
        while True:
            out.append(self.value("a value in ( )").text)
            t = self.take()
            if t is None:
                raise self.fail(self.eof_line, "file ends inside ( )")
            if t.kind == ")":
                return tuple(out)
            if t.kind != ",":
                raise self.fail(t.line, f"expected ',' or ')', found {t.text!r}")

    def statement(self, parent: Group) -> None:
        """One statement inside a group body: a simple or complex attribute, or a subgroup."""
        name = self.take()
        assert name is not None
        if name.kind != "word":
            raise self.fail(name.line, f"expected an attribute or group name, found {name.text!r}")
        t = self.take()
        if t is None:
            raise self.fail(self.eof_line, f"file ends after {name.text!r}")
        if t.kind == ":":
            v = self.value(f"a value for {name.text}")
            self.expect(";", f"';' after {name.text} : {v.text}")
            parent.attrs.append((name.text, v.text))
            parent.attr_lines.append(name.line)
            return
        if t.kind != "(":
            raise self.fail(name.line, f"{name.text!r} is followed by {t.text!r}: not an attribute or a group")
        args = self.args()
        t = self.take()
        if t is None:
            raise self.fail(self.eof_line, f"file ends after {name.text} (...)")
        if t.kind == ";":
            parent.attrs.append((name.text, args))
            parent.attr_lines.append(name.line)
            return
        if t.kind != "{":
            raise self.fail(t.line, f"expected ';' or '{{' after {name.text} (...), found {t.text!r}")
        g = Group(name.text, args, line=name.line, source=self.source)
        self.body(g, closed=True)
        parent.groups.append(g)

    def body(self, g: Group, closed: bool) -> None:
        """Statements up to the matching `}` (closed) or to the end of the tokens (not closed)."""
        while True:
            t = self.peek()
            if t is None:
                if closed:
                    raise self.fail(self.eof_line, f"group {g.kind} ({', '.join(g.args)}) opened on line {g.line} is never closed")
                return
            if t.kind == "}":
                if not closed:
                    raise self.fail(t.line, "'}' closes no group")
                self.take()
                return
            self.statement(g)

    def group(self, expect_kind: str | None) -> Group:
        name = self.expect("word", "a group name")
        if expect_kind is not None and name.text != expect_kind:
            raise self.fail(name.line, f"expected group {expect_kind}, found {name.text!r}")
        self.expect("(", f"'(' after {name.text}")
        args = self.args()
        self.expect("{", f"'{{' after {name.text} (...)")
        g = Group(name.text, args, line=name.line, source=self.source)
        return g


def parse_text(text: str, source: str = "<text>") -> list[Group]:
    """Every top-level group of a whole Liberty text (one `library` group in a normal file)."""
    eof_line = text.count("\n") + 1
    p = _Parser(tokens(text, source), source, eof_line)
    out: list[Group] = []
    while p.peek() is not None:
        g = p.group(None)
        p.body(g, closed=True)
        out.append(g)
    if not out:
        raise LibertyError(f"{source}:1: no group found")
    return out


def read_text(path: str | Path) -> str:
    p = Path(path)
    if not p.is_file():
        raise LibertyError(f"Liberty file not found: {p}")
    try:
        return p.read_text(encoding="utf-8")
    except UnicodeDecodeError as e:
        raise LibertyError(f"{p}: not UTF-8 text ({e})") from e


def parse_file(path: str | Path) -> Group:
    """The one `library` group of a whole Liberty file (small files: our written libraries)."""
    text = read_text(path)
    groups = parse_text(text, str(path))
    if len(groups) != 1 or groups[0].kind != "library":
        raise LibertyError(f"{path}:1: expected one library group, found {[g.kind for g in groups]}")
    return groups[0]


_CELL_START = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)


def read_header_text(text: str, source: str) -> Group:
    """The library group with everything before its first `cell (`; cells are not read."""
    m = _CELL_START.search(text)
    head = text if m is None else text[: m.start()]
    eof_line = head.count("\n") + 1
    p = _Parser(tokens(head, source), source, eof_line)
    g = p.group("library")
    p.body(g, closed=m is None)
    if m is None and p.peek() is not None:
        raise p.fail(p.peek().line, "text after the library group")
    return g


def find_cell_text(text: str, cell: str, source: str) -> Group:
    """The group `cell ("NAME")`, found by its name in the text and parsed alone."""
    pat = re.compile(r'[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(cell) + r'"?[ \t]*\)[ \t]*\{')
    # str.find on the name, then the whole line checked: a regex over 12 MB costs ~0.2 s a cell
    hits = []
    at = text.find(cell)
    while at >= 0:
        bol = text.rfind("\n", 0, at) + 1
        m = pat.match(text, bol)
        if m is not None and (not hits or hits[-1].start() != m.start()):
            hits.append(m)
        at = text.find(cell, at + len(cell))
    if not hits:
        raise LibertyError(f"{source}: no cell {cell!r}")
    if len(hits) > 1:
        lines = [text.count("\n", 0, h.start()) + 1 for h in hits]
        raise LibertyError(f"{source}: cell {cell!r} defined {len(hits)} times (lines {lines})")
    start = hits[0].start()
    first_line = text.count("\n", 0, start) + 1
    # The tokens stop being read as soon as the cell's closing brace is found.
    p = _Parser(tokens(text, source, first_line, start), source, text.count("\n") + 1)
    g = p.group("cell")
    p.body(g, closed=True)
    return g


def floats(value: Value, where: str, what: str) -> list[float]:
    """Numbers of an index or value string: `("0.01, 0.5, 1.5")` or `(0.01, 0.5)` gives floats."""
    parts: list[str] = []
    items = value if isinstance(value, tuple) else (value,)
    for item in items:
        parts.extend(x for x in re.split(r"[,\s]+", item.strip()) if x != "")
    if not parts:
        raise LibertyError(f"{where}: {what} holds no number")
    out = []
    for x in parts:
        try:
            out.append(float(x))
        except ValueError as e:
            raise LibertyError(f"{where}: {what}: {x!r} is not a number") from e
    return out


def number(value: Value | None, where: str, what: str) -> float:
    """One number from a simple attribute value."""
    if value is None:
        raise LibertyError(f"{where}: missing {what}")
    got = floats(value, where, what)
    if len(got) != 1:
        raise LibertyError(f"{where}: {what} holds {len(got)} numbers, expected one")
    return got[0]
