"""The adder specification: evaluation, bit-parallel tables, carries and width checks."""
import itertools
import random

import pytest

from umpassadder.errors import UserError
from umpassadder.logic.adder import adder, block_carry, input_table, ripple_formulas


def _vector(n: int, a: int, b: int, c: int) -> dict[str, int]:
    bits = {f"A{i}": (a >> i) & 1 for i in range(n)}
    bits |= {f"B{i}": (b >> i) & 1 for i in range(n)}
    bits["C0"] = c
    return bits


def test_names():
    add = adder(3)
    assert add.inputs == ["A0", "A1", "A2", "B0", "B1", "B2", "C0"]
    assert add.outputs == ["S0", "S1", "S2", "C3"]


@pytest.mark.parametrize("n", [1, 3])
def test_evaluate_is_integer_addition(n):
    add = adder(n)
    for a, b, c in itertools.product(range(1 << n), range(1 << n), (0, 1)):
        out = add.evaluate(_vector(n, a, b, c))
        total = sum(out[f"S{i}"] << i for i in range(n)) + (out[f"C{n}"] << n)
        assert total == a + b + c


def test_evaluate_wide_random():
    add = adder(64)
    rng = random.Random(7)
    for _ in range(50):
        a, b, c = rng.getrandbits(64), rng.getrandbits(64), rng.getrandbits(1)
        out = add.evaluate(_vector(64, a, b, c))
        assert out["C64"] == (a + b + c) >> 64
        assert out["S63"] == ((a + b + c) >> 63) & 1


@pytest.mark.parametrize("n", [1, 2, 4])
def test_truth_tables_match_evaluate(n):
    add = adder(n)
    tables = add.truth_tables()
    assert set(tables) == set(add.outputs)
    for idx in range(1 << add.nvars):
        bits = {name: (idx >> k) & 1 for k, name in enumerate(add.inputs)}
        out = add.evaluate(bits)
        for o in add.outputs:
            assert (tables[o] >> idx) & 1 == out[o], (idx, o)


def test_input_table_pattern():
    assert input_table(0, 2) == 0b1010
    assert input_table(1, 2) == 0b1100
    assert input_table(2, 3) == 0b11110000


def test_carry_tables_and_block_carry():
    add = adder(4)
    carries = add.carry_tables()
    for idx in range(1 << add.nvars):
        bits = {name: (idx >> k) & 1 for k, name in enumerate(add.inputs)}
        for k in range(5):
            assert (carries[k] >> idx) & 1 == add.carry(bits, k)
        a = [bits[f"A{i}"] for i in range(4)]
        b = [bits[f"B{i}"] for i in range(4)]
        for cin in (0, 1):
            got = block_carry(a, b, cin, 2, 4, lambda x, y: x ^ y, lambda x, y: x & y,
                              lambda x, y: x | y)
            assert got == add.carry(bits, 4, j=2, cin=cin)


def test_ripple_formulas_generic():
    sums, carries = ripple_formulas([1, 1], [1, 0], 1, lambda x, y: x ^ y, lambda x, y: x & y,
                                    lambda x, y: x | y)
    assert sums == [1, 0] and carries == [1, 1, 1]  # 3 + 1 + 1 = 5 = 0b101


@pytest.mark.parametrize("bad", [0, -1, 65, "4", 2.0, True])
def test_bad_width(bad):
    with pytest.raises(UserError) as exc:
        adder(bad)
    assert "\n" not in str(exc.value)


def test_tables_limited_to_8_bits():
    with pytest.raises(UserError):
        adder(9).truth_tables()


def test_missing_input():
    with pytest.raises(UserError):
        adder(2).evaluate({"A0": 1})
