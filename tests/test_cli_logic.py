"""CLI: ``umpassadder bdd`` and ``umpassadder prove`` (good runs, faults, bad input -> exit 2)."""
import subprocess
import sys

import pytest

from umpassadder.cli import main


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
    ["prove", "csa4", "--fault", "melt"],
    ["prove", "csa4", "--style", "pmos"],
    ["prove", "csa1", "--fault", "cut-c2-float"],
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


@pytest.mark.parametrize("fault", ["swap-select-data", "cut-c2-float", "cut-c2-tie0",
                                   "cut-c2-tie1", "drop-complement"])
def test_prove_faults_exit_1(fault, capsys, record_property):
    assert main(["prove", "csa4", "--fault", fault]) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("COUNTEREXAMPLE: A=") and " B=" in last and " C0=" in last
    assert " expected " in last and " got " in last
    record_property("caught", f"csa4 network fault {fault}: z3 prove: {last[:120]}")


def test_prove_fault_subprocess_exit_1():
    proc = run_cli("prove", "ripple4", "--style", "tg", "--fault", "drop-complement")
    assert proc.returncode == 1
    assert "COUNTEREXAMPLE" in proc.stdout and "Traceback" not in proc.stderr
