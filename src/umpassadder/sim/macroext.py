"""A built macro extracted for ngspice: its layout flattened by Magic, then extracted
(``verify.magic_flow.extract(..., flatten=True)``, whose docstring says why flattening
comes first: a hierarchy written flat lost most transistors' source / drain areas; the
8-bit comparison extracts the macro and its OpenROAD placement by the same
``extract_flat``), with
parasitic capacitance (``c``) or resistance and capacitance (``rc``): one subcircuit of
transistors, nodes named by their pin labels' dotted paths (``blk1.x22.Y``, with R the
segments ``blk1.x22.Y.t4``), written with the port-ordered wrapper of the N-bit benches
(``views.cla_extract.port_wrapper``: A0 .. A{n-1}, B0 .. B{n-1}, C0, S0 .. S{n-1}, C{n},
VPWR, VGND), so ``sim.adder32`` runs on it as on the 32-bit designs.  A netlist the bench
cannot trust (``extraction_problems``: a floating body, source / drain areas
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


def extract_flat(top: str, search: list[Path], work: Path, mode: str, bits: int) -> Path:
    """``work/<top>.<mode>.spice``: the layout ``top`` (found along ``search``) flattened,
    extracted (in ``work/magic_<mode>``) and checked fit for the bench, with the
    port-ordered wrapper (module docstring)."""
    from umpassadder.views.cla_extract import port_wrapper
    if mode not in MODES:
        raise UserError(f"unknown extraction mode {mode!r} (choose {', '.join(MODES)})")
    work = Path(work).resolve()
    raw = mf.extract(top, [Path(d) for d in search], ext_file(work, top, mode).parent, mode,
                     flatten=True)
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{top}.{mode}.spice"
    unfit = work / f"{top}.{mode}.unfit.spice"
    tmp = out.with_suffix(".tmp")
    for old in (out, unfit):
        old.unlink(missing_ok=True)
    tmp.write_text(port_wrapper(raw.read_text(), top, bits))
    problems = extraction_problems(tmp)
    if problems:
        tmp.replace(unfit)
        raise CheckFailed(f"{top}: the {mode.upper()} extraction is unfit for the bench "
                          f"({len(problems)} problem(s), first: {problems[0]}; see {unfit})")
    tmp.replace(out)
    log.info("%s: extracted (%s, layout flattened) -> %s", top, mode.upper(), out)
    return out


def extract(name: str, folder: Path, work: Path, mode: str = "rc") -> Path:
    """``work/<name>.<mode>.spice``: the macro built in ``folder``, by ``extract_flat``."""
    info = built_macro(folder, name)
    return extract_flat(name, search_dirs(Path(folder).resolve()), work, mode, int(info["bits"]))


def extraction_problems(netlist: Path) -> list[str]:
    """What makes an extracted netlist unfit for the bench: in any subcircuit, a
    transistor body that no resistor joins to a port of that subcircuit (a floating
    substrate node), or more than half the transistors without source / drain area (their
    junction capacitance lost).  Empty: fit."""
    from umpassadder.sim.extraction import subckt_blocks
    text = Path(netlist).read_text()
    first = next((ln.split()[1] for ln in text.splitlines()
                  if ln.lower().startswith(".subckt ") and len(ln.split()) > 1), None)
    if first is None:
        return [f"{netlist}: no .subckt"]
    blocks, _order = subckt_blocks(Path(netlist), first)
    problems: list[str] = []
    fets = bare = 0
    for name, lines in blocks.items():
        parent: dict[str, str] = {}

        def root(n: str) -> str:
            parent.setdefault(n, n)
            while parent[n] != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n
        rows = [ln.split() for ln in lines[1:]]
        for tok in rows:
            if tok and tok[0][0] in "Rr" and len(tok) >= 3:
                parent[root(tok[1])] = root(tok[2])
        ports = {root(p) for p in lines[0].split()[2:] if "=" not in p}
        for tok in rows:
            if not tok or tok[0][0] not in "Xx" or not any("fet" in t for t in tok):
                continue
            fets += 1
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            if all(float(params.get(k, "0") or 0) == 0 for k in ("ad", "as")):
                bare += 1
            if len(tok) > 4 and root(tok[4]) not in ports:
                problems.append(f"{name} {tok[0]}: body {tok[4]} reaches no port")
    if fets and bare * 2 > fets:
        problems.append(f"{bare} of {fets} transistors have no source / drain area")
    return problems
