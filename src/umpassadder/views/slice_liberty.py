"""Liberty timing models of the 4-bit slices, extracted by OpenSTA from the cell Liberty.

Method: for one slice and corner, ``sta`` (batch) reads the corner's cell library
(``umpa_hv_<corner>_3v30.lib``), reads the slice's structural Verilog
(``views.sta.write_verilog``, one instance per placed cell), links it, sets the input
transition of every input port, and runs OpenSTA's ``write_timing_model`` (extracted
timing model).  The result is ``views/liberty/<slice>_<corner>_3v30.lib``: library
``<slice>_<corner>_3v30``, one cell named like the slice (= the LEF macro in
``views/lef/<slice>.lef``), one combinational arc per input -> output pair that has a path.

Conditions and limits (stated in the library's ``comment`` as well):
  * input transition ``views.sta.INPUT_SLEW_NS`` (0.15 ns, a grid point of the cell
    tables) at every input port.  The model's tables have a single index, the output load
    (the load grid of the cell libraries, 2-80 fF); the delay holds for that input
    transition only -- a slower driver in front of the macro is *not* modelled;
  * no wire parasitics inside the slice: the internal nets carry only the input-pin
    capacitances of the cells they drive (no SPEF/RC is read);
  * the cell arcs are NLDM from our own characterisation, with that library's limits
    (docs/liberty.md): chains of pass cells driven from a data input are optimistic;
  * input pin capacitance is what OpenSTA sums over the cell pins on the port net; output
    pins carry 0 capacitance; no power, no pg_pins, no functions (a timing-only macro);
  * area is replaced by the LEF macro's SIZE (OpenSTA writes the sum of the cell areas,
    which leaves out taps, fill and the routing channel of the abstract).

Post-processing (deterministic output): OpenSTA 3.1.0 writes ``area : x`` without its
semicolon; that line is rewritten with the LEF area and ``;``.  The empty ``comment`` is
replaced by the conditions above; a ``date``/``revision`` attribute, if a future OpenSTA
writes one, is removed.  No file paths or host names appear in the output.  Any line of
the OpenSTA log with Warning or Error fails with CheckFailed naming that line.
"""
from __future__ import annotations

import logging
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from umpassadder import tools
from umpassadder.errors import CheckFailed, UserError
from umpassadder.views import liberty as lib
from umpassadder.views import sta

log = logging.getLogger(__name__)

LEF_DIR = Path(__file__).resolve().parent / "lef"
SLICE_LIB_NAME = "{slice}_{corner}_3v30"
INPUT_SLEW_NS = sta.INPUT_SLEW_NS
_BAD = re.compile(r"\b(warning|error)\b", re.I)


def slice_names() -> tuple[str, ...]:
    from umpassadder.slices.slice import SLICE_NAMES
    return tuple(SLICE_NAMES)


def library_name(slice_name: str, corner: str) -> str:
    return SLICE_LIB_NAME.format(slice=slice_name, corner=corner)


def slice_lib_path(slice_name: str, corner: str, folder: Path = lib.LIB_DIR) -> Path:
    return Path(folder) / f"{library_name(slice_name, corner)}.lib"


def lef_area(slice_name: str, lef_dir: Path = LEF_DIR) -> float:
    """SIZE w BY h of the slice's LEF macro, in um^2."""
    path = lef_dir / f"{slice_name}.lef"
    try:
        text = path.read_text()
    except OSError as exc:
        raise UserError(f"no LEF abstract {path} for {slice_name}: {exc}") from exc
    m = re.search(rf"^MACRO {re.escape(slice_name)}\s*$.*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;",
                  text, re.S | re.M)
    if not m:
        raise UserError(f"{path}: no MACRO {slice_name} with a SIZE")
    return float(m.group(1)) * float(m.group(2))


def _script(cell_lib: Path, verilog: Path, top: str, libname: str, out: Path) -> str:
    return "\n".join([
        f"read_liberty {cell_lib}", f"read_verilog {verilog}", f"link_design {top}",
        "puts UMPA_LINKED",
        f"set_input_transition {INPUT_SLEW_NS} [all_inputs]",
        f"write_timing_model -library_name {libname} -cell_name {top} {out}",
        "puts UMPA_WRITTEN", "exit"]) + "\n"


def _comment(slice_name: str, corner: str) -> str:
    return (f"{slice_name}: extracted timing model (OpenSTA write_timing_model) from "
            f"{lib.LIB_NAME.format(corner=corner)} and the slice's structural netlist; "
            f"input transition {INPUT_SLEW_NS:g} ns at every input, tables over output "
            "load only; no wire parasitics inside the slice; area = LEF macro SIZE")


def postprocess(text: str, slice_name: str, corner: str, area: float) -> str:
    """Make OpenSTA's model deterministic, self-describing and syntactically complete."""
    text, n = re.subn(r"^(\s*)area\s*:\s*[0-9.eE+-]+\s*;?\s*$",
                      lambda m: f"{m.group(1)}area : {area:.3f};", text, flags=re.M)
    if n != 1:
        raise CheckFailed(f"{slice_name} {corner}: expected one area line in the model, found {n}")
    text, n = re.subn(r'^(\s*)comment\s*:\s*"[^"]*"\s*;',
                      lambda m: f'{m.group(1)}comment : "{_comment(slice_name, corner)}";',
                      text, count=1, flags=re.M)
    if n != 1:
        raise CheckFailed(f"{slice_name} {corner}: no library comment line in the model")
    text = re.sub(r"^\s*(date|revision)\s*:.*\n", "", text, flags=re.M)
    return text.rstrip() + "\n"


