"""Verilog model of the flip-flop umpa_dfxtp_x1 (views/verilog.py writes combinational
cells from ``SPEC.logic``; a flop has none).

``flop_module(libfile)`` returns the module text, in the style of the other cell models
(supply ports under ``USE_POWER_PINS``): ``always @(posedge CLK)`` into a state register,
``Q`` from it, and a ``specify`` block with the edge-sensitive path CLK -> Q (rise, fall)
and ``$setup`` / ``$hold`` of D against the rising CLK, all read from the cell's Liberty
group (``libfile``: a library holding the flop, e.g. the tt cell Liberty once the flop is
in it) at views/verilog.py's specify point: CLK -> Q at input transition
``verilog.SPECIFY_SLEW_NS`` (0.15 ns) and load ``verilog.SPECIFY_LOAD_PF`` (5 fF);
setup and hold at CLK and D transitions of 0.15 ns, the larger of the rise and fall
constraint (bilinear interpolation inside the 3x3 tables).  An SDF from a timing tool
overrides them.  The writer puts it into ``umpa_hv.v`` with
``flop_verilog.flop_module(libfile)`` in place of ``verilog.cell_module(spec)``.

``check_model`` simulates a module text with Icarus Verilog (``-gspecify``): Q must take
D at every rising edge of a clock over the bench sequence (0->1, 1->0, holds of both,
D pulses while CLK is high and while it is low) and keep it until the next edge, and
Q must move the specify delay after the edge, and later than the edge (so the delays
are really there).
"""
from __future__ import annotations

import logging
import re
from pathlib import Path

from umpassadder.cells import library
from umpassadder.errors import UserError
from umpassadder.verify.result import CheckResult
from umpassadder.views import libread
from umpassadder.views import verilog as vv

log = logging.getLogger(__name__)

CELL = "umpa_dfxtp_x1"
HALF_NS = 10                       # testbench: half clock period
SEQ = (0, 1, 1, 0, 0, 1, 0, 1)     # D captured at the rising edges


def specify_values(libfile: Path, name: str = CELL) -> dict[str, float]:
    """clk_q_rise, clk_q_fall, setup, hold (ns) of ``name`` from a Liberty file."""
    g = libread.parse_liberty(Path(libfile))
    cells = g.find("cell", name)
    if not cells:
        raise UserError(f"{libfile}: no cell {name}")
    cell = cells[0]
    out: dict[str, float] = {}
    s, ld = vv.SPECIFY_SLEW_NS, vv.SPECIFY_LOAD_PF
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            kind = t.attrs.get("timing_type", "")
            if kind == "rising_edge":
                out["clk_q_rise"] = libread.interpolate(t.find("cell_rise")[0], s, ld)
                out["clk_q_fall"] = libread.interpolate(t.find("cell_fall")[0], s, ld)
            elif kind in ("setup_rising", "hold_rising"):
                vals = [libread.interpolate(t.find(k)[0], s, s)
                        for k in ("rise_constraint", "fall_constraint")]
                out[kind.split("_")[0]] = max(vals)
    missing = {"clk_q_rise", "clk_q_fall", "setup", "hold"} - set(out)
    if missing:
        raise UserError(f"{libfile}: {name} lacks {', '.join(sorted(missing))}")
    return out


def module_text(values: dict[str, float], name: str = CELL) -> str:
    """The flip-flop's Verilog model with the given specify values (ns)."""
    spec = library.spec(name)
    x = spec.extra
    d, clk, q, iq = x["data"], x["clock"], x["output"], x["state"]
    return "\n".join([
        f"// {name}: {spec.function}",
        *vv.module_head(name, library.pin_order(name)),
        f"    input {d};",
        f"    input {clk};",
        f"    output {q};",
        f"    reg {iq};",
        f"    always @(posedge {clk}) {iq} <= {d};",
        f"    assign {q} = {iq};",
        "    specify",
        f"        (posedge {clk} => ({q} +: {d})) = ({values['clk_q_rise']:.3f}, "
        f"{values['clk_q_fall']:.3f});  // rising_edge",
        f"        $setup({d}, posedge {clk}, {values['setup']:.3f});",
        f"        $hold(posedge {clk}, {d}, {values['hold']:.3f});",
        "    endspecify",
        "endmodule",
    ]) + "\n"


def flop_module(libfile: Path, name: str = CELL) -> str:
    """The module of ``name`` with its specify values from ``libfile``."""
    return module_text(specify_values(libfile, name), name)


