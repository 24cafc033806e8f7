"""Bit slices: BDD -> leaf-cell netlist -> CP-SAT placement and routing -> Magic layout."""
