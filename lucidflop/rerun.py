"""`lucidflop lib --from-figures FILE --rerun SAMPLE`: committed points solved again (T8 to T10)."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import cells, figures, kit
from .build import comb_group, delay_record, probe_start, pulse_point, with_retries
from .errors import LucidflopError
from .records import run_id
from .spice import Cache, kept_session, ngspice_version, run_jobs
from .sweep import comb, flop, level, table
from .sweep.context import Context

TOLERANCE_PS = 0.1
NS, PF, PS = 1e-9, 1e-12, 1e-12

_DELAY_KEYS = {"netlist", "cell", "pin", "related_pin", "related_ns", "load_pf"}
_CONSTRAINT_KEYS = {"netlist", "cell", "pin", "related_pin", "timing_type", "table", "related_ns", "constrained_ns"}
_PULSE_KEYS = {"netlist", "cell", "pin", "related_pin", "table", "related_ns"}
_RARE_KEYS = {"netlist", "rule"}


class RerunError(LucidflopError):
    """A sample that can't be read or names what the figures lack, or a re-run value off its committed one."""


# ----------------------------------------------------------------------------------- the sample

@dataclass(frozen=True)
class Entry:
    kind: str  # 'delay' | 'constraint' | 'pulse'
    netlist: str
    cell: str
    pin: str
    related_pin: str
    timing_type: str | None
    table: str | None
    related_ns: float
    second: float  # load_pf of a delay point, constrained_ns of a constraint point, 0 for a pulse width
    timing_sense: str | None = None  # a combinational delay's group, where its arc has two

    def __str__(self) -> str:
        if self.kind == "pulse":
            return f"{self.cell} {self.pin} min_pulse_width {self.table} at {self.related_ns:g} ns"
        if self.kind == "delay":
            sense = f" {self.timing_sense}" if self.timing_sense else ""
            return (f"{self.cell} {self.related_pin}->{self.pin}{sense} delay at ({self.related_ns:g} ns, "
                    f"{self.second:g} pF)")
        return (f"{self.cell} {self.pin} {self.timing_type} {self.table} at ({self.related_ns:g} ns, "
                f"{self.second:g} ns)")


@dataclass(frozen=True)
class Sample:
    entries: list[Entry]
    rules: list[tuple[str, str]]  # (netlist, rule)


