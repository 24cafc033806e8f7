"""Reading our own Liberty files back: a small parser into groups and attributes, the
NLDM tables and their bilinear interpolation, every number of a file, and the
comparison of two files number by number.

The parser refuses what it cannot read whole (UserError naming the place): a file cut
short, an attribute that runs into a brace (a lost ';'), tokens after the library's
closing brace, a table index or value that is no finite number, an index that does not
rise, values that do not fill the grid of the indices."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from umpassadder.errors import UserError



@dataclass
class Group:
    """A Liberty group: kind, arguments, simple and complex attributes, subgroups."""

    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, arg: str | None = None) -> list["Group"]:
        """Subgroups of ``kind`` (with first argument ``arg`` if given)."""
        return [g for g in self.groups if g.kind == kind and (arg is None or g.args[:1] == [arg])]


_TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


def parse_liberty(path: Path) -> Group:
    """A small reader for Liberty files (groups, simple and complex attributes)."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise UserError(f"cannot read {path}: {exc}") from exc
    toks = [t for t in _TOKEN.findall(text) if not t.startswith("/*") and t != "\\\n"]
    pos = 0

    def err(msg: str) -> UserError:
        return UserError(f"{path}: malformed Liberty ({msg} near token {pos})")

    def unq(t: str) -> str:
        return t[1:-1] if t.startswith('"') else t

    def group_body(g: Group) -> None:
        nonlocal pos
        while True:
            if pos >= len(toks):
                raise err("unexpected end of file")
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            name = t
            pos += 1
            if pos >= len(toks):
                raise err("unexpected end of file")
            if name in _PUNCT:
                raise err(f"{name!r} where a name belongs")
            if toks[pos] == ":":
                pos += 1
                val = []
                while pos < len(toks) and toks[pos] != ";":
                    if toks[pos] in _PUNCT:
                        raise err(f"attribute {name} runs into {toks[pos]!r} (a ';' lost?)")
                    val.append(unq(toks[pos]))
                    pos += 1
                if not val:
                    raise err(f"attribute {name} has no value")
                pos += 1
                g.attrs[name] = " ".join(val)
            elif toks[pos] == "(":
                pos += 1
                args = []
                while pos < len(toks) and toks[pos] != ")":
                    if toks[pos] in _PUNCT:
                        raise err(f"{name} ( runs into {toks[pos]!r} (a ')' lost?)")
                    if toks[pos] != ",":
                        args.append(unq(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = Group(name, args)
                    group_body(sub)
                    g.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.complex.setdefault(name, []).append(args)
            else:
                raise err(f"unexpected {toks[pos]!r}")

    if len(toks) < 4 or toks[0] != "library" or toks[1] != "(":
        raise UserError(f"{path}: not a Liberty library")
    pos = 2
    args = []
    while pos < len(toks) and toks[pos] != ")":
        args.append(unq(toks[pos]))
        pos += 1
    pos += 1
    if pos >= len(toks) or toks[pos] != "{":
        raise err("no library body")
    pos += 1
    lib = Group("library", args)
    group_body(lib)
    if pos != len(toks):
        raise err(f"{toks[pos]!r} after the library's closing '}}'")
    _check_tables(lib, str(path))
    return lib


_PUNCT = {"{", "}", "(", ")", ":", ";"}
_TABLE_KEYS = ("index_1", "index_2", "index_3", "values")


def _floats(text: str, where: str) -> list[float]:
    try:
        out = [float(x) for x in text.split(",")]
    except ValueError:
        raise UserError(f"{where}: not a list of numbers: {text!r}") from None
    if not all(np.isfinite(out)):
        raise UserError(f"{where}: not a list of finite numbers: {text!r}")
    return out


def _check_tables(g: Group, source: str, where: str = "") -> None:
    """Every index and values list of every table is numbers, indices rise, and the
    values fill the grid the indices span (a garbled or cut number is a UserError)."""
    here = f"{where}/{g.kind}({','.join(g.args)})"
    lists = {k: [[_floats(a, f"{source}: {here} {k}") for a in args] for args in g.complex[k]]
             for k in _TABLE_KEYS if k in g.complex}
    idx = []
    for k in ("index_1", "index_2", "index_3"):
        if k in lists:
            if len(lists[k]) != 1 or len(lists[k][0]) != 1:
                raise UserError(f"{source}: {here} {k}: one list expected")
            ix = lists[k][0][0]
            if any(b <= a for a, b in zip(ix, ix[1:])):
                raise UserError(f"{source}: {here} {k} does not rise: {ix}")
            idx.append(len(ix))
    if "values" in lists and idx:
        rows = lists["values"][0] if len(lists["values"]) == 1 else None
        want = (idx[0], idx[1]) if len(idx) >= 2 else (1, idx[0])
        if len(idx) <= 2 and (rows is None or len(rows) != want[0]
                              or any(len(r) != want[1] for r in rows)):
            got = [len(r) for r in rows] if rows is not None else "several lists"
            raise UserError(f"{source}: {here} values {got} do not fill the {want} grid")
    for sub in g.groups:
        _check_tables(sub, source, here)


def table_of(g: Group) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(index_1, index_2, values) of a table group."""
    try:
        i1 = np.array([float(x) for x in g.complex["index_1"][0][0].split(",")])
        i2 = np.array([float(x) for x in g.complex["index_2"][0][0].split(",")])
        vals = np.array([[float(x) for x in row.split(",")] for row in g.complex["values"][0]])
    except (KeyError, ValueError, IndexError) as exc:
        raise UserError(f"malformed table {g.kind}: {exc}") from exc
    if vals.shape != (len(i1), len(i2)):
        raise UserError(f"table {g.kind}: values {vals.shape} do not match the indices")
    return i1, i2, vals


def interpolate(g: Group, slew: float, load: float) -> float:
    """Bilinear interpolation in a (slew, load) table, as STA tools do inside the grid."""
    i1, i2, v = table_of(g)
    a = int(np.clip(np.searchsorted(i1, slew) - 1, 0, len(i1) - 2))
    b = int(np.clip(np.searchsorted(i2, load) - 1, 0, len(i2) - 2))
    x = (slew - i1[a]) / (i1[a + 1] - i1[a])
    y = (load - i2[b]) / (i2[b + 1] - i2[b])
    return float((1 - x) * (1 - y) * v[a, b] + x * (1 - y) * v[a + 1, b] +
                 (1 - x) * y * v[a, b + 1] + x * y * v[a + 1, b + 1])


def numbers(path: Path) -> list[tuple[str, float]]:
    """Every number of the library with where it sits (for the numeric comparison)."""
    out: list[tuple[str, float]] = []

    def walk(g: Group, where: str) -> None:
        here = f"{where}/{g.kind}({','.join(g.args)})"
        for k, v in g.attrs.items():
            try:
                out.append((f"{here}.{k}", float(v)))
            except ValueError:
                pass
        for k, vs in g.complex.items():
            for n, args in enumerate(vs):
                for m, a in enumerate(args):
                    for j, x in enumerate(a.split(",")):
                        try:
                            out.append((f"{here}.{k}[{n}][{m}][{j}]", float(x)))
                        except ValueError:
                            pass
        counts: dict[str, int] = {}
        for sub in g.groups:
            key = f"{sub.kind}({','.join(sub.args)})"
            counts[key] = counts.get(key, 0) + 1
            walk(sub, here + f"#{counts[key]}")

    walk(parse_liberty(path), "")
    return out


def compare(a: Path, b: Path, rel_tol: float = 0.0) -> list[str]:
    """Differences between two libraries: structure and every number (|x-y| <= rel*|x|)."""
    na, nb = numbers(a), numbers(b)
    if [k for k, _ in na] != [k for k, _ in nb]:
        ka, kb = {k for k, _ in na}, {k for k, _ in nb}
        diff = sorted(ka ^ kb)[:5]
        return [f"structure differs ({len(ka ^ kb)} entries, e.g. {', '.join(diff)})"]
    out = []
    for (k, x), (_, y) in zip(na, nb):
        if abs(x - y) > rel_tol * abs(x):
            out.append(f"{k}: {x:g} vs {y:g}")
    return out
