# Adder BDDs and partial-diagram replacement

Code: `src/umpassadder/logic/` (`bdd.py`, `replace.py`, `bddverify.py`, `switchnet.py`,
`prove.py`). Paper: "A Pass-transistor Logic Design Method for Adders and Application Examples", secs. 3.1-3.3 and 7.1 (in `docs/references/`).

## The BDD

A reduced ordered *shared* BDD with complement edges: one terminal (1), the then-edge is never
complemented, one node per `(variable, else, then)`. Every output of the adder (`S0..S{n-1}`,
`C{n}`) is a root; so are intermediate signals (ripple carries that are nodes of the diagram,
and the variables made by replacement).

Read as pass-transistor logic (paper Fig. 1): a node is a 2:1 multiplexer whose select is the
node's variable and whose pass inputs are its children; a literal node (`v ? 1 : 0`) is the
signal `v` itself; a complement edge is an inverter; the terminal is a tie cell.

* `lsb-first`: `A{n-1}, B{n-1}, ..., A0, B0, C0` from the top, LSB next to the terminal.
  All outputs share the low part; C1..C(n-1) are nodes used by the sums: the ripple-carry
  adder of Fig. 3.
* `msb-first`: the reverse order. Nothing is shared between outputs: Fig. 4(1).

**Series depth**: the longest chain of pass nodes along data paths, restarting at every
restoring point: complement edges (inverters), and intermediate variables (they drive
selects through a buffer). Selects never add to a chain.

## Replacement (paper sec. 3.1, Fig. 2)

For a node `r` and a cut in the order, the part of the diagram under `r` above the cut is a
2-input/1-output subgraph if it leaves the cut by exactly two distinct edges `x0`, `x1`
(complement parity included). It then computes a function `g` of the top variables
(normalised to 0 on the all-zero input) and `r = g ? x1 : x0`. All subgraphs with the same `g`
(at least two) are replaced together: a new variable `X` goes into the order just below the
deepest variable of `g`, every `r` becomes the node `X ? x1 : x0`, and `g`'s own BDD becomes
the root that defines `X`.

**Rule** (greedy, deterministic; full text in the `replace.py` docstring): a step is one set,
or a *family* of sets whose `g` have the same support (a carry given its lower carry = 0 and
= 1: both halves must be replaced to shorten anything). A step must not increase the critical
delay of a unit-delay model (pass node 1, inverter 1, buffer of an intermediate variable 2,
along data and select paths) and must make `(delay, series depth, sorted root delays)`
lexicographically smaller. The best step by `(delay, depth)` is applied, ties by node count,
then delay profile, fewer variables, position, member ids. Stop when no step is acceptable.

Series depth alone was tried first: it rewards chains of buffered carries (it would add C1
and C3 at 4 bits) and stalls when two halves need replacing at once (only C4 at 8 bits, only
C16 at 32 bits). The delay term charges the buffers.

Names: `g` is expanded to the primary inputs and compared with the carries: `C{k}` is the carry
into bit k, `C{k}{v}` (as the paper's C30/C31) the carry into k when the carry into the lowest
bit j of `g` is the constant v; written `C{k}_{v}` when k >= 10 or `C{k}{v}` could be read as
a real carry of the adder (number <= n). Every named root is verified against its definition.

## Measured (unit delay as above; every diagram verified)

| diagram | nodes | pass nodes | series depth | unit delay | new variables |
|---|---|---|---|---|---|
| 4-bit lsb-first (ripple, Fig. 3) | 21 | 20 | 8 | 10 | - |
| 4-bit msb-first (Fig. 4(1)) | 42 | 38 | 8 | 10 | - |
| 4-bit msb-first + replacement (Fig. 4(2)) | 30 | 26 | 4 | 7 | C2 |
| 8-bit lsb-first | 41 | 40 | 16 | 18 | - |
| 8-bit msb-first | 132 | 124 | 16 | 18 | - |
| 8-bit msb-first + replacement | 65 | 57 | 4 | 10 | C4, C2, C60/C61, C70/C71 |
| 32-bit lsb-first | 161 | 160 | 64 | 66 | - |
| 32-bit msb-first | 1680 | 1648 | 64 | 66 | - |
| 32-bit msb-first + replacement | 335 | 303 | 9 | 14 | see below |

32 bits, in the order applied: C16, C8, C24_0/C24_1, C4, C28_0/C28_1, C12_0/C12_1,
C20_0/C20_1, C1, C2_0/C2_1 (C2 given C1), C30_0/C30_1, C18_0/C18_1, C60/C61, C26_0/C26_1,
C10_0/C10_1 (about 9 s). C4, C8 and C16 appear as in Fig. 9, with conditional carries below
them as in the paper's conditional-sum part. C2 itself does not: the low bits become C1 and
the pair C2_0/C2_1 selected by C1 instead of Fig. 9's C2 and C30/C31.

8 bits gives the Fig. 9 structure directly: C8 = C4 ? (C61 ? (C71 ? ..)) : (C60 ? ...).

## Commands

    umpassadder bdd --bits 4 --order msb-first --replace-isomorphic --dot build/csa4.dot
    umpassadder prove csa4 --style nmos            # PROVED, exit 0

A network that differs from the adder gives `COUNTEREXAMPLE: A=.. B=.. C0=..` and exit 1;
an undecided proof is a failure too.  The tests show both on damaged copies of the
networks (tests/faults/networks.py: select and data swapped, C2 cut, a complement
dropped) and on a copy of the source with a deliberate bug in the mapping
(tests/patches/switchnet_swapped_select.patch); `docs/faults.md` lists them all.
