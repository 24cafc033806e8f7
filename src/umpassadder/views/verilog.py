"""Verilog views: a functional model of every leaf cell and a structural model of every
slice, and the checks that keep them honest.

Cells (``lib/umpa_hv/verilog/umpa_hv.v``): one module per cell.  Each output is an ``assign``
of a minimal sum of products computed (Quine-McCluskey) from the cell's truth table
(``SPEC.logic``); constant outputs (the tie cell) are 1'b1 / 1'b0.  A ``specify`` block
lists exactly the arcs of ``cells/arcs.py`` (``+=>`` positive_unate, ``-=>``
negative_unate, ``=>`` non_unate) with (rise, fall) delays in ns read from the tt cell
Liberty (``umpa_hv_tt_3v30.lib``) at one point of its tables: input transition
``SPECIFY_SLEW_NS`` and output load ``SPECIFY_LOAD_PF`` (0.15 ns / 5 fF, a grid point, so
the values are table entries, not interpolations).  An SDF from a timing tool overrides
them; without one a simulator uses these (the file header states the point).
A module's ports are in the cell's pin order (``library.pin_order``): the signals, then the
supplies, which are ports only under ``USE_POWER_PINS`` (as in the kit's libraries).

Slices (``lib/umpa_hv/verilog/<slice>.v``): the mapped slice netlist as instances of the
cells, its ports in the slice's order (``slices.cdl.slice_ports``), the supplies again
under ``USE_POWER_PINS``, where every instance's supply pins are tied to them too.

Checks: :func:`check_cells` simulates the cell models with Icarus Verilog on every input
vector and compares with ``SPEC.logic``; :func:`check_specify` compares every module's
specify paths with ``arcs()``; :func:`check_slice` simulates a slice model (with the
specify delays: ``iverilog -gspecify``) on every input vector against integer addition,
sampling ``STEP_NS`` after each vector, and reports the latest output change after a
vector (``settle_ns``): zero would mean the delays are not there.
"""
from __future__ import annotations

import logging
import re
from itertools import product
from pathlib import Path

from umpassadder.libpaths import TREE_VERILOG
from umpassadder import tools
from umpassadder.cells import library
from umpassadder.cells.arcs import Arc, arcs
from umpassadder.cells.library import CellSpec
from umpassadder.errors import CheckFailed, UserError
from umpassadder.slices.netlist import SliceNetlist
from umpassadder.verify.result import CheckResult
from umpassadder.views.lef import write_text  # noqa: F401 - the views' one writer (vv.write_text)

log = logging.getLogger(__name__)

VERILOG_DIR = TREE_VERILOG
CELL_V = VERILOG_DIR / "umpa_hv.v"
_SENSE_OP = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
_OP_SENSE = {v: k for k, v in _SENSE_OP.items()}
SPECIFY_SLEW_NS = 0.15      # input transition at which the specify delays are read
SPECIFY_LOAD_PF = 0.005     # output load at which the specify delays are read
STEP_NS = 20                # testbench: time between vectors (> any model's settling)


def specify_delays(libfile: Path | None = None) -> dict[tuple[str, str, str], tuple[float, float]]:
    """(cell, pin, out) -> (rise, fall) ns from the tt Liberty at the specify point."""
    from umpassadder.views import liberty as lib
    from umpassadder.views import libread
    libfile = Path(libfile or lib.lib_path("tt"))
    if not libfile.exists():
        raise UserError(f"no Liberty file {libfile} for the specify delays (run `umpassadder liberty`)")
    g = libread.parse_liberty(libfile)
    out: dict[tuple[str, str, str], tuple[float, float]] = {}
    for cell in g.find("cell"):
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                if t.attrs.get("timing_type", "combinational") != "combinational":
                    continue                  # the flop's clock arc and checks: flop_verilog
                rf = []
                for kind in ("cell_rise", "cell_fall"):
                    tab = t.find(kind)
                    if not tab:
                        raise UserError(f"{libfile}: {cell.args[0]} {t.attrs.get('related_pin')}"
                                        f"->{pin.args[0]} has no {kind}")
                    rf.append(libread.interpolate(tab[0], SPECIFY_SLEW_NS, SPECIFY_LOAD_PF))
                out[(cell.args[0], t.attrs["related_pin"], pin.args[0])] = (rf[0], rf[1])
    return out


