"""The macro's sign-off in ngspice (sim.macrosim, ``umpassadder sim csa8_hybrid``): the
tt and ss sessions of csa8_hybrid's RC extraction pass with every sum and carry right
and every reduced-swing node at or above its stated level; the figures re-measured here
from the session's raw file; the reduced-swing nodes shown to be the nodes they claim
(their measured logic is the netlist's, pass outputs stay reduced, keeper nodes reach
the rail); a planted high floor, garbled or missing raw files and a crashing ngspice
fail (an ngspice stand-in on PATH replays a copy of the real raw file, or garbles it,
or crashes); the extraction is the flattened layout's, every transistor with its source
and drain areas (the hierarchy written flat lost them), and a netlist with the areas
zeroed or a floating body stops in ``sim.macroext``; a node missing, joined to another
net or whose keeper is gone fails ``locate``; the minimum and the lowest node with
unequal values in both orders; bad command input is one line and exit code 2.

Cost: the two sessions (31 vectors each, about 40 CPU-s each) and one extraction
(about 4 CPU-s) are computed once per test session (``shared_macro_sim``, about 80
CPU-s); the replays run no ngspice and the unfit extractions no Magic.
"""
from __future__ import annotations

import json
import os
import re
import stat
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import MACRO, _module
from session_cache import shared
from umpassadder import cli, tools
from umpassadder.cells import library
from umpassadder.errors import CheckFailed, UserError
from umpassadder.sim import adder32 as s32
from umpassadder.sim import macrosim
from umpassadder.sim.ngspice import read_raw

CORNERS = ("tt", "ss")
VDD = 3.3


@pytest.fixture(scope="session")
def signoff(macro_build: Path, tmp_path_factory: pytest.TempPathFactory, worker_id: str,
            request: pytest.FixtureRequest):  # type: ignore[no-untyped-def]
    """(Prepared, corner -> MacroSim, work folder): csa8_hybrid extracted once, tt and ss
    side by side (one ngspice process each)."""
    from tool_required import require_tools
    require_tools("magic", "ngspice")

    def compute(out: Path):  # type: ignore[no-untyped-def]
        prep = macrosim.prepare(MACRO, macro_build, out / "extract")
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            runs = {c: pool.submit(macrosim.run, prep, out / c, c) for c in CORNERS}
            return prep, {c: f.result() for c, f in runs.items()}, out
    return shared(tmp_path_factory, worker_id, "shared_macro_sim", compute, _module(request))


def _raw(signoff, corner: str) -> Path:  # type: ignore[no-untyped-def]
    _prep, res, out = signoff
    return out / corner / f"p{res[corner].period_ns:g}" / "adder.raw"


# ------------------------------------------------------------------ the sign-off
@pytest.mark.parametrize("corner", CORNERS)
def test_corner_passes_with_every_level_above_its_floor(signoff, corner, record_property):  # type: ignore[no-untyped-def]
    prep, res, _out = signoff
    r = res[corner]
    assert r.ok, r.line()
    assert r.wrong == [] and r.unsettled == [] and r.low == [] and r.unchecked == []
    assert r.sessions == 1 and r.vectors == s32.DIRECTED + macrosim.RANDOM
    assert r.seed == s32.SEED and r.n_random == macrosim.RANDOM
    floor = library.SWING_MIN_V[corner]
    assert r.floor_v == floor
    # every pass output and TG output behind one, and every keeper node (12 umpa_n1bsb)
    assert len(prep.probes) == len(r.nodes) == len(r.levels) == 38
    assert sum(p.net is None for p in prep.probes) == 12
    assert min(r.levels.values()) >= floor
    for v in (r.worst_delay_ns, r.c0_rise_ns, r.c0_fall_ns, r.b0_rise_ns, r.b0_fall_ns):
        assert v is not None and 0.2 < v < r.period_ns - s32.GUARD_NS
    assert r.energy_pj > 0
    lo = r.min_level
    assert lo is not None
    record_property("table", f"macro sign-off: {r.line()}")


