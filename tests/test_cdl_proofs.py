"""Switch-level proofs from the hand-written CDL transistors: every cell, every slice,
planted CDL faults (damaged copies written on the fly), bad CDL input, the build hook."""
import copy
import re
import subprocess
import sys
from itertools import product

import pytest
import z3

from umpassadder.cells import library
from umpassadder.cli import main
from umpassadder.errors import UserError
from umpassadder.logic.cdlswitch import WEAK_L_UM, parse_cdl
from umpassadder.slices.slice import SLICE_NAMES, Slice
from umpassadder.verify.cdlproofs import (
    FAILED, PROVED, SEQUENTIAL, SEQUENTIAL_KINDS, _legal, cell_circuit, check, prove_cell,
    prove_slice)

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)(.*)$")


def run_cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "umpassadder.cli", *args],
                          capture_output=True, text=True, timeout=120, check=False)


def devices(text: str) -> list[re.Match]:
    return [m for m in map(DEVICE.match, text.splitlines()) if m]


def legal_vectors(spec):
    vecs = [dict(zip(spec.inputs, b)) for b in product((0, 1), repeat=len(spec.inputs))]
    legal = getattr(spec, "legal", None)
    return [v for v in vecs if legal is None or legal(v)]


def assert_fails_at_vector(name, cdl, res):
    """The reported vector, asked again on its own, fails again (not a solver artefact)."""
    spec = library.spec(name)
    assert res.status == FAILED and res.problems, res.line()
    assert set(res.vector) == set(spec.inputs)
    again = check(cell_circuit(name, cdl),
                  lambda inp: _expected(spec, inp), frozenset(spec.reduced_swing),
                  care=lambda inp: z3.And([inp[i] == bool(b) for i, b in res.vector.items()]))
    assert again.status == FAILED and again.vector == res.vector, again.line()


def _expected(spec, inp, flip=None):
    """SPEC.logic as z3 (``flip``: (vector, output) whose expected bit is inverted)."""
    out = {o: [] for o in spec.outputs}
    for v in legal_vectors(spec):
        got = spec.logic(v)
        lit = z3.And([inp[i] if b else z3.Not(inp[i]) for i, b in v.items()] or [True])
        for o in spec.outputs:
            bit = got[o] ^ (1 if flip == (tuple(v.items()), o) else 0)
            if bit:
                out[o].append(lit)
    return {o: z3.Or(t) if t else z3.BoolVal(False) for o, t in out.items()}


# ---------------------------------------------------------------- every cell, every slice
@pytest.mark.parametrize("name", library.CELL_NAMES)
def test_cell_proved_from_transistors(name):
    spec = library.spec(name)
    res = prove_cell(name)
    assert res.ok, res.line()
    assert res.line().startswith(("PROVED", "SEQUENTIAL"))
    ndev = len(devices(spec.cdl.read_text()))
    assert res.devices == ndev
    if spec.kind == "flop":             # proved as two latches (test_flop_proved_...)
        assert res.status == PROVED and "positive-edge flip-flop" in res.line()
    elif res.status == SEQUENTIAL:
        assert spec.logic is None or any(k in spec.kind.lower() for k in SEQUENTIAL_KINDS)
        assert "sequential: not proved combinationally" in res.line()
    elif spec.logic is None:
        assert not spec.inputs and not spec.outputs
    else:
        assert ndev > 0


@pytest.mark.parametrize("name", [n for n in library.CELL_NAMES
                                  if library.spec(n).logic is not None])
def test_cell_proof_is_not_vacuous(name):
    """Flipping one expected bit (first legal vector, each output) must be caught there."""
    spec = library.spec(name)
    if prove_cell(name).status == SEQUENTIAL:
        pytest.fail(f"{name} is sequential but has SPEC.logic: prove it another way")
    circ = cell_circuit(name)
    v = legal_vectors(spec)[0]
    for o in spec.outputs:
        res = check(circ, lambda inp, o=o: _expected(spec, inp, (tuple(v.items()), o)),
                    frozenset(spec.reduced_swing), care=_legal(spec))
        assert res.status == FAILED and res.vector == v, res.line()
        assert f"output {o} is wrong" in res.problems


@pytest.mark.parametrize("name", SLICE_NAMES)
def test_slice_proved_from_transistors(name):
    s = Slice.from_name(name)            # Slice.prove ran the transistor proof already
    res = prove_slice(s.netlist)
    assert res.status == PROVED, res.line()
    want = sum(len(devices(library.spec(i.cell).cdl.read_text())) for i in s.netlist.instances)
    assert res.devices == want > 0
    assert res.line().startswith(f"PROVED: {name} (flat transistors = 4-bit adder)")


