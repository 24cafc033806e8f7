"""The slice's input vectors and expected outputs (the adder itself, never the layout),
the order the benches apply them in, and the mapped netlist's logic: the value of every
net, the reduced-swing nodes to probe, the keepers a state turns on."""
from __future__ import annotations

from dataclasses import dataclass

from umpassadder.cells import library
from umpassadder.sim.netlist import Subckt, find_keeper
from umpassadder.slices.netlist import SliceNetlist
from umpassadder.sim.sliceconfig import BITS


def inputs(bits: int = BITS) -> list[str]:
    return [f"A{i}" for i in range(bits)] + [f"B{i}" for i in range(bits)] + ["C0"]


def outputs(bits: int = BITS) -> list[str]:
    return [f"S{i}" for i in range(bits)] + [f"C{bits}"]


Vector = tuple[int, int, int]          # (A, B, C0)


def pins(v: Vector, bits: int = BITS) -> dict[str, int]:
    a, b, c = v
    out = {f"A{i}": (a >> i) & 1 for i in range(bits)}
    out.update({f"B{i}": (b >> i) & 1 for i in range(bits)})
    out["C0"] = c
    return out


def expected(v: Vector, bits: int = BITS) -> dict[str, int]:
    """The adder's outputs: S = (A + B + C0) mod 2^bits, C_bits = carry out."""
    s = v[0] + v[1] + v[2]
    out = {f"S{i}": (s >> i) & 1 for i in range(bits)}
    out[f"C{bits}"] = (s >> bits) & 1
    return out


def describe(v: Vector) -> str:
    return f"A={v[0]} B={v[1]} C0={v[2]}"


def distance(x: dict[str, int], y: dict[str, int]) -> int:
    return sum(x[k] != y[k] for k in x)


def vector_order(bits: int = BITS) -> list[Vector]:
    """All 2^(2 bits + 1) vectors; each next one is the unused vector whose outputs differ
    most from the current one's (ties: most inputs changed, then the lowest index)."""
    allv = [(a, b, c) for c in (0, 1) for b in range(1 << bits) for a in range(1 << bits)]
    outs = {v: expected(v, bits) for v in allv}
    ins = {v: pins(v, bits) for v in allv}
    left = list(allv)
    cur = left.pop(0)
    seq = [cur]
    while left:
        k = max(range(len(left)), key=lambda j: (distance(outs[left[j]], outs[cur]),
                                                 distance(ins[left[j]], ins[cur]), -j))
        cur = left.pop(k)
        seq.append(cur)
    return seq


def carry_arcs(bits: int = BITS) -> list[Vector]:
    """C0 rises and falls with every bit propagating (A xor B all ones): C0 -> C_bits."""
    full = (1 << bits) - 1
    seq: list[Vector] = []
    for a in range(1 << bits):
        b = a ^ full
        seq += [(a, b, 0), (a, b, 1), (a, b, 0)]
    return seq


# ---------------------------------------------------------------- slice netlist logic

def evaluate(nl: SliceNetlist, vec: dict[str, int]) -> dict[str, int]:
    """Logic value of every net of the mapped netlist for one input vector."""
    val = dict(vec)
    insts = list(nl.instances)
    done: set[str] = set()
    while True:
        progress = False
        for inst in insts:
            if inst.name in done:
                continue
            spec = library.spec(inst.cell)
            if spec.logic is None:
                done.add(inst.name)
                continue
            if not all(inst.conn[p] in val for p in spec.inputs):
                continue
            res = spec.logic({p: val[inst.conn[p]] for p in spec.inputs})
            for p, bit in res.items():
                val[inst.conn[p]] = bit
            done.add(inst.name)
            progress = True
        if not progress:
            break
    return val


@dataclass
class Probe:
    """A node whose level is reported: name (net or inst.pin), how to get its logic value."""
    label: str
    inst: str
    port: str            # extracted port name of the instance
    net: str | None      # slice net (None: internal node of a cell)
    inverse_of: str | None = None   # internal node = NOT this net


def reduced_swing_probes(nl: SliceNetlist, subckts: dict[str, Subckt]) -> list[Probe]:
    """Outputs of NMOS pass cells, TG outputs fed by them, internal pass nodes of N1B."""
    out: list[Probe] = []
    red: dict[str, tuple[str, str]] = {}      # net -> (inst, pin)
    for inst in nl.instances:
        spec = library.spec(inst.cell)
        for p in spec.reduced_swing:
            red[inst.conn[p]] = (inst.name, p)
    changed = True
    while changed:
        changed = False
        for inst in nl.instances:
            spec = library.spec(inst.cell)
            # a TG cell passes a reduced level on to its output, unless the output is
            # restored by an inverter inside the cell (umpa_c1b's YB)
            if spec.kind != "pass-tg" or any(o.endswith("B") for o in spec.outputs):
                continue
            for o in spec.outputs:
                data = [p for p in spec.inputs if p != "S" and spec.partner(p) is None and
                        (len(spec.outputs) == 1 or p[1] == o[1])]
                if inst.conn[o] not in red and any(inst.conn[p] in red for p in data):
                    red[inst.conn[o]] = (inst.name, o)
                    changed = True
    for net, (iname, pin) in sorted(red.items()):
        inst = next(i for i in nl.instances if i.name == iname)
        sub = subckts.get(inst.cell)
        port = sub.port_of(pin) if sub else None
        if port:
            out.append(Probe(net, iname, port, net))
    for inst in nl.instances:
        spec = library.spec(inst.cell)
        if "internal_reduced_swing" not in spec.extra:
            continue
        sub = subckts.get(inst.cell)
        k = find_keeper(sub, spec.outputs) if sub else None
        if sub and k and k.node in sub.ports:
            name = spec.extra["internal_reduced_swing"]
            out.append(Probe(f"{inst.name}.{name}", inst.name, k.node, None,
                             inverse_of=inst.conn[k.output]))
    return out


def keeper_nets(nl: SliceNetlist) -> list[tuple[str, str | None]]:
    """(net whose high level turns a keeper on, or None) per keeper: rinv inputs, and the
    N1B internal node (on when its output YB is low)."""
    out: list[tuple[str, str | None]] = []
    for inst in nl.instances:
        spec = library.spec(inst.cell)
        if spec.kind == "restoring":
            out.append((inst.conn["A"], None))
        elif "internal_reduced_swing" in spec.extra:
            out.append((inst.conn[spec.outputs[0]], "inverted"))
    return out


def keepers_on(nl: SliceNetlist, val: dict[str, int]) -> int:
    return sum((val[n] == 1) if how is None else (val[n] == 0) for n, how in keeper_nets(nl))
