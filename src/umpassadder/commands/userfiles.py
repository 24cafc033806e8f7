"""Reading the files a user hands to a command, so that bad input is one clear line.

Every file a sub-command takes from the user (a placement JSON, a built slice's .mag and
.cdl, a Liberty file, the README whose results block ``run`` rewrites, the list of unmet
figures) is read and checked here *before* any tool starts or any output is written.
Each problem raises :class:`~umpassadder.errors.UserError` with a one-line message that
names the file: missing, a folder, unreadable, not text, empty, or malformed (with the
line number where that can be given).

The checks are syntax checks of the subset of each format that this project writes
(Magic .mag, CDL/SPICE netlists, the placement JSON of ``slices/placement.py``); they do
not replace the tools, they stop a broken file before the tools see it.

:func:`staged` is the other half of "nothing half-written": a command writes its reports
into a scratch folder beside the final one and moves them in place only on success.
"""
from __future__ import annotations

import contextlib
import json
import logging
import re
import shutil
import tempfile
from collections.abc import Iterator
from pathlib import Path
from typing import Any

from umpassadder.errors import UserError

log = logging.getLogger(__name__)

TECH = "sky130A"
DEVICE_PREFIX = "sky130_fd_pr__"


# ---------------------------------------------------------------- plain text
def read_text(path: Path, what: str = "file") -> str:
    """The text of a user file; UserError if it is missing, a folder, unreadable, not
    UTF-8 text, or empty."""
    path = Path(path)
    if not path.exists():
        raise UserError(f"{what} {path}: no such file")
    if path.is_dir():
        raise UserError(f"{what} {path} is a folder, not a file")
    try:
        data = path.read_bytes()
    except OSError as exc:
        raise UserError(f"{what} {path}: cannot read ({exc.strerror or exc})") from exc
    if not data.strip():
        raise UserError(f"{what} {path} is empty")
    if b"\0" in data:
        raise UserError(f"{what} {path} is not a text file")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as exc:
        raise UserError(f"{what} {path} is not UTF-8 text (byte {exc.start})") from exc


def require_folder(path: Path, what: str) -> Path:
    """An existing folder given by the user."""
    path = Path(path)
    if not path.exists():
        raise UserError(f"{what} {path}: no such folder")
    if not path.is_dir():
        raise UserError(f"{what} {path} is not a folder")
    return path


def writable_folder(path: Path, what: str) -> Path:
    """An output folder: it may not exist yet, but it must not be a file."""
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise UserError(f"{what} {path} exists and is not a folder")
    return path


# ---------------------------------------------------------------- placement JSON
_INT = (int,)
_NUM = (int, float)

# field -> allowed JSON types; the shape written by slices/placement.py Placement.save
_TOP: dict[str, tuple[type, ...]] = {
    "slice": (str,), "rows": _INT, "width": _INT, "cells": (dict,), "fill": (list,),
    "trunks": (list,), "contacts": (list,), "verticals": (list,), "solver": (str,),
    "status": (str,), "objective": _NUM, "seconds": _NUM, "stats": (dict,),
}
_TOP_OPTIONAL: dict[str, tuple[type, ...]] = {"flipped": (list,)}
_ITEMS: dict[str, dict[str, tuple[tuple[type, ...], bool]]] = {
    # list field -> {key: (types, required)}
    "trunks": {"net": ((str,), True), "row": (_INT, True), "track": (_INT, True),
               "x0": (_INT, True), "x1": (_INT, True), "left_port": ((bool,), False),
               "layer": ((str,), False), "right_port": ((bool,), False)},
    "contacts": {"kind": ((str,), True), "net": ((str,), True), "row": (_INT, True),
                 "col": (_INT, True), "track": (_INT, True),
                 "double": ((int, type(None)), False), "to_track": ((int, type(None)), False),
                 "land_col": ((int, type(None)), False)},
    "verticals": {"net": ((str,), True), "col": (_INT, True), "row_lo": (_INT, True),
                  "row_hi": (_INT, True), "track_lo": (_INT, False),
                  "track_hi": (_INT, False)},
}
from umpassadder.slices.placement import CONTACT_KINDS, LAYERS  # noqa: E402


