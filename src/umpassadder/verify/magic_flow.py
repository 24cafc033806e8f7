"""Magic steps on a cell or an assembly: full DRC, extraction (LVS / C / RC), GDS.

Each step runs in its own work folder; the .mag files stay where they are and are
found through ``addpath``, except for the C and RC extractions, which copy them into the
work folder and run Magic pinned (``tools.magic_pinned``) so that the same layout gives
the same netlist every time; either may flatten the layout first (``extract(...,
flatten=True)``, the one way to a flat parasitic netlist).  Numbers in DRC reports are um.

Magic goes on with an empty cell where it cannot read one (a cell missing from the
search path, or one a cell uses): every step here fails instead (``unread``), and the
DRC's count line must be there, once, as a whole number (``parse_drc``): a DRC of
nothing is never clean.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder import tools
from umpassadder.errors import CheckFailed


def _paths(search: list[Path]) -> str:
    return "\n".join(f"addpath {p.resolve()}" for p in search)


_USE = re.compile(r"^use\s+(\S+)", re.M)


def magic_inputs(top: str, search: list[Path]) -> dict[str, Path]:
    """Cell name -> .mag file of ``top`` and every cell it uses (recursively), found along
    ``search`` as Magic would (the first folder that has it)."""
    found: dict[str, Path] = {}
    todo = [top]
    while todo:
        cell = todo.pop()
        if cell in found:
            continue
        path = next((Path(d) / f"{cell}.mag" for d in search if (Path(d) / f"{cell}.mag").exists()),
                    None)
        if path is None:
            raise CheckFailed(f"{top}: no {cell}.mag on the search path")
        found[cell] = path
        todo += sorted(set(_USE.findall(path.read_text())))
    return found


@dataclass
class DrcResult:
    cell: str
    count: int
    errors: dict[str, int] = field(default_factory=dict)   # rule text -> number of boxes
    first_box: dict[str, str] = field(default_factory=dict)

    @property
    def clean(self) -> bool:
        return self.count == 0

    def summary(self) -> str:
        if self.clean:
            return f"{self.cell}: DRC clean"
        rules = "; ".join(f"{k} x{v} at {self.first_box[k]}" for k, v in self.errors.items())
        return f"{self.cell}: {self.count} DRC errors: {rules}"


def drc(cell: str, search: list[Path], work: Path) -> DrcResult:
    """Magic drc(full) over the whole (flattened-by-check) cell."""
    script = f"""{_paths(search)}
