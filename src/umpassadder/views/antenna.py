"""The pins' antenna areas against the drawn layout.

The library LEF states, per signal pin, ANTENNAGATEAREA (gate area the pin's net drives)
and ANTENNADIFFAREA (diffusion area on the pin's net).  A cell's are written from the
cell generator's own bookkeeping (``CellBuilder.antenna_gate`` / ``antenna_diff``) and
checked here against the layout, measured independently; a slice port's are measured
on the slice's flattened layout (:func:`slice_areas`) and checked against it and against
the cells': the sum over the cell pins its net reaches (``lef.slice_antenna_sums``) must
give the same gate area and no less diffusion (two cells the placer made share a
diffusion hold it once: csa4_nmos A3 has 0.8745 um^2, the sum 1.2375).

Measured: Magic extracts the layout (``extract all``, no parasitics; a slice flattened
first, so that its ports' nets carry the cells' devices) and its ``.ext`` gives

* every device with its gate node and its channel length and width: the gate area of a
  pin is the sum of L x W over the devices whose gate is the pin's node;
* every node with its area per resistance class: the diffusion area of a pin is the sum
  of its node's areas in the diffusion classes of the kit's extraction style (the
  ``resist`` classes on the active plane that hold a diffusion type and are not a
  diffusion resistor: ndiff, pdiff, mvndiff, mvpdiff and their taps).

A pin passes when both values agree with the LEF to its printed precision (0.0001 um^2).
"""
from __future__ import annotations

import logging
import re
import shlex
from dataclasses import dataclass
from pathlib import Path

from umpassadder import tools
from umpassadder.cells import library
from umpassadder.errors import CheckFailed
from umpassadder.verify.result import CheckResult
from umpassadder.views.lefdata import LefMacro, parse_lef

log = logging.getLogger(__name__)

TOL_UM2 = 0.5e-4          # the LEF prints 4 decimals


@dataclass(frozen=True)
class Measured:
    """Gate and diffusion area (um^2) on one node of an extracted cell."""

    gate: float
    diff: float


def diffusion_classes(tech: Path | None = None) -> list[int]:
    """Indices of the diffusion resistance classes in the default ngspice extract style
    of the kit's Magic tech file (the order of the ``resist`` lines = the order of the
    area/perimeter pairs on a ``node`` line of a ``.ext``)."""
    path = tech or tools.TECH / "magic" / f"{tools.PDK}.tech"
    text = tools.pdk_file(path).read_text()
    ext = text[text.index("\nextract"):]
    i = ext.index("\nvariants (),")
    j = ext.index("\nvariants", i + 1)
    classes = [ln.split()[1] for ln in ext[i:j].splitlines() if ln.split()[:1] == ["resist"]]
    out = [k for k, c in enumerate(classes)
           if "diff" in c and "diffres" not in c and c.endswith("/active")]
    if not out:
        raise CheckFailed(f"{path}: no diffusion resistance class in its extract section")
    return out


def parse_ext(text: str, diff_classes: list[int]) -> dict[str, Measured]:
    """Per node of a flat cell's ``.ext``: gate area of the devices it gates and its
    diffusion area, um^2 (lengths in the file's ``scale`` unit, 1e-8 um each)."""
    unit = None
    gate: dict[str, float] = {}
    diff: dict[str, float] = {}
    for line in text.splitlines():
        tok = shlex.split(line) if line.startswith(("device", "node")) else line.split()
        if not tok:
            continue
        if tok[0] == "scale":
            unit = float(tok[3]) * 1e-8
        elif tok[0] == "node":
            pairs = [float(v) for v in tok[7::2]]
            diff[tok[1]] = sum(pairs[k] for k in diff_classes if k < len(pairs))
        elif tok[0] == "device":
            par = dict(t.split("=", 1) for t in tok if re.fullmatch(r"[lw]=\d+", t))
            if "l" not in par or "w" not in par:
                continue
            rest = tok[max(k for k, t in enumerate(tok) if "=" in t) + 1:]
            g = rest[1]                     # substrate node, then the gate terminal
            gate[g] = gate.get(g, 0.0) + int(par["l"]) * int(par["w"])
    if unit is None:
        raise CheckFailed("the .ext file has no scale line")
    return {n: Measured(round(gate.get(n, 0.0) * unit * unit, 6),
                        round(diff.get(n, 0.0) * unit * unit, 6))
            for n in set(gate) | set(diff)}


