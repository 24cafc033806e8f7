"""Run a cell generator through Magic and save its .mag (timestamps normalised)."""
from __future__ import annotations

import logging
import shutil
import tempfile
from pathlib import Path

from umpassadder import tools
from umpassadder.cells import library
from umpassadder.cells.builder import CellBuilder
from umpassadder.cells.geometry import Drawing
from umpassadder.cells.magfile import normalise

log = logging.getLogger(__name__)


def drawing(name: str) -> tuple[Drawing, CellBuilder | None]:
    """The cell's drawing (and its builder, for pin and obstruction data), its port labels
    numbered in the cell's pin order (``library.pin_order``)."""
    built = library.module(name).build()
    d, b = (built.drawing(), built) if isinstance(built, CellBuilder) else (built, None)
    d.number_ports(library.pin_order(name))
    return d, b


def generate(name: str, outdir: Path | None = None) -> Path:
    """Draw ``name`` with Magic into ``outdir`` (default: the cell's folder)."""
    spec = library.spec(name)
    outdir = outdir or spec.folder
    outdir.mkdir(parents=True, exist_ok=True)
    d, _ = drawing(name)
    tcl = f"tech unlock *\ncellname rename (UNNAMED) {name}\n{d.to_tcl()}save {name}\n"
    with tempfile.TemporaryDirectory(prefix=f"gen_{name}_") as tmp:
        tools.magic(tcl, Path(tmp))
        src = Path(tmp) / f"{name}.mag"
        if not src.exists():
            raise RuntimeError(f"Magic did not save {name}.mag")
        normalise(src)
        dst = outdir / f"{name}.mag"
        shutil.copyfile(src, dst)
    log.info("generated %s", dst)
    return dst