def _bench(name: str) -> str:
    """Testbench: clock period 2 * HALF_NS, rising edges at HALF_NS + 2 * HALF_NS * k; D
    moves in the low phase 4 ns before each edge, pulses to the other value in the high
    phase of cycles 2 and 4 (1 to 3 ns after the edge) and in the low phase after cycle 5
    (12 to 14 ns after the edge); Q is printed 5 ns after each edge and 5 ns before the
    next, and every Q change with its time."""
    h = HALF_NS
    ev: list[tuple[float, int, str]] = []
    for k, v in enumerate(SEQ):
        edge = h + 2 * h * k
        ev += [(edge - 4, 0, f"D = 1'b{v};"), (edge, 1, "CLK = 1'b1;"),
               (edge + h, 1, "CLK = 1'b0;"), (edge + 5, 2, f"$display(\"S {k} %b\", Q);"),
               (edge + 2 * h - 5, 2, f"$display(\"P {k} %b\", Q);")]
        if k in (2, 4):
            ev += [(edge + 1, 0, f"D = 1'b{1 - v};"), (edge + 3, 0, f"D = 1'b{v};")]
        if k == 5:
            ev += [(edge + 12, 0, f"D = 1'b{1 - v};"), (edge + 14, 0, f"D = 1'b{v};")]
    lines = ["`timescale 1ns / 1ps", "module tb_flop;", "    reg D, CLK;", "    wire Q;",
             f"    {name} dut (.D(D), .CLK(CLK), .Q(Q));",
             "    always @(Q) $display(\"C %0.4f %b\", $realtime, Q);",
             "    initial begin", f"        D = 1'b{SEQ[0]}; CLK = 1'b0;"]
    t = 0.0
    for when, _order, stmt in sorted(ev):
        lines.append(f"        #{when - t:g} {stmt}")
        t = when
    lines += ["        #1 $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def check_model(text: str, work: Path, name: str = CELL) -> CheckResult:
    """Simulate the module ``text`` (see the module docstring)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    vf = work / f"{name}.v"
    vf.write_text("`timescale 1ns / 1ps\n" + text)
    tb = work / "tb_flop.v"
    tb.write_text(_bench(name))
    out = vv._iverilog([vf, tb], "tb_flop", work)
    m = vv.modules(text).get(name, "")
    pm = re.search(r"=\s*\(\s*([-\d.]+)\s*,\s*([-\d.]+)\s*\)", m)
    rise, fall = (float(pm.group(1)), float(pm.group(2))) if pm else (0.0, 0.0)
    bad = []
    seen = {}
    changes = []
    for ln in out.splitlines():
        tok = ln.split()
        if tok and tok[0] in ("S", "P"):
            seen[(tok[0], int(tok[1]))] = tok[2]
        elif tok and tok[0] == "C":
            changes.append((float(tok[1]), tok[2]))             # ns
    for k, v in enumerate(SEQ):
        for tag in ("S", "P"):
            if seen.get((tag, k)) != str(v):
                bad.append(f"cycle {k} {'after the edge' if tag == 'S' else 'before the next'}: "
                           f"Q={seen.get((tag, k), 'nothing')} want {v}")
    # every change of Q (after the first, from x) comes the specify delay after an edge
    edges = [HALF_NS + 2 * HALF_NS * k for k in range(len(SEQ))]
    delays = []
    for tq, val in changes:
        if val not in ("0", "1"):
            continue
        e = max((x for x in edges if x <= tq), default=None)
        if e is None:
            bad.append(f"Q changed at {tq} ns before any edge")
            continue
        delays.append((round(tq - e, 3), val))
    want = {"1": round(rise, 3), "0": round(fall, 3)}
    for dl, val in delays[1:]:
        if dl <= 0 or abs(dl - want[val]) > 1.5e-3:
            bad.append(f"Q -> {val} {dl} ns after the edge (specify {want[val]}; must be > 0)")
    n = len(SEQ)
    ok = not bad and len(delays) > 1
    detail = (f"{n} edges: Q = D at each rising edge and held; Q moves "
              f"{rise:.3f} / {fall:.3f} ns after the edge (specify)" if ok else
              "; ".join(bad[:3]) or "Q never moved")
    return CheckResult("verilog-flop", name, ok, detail, figures={"edges": n, "wrong": len(bad)})