# ---------------------------------------------------------------------------- minimiser
def _combine(a: str, b: str) -> str | None:
    diff = [i for i, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
        i = diff[0]
        return a[:i] + "-" + a[i + 1:]
    return None


def _covers(imp: str, m: str) -> bool:
    return all(c in ("-", d) for c, d in zip(imp, m))


def minimal_sop(names: tuple[str, ...], ones: list[str]) -> list[str]:
    """Prime implicants covering ``ones`` (bit strings over ``names``): Quine-McCluskey
    with essential primes first, then the prime covering most remaining minterms
    (ties broken by fewest literals, then text, so the result is deterministic)."""
    primes: set[str] = set()
    level = set(ones)
    while level:
        used: set[str] = set()
        nxt: set[str] = set()
        items = sorted(level)
        for i, a in enumerate(items):
            for b in items[i + 1:]:
                c = _combine(a, b)
                if c:
                    nxt.add(c)
                    used.update((a, b))
        primes |= level - used
        level = nxt
    left = set(ones)
    chosen: list[str] = []
    for m in sorted(ones):                       # essential primes
        cov = [p for p in primes if _covers(p, m)]
        if len(cov) == 1 and cov[0] not in chosen:
            chosen.append(cov[0])
    for p in chosen:
        left -= {m for m in left if _covers(p, m)}
    while left:
        best = min(primes, key=lambda p: (-sum(_covers(p, m) for m in left),
                                          len(p) - p.count("-"), p))
        chosen.append(best)
        left -= {m for m in left if _covers(best, m)}
    return sorted(chosen, key=lambda p: (len(p) - p.count("-"), p))


def expression(spec: CellSpec, out: str) -> str:
    """Verilog expression of output ``out`` from the cell function over every input
    vector (a complement input the function ignores stays out of the expression)."""
    assert spec.logic is not None or not spec.inputs
    table = [(v, spec.logic(v)) for v in (dict(zip(spec.inputs, bits)) for bits in
                                           product((0, 1), repeat=len(spec.inputs)))] \
        if spec.logic is not None else []
    if not spec.inputs:
        vec = spec.logic({}) if spec.logic else {}
        return "1'b1" if vec.get(out) else "1'b0"
    ones = ["".join(str(v[i]) for i in spec.inputs) for v, o in table if o[out]]
    if not ones:
        return "1'b0"
    if len(ones) == len(table):
        return "1'b1"
    terms = []
    for imp in minimal_sop(spec.inputs, ones):
        lits = [n if c == "1" else f"!{n}" for n, c in zip(spec.inputs, imp) if c != "-"]
        terms.append(" & ".join(lits) if len(lits) > 0 else "1'b1")
    if len(terms) == 1:
        return terms[0]
    return " | ".join(f"({t})" if "&" in t else t for t in terms)


# ---------------------------------------------------------------------------- writing
def module_head(name: str, ports: list[str] | tuple[str, ...]) -> list[str]:
    """A module's header in the order of ``ports``: its supplies (``library.SUPPLY_ORDER``)
    last, ports (inout) only under ``USE_POWER_PINS``; without supplies, one line."""
    sig = [p for p in ports if p not in library.SUPPLY_ORDER]
    sup = [p for p in ports if p in library.SUPPLY_ORDER]
    if list(ports) != sig + sup:
        raise ValueError(f"{name}: the supplies must follow the signals in {' '.join(ports)}")
    if not sup:
        return [f"module {name} ({', '.join(sig)});"]
    return [f"module {name} (", *([f"    {', '.join(sig)}"] if sig else []),
            "`ifdef USE_POWER_PINS", f"    {', ' if sig else ''}{', '.join(sup)}", "`endif", ");",
            "`ifdef USE_POWER_PINS", f"    inout {', '.join(sup)};", "`endif"]


def cell_module(spec: CellSpec,
                delays: dict[tuple[str, str, str], tuple[float, float]] | None = None) -> str:
    """A leaf cell's Verilog model: an ``assign`` per output from SPEC.logic and a specify
    path per arc with ``delays[(cell, pin, out)]`` = (rise, fall) ns (None: zero delays)."""
    out = [f"// {spec.name}: {spec.function}",
           *module_head(spec.name, library.pin_order(spec.name))]
    for p in spec.inputs:
        out.append(f"    input {p};")
    for p in spec.outputs:
        out.append(f"    output {p};")
    for p in spec.outputs:
        out.append(f"    assign {p} = {expression(spec, p)};")
    cell_arcs = arcs(spec)
    if cell_arcs:
        out.append("    specify")
        for a in cell_arcs:
            if delays is None:
                rise, fall = 0.0, 0.0
            elif (spec.name, a.pin, a.out) in delays:
                rise, fall = delays[(spec.name, a.pin, a.out)]
            else:
                raise UserError(f"the tt Liberty has no arc {spec.name} {a.pin}->{a.out} "
                                "for the specify delays (run `umpassadder liberty`)")
            out.append(f"        ({a.pin} {_SENSE_OP[a.sense]} {a.out}) = ({rise:.3f}, {fall:.3f});"
                       f"  // {a.sense}")
        out.append("    endspecify")
    out.append("endmodule")
    return "\n".join(out) + "\n"


def render_cell_verilog(libfile: Path | None = None) -> str:
    """The cell models; specify delays from ``libfile`` (default: the tt cell Liberty)."""
    from umpassadder.views import liberty as lib
    from umpassadder.views import libread
    path = Path(libfile or lib.lib_path("tt"))
    delays = specify_delays(path)
    head = ("// umpa_hv: functional models of the SKY130 thick-oxide pass-transistor adder cells\n"
            "// generated by umpassadder.views.verilog from each cell's SPEC.logic -- do not edit\n"
            f"// specify delays (rise, fall) in ns: {path.name} (tt, 3.3 V, 27 C) at input "
            f"transition {SPECIFY_SLEW_NS:g} ns and output load {SPECIFY_LOAD_PF * 1e3:g} fF\n"
            "`timescale 1ns / 1ps\n")
    from umpassadder.views import flop_verilog
    return head + "\n" + "\n".join(
        flop_verilog.flop_module(path, s.name) if s.kind == "flop" else cell_module(s, delays)
        for s in library.all_specs())


def structural_module(name: str, inputs: list[str], outputs: list[str],
                      instances: list[tuple[str, str, dict[str, str]]], comment: str = "",
                      ports: list[str] | None = None, power: dict[str, str] | None = None) -> str:
    """A structural module: ``instances`` are (instance, cell, pin -> net); ``ports``: the
    header's order (default: inputs, then outputs; supplies as ``module_head``);
    ``power``: the net of each supply pin of a leaf cell, tied under USE_POWER_PINS."""
    nets = sorted({n for _i, _c, conn in instances for n in conn.values()}
                  - set(inputs) - set(outputs), key=_natural)
    out = [f"// {name}: {comment}" if comment else f"// {name}",
           *module_head(name, ports if ports is not None else inputs + outputs)]
    out += [f"    input {p};" for p in inputs]
    out += [f"    output {p};" for p in outputs]
    out += [f"    wire {n};" for n in nets]
    for inst, cell, conn in instances:
        if cell in library.CELL_NAMES:
            spec = library.spec(cell)
            pins = [p for p in spec.inputs + spec.outputs if p in conn]
            if set(conn) - set(pins):
                raise UserError(f"{name}: {inst} ({cell}) has no pins {sorted(set(conn) - set(pins))}")
        else:
            pins = list(conn)                  # a block (slice macro): pins as given
        args = ", ".join(f".{p}({_ident(conn[p])})" for p in pins)
        if power and cell in library.CELL_NAMES:
            tie = ", ".join(f".{p}({power[p]})" for p in library.pin_order(cell) if p in power)
            out += [f"    {cell} {_ident(inst)} ({args}", "`ifdef USE_POWER_PINS",
                    f"        , {tie}", "`endif", "    );"]
        else:
            out.append(f"    {cell} {_ident(inst)} ({args});")
    out.append("endmodule")
    return "\n".join(out) + "\n"


def _natural(s: str) -> tuple:
    return tuple(int(t) if t.isdigit() else t for t in re.split(r"(\d+)", s))


def _ident(s: str) -> str:
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", s):
        return s
    return f"\\{s} "


def slice_module(nl: SliceNetlist) -> str:
    """A slice's structural Verilog from its mapped netlist, its ports in the slice's order."""
    from umpassadder.slices.cdl import SUPPLY_NETS, slice_ports
    ins = list(dict.fromkeys(p.name for p in nl.ports if p.direction == "input"))
    outs = list(dict.fromkeys(p.name for p in nl.ports if p.direction == "output"))
    inst = [(i.name, i.cell, dict(i.conn)) for i in nl.instances]
    return ("// generated by umpassadder.views.verilog from the mapped slice netlist -- do not edit\n"
            "`timescale 1ns / 1ps\n"
            + structural_module(nl.name, ins, outs, inst,
                                f"{nl.rows}-bit slice, {len(inst)} leaf-cell instances",
                                ports=slice_ports(nl), power=SUPPLY_NETS))


# ---------------------------------------------------------------------------- checks
def modules(text: str) -> dict[str, str]:
    """Module name -> module text."""
    return {m.group(1): m.group(0) for m in
            re.finditer(r"^module\s+(\w+)\b.*?^endmodule", text, re.S | re.M)}


def specify_arcs(module_text: str) -> list[Arc]:
    """The specify paths of one module as Arcs (sense from the polarity operator)."""
    m = re.search(r"specify(.*?)endspecify", module_text, re.S)
    if not m:
        return []
    out = []
    for pm in re.finditer(r"\(\s*(\w+)\s*([+-]?=>)\s*(\w+)\s*\)", m.group(1)):
        out.append(Arc(pm.group(1), pm.group(3), _OP_SENSE[pm.group(2)]))
    return out


def check_specify(text: str, names: tuple[str, ...] = library.CELL_NAMES) -> list[CheckResult]:
    """Per cell: the specify paths of the models equal ``arcs()``."""
    mods = modules(text)
    res = []
    for name in names:
        if name not in mods:
            res.append(CheckResult("verilog-arcs", name, False, "no module"))
            continue
        want = sorted(arcs(library.spec(name)), key=lambda a: (a.pin, a.out))
        got = sorted(specify_arcs(mods[name]), key=lambda a: (a.pin, a.out))
        ok = want == got
        detail = (f"{len(got)} specify paths = arcs()" if ok else
                  f"specify {[(a.pin, a.out, a.sense) for a in got]} != arcs "
                  f"{[(a.pin, a.out, a.sense) for a in want]}")
        res.append(CheckResult("verilog-arcs", name, ok, detail, figures={"arcs": len(got)}))
    return res


def specify_values(module_text: str) -> dict[tuple[str, str], tuple[float, float]]:
    """(pin, out) -> (rise, fall) of the specify paths of one module."""
    m = re.search(r"specify(.*?)endspecify", module_text, re.S)
    out: dict[tuple[str, str], tuple[float, float]] = {}
    if m:
        for pm in re.finditer(r"\(\s*(\w+)\s*[+-]?=>\s*(\w+)\s*\)\s*=\s*\(\s*([-\d.eE+]+)\s*,"
                              r"\s*([-\d.eE+]+)\s*\)", m.group(1)):
            out[(pm.group(1), pm.group(2))] = (float(pm.group(3)), float(pm.group(4)))
    return out


def check_specify_delays(text: str, libfile: Path | None = None,
                         names: tuple[str, ...] = library.CELL_NAMES) -> list[CheckResult]:
    """Every specify path's (rise, fall) equals the tt Liberty at the specify point
    (to the 1 ps the file prints)."""
    want = specify_delays(libfile)
    mods = modules(text)
    res = []
    for name in names:
        cell_arcs = arcs(library.spec(name))
        if not cell_arcs:
            continue
        got = specify_values(mods.get(name, ""))
        bad = []
        for a in cell_arcs:
            w = want.get((name, a.pin, a.out))
            g = got.get((a.pin, a.out))
            if w is None or g is None or any(abs(x - round(y, 3)) > 5e-4 for x, y in zip(g, w)):
                bad.append(f"{a.pin}->{a.out} specify {g} Liberty "
                           f"{tuple(round(y, 3) for y in w) if w else None}")
        res.append(CheckResult("verilog-delays", name, not bad,
                               f"{len(cell_arcs)} specify delays = tt Liberty at "
                               f"{SPECIFY_SLEW_NS:g} ns / {SPECIFY_LOAD_PF * 1e3:g} fF"
                               if not bad else "; ".join(bad[:3])))
    return res


def _iverilog(files: list[Path], top: str, work: Path) -> str:
    """Compile with iverilog and run with vvp; stdout of the simulation."""
    tools.which("iverilog")
    tools.which("vvp")
    exe = work / f"{top}.vvp"
    tools.run(["iverilog", "-g2012", "-gspecify", "-s", top, "-o", str(exe), *map(str, files)],
              cwd=work, timeout=120, log_name=f"{top}.iverilog.log")
    res = tools.run(["vvp", "-n", str(exe)], cwd=work, timeout=300, log_name=f"{top}.vvp.log")
    return res.stdout


def check_cells(vfile: Path, work: Path, names: tuple[str, ...] = library.CELL_NAMES
                ) -> list[CheckResult]:
    """Simulate every cell model on every input vector; compare with SPEC.logic."""
    work.mkdir(parents=True, exist_ok=True)
    specs = [library.spec(n) for n in names if library.spec(n).logic is not None]
    tb = ["`timescale 1ns / 1ps", "module tb;"]
    for s in specs:
        for p in s.inputs:
            tb.append(f"    reg {s.name}__{p};")
        for p in s.outputs:
            tb.append(f"    wire {s.name}__{p};")
        conns = ", ".join(f".{p}({s.name}__{p})" for p in s.inputs + s.outputs)
        tb.append(f"    {s.name} u_{s.name} ({conns});")
    tb.append("    initial begin")
    for s in specs:
        for bits in product((0, 1), repeat=len(s.inputs)):
            for p, b in zip(s.inputs, bits):
                tb.append(f"        {s.name}__{p} = 1'b{b};")
            fmt = " ".join(["%b"] * len(s.outputs))
            args = ", ".join(f"{s.name}__{p}" for p in s.outputs)
            vec = "".join(map(str, bits))
            tb.append(f"        #{STEP_NS} $display(\"V {s.name} {vec or '-'} {fmt}\", {args});")
    tb += ["        $finish;", "    end", "endmodule"]
    tbf = work / "tb_cells.v"
    tbf.write_text("\n".join(tb) + "\n")
    got: dict[str, dict[str, list[str]]] = {}
    for line in _iverilog([vfile, tbf], "tb", work).splitlines():
        if line.startswith("V "):
            _v, name, vec, *outs = line.split()
            got.setdefault(name, {})[vec] = outs
    res = []
    for s in specs:
        bad = []
        for v, o in s.truth_table():
            vec = "".join(str(v[p]) for p in s.inputs) or "-"
            want = [str(o[p]) for p in s.outputs]
            have = got.get(s.name, {}).get(vec)
            if have != want:
                bad.append(f"{','.join(f'{p}={v[p]}' for p in s.inputs)}: "
                           f"{'/'.join(s.outputs)} expected {'/'.join(want)} got "
                           f"{'/'.join(have) if have else 'nothing'}")
        n = 2 ** len(s.inputs)
        res.append(CheckResult("verilog-logic", s.name, not bad,
                               f"{n} vectors = SPEC.logic" if not bad else
                               f"{len(bad)}/{n} vectors wrong, first {bad[0]}",
                               figures={"vectors": n, "wrong": len(bad)}))
    return res


def adder_testbench(top: str, bits: int, cin: str, cout: str, sub: str | None = None,
                    step_ns: int = STEP_NS) -> str:
    """Testbench printing ``a b ci sub s co settle`` per vector: every vector for up to 5
    bits, else the corner cases (all 0 / all 1 operands) and 4000 pseudo-random vectors
    (fixed seed, so a run is repeatable); ``sub`` names an operand-inversion input.  Each
    vector is applied, held ``step_ns`` and sampled; ``settle`` is the time from applying
    it to the last output change (0 if none changed)."""
    outs = [f"S{i}" for i in range(bits)] + [cout]
    tb = ["`timescale 1ns / 1ps", "module tb;", f"    reg [{bits - 1}:0] a, b;", "    reg ci, sb;",
          "    integer seed, i, j, k, m;", "    realtime t_apply, t_last;"]
    tb += [f"    wire {o};" for o in outs]
    tb.append(f"    always @({' or '.join(outs)}) t_last = $realtime;")
    conns = [f".A{i}(a[{i}])" for i in range(bits)] + [f".B{i}(b[{i}])" for i in range(bits)]
    conns += [f".{cin}(ci)"] + [f".{o}({o})" for o in outs]
    if sub:
        conns.append(f".{sub}(sb)")
    tb.append(f"    {top} dut ({', '.join(conns)});")
    svec = "{" + ", ".join(f"S{i}" for i in reversed(range(bits))) + "}"
    show = (f't_apply = $realtime; #{step_ns} $display("V %0d %0d %0d %0d %0d %b %0.4f", a, b, '
            f'ci, sb, {svec}, {cout}, (t_last > t_apply) ? t_last - t_apply : 0.0);')
    tb += ["    initial begin", "        seed = 1; sb = 0;"]
    subs = 2 if sub else 1
    if bits <= 5:
        tb += [f"        for (m = 0; m < {subs}; m = m + 1)",
               f"        for (i = 0; i < {2 ** bits}; i = i + 1)",
               f"          for (j = 0; j < {2 ** bits}; j = j + 1)",
               "            for (k = 0; k < 2; k = k + 1) begin",
               "              a = i; b = j; ci = k; sb = m;",
               f"              {show}",
               "            end"]
    else:
        tb += [f"        for (m = 0; m < {subs}; m = m + 1)",
               "          for (i = 0; i < 8; i = i + 1) begin",
               f"            a = {{{bits}{{i[0]}}}}; b = {{{bits}{{i[1]}}}}; ci = i[2]; sb = m;",
               f"            {show}",
               "          end",
               "        for (i = 0; i < 4000; i = i + 1) begin",
               f"          a = $random(seed); b = $random(seed); ci = i[0]; sb = {'i[1]' if sub else '0'};",
               f"          {show}",
               "        end"]
    tb += ["        $finish;", "    end", "endmodule"]
    return "\n".join(tb) + "\n"


def check_adder(files: list[Path], top: str, bits: int, work: Path, cin: str = "C0",
                cout: str | None = None, sub: str | None = None) -> CheckResult:
    """Simulate an adder model; compare S and the carry out with a + (b ^ sub) + ci."""
    work.mkdir(parents=True, exist_ok=True)
    cout = cout or f"C{bits}"
    tbf = work / f"tb_{top}.v"
    tbf.write_text(adder_testbench(top, bits, cin, cout, sub))
    n = bad = 0
    first = ""
    settle = 0.0
    mask = (1 << bits) - 1
    for line in _iverilog([*files, tbf], "tb", work).splitlines():
        if not line.startswith("V "):
            continue
        _v, a, b, ci, sb, s, co, st = line.split()
        n += 1
        settle = max(settle, float(st))
        bb = int(b) ^ (mask if sb == "1" else 0)
        total = int(a) + bb + int(ci)
        want_s, want_c = total & mask, total >> bits
        if not s.isdigit() or co not in "01" or int(s) != want_s or int(co) != want_c:
            bad += 1
            if not first:
                first = (f"A={a} B={b} CI={ci}{f' {sub}={sb}' if sub else ''}: S={s} CO={co}, "
                         f"expected S={want_s} CO={want_c}")
    if n == 0:
        raise CheckFailed(f"the testbench of {top} printed no vector (see {work})")
    what = "a + (b ^ sub) + ci" if sub else "a + b + ci"
    return CheckResult("verilog-adder", top, bad == 0,
                       (f"{n} vectors = {what}, outputs settled within {settle:.3f} ns "
                        f"(sampled after {STEP_NS} ns)") if not bad else
                       f"{bad}/{n} wrong, first {first}",
                       figures={"vectors": n, "wrong": bad, "settle_ns": round(settle, 4)})


def check_slice(name: str, vfile: Path, cells_v: Path, work: Path) -> CheckResult:
    """The slice model (cell models with their specify delays) against the adder on every
    vector; it also fails when no output changes after its inputs (delays missing)."""
    bits = int(re.search(r"(\d+)", name).group(1))  # type: ignore[union-attr]
    r = check_adder([cells_v, vfile], name, bits, work / name)
    if r.ok and not float(r.figures["settle_ns"]) > 0:
        r.ok = False
        r.detail = "every output changed with its inputs: the specify delays are missing"
    return r


def yosys_reads(files: list[Path], work: Path) -> CheckResult:
    """yosys parses the models, specify blocks included (a second parser's opinion)."""
    work.mkdir(parents=True, exist_ok=True)
    script = "; ".join(f"read_verilog -specify {f}" for f in files) + "; hierarchy; stat"
    res = tools.run(["yosys", "-q", "-p", script], cwd=work, timeout=120, check=False)
    ok = res.returncode == 0
    tail = (res.stdout + res.stderr).strip().splitlines()[-2:]
    return CheckResult("verilog-yosys", ",".join(f.name for f in files), ok,
                       "yosys read_verilog -specify: no error" if ok else " | ".join(tail))