def test_slow_corner_is_slower(signoff):  # type: ignore[no-untyped-def]
    _prep, res, _out = signoff
    tt, ss = res["tt"], res["ss"]
    assert ss.worst_delay_ns > tt.worst_delay_ns
    assert ss.c0_rise_ns > tt.c0_rise_ns and ss.b0_fall_ns > tt.b0_fall_ns


def _cross(t: np.ndarray, v: np.ndarray, level: float, t0: float, t1: float,
           rising: bool) -> list[float]:
    """Crossings of ``level`` in [t0, t1] in one direction (written here, not the
    bench's)."""
    out = []
    for k in range(len(t) - 1):
        a, b = v[k] - level, v[k + 1] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            tc = t[k] + (t[k + 1] - t[k]) * (-a) / (b - a)
            if t0 <= tc <= t1:
                out.append(float(tc))
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_figures_remeasured_from_the_raw_file(signoff, corner):  # type: ignore[no-untyped-def]
    """The walks from the recorded input's own VDD/2 crossing to C8's, in both
    directions; the energy from I(VPWR); the worst delay over every vector.  5 ps is
    finer than the gap between the rising and the falling walks (>= 40 ps here)."""
    _prep, res, _out = signoff
    r = res[corner]
    w = read_raw(_raw(signoff, corner))
    t, per, half = w["time"], r.period_ns * 1e-9, VDD / 2
    got = {}
    for name, k, src, rising in (("c0_rise_ns", 1, "c0", True), ("c0_fall_ns", 2, "c0", False),
                                 ("b0_rise_ns", 3, "b0", True), ("b0_fall_ns", 4, "b0", False)):
        t_in = _cross(t, w[src], half, k * per, (k + 1) * per, rising)
        t_out = _cross(t, w["c8"], half, k * per, (k + 1) * per, rising)
        assert len(t_in) == 1 and t_out, name
        got[name] = (t_out[0] - t_in[0]) * 1e9
        assert getattr(r, name) == pytest.approx(got[name], abs=0.005), name
    assert abs(got["c0_rise_ns"] - got["c0_fall_ns"]) > 0.02
    assert abs(got["b0_rise_ns"] - got["b0_fall_ns"]) > 0.02
    seq = s32.vectors(8, r.n_random, r.seed)
    ip = w["i(vpwr)"]
    e = []
    for k in range(s32.DIRECTED, len(seq)):
        m = (t >= k * per) & (t <= (k + 1) * per)
        e.append(VDD * float(np.sum(np.diff(t[m]) * (-(ip[m][1:] + ip[m][:-1]) / 2))) * 1e12)
    assert r.energy_pj == pytest.approx(np.mean(e), rel=1e-3)
    # worst delay: the last VDD/2 crossing, in its vector's period, of an output whose
    # sum bit changes, from the input ramp's middle (a glitch of an output that ends
    # where it was is no delay: csa8_hybrid has one crossing later than the worst)
    outs = [f"s{i}" for i in range(8)] + ["c8"]
    edge = s32.SLEW_NS / 0.6 / 2 * 1e-9
    worst = 0.0
    for k in range(1, len(seq)):
        now, before = sum(seq[k]), sum(seq[k - 1])
        last = [c for j, o in enumerate(outs) if (now >> j) & 1 != (before >> j) & 1
                for rising in (True, False)
                for c in _cross(t, w[o], half, k * per, (k + 1) * per, rising)]
        if last:
            worst = max(worst, (max(last) - k * per - edge) * 1e9)
    assert r.worst_delay_ns == pytest.approx(worst, abs=0.005)