def write_slice_liberty(slice_name: str, corner: str, out: Path, work: Path,
                        cell_lib: Path | None = None) -> Path:
    """Run OpenSTA's write_timing_model for one slice and corner; write ``out``."""
    if slice_name not in slice_names():
        raise UserError(f"unknown slice {slice_name!r} (known: {', '.join(slice_names())})")
    lib.check_corner(corner)
    cell_lib = Path(cell_lib or lib.lib_path(corner))
    if not cell_lib.exists():
        raise UserError(f"no cell Liberty {cell_lib} (run `umpassadder liberty`)")
    area = lef_area(slice_name)
    work = Path(work) / f"{slice_name}_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    v = sta.write_verilog(slice_name, work / f"{slice_name}.v")
    raw = work / "etm_raw.lib"
    raw.unlink(missing_ok=True)
    name = library_name(slice_name, corner)
    tcl = work / "etm.tcl"
    tcl.write_text(_script(cell_lib.resolve(), v.resolve(), slice_name, name, raw.resolve()))
    res = tools.run(["sta", "-no_init", "-no_splash", "-exit", tcl.name], cwd=work,
                    timeout=300, check=False, log_name="etm.log")
    text = res.stdout + res.stderr
    bad = [ln.strip() for ln in text.splitlines() if _BAD.search(ln)]
    if bad:
        raise CheckFailed(f"OpenSTA on {slice_name} {corner}: {bad[0]}"
                          + (f" (and {len(bad) - 1} more, {work / 'etm.log'})" if len(bad) > 1 else ""))
    if "UMPA_WRITTEN" not in text or not raw.exists() or res.returncode != 0:
        raise CheckFailed(f"OpenSTA wrote no timing model for {slice_name} {corner}: "
                          + " | ".join(text.strip().splitlines()[-4:]))
    final = Path(out)
    final.parent.mkdir(parents=True, exist_ok=True)
    tmp = final.with_suffix(".lib.part")
    tmp.write_text(postprocess(raw.read_text(), slice_name, corner, area))
    lib.parse_liberty(tmp)                      # must read back
    tmp.replace(final)
    log.info("wrote %s", final)
    return final


def write_all(corners: tuple[str, ...], out: Path, work: Path,
              cell_dir: Path = lib.LIB_DIR, slices: tuple[str, ...] | None = None) -> list[Path]:
    """Every slice x corner model into ``out``, from the cell libraries in ``cell_dir``."""
    paths = []
    for c in corners:
        for s in slices or slice_names():
            paths.append(write_slice_liberty(s, c, slice_lib_path(s, c, out), work,
                                             cell_lib=lib.lib_path(c, cell_dir)))
    return paths


@dataclass
class CheckResult:
    slice_name: str
    corner: str
    n_numbers: int
    diffs: list[str]

    @property
    def ok(self) -> bool:
        return not self.diffs

    def line(self) -> str:
        what = f"liberty-slice {self.slice_name} {self.corner}"
        if self.ok:
            return f"PASS {what}: {self.n_numbers} numbers equal (tolerance 0)"
        return (f"FAIL {what}: {len(self.diffs)} of {self.n_numbers} numbers differ: "
                + "; ".join(self.diffs[:5]))


def check_all(corners: tuple[str, ...], ref_dir: Path, new_dir: Path, work: Path,
              cell_dir: Path | None = None, slices: tuple[str, ...] | None = None
              ) -> list[CheckResult]:
    """Regenerate the slice models into ``new_dir`` (from the cell libraries in ``cell_dir``,
    default ``ref_dir``) and compare every number with the ones in ``ref_dir``
    (``views.liberty.compare``, tolerance 0: OpenSTA prints 5 decimals and is deterministic)."""
    names = slices or slice_names()
    for c in corners:
        for s in names:
            if not slice_lib_path(s, c, ref_dir).exists():
                raise UserError(f"no committed {slice_lib_path(s, c, ref_dir)} to check against")
    write_all(corners, new_dir, work, cell_dir or ref_dir, names)
    out = []
    for c in corners:
        for s in names:
            new = slice_lib_path(s, c, new_dir)
            out.append(CheckResult(s, c, len(lib.numbers(new)),
                                   lib.compare(slice_lib_path(s, c, ref_dir), new, 0.0)))
    return out


def arc_delay(libfile: Path, out_pin: str, related: str, load_pf: float) -> dict[str, float]:
    """cell_rise / cell_fall of one arc of a slice model, linear in the load index
    (as OpenSTA interpolates a one-index table inside its grid)."""
    g = lib.parse_liberty(libfile)
    cells = g.find("cell")
    if len(cells) != 1:
        raise UserError(f"{libfile}: expected one cell, found {len(cells)}")
    pins = cells[0].find("pin", out_pin)
    if not pins:
        raise UserError(f"{libfile}: no pin {out_pin}")
    timing = [t for t in pins[0].find("timing") if t.attrs.get("related_pin") == related]
    if len(timing) != 1:
        raise UserError(f"{libfile}: {len(timing)} arcs {related} -> {out_pin}")
    res = {}
    for kind in ("cell_rise", "cell_fall"):
        tabs = timing[0].find(kind)
        if not tabs:
            continue
        t = tabs[0]
        idx = np.array([float(x) for x in t.complex["index_1"][0][0].split(",")])
        vals = np.array([float(x) for x in t.complex["values"][0][0].split(",")])
        if not idx[0] <= load_pf <= idx[-1]:
            raise UserError(f"load {load_pf} pF outside the table of {related} -> {out_pin}")
        res[kind] = float(np.interp(load_pf, idx, vals))
    return res
