"""CPU-time studies of ``umpassadder sim csa4_hybrid --corners tt`` (issue 12's slice
simulation speed), which a shared machine can run: CPU seconds hardly move with other
work, wall seconds do (the timed run is ``bench/sim_speed.py``, on a quiet machine).

Usage (from the repository root, with the project venv)::

    .venv/bin/python bench/sim_study.py --build DIR --periods 6,7 --jobs-study --rc-bound

``--build`` names a folder holding a built csa4_hybrid (default: built afresh).  Each
study writes its section of reports/bench/sim_speed_study.md:

* ``--periods 6,7``: the full run at fixed shorter periods beside the default ladder
  (which starts at 8 ns): the ngspice CPU time of the one full run at each period, and
  whether every vector still settles.  The settling check stays as it is: a fixed run
  holds a ladder of one step, so a period that does not let every output settle by
  50 % of it fails rather than climbs.
* ``--jobs-study``: process-level parallelism (``sim --jobs``): ``sim csa4_hybrid
  --corners tt,ss`` with ``--jobs 1`` and then ``--jobs 2``: the CPU time of each
  (children included) and its wall time, which needs a quiet machine to mean anything.
  The target command (one slice, one corner) is one run: ``--jobs`` has nothing to
  spread there.
* ``--rc-bound``: the reduced RC network (sliceconfig.RC_TAU_MAX) against the same
  merged network without quick-node removal, both at the tight time-step control
  (trtol 1, max step 100 ps), checked against the limit stated in
  ``umpassadder.sim.rcbound``; exit 1 when it is broken.

Runs of one study go side by side (threads starting one process each); the studies go
one after another.  Nothing here is run by the test suite.
"""
from __future__ import annotations

import argparse
import json
import logging
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from umpassadder.sim import rcbound

from sim_speed import (CORNER, ROOT, SLICE, VDD, _cli, _cpu, build, switch_lines,
                       write_lines)

log = logging.getLogger("sim_study")

STUDY = ROOT / "reports" / "bench" / "sim_speed_study.md"
TIGHT_ON = {"TRTOL": 1.0, "TMAX": 1e-10}          # the command's options, tight time steps
_OUT_LOCK = threading.Lock()


def _simulate_child(config: dict[str, float | bool | list[float]], built: Path, work: Path,
                    out_json: Path) -> int:
    """``--_simulate``: simulate_slice in this process with sliceconfig's switches set,
    and the result (failed or not) as JSON: a study run may fail its settling check."""
    from umpassadder.sim import sliceconfig, slicesim
    for key, value in config.items():
        if not hasattr(sliceconfig, key):
            raise SystemExit(f"sim_study: no slice setting {key}")
        setattr(sliceconfig, key, tuple(value) if isinstance(value, list) else value)
    r = slicesim.simulate_slice(SLICE, CORNER, work, vdd=VDD, build=built)
    out_json.write_text(r.to_json())
    return 0


def run_direct(name: str, config: dict, built: Path, work: Path) -> dict:
    """One study run (``_simulate_child`` in a fresh process); its result whether it
    passed or not, and the process's CPU time."""
    with _OUT_LOCK:
        out = work / f"study_{sum(1 for d in work.glob('study_*') if d.is_dir())}"
        out.mkdir(parents=True)
    res_json = out / "result.json"
    cmd = [sys.executable, str(Path(__file__).resolve()), "--_simulate", json.dumps(config),
           str(built), str(out / "work"), str(res_json)]
    log.info("%s: %s", name, json.dumps(config))
    t0 = time.monotonic()
    proc = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text, _ = proc.communicate()
    wall = time.monotonic() - t0
    (work / f"{out.name}.log").write_text(text)
    if not res_json.exists():
        sys.exit(f"sim_study: {name}: no result (exit {proc.returncode}): "
                 f"{' | '.join(text.strip().splitlines()[-3:])}")
    r = json.loads(res_json.read_text())
    return {"name": name, "config": config, "wall": wall, "fig": r["figures"],
            "delays": r["delays_ps"], "ok": r["ok"], "detail": r["detail"]}