def _number(v, where: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise RerunError(f"{where}: {v!r} is not a number")
    return float(v)


def read_sample(path: Path) -> Sample:
    try:
        raw = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise RerunError(f"sample {path}: {exc}") from exc
    unknown = set(raw) - {"delay", "constraint", "pulse", "rare"}
    if unknown or not raw.get("delay") and not raw.get("constraint"):
        raise RerunError(f"sample {path}: holds [[delay]], [[constraint]], [[pulse]] and [[rare]] lists only, and "
                         f"at least one point (found {sorted(raw)})")
    entries = []
    for kind, keys in (("delay", _DELAY_KEYS), ("constraint", _CONSTRAINT_KEYS), ("pulse", _PULSE_KEYS)):
        rows = raw.get(kind, [])
        if not isinstance(rows, list):
            raise RerunError(f"sample {path}: {kind} must be a [[{kind}]] list")
        for n, r in enumerate(rows, 1):
            where = f"sample {path}: {kind} {n}"
            optional = {"timing_sense"} if kind == "delay" else set()
            if not isinstance(r, dict) or not keys <= set(r) <= keys | optional:
                raise RerunError(f"{where} must hold exactly {sorted(keys)}"
                                 + (f" and may hold {sorted(optional)}" if optional else ""))
            if r["netlist"] not in kit.NETLISTS:
                raise RerunError(f"{where}: netlist {r['netlist']!r} is neither of {', '.join(kit.NETLISTS)}")
            second = {"delay": "load_pf", "constraint": "constrained_ns"}.get(kind)
            entries.append(Entry(
                kind, r["netlist"], str(r["cell"]), str(r["pin"]), str(r["related_pin"]),
                "min_pulse_width" if kind == "pulse" else r.get("timing_type"), r.get("table"),
                _number(r["related_ns"], where), 0.0 if second is None else _number(r[second], where),
                r.get("timing_sense")))
    rules = []
    for n, r in enumerate(raw.get("rare", []), 1):
        where = f"sample {path}: rare {n}"
        if not isinstance(r, dict) or set(r) != _RARE_KEYS or r["rule"] not in RULES:
            raise RerunError(f"{where} must hold exactly {sorted(_RARE_KEYS)}, rule one of {sorted(RULES)}")
        if r["netlist"] not in kit.NETLISTS:
            raise RerunError(f"{where}: netlist {r['netlist']!r} is neither of {', '.join(kit.NETLISTS)}")
        rules.append((r["netlist"], r["rule"]))
    return Sample(entries, rules)


def _same(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15)


def _find(fig: dict, e: Entry) -> dict:
    """The record an entry names; a cell, table or point that the figures lack fails with one line."""
    if e.cell not in figures.cells_of(fig):
        raise RerunError(f"sample names {e}, but the figures of {fig['library']} hold no cell {e.cell}")
    if e.kind == "delay":
        rs = [r for r in figures.of(fig, "delay", e.cell) if r["pin"] == e.pin and r["related_pin"] == e.related_pin
              and (e.timing_sense is None or r.get("timing_sense") == e.timing_sense)]
        if not rs:
            raise RerunError(f"sample names {e}, but the figures hold no {e.related_pin}->{e.pin} delays of {e.cell}")
        found = [r for r in rs if _same(r["related_ns"], e.related_ns) and _same(r["load_pf"], e.second)]
    elif e.kind == "pulse":
        tid = (e.cell, e.pin, e.related_pin, e.timing_type, e.table)
        if not any(figures.table_id(t) == tid for t in figures.of(fig, "pulse_table", e.cell)):
            raise RerunError(f"sample names {e}, but the figures hold no such table")
        found = [r for r in figures.of(fig, "pulse", e.cell)
                 if figures.table_id(r) == tid and _same(r["related_ns"], e.related_ns)]
    else:
        tid = (e.cell, e.pin, e.related_pin, e.timing_type, e.table)
        if not any(figures.table_id(t) == tid for t in figures.of(fig, "constraint_table", e.cell)):
            raise RerunError(f"sample names {e}, but the figures hold no such table")
        found = [r for r in figures.of(fig, "constraint", e.cell) if figures.table_id(r) == tid
                 and _same(r["related_ns"], e.related_ns) and _same(r["constrained_ns"], e.second)]
    if len(found) != 1:
        raise RerunError(f"sample names {e}, but the figures hold {len(found)} records of that point")
    return found[0]


# --------------------------------------------------------------------------------- rare branches

def _widened(r: dict) -> tuple[float, tuple]:
    """The widest bracket of a record whose warm start did not hold, and a fixed tie order."""
    widths = [s["bracket_ps"][1] - s["bracket_ps"][0] for s in r["states"] if s.get("widened", 0) > 0]
    return (max(widths) if widths else -1.0), (figures.table_id(r), r["related_ns"], r["constrained_ns"])


def widest_widened_bracket(fig: dict) -> dict | None:
    """The constraint record with the widest bracket among the searches whose warm start had to widen.
    Ties go to the least (table id, related, constrained) in sorted order."""
    found = [r for r in figures.of(fig, "constraint") if _widened(r)[0] >= 0]
    if not found:
        return None
    return min(found, key=lambda r: (-_widened(r)[0], _widened(r)[1]))


def first_unsettled_probe(fig: dict) -> dict | None:
    """The least constraint record, by sorted (table id, related, constrained), whose search met an
    unsettled probe."""
    found = [r for r in figures.of(fig, "constraint") if any(s.get("unsettled", 0) > 0 for s in r["states"])]
    return min(found, key=lambda r: (figures.table_id(r), r["related_ns"], r["constrained_ns"])) if found else None


def first_retried_step(fig: dict) -> dict | None:
    """The least constraint record, by sorted (table id, related, constrained), one of whose states
    needed a change of the "Timestep too small" ladder."""
    found = [r for r in figures.of(fig, "constraint") if any(s.get("retries") for s in r["states"])]
    return min(found, key=lambda r: (figures.table_id(r), r["related_ns"], r["constrained_ns"])) if found else None


RULES = {"widest_widened_bracket": widest_widened_bracket, "first_unsettled_probe": first_unsettled_probe,
         "first_retried_step": first_retried_step}


def _entry_of(netlist: str, r: dict) -> Entry:
    return Entry("constraint", netlist, r["cell"], r["pin"], r["related_pin"], r["timing_type"], r["table"],
                 r["related_ns"], r["constrained_ns"])


def select(fig: dict, sample: Sample) -> list[tuple[Entry, str, dict]]:
    """(entry, why, committed record) of every point to solve again on the figures' netlist; a rule
    that picks nothing gives (None, rule, None), and one that picks a listed point names it again."""
    netlist = fig["inputs"]["netlist"]
    out = [(e, "listed", _find(fig, e)) for e in sample.entries if e.netlist == netlist]
    for rule_netlist, rule in sample.rules:
        if rule_netlist != netlist:
            continue
        r = RULES[rule](fig)
        if r is None:
            out.append((None, rule, None))
        elif not any(rec is r for _, _, rec in out):
            out.append((_entry_of(netlist, r), rule, r))
        else:
            out.append((_entry_of(netlist, r), f"{rule}, listed already", None))
    if not any(rec is not None for _, _, rec in out):
        raise RerunError(f"the sample names no point on the {netlist} netlist")
    return out


# ------------------------------------------------------------------------------------ the re-run

@dataclass(frozen=True)
class Job:
    netlist_kind: str
    corner: str
    root: str
    entry: Entry
    committed: dict
    table_record: dict  # the constraint_table of a constraint point, the delay_arc of a delay point
    force: str | None = None  # a change of the ladder made to every step (make bench-retry)


def run_job(job: Job, run_dir: Path) -> dict:
    e = job.entry
    ctx = Context(cells.get(e.cell), kit.corner(job.corner), job.netlist_kind, Path(job.root), force=job.force)
    cache = Cache.of_project(Path(job.root))
    s = kept_session((ctx.tran_deck(), str(run_dir)), lambda: ctx.session(run_dir, f"rerun_{job.netlist_kind}"))
    c = job.committed
    if e.kind == "pulse":
        tab = job.table_record
        got = with_retries(ctx, lambda: pulse_point(ctx, s, cache, tuple(tab["kinds"]), c["related_ns"] * NS,
                                                    tab["load_pf"] * PF))
        return {"point": {**{k: c[k] for k in ("record", *figures.TABLE_KEYS, "related_ns")}, **got}}
    if e.kind == "delay":
        # the build's own arithmetic: slew and load from the grid's numbers
        if ctx.cell.state_group == "combinational":
            group = comb_group(ctx.cell, c["pin"], c["related_pin"], c["timing_sense"])
            got = with_retries(ctx, lambda: comb.arc_point(ctx, s, cache, group, c["related_ns"] * NS,
                                                           c["load_pf"] * PF))
        elif ctx.cell.state_group in level.GROUPS:
            got = with_retries(ctx, lambda: level.arc_point(ctx, s, cache, job.table_record["timing_type"],
                                                            c["related_pin"], c["related_ns"] * NS, c["load_pf"] * PF))
        else:
            got = with_retries(ctx, lambda: flop.arc_point(ctx, s, cache, job.table_record["timing_type"],
                                                           c["related_ns"] * NS, c["load_pf"] * PF))
        arc_id = {k: c[k] for k in ("cell", "pin", "related_pin", "timing_sense") if k in c}
        return {"point": delay_record(arc_id, c["related_ns"], c["load_pf"], got)}
    tab = job.table_record
    key = table.TableKey(tab["pin"], tab["kind"], tab["edge"])
    related_s, load_f = c["related_ns"] * NS, tab["load_pf"] * PF
    refs, ref_records = table.column_references(ctx, s, cache, key, related_s, reference_y_ns(ctx.cell, c, tab) * NS,
                                                load_f)
    warm = {st["state"]: (st["warm_s"][0], st["warm_s"][1]) for st in c["states"] if "warm_s" in st}
    starts = {st["state"]: (st["search_start_s"][0], st["search_start_s"][1]) for st in c["states"]
              if st.get("search_start_s")}
    fresh = table.solve_point(ctx, s, cache, key, related_s, c["constrained_ns"] * NS, load_f, refs, warm,
                              full=c["all_states_searched"], starts=starts)
    labels = {st["state"]: st.get("start") for st in c["states"]}
    for st in fresh["states"]:
        if "start" not in st and labels.get(st["state"]) is not None:
            st["start"] = labels[st["state"]]
    tid = {k: c[k] for k in figures.TABLE_KEYS}
    fresh = {"record": "constraint", **tid, **fresh, "related_ns": c["related_ns"],
             "constrained_ns": c["constrained_ns"]}
    return {"point": fresh, "references": ref_records}


@dataclass
class Row:
    """One figure of a re-run point against its committed value."""

    point: str
    what: str  # a state's name, 'reference STATE', or a delay figure
    committed: float | None
    fresh: float | None
    unit: str = "ps"
    probes: tuple[int | None, int | None] | None = None  # (committed, re-run) of a state's search
    same: bool | None = None  # a row of the ladder's changes: whether the re-run met the committed ones

    @property
    def move_ps(self) -> float | None:
        if self.same is not None or self.committed is None or self.fresh is None:
            return None
        scale = 1e3 if self.unit == "ns" else 1.0
        return abs(self.fresh - self.committed) * scale

    @property
    def ok(self) -> bool:
        if self.same is not None:
            return self.same
        return self.move_ps is not None and self.move_ps <= TOLERANCE_PS


def compare_retries(point: str, what: str, committed: dict | None, fresh: dict | None) -> list[Row]:
    """A row where either record met the "Timestep too small" ladder: the re-run must meet the very
    changes that the committed record names, in order."""
    a = (committed or {}).get("retries", [])
    b = (fresh or {}).get("retries", [])
    if not a and not b:
        return []
    return [Row(point, f"{what} changes", len(a), len(b), unit="changes", same=a == b)]


def _state_value(st: dict) -> tuple[str, float]:
    if "value_ps" in st:
        return "searched", st["value_ps"]
    return "passed at", st["at_most_ps"]


def compare_constraint(point: str, committed: dict, fresh: dict) -> list[Row]:
    """Every state's value of a point, each by its own kind: a searched value against a searched one,
    the value a state passed at once against the same (a state whose kind changed has no match)."""
    old = {st["state"]: st for st in committed["states"]}
    new = {st["state"]: st for st in fresh["states"]}
    rows = []
    for name in sorted(set(old) | set(new)):
        a, b = old.get(name), new.get(name)
        ka, va = _state_value(a) if a else (None, None)
        kb, vb = _state_value(b) if b else (None, None)
        what = f"{name} ({ka or kb})" if ka == kb else f"{name} ({ka} then {kb})"
        rows.append(Row(point, what, va, vb if ka == kb else None,
                        probes=(a and a.get("probes"), b and b.get("probes"))))
        rows += compare_retries(point, name, a, b)
    return rows


def compare_references(point: str, committed: dict[str, dict], fresh: dict[str, dict]) -> list[Row]:
    rows = []
    for name in sorted(set(committed) | set(fresh)):
        a, b = committed.get(name), fresh.get(name)
        rows.append(Row(point, f"reference {name}", a and figures.reference_ps(a), b and figures.reference_ps(b)))
        rows += compare_retries(point, f"reference {name}", a, b)
    return rows


def compare_delay(point: str, committed: dict, fresh: dict) -> list[Row]:
    """Each table figure of a delay point (cell_rise_ns, ...), the committed record's and the re-run's,
    and each data path's own where the cell has more than one."""
    names = sorted(k for k in set(committed) | set(fresh) if k.endswith("_ns") and k != "related_ns")
    rows = [Row(point, f[:-3], committed.get(f), fresh.get(f), unit="ns") for f in names]
    rows += compare_retries(point, "delay", committed, fresh)
    old, new = committed.get("side_states", {}), fresh.get("side_states", {})
    for path in sorted(set(old) | set(new)):
        a, b = old.get(path, {}), new.get(path, {})
        rows += [Row(point, f"{f[:-3]} {path}", a.get(f), b.get(f), unit="ns") for f in sorted(set(a) | set(b))]
    return rows


def reference_y_ns(c: cells.Cell, r: dict, tab: dict) -> float:
    """The constrained slew a point's references are taken at: a latch's own D slew, else the column's
    first index."""
    return r["constrained_ns"] if c.state_group == "latch" else tab["index_2_ns"][0]


def _column_references(fig: dict, r: dict, tab: dict) -> dict[str, dict]:
    tid = figures.table_id(r)
    y = reference_y_ns(cells.get(r["cell"]), r, tab)
    return {ref["state"]: ref for ref in figures.of(fig, "reference") if figures.table_id(ref) == tid
            and ref["related_ns"] == r["related_ns"] and ref["constrained_ns"] == y}


def _check_inputs(fig: dict, root: Path) -> None:
    """The kit, ngspice, the probe start and every netlist must be the ones the figures were measured with."""
    inputs = fig["inputs"]
    corner = kit.corner(inputs["corner"])
    if inputs["kit_fingerprint"] != kit.fingerprint(corner.section):
        raise RerunError("the kit's models differ from those the figures were measured with")
    if inputs["ngspice"] != ngspice_version():
        raise RerunError(f"ngspice is {ngspice_version()}, the figures were measured with {inputs['ngspice']}")
    if inputs.get("probe_start") != probe_start():
        raise RerunError(f"the figures' probes started {inputs.get('probe_start')!r}, today's start "
                         f"{probe_start()!r}; rebuild with make lib")
    for c in figures.of(fig, "cell"):
        path = kit.netlist(inputs["netlist"], c["cell"], root)
        if kit.file_digest(path) != c["netlist_sha256"]:
            raise RerunError(f"{path} differs from the netlist {c['cell']} was measured on "
                             f"(sha256 {c['netlist_sha256'][:16]}); rebuild with make lib")


def rerun(fig: dict, sample_path: Path, root: Path | None = None, workers: int | None = None,
          force: str | None = None) -> tuple[dict, list[Row], list[tuple[Entry, str]]]:
    """The figures with the sample's new values in place, the comparison rows (check_rows judges them),
    and the points re-run with the reason each was taken. force: a change of the ladder made to every
    step (make bench-retry), whose rows then measure that change."""
    root = (root or Path.cwd()).resolve()
    figures.check(fig)
    chosen = select(fig, read_sample(sample_path))
    _check_inputs(fig, root)
    tables = {figures.table_id(t): t for t in figures.of(fig, "constraint_table") + figures.of(fig, "pulse_table")}
    # a combinational arc's two groups apart by their sense, which their delay records carry
    arcs = {(a["cell"], a["pin"], a["related_pin"], a["timing_sense"] if cells.get(a["cell"]).state_group ==
             "combinational" else None): a for a in figures.of(fig, "delay_arc")}
    jobs = [Job(fig["inputs"]["netlist"], fig["inputs"]["corner"], str(root), e, rec,
                arcs[(e.cell, e.pin, e.related_pin, rec.get("timing_sense"))] if e.kind == "delay"
                else tables[figures.table_id(rec)], force)
            for e, _, rec in chosen if rec is not None]
    results = run_jobs(run_job, jobs, workers=workers, desc=f"re-run {fig['inputs']['netlist']} sample")
    records = list(fig["records"])
    place = {id(r): n for n, r in enumerate(records)}
    rows: list[Row] = []
    for job, res in zip(jobs, results):
        name, c = str(job.entry), job.committed
        if job.entry.kind == "pulse":
            old, new = c["kinds"], res["point"]["kinds"]
            rows += [Row(name, k, old.get(k, {}).get("value_ps"), new.get(k, {}).get("value_ps"),
                         probes=(old.get(k, {}).get("probes"), new.get(k, {}).get("probes")))
                     for k in sorted(set(old) | set(new))]
            rows += compare_retries(name, "pulse", c, res["point"])
        elif job.entry.kind == "delay":
            rows += compare_delay(name, c, res["point"])
        else:
            committed_refs = _column_references(fig, c, job.table_record)
            rows += compare_references(name, committed_refs, res["references"])
            rows += compare_constraint(name, c, res["point"])
            for state, ref in committed_refs.items():
                if state in res["references"]:
                    records[place[id(ref)]] = {**ref, **res["references"][state]}
        records[place[id(c)]] = res["point"]
    rid = run_id("rerun", {"figures": fig["run_id"], "sample": Path(sample_path).read_text(),
                           "points": [str(j.entry) for j in jobs]})
    worst = max((r.move_ps for r in rows if r.move_ps is not None), default=None)
    note = {"record": "rerun", "run_id": rid, "sample": str(sample_path), "points": len(jobs),
            "worst_move_ps": worst, "tolerance_ps": TOLERANCE_PS}
    return {**fig, "records": records + [note]}, rows, [(e, why) for e, why, _ in chosen]


def check_rows(rows: list[Row]) -> None:
    """Every re-run figure within TOLERANCE_PS of its committed value, each state by its own kind."""
    bad = [r for r in rows if not r.ok]
    if bad:
        lines = "; ".join(f"{r.point}, {r.what}: committed {r.committed}, re-run {r.fresh}" for r in bad[:6])
        raise RerunError(f"{len(bad)} re-run figures are off their committed values by more than "
                         f"{TOLERANCE_PS:g} ps, changed kind, or met other changes of the \"Timestep too small\" "
                         f"ladder: {lines}")
