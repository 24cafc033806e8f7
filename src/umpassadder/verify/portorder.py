"""One port order per cell, slice and macro, read back from every view and compared.

netgen matches a top cell's pins by name, so a schematic whose subcircuit line has two
ports swapped still passes LVS, while every SPICE instance connects by position: a user
instantiating that subcircuit gets two nets crossed.  The order is part of the contract
and stated once: a cell's in ``cells.library.pin_order``, a slice's in
``slices.cdl.slice_ports`` (its mapped netlist's), a macro's in
``macros.tile.macro_ports``.  Each view is read back here and compared with it:

  cdl        the ``.subckt`` line of the schematic (``+`` continuations joined)
  layout     the ``.subckt`` line of Magic's extraction (LVS mode): the label port numbers
  tree cdl / tree spice   the subcircuit in ``lib/umpa_hv/cdl`` and ``spice``
  lef        the PIN order of the MACRO in the tree's LEF (``views.lefdata.parse_lef``)
  verilog    the module's port list with ``USE_POWER_PINS`` defined
  liberty    the cell's ``pin`` and ``pg_pin`` groups in file order, every corner's file

A view that cannot be read (no such file, no subcircuit line, no module or one cut
short, no cell) fails the check: it is never passed over.
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path
from typing import Callable, Sequence

from umpassadder.errors import CheckFailed, UserError
from umpassadder.verify.result import CheckResult

CHECK = "port-order"
DEFINES = ("USE_POWER_PINS",)      # the Verilog macros defined when a module's ports are read

View = tuple[str, Callable[[], list[str]]]     # (what, reader of its port order)


# ---------------------------------------------------------------- readers
def spice_ports(path: Path, name: str) -> list[str]:
    """The ports of ``.subckt name`` in a CDL or SPICE file (continuation lines joined,
    parameters ``k=v`` left out); the subcircuit must end with ``.ends``."""
    from umpassadder.slices.cdl import spice_lines
    lines = spice_lines(_read(path))
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            if not any(t.split()[0].lower() == ".ends" for t in lines[i + 1:]):
                raise CheckFailed(f"{path}: .subckt {name} has no .ends")
            return [t for t in tok[2:] if "=" not in t]
    raise CheckFailed(f"{path}: no .subckt {name} line")


def _stamp(path: Path) -> tuple[str, int, int]:
    """A file's key for the caches below: a changed file is read again."""
    try:
        st = Path(path).stat()
    except OSError as exc:
        raise CheckFailed(f"cannot read {path}: {exc.strerror or exc}") from None
    return str(Path(path).resolve()), st.st_mtime_ns, st.st_size


@lru_cache(maxsize=16)
def _lef_pins(key: tuple[str, int, int]) -> dict[str, list[str]]:
    from umpassadder.views.lefdata import parse_lef
    try:
        macros = parse_lef(_read(Path(key[0])), key[0])
    except UserError as exc:
        raise CheckFailed(str(exc)) from None
    return {name: [p.name for p in m.pins] for name, m in macros.items()}


def lef_ports(path: Path, name: str) -> list[str]:
    """The PIN names of ``MACRO name`` in a LEF file, in file order."""
    pins = _lef_pins(_stamp(path))
    if name not in pins:
        raise CheckFailed(f"{path}: no MACRO {name}")
    return list(pins[name])