load {cell}
select top cell
expand
drc style drc(full)
drc euclidean on
set bb [box values]
box values [expr [lindex $bb 0]-200] [expr [lindex $bb 1]-200] [expr [lindex $bb 2]+200] [expr [lindex $bb 3]+200]
select top cell
drc check
drc catchup
puts "UMPA_DRC_COUNT [drc list count total]"
snap internal
foreach {{why boxes}} [drc listall why] {{
  puts "UMPA_DRC_WHY $why|[llength $boxes]|[lindex $boxes 0]"
}}
"""
    res = tools.magic(script, work, log_name="drc.log")
    unread(res, f"Magic DRC of {cell}", work / "drc.log")
    return parse_drc(cell, res.stdout, work / "drc.log")


# what Magic prints when a cell it was asked to load (or one a cell uses) is not found;
# it goes on with an empty cell in its place, so the run would check nothing there
_UNREAD = re.compile(r"^.*(?:couldn't be read|is unavailable|Failure to read|Failed on cell"
                     r"|Creating new cell).*$", re.M)
_COUNT = re.compile(r"^UMPA_DRC_COUNT\b(.*)$", re.M)


def unread(res: subprocess.CompletedProcess[str], what: str, log_path: Path) -> None:
    """CheckFailed if Magic could not read a cell of the layout it ran on."""
    bad = _UNREAD.findall(res.stdout + "\n" + res.stderr)
    if bad:
        raise CheckFailed(f"{what}: Magic could not read the whole layout: "
                          f"{' | '.join(b.strip() for b in bad[:3])} (see {log_path})")


def parse_drc(cell: str, stdout: str, log_path: Path) -> DrcResult:
    """The DrcResult of the script's output: exactly one ``UMPA_DRC_COUNT <n>`` line and
    one well-formed ``UMPA_DRC_WHY rule|boxes|box`` line per rule; a count that is
    missing, twice, no whole number, or 0 beside listed errors is a CheckFailed (the run
    cannot be trusted), never a clean result."""
    counts = [c.strip() for c in _COUNT.findall(stdout)]
    if not counts:
        raise CheckFailed(f"Magic DRC of {cell} printed no count (see {log_path})")
    if len(counts) > 1:
        raise CheckFailed(f"Magic DRC of {cell} printed {len(counts)} counts (see {log_path})")
    if not counts[0].isdigit():
        raise CheckFailed(f"Magic DRC of {cell}: count line garbled: "
                          f"'UMPA_DRC_COUNT {counts[0]}' (see {log_path})")
    out = DrcResult(cell, int(counts[0]))
    for line in stdout.splitlines():
        if not line.startswith("UMPA_DRC_WHY"):
            continue
        parts = line[len("UMPA_DRC_WHY "):].rsplit("|", 2)
        if len(parts) != 3 or not parts[1].strip().isdigit() or not parts[0].strip():
            raise CheckFailed(f"Magic DRC of {cell}: rule line garbled: {line!r} "
                              f"(see {log_path})")
        why, n, bx = parts
        out.errors[why] = int(n)
        try:
            coords = [int(v) * 5 / 1000 for v in bx.split()]
            out.first_box[why] = "(" + ", ".join(f"{c:.3f}" for c in coords) + ") um"
        except ValueError:
            out.first_box[why] = bx
    if out.count == 0 and out.errors:
        raise CheckFailed(f"Magic DRC of {cell}: count 0 but {len(out.errors)} rules listed "
                          f"with errors (see {log_path})")
    if out.count and not out.errors:
        out.errors["(unlisted)"] = out.count
        out.first_box["(unlisted)"] = "?"
    return out


def extract(cell: str, search: list[Path], work: Path, mode: str = "lvs",
            flatten: bool = False) -> Path:
    """Extract ``cell`` to SPICE.  mode: lvs (devices only), c (with C), rc (with R and C).

    ``flatten`` (c and rc): Magic flattens the layout first (``flatten``; the flat copy
    takes the top's name) and extracts it as one cell: one subcircuit of transistors,
    its nodes named by the labels of the cells' pins with their instance paths
    (``blk1.x22.Y``; with R, the segments ``blk1.x22.Y.t4`` / ``.n2``; a node without a
    label ``a_<x>_<y>``), every label on a node in the .ext's ``equiv`` lines.  Why first:
    ``extresist`` is not reliable on a hierarchy (Magic issue 184, "Extresist command
    does not work correctly on hierarchy": flatten before running it), and a hierarchy
    written flat (``ext2spice hierarchy off``, which this function no longer offers)
    left, on csa8_nmos, 288 of its 314 transistors with no source / drain area (ad = as
    = 0: their junction capacitance gone; 18.7 of 216.6 um^2 left; worst delay 3.61 ->
    3.74 ns and energy +7 % once restored) and, on its OpenROAD block, 21 nfet bodies
    on substrate nodes no resistor joined to VGND (S6 read wrong in ngspice); flattened
    first, every transistor keeps its area and every body reaches a supply.  Without
    ``flatten`` the script is unchanged (its netlists feed committed reports)."""
    if mode not in ("lvs", "c", "rc"):
        raise ValueError(f"extraction mode {mode!r}")
    if flatten and mode == "lvs":
        raise ValueError("flatten is for the c and rc extractions")
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*.ext"):
        old.unlink()
    if mode == "lvs":
        lines = [_paths(search)]
    else:
        # the figures of C and RC netlists feed the simulations and the Liberty files,
        # which must come out the same every time: the layouts are copied here and
        # Magic runs pinned (tools.magic_pinned).  The copies of an earlier extraction in
        # this folder go first: found before the search path, a stale copy stood in for
        # the layout it was taken from (a 32-bit CLA rebuilt into the same folder was
        # extracted from its previous layout).
        if any(Path(d).resolve() == work.resolve() for d in search):
            raise ValueError(f"extract {cell}: the work folder {work} is on the search path")
        for old in work.glob("*.mag"):
            old.unlink()
        for name, path in sorted(magic_inputs(cell, search).items()):
            shutil.copyfile(path, work / f"{name}.mag")
        lines = ["addpath ."]
    lines += [f"load {cell}", "select top cell"]
    if flatten:
        lines += [f"flatten {cell}_flat", f"load {cell}_flat", f"cellname delete {cell} -noprompt",
                  f"cellname rename {cell}_flat {cell}", "select top cell"]
    lines += ["extract path .", "extract do local"]
    if mode == "lvs":
        lines += ["extract no capacitance", "extract no coupling", "extract no resistance",
                  "extract all", "ext2spice lvs", "ext2spice subcircuit top on",
                  f"ext2spice -o {cell}.lvs.spice"]
        out = work / f"{cell}.lvs.spice"
    elif mode == "c":
        lines += ["extract do capacitance", "extract do coupling", "extract all",
                  "ext2spice lvs", "ext2spice cthresh 0", "ext2spice subcircuit top on",
                  f"ext2spice -o {cell}.c.spice"]
        out = work / f"{cell}.c.spice"
    else:
        lines += ["extract do capacitance", "extract do coupling", "extract do resistance",
                  "extract all", "ext2sim labels on", "ext2sim", "extresist tolerance 10",
                  "extresist all", "ext2spice lvs", "ext2spice cthresh 0", "ext2spice rthresh 0",
                  "ext2spice extresist on", "ext2spice subcircuit top on",
                  f"ext2spice -o {cell}.rc.spice"]
        out = work / f"{cell}.rc.spice"
    if out.exists():
        out.unlink()
    run = tools.magic if mode == "lvs" else tools.magic_pinned
    res = run("\n".join(lines), work, log_name=f"extract_{mode}.log")
    unread(res, f"extraction of {cell}", work / f"extract_{mode}.log")
    if not out.exists():
        raise CheckFailed(f"Magic wrote no netlist for {cell} (see {work}/extract_{mode}.log)")
    return out


def fixed_bbox(mag: Path) -> tuple[int, int, int, int] | None:
    """A .mag's FIXED_BBOX property in nm (the cell outline), if it has one."""
    for line in mag.read_text().splitlines():
        p = line.split()
        if len(p) == 6 and p[:2] == ["string", "FIXED_BBOX"]:
            return tuple(int(v) * 5 for v in p[2:])  # type: ignore[return-value]
    return None


def add_cell_hvi(gds: Path, search: list[Path]) -> None:
    """Cover every leaf cell's outline with HVI (75/20).

    Magic derives HVI per cell from the MV diffusions it holds; where two cells meet,
    the derived shapes can leave notches narrower than the HVI spacing rule.  A cell-
    sized HVI box in every leaf cell (as HV standard cells draw it) makes the union a
    clean band along each row.  HVI only has to enclose MV devices, so more is safe."""
    import klayout.db as db

    from umpassadder.tech.layers import GDS
    lay = db.Layout()
    lay.read(str(gds))
    li = lay.layer(*GDS["hvi"])
    changed = False
    for cell in lay.each_cell():
        if not cell.name.startswith("umpa_"):
            continue
        mag = next((d / f"{cell.name}.mag" for d in search if (d / f"{cell.name}.mag").exists()), None)
        bb = fixed_bbox(mag) if mag else None
        if bb:
            dbu = lay.dbu
            cell.shapes(li).insert(db.Box(round(bb[0] / 1000 / dbu), round(bb[1] / 1000 / dbu),
                                          round(bb[2] / 1000 / dbu), round(bb[3] / 1000 / dbu)))
            changed = True
    if changed:
        lay.write(str(gds))


def write_gds(cell: str, search: list[Path], out: Path) -> Path:
    """Write the cell (and everything it uses) to GDS, every leaf cell covered by HVI.
    Magic runs in the GDS's folder, which it searches before ``search``."""
    work = out.parent
    script = f"""{_paths(search)}
load {cell}
select top cell
gds library {cell}
gds write {out.resolve()}
"""
    if out.exists():
        out.unlink()
    res = tools.magic(script, work, log_name=f"gds_{cell}.log")
    unread(res, f"GDS of {cell}", work / f"gds_{cell}.log")
    if not out.exists():
        raise CheckFailed(f"Magic wrote no GDS for {cell}")
    add_cell_hvi(out, search)
    return out