def _is(value: Any, types: tuple[type, ...]) -> bool:
    # bool is an int in Python but not a number in a placement
    if isinstance(value, bool) and bool not in types:
        return False
    return isinstance(value, types)


def load_json(path: Path, what: str) -> Any:
    """A JSON document from a user file (UserError with line and column if malformed)."""
    text = read_text(path, what)
    try:
        return json.loads(text)
    except json.JSONDecodeError as exc:
        raise UserError(f"{what} {path} is not JSON: {exc.msg} at line {exc.lineno} "
                        f"column {exc.colno}") from exc


def check_placement(path: Path, slice_name: str | None = None) -> dict[str, Any]:
    """Read a saved placement and check its shape (every field, its type and range) and,
    with ``slice_name``, that it belongs to that slice.  Returns the parsed document."""
    what = "placement"
    d = load_json(path, what)

    def bad(msg: str) -> UserError:
        return UserError(f"{what} {path}: {msg}")

    if not isinstance(d, dict):
        raise bad(f"expected a JSON object, found {type(d).__name__}")
    missing = [k for k in _TOP if k not in d]
    if missing:
        raise bad(f"missing field(s) {', '.join(missing)}")
    extra = sorted(set(d) - set(_TOP) - set(_TOP_OPTIONAL))
    if extra:
        raise bad(f"unknown field(s) {', '.join(extra)}")
    for k, types in _TOP.items():
        if not _is(d[k], types):
            raise bad(f"field {k!r} is {type(d[k]).__name__}, expected "
                      f"{' or '.join(t.__name__ for t in types)}")
    if not isinstance(d.get("flipped", []), list):
        raise bad(f"field 'flipped' is {type(d['flipped']).__name__}, expected list")
    for i, f in enumerate(d.get("flipped", [])):
        if not isinstance(f, str) or f not in d["cells"]:
            raise bad(f"flipped[{i}] {f!r} is no placed cell")
    rows, width = d["rows"], d["width"]
    if rows < 1 or width < 1:
        raise bad(f"rows {rows} and width {width} must be at least 1")
    if slice_name is not None and d["slice"] != slice_name:
        raise bad(f"holds a placement of {d['slice']}, not {slice_name}")
    for inst, pos in d["cells"].items():
        if not (isinstance(pos, list) and len(pos) == 2 and all(_is(v, _INT) for v in pos)):
            raise bad(f"cells[{inst!r}] must be [row, column], found {pos!r}")
        if not (0 <= pos[0] < rows and 0 <= pos[1] < width):
            raise bad(f"cells[{inst!r}] = {pos} lies outside {rows} rows x {width} columns")
    from umpassadder.cells import library
    for i, f in enumerate(d["fill"]):
        if not (isinstance(f, list) and len(f) == 3 and isinstance(f[0], str)
                and _is(f[1], _INT) and _is(f[2], _INT)):
            raise bad(f"fill[{i}] must be [cell, row, column], found {f!r}")
        if f[0] not in library.CELL_NAMES:
            raise bad(f"fill[{i}] names unknown cell {f[0]!r}")
        if not (0 <= f[1] < rows and 0 <= f[2] < width):
            raise bad(f"fill[{i}] = {f} lies outside {rows} rows x {width} columns")
    for field, keys in _ITEMS.items():
        for i, item in enumerate(d[field]):
            if not isinstance(item, dict):
                raise bad(f"{field}[{i}] must be an object, found {type(item).__name__}")
            unknown = sorted(set(item) - set(keys))
            if unknown:
                raise bad(f"{field}[{i}] has unknown key(s) {', '.join(unknown)}")
            for key, (types, required) in keys.items():
                if key not in item:
                    if required:
                        raise bad(f"{field}[{i}] lacks {key!r}")
                    continue
                if not _is(item[key], types):
                    raise bad(f"{field}[{i}].{key} is {type(item[key]).__name__}, expected "
                              f"{' or '.join(t.__name__ for t in types)}")
    for i, t in enumerate(d["trunks"]):
        if t.get("layer", "met1") not in LAYERS:
            raise bad(f"trunks[{i}].layer {t['layer']!r} is not one of {', '.join(LAYERS)}")
    for i, c in enumerate(d["contacts"]):
        if c["kind"] not in CONTACT_KINDS:
            raise bad(f"contacts[{i}].kind {c['kind']!r} is not one of {', '.join(CONTACT_KINDS)}")
    for k, v in d["stats"].items():
        if not _is(v, _NUM):
            raise bad(f"stats[{k!r}] is {type(v).__name__}, expected a number")
    return d


