"""Where the shipped library lives: the kit-style tree ``lib/umpa_hv/`` at the repository
root, one folder per view (``lef``, ``lib``, ``verilog``, ``cdl``, ``spice``, ``mag``,
``maglef``; ``gds`` built, never committed).  The Python package keeps only code; every
module that reads or writes a shipped view takes its folder from here."""
from __future__ import annotations

from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
TREE = REPO / "lib" / "umpa_hv"
TREE_LEF = TREE / "lef"
TREE_LIB = TREE / "lib"
TREE_VERILOG = TREE / "verilog"
LIB_NAME = "umpa_hv"
