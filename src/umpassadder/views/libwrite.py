"""Writing our Liberty files: number and table formatting (5 significant digits), the
``dont_use`` rule and its check, and the library text of the leaf cells."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from umpassadder.cells import library
from umpassadder.cells.library import CellSpec
from umpassadder.errors import CheckFailed
from umpassadder.sim.cellconfig import TEMP_C
from umpassadder.tech import corners as cn
from umpassadder.views.liberty import (DIGITS, library_name, LOADS_PF, SLEW_HI, SLEW_LO, SLEWS_NS,
                                       CellChar, RawCell)
from umpassadder.views.libfunc import cdl_ports, pass_outputs, sop
from umpassadder.views.libread import Group


def num(x: float) -> str:
    """A number as the Liberty prints it (DIGITS significant digits; NaN: CheckFailed)."""
    if x != x:
        raise CheckFailed("NaN in a Liberty table")
    return f"{float(x) + 0.0:.{DIGITS}g}"


def row(vals: np.ndarray | list[float] | tuple[float, ...]) -> str:
    """A table row as a quoted, comma-separated Liberty string."""
    return '"' + ", ".join(num(v) for v in vals) + '"'


def table(kind: str, template: str, arr: np.ndarray, ind: str,
          index_1: tuple[float, ...] = SLEWS_NS, index_2: tuple[float, ...] = LOADS_PF
          ) -> list[str]:
    """A 2-D NLDM table group (values one row per ``index_1`` entry)."""
    lines = [f"{ind}{kind} (\"{template}\") {{",
             f"{ind}  index_1 ({row(index_1)});",
             f"{ind}  index_2 ({row(index_2)});",
             f"{ind}  values ( \\"]
    rows = [f"{ind}    {row(r)}" for r in arr]
    lines.append(", \\\n".join(rows) + " \\")
    lines.append(f"{ind}  );")
    lines.append(f"{ind}}}")
    return lines


def pg_pins(bias: list[str]) -> list[str]:
    """The cell's pg_pin groups in the order of ``library.SUPPLY_ORDER`` (they follow the
    signal pins, as in every view): VGND and VPWR (related to the body pins the cell has)
    and the body pins VNB / VPB themselves."""
    body = ["physical_connection : device_layer;"]
    rel = {p: [f"related_bias_pin : {p};"] if p in bias else [] for p in ("VNB", "VPB")}
    attrs = {"VGND": ["pg_type : primary_ground;", *rel["VNB"]],
             "VNB": ["pg_type : pwell;", *body], "VPB": ["pg_type : nwell;", *body],
             "VPWR": ["pg_type : primary_power;", *rel["VPB"]]}
    L = []
    for p in library.SUPPLY_ORDER:
        if p in ("VGND", "VPWR") or p in bias:
            L += [f"    pg_pin ({p}) {{", f"      voltage_name : {p};",
                  *(f"      {a}" for a in attrs[p]), "    }"]
    return L


def arc_groups(pin: str, sense: str, tables: dict[str, np.ndarray], tdel: str, tpow: str,
               note: str | None = None, index_1: tuple[float, ...] = SLEWS_NS,
               index_2: tuple[float, ...] = LOADS_PF) -> list[str]:
    """The ``timing ()`` and ``internal_power ()`` groups of one combinational arc from
    ``pin``; ``tables`` holds cell_rise, rise_transition, cell_fall, fall_transition,
    rise_power and fall_power over ``index_1`` x ``index_2``; ``note`` goes into the
    timing group as a comment."""
    ind = "        "
    L = ["      timing () {", f"        related_pin : \"{pin}\";",
         f"        timing_sense : {sense};", "        timing_type : combinational;"]
    if note:
        L.append(f"        /* {note} */")
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L += table(kind, tdel, tables[kind], ind, index_1, index_2)
    L.append("      }")
    L += ["      internal_power () {", f"        related_pin : \"{pin}\";"]
    for kind in ("rise_power", "fall_power"):
        L += table(kind, tpow, tables[kind], ind, index_1, index_2)
    L.append("      }")
    return L


def dont_use_reason(spec: CellSpec) -> str | None:
    """Why a cell is marked ``dont_use`` (None: fit for a synthesis or placement tool,
    i.e. every output is restored, full swing, and every input is independent).  Whether
    an output is restored is read from the cell's transistors (``libfunc.pass_outputs``),
    not from its kind: umpa_n1b and umpa_c1b pass inside but drive YB from an inverter."""
    if spec.kind in ("tap", "end"):
        return "a physical cell (well tap / end cap) with no logic"
    why = []
    if spec.reduced_swing:
        why.append(f"reduced-swing output {', '.join(spec.reduced_swing)} (NMOS pass level "
                   "about VDD - Vth, below 80 % VDD; it must be restored by umpa_rinv_*)")
    passed = pass_outputs(spec)
    if passed:
        outs = ", ".join(f"{o} (from {', '.join(i)})" for o, i in passed.items())
        why.append(f"unrestored pass output {outs}: driven through transistor channels from "
                   "its data inputs, so its delay depends on what drives them, which the "
                   "NLDM tables, characterised with ideal drivers, do not carry")
    if spec.complements:
        pairs = ", ".join(f"{d} = !{o}" for d, o in spec.complements)
        why.append(f"complement input ({pairs}): a synthesis tool cannot keep {pairs}")
    return "; ".join(why) or None


def dont_use_problems(g: Group) -> list[str]:
    """Cells of a parsed library whose ``dont_use`` does not follow ``dont_use_reason``
    (a reduced-swing or SB cell without it, or a usable cell with it)."""
    out = []
    for cell in g.find("cell"):
        name = cell.args[0]
        if name not in library.CELL_NAMES:
            out.append(f"{name}: not a cell of the library")
            continue
        want = dont_use_reason(library.spec(name)) is not None
        got = cell.attrs.get("dont_use") == "true"
        if want != got:
            out.append(f"{name}: dont_use {'missing' if want else 'set on a usable cell'}")
    return out


def write_liberty(cells: list[CellChar | RawCell], corner: str, path: Path) -> Path:
    """The library text for one corner (deterministic: no dates, no host names)."""
    name = library_name(corner)
    vdd = cn.vdd(corner)
    proc = cn.process(corner)
    n = len(SLEWS_NS), len(LOADS_PF)
    L: list[str] = [
        f"/* {name}: umpassadder leaf cells, SKY130 g5v0d10v5 devices, corner {corner}, "
        f"VDD {vdd:g} V, {TEMP_C:g} C.",
        "   Generated by `umpassadder liberty` from ngspice runs on the Magic C-extracted",
        "   layouts (src/umpassadder/views/liberty.py has every definition). Do not edit.",
        "   delay 50 % -> 50 % VDD; transition 20-80 % VDD, except reduced-swing NMOS pass",
        "   outputs (umpa_n1 Y, umpa_n2 Y0/Y1): 2 x (20 % -> 50 % VDD) time; they never reach",
        "   80 % VDD. Arcs with several sensitizing conditions: worst delay/transition,",
        "   mean energy. Energy: all sources of the cell minus C_load*VDD^2 (output rise)",
        "   and C_pin*VDD^2 (input rise). */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";", "  current_unit : \"1mA\";",
        "  leakage_power_unit : \"1nW\";", "  pulling_resistance_unit : \"1kohm\";",
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;", f"  nom_voltage : {vdd:g};", f"  nom_temperature : {TEMP_C:g};",
        f"  operating_conditions ({proc}_{TEMP_C:g}C_{vdd:g}v) {{",
        f"    process : 1; voltage : {vdd:g}; temperature : {TEMP_C:g};", "  }",
        f"  default_operating_conditions : {proc}_{TEMP_C:g}C_{vdd:g}v;",
        f"  voltage_map (VPWR, {vdd:g});", "  voltage_map (VGND, 0);",
        f"  voltage_map (VPB, {vdd:g});", "  voltage_map (VNB, 0);",
        "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
        f"  slew_lower_threshold_pct_rise : {SLEW_LO * 100:g};",
        f"  slew_lower_threshold_pct_fall : {SLEW_LO * 100:g};",
        f"  slew_upper_threshold_pct_rise : {SLEW_HI * 100:g};",
        f"  slew_upper_threshold_pct_fall : {SLEW_HI * 100:g};",
        "  slew_derate_from_library : 1;",
        "  default_max_transition : 1.5;",
        "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;", "  default_fanout_load : 1;",
        "  default_cell_leakage_power : 0;", "  default_leakage_power_density : 0;",
        f"  lu_table_template (delay_{n[0]}x{n[1]}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(SLEWS_NS)});", f"    index_2 ({row(LOADS_PF)});", "  }",
        f"  power_lut_template (energy_{n[0]}x{n[1]}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(SLEWS_NS)});", f"    index_2 ({row(LOADS_PF)});", "  }",
    ]
    extra: list[str] = []
    for cc in cells:
        if isinstance(cc, RawCell):
            extra += [t for t in cc.templates if t not in extra]
    L += extra
    tdel, tpow = f"delay_{n[0]}x{n[1]}", f"energy_{n[0]}x{n[1]}"
    for cc in cells:
        if isinstance(cc, RawCell):
            L.append(cc.text.rstrip("\n"))
            continue
        spec = library.spec(cc.name)
        from umpassadder.cells.generate import drawing
        dr, _ = drawing(cc.name)
        area = dr.width * dr.height / 1e6
        ports = cdl_ports(spec)
        bias = [p for p in ("VPB", "VNB") if p in ports]
        L += [f"  cell ({cc.name}) {{", f"    area : {num(area)};"]
        why = dont_use_reason(spec)
        if why:
            L += [f"    /* not for synthesis or placement by a tool: {why} */",
                  "    dont_use : true;"]
        if cc.leak:
            avg = sum(p for _, p in cc.leak) / len(cc.leak)
            L.append(f"    cell_leakage_power : {num(avg)};")
            if spec.inputs:
                for vec, p in cc.leak:
                    when = "&".join(i if vec[i] else f"!{i}" for i in spec.inputs)
                    L += ["    leakage_power () {", f"      when : \"{when}\";",
                          f"      value : {num(p)};", "    }"]
        rel = ["      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
        for pin in spec.inputs:
            cr, cf = cc.cap_rise[pin], cc.cap_fall[pin]
            L += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {num(max(cr, cf))};",
                  f"      rise_capacitance : {num(cr)};", f"      fall_capacitance : {num(cf)};",
                  f"      max_transition : {num(SLEWS_NS[-1])};"] + rel + ["    }"]
        for o in spec.outputs:
            L += [f"    pin ({o}) {{", "      direction : output;",
                  f"      function : \"{sop(spec, o)}\";",
                  f"      max_capacitance : {num(LOADS_PF[-1])};"] + rel
            if o in spec.reduced_swing:
                L.append(f"      /* reduced swing: NMOS pass output, high level "
                         f"{cc.levels.get(o, float('nan')):.2f} V at the end of a half window "
                         f"(min over the table); restore it with umpa_rinv_* */")
            for at in cc.arcs:
                if at.arc.out != o:
                    continue
                L += arc_groups(at.arc.pin, at.arc.sense, {
                    "cell_rise": at.cell_rise, "rise_transition": at.rise_tr,
                    "cell_fall": at.cell_fall, "fall_transition": at.fall_tr,
                    "rise_power": at.rise_e, "fall_power": at.fall_e}, tdel, tpow)
            L.append("    }")
        L += pg_pins(bias)          # the signal pins in SPEC order, then the supplies
        L.append("  }")
    L.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(x for x in L if x is not None) + "\n")
    return path
