"""OpenSTA times a small design on one library read alone; any warning, and any catalogue arc of a cell in
the design that the library lacks, fails (design review U9)."""

from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells, kit, runs
from ..errors import LucidflopError
from . import arcs, render_tcl

DESIGN = Path("tests/cases/pipe3.v")
SDC = Path("tests/cases/pipe3.sdc")
TOP = "pipe3"
_SLACK = re.compile(r"^\s*(-?[0-9.]+|-?INF)\s+slack \((MET|VIOLATED)\)", re.M)
_WORST = re.compile(r"^worst slack (min|max) (\S+)$", re.M)


class TimingError(LucidflopError):
    """OpenSTA could not time the design, or its report holds no path to judge."""


@dataclass
class TimedPath:
    kind: str  # min or max
    start: str
    end: str
    slack: float
    text: str


@dataclass
class Timing:
    liberty: Path
    setup: TimedPath  # the worst max path, as report_checks prints it
    hold: TimedPath  # the worst min path
    hold_slack: float  # report_worst_slack -min
    cells: list[str]
    problems: list[str]  # OpenSTA's warning and error lines
    missing: list[str]  # catalogue arcs that the library does not cover, a line each
    folder: Path
    outside: list[str] = field(default_factory=list)  # cells that the catalogue lacks

    @property
    def passed(self) -> bool:
        return not self.problems and not self.missing


def warning_lines(log: str) -> list[str]:
    return [line.strip() for line in log.splitlines() if line.startswith(("Warning", "Error"))]


def section(log: str, name: str) -> str:
    """The text after the marker line `lucidflop NAME` up to the next marker."""
    lines = log.splitlines()
    marker = f"lucidflop {name}"
    if marker not in lines:
        raise TimingError(f"OpenSTA's output lacks the line {marker!r}")
    body = []
    for line in lines[lines.index(marker) + 1:]:
        if line.startswith("lucidflop "):
            break
        body.append(line)
    return "\n".join(body)


def paths(report: str) -> list[TimedPath]:
    """Each path of a report_checks text."""
    found = []
    for block in re.split(r"^(?=Startpoint: )", report, flags=re.M):
        if not block.startswith("Startpoint: "):
            continue
        kind = re.search(r"^Path Type: (\w+)", block, re.M)
        slack = _SLACK.search(block)
        end = re.search(r"^Endpoint: (\S+)", block, re.M)
        if not (kind and slack and end):
            raise TimingError(f"report_checks path without a path type, endpoint or slack: {block.splitlines()[0]}")
        start = block.split()[1]
        found.append(TimedPath(kind.group(1), start, end.group(1), float(slack.group(1)), block.rstrip()))
    return found


def worst(found: list[TimedPath], kind: str, design: Path) -> TimedPath:
    mine = [p for p in found if p.kind == kind]
    if not mine:
        what = "setup" if kind == "max" else "hold"
        raise TimingError(f"{design}: report_checks found no {what} path")
    return min(mine, key=lambda p: p.slack)


def compare(used: list[str], liberty: Path, catalogue: dict[str, cells.Cell]) -> tuple[list[str], list[str]]:
    """(arcs missing, a line each; cells outside the catalogue) for the library cells the design uses."""
    library = arcs.Library(liberty)
    missing, outside = [], []
    for name in used:
        cell = catalogue.get(name)
        if cell is None:
            outside.append(name)
            continue
        group = library.cell(name)
        for arc, why in arcs.lacking(cell, None if group is None else arcs.written(group)):
            kinds = [kind for kind, _ in arc.left_out]
            note = (f" (cells.toml leaves it out of the {' and '.join(kinds)} "
                    f"{'libraries' if len(kinds) > 1 else 'library'})" if kinds else "")
            missing.append(f"{name} {arc.name} {arc.timing_type}: {why}{note}")
    return missing, outside


def run(liberty: Path, design: Path = DESIGN, sdc: Path = SDC, top: str = TOP, root: Path | None = None,
        catalogue: dict[str, cells.Cell] | None = None) -> Timing:
    """Time the design in root/LIBERTY_STEM/, root by default the command's run folder."""
    liberty, design, sdc = Path(liberty), Path(design), Path(sdc)
    for path, what in ((liberty, "Liberty file"), (design, "design file"), (sdc, "SDC file")):
        if not path.is_file():
            raise TimingError(f"missing {what} {path}")
    sta = kit.tool("sta")

    folder = (root if root is not None else runs.folder()) / liberty.stem
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "timing.tcl").write_text(render_tcl("timing", liberty=liberty.resolve(), design=design.resolve(),
                                                  sdc=sdc.resolve(), top=top))

    # -no_init keeps OpenSTA from sourcing ~/.sta
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "timing.tcl"], cwd=folder,
                          env=kit.tool_env(folder / "home"), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    log_path = folder / "sta.log"
    log_path.write_text(done.stdout)
    found = warning_lines(done.stdout)
    try:
        if done.returncode != 0:
            errors = [line for line in found if line.startswith("Error")]
            raise TimingError(f"{liberty}: OpenSTA exit {done.returncode}: "
                              f"{errors[0] if errors else 'no Error line'}")
        used = sorted(line.removeprefix("lucidflop cell ") for line in done.stdout.splitlines()
                      if line.startswith("lucidflop cell "))
        report = paths(section(done.stdout, "paths"))
        setup, hold = worst(report, "max", design), worst(report, "min", design)
        slacks = dict(_WORST.findall(section(done.stdout, "slack")))
        if "min" not in slacks:
            raise TimingError("report_worst_slack -min printed no slack")
    except TimingError as e:
        # the run folder stays for a failed command that names it
        raise TimingError(f"{e} (log {log_path})") from e
    missing, outside = compare(used, liberty, catalogue if catalogue is not None else cells.load())
    return Timing(liberty, setup, hold, float(slacks["min"]), used, found, missing, folder, outside)
