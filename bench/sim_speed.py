"""Benchmark: wall time and accuracy of ``umpassadder sim csa4_hybrid --corners tt``.

Usage (from the repository root, with the project venv)::

    .venv/bin/python bench/sim_speed.py                  # fresh build, timed run, reference
    .venv/bin/python bench/sim_speed.py --build DIR      # reuse a built csa4_hybrid
    .venv/bin/python bench/sim_speed.py --ladder         # also each speed option on its own
    .venv/bin/python bench/sim_speed.py --no-reference   # the timed run only
    .venv/bin/python bench/sim_speed.py --tight          # also a tighter-tolerance run

What it does:

1. Builds csa4 --style hybrid (``umpassadder build``) into a scratch folder, unless
   ``--build`` names a folder that holds one (builds take about a minute, and the cell
   layouts may change under other work; the build time is reported apart).
2. Runs the command itself, ``umpassadder sim csa4_hybrid --corners tt --build B --out O``,
   on a fresh ``--out`` folder and times its wall clock (the figure issue 12 sets at
   60 s on 8 cores).  The machine's load average before and after is reported with it:
   other work on the machine slows every ngspice process.
3. Reads the run's result.json for the phases slicesim.simulate_slice times
   (``t_prepare_s``: layout and proofs; ``t_extract_s``: Magic C and RC extraction and
   the input driver; ``t_rccheck_s``: the C / RC / RC-without-rail-mesh check, which
   also picks the period; ``t_full_runs_s``: waiting for the full 560-step run(s) after
   the check, one per period tried (``spice_*`` gives each run's own ngspice time,
   counted from its start, which may lie inside the check, and ``cpu_*`` its CPU
   seconds: less sensitive than wall time to other work on the machine, so the column
   to compare options by); ``t_analysis_s``), the rest of the command's wall (start-up,
   reports and plots), and the figures: worst delay, C0 -> C4 delay, energy per
   operation, settling time, period, netlist.
4. Unless ``--no-reference``: runs the same simulation with every speed option off
   (the sliceconfig switches COMPACT, PARALLEL, SPECULATE, TRIM_MODELS and KLU off and
   RC_TAU_MAX 0: the full extracted RC network as Magic wrote it, the kit's whole model
   library, ngspice's SPARSE 1.3 solver, one step after another), the way the command ran before these options, and reports
   the difference of every figure and the largest difference of any single transition's
   delay (all 559 of them) against it, so that a change in accuracy is visible.
   ``--ladder`` adds a group of runs started together (the reference, each option
   switched on alone, all options), read by their full-run CPU time, to show which
   option buys which share (the machine's speed drifts between runs more than some
   options change it, so the group runs side by side); ``--tight`` adds a run at tighter
   time-step control (trtol 1, max step 100 ps) and the distance of every run from it
   (the numerical error each configuration carries).
5. Writes reports/bench/sim_speed.md (this script's repository) and prints a summary,
   and records the timed run's wall time in reports/unmet.md through
   ``umpassadder.unmet.update_row`` (the row leaves the list once the target is met), so
   the list of figures not yet met always holds the last measurement.

Studies by CPU time (a shorter period, ``sim --jobs``, the reduced RC network's error
bound), which a shared machine can run: ``bench/sim_study.py``.

The timed run, the reference and the tight run go one after another (never two at
once); only the --ladder group runs side by side.  Nothing here is run by the test
suite (pytest collects tests/ only).
"""
from __future__ import annotations

import argparse
import json
import logging
import os
import platform
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

log = logging.getLogger("sim_speed")

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "bench" / "sim_speed.md"
FIGURE = "slice simulation wall time, csa4_hybrid at tt, 8 cores"   # its reports/unmet.md row
SLICE = "csa4_hybrid"
CORNER = "tt"
VDD = 3.3
TARGET_S = 60.0

# sliceconfig switches per configuration (None: the module's own defaults, the command as is)
OFF = {"COMPACT": False, "PARALLEL": False, "SPECULATE": False, "TRIM_MODELS": False,
       "RC_TAU_MAX": 0.0, "KLU": False}
