"""The process kit as it lies under $PDK_ROOT: model lib, cell netlists, shipped Liberty header, LEF.

Nothing here is copied into the repository; paths are resolved at run time. A missing $PDK_ROOT, file or
tool is a KitError with one line naming it.
"""

from __future__ import annotations

import hashlib
import itertools
import os
import re
import shutil
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from .errors import LucidflopError

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
NETLISTS = ("plain", "extracted")


class KitError(LucidflopError):
    """A kit file, variable or tool is missing."""


@dataclass(frozen=True)
class Corner:
    name: str
    section: str  # section of sky130.lib.spice
    vdd: float
    temp_c: float


# Corner now: tt. The next release's ss_100C_1v60 and ff_n40C_1v95 stand in signoff/pending.
CORNERS = {"tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.8, 25.0)}


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("$PDK_ROOT is not set: it must name the folder that holds sky130A")
    root = Path(value)
    if not (root / KIT).is_dir():
        raise KitError(f"$PDK_ROOT={value} holds no {KIT} folder")
    return root


def _must(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"missing {what}: {path}")
    return path


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise KitError(f"unknown corner {name}; built: {', '.join(CORNERS)}")
    return CORNERS[name]


def model_lib() -> Path:
    return _must(pdk_root() / KIT / "libs.tech/combined/sky130.lib.spice", "model lib")


def plain_netlist() -> Path:
    return _must(pdk_root() / KIT / f"libs.ref/{LIBRARY}/spice/{LIBRARY}.spice", "cell netlists")


def extracted_netlist(cell: str, root: Path | None = None) -> Path:
    """build/extracted/CELL.spice, written by `signoff extract signoff/extracted.toml CELL`."""
    path = (root or Path.cwd()) / "build/extracted" / f"{cell}.spice"
    if not path.is_file():
        raise KitError(
            f"missing extracted netlist {path}: run `signoff extract signoff/extracted.toml {cell}`"
        )
    return path


def netlist(kind: str, cell: str, root: Path | None = None) -> Path:
    if kind == "plain":
        return plain_netlist()
    if kind == "extracted":
        return extracted_netlist(cell, root)
    raise KitError(f"unknown netlist kind {kind!r}: plain or extracted")


def shipped_liberty(corner_name: str = "tt_025C_1v80") -> Path:
    return _must(
        pdk_root() / KIT / f"libs.ref/{LIBRARY}/lib/{LIBRARY}__{corner_name}.lib", "shipped Liberty"
    )


def lef() -> Path:
    return _must(pdk_root() / KIT / f"libs.ref/{LIBRARY}/lef/{LIBRARY}.lef", "cell LEF")


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise KitError(f"missing tool: {name} is not on PATH")
    return path


# Dropped from a tool's environment: with them Yosys would keep its history under the user's
# $XDG_STATE_HOME, and readline (in ngspice) would read the user's $INPUTRC.
_USER_FILES = ("XDG_CONFIG_HOME", "XDG_STATE_HOME", "XDG_DATA_HOME", "XDG_CACHE_HOME", "INPUTRC")


def tool_env(home: Path) -> dict[str, str]:
    """The environment of ngspice and Yosys, with HOME at `home` (made here) inside the run folder.

    A tool must write nothing into the user's home folder and read nothing of the user's there, so that
    two users get the same run. OpenSTA gets it too, with -no_init, which keeps it from sourcing ~/.sta."""
    home = Path(home).resolve()
    home.mkdir(parents=True, exist_ok=True)
    env = {k: v for k, v in os.environ.items() if k not in _USER_FILES}
    env["HOME"] = str(home)
    return env


_INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.I)


def section_files(lib: Path, section: str) -> list[Path]:
    """Every file that `.lib LIB SECTION` reads, in reading order (includes followed recursively)."""
    text = lib.read_text(errors="replace").splitlines()
    start = [i for i, line in enumerate(text) if line.strip().lower() == f".lib {section}"]
    if not start:
        raise KitError(f"section {section} not found in {lib}")
    files: list[Path] = [lib]
    for line in text[start[0] + 1 :]:
        if line.strip().lower().startswith(".endl"):
            break
        m = _INCLUDE.match(line)
        if m:
            _follow(lib.parent / m.group(1), files)
    return files


def _follow(path: Path, files: list[Path]) -> None:
    path = Path(os.path.normpath(path))
    if path in files:
        return
    _must(path, "model file")
    files.append(path)
    for line in path.read_text(errors="replace").splitlines():
        m = _INCLUDE.match(line)
        if m:
            _follow(path.parent / m.group(1), files)


@cache
def _fingerprint(lib: str, section: str) -> str:
    h = hashlib.sha256()
    for f in section_files(Path(lib), section):
        h.update(f.name.encode())
        h.update(hashlib.sha256(f.read_bytes()).digest())
    return h.hexdigest()


def fingerprint(section: str = "tt") -> str:
    """sha256 over the content of every model file that section `section` reads."""
    return _fingerprint(str(model_lib()), section)


def file_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def subckt_ports(path: Path, cell: str) -> list[str]:
    """Port order of `.subckt CELL ...` in a netlist file (continuation lines joined)."""
    lines = Path(path).read_text(errors="replace").splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            ports = tok[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                ports += lines[j][1:].split()
                j += 1
            return [p for p in ports if "=" not in p]
    raise KitError(f"no .subckt {cell} in {path}")


_TWO_NODES = {"c", "r", "l", "d"}


def subckt_inner_nodes(path: Path, cell: str) -> list[str]:
    """Every node of `.subckt CELL` that is not a port, sorted: the nodes of each X line (the tokens
    before its first `name=value`, less the subcircuit name), of M (4) and of C, R, L, D (2). Another
    element kind, a line with too few nodes or a body without `.ends` raises."""
    lines = Path(path).read_text(errors="replace").splitlines()
    joined: list[str] = []
    for line in lines:
        if line.lstrip().startswith("*"):
            continue  # a continuation after a comment continues the element line before it
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports = {p.lower() for p in subckt_ports(path, cell)}
    start = next(i for i, line in enumerate(joined)
                 if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell)
    nodes: set[str] = set()
    for line in joined[start + 1:]:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".ends":
            return sorted(n for n in nodes if n.lower() not in ports and n != "0")
        kind = head[0]
        if kind == "x":
            words = list(itertools.takewhile(lambda t: "=" not in t, tok[1:]))
            found = words[:-1]  # the last word names the subcircuit
        elif kind == "m":
            found = tok[1:5]
        elif kind in _TWO_NODES:
            found = tok[1:3]
        else:
            raise KitError(f"{path}: {cell}: unparsed element line {line.strip()!r}")
        if len(found) < (4 if kind == "m" else 2) or any("=" in t for t in found):
            raise KitError(f"{path}: {cell}: unparsed element line {line.strip()!r}")
        nodes.update(found)
    raise KitError(f"{path}: {cell}: no .ends after .subckt")
