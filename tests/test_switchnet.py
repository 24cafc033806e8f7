"""Switch networks: generic element API, mapping from a BDD, z3 proof; wrong copies of the
product's networks (tests/faults/networks.py) give counterexamples."""
import pytest

from faults.networks import cut_net, drop_complement, swap_select_and_data
from umpassadder.errors import UserError
from umpassadder.logic.adder import adder
from umpassadder.logic.bdd import build_adder_bdd
from umpassadder.logic.prove import COUNTEREXAMPLE, ERROR, PROVED, prove
from umpassadder.logic.replace import replace_isomorphic
from umpassadder.logic.switchnet import (
    Network, floating_nets, network_from_diagram, simulate, structural_errors)


@pytest.fixture(scope="module")
def csa4_diagram():
    return replace_isomorphic(build_adder_bdd(4, "msb-first"))


@pytest.fixture(scope="module")
def ripple4_diagram():
    return build_adder_bdd(4, "lsb-first")


def assert_real_counterexample(res, net, n):
    """The reported vector really breaks the reported output (replayed without z3)."""
    assert res.status == COUNTEREXAMPLE, res.line()
    assert set(res.inputs) == set(adder(n).inputs)
    assert res.expected != res.got
    assert adder(n).evaluate(res.inputs)[res.output] == res.expected
    line = res.line()
    assert line.startswith("COUNTEREXAMPLE: A=") and f"output {res.output}" in line
    if not res.floating:  # with floating nets the value depends on what the wire floats to
        assert simulate(net, res.inputs)[net.outputs[res.output]] == res.got


@pytest.mark.parametrize("style", ["nmos", "tg"])
@pytest.mark.parametrize("which", ["csa4_diagram", "ripple4_diagram"])
def test_undamaged_networks_prove(style, which, request):
    net = network_from_diagram(request.getfixturevalue(which), style)
    res = prove(net, 4)
    assert res.status == PROVED, (res.line(), res.errors)
    assert res.errors == [] and res.floating == []
    assert "PROVED" in res.line()


@pytest.mark.parametrize("style", ["nmos", "tg"])
def test_pass_node_per_bdd_node(csa4_diagram, style):
    net = network_from_diagram(csa4_diagram, style)
    assert net.count()[style] == csa4_diagram.pass_node_count()
    # C2 is restored and buffered onto net C2, which drives only select inputs
    loads = net.loads("C2")
    assert loads and all(pin == "sel" for _, pin in loads)


@pytest.mark.parametrize("style", ["nmos", "tg"])
@pytest.mark.parametrize("damage", [
    lambda n: swap_select_and_data(n),
    lambda n: swap_select_and_data(n, data_pin="d1"),
    lambda n: cut_net(n, "C2", mode="float"),
    lambda n: cut_net(n, "C2", mode="tie0"),
    lambda n: cut_net(n, "C2", mode="tie1"),
    lambda n: drop_complement(n),
], ids=["swap-d0", "swap-d1", "cut-float", "cut-tie0", "cut-tie1", "drop-complement"])
def test_damaged_copies_give_counterexamples(csa4_diagram, style, damage):
    good = network_from_diagram(csa4_diagram, style)
    bad = damage(good)
    assert bad is not good and bad.elements != good.elements
    assert_real_counterexample(prove(bad, 4), bad, 4)
    assert prove(good, 4).status == PROVED  # the original is untouched


def test_cut_float_is_a_free_value(csa4_diagram):
    bad = cut_net(network_from_diagram(csa4_diagram, "nmos"), "C2", "float")
    res = prove(bad, 4)
    assert res.floating == ["C2_cut"]
    assert res.status == COUNTEREXAMPLE


def test_swaps_on_every_pass_node_of_ripple4(ripple4_diagram):
    good = network_from_diagram(ripple4_diagram, "tg")
    for el in [e for e in good.elements if e.kind == "tg"]:
        bad = swap_select_and_data(good, el.name)
        res = prove(bad, 4)
        # sel ? 1 : d0 is an OR, symmetric in sel and d0: that swap is harmless
        harmless = el.pins["d1"] == "TIE1"
        assert res.status == (PROVED if harmless else COUNTEREXAMPLE), el.name


def test_nmos_swap_is_also_a_structural_error(csa4_diagram):
    bad = swap_select_and_data(network_from_diagram(csa4_diagram, "nmos"))
    res = prove(bad, 4)
    assert any("reduced-swing" in e and "select" in e for e in res.errors)