def _children_cpu() -> float:
    u = resource.getrusage(resource.RUSAGE_CHILDREN)
    return u.ru_utime + u.ru_stime


def period_study(periods: list[float], built: Path, work: Path) -> list[dict]:
    """The command's defaults beside fixed shorter periods (ladder of one step: the
    period cannot climb, so a period too short for some vector fails its settling
    check), side by side."""
    runs = [("default ladder (from 8 ns)", {})]
    runs += [(f"fixed {p:g} ns", {"PERIOD0": p / 1e9, "PERIODS": [p / 1e9]}) for p in periods]
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        return list(pool.map(lambda nc: run_direct(nc[0], nc[1], built, work), runs))


def jobs_study(built: Path, work: Path) -> list[dict]:
    """``sim csa4_hybrid --corners tt,ss`` with --jobs 1, then --jobs 2 (one after the
    other): CPU seconds of the whole process tree, and wall seconds."""
    out = []
    for jobs in (1, 2):
        folder = work / f"jobs_{jobs}"
        args = ["sim", SLICE, "--corners", "tt,ss", "--jobs", str(jobs), "--build", str(built),
                "--out", str(folder / "out"), "--reports", str(folder / "reports")]
        load0 = os.getloadavg()[0]
        cpu0, t0 = _children_cpu(), time.monotonic()
        res = subprocess.run(_cli() + args, capture_output=True, text=True)
        wall, cpu = time.monotonic() - t0, _children_cpu() - cpu0
        if res.returncode != 0:
            sys.exit(f"sim_study: sim --jobs {jobs} failed: {res.stderr.strip()[-300:]}")
        out.append({"jobs": jobs, "cpu": cpu, "wall": wall, "load": (load0, os.getloadavg()[0])})
        log.info("sim --corners tt,ss --jobs %d: %.1f s CPU, %.1f s wall", jobs, cpu, wall)
    return out


RC_FULL = {**TIGHT_ON, "RC_TAU_MAX": 0.0}


