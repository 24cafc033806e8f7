"""A built macro extracted for ngspice: Magic on its top cell, written flat (one
subcircuit of transistors, nodes named by their path such as ``blk1/x31/D0``: the block
is one cell placed at every block, and hierarchical output left parent capacitors on
block nodes that the block's subcircuit does not export -- a floating node, and ngspice
found no operating point), with parasitic capacitance (``c``) or resistance and
capacitance (``rc``), written with the port-ordered wrapper
of the N-bit benches (``views.cla_extract.port_wrapper``: A0 .. A{n-1}, B0 .. B{n-1},
C0, S0 .. S{n-1}, C{n}, VPWR, VGND), so ``sim.adder32`` runs on it as on the 32-bit
designs."""
from __future__ import annotations

import json
import logging
from pathlib import Path

from umpassadder.errors import UserError
from umpassadder.verify import magic_flow as mf
from umpassadder.verify.slice_checks import search_dirs

log = logging.getLogger(__name__)

MODES = ("c", "rc")


def built_macro(folder: Path, name: str) -> dict:
    """The summary ``Macro.write`` left in ``folder`` (its .mag must be there too)."""
    folder = Path(folder)
    summary = folder / f"{name}.macro.json"
    if not (folder / f"{name}.mag").is_file() or not summary.is_file():
        raise UserError(f"no built macro {name} in {folder} (umpassadder build {name})")
    try:
        return json.loads(summary.read_text())
    except ValueError as exc:
        raise UserError(f"{summary}: not a macro summary ({exc})") from None


def extract(name: str, folder: Path, work: Path, mode: str = "rc") -> Path:
    """``work/<name>.<mode>.spice``: the macro in ``folder`` extracted, with the wrapper."""
    from umpassadder.views.cla_extract import port_wrapper
    if mode not in MODES:
        raise UserError(f"unknown extraction mode {mode!r} (choose {', '.join(MODES)})")
    info = built_macro(folder, name)
    work = Path(work).resolve()
    raw = mf.extract(name, search_dirs(Path(folder).resolve()), work / f"magic_{mode}", mode,
                     flat=True)
    out = work / f"{name}.{mode}.spice"
    tmp = out.with_suffix(".tmp")
    tmp.write_text(port_wrapper(raw.read_text(), name, int(info["bits"])))
    tmp.replace(out)
    log.info("%s: extracted (%s) -> %s", name, mode.upper(), out)
    return out