# ---------------------------------------------------------------- the flip-flop
def test_flop_proved_as_two_latches():
    res = prove_cell("umpa_dfxtp_x1")
    assert res.status == PROVED, res.line()
    assert "M = D while CLK = 0, Q = M while CLK = 1" in res.line()


def _flop_fault(tmp_path, edit) -> tuple[object, str]:  # type: ignore[no-untyped-def]
    real = library.spec("umpa_dfxtp_x1").cdl.read_text()
    damaged = edit(real)
    assert damaged != real
    cdl = tmp_path / "umpa_dfxtp_x1.cdl"
    cdl.write_text(damaged)
    return prove_cell("umpa_dfxtp_x1", cdl), damaged


def test_fault_flop_master_enable_swapped(tmp_path, record_property):
    """The master's multiplexer clocked like the slave's (CLKB and CLKI exchanged on XN3,
    XP3, XN4, XP4): both latches open on the same phase."""
    def edit(text: str) -> str:
        out = []
        for ln in text.splitlines():
            if ln.split()[:1] and ln.split()[0] in ("XN3", "XP3", "XN4", "XP4"):
                t = ln.split()
                t[2] = {"CLKB": "CLKI", "CLKI": "CLKB"}[t[2]]
                ln = " ".join(t)
            out.append(ln)
        return "\n".join(out) + "\n"
    res, _ = _flop_fault(tmp_path, edit)
    assert res.status == FAILED, res.line()
    assert "master not transparent" in res.line(), res.line()
    record_property("caught", f"umpa_dfxtp_x1 CDL, master enables swapped to the slave's "
                              f"phase: prove_cell: {res.line()[:110]}")


def test_fault_flop_clock_cut(tmp_path, record_property):
    """The slave multiplexer's CLKI gate cut off (XN7 on a net nothing drives)."""
    def edit(text: str) -> str:
        return "\n".join(" ".join(["XN7", ln.split()[1], "CLKCUT", *ln.split()[3:]])
                         if ln.startswith("XN7 ") else ln for ln in text.splitlines()) + "\n"
    res, _ = _flop_fault(tmp_path, edit)
    assert res.status == FAILED, res.line()
    assert "gate net CLKCUT floats" in res.line(), res.line()
    record_property("caught", f"umpa_dfxtp_x1 CDL, slave clock gate cut: prove_cell: "
                              f"{res.line()[:110]}")


# ---------------------------------------------------------------- planted CDL faults
def test_fault_n2_select_data_swapped(tmp_path, record_property):
    real = library.spec("umpa_n2").cdl.read_text()
    spec = library.spec("umpa_n2")
    # first pass transistor (source/drain on no supply) gated by S: swap gate and data pin
    m = next(m for m in devices(real) if m.group(3) == "S"
             and {m.group(2), m.group(4)} & set(spec.inputs))
    dpos = 2 if m.group(2) in spec.inputs else 4
    parts = list(m.groups())
    parts[dpos - 1], parts[2] = parts[2], parts[dpos - 1]
    damaged = real.replace(m.group(0), " ".join(parts[:6]) + parts[6])
    assert damaged != real
    cdl = tmp_path / "umpa_n2.cdl"
    cdl.write_text(damaged)
    res = prove_cell("umpa_n2", cdl)
    assert res.status == FAILED, res.line()
    assert res.line().startswith("COUNTEREXAMPLE: umpa_n2: S=")
    assert any(p.startswith("output Y") for p in res.problems), res.problems
    assert_fails_at_vector("umpa_n2", cdl, res)
    record_property("caught", f"umpa_n2 CDL, {m.group(1)} select/data swapped: "
                              f"prove_cell: {res.line()[:110]}")


def test_fault_c1_tg_pfet_missing(tmp_path, record_property):
    real = library.spec("umpa_c1").cdl.read_text()
    # a pfet touching the output Y: one half of a transmission gate
    m = next(m for m in devices(real) if "pfet" in m.group(6) and "Y" in (m.group(2), m.group(4)))
    cdl = tmp_path / "umpa_c1.cdl"
    cdl.write_text(real.replace(m.group(0) + "\n", ""))
    res = prove_cell("umpa_c1", cdl)
    assert res.status == FAILED, res.line()
    assert any("degraded" in p or "floats" in p for p in res.problems), res.problems
    assert_fails_at_vector("umpa_c1", cdl, res)
    record_property("caught", f"umpa_c1 CDL, TG pfet {m.group(1)} missing: prove_cell: "
                              f"{res.line()[:110]}")