def _preprocess(text: str, where: str) -> str:
    """Verilog text without comments, with the ```ifdef`` / ```ifndef`` / ```else`` /
    ```endif`` lines resolved for DEFINES."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    out: list[str] = []
    stack: list[bool] = []
    for line in text.splitlines():
        line = line.split("//", 1)[0]
        tok = line.split()
        if tok and tok[0] in ("`ifdef", "`ifndef"):
            if len(tok) < 2:
                raise CheckFailed(f"{where}: {tok[0]} without a macro name")
            stack.append((tok[1] in DEFINES) == (tok[0] == "`ifdef"))
        elif tok and tok[0] == "`else":
            if not stack:
                raise CheckFailed(f"{where}: `else without `ifdef")
            stack[-1] = not stack[-1]
        elif tok and tok[0] == "`endif":
            if not stack:
                raise CheckFailed(f"{where}: `endif without `ifdef")
            stack.pop()
        elif all(stack):
            out.append(line)
    if stack:
        raise CheckFailed(f"{where}: `ifdef without `endif")
    return "\n".join(out)


def verilog_ports(path: Path, name: str) -> list[str]:
    """The port list of ``module name`` in a Verilog file, with DEFINES defined; the module
    must close its port list and end with ``endmodule``."""
    text = _preprocess(_read(path), str(path))
    m = re.search(rf"\bmodule\s+{re.escape(name)}\b", text)
    if not m:
        raise CheckFailed(f"{path}: no module {name}")
    head = re.match(r"\s*(#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text[m.end():], re.S)
    if not head:
        raise CheckFailed(f"{path}: module {name} has no complete port list")
    body = re.split(r"\bmodule\b", text[m.end() + head.end():], maxsplit=1)[0]
    if not re.search(r"\bendmodule\b", body):
        raise CheckFailed(f"{path}: module {name} does not end with endmodule")
    ports = []
    for item in head.group(2).split(","):
        # the name is the last identifier (after a range of an ANSI declaration)
        tok = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", item.rsplit("]", 1)[-1])
        if not tok:
            raise CheckFailed(f"{path}: module {name}: an empty port in its list")
        ports.append(tok[-1])
    return ports


@lru_cache(maxsize=64)
def _liberty_pins(key: tuple[str, int, int]) -> dict[str, list[list[str]]]:
    from umpassadder.views.libread import parse_liberty
    try:
        lib = parse_liberty(Path(key[0]))
    except UserError as exc:
        raise CheckFailed(str(exc)) from None
    out: dict[str, list[list[str]]] = {}
    for cell in lib.find("cell"):
        out.setdefault(cell.args[0] if cell.args else "", []).append(
            [g.args[0] for g in cell.groups if g.kind in ("pin", "pg_pin") and g.args])
    return out


def liberty_ports(path: Path, name: str) -> list[str]:
    """The ``pin`` and ``pg_pin`` groups of ``cell (name)`` in a Liberty file, in file order."""
    if not Path(path).is_file():
        raise CheckFailed(f"no {path}")
    cells = _liberty_pins(_stamp(path)).get(name, [])
    if len(cells) != 1:
        raise CheckFailed(f"{path}: {len(cells)} cells {name}")
    return list(cells[0])


def _read(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise CheckFailed(f"cannot read {path}: {exc.strerror or exc}") from None


# ---------------------------------------------------------------- the views of an item
def design_views(name: str, cdl: Path, extracted: Path) -> list[View]:
    """The schematic's and the layout's orders of ``name``."""
    return [("cdl", lambda: spice_ports(cdl, name)),
            ("layout", lambda: spice_ports(extracted, name))]


def tree_views(name: str, tree: Path | None = None) -> list[View]:
    """The orders of ``name`` in the shipped tree (``tree``: another copy of it): its
    subcircuit in cdl/ and spice/, its LEF macro, its Verilog module and its cell in every
    corner's Liberty (a leaf cell or a named slice; nothing for anything else, a macro)."""
    from umpassadder.cells import library
    from umpassadder.libpaths import (LIB_NAME, LIBRARY_CDL, LIBRARY_LEF, TREE, TREE_LIB,
                                      TREE_VERILOG)
    from umpassadder.slices.slice import SLICE_NAMES
    from umpassadder.views import liberty as lib
    from umpassadder.views import slice_liberty as slib
    root = Path(tree or TREE)

    def at(path: Path) -> Path:                # the same file in the tree at ``root``
        return root / path.relative_to(TREE)
    libdir = at(TREE_LIB)
    if name in library.CELL_NAMES:
        vfile = at(TREE_VERILOG / f"{LIB_NAME}.v")
        libs = [lib.lib_path(c, libdir) for c in lib.CORNERS]
    elif name in SLICE_NAMES:
        vfile = at(TREE_VERILOG / f"{name}.v")
        libs = [slib.slice_lib_path(name, c, libdir) for c in lib.CORNERS]
    else:
        return []
    cdl, lef, spice = at(LIBRARY_CDL), at(LIBRARY_LEF), root / "spice" / f"{LIB_NAME}.spice"
    views: list[View] = [("tree cdl", lambda: spice_ports(cdl, name)),
                         ("tree spice", lambda: spice_ports(spice, name)),
                         ("lef", lambda: lef_ports(lef, name)),
                         ("verilog", lambda: verilog_ports(vfile, name))]
    views += [(f"liberty {f.name}", lambda f=f: liberty_ports(f, name)) for f in libs]
    return views


# ---------------------------------------------------------------- the verdict
def difference(want: Sequence[str], got: Sequence[str]) -> str | None:
    """The first difference of ``got`` from ``want`` in words (None: the same order)."""
    want, got = list(want), list(got)
    if want == got:
        return None
    i = next((k for k, (a, b) in enumerate(zip(want, got)) if a != b), min(len(want), len(got)))
    if i >= len(got):
        return f"ends after {len(got)} ports, where the contract goes on with {want[i]}"
    if i >= len(want):
        return f"has {len(got) - len(want)} port(s) past the contract's end, first {got[i]}"
    return f"port {i + 1} is {got[i]} where the contract has {want[i]}"


def check(item: str, contract: Sequence[str], views: list[View]) -> CheckResult:
    """Every view's order against ``contract``: one verdict, the first view that differs
    (or cannot be read) named in one line."""
    if not views:
        return CheckResult(CHECK, item, False, "no view to compare with the contract")
    for what, read in views:
        try:
            got = read()
        except CheckFailed as exc:
            return CheckResult(CHECK, item, False, f"port order: {what} unreadable: {exc}")
        diff = difference(contract, got)
        if diff:
            return CheckResult(CHECK, item, False,
                               f"port order: {what} {diff} ({what}: {' '.join(got)}; "
                               f"contract: {' '.join(contract)})")
    return CheckResult(CHECK, item, True, f"port order {' '.join(contract)} in "
                       f"{', '.join(w for w, _ in views)}", figures={"views": len(views)})


def check_cell(name: str, cdl: Path, extracted: Path, tree: Path | None = None) -> CheckResult:
    """A leaf cell: the given schematic, its extraction and the tree's views (``tree``:
    another copy of the tree) against ``library.pin_order``."""
    from umpassadder.cells import library
    return check(name, library.pin_order(name), design_views(name, cdl, extracted)
                 + tree_views(name, tree))


def check_top(name: str, contract: Sequence[str], cdl: Path, extracted: Path,
              tree: Path | None = None) -> CheckResult:
    """A slice or a macro: the given schematic, its extraction and (a named slice) the
    tree's views against ``contract``."""
    return check(name, contract, design_views(name, cdl, extracted) + tree_views(name, tree))
