"""A synthesised adder as an OpenROAD block: the yosys netlist (``views.synth``) placed
and routed by the block flow (``views/block/flow.tcl``) from the library tree alone,
merged by Magic and checked like the library block: Magic DRC, the kit deck, netgen LVS
against the netlist with the library's CDL (cdl/umpa_hv.cdl), detailed-routing violations and
the latch-up tap distance.

The core is square-ish, sized from the cells' area at ``UTILISATION`` of the rows (our
rows also hold taps and row ends); the flow places taps, ends and fillers itself.
"""
from __future__ import annotations

import logging
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from umpassadder.libpaths import LIBRARY_CDL
from umpassadder.tech.pitch import H, SITE_W
from umpassadder.verify.result import CheckResult
from umpassadder.views import block as blk
from umpassadder.views import blockflow
from umpassadder.views.synth import SynthResult

log = logging.getLogger(__name__)

UTILISATION = 0.45            # cell area / core area
ASPECT = 1.0                  # core height / width


@dataclass
class SynthBlock:
    """A synthesised adder placed, routed and checked as a block."""

    top: str
    run: blockflow.BlockRun
    core_um: tuple[float, float] = (0.0, 0.0)
    results: list[CheckResult] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        """Every check ran and passed."""
        return bool(self.results) and all(r.ok for r in self.results)


def core_floorplan(area_um2: float) -> blk.Floorplan:
    """Rows and columns for the cells' area at UTILISATION; margins as the library block."""
    core = area_um2 / UTILISATION * 1e6                    # nm^2
    rows = max(4, math.ceil(math.sqrt(core * ASPECT) / H))
    rows += rows % 2                                       # an even count of rows
    cols = max(40, math.ceil(core / (rows * H) / SITE_W))
    return blk.Floorplan(cols, rows, 10 * SITE_W, 2 * H)


def run_synth_block(res: SynthResult, out: Path, kit: bool = True) -> SynthBlock:
    """Place, route, merge and check the synthesised netlist ``res.netlist``."""
    t0 = time.perf_counter()
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    top = res.netlist.name.split(".")[0]
    run = blockflow.BlockRun(out, top=top)
    sb = SynthBlock(top, run)
    lefs = blockflow.tree_lefs()
    libs = blockflow.liberty_files()
    views = out / "views"
    views.mkdir(parents=True, exist_ok=True)
    netlist = res.netlist.resolve()
    schematic = views / f"{top}.spice"
    schematic.write_text(blk.verilog_to_spice(netlist.read_text(), top, LIBRARY_CDL.read_text()))
    run.floorplan = fp = core_floorplan(res.area_um2)
    sb.core_um = (fp.cols * SITE_W / 1000, fp.rows * H / 1000)
    log.info("%s: %d cells, core %.1f x %.1f um; OpenROAD", top, sum(res.cells.values()),
             *sb.core_um)
    run.def_path = blockflow.run_openroad(run, fp, netlist, lefs, libs)
    def_text = run.def_path.read_text()
    run.counts = blockflow.count_cells(def_text)
    run.results.append(blockflow.drt_result(run))
    lu = blk.tap_check(def_text)
    lu.item = top
    run.results.append(lu)
    run.mag_dir = out / "magic"
    blockflow.merge_magic(run.def_path, run.mag_dir, top)
    run.results += blockflow.check_merged(run, schematic, out / "checks", kit=kit)
    run.seconds["total"] = time.perf_counter() - t0
    sb.results = run.results
    return sb
