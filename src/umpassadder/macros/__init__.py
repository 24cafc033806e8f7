"""Macros built from slices by abutment: the conditional-sum adders ``csa<N>_<style>``.

``netlists``: the block and carry-column netlists from the block's BDD, and the flat
netlist of a whole macro (proved by z3, written as Verilog for OpenROAD);
``macro``: ``Macro`` (build, place the slices with the slices' CP-SAT model, draw);
``tile``: the macro's top cell (slices by abutment, its port labels) and its CDL.
"""
