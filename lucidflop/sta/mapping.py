"""Yosys maps a small design onto one of our libraries, and no internal cell may be left over but a latch
while the library holds no latch cell and the glue logic while it holds no gate."""

from __future__ import annotations

import json
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, runs
from ..errors import LucidflopError
from ..liberty.parse import Group, parse_file
from . import render

DESIGN = Path("tests/cases/mapping/registers.v")
STATE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
REGISTER_GROUPS = ("ff", "latch", "ff_bank", "latch_bank")
FLOP_PREFIXES = ("$_DFF", "$_SDFF", "$_ALDFF")
LATCH_TYPES = ("$_DLATCH_P_", "$_DLATCH_N_")
_INTERNAL_TYPE = re.compile(r"\$_[A-Z0-9_]+_")
# ABC's reason when it will not map onto a library, printed to Yosys's stderr
_ABC_REFUSAL = re.compile(r"Library with only \d+ cell classes cannot be used")


class MappingError(LucidflopError):
    """Yosys could not map the design onto a library, or left an internal cell in it."""


@dataclass
class Mapping:
    liberty: Path
    cells: dict[str, int]
    area: float
    registers: list[tuple[str, str]]  # (register bits, library cell)
    folder: Path
    # (register bits, internal cell type) of each latch left unmapped because the library holds no latch cell
    gaps: list[tuple[str, str]] = field(default_factory=list)
    # internal cell type -> count of the glue left unmapped because the library holds no gate
    glue: dict[str, int] = field(default_factory=dict)


def is_combinational(cell: Group) -> bool:
    if any(cell.subgroups(kind) for kind in STATE_GROUPS):
        return False
    return any(pin.simple("direction") == "output" and pin.simple("function") is not None
               for pin in cell.subgroups("pin"))


def has_gates(library: Group) -> bool:
    return any(is_combinational(cell) for cell in library.subgroups("cell"))


def latch_cells(library: Group) -> list[str]:
    return [cell.args[0] for cell in library.subgroups("cell") if cell.subgroups("latch")]


def set_aside(cell_type: str) -> str:
    return "$__kept" + cell_type[1:]


def script(library: Group, liberty: Path, design: Path, top: str) -> str:
    # abc warns that it cannot convert a library without a gate, so its line is left empty for flops alone
    abc = f'abc -liberty "{liberty}"' if has_gates(library) else ""
    # dfflibmap stops on a latch that the library has no cell for, even outside its selection, so for a
    # library with no latch cell the plain latches get a type of our own around it
    aside = back = ""
    if not latch_cells(library):
        aside = "\n".join(f"chtype -map {t} {set_aside(t)}" for t in LATCH_TYPES)
        back = "\n".join(f"chtype -map {set_aside(t)} {t}" for t in LATCH_TYPES)
    return render("map", design=design, top=top, liberty=liberty, abc=abc, set_aside=aside, put_back=back)


def cell_kind(cell_type: str) -> str:
    if cell_type.startswith("$_DLATCH"):
        return "unmapped latch"
    return "unmapped flop" if cell_type.startswith(FLOP_PREFIXES) else "unmapped cell"


def is_glue(cell_type: str) -> bool:
    return bool(_INTERNAL_TYPE.fullmatch(cell_type)) and cell_kind(cell_type) == "unmapped cell"


def check_log(text: str, liberty: Path) -> None:
    # dfflibmap lists every type the library lacks as "unmapped dff/dlatch cell", which is no failure
    problems = [line for line in text.splitlines() if line.startswith(("Warning:", "ERROR"))]
    if problems:
        raise MappingError(f"{liberty}: yosys log holds {len(problems)} warning or error line(s), "
                           f"first: {problems[0].strip()}")


def yosys_failure(returncode: int, log: str, stderr: str, liberty: Path) -> MappingError:
    errors = [line.strip() for line in (log + "\n" + stderr).splitlines() if line.startswith("ERROR")]
    if not errors:
        return MappingError(f"{liberty}: yosys exit {returncode} with no ERROR line")
    refused = _ABC_REFUSAL.search(stderr) or _ABC_REFUSAL.search(log)
    if refused:
        return MappingError(f"{liberty}: yosys exit {returncode}: ABC maps onto no library with fewer than three "
                            f"gate functions and refuses this one: {refused.group()} ({errors[0]})")
    found = _INTERNAL_TYPE.search(errors[0])
    what = f"{cell_kind(found.group())} {found.group()}: " if found else ""
    return MappingError(f"{liberty}: yosys exit {returncode}: {what}{errors[0]}")