def rc_bound_study(built: Path, work: Path) -> tuple[list[dict], rcbound.BoundCheck]:
    """The reduced and the full merged RC network at the tight time-step control, side
    by side, and the check of the stated bound."""
    runs = [("full merged RC network (RC_TAU_MAX 0), tight", RC_FULL),
            ("reduced RC network (the default RC_TAU_MAX), tight", TIGHT_ON)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        full, red = pool.map(lambda nc: run_direct(nc[0], nc[1], built, work), runs)
    return [full, red], rcbound.check(red["fig"], red["delays"], full["fig"], full["delays"])


def write_study(periods: list[dict], jobs: list[dict],
                rc: tuple[list[dict], rcbound.BoundCheck] | None) -> str:
    lines = ["# Simulation speed studies: `umpassadder sim csa4_hybrid --corners tt`", "",
             "Written by `bench/sim_study.py` (method in its docstring).  CPU "
             "seconds, which other work on the machine hardly moves; every wall time here was "
             "taken on a shared machine and needs a quiet one to mean anything.", ""]
    if periods:
        base = _cpu(periods[0]["fig"])
        lines += ["## A shorter period", "",
                  "The default ladder starts at 8 ns; the fixed runs hold one period (the "
                  "ladder cannot climb), and the settling check stays: every output must "
                  "settle by 50 % of the period.", "",
                  "| run | result | period (ns) | settle (ns) | full-run ngspice CPU (s) | "
                  "vs default | worst delay (ps) | C0->C4 (ps) | energy (pJ/op) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for r in periods:
            f = r["fig"]
            cpu = _cpu(f)
            lines.append(f"| {r['name']} | {'PASS' if r['ok'] else 'FAIL: ' + r['detail']} | "
                         f"{f.get('period_ns')} | {f.get('settle_ns')} | {cpu:.1f} | "
                         f"{100 * (cpu / base - 1) if base else float('nan'):+.0f} % | "
                         f"{f.get('delay_ps')} | {f.get('c0_c4_ps')} | {f.get('energy_pJ')} |")
        lines.append("")
    if jobs:
        lines += ["## Process-level parallelism (`sim --jobs`)", "",
                  "`--jobs` runs slices and corners in parallel processes; the target command "
                  "(one slice, one corner) has one run, so it has nothing to spread.  Two "
                  "corners of csa4_hybrid:", "",
                  "| command | CPU (s) | wall (s), shared machine | load before / after |",
                  "|---|---|---|---|"]
        for j in jobs:
            lines.append(f"| `sim csa4_hybrid --corners tt,ss --jobs {j['jobs']}` | "
                         f"{j['cpu']:.1f} | {j['wall']:.1f} | {j['load'][0]:.1f} / "
                         f"{j['load'][1]:.1f} |")
        lines.append("")
    if rc is not None:
        runs, chk = rc
        lines += ["## The reduced RC network's error bound", "",
                  f"Stated in `umpassadder.sim.rcbound`: every transition within "
                  f"{rcbound.MAX_STEP_PS:g} ps and the worst delay, C0->C4 delay and energy "
                  f"within {rcbound.MAX_FIGURE_PCT:g} % of the same merged network without "
                  "quick-node removal, both at trtol 1 and max step 100 ps.", "",
                  f"**{'PASS' if chk.ok else 'FAIL'}**: {chk.detail}.", "",
                  "| run | result | full-run ngspice CPU (s) | worst delay (ps) | "
                  "C0->C4 (ps) | energy (pJ/op) |", "|---|---|---|---|---|---|"]
        for r in runs:
            f = r["fig"]
            lines.append(f"| {r['name']} | {'PASS' if r['ok'] else 'FAIL'} | {_cpu(f):.1f} | "
                         f"{f.get('delay_ps')} | {f.get('c0_c4_ps')} | {f.get('energy_pJ')} |")
        lines.append("")
    lines.append("Switches per run (sim/sliceconfig.py settings over the module defaults):")
    lines.append("")
    return write_lines(STUDY, lines + switch_lines([*periods, *(rc[0] if rc else [])]))


def main() -> int:
    if "--_simulate" in sys.argv:
        k = sys.argv.index("--_simulate")
        config, built, work, out_json = sys.argv[k + 1:k + 5]
        logging.basicConfig(level=logging.INFO, format="%(name)s: %(message)s")
        return _simulate_child(json.loads(config), Path(built), Path(work), Path(out_json))
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", type=Path, help="a folder holding a built csa4_hybrid "
                    "(default: build afresh)")
    ap.add_argument("--work", type=Path, help="scratch folder (default: a new temp folder)")
    ap.add_argument("--periods", default="", help="fixed shorter periods in ns, e.g. 6,7")
    ap.add_argument("--jobs-study", action="store_true",
                    help="sim --corners tt,ss with --jobs 1 and --jobs 2")
    ap.add_argument("--rc-bound", action="store_true",
                    help="check the reduced RC network's stated error bound")
    args = ap.parse_args()
    try:
        periods = [float(p) for p in args.periods.split(",") if p.strip()]
    except ValueError:
        ap.error(f"--periods {args.periods!r}: numbers in ns, e.g. 6,7")
    if any(not 0 < p < 8 for p in periods):
        ap.error("--periods: each shorter than the 8 ns the ladder starts at, and positive")
    if not (periods or args.jobs_study or args.rc_bound):
        ap.error("name a study: --periods, --jobs-study or --rc-bound")
    logging.basicConfig(level=logging.INFO, format="%(name)s: %(message)s")
    work = args.work or Path(tempfile.mkdtemp(prefix="sim_study_"))
    work.mkdir(parents=True, exist_ok=True)
    built = args.build
    if built is None:
        built = work / "build"
        if built.exists():
            shutil.rmtree(built)
        log.info("building csa4 --style hybrid into %s", built)
        log.info("built in %.0f s", build(built))
    prs = period_study(periods, built, work) if periods else []
    jbs = jobs_study(built, work) if args.jobs_study else []
    rc = rc_bound_study(built, work) if args.rc_bound else None
    print(write_study(prs, jbs, rc))
    print(f"written: {STUDY}")
    if rc is not None and not rc[1].ok:
        log.error("the reduced RC network breaks its stated bound: %s", rc[1].detail)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