DEFAULT = None
LADDER = {
    "KLU solver only": {**OFF, "KLU": True},
    "exact compaction only": {**OFF, "COMPACT": True},
    "trimmed model library only": {**OFF, "TRIM_MODELS": True},
    "parallel pre-run + run ahead only": {**OFF, "PARALLEL": True, "SPECULATE": True},
    "compaction + quick-node removal only": {**OFF, "COMPACT": True, "RC_TAU_MAX": 1e-12},
}
GROUP_REF = "reference (all options off), side by side"
GROUP_ALL = "all options (the command's defaults), side by side"
TIGHT = {**OFF, "TRTOL": 1.0, "TMAX": 1e-10}
TIGHT_NAME = "tight reference (trtol 1, max step 100 ps, all options off)"
PHASES = ("t_prepare_s", "t_extract_s", "t_rccheck_s", "t_full_runs_s", "t_analysis_s")
FIGS = (("delay_ps", "worst delay (ps)"), ("c0_c4_ps", "C0->C4 (ps)"),
        ("energy_pJ", "energy (pJ/op)"), ("settle_ns", "settle (ns)"))


def _cli() -> list[str]:
    exe = Path(sys.executable).with_name("umpassadder")
    return [str(exe)] if exe.exists() else [sys.executable, "-m", "umpassadder.cli"]


def _child(config: dict[str, float | bool], argv: list[str]) -> int:
    """Run the CLI in this process with sliceconfig's switches set (``--_config``)."""
    from umpassadder.cli import main
    from umpassadder.sim import sliceconfig
    for key, value in config.items():
        if not hasattr(sliceconfig, key):
            raise SystemExit(f"sim_speed: no slice setting {key}")
        setattr(sliceconfig, key, value)
    return main(argv)


def build(folder: Path) -> float:
    t0 = time.monotonic()
    res = subprocess.run([*_cli(), "build", "csa4", "--style", "hybrid", "--out", str(folder)],
                         capture_output=True, text=True)
    if res.returncode != 0:
        sys.exit(f"sim_speed: the build failed (exit {res.returncode}): "
                 f"{res.stderr.strip().splitlines()[-1:] or ''}")
    return time.monotonic() - t0


_OUT_LOCK = threading.Lock()


def run_sim(name: str, config: dict[str, float | bool] | None, built: Path, work: Path
            ) -> dict:
    with _OUT_LOCK:
        out = work / f"out_{sum(1 for d in work.glob('out_*') if d.is_dir())}"
        out.mkdir(parents=True)
    reports = out / "reports"
    args = ["sim", SLICE, "--corners", CORNER, "--build", str(built), "--out", str(out),
            "--reports", str(reports)]
    cmd = _cli() + args if config is None else \
        [sys.executable, str(Path(__file__).resolve()), "--_config", json.dumps(config), "--",
         *args]
    load0 = os.getloadavg()[0]
    log.info("%s: %s", name, " ".join(cmd[-len(args) - 1:]))
    t0 = time.monotonic()
    res = subprocess.run(cmd, capture_output=True, text=True)
    wall = time.monotonic() - t0
    load1 = os.getloadavg()[0]
    (work / f"{out.name}.log").write_text(res.stdout + "\n--- stderr ---\n" + res.stderr)
    path = out / SLICE / f"{CORNER}_{VDD:g}V" / "result.json"
    if res.returncode != 0 or not path.exists():
        tail = (res.stdout + res.stderr).strip().splitlines()[-3:]
        sys.exit(f"sim_speed: {name}: the simulation failed (exit {res.returncode}): "
                 f"{' | '.join(tail)}")
    r = json.loads(path.read_text())
    log.info("%s: %.1f s wall (load %.1f -> %.1f)", name, wall, load0, load1)
    return {"name": name, "config": config, "wall": wall, "load": (load0, load1),
            "fig": r["figures"], "delays": r["delays_ps"], "ok": r["ok"]}


def _pct(a: float, b: float) -> str:
    return f"{100 * (a - b) / b:+.2f} %" if b else "n/a"


def _spice(fig: dict, key: str = "spice_") -> str:
    return ", ".join(f"{k[len(key):-2]} {v} s" for k, v in fig.items() if k.startswith(key))


def _worst_step(r: dict, ref: dict | None) -> str:
    """The largest change of one transition's delay between two runs."""
    if ref is None or r is ref:
        return "-"
    if len(r["delays"]) != len(ref["delays"]):
        return "n/a (not the same transitions measured)"
    pairs = [(a, b) for a, b in zip(r["delays"], ref["delays"]) if a is not None and b]
    if not pairs:
        return "-"
    d = max(pairs, key=lambda p: abs(p[0] - p[1]))
    rel = max(abs(a - b) / b for a, b in pairs)
    return (f"{abs(d[0] - d[1]):.1f} ps (of {d[1]:.0f} ps); largest relative {100 * rel:.2f} % "
            f"(over {len(pairs)} transitions)")


