"""``umpassadder datasheets``: write docs/datasheets/<cell|slice>.md with layout PNGs.

Needs the committed Liberty files; simulates the cells with sim/cellsim (tt, ss) and
places every slice (``--build DIR``: uses the placements of the slices built there).  Pages are written to a scratch folder and moved in place at the end.
"""
from __future__ import annotations

import argparse
import shutil
import tempfile
from pathlib import Path

from umpassadder.cells import library
from umpassadder.commands import userfiles
from umpassadder.errors import UserError
from umpassadder.views import datasheet


def add_parser(sub: argparse._SubParsersAction) -> None:
    p = sub.add_parser("datasheets", help="write the cell and slice datasheets (Markdown + PNG)")
    datasheet.add_args(p)
    p.add_argument("--cells", default="all", help="comma-separated cells, 'all' or 'none'")
    p.add_argument("--slices", default="all", help="comma-separated slices, 'all' or 'none'")


def _names(text: str, known: tuple[str, ...], what: str) -> list[str]:
    if text == "all":
        return list(known)
    if text == "none":
        return []
    out = [t.strip() for t in text.split(",") if t.strip()]
    for n in out:
        if n not in known:
            raise UserError(f"unknown {what} {n!r} (known: {', '.join(known)})")
    return out


def run(args: argparse.Namespace) -> int:
    from umpassadder.slices.slice import SLICE_NAMES
    cells = _names(args.cells, library.CELL_NAMES, "cell")
    slices = _names(args.slices, SLICE_NAMES, "slice")
    userfiles.writable_folder(args.out, "--out")
    userfiles.writable_folder(args.work, "--work")
    if args.build is not None:
        userfiles.require_folder(args.build, "--build")
        for name in slices:
            if (args.build / name / f"{name}.placement.json").exists():
                userfiles.built_slice(args.build, name, flat_ok=False)
    args.out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=".ds_", dir=args.out) as tmp:
        pages = datasheet.write_all(Path(tmp), args.work, cells, slices, build=args.build)
        for f in sorted(Path(tmp).iterdir()):
            if f.suffix in (".md", ".png"):          # not the renderer's logs
                shutil.move(str(f), args.out / f.name)
    for p in pages:
        print(f"wrote {args.out / p.name}")
    return 0