def _tiny(kind_first: str) -> Network:
    """y = a ? b : 0 computed twice, the first result driving a select."""
    net = Network("tiny", ["a", "b", "c"])
    net.add("tielo", name="t0", y="zero")
    net.add(kind_first, name="p1", sel="a", d0="zero", d1="b", out="ab")
    net.add("nmos", name="p2", sel="ab", d0="zero", d1="c", out="abc")
    return net


def test_structural_reduced_swing_into_select():
    assert any("reduced-swing net ab drives select of p2" in e
               for e in structural_errors(_tiny("nmos")))
    assert structural_errors(_tiny("tg")) == []
    restored = _tiny("nmos")
    restored.add("rinv", name="r", a="ab", y="ab_n")
    restored.add("inv", name="i", a="ab_n", y="ab_r")
    restored.element("p2").pins["sel"] = "ab_r"
    assert structural_errors(restored) == []
    plain_inv = _tiny("nmos")
    plain_inv.add("inv", name="i", a="ab", y="ab_n")
    assert any("not restoring" in e for e in structural_errors(plain_inv))


def test_structural_loops_and_double_drivers():
    net = Network("loop", ["a"])
    net.add("inv", name="i1", a="x", y="y")
    net.add("inv", name="i2", a="y", y="x")
    assert any("loop" in e for e in structural_errors(net))
    net2 = Network("dd", ["a"])
    net2.add("inv", name="i1", a="a", y="y")
    net2.add("buf", name="b1", a="a", y="y")
    assert any("2 drivers" in e for e in structural_errors(net2))


def test_structural_error_blocks_proved(csa4_diagram):
    net = network_from_diagram(csa4_diagram, "nmos")
    el = net.element("bC2")  # the inverter of the C2 buffer: make it a plain buffer chain
    net.element("rC2").kind = "buf"  # now the reduced-swing C2_raw feeds a plain buffer
    net.element("rC2").pins = {"a": "C2_raw", "y": "C2_n"}
    res = prove(net, 4)
    assert el.kind == "inv"
    assert res.status in (ERROR, COUNTEREXAMPLE) and res.errors


def test_floating_nets_listed():
    net = Network("f", ["a"])
    net.add("nmos", name="p", sel="a", d0="nowhere", d1="a", out="y")
    net.outputs["y"] = "y"
    assert floating_nets(net) == ["nowhere"]


def test_element_api_validation():
    net = Network("x", ["a"])
    with pytest.raises(UserError):
        net.add("nmos", sel="a", d0="a", out="y")  # d1 missing
    with pytest.raises(UserError):
        net.add("pfet", a="a", y="y")
    net.add("inv", name="i", a="a", y="y")
    with pytest.raises(UserError):
        net.add("inv", name="i", a="a", y="z")
    assert net.element("i").output == "y"


def test_damage_argument_errors(csa4_diagram):
    net = network_from_diagram(csa4_diagram, "tg")
    with pytest.raises(ValueError):
        cut_net(net, "NOPE")
    with pytest.raises(ValueError):
        cut_net(net, "C2", mode="sideways")
    with pytest.raises(ValueError):
        swap_select_and_data(net, "tie1")
    with pytest.raises(UserError):
        network_from_diagram(csa4_diagram, "pmos")


def test_prove_needs_the_outputs():
    with pytest.raises(UserError):
        prove(Network("empty", adder(2).inputs), 2)


@pytest.mark.parametrize("n", [1, 8, 16])
def test_wider_networks_prove(n):
    for d in (build_adder_bdd(n, "lsb-first"), replace_isomorphic(build_adder_bdd(n, "msb-first"))):
        for style in ("nmos", "tg"):
            assert prove(network_from_diagram(d, style), n).status == PROVED
    # and a damaged wide one is caught
    bad = drop_complement(network_from_diagram(build_adder_bdd(n, "lsb-first"), "nmos"))
    assert prove(bad, n).status == COUNTEREXAMPLE


def test_simulate_matches_adder(ripple4_diagram):
    net = network_from_diagram(ripple4_diagram, "nmos")
    add = adder(4)
    for idx in range(0, 1 << add.nvars, 7):
        bits = {name: (idx >> k) & 1 for k, name in enumerate(add.inputs)}
        vals = simulate(net, bits)
        assert {o: vals[n] for o, n in net.outputs.items()} == add.evaluate(bits)
