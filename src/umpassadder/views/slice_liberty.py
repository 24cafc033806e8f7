"""Liberty files of the 4-bit slices, characterised by ngspice on the extracted slices.

One library per slice and corner, ``<slice>_<tag>.lib`` (tag ``tt_3v30``, ``ss_4v50``:
corner and supply; library ``<slice>_<tag>``, one cell named like the slice = its LEF macro in
``lib/umpa_hv/lef/umpa_hv.lef``), written from ``views.slice_char`` (every definition is there):
Magic RC extraction of the built slice, ngspice at every corner (tt / ss at 3.3 V; tt 5.0 V,
ss 4.5 V), 27 C; for every
input -> output arc (33 per slice) NLDM tables over input transition ``SLEWS_NS`` x output
load ``LOADS_PF`` (5 x 5): cell_rise, cell_fall, rise_transition, fall_transition and
rise_power / fall_power (internal energy); input pin capacitances, leakage per static
state and their mean, pg_pins VPWR / VGND, related_power_pin / related_ground_pin on every
pin, functions (S_i, C4 of the adder), area = the built slice's outline (its LEF
macro SIZE says the same, which the tests check).

Each arc's sensitizing condition (the side inputs, ``slice_char.condition``) is stated in
a comment in its timing group and the library comment states the conditions.  Output is
deterministic: no dates, no paths, no host names, numbers with 5 significant digits; the
same layouts and tools give byte-identical files (``check_all`` compares the text as well
as every number, tolerance 0).

Run time: every slice x corner x load is one ngspice process (``slice_char.SPLIT``),
all of them in one pool of ``jobs`` workers (default: the core count).
"""
from __future__ import annotations

import logging
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from umpassadder import cores
from umpassadder.cells import library
from umpassadder.libpaths import LIBRARY_LEF
from umpassadder.errors import UserError
from umpassadder.tech import corners as cn
from umpassadder.views import liberty as lib
from umpassadder.views import libread
from umpassadder.views import libwrite
from umpassadder.views import slice_char as sch

log = logging.getLogger(__name__)

SLICE_LIB_NAME = "{slice}_{tag}"             # tag: tt_3v30, ss_4v50 (tech/corners.py)
SLEWS_NS = sch.SLEWS_NS
LOADS_PF = sch.LOADS_PF
DIGITS = lib.DIGITS


def slice_names() -> tuple[str, ...]:
    """The named slices that get a Liberty file."""
    from umpassadder.slices.slice import SLICE_NAMES
    return tuple(SLICE_NAMES)


def library_name(slice_name: str, corner: str) -> str:
    """The Liberty library name of a slice at a corner."""
    return SLICE_LIB_NAME.format(slice=slice_name, tag=cn.tag(corner))


def slice_lib_path(slice_name: str, corner: str, folder: Path = lib.LIB_DIR) -> Path:
    """The slice Liberty file of a corner in ``folder``."""
    return Path(folder) / f"{library_name(slice_name, corner)}.lib"


def lef_area(slice_name: str, lef: Path = LIBRARY_LEF) -> float:
    """SIZE w BY h of the slice's macro in the library LEF, in um^2."""
    try:
        text = Path(lef).read_text()
    except OSError as exc:
        raise UserError(f"no library LEF {lef} for {slice_name}: {exc}") from exc
    m = re.search(rf"^MACRO {re.escape(slice_name)}\s*$.*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;",
                  text, re.S | re.M)
    if not m:
        raise UserError(f"{lef}: no MACRO {slice_name} with a SIZE")
    return float(m.group(1)) * float(m.group(2))


def built_area(slice_name: str, build: Path) -> float:
    """The outline (FIXED_BBOX) of the built slice that was characterised, in um^2: the
    area comes from the layout itself, never from a LEF that may predate it."""
    from umpassadder.verify import magic_flow as mf
    mag = Path(build) / slice_name / f"{slice_name}.mag"
    bbox = mf.fixed_bbox(mag) if mag.is_file() else None
    if bbox is None:
        raise UserError(f"{mag}: no built slice with a FIXED_BBOX (build it first)")
    x0, y0, x1, y1 = bbox
    return (x1 - x0) * (y1 - y0) / 1e6


def check_slices(names: tuple[str, ...]) -> tuple[str, ...]:
    """``names`` if every one is a known slice, else a UserError."""
    known = slice_names()
    bad = [n for n in names if n not in known]
    if bad:
        raise UserError(f"unknown slice {', '.join(bad)} (known: {', '.join(known)})")
    return names


