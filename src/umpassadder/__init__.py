"""umpassadder: pass-transistor adder topologies in SKY130 thick-oxide devices.

Layers (dependencies point one way):
tech <- cells/layout <- slices <- views/verify/sim <- cli.
``logic`` (adder function, BDD, switch networks, z3 proofs) depends on nothing else here.
"""
__version__ = "0.1.0"
