"""umpassadder.logic: adder function, BDDs, partial-diagram replacement, switch networks, proofs.

Modules (this package imports nothing else of umpassadder except ``errors``):

* :mod:`.adder`      the n-bit adder specification (evaluation, bit-parallel tables)
* :mod:`.bdd`        shared ROBDD with complement edges, :class:`~.bdd.Diagram`, adder BDDs
* :mod:`.replace`    isomorphic-subgraph replacement (paper sec. 3.1) and its greedy rule
* :mod:`.bddverify`  check a diagram against the adder (exhaustive or z3)
* :mod:`.bddtext`, :mod:`.bdddot`  text and Graphviz views
* :mod:`.switchnet`  pass-element networks, mapping from a diagram, simulation, structure
* :mod:`.prove`      z3 proof of a network against the adder, structural checks
* :mod:`.cdlswitch`  hand-written CDL -> transistor switch model in z3 (strengths,
                     degraded levels, keepers); driven by :mod:`umpassadder.verify.cdlproofs`
"""
