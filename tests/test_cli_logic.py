"""CLI: ``umpassadder bdd`` and ``umpassadder prove`` (good runs; wrong copies of the
product's networks reported as counterexamples, exit 1; bad input -> exit 2)."""
import subprocess
import sys

import pytest

from faults.networks import cut_net, drop_complement, swap_select_and_data
from umpassadder.cli import main
from umpassadder.commands import prove_cmd


def run_cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "umpassadder.cli", *args],
                          capture_output=True, text=True, timeout=120, check=False)


@pytest.mark.parametrize("args", [
    ["bdd", "--bits", "0", "--order", "lsb-first"],
    ["bdd", "--bits", "33", "--order", "lsb-first"],
    ["bdd", "--bits", "abc", "--order", "lsb-first"],
    ["bdd", "--bits", "4", "--order", "sideways"],
    ["bdd", "--order", "lsb-first"],
    ["prove", "adder4"],
    ["prove", "csa0"],
    ["prove", "ripple99"],
    ["prove", "csa4", "--style", "pmos"],
    ["prove", "csa4", "--fault", "melt"],
    ["prove", "csa4", "--fault", "swap-select-data"],
    ["prove", "--fault", "drop-complement", "ripple4"],
], ids=lambda a: " ".join(a))
def test_bad_input_exit_2_one_line(args):
    proc = run_cli(*args)
    assert proc.returncode == 2, (proc.stdout, proc.stderr)
    lines = proc.stderr.splitlines()
    assert len(lines) == 1, proc.stderr
    assert "error" in lines[0]
    assert "Traceback" not in proc.stderr + proc.stdout


def test_bdd_csa4_prints_and_verifies(tmp_path, capsys):
    dot = tmp_path / "csa4.dot"
    rc = main(["bdd", "--bits", "4", "--order", "msb-first", "--replace-isomorphic",
               "--dot", str(dot)])
    out = capsys.readouterr().out
    assert rc == 0
    assert "# intermediate variables: C2" in out
    assert "nodes: 30 " in out and "series depth: 4" in out
    assert "verified: 6 roots equal the adder (exhaustive)" in out
    assert dot.read_text().startswith("digraph")


@pytest.mark.parametrize("order,nodes,depth", [("lsb-first", 21, 8), ("msb-first", 42, 8)])
def test_bdd_plain_orders(order, nodes, depth, capsys):
    assert main(["bdd", "--bits", "4", "--order", order]) == 0
    out = capsys.readouterr().out
    assert f"nodes: {nodes} " in out and f"series depth: {depth}" in out and "verified" in out


def test_bdd_z3_width(capsys):
    assert main(["bdd", "--bits", "12", "--order", "lsb-first"]) == 0
    assert "(z3)" in capsys.readouterr().out


@pytest.mark.parametrize("name,style", [("csa4", "nmos"), ("csa4", "tg"), ("ripple4", "nmos"),
                                        ("csa8", "tg")])
def test_prove_ok(name, style, capsys):
    assert main(["prove", name, "--style", style]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1].startswith("PROVED")


def test_fault_option_is_gone():
    """``--fault`` is no option of the product: argparse refuses it in one line."""
    proc = run_cli("prove", "csa4", "--fault", "cut-c2-float")
    assert proc.returncode == 2
    assert proc.stderr == "umpassadder: error: unrecognized arguments: --fault cut-c2-float\n"
    assert proc.stdout == ""


DAMAGES = {
    "swap-select-data": swap_select_and_data,
    "cut-c2-float": lambda n: cut_net(n, "C2", "float"),
    "cut-c2-tie0": lambda n: cut_net(n, "C2", "tie0"),
    "cut-c2-tie1": lambda n: cut_net(n, "C2", "tie1"),
    "drop-complement": drop_complement,
}


@pytest.mark.parametrize("style", ["nmos", "tg"])
@pytest.mark.parametrize("name,damage", [("csa4", d) for d in DAMAGES]
                         + [("ripple4", "drop-complement")])
def test_prove_damaged_network_exit_1(name, damage, style, capsys, monkeypatch,
                                      record_property):
    """``prove`` on a wrong copy of the network the product builds (tests/faults/networks.py):
    a counterexample on the last line, exit 1."""
    real = prove_cmd.build_network
    built = []

    def damaged(*args, **kw):
        net = real(*args, **kw)
        built.append(net)
        return DAMAGES[damage](net)
    monkeypatch.setattr(prove_cmd, "build_network", damaged)
    assert main(["prove", name, "--style", style]) == 1
    assert built and built[0].name == f"{name}-{style}"
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("COUNTEREXAMPLE: A=") and " B=" in last and " C0=" in last
    assert " expected " in last and " got " in last
    record_property("caught", f"{name} {style} network, copy with {damage}: z3 prove: "
                              f"{last[:120]}")