def built(build: Path, name: str) -> bool:
    """Whether ``build`` holds the slice's layout (``<name>/<name>.mag`` or ``<name>.mag``)."""
    return (Path(build) / name / f"{name}.mag").exists() or (Path(build) / f"{name}.mag").exists()


# ---------------------------------------------------------------- writing

def conditions_text(corner: str = "tt") -> str:
    """The characterisation conditions as the Liberty files state them."""
    return (f"SKY130 g5v0d10v5, VDD {cn.vdd(corner):g} V, {sch.TEMP_C:g} C; ngspice on the Magic "
            f"RC-extracted slice (rail resistor mesh dropped); input transition "
            f"{', '.join(f'{x:g}' for x in SLEWS_NS)} ns (20-80 %, linear ramps) x load "
            f"{', '.join(f'{x * 1e3:g}' for x in LOADS_PF)} fF on every output; delay "
            "50 % -> 50 % VDD, transition 20-80 % VDD; one sensitizing condition per input "
            "(stated per arc); internal energy per output transition = energy of the "
            "event from all sources, minus C_load*VDD^2 per rising output and "
            "C_pin*VDD^2 for a rising input, shared by the outputs that toggled")


def slice_ports(slice_name: str) -> list[str]:
    """The slice's ports in the order of its contract (``slices.cdl.slice_ports`` of its
    mapped netlist)."""
    from umpassadder.slices.cdl import slice_ports as ports
    from umpassadder.slices.slice import Slice
    return ports(Slice.from_name(slice_name).netlist)