@pytest.mark.parametrize("corner", CORNERS)
def test_levels_are_the_nodes_they_claim(signoff, corner):  # type: ignore[no-untyped-def]
    """At every sample each node reads the netlist's logic value (a node found on the
    wrong net would disagree); a node a keeper restores (the internal node of umpa_n1bsb,
    a net into a umpa_rinv) reaches the rail when high (above 0.95 VDD), every other
    reduced-swing net stays reduced (its lowest high level below 0.9 VDD); the reported
    minimum is the lowest high sample."""
    prep, res, _out = signoff
    restored = {net for net, on in prep.flat.nets().items()
                if any(library.spec(i.cell).kind == "restoring" for i, _pin in on)}
    r = res[corner]
    w = read_raw(_raw(signoff, corner))
    t, per = w["time"], r.period_ns * 1e-9
    seq = s32.vectors(8, r.n_random, r.seed)
    high = macrosim.highs(prep.flat, prep.probes, seq, 8)
    idx = [int(np.argmin(np.abs(t - ((k + 1) * per - 0.05e-9)))) for k in range(len(seq))]
    for j, p in enumerate(prep.probes):
        v = w[f"rs_{j}"]
        samples = [float(v[i]) for i in idx]
        assert [int(s > VDD / 2) for s in samples] == high[p.label], p.label
        hs = [s for s in samples if s > VDD / 2]
        assert r.levels[p.label] == pytest.approx(min(hs), abs=0.02), p.label
        if p.net is None or p.net in restored:
            assert min(hs) > 0.95 * VDD, p.label
        else:
            assert min(hs) < 0.9 * VDD, p.label
        assert max(s for s in samples if s < VDD / 2) < 0.1 * VDD, p.label