def stat_cells(data: object, liberty: Path, gaps: tuple[str, ...] = (),
               labels: dict[str, list[str]] | None = None, glue: bool = False,
               library_cells: set[str] | None = None) -> tuple[dict[str, int], float, dict[str, int]]:
    """Library cell counts, area and the internal cells left as gaps, from stat -json's design entry.

    An internal cell may stay if its type is in gaps, or if it is glue and glue is set. labels names the
    registers of each internal cell type for the error. A cell type that is not in library_cells fails."""
    try:
        design = data["design"]
        counts = dict(design["num_cells_by_type"])
        area = float(design["area"])
    except (TypeError, KeyError, ValueError) as e:
        raise MappingError(f"{liberty}: stat.json lacks the design's num_cells_by_type or area ({e!r})") from e
    if not all(isinstance(n, int) and n > 0 for n in counts.values()):
        raise MappingError(f"{liberty}: stat.json holds a cell count that is no positive integer: {counts}")
    if not counts:
        raise MappingError(f"{liberty}: the mapped design holds no cell")

    allowed = {t for t in counts if t in gaps or (glue and is_glue(t))}
    left = sorted(t for t in counts if t.startswith("$") and t not in allowed)
    if left:
        labels = labels or {}
        named = ", ".join(f"{cell_kind(t)} {t} x{counts[t]}" + (f" ({', '.join(labels[t])})" if labels.get(t) else "")
                          for t in left)
        raise MappingError(f"{liberty}: internal cells left after mapping: {named}")
    if library_cells is not None:
        foreign = sorted(t for t in counts if not t.startswith("$") and t not in library_cells)
        if foreign:
            raise MappingError(f"{liberty}: the mapped design holds cells that the library does not: "
                               + ", ".join(f"{t} x{counts[t]}" for t in foreign))
    return ({t: n for t, n in counts.items() if t not in allowed}, area,
            {t: counts[t] for t in sorted(allowed)})


def read_json(path: Path, liberty: Path) -> object:
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise MappingError(f"{liberty}: yosys output {path} is missing or not JSON ({e})") from e


def _natural(text: str) -> list:
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def registers(netlist: dict, top: str, library: Group) -> list[tuple[str, str]]:
    """(register bits, cell type) for every register cell of the library and every internal flop or latch,
    named by the nets its outputs drive."""
    outputs = {}
    for cell in library.subgroups("cell"):
        if any(cell.subgroups(kind) for kind in REGISTER_GROUPS):
            outputs[cell.args[0]] = [pin.args[0] for pin in cell.subgroups("pin")
                                     if pin.simple("direction") == "output"]
    module = netlist["modules"][top]
    ports = set(module.get("ports", {}))

    # bit number -> public net names, register names ahead of ports
    names: dict[int, list[str]] = {}
    for name in sorted(module["netnames"], key=lambda n: (n in ports, _natural(n))):
        net = module["netnames"][name]
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        offset, upto = net.get("offset", 0), net.get("upto", 0)
        for i, bit in enumerate(bits):
            if isinstance(bit, int):
                index = offset + (len(bits) - 1 - i if upto else i)
                names.setdefault(bit, []).append(name if len(bits) == 1 else f"{name}[{index}]")

    found = []
    for cell in module["cells"].values():
        pins = outputs.get(cell["type"])
        if pins is None and cell["type"].startswith(FLOP_PREFIXES + ("$_DLATCH",)):
            pins = ["Q"]
        if pins is None:
            continue
        bits = [bit for pin in pins for bit in cell["connections"].get(pin, [])]
        label = ", ".join(dict.fromkeys(n for bit in bits for n in names.get(bit, []))) or "(unnamed)"
        found.append((label, cell["type"]))
    return sorted(found, key=lambda row: _natural(row[0]))


def run(liberty: Path, design: Path = DESIGN, top: str | None = None, root: Path | None = None) -> Mapping:
    """Map the design in root/LIBERTY_STEM/, root by default the command's run folder; top defaults to the
    design file's stem."""
    liberty, design = Path(liberty), Path(design)
    top = top or design.stem
    for path, what in ((liberty, "Liberty file"), (design, "design file")):
        if not path.is_file():
            raise MappingError(f"missing {what} {path}")
    yosys = kit.tool("yosys")
    library = parse_file(liberty)

    folder = (root if root is not None else runs.folder()) / liberty.stem
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "map.ys").write_text(script(library, liberty.resolve(), design.resolve(), top))

    # abc hangs when its temporary folder has a long name
    env = {**kit.tool_env(folder / "home"), "TMPDIR": "/tmp"}
    done = subprocess.run([yosys, "-q", "-l", "yosys.log", "map.ys"], cwd=folder, env=env,
                          capture_output=True, text=True)
    log_path = folder / "yosys.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if not log and done.returncode == 0:
        raise MappingError(f"{liberty}: yosys wrote no log {log_path}")
    try:
        if done.returncode != 0:
            raise yosys_failure(done.returncode, log, done.stderr, liberty)
        check_log(log, liberty)
        try:
            found = registers(read_json(folder / "netlist.json", liberty), top, library)
        except (KeyError, TypeError, AttributeError) as e:
            raise MappingError(f"{liberty}: {folder / 'netlist.json'} lacks {e!r}") from e
        labels: dict[str, list[str]] = {}
        for bits, cell_type in found:
            labels.setdefault(cell_type, []).append(bits)
        gaps = () if latch_cells(library) else LATCH_TYPES
        names = {cell.args[0] for cell in library.subgroups("cell")}
        counts, area, kept = stat_cells(read_json(folder / "stat.json", liberty), liberty, gaps, labels,
                                        glue=not has_gates(library), library_cells=names)
    except MappingError as e:
        # the run folder stays for a failed command that names it
        raise MappingError(f"{e} (log {log_path})") from e
    mapped = [(bits, t) for bits, t in found if not t.startswith("$")]
    left = [(bits, t) for bits, t in found if t in gaps]
    glue = {t: n for t, n in kept.items() if is_glue(t)}
    return Mapping(liberty, counts, area, mapped, folder, left, glue)
