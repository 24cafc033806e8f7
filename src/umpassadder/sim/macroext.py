"""A built macro extracted for ngspice: its layout flattened by Magic, then extracted
(``verify.magic_flow.extract(..., flatten=True)``, as the 8-bit comparison's
``macros.placed.extract_flattened`` does; that docstring says why flattening comes
first: a hierarchy written flat lost most transistors' source / drain areas), with
parasitic capacitance (``c``) or resistance and capacitance (``rc``): one subcircuit of
transistors, nodes named by their pin labels' dotted paths (``blk1.x22.Y``, with R the
segments ``blk1.x22.Y.t4``), written with the port-ordered wrapper of the N-bit benches
(``views.cla_extract.port_wrapper``: A0 .. A{n-1}, B0 .. B{n-1}, C0, S0 .. S{n-1}, C{n},
VPWR, VGND), so ``sim.adder32`` runs on it as on the 32-bit designs.  A netlist the bench
cannot trust (``macros.placed.extraction_faults``: a floating body, source / drain areas
lost) stops here (CheckFailed) and is left as ``<name>.<mode>.unfit.spice``."""
from __future__ import annotations

import json
import logging
from pathlib import Path

from umpassadder.errors import CheckFailed, UserError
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


def ext_file(work: Path, name: str, mode: str = "rc") -> Path:
    """The flattened layout's .ext that ``extract`` left under ``work`` (every label on
    each node: its ``equiv`` lines)."""
    return Path(work).resolve() / f"magic_{mode}" / f"{name}.ext"


def extract(name: str, folder: Path, work: Path, mode: str = "rc") -> Path:
    """``work/<name>.<mode>.spice``: the macro in ``folder`` flattened, extracted and
    checked fit for the bench, with the wrapper (module docstring)."""
    from umpassadder.macros.placed import extraction_faults
    from umpassadder.views.cla_extract import port_wrapper
    if mode not in MODES:
        raise UserError(f"unknown extraction mode {mode!r} (choose {', '.join(MODES)})")
    info = built_macro(folder, name)
    work = Path(work).resolve()
    raw = mf.extract(name, search_dirs(Path(folder).resolve()),
                     ext_file(work, name, mode).parent, mode, flatten=True)
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{name}.{mode}.spice"
    unfit = work / f"{name}.{mode}.unfit.spice"
    tmp = out.with_suffix(".tmp")
    for old in (out, unfit):
        old.unlink(missing_ok=True)
    tmp.write_text(port_wrapper(raw.read_text(), name, int(info["bits"])))
    faults = extraction_faults(tmp)
    if faults:
        tmp.replace(unfit)
        raise CheckFailed(f"{name}: the {mode.upper()} extraction is unfit for the bench "
                          f"({len(faults)} fault(s), first: {faults[0]}; see {unfit})")
    tmp.replace(out)
    log.info("%s: extracted (%s, layout flattened) -> %s", name, mode.upper(), out)
    return out