def test_fault_inv_driven_both_ways(tmp_path, record_property):
    """An extra pfet from VPWR to Y with its gate on VGND (always on): at A = 1 the nfet
    pulls Y low while it pulls Y high, a fight the proof must name."""
    real = library.spec("umpa_inv_x1").cdl.read_text()
    m = next(m for m in devices(real) if "pfet" in m.group(6) and m.group(2) == "Y")
    extra = " ".join(["XMFIGHT", m.group(2), "VGND", *m.group(4, 5, 6)]) + m.group(7)
    cdl = tmp_path / "umpa_inv_x1.cdl"
    cdl.write_text(real.replace(m.group(0), m.group(0) + "\n" + extra))
    assert len(devices(cdl.read_text())) == len(devices(real)) + 1
    res = prove_cell("umpa_inv_x1", cdl)
    assert res.status == FAILED, res.line()
    assert res.vector == {"A": 1} and "output Y is driven both ways" in res.problems, res.line()
    assert_fails_at_vector("umpa_inv_x1", cdl, res)
    record_property("caught", f"umpa_inv_x1 CDL, always-on pfet XMFIGHT from VPWR to Y: "
                              f"prove_cell: {res.line()[:110]}")


def test_fault_n1b_keeper_not_weak(tmp_path, record_property):
    """A keeper drawn at the pass devices' length is no longer overpowered (ratioed)."""
    real = library.spec("umpa_n1b").cdl.read_text()
    m = next(m for m in devices(real) if float(re.search(r"l=([\d.]+)", m.group(7))[1])
             >= WEAK_L_UM)
    cdl = tmp_path / "umpa_n1b.cdl"
    cdl.write_text(real.replace(m.group(0), re.sub(r"l=[\d.]+", "l=0.5", m.group(0))))
    res = prove_cell("umpa_n1b", cdl)
    assert res.status == FAILED, res.line()
    record_property("caught", f"umpa_n1b CDL, keeper {m.group(1)} at l=0.5: prove_cell: "
                              f"{res.line()[:110]}")


def _pass_nmos_outputs(nl):
    return {i.conn[o] for i in nl.instances if library.spec(i.cell).kind == "pass-nmos"
            for o in library.spec(i.cell).reduced_swing}


def test_fault_slice_reduced_swing_into_static_inverter(record_property):
    name, nl = next((n, copy.deepcopy(Slice.from_name(n).netlist)) for n in SLICE_NAMES
                    if n.endswith("_nmos"))
    # a restoring inverter fed by an NMOS pass output becomes a static one (no keeper)
    inst = next(i for i in nl.instances if library.spec(i.cell).kind == "restoring"
                and i.conn["A"] in _pass_nmos_outputs(nl))
    inst.cell = "umpa_inv_x1"
    res = prove_slice(nl)
    assert res.status == FAILED, res.line()
    assert any("reduced-swing" in p and inst.conn["A"] in p for p in res.problems), res.problems
    record_property("caught", f"{name} with {inst.name} as umpa_inv_x1: prove_slice: "
                              f"{res.problems[0][:100]}")


def test_fault_slice_data_swapped(record_property):
    nl = copy.deepcopy(Slice.from_name("csa4_hybrid").netlist)
    inst, a, b = next((i, a, b) for i in nl.instances for a, b in (("D0", "D1"), ("D00", "D01"))
                      if a in i.conn and b in i.conn and i.conn[a] != i.conn[b])
    inst.conn[a], inst.conn[b] = inst.conn[b], inst.conn[a]
    res = prove_slice(nl)
    assert res.status == FAILED and any("is wrong" in p for p in res.problems), res.line()
    record_property("caught", f"csa4_hybrid with {inst.name} ({inst.cell}) {a}/{b} swapped: "
                              f"prove_slice: {res.line()[:100]}")


def test_build_refuses_to_draw_on_transistor_fault(tmp_path, monkeypatch, capsys,
                                                   record_property):
    nl = Slice.from_name("csa4_nmos").netlist              # proves (the undamaged slice)
    cell = next(i.cell for i in nl.instances if library.spec(i.cell).kind == "pass-nmos")
    spec = library.spec(cell)
    real = spec.cdl.read_text()
    ins = set(spec.inputs)
    # a pass transistor gated by S (its source/drain on a data pin) gets its gate on VGND
    m = next(m for m in devices(real) if m.group(3) == "S" and {m.group(2), m.group(4)} & ins)
    bad = tmp_path / f"{cell}.cdl"
    bad.write_text(real.replace(m.group(0), m.group(0).replace(" S ", " VGND ", 1)))
    orig = library.CellSpec.cdl
    monkeypatch.setattr(library.CellSpec, "cdl", property(
        lambda self: bad if self.name == cell else orig.fget(self)))
    out = tmp_path / "build"
    rc = main(["build", "csa4_nmos", "--solver", "greedy", "--out", str(out)])
    err = capsys.readouterr().err
    assert rc == 1, err
    assert "transistor-level COUNTEREXAMPLE" in err and "no layout drawn" in err, err
    assert not out.exists() or not list(out.rglob("*.mag"))
    record_property("caught", f"{cell} CDL {m.group(1)} gate tied low inside csa4_nmos: "
                              f"build refused (exit 1, no layout): {err.strip()[:90]}")