def extract_ext(name: str, search: list[Path], work: Path, flat: bool = False) -> Path:
    """Magic's ``.ext`` of cell ``name`` (found along ``search``), written into ``work``;
    ``flat``: of a flattened copy (a slice: its nets with the cells' devices and
    diffusion on them)."""
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    top = f"{name}_flat" if flat else name
    ext = work / f"{top}.ext"
    if ext.exists():
        ext.unlink()
    script = [*(f"addpath {d.resolve()}" for d in search), f"load {name}"]
    if flat:
        script += [f"flatten {top}", f"load {top}"]
    script += ["extract path .", "extract no capacitance", "extract no coupling",
               "extract no resistance", "extract all"]
    tools.magic("\n".join(script), work, log_name=f"{top}_ext.log")
    if not ext.exists():
        raise CheckFailed(f"Magic wrote no {ext} (see {work}/{top}_ext.log)")
    return ext


def check_macro(m: LefMacro, measured: dict[str, Measured]) -> CheckResult:
    """Every signal pin's ANTENNAGATEAREA / ANTENNADIFFAREA against the extracted layout."""
    problems, n = [], 0
    for p in m.pins:
        if p.use != "SIGNAL":
            continue
        n += 1
        got = measured.get(p.name, Measured(0.0, 0.0))
        for what, lef, real in (("ANTENNAGATEAREA", p.gate_area, got.gate),
                                ("ANTENNADIFFAREA", p.diff_area, got.diff)):
            if lef is None:
                problems.append(f"pin {p.name} has no {what}")
            elif abs(lef - real) > TOL_UM2:
                problems.append(f"pin {p.name} {what} {lef:.4f} != layout {real:.4f} um^2")
    ok = not problems
    detail = (f"{n} signal pins: gate and diffusion areas = the extracted layout" if ok
              else f"{len(problems)} problems: " + "; ".join(problems[:4]))
    return CheckResult("lef-antenna", m.name, ok, detail, figures={"problems": len(problems)})


def check_lef_antenna(lef: Path, work: Path, names: tuple[str, ...] = library.CELL_NAMES
                      ) -> list[CheckResult]:
    """The antenna areas of every named cell macro of ``lef`` against its layout."""
    macros = parse_lef(lef.read_text(), str(lef))
    classes = diffusion_classes()
    out = []
    for name in names:
        if name not in macros:
            out.append(CheckResult("lef-antenna", name, False, f"{lef} has no MACRO {name}"))
            continue
        ext = extract_ext(name, [library.spec(name).folder], work / name)
        out.append(check_macro(macros[name], parse_ext(ext.read_text(), classes)))
    return out


def slice_areas(name: str, search: list[Path], work: Path) -> dict[str, tuple[float, float]]:
    """(gate, diffusion) um^2 of every port of slice ``name`` (found along ``search``),
    measured on its flattened layout, rounded to the LEF's 4 decimals."""
    from umpassadder.slices.slice import Slice
    ext = extract_ext(name, search, work / name, flat=True)
    got = parse_ext(ext.read_text(), diffusion_classes())
    zero = Measured(0.0, 0.0)
    return {p.name: (round(got.get(p.name, zero).gate, 4), round(got.get(p.name, zero).diff, 4))
            for p in Slice.from_name(name).netlist.ports}


def check_slice_antenna(lef: Path, name: str, search: list[Path], work: Path) -> CheckResult:
    """A slice macro's port antenna areas against its flattened layout (found along
    ``search``), and against the cells': the gate area must equal the sum over the cell
    pins the port's net reaches, the diffusion area must not exceed that sum (cells that
    share a diffusion hold it once) nor be zero where the sum is not."""
    from umpassadder.views.lef import slice_antenna_sums
    macros = parse_lef(lef.read_text(), str(lef))
    if name not in macros:
        return CheckResult("lef-antenna", name, False, f"{lef} has no MACRO {name}")
    ext = extract_ext(name, search, work / name, flat=True)
    res = check_macro(macros[name], parse_ext(ext.read_text(), diffusion_classes()))
    problems = [] if res.ok else [res.detail]
    sums = slice_antenna_sums(name)
    for p in macros[name].pins:
        if p.use != "SIGNAL":
            continue
        gate, diff = sums.get(p.name, (0.0, 0.0))
        if p.gate_area is None or abs(p.gate_area - gate) > TOL_UM2:
            problems.append(f"pin {p.name} ANTENNAGATEAREA {p.gate_area} != the cells' {gate:.4f}")
        if p.diff_area is None or p.diff_area > diff + TOL_UM2 or (diff > 0) != (p.diff_area > 0):
            problems.append(f"pin {p.name} ANTENNADIFFAREA {p.diff_area} outside (0, the "
                          f"cells' {diff:.4f}]")
    if not problems:
        return res
    return CheckResult("lef-antenna", name, False, "; ".join(problems[:4]),
                       figures={"problems": len(problems)})
