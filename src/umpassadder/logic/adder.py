"""The n-bit binary adder as a Boolean function: the specification everything is checked against.

Inputs are ``A0..A{n-1}``, ``B0..B{n-1}`` and ``C0`` (carry in); outputs ``S0..S{n-1}`` and
``C{n}`` (carry out). The formulas are written once, generically over the Boolean operations
(:func:`ripple_formulas`), and reused for plain bits, bit-parallel truth tables (Python ints),
BDDs and z3 expressions.

Bit-parallel truth tables: vector index ``i`` in ``0 .. 2**(2n+1)-1`` assigns input number
``k`` (in the order of :attr:`Adder.inputs`) the value of bit ``k`` of ``i``; bit ``i`` of a
table is the signal's value under that vector.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable, TypeVar

from umpassadder.errors import UserError

T = TypeVar("T")

MAX_BITS = 64
MAX_TABLE_BITS = 8


def check_bits(n: int, low: int = 1, high: int = MAX_BITS) -> int:
    """Return ``n`` if ``low <= n <= high``, else raise :class:`UserError` (one line)."""
    if isinstance(n, bool) or not isinstance(n, int):
        raise UserError(f"bit width must be an integer, got {n!r}")
    if n < low or n > high:
        raise UserError(f"bit width {n} out of range {low}..{high}")
    return n


def ripple_formulas(
    a: list[T],
    b: list[T],
    c0: T,
    xor: Callable[[T, T], T],
    and_: Callable[[T, T], T],
    or_: Callable[[T, T], T],
) -> tuple[list[T], list[T]]:
    """Sums and carries of ``a + b + c0``: returns (sums S0..S{n-1}, carries C0..C{n})."""
    carries = [c0]
    sums: list[T] = []
    c = c0
    for ai, bi in zip(a, b, strict=True):
        sums.append(xor(xor(ai, bi), c))
        c = or_(and_(ai, bi), and_(c, or_(ai, bi)))
        carries.append(c)
    return sums, carries


def block_carry(
    a: list[T],
    b: list[T],
    cin: T,
    j: int,
    k: int,
    xor: Callable[[T, T], T],
    and_: Callable[[T, T], T],
    or_: Callable[[T, T], T],
) -> T:
    """Carry out of bit positions ``j..k-1`` given carry ``cin`` into bit ``j``."""
    _, carries = ripple_formulas(a[j:k], b[j:k], cin, xor, and_, or_)
    return carries[-1]


def input_table(k: int, nvars: int) -> int:
    """Bit-parallel table of input number ``k`` over ``2**nvars`` vectors."""
    total = 1 << nvars
    width = 1 << k
    t = ((1 << width) - 1) << width
    length = 2 * width
    while length < total:
        t |= t << length
        length *= 2
    return t


@dataclass(frozen=True)
class Adder:
    """The n-bit adder function (see module docstring for names)."""

    n: int

    @property
    def a(self) -> list[str]:
        return [f"A{i}" for i in range(self.n)]

    @property
    def b(self) -> list[str]:
        return [f"B{i}" for i in range(self.n)]

    @property
    def inputs(self) -> list[str]:
        """Input names in truth-table order: A0..A{n-1}, B0..B{n-1}, C0."""
        return self.a + self.b + ["C0"]

    @property
    def outputs(self) -> list[str]:
        """Output names: S0..S{n-1}, C{n}."""
        return [f"S{i}" for i in range(self.n)] + [f"C{self.n}"]

    def evaluate(self, bits: dict[str, int]) -> dict[str, int]:
        """Output bits for one input vector (missing inputs raise UserError)."""
        missing = [x for x in self.inputs if x not in bits]
        if missing:
            raise UserError(f"missing adder inputs: {', '.join(missing)}")
        a = sum((bits[f"A{i}"] & 1) << i for i in range(self.n))
        b = sum((bits[f"B{i}"] & 1) << i for i in range(self.n))
        total = a + b + (bits["C0"] & 1)
        out = {f"S{i}": (total >> i) & 1 for i in range(self.n)}
        out[f"C{self.n}"] = (total >> self.n) & 1
        return out

    def carry(self, bits: dict[str, int], k: int, j: int = 0, cin: int | None = None) -> int:
        """Carry into bit ``k`` from bits ``j..k-1``; carry into ``j`` is ``cin`` (or the real one)."""
        if cin is None:
            a = sum((bits[f"A{i}"] & 1) << i for i in range(k))
            b = sum((bits[f"B{i}"] & 1) << i for i in range(k))
            return ((a + b + (bits["C0"] & 1)) >> k) & 1
        a = sum((bits[f"A{i}"] & 1) << (i - j) for i in range(j, k))
        b = sum((bits[f"B{i}"] & 1) << (i - j) for i in range(j, k))
        return ((a + b + cin) >> (k - j)) & 1

    @property
    def nvars(self) -> int:
        return 2 * self.n + 1

    def input_tables(self) -> dict[str, int]:
        """Bit-parallel tables of the inputs (n <= 8)."""
        check_bits(self.n, 1, MAX_TABLE_BITS)
        return {name: input_table(k, self.nvars) for k, name in enumerate(self.inputs)}

    @property
    def mask(self) -> int:
        return (1 << (1 << self.nvars)) - 1

    def truth_tables(self) -> dict[str, int]:
        """Bit-parallel tables of all outputs S0..S{n-1}, C{n} (n <= 8)."""
        t = self.input_tables()
        sums, carries = ripple_formulas(
            [t[x] for x in self.a], [t[x] for x in self.b], t["C0"],
            lambda x, y: x ^ y, lambda x, y: x & y, lambda x, y: x | y)
        out = {f"S{i}": s for i, s in enumerate(sums)}
        out[f"C{self.n}"] = carries[-1]
        return out

    def carry_tables(self) -> dict[int, int]:
        """Bit-parallel tables of the internal carries C0..C{n} (n <= 8)."""
        t = self.input_tables()
        _, carries = ripple_formulas(
            [t[x] for x in self.a], [t[x] for x in self.b], t["C0"],
            lambda x, y: x ^ y, lambda x, y: x & y, lambda x, y: x | y)
        return dict(enumerate(carries))


def adder(n: int) -> Adder:
    """The n-bit adder (1 <= n <= 64), else :class:`UserError`."""
    return Adder(check_bits(n))