def check_placement_fits(path: Path, d: dict[str, Any], rows: int,
                         instances: dict[str, int], nets: set[str]) -> None:
    """A checked placement against the slice's netlist: same rows, the same instances
    in their rows, and only the netlist's nets routed."""
    def bad(msg: str) -> UserError:
        return UserError(f"placement {path}: {msg}")

    if d["rows"] != rows:
        raise bad(f"{d['rows']} rows, the slice has {rows}")
    have, want = set(d["cells"]), set(instances)
    if have != want:
        diff = sorted(want - have)
        raise bad(f"places no instance {diff[0]!r}" if diff else
                  f"places unknown instance {sorted(have - want)[0]!r}")
    for inst, (row, _x) in d["cells"].items():
        if row != instances[inst]:
            raise bad(f"puts {inst} in row {row}, the netlist has it in row {instances[inst]}")
    for field in ("trunks", "contacts", "verticals"):
        for i, item in enumerate(d[field]):
            if item["net"] not in nets:
                raise bad(f"{field}[{i}] routes unknown net {item['net']!r}")


# ---------------------------------------------------------------- Magic .mag
_INT_RE = r"-?\d+"
_MAG_LINE: dict[str, re.Pattern[str]] = {
    "tech": re.compile(r"^tech \S+$"),
    "magscale": re.compile(r"^magscale \d+ \d+$"),
    "timestamp": re.compile(r"^timestamp \d+$"),
    "rect": re.compile(rf"^rect( {_INT_RE}){{4}}$"),
    "box": re.compile(rf"^box( {_INT_RE}){{4}}$"),
    "transform": re.compile(rf"^transform( {_INT_RE}){{6}}$"),
    "use": re.compile(r"^use \S+( +\S+){0,2}$"),
    "array": re.compile(rf"^array( {_INT_RE}){{6}}$"),
    "rlabel": re.compile(rf"^rlabel \S+( \S+)?( {_INT_RE}){{4}} -?\d+ .+$"),
    "flabel": re.compile(rf"^flabel \S+( \S+)?( {_INT_RE}){{4}} -?\d+ .+$"),
    "port": re.compile(r"^port \d+ \S+( \S+)*$"),
    "string": re.compile(r"^string \S+( .*)?$"),
    "parameters": re.compile(r"^parameters \S+.*$"),
}
_SECTION = re.compile(r"^<< (\S+) >>$")


def check_mag(path: Path, search: list[Path] = ()) -> list[str]:
    """Check a Magic .mag (the subset Magic writes and this project draws): the
    ``magic`` header, ``tech sky130A``, one keyword per line with its arguments, and a
    closing ``<< end >>``.  Every ``use``d cell must be a leaf cell of the library or a
    .mag in the file's folder or ``search``.  Returns the used cell names."""
    what = "layout"
    text = read_text(path, what)
    lines = text.splitlines()

    def bad(n: int, msg: str) -> UserError:
        return UserError(f"{what} {path} line {n}: {msg}")

    if lines[0].strip() != "magic":
        raise bad(1, f"expected 'magic', found {lines[0][:40]!r} (not a Magic .mag)")
    uses: list[str] = []
    tech = None
    ended = 0
    for n, raw in enumerate(lines[1:], 2):
        line = raw.rstrip()
        if not line:
            continue
        if ended:
            raise bad(n, "text after '<< end >>'")
        m = _SECTION.match(line)
        if m:
            if m.group(1) == "end":
                ended = n
            continue
        key = line.split()[0]
        pat = _MAG_LINE.get(key)
        if pat is None:
            raise bad(n, f"unknown keyword {key[:30]!r}")
        if not pat.match(line):
            raise bad(n, f"malformed {key!r} line: {line[:60]!r}")
        if key == "tech":
            tech = line.split()[1]
        elif key == "use":
            uses.append(line.split()[1])
    if tech is None:
        raise bad(1, "no 'tech' line")
    if tech != TECH:
        raise bad(2, f"drawn in tech {tech!r}, not {TECH}")
    if not ended:
        raise bad(len(lines), "no closing '<< end >>' (truncated?)")
    from umpassadder.cells import library
    folders = [path.parent, *map(Path, search)]
    for cell in dict.fromkeys(uses):
        if cell in library.CELL_NAMES:
            continue
        if not any((f / f"{cell}.mag").is_file() for f in folders):
            raise UserError(f"{what} {path} uses cell {cell!r}: not a library cell and no "
                            f"{cell}.mag beside it")
    return uses