def _cpu(fig: dict) -> float:
    return sum(float(v) for k, v in fig.items() if k.startswith("cpu_"))


def write_report(runs: list[dict], build_s: float | None, built: Path,
                 group: list[dict] = ()) -> str:
    ref = next((r for r in runs if r["name"] == "reference (all options off)"), None)
    main = runs[0]
    ngs = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    ngs = next((ln.strip("* ").strip() for ln in ngs.splitlines() if "ngspice-" in ln), "?")
    lines = [
        "# Simulation speed: `umpassadder sim csa4_hybrid --corners tt`", "",
        "Written by `bench/sim_speed.py` (method in its docstring); target "
        f"{TARGET_S:g} s wall on 8 cores (issue 12).",
        f"Machine: {os.cpu_count()} cores, {platform.processor() or platform.machine()}, "
        f"{ngs}; ngspice held to one thread per process.  Build: "
        + (f"fresh, {build_s:.0f} s" if build_s is not None else f"reused from {built}") + ".",
        "",
        f"**The command: {main['wall']:.1f} s wall** (target {TARGET_S:g} s: "
        f"{'met' if main['wall'] <= TARGET_S else 'NOT met'}), load average "
        f"{main['load'][0]:.1f} before and {main['load'][1]:.1f} after "
        "(other work on the machine slows each ngspice process; compare runs at similar "
        "load).", "",
        "## Phases (s)", "",
        "| run | wall | prepare | extract | RC check + period | full run(s) after check "
        "| analysis | rest (start-up, reports) | ngspice per full run (wall) "
        "| ngspice per full run (CPU) | load before/after |",
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in runs:
        f = r["fig"]
        rest = r["wall"] - float(f.get("wall_s", 0))
        lines.append(f"| {r['name']} | {r['wall']:.1f} | " +
                     " | ".join(str(f.get(k, "-")) for k in PHASES) +
                     f" | {rest:.1f} | {_spice(f)} | {_spice(f, 'cpu_') or '-'} | "
                     f"{r['load'][0]:.1f} / {r['load'][1]:.1f} |")
    lines += ["", "## Figures", "",
              "| run | ok | netlist | period (ns) | " + " | ".join(t for _, t in FIGS) +
              " | RC check: C vs RC (%) | rail mesh (%) | largest change of one "
              "transition's delay vs reference |",
              "|---|---|---|---|" + "---|" * len(FIGS) + "---|---|---|"]
    for r in runs:
        f = r["fig"]
        vals = []
        for key, _ in FIGS:
            v = f.get(key)
            txt = f"{v}"
            if ref is not None and r is not ref and isinstance(v, (int, float)):
                txt += f" ({_pct(float(v), float(ref['fig'][key]))})"
            vals.append(txt)
        worst = _worst_step(r, ref)
        netlist = f.get("netlist", "?") + (" (rail R dropped)" if f.get("rail_r_dropped")
                                           == "True" else "")
        lines.append(f"| {r['name']} | {'PASS' if r['ok'] else 'FAIL'} | {netlist} | "
                     f"{f.get('period_ns')} | " + " | ".join(vals) +
                     f" | {f.get('rc_max_pct', '-')} | {f.get('rails_max_pct', '-')} | "
                     f"{worst} |")
    tight = next((r for r in runs if r["name"] == TIGHT_NAME), None)
    if tight is not None:
        lines += ["", "## Against the tight reference", "",
                  "Distance of each run from the run at tighter time-step control (the "
                  "numerical error of trtol 3 with each netlist):", "",
                  "| run | " + " | ".join(t for _, t in FIGS) +
                  " | largest change of one transition's delay |",
                  "|---|" + "---|" * len(FIGS) + "---|"]
        for r in runs:
            if r is tight:
                continue
            vals = [_pct(float(r["fig"][k]), float(tight["fig"][k])) for k, _ in FIGS]
            lines.append(f"| {r['name']} | " + " | ".join(vals) +
                         f" | {_worst_step(r, tight)} |")
    if group:
        gref = group[0]
        lines += ["", "## Which option buys which share (these runs side by side)", "",
                  f"{len(group)} runs started at the same moment on the same build, so that "
                  "they see the same machine; each competes with the others, so their wall "
                  "times are not the command's.  The full run's ngspice CPU time is the "
                  "figure to compare; the pre-run (extraction, RC check) is read from the "
                  "sequential runs above.", "",
                  "| run | full-run ngspice CPU (s) | vs reference | full-run wall (s) | "
                  "extract (s) | RC check (s) | wall (s) | delay / C0->C4 / energy |",
                  "|---|---|---|---|---|---|---|---|"]
        for r in group:
            f = r["fig"]
            ratio = _cpu(f) / _cpu(gref["fig"]) if _cpu(gref["fig"]) else float("nan")
            lines.append(f"| {r['name']} | {_cpu(f):.1f} | {100 * (ratio - 1):+.0f} % | "
                         f"{f.get('t_full_runs_s')} | {f.get('t_extract_s')} | "
                         f"{f.get('t_rccheck_s')} | {r['wall']:.1f} | {f.get('delay_ps')} / "
                         f"{f.get('c0_c4_ps')} / {f.get('energy_pJ')} |")
    lines += ["", "Switches per run (sim/sliceconfig.py settings; the command runs with the "
              "module defaults):", ""]
    return write_lines(REPORT, lines + switch_lines([*runs, *group]))


def switch_lines(runs: list[dict]) -> list[str]:
    """One line per run: the sliceconfig settings it changed (none: module defaults)."""
    return [f"- {r['name']}: " + (", ".join(f"{k}={v}" for k, v in (r["config"] or {}).items())
                                  or "module defaults") for r in runs]


def write_lines(path: Path, lines: list[str]) -> str:
    text = "\n".join(lines) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text


def main() -> int:
    if "--_config" in sys.argv:
        k = sys.argv.index("--_config")
        config = json.loads(sys.argv[k + 1])
        rest = sys.argv[k + 3:] if sys.argv[k + 2:k + 3] == ["--"] else sys.argv[k + 2:]
        return _child(config, rest)
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", type=Path, help="a folder holding a built csa4_hybrid "
                    "(default: build afresh)")
    ap.add_argument("--work", type=Path, help="scratch folder (default: a new temp folder)")
    ap.add_argument("--no-reference", action="store_true",
                    help="skip the run with every speed option off")
    ap.add_argument("--ladder", action="store_true",
                    help="also one run per speed option (each alone)")
    ap.add_argument("--tight", action="store_true",
                    help="also a run at tighter time-step control (trtol 1, max step 100 ps, "
                    "every option off): how far each run is from a more exact answer")
    args = ap.parse_args()
    logging.basicConfig(level=logging.INFO, format="%(name)s: %(message)s")
    work = args.work or Path(tempfile.mkdtemp(prefix="sim_speed_"))
    work.mkdir(parents=True, exist_ok=True)
    build_s = None
    if args.build:
        built = args.build
    else:
        built = work / "build"
        if built.exists():
            shutil.rmtree(built)
        log.info("building csa4 --style hybrid into %s", built)
        build_s = build(built)
        log.info("built in %.0f s", build_s)
    runs = [run_sim("the command (default options)", DEFAULT, built, work)]
    if not args.no_reference:
        runs.append(run_sim("reference (all options off)", OFF, built, work))
    if args.tight:
        runs.append(run_sim(TIGHT_NAME, TIGHT, built, work))
    group: list[dict] = []
    if args.ladder:
        # all at once: the machine's speed drifts between runs (other work, a shared
        # host) more than some options change it, so the shares are read side by side
        names = [(GROUP_REF, OFF), *LADDER.items(), (GROUP_ALL, DEFAULT)]
        with ThreadPoolExecutor(max_workers=len(names)) as pool:
            group = list(pool.map(lambda nc: run_sim(nc[0], nc[1], built, work), names))
    text = write_report(runs, build_s, built, group)
    print(text)
    print(f"written: {REPORT}")
    from umpassadder import unmet
    row = unmet.update_row(FIGURE, f"{runs[0]['wall']:.1f} s")
    print(f"reports/unmet.md: {FIGURE}: " + (f"{row.measured} (target {row.target})" if row
                                               else "target met, row removed"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