# ------------------------------------------------------------------ planted faults
def _stand_in(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, body: str) -> None:
    """``ngspice`` is a shell script running ``body`` in the deck's folder."""
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir(exist_ok=True)
    exe.write_text(f"#!/bin/sh\n{body}\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    real = tools.which
    monkeypatch.setattr(tools, "which", lambda name: str(exe) if name == "ngspice" else real(name))


def _replay(signoff, tmp_path: Path, monkeypatch: pytest.MonkeyPatch, corner: str,  # type: ignore[no-untyped-def]
            garble=None) -> macrosim.MacroSim:
    """The corner's sign-off run again with ngspice replaced by a copy of its raw file
    (``garble``: bytes -> bytes applied to the copy)."""
    prep, _res, _out = signoff
    data = _raw(signoff, corner).read_bytes()
    src = tmp_path / "given.raw"
    src.write_bytes(garble(data) if garble else data)
    _stand_in(tmp_path, monkeypatch, f"cp '{src}' adder.raw")
    return macrosim.run(prep, tmp_path / "run", corner)


def test_replay_of_the_raw_file_gives_the_same_result(signoff, tmp_path, monkeypatch):  # type: ignore[no-untyped-def]
    """The stand-in harness itself passes: the faults below fail for their own reason."""
    r = _replay(signoff, tmp_path, monkeypatch, "tt")
    want = signoff[1]["tt"]
    assert r.ok
    assert (r.levels, r.worst_delay_ns, r.c0_rise_ns, r.b0_fall_ns, r.energy_pj) == \
        (want.levels, want.worst_delay_ns, want.c0_rise_ns, want.b0_fall_ns, want.energy_pj)


def test_planted_high_floor_fails_naming_node_vector_level(signoff, tmp_path, monkeypatch,  # type: ignore[no-untyped-def]
                                                           record_property):
    lowest, level = signoff[1]["tt"].min_level
    monkeypatch.setitem(library.SWING_MIN_V, "tt", round(level + 0.01, 3))
    r = _replay(signoff, tmp_path, monkeypatch, "tt")
    assert not r.ok and r.wrong == [] and r.low
    first = min(r.low, key=lambda s: float(s.split()[1]))
    assert first.startswith(f"{lowest} {level:.3f} V < ") and "at vector" in first
    assert all(r.levels[s.split()[0]] < level + 0.01 for s in r.low)
    record_property("caught", f"{MACRO} tt floor planted at {level + 0.01:.3f} V: {first}")


def _fewer_points(data: bytes) -> bytes:
    head, sep, rest = data.partition(b"No. Points: ")
    n, nl, tail = rest.partition(b"\n")
    return head + sep + str(int(n) // 2).encode() + nl + tail


def _nan_inside(data: bytes) -> bytes:
    at = data.index(b"Binary:\n") + len(b"Binary:\n")
    pos = at + 8 * ((len(data) - at) // 16)
    return data[:pos] + np.array([np.nan]).tobytes() + data[pos + 8:]


@pytest.mark.parametrize("kind,garble,says", [
    ("truncated", lambda d: d[: len(d) * 3 // 5], "not a readable ngspice raw file"),
    ("half the points", _fewer_points, r"bytes after the \d+ points announced"),
    ("a value not a number", _nan_inside, "values that are no numbers"),
    ("empty", lambda d: b"", "not a readable ngspice raw file"),
])
def test_garbled_raw_file_fails(signoff, tmp_path, monkeypatch, kind, garble, says,  # type: ignore[no-untyped-def]
                                record_property):
    with pytest.raises(CheckFailed, match=says):
        _replay(signoff, tmp_path, monkeypatch, "tt", garble)
    record_property("caught", f"{MACRO} sign-off, raw file {kind}: {says}")


@pytest.mark.parametrize("kind,body,says", [
    ("crash", "kill -SEGV $$", "ngspice failed"),
    ("no raw file", "exit 0", "wrote no adder.raw"),
    ("error line", "echo 'Error: unknown subckt: csa8_hybrid'", "ngspice failed"),
])
def test_ngspice_failure_fails(signoff, tmp_path, monkeypatch, kind, body, says,  # type: ignore[no-untyped-def]
                               record_property):
    _stand_in(tmp_path, monkeypatch, body)
    with pytest.raises(CheckFailed, match=says):
        macrosim.run(signoff[0], tmp_path / "run", "tt")
    record_property("caught", f"{MACRO} sign-off, ngspice {kind}: {says}")


# ------------------------------------------------------------------ the extraction
def _fet_params(netlist: Path) -> list[dict[str, float]]:
    return [{k: float(v) for k, v in (t.split("=", 1) for t in ln.split() if "=" in t)}
            for ln in netlist.read_text().splitlines()
            if ln[:1] in "Xx" and "fet_g5v0d10v5" in ln]


def test_extraction_keeps_every_transistors_source_drain_area(signoff, macro_build):  # type: ignore[no-untyped-def]
    """The regression of the hierarchy written flat (288 of csa8_nmos' 314 transistors
    with ad = as = 0): the sign-off's netlist is the flattened layout's, one subcircuit
    holding every transistor of the macro, each with source and drain area and
    perimeter, every body on a supply."""
    from umpassadder.sim.macroext import extraction_problems
    _prep, _res, out = signoff
    netlist = out / "extract" / f"{MACRO}.rc.spice"
    text = netlist.read_text()
    assert [ln.split()[1] for ln in text.splitlines() if ln.lower().startswith(".subckt")] \
        == [f"{MACRO}_layout", MACRO]
    fets = _fet_params(netlist)
    want = json.loads((macro_build / f"{MACRO}.macro.json").read_text())["transistors"]
    assert len(fets) == want
    bare = [f for f in fets if min(f["ad"], f["as"], f["pd"], f["ps"]) <= 0]
    assert bare == [], f"{len(bare)} of {len(fets)} transistors without source / drain area"
    assert extraction_problems(netlist) == []
    assert "blk1.x5." in text and "/" not in text.split(f".subckt {MACRO}_layout", 1)[1]


def _zero_areas(text: str) -> str:
    return re.sub(r"\b(ad|as)=\S+", r"\1=0", text)


def _floating_body(text: str) -> str:
    """The body of the first nfet moved to a node no resistor joins to anything."""
    lines = text.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("X") and "nfet" in ln)
    tok = lines[k].split()
    tok[4] = "VGND.planted"
    lines[k] = " ".join(tok)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind,garble,says", [
    ("source / drain areas lost", _zero_areas, "transistors have no source / drain area"),
    ("a floating body", _floating_body, "body VGND.planted reaches no port"),
])
def test_unfit_extraction_stops_in_macroext(signoff, macro_build, tmp_path, monkeypatch,  # type: ignore[no-untyped-def]
                                            kind, garble, says, record_property):
    """Magic's netlist replaced by a damaged copy of the sign-off's (no Magic run): the
    extraction fails before any bench, and no netlist is left where the bench reads it."""
    from umpassadder.sim import macroext
    raw = signoff[2] / "extract" / "magic_rc" / f"{MACRO}.rc.spice"
    copy = tmp_path / "planted.rc.spice"
    copy.write_text(garble(raw.read_text()))
    monkeypatch.setattr(macroext.mf, "extract", lambda *_a, **_k: copy)
    with pytest.raises(CheckFailed, match="unfit for the bench") as exc:
        macroext.extract(MACRO, macro_build, tmp_path / "x", "rc")
    assert says in str(exc.value)
    assert not (tmp_path / "x" / f"{MACRO}.rc.spice").exists()
    assert (tmp_path / "x" / f"{MACRO}.rc.unfit.spice").is_file()
    record_property("caught", f"{MACRO} extraction, {kind}: {says}")


# ------------------------------------------------------------------ finding the nodes
@pytest.fixture(scope="module")
def layout_view(signoff):  # type: ignore[no-untyped-def]
    """What ``locate`` reads for the extraction of the sign-off: the layout subcircuit,
    the flattened layout's labels and the instance paths."""
    from umpassadder.sim.netlist import parse
    prep, _res, out = signoff
    ext = out / "extract"
    sub = parse(ext / f"{MACRO}.rc.spice", f"{MACRO}_layout")
    alias = macrosim.labels(ext / "magic_rc" / f"{MACRO}.ext")
    paths = macrosim.layout_paths(alias, MACRO, prep.flat)
    return prep, sub, paths, alias


def test_locate_finds_the_nodes_of_the_sign_off(layout_view):  # type: ignore[no-untyped-def]
    """The paths and nodes found again; every pin label of a reduced-swing net is on the
    probed node's net (checked here on the labels alone), a keeper node has no label of
    its own."""
    from umpassadder.sim.netlist import net_of
    prep, sub, paths, alias = layout_view
    assert paths["b1_x5"] == "blk1.x5" and paths["s_C4_0"] == "col0.s_C4_0"
    assert paths["s_C8_0"] == "col1.s_C8_0"
    nodes = macrosim.locate(sub.body, sub.ports, prep.flat, prep.probes, paths, alias)
    assert nodes == prep.nodes and len(set(nodes.values())) == len(nodes)
    sub_nodes = {t for ln in sub.body for t in ln.split()[1:3]}
    flat_nets = prep.flat.nets()
    for p in prep.probes:
        base = net_of(nodes[p.label])
        assert nodes[p.label] not in sub.ports, p.label
        if p.net is None:
            assert base.startswith("a_") and alias.get(base, base) == base, p.label
        else:
            on = {alias[f"{paths[i.name]}.{pin}"] for i, pin in flat_nets[p.net]}
            assert on == {alias.get(base, base)}, p.label
            driver = f"{paths[p.inst]}.{p.port}"
            assert nodes[p.label] == driver or driver not in sub_nodes, p.label


def _keeper_dropped(body: list[str], node: str) -> list[str]:
    """Without the pfet whose channel is on ``node``'s net (the keeper)."""
    from umpassadder.sim.netlist import net_of
    base = net_of(node)
    return [ln for ln in body if not ("pfet" in ln and base in
                                      (net_of(ln.split()[1]), net_of(ln.split()[3])))]


def _short(body: list[str], a: str, b: str) -> list[str]:
    return body + [f"Rplanted {a} {b} 1"]


@pytest.mark.parametrize("kind,says", [
    ("keeper pfet of blk0.x8b deleted", "0 keeper nodes found in blk0.x8b"),
    ("b0_n11 shorted to b0_n12", "b0_n11: its extracted node also holds b0_n12"),
    ("keeper node of blk0.x8b shorted to b0_n11", "b0_x8b.X: its extracted node also holds b0_n11"),
    ("instance renamed in the netlist", "placed in 0 cells"),
    ("the driver pin of b0_n13 on no extracted node",
     "b0_n13: its pins are on 1 extracted nodes (a pin not found)"),
])
def test_a_node_not_found_or_joined_fails(layout_view, kind, says, record_property):  # type: ignore[no-untyped-def]
    import copy
    prep, sub, paths, alias = layout_view
    body, flat, names = list(sub.body), prep.flat, dict(alias)
    if kind.startswith("keeper pfet"):
        body = _keeper_dropped(body, prep.nodes["b0_x8b.X"])
        assert len(body) == len(sub.body) - 1
    elif kind.startswith("b0_n11"):
        body = _short(body, prep.nodes["b0_n11"], prep.nodes["b0_n12"])
    elif kind.startswith("keeper node"):
        body = _short(body, prep.nodes["b0_x8b.X"], prep.nodes["b0_n11"])
    elif kind.startswith("the driver pin"):
        pin = f"{paths['b0_x13']}.Y"
        names[pin] = "planted_nowhere"
    else:
        flat = copy.deepcopy(flat)
        inst = next(i for i in flat.instances if i.name == "b0_x11")
        inst.name = "b0_x11z"
    with pytest.raises(CheckFailed, match=re.escape(says)):
        if kind.startswith("instance"):
            macrosim.layout_paths(alias, MACRO, flat)
        macrosim.locate(body, sub.ports, flat, prep.probes, paths, names)
    record_property("caught", f"{MACRO} reduced-swing nodes, {kind}: {says}")


# ------------------------------------------------------------------ the minimum
@pytest.mark.parametrize("order", [(2.5, 2.1), (2.1, 2.5)])
def test_lowest_high_level_in_both_orders(order):
    """Three vectors: the node high at two with unequal levels, low (0 V) at one; the
    minimum is the lower high level, whichever comes first; a floor between them fails
    exactly that sample."""
    per = 8.0
    t = np.linspace(0, 3 * per * 1e-9, 3001)
    w = np.zeros_like(t)
    w[t < per * 1e-9] = order[0]
    w[(t >= per * 1e-9) & (t < 2 * per * 1e-9)] = 0.0
    w[t >= 2 * per * 1e-9] = order[1]
    seq = [(1, 0, 0), (0, 0, 0), (3, 0, 0)]
    mins, low, never = macrosim.levels(t, {"n": w, "m": w}, {"n": [1, 0, 1], "m": [0, 0, 0]},
                                       seq, per, 2.3)
    k = 0 if order[0] < order[1] else 2
    assert mins == {"n": (2.1, k)} and never == ["m"]
    assert len(low) == 1 and low[0].startswith("n 2.100 V < 2.3 V at vector ") \
        and f"vector {k} " in low[0] and "1 of 2" in low[0]
    _m, low2, _n = macrosim.levels(t, {"n": w}, {"n": [1, 0, 1]}, seq, per, 2.0)
    assert low2 == []


@pytest.mark.parametrize("levels", [{"a": 2.3, "b": 2.1, "c": 2.2},
                                    {"a": 2.1, "b": 2.3, "c": 2.2}])
def test_lowest_node_in_both_orders(levels):
    r = macrosim.MacroSim(MACRO, "tt", VDD, 8.0, 1, 10, 3, levels=levels,
                          nodes={k: k for k in levels})
    want = min(levels, key=levels.get)
    assert r.min_level == (want, 2.1)
    assert f"lowest 2.100 V ({want})" in r.line()


# ------------------------------------------------------------------ the command
def _cli(capsys, *argv: str) -> tuple[int, str, str]:  # type: ignore[no-untyped-def]
    code = cli.main(["sim", *argv])
    out, err = capsys.readouterr()
    return code, out, err


def test_command_prints_lines_and_exits_1_on_a_low_node(signoff, macro_build, tmp_path,  # type: ignore[no-untyped-def]
                                                        monkeypatch, capsys):
    """``sim csa8_hybrid --build`` (extracting again; the sessions replayed): exit 0 with
    a PASS line; with the tt floor planted above the lowest level, a LOW line per node
    below and exit 1."""
    data = _raw(signoff, "tt").read_bytes()
    (tmp_path / "given.raw").write_bytes(data)
    _stand_in(tmp_path, monkeypatch, f"cp '{tmp_path / 'given.raw'}' adder.raw")
    code, out, err = _cli(capsys, MACRO, "--build", str(macro_build.parent), "--corners", "tt",
                          "--out", str(tmp_path / "a"))
    assert code == 0 and out.startswith(f"PASS sim {MACRO} tt 3.3 V: 31 vectors"), (out, err)
    assert (tmp_path / "a" / MACRO / "tt_3.3V" / "result.json").is_file()
    _node, level = signoff[1]["tt"].min_level
    monkeypatch.setitem(library.SWING_MIN_V, "tt", round(level + 0.01, 3))
    monkeypatch.setattr(macrosim, "prepare", lambda *_a: signoff[0])   # extracted above
    code, out, err = _cli(capsys, MACRO, "--build", str(macro_build), "--corners", "tt",
                          "--out", str(tmp_path / "b"))
    lows = [ln for ln in out.splitlines() if ln.startswith(f"  LOW {MACRO} tt: ")]
    assert code == 1 and out.startswith(f"FAIL sim {MACRO} tt") and lows
    assert err.strip().splitlines()[-1].startswith(f"umpassadder: FAILED: {MACRO} tt: ")


def test_bad_command_input_is_one_line_and_exit_2(tmp_path, capsys):  # type: ignore[no-untyped-def]
    empty = tmp_path / "empty"
    empty.mkdir()
    half = tmp_path / "half" / MACRO
    half.mkdir(parents=True)
    (half / f"{MACRO}.mag").write_text("magic\ntech sky130A\n<< end >>\n")
    cases = [
        (["csa36_hybrid"], "a macro has a multiple of 4 bits"),
        (["csa8_cmos"], "unknown slice"),
        ([MACRO, "--build", str(tmp_path / "missing")], "no such folder"),
        ([MACRO, "--build", str(empty)], f"no {MACRO}.mag"),
        ([MACRO, "--build", str(tmp_path / "half")], f"no built macro {MACRO}"),
        ([MACRO, "--corners", "ff", "--build", str(empty)], "unknown corner"),
        ([MACRO, "--vdd", "4.2", "--build", str(empty)], "--vdd 4.2"),
    ]
    for argv, says in cases:
        code, out, err = _cli(capsys, *argv)
        assert code == 2 and out == "", (argv, out, err)
        lines = err.strip().splitlines()
        assert len(lines) == 1 and lines[0].startswith("umpassadder: error: "), (argv, err)
        assert says in lines[0], (argv, lines[0])
    assert sorted(p.name for p in tmp_path.rglob("*")) == sorted(
        ["empty", "half", MACRO, f"{MACRO}.mag"])


def test_simulate_refuses_unknown_corner_and_supply(tmp_path):
    with pytest.raises(UserError, match="unknown corner"):
        macrosim.simulate(MACRO, tmp_path, tmp_path, "ff")
    with pytest.raises(UserError, match="no corner tt at 4.2 V"):
        macrosim.simulate(MACRO, tmp_path, tmp_path, "tt", vdd=4.2)
    with pytest.raises(UserError, match="no built macro"):
        macrosim.simulate(MACRO, tmp_path, tmp_path, "tt")