# ---------------------------------------------------------------- bad CDL, CLI
@pytest.mark.parametrize("text,what", [
    (".subckt umpa_n1 S D0 D1 Y VGND VNB VPB VPWR\nXM0 D0 SB VNB sky130_fd_pr__nfet_g5v0d10v5 "
     "w=1.1 l=0.5\n.ends\n", "4 terminals"),
    (".subckt umpa_n1 S D0 D1 Y VGND VNB VPB VPWR\nXM0 D0 SB Y VNB sky130_fd_pr__nfet_g5v0d10v5 "
     "w=1.1 l=0.5\n", "no .ends"),
    (".subckt umpa_n1 S D0 D1 Y VGND VNB VPB VPWR\nXM0 D0 SB Y VNB sky130_fd_pr__nfet_g5v0d10v5 "
     "w=wide l=0.5\n.ends\n", "bad dimension"),
    (".subckt umpa_n1 S D0 D1 Y VGND VNB VPB VPWR\nR1 D0 Y 1k\n.ends\n", "unsupported element"),
    (".subckt umpa_n1 S D0 D1 Y VGND VNB VPB VPWR\nXM0 D0 SB Y VNB mystery_model w=1 l=1\n"
     ".ends\n", "unknown model"),
    # a transistor line cut short: its last net stands where the model belongs
    (".subckt umpa_n1 S D0 D1 Y VGND VNB VPB VPWR\nXM0 D0 S\n.ends\n", "too few terminals"),
    (".subckt umpa_n1 S D0 D1 Y VGND VNB VPB VPWR\nXM0 D0 S Y VNB w=1.1 l=0.5\n.ends\n",
     "no model"),
])
def test_cdl_syntax_error_is_one_line_user_error(tmp_path, text, what):
    cdl = tmp_path / "bad.cdl"
    cdl.write_text(text)
    with pytest.raises(UserError) as exc:
        prove_cell("umpa_n1", cdl)
    msg = str(exc.value)
    assert "\n" not in msg and what in msg and str(cdl) in msg
    with pytest.raises(UserError):
        parse_cdl(text, "bad.cdl")


def test_cli_cdl_syntax_error_exit_2(tmp_path):
    cdl = tmp_path / "bad.cdl"
    cdl.write_text(".subckt umpa_n1 S D0 D1 Y VGND VNB VPB VPWR\nXM0 D0 SB\n.ends\n")
    proc = run_cli("prove", "--cells", "umpa_n1", "--cdl", str(cdl))
    assert proc.returncode == 2, (proc.stdout, proc.stderr)
    lines = proc.stderr.splitlines()
    assert len(lines) == 1 and "error" in lines[0] and "Traceback" not in proc.stderr


@pytest.mark.parametrize("args", [
    ["prove", "--cells", "umpa_nosuch"],
    ["prove", "--cells", "umpa_n1", "umpa_n2", "--cdl", "x.cdl"],
    ["prove", "--transistors"],
    ["prove", "nosuch4_tg", "--transistors"],
    ["prove", "csa4_tg", "--transistors", "--fault", "swap-select-data"],
    ["prove", "--cells", "umpa_n1", "--cdl", "/nonexistent/umpa_n1.cdl"],
], ids=lambda a: " ".join(a))
def test_cli_bad_input_exit_2(args):
    """Exit code 2, from the command or from the parser (an option the command does not
    take, e.g. ``--fault`` beside ``--transistors``, ends in SystemExit(2))."""
    try:
        rc = main(args)
    except SystemExit as exc:
        rc = exc.code
    assert rc == 2


def test_cli_cells_and_slice(capsys, tmp_path):
    assert main(["prove", "--cells"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(library.CELL_NAMES)
    assert all(ln.startswith(("PROVED", "SEQUENTIAL")) for ln in lines)
    assert main(["prove", "csa4_hybrid", "--transistors"]) == 0
    assert capsys.readouterr().out.startswith("PROVED: csa4_hybrid (flat transistors")
    real = library.spec("umpa_c1").cdl.read_text()
    m = next(m for m in devices(real) if "pfet" in m.group(6) and "Y" in (m.group(2), m.group(4)))
    cdl = tmp_path / "umpa_c1.cdl"
    cdl.write_text(real.replace(m.group(0) + "\n", ""))
    assert main(["prove", "--cells", "umpa_c1", "--cdl", str(cdl)]) == 1
    assert capsys.readouterr().out.startswith("COUNTEREXAMPLE: umpa_c1:")