def render(sc: sch.SliceChar, area: float, ports: list[str]) -> str:
    """The library text of one slice and corner (deterministic); its pin groups in the
    order of ``ports`` (the slice's, :func:`slice_ports`), the pg_pins after them."""
    if tuple(sc.slews) != SLEWS_NS or tuple(sc.loads) != LOADS_PF:
        raise UserError("a slice library is written on the full table grid only")
    signals = [p for p in ports if p not in library.SUPPLY_ORDER]
    if sorted(signals) != sorted(sch.INPUTS + sch.OUTPUTS):
        raise UserError(f"{sc.name}: ports {' '.join(signals)} are not the characterised "
                        f"pins {' '.join(sch.INPUTS + sch.OUTPUTS)}")
    name = library_name(sc.name, sc.corner)
    vdd, temp, corner = cn.vdd(sc.corner), sch.TEMP_C, sc.corner
    proc = cn.process(corner)
    n = (len(SLEWS_NS), len(LOADS_PF))
    tdel, tpow = f"delay_{n[0]}x{n[1]}", f"energy_{n[0]}x{n[1]}"
    L: list[str] = [
        f"/* {name}: umpassadder 4-bit slice {sc.name} as one macro, corner {corner}.",
        "   Generated by `umpassadder liberty` (src/umpassadder/views/slice_char.py has every",
        "   definition). Do not edit.",
        f"   input transition (index_1) {', '.join(f'{x:g}' for x in SLEWS_NS)} ns;",
        f"   output load (index_2) {', '.join(f'{x:g}' for x in LOADS_PF)} pF, the same on every output.",
        "   Sensitizing conditions (side inputs while one input toggles):",
    ]
    for p in sch.INPUTS:
        L.append(f"     {p}: {sch.describe_condition(p)}")
    L[-1] += " */"
    L += [
        f"library ({name}) {{",
        f"  comment : \"{conditions_text(corner)}\";",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";", "  current_unit : \"1mA\";",
        "  leakage_power_unit : \"1nW\";", "  pulling_resistance_unit : \"1kohm\";",
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;", f"  nom_voltage : {vdd:g};", f"  nom_temperature : {temp:g};",
        f"  operating_conditions ({proc}_{temp:g}C_{vdd:g}v) {{",
        f"    process : 1; voltage : {vdd:g}; temperature : {temp:g};", "  }",
        f"  default_operating_conditions : {proc}_{temp:g}C_{vdd:g}v;",
        f"  voltage_map (VPWR, {vdd:g});", "  voltage_map (VGND, 0);",
        "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
        f"  slew_lower_threshold_pct_rise : {sch.SLEW_LO * 100:g};",
        f"  slew_lower_threshold_pct_fall : {sch.SLEW_LO * 100:g};",
        f"  slew_upper_threshold_pct_rise : {sch.SLEW_HI * 100:g};",
        f"  slew_upper_threshold_pct_fall : {sch.SLEW_HI * 100:g};",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {libwrite.num(SLEWS_NS[-1])};",
        "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;", "  default_fanout_load : 1;",
        "  default_cell_leakage_power : 0;", "  default_leakage_power_density : 0;",
        f"  lu_table_template ({tdel}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({libwrite.row(SLEWS_NS)});", f"    index_2 ({libwrite.row(LOADS_PF)});", "  }",
        f"  power_lut_template ({tpow}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({libwrite.row(SLEWS_NS)});", f"    index_2 ({libwrite.row(LOADS_PF)});", "  }",
        f"  cell ({sc.name}) {{",
        f"    area : {area:.3f};",
        "    is_macro_cell : true;",
    ]
    if sc.leak:
        L.append(f"    cell_leakage_power : {libwrite.num(sum(p for _, p in sc.leak) / len(sc.leak))};")
        for vec, pw in sc.leak:
            when = "&".join(p if vec[p] else f"!{p}" for p in sch.INPUTS)
            L += ["    leakage_power () {", f"      when : \"{when}\";",
                  f"      value : {libwrite.num(pw)};", "    }"]
    rel = ["      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
    fn = sch.functions()
    for p in signals:
        if p in sch.INPUTS:
            cr, cf = sc.cap_rise[p], sc.cap_fall[p]
            L += [f"    pin ({p}) {{", "      direction : input;",
                  f"      capacitance : {libwrite.num(max(cr, cf))};",
                  f"      rise_capacitance : {libwrite.num(cr)};", f"      fall_capacitance : {libwrite.num(cf)};",
                  f"      max_transition : {libwrite.num(SLEWS_NS[-1])};"] + rel + ["    }"]
            continue
        L += [f"    pin ({p}) {{", "      direction : output;",
              f"      function : \"{fn[p]}\";",
              f"      max_capacitance : {libwrite.num(LOADS_PF[-1])};"] + rel
        for at in sc.arcs:
            if at.out != p:
                continue
            L += libwrite.arc_groups(at.pin, at.sense, {
                "cell_rise": at.cell_rise, "rise_transition": at.rise_tr,
                "cell_fall": at.cell_fall, "fall_transition": at.fall_tr,
                "rise_power": at.rise_e, "fall_power": at.fall_e}, tdel, tpow,
                note=f"sensitized by {sch.describe_condition(at.pin)}; {p} rises on the "
                     f"{at.rise_from} of {at.pin}", index_1=SLEWS_NS, index_2=LOADS_PF)
        L.append("    }")
    L += libwrite.pg_pins([])
    L += ["  }", "}"]
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- characterising all

def _default_jobs(jobs: int | None) -> int:
    return cores.jobs(jobs)


def characterise_all(slices: tuple[str, ...], corners: tuple[str, ...], build: Path,
                     work: Path, jobs: int | None = None
                     ) -> dict[tuple[str, str], sch.SliceChar]:
    """Every slice x corner: the slices extracted (Magic, in parallel), then every deck of
    every slice, corner and load in one pool of ``jobs`` ngspice processes."""
    check_slices(slices)
    for c in corners:
        lib.check_corner(c)
    missing = [s for s in slices if not built(build, s)]
    if missing:
        raise UserError(f"{', '.join(missing)} not built under {build}: run `umpassadder "
                        f"build all --out {build}` first (the slice Liberty comes from the layout)")
    n = _default_jobs(jobs)
    t0 = time.monotonic()
    work = Path(work)
    lays = {s: sch.layout(s, Path(build), work / s / "layout") for s in slices}
    with ThreadPoolExecutor(max_workers=n) as pool:
        prs = dict(zip(slices, pool.map(
            lambda s: sch.prepare(s, Path(build), work / s / "layout", lays[s]), slices)))
    log.info("%d slices extracted in %.1f s", len(slices), time.monotonic() - t0)
    plans = {}
    all_jobs: list[sch.DeckJob] = []
    for s in slices:
        for c in corners:
            schedule, js, statics = sch.jobs(prs[s], c, work / s / c)
            plans[(s, c)] = (schedule, js, statics)
            all_jobs += js
    all_jobs.sort(key=lambda j: (cn.process(j.corner) != "ss", j.name))   # slow corners first
    t1 = time.monotonic()
    where = {j.name: plans[(j.slice, j.corner)][0] for j in all_jobs}
    with ThreadPoolExecutor(max_workers=n) as pool:
        runs = dict(zip((j.name for j in all_jobs),
                        pool.map(lambda j: sch.run_job(j, where[j.name], LOADS_PF), all_jobs)))
    log.info("%d ngspice runs in %.1f s on %d workers", len(all_jobs), time.monotonic() - t1, n)
    out = {}
    for (s, c), (schedule, js, statics) in plans.items():
        out[(s, c)] = sch.assemble(s, c, schedule, [runs[j.name] for j in js], statics,
                                   LOADS_PF)
        out[(s, c)].seconds = time.monotonic() - t0
    return out


def write_all(corners: tuple[str, ...], out: Path, work: Path, build: Path,
              slices: tuple[str, ...] | None = None, jobs: int | None = None) -> list[Path]:
    """Characterise and write every slice x corner library into ``out``; returns the paths
    (each file is written to a temporary name, read back, then moved in place)."""
    names = tuple(slices or slice_names())
    res = characterise_all(names, corners, build, work, jobs)
    areas = {s: built_area(s, build) for s in names}
    ports = {s: slice_ports(s) for s in names}
    paths = []
    Path(out).mkdir(parents=True, exist_ok=True)
    for c in corners:
        for s in names:
            final = slice_lib_path(s, c, out)
            tmp = final.with_suffix(".lib.part")
            tmp.write_text(render(res[(s, c)], areas[s], ports[s]))
            libread.parse_liberty(tmp)                  # must read back
            tmp.replace(final)
            paths.append(final)
            log.info("wrote %s", final)
    return paths


@dataclass
class CheckResult:
    """The regeneration check of one slice Liberty file."""

    slice_name: str
    corner: str
    n_numbers: int
    diffs: list[str]

    @property
    def ok(self) -> bool:
        """No difference."""
        return not self.diffs

    def line(self) -> str:
        """PASS/FAIL line with the first differences."""
        what = f"liberty-slice {self.slice_name} {self.corner}"
        if self.ok:
            return f"PASS {what}: {self.n_numbers} numbers equal (tolerance 0), text identical"
        return (f"FAIL {what}: {len(self.diffs)} differences of {self.n_numbers} numbers: "
                + "; ".join(self.diffs[:5]))


def compare_files(ref: Path, new: Path) -> list[str]:
    """Every number (tolerance 0) and then the text byte for byte."""
    diffs = libread.compare(ref, new, 0.0)
    if not diffs and Path(ref).read_bytes() != Path(new).read_bytes():
        a, b = Path(ref).read_text().splitlines(), Path(new).read_text().splitlines()
        k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
        diffs = [f"text differs from line {k + 1}"]
    return diffs


def check_all(corners: tuple[str, ...], ref_dir: Path, new_dir: Path, work: Path,
              build: Path, slices: tuple[str, ...] | None = None, jobs: int | None = None
              ) -> list[CheckResult]:
    """Regenerate the slice libraries into ``new_dir`` and compare each with ``ref_dir``."""
    names = tuple(slices or slice_names())
    for c in corners:
        for s in names:
            if not slice_lib_path(s, c, ref_dir).exists():
                raise UserError(f"no committed {slice_lib_path(s, c, ref_dir)} to check against")
    write_all(corners, new_dir, work, build, names, jobs)
    out = []
    for c in corners:
        for s in names:
            new = slice_lib_path(s, c, new_dir)
            out.append(CheckResult(s, c, len(libread.numbers(new)),
                                   compare_files(slice_lib_path(s, c, ref_dir), new)))
    return out


# ---------------------------------------------------------------- reading

def timing_group(libfile: Path, out_pin: str, related: str) -> libread.Group:
    """The one timing group ``related -> out_pin`` of a slice Liberty file."""
    g = libread.parse_liberty(libfile)
    cells = g.find("cell")
    if len(cells) != 1:
        raise UserError(f"{libfile}: expected one cell, found {len(cells)}")
    pins = cells[0].find("pin", out_pin)
    if not pins:
        raise UserError(f"{libfile}: no pin {out_pin}")
    timing = [t for t in pins[0].find("timing") if t.attrs.get("related_pin") == related]
    if len(timing) != 1:
        raise UserError(f"{libfile}: {len(timing)} arcs {related} -> {out_pin}")
    return timing[0]


def arc_delay(libfile: Path, out_pin: str, related: str, slew_ns: float,
              load_pf: float) -> dict[str, float]:
    """cell_rise / cell_fall of one arc, bilinear in (slew, load) as STA tools read it."""
    t = timing_group(libfile, out_pin, related)
    return {k: libread.interpolate(t.find(k)[0], slew_ns, load_pf)
            for k in ("cell_rise", "cell_fall") if t.find(k)}