# ---------------------------------------------------------------- CDL / SPICE netlist
_DOT_OK = {".subckt", ".ends", ".include", ".inc", ".lib", ".endl", ".param", ".global",
           ".end", ".option", ".options"}
_NODES = {"m": 4, "r": 2, "c": 2, "d": 2, "l": 2}


def check_cdl(path: Path) -> dict[str, list[str]]:
    """Check a CDL/SPICE netlist: balanced ``.subckt``/``.ends`` with matching names,
    known dot-commands, device lines with their nodes and model, ``key=value``
    parameters, and every ``X`` instance naming a subcircuit of the file or a kit
    device (``sky130_fd_pr__*``) with as many nodes as that subcircuit has pins.
    Returns subcircuit name -> pins."""
    what = "netlist"
    text = read_text(path, what)

    def bad(n: int, msg: str) -> UserError:
        return UserError(f"{what} {path} line {n}: {msg}")

    # join '+' continuation lines, keeping the number of the first line
    joined: list[tuple[int, str]] = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip() if "$" in raw else raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not joined:
                raise bad(n, "continuation '+' with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + s[1:].strip())
            continue
        joined.append((n, s))
    subckts: dict[str, list[str]] = {}
    calls: list[tuple[int, str, int]] = []       # line, subckt, nodes
    open_sub: tuple[int, str] | None = None
    for n, s in joined:
        tok = s.split()
        head = tok[0].lower()
        if head.startswith("."):
            if head not in _DOT_OK:
                raise bad(n, f"unknown command {tok[0]!r}")
            if head == ".subckt":
                if open_sub:
                    raise bad(n, f".subckt inside .subckt {open_sub[1]} (line {open_sub[0]})")
                if len(tok) < 2:
                    raise bad(n, ".subckt without a name")
                pins = [t for t in tok[2:] if "=" not in t]
                if tok[1] in subckts:
                    raise bad(n, f"subckt {tok[1]} defined twice")
                subckts[tok[1]] = pins
                open_sub = (n, tok[1])
            elif head == ".ends":
                if not open_sub:
                    raise bad(n, ".ends without .subckt")
                if len(tok) > 1 and tok[1] != open_sub[1]:
                    raise bad(n, f".ends {tok[1]} closes .subckt {open_sub[1]}")
                open_sub = None
            continue
        kind = head[0]
        params = [t for t in tok[1:] if "=" in t]
        first_param = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
        if any("=" not in t for t in tok[first_param:]):
            raise bad(n, f"positional field after the parameters: {s[:60]!r}")
        for p in params:
            k, _, v = p.partition("=")
            if not k or not v:
                raise bad(n, f"malformed parameter {p!r}")
        fields = tok[1:first_param]
        if kind == "x":
            if len(fields) < 2:
                raise bad(n, f"instance {tok[0]} needs nodes and a subcircuit name")
            calls.append((n, fields[-1], len(fields) - 1))
        elif kind in _NODES:
            need = _NODES[kind] + (1 if kind in "md" else 0)
            if len(fields) < need:
                raise bad(n, f"device {tok[0]} has {len(fields)} fields, needs {need}")
        else:
            raise bad(n, f"unknown element {tok[0][:30]!r}")
    if open_sub:
        raise bad(open_sub[0], f".subckt {open_sub[1]} has no .ends")
    if not subckts:
        raise UserError(f"{what} {path}: no .subckt")
    for n, name, nodes in calls:
        if name.startswith(DEVICE_PREFIX):
            continue
        if name not in subckts:
            raise bad(n, f"instance of undefined subcircuit {name!r}")
        if nodes != len(subckts[name]):
            raise bad(n, f"{name} takes {len(subckts[name])} pins, the instance gives {nodes}")
    return subckts


# ---------------------------------------------------------------- Liberty
def check_liberty(path: Path) -> None:
    """Read a Liberty file with the project's reader (UserError if malformed)."""
    read_text(path, "Liberty file")
    from umpassadder.views import libread
    libread.parse_liberty(path)


# ---------------------------------------------------------------- built slices
def built_slice(build: Path, name: str, need_cdl: bool = False,
                flat_ok: bool = True) -> Path:
    """The folder of a built slice under a user's ``--build`` (``build`` itself when
    ``flat_ok`` and it holds <name>.mag, else ``build``/<name>), with its .mag, its .cdl
    (when present, or required with ``need_cdl``) and its placement JSON (when present)
    checked."""
    folder = build if flat_ok and (build / f"{name}.mag").exists() else build / name
    mag = folder / f"{name}.mag"
    if not mag.exists():
        where = f"{build} or {build / name}" if flat_ok else str(folder)
        raise UserError(f"no {name}.mag in {where} (run `umpassadder build {name} "
                        f"--out {build}`)")
    check_mag(mag)
    cdl = folder / f"{name}.cdl"
    if need_cdl or cdl.exists():
        subs = check_cdl(cdl)
        if name not in subs:
            raise UserError(f"netlist {cdl} has no .subckt {name}")
    pj = folder / f"{name}.placement.json"
    if pj.exists():
        check_placement(pj, name)
    return folder


# ---------------------------------------------------------------- staged outputs
@contextlib.contextmanager
def staged(final: Path) -> Iterator[Path]:
    """A scratch folder beside ``final``; on success every file written into it is moved
    into ``final`` (replacing files of the same name, keeping the others), on failure
    the scratch folder is removed and ``final`` is left as it was."""
    final = Path(final)
    writable_folder(final, "output folder")
    final.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{final.name}.part_", dir=final.parent))
    try:
        yield tmp
        final.mkdir(parents=True, exist_ok=True)
        for f in sorted(tmp.rglob("*")):
            if f.is_file():
                dest = final / f.relative_to(tmp)
                dest.parent.mkdir(parents=True, exist_ok=True)
                f.replace(dest)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


def writable_file(path: Path, what: str) -> Path:
    """An output file: not a folder, and no file stands where a folder above it must go."""
    path = Path(path)
    if path.is_dir():
        raise UserError(f"{what} {path} is a folder, not a file")
    for parent in path.parents:
        if parent.exists():
            if not parent.is_dir():
                raise UserError(f"{what} {path}: {parent} is not a folder")
            break
    return path


@contextlib.contextmanager
def held_logs() -> Iterator[None]:
    """Hold back the log records written while user input is still being checked: if
    the block raises UserError they are dropped (the user sees the error line alone),
    otherwise they are passed on, in order, when the block ends."""
    root = logging.getLogger()
    held: list[logging.LogRecord] = []
    seen: set[int] = set()

    class _Hold(logging.Filter):
        def filter(self, record: logging.LogRecord) -> bool:
            if id(record) not in seen:
                seen.add(id(record))
                held.append(record)
            return False

    hold = _Hold()
    handlers = list(root.handlers)
    for h in handlers:
        h.addFilter(hold)
    try:
        yield
    except UserError:
        held.clear()
        raise
    finally:
        for h in handlers:
            h.removeFilter(hold)
        for record in held:
            for h in handlers:
                if record.levelno >= h.level:
                    h.handle(record)
