"""Bad input to every sub-command: malformed and missing files, unknown names.

Each case runs the installed ``umpassadder`` in a subprocess, from an empty working folder,
with its outputs pointed into a folder that already holds a file.  Each must end with
exactly one line on stderr (``umpassadder: error: ...`` naming the problem), exit code 2,
no traceback, and every folder of the case exactly as it was (nothing half-written, no
stray output in the working folder).  All of them fail before any EDA tool starts.

A test checks that every sub-command in ``cli.COMMANDS`` has cases here, so a command
added later without bad-input cases fails this module.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import pytest

from umpassadder import cli
from umpassadder.slices.slice import SLICE_NAMES

EXE = Path(sys.executable).parent / "umpassadder"

# ---------------------------------------------------------------- file contents
GOOD_MAG = """magic
tech sky130A
magscale 1 2
timestamp 0
use umpa_n1  x0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 1012 1012
<< properties >>
string FIXED_BBOX 0 0 1012 1012
<< end >>
"""
GOOD_CDL = """* a well-formed slice netlist
.subckt umpa_n1 S D0 D1 Y VGND VNB VPB VPWR
XM0 D0 S Y VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5
.ends
.subckt {name} S D0 D1 Y VGND VPWR
X0 S D0 D1 Y VGND VGND VPWR VPWR umpa_n1
.ends
"""
PLACEMENT = {"slice": "csa4_tg", "rows": 4, "width": 60, "cells": {"zz": [0, 1]},
             "fill": [["umpa_tap", 0, 0]], "trunks": [], "contacts": [], "verticals": [],
             "solver": "cpsat", "status": "OPTIMAL", "objective": 0, "seconds": 0.0,
             "stats": {}}
LIB_HEAD = 'library (umpa_hv_tt_3v30) {\n  delay_model : table_lookup;\n  cell (x) {\n'


def placement(**change: object) -> str:
    d = dict(PLACEMENT)
    for k, v in change.items():
        if v is None:
            d.pop(k)
        else:
            d[k] = v
    return json.dumps(d)


def built(name: str, mag: str | None = GOOD_MAG, cdl: str | None = None,
          pj: str | None = None) -> dict[str, str | bytes]:
    """Files of a built slice under inputs/build/<name>/."""
    files: dict[str, str | bytes] = {}
    if mag is not None:
        files[f"build/{name}/{name}.mag"] = mag
    if cdl is not None:
        files[f"build/{name}/{name}.cdl"] = cdl
    if pj is not None:
        files[f"build/{name}/{name}.placement.json"] = pj
    return files


def all_slices(**kw: str | None) -> dict[str, str | bytes]:
    """The seven slices built (what `lib --build` reads), csa4_hybrid as given."""
    from umpassadder.slices.slice import SLICE_NAMES
    files: dict[str, str | bytes] = {}
    for name in SLICE_NAMES:
        files.update(built(name, cdl=GOOD_CDL.format(name=name)))
    files.update(built("csa4_hybrid", **kw))
    return files


@dataclass
class Case:
    argv: list[str]                       # {in}: the inputs folder, {out}: the output folder
    words: str                            # must appear in the error line
    files: dict[str, str | bytes] = field(default_factory=dict)   # inputs/<path> -> content


BAD_MAGS = {
    "mag-empty": ("", "is empty"),
    "mag-not-magic": ("hello\nworld\n", "not a Magic .mag"),
    "mag-binary": (b"\x89PNG\r\n\x1a\n\0\0\0", "not a text file"),
    "mag-truncated": (GOOD_MAG.replace("<< end >>\n", ""), "no closing '<< end >>'"),
    "mag-bad-rect": (GOOD_MAG.replace("<< properties >>", "<< metal1 >>\nrect 0 0 x 5\n<< properties >>"),
                     "malformed 'rect'"),
    "mag-unknown-keyword": (GOOD_MAG.replace("timestamp 0\nuse", "timestamp 0\nfrobnicate 3\nuse"),
                            "unknown keyword 'frobnicate'"),
    "mag-other-tech": (GOOD_MAG.replace("tech sky130A", "tech nokit"), "nokit"),
    "mag-unknown-cell": (GOOD_MAG.replace("use umpa_n1", "use umpa_nosuch"), "umpa_nosuch"),
}
BAD_CDLS = {
    "cdl-empty": ("", "is empty"),
    "cdl-no-ends": (GOOD_CDL.rsplit(".ends", 1)[0], "has no .ends"),
    "cdl-unknown-command": (GOOD_CDL.replace(".ends\n", ".endz\n", 1), "unknown command '.endz'"),
    "cdl-short-device": (GOOD_CDL.replace("XM0 D0 S Y VNB sky130", "XM0 sky130").replace(
        " w=1.1 l=0.5", ""), "needs nodes"),
    "cdl-bad-param": (GOOD_CDL.replace("w=1.1", "w="), "malformed parameter"),
    "cdl-undefined-subckt": (GOOD_CDL.replace("VPWR umpa_n1", "VPWR umpa_n7"), "umpa_n7"),
    "cdl-pin-count": (GOOD_CDL.replace("VGND VGND VPWR VPWR umpa_n1", "VGND VPWR umpa_n1"),
                      "takes 8 pins"),
    "cdl-no-top": (GOOD_CDL.replace(".subckt {name} ", ".subckt other "), "no .subckt"),
}

CASES: dict[str, Case] = {
    # run
    "run-unknown-corner": Case(["run", "--corners", "ff", "--out", "{out}", "--reports", "{out}"],
                               "unknown corner"),
    "run-readme-missing": Case(["run", "--readme", "{in}/README.md", "--out", "{out}"], "no such file"),
    "run-readme-empty": Case(["run", "--readme", "{in}/README.md", "--out", "{out}"], "is empty",
                             {"README.md": ""}),
    "run-readme-no-block": Case(["run", "--readme", "{in}/README.md", "--out", "{out}"],
                                "results:begin", {"README.md": "# a readme\n"}),
    "run-readme-binary": Case(["run", "--readme", "{in}/README.md", "--out", "{out}"],
                              "not UTF-8", {"README.md": b"\xff\xfe\xfa results"}),
    "run-out-is-file": Case(["run", "--out", "{out}/keep.txt", "--readme", ""], "not a folder"),
    "run-bad-jobs": Case(["run", "--jobs", "0", "--out", "{out}"], "--jobs"),
    # bdd
    "bdd-unknown-order": Case(["bdd", "--bits", "4", "--order", "middle"], "unknown order"),
    "bdd-bits-range": Case(["bdd", "--bits", "0", "--order", "msb-first"], "out of range"),
    "bdd-bits-not-int": Case(["bdd", "--bits", "four", "--order", "msb-first"], "invalid int"),
    "bdd-dot-is-folder": Case(["bdd", "--bits", "2", "--order", "msb-first", "--dot", "{out}"],
                              "is a folder"),
    "bdd-dot-under-file": Case(["bdd", "--bits", "2", "--order", "msb-first", "--dot",
                                "{out}/keep.txt/x.dot"], "not a folder"),
    "bdd-missing-arg": Case(["bdd", "--bits", "4"], "--order"),
    # prove
    "prove-unknown-network": Case(["prove", "adder4"], "unknown network"),
    "prove-unknown-style": Case(["prove", "csa4", "--style", "cmos"], "unknown style"),
    # the product has no fault switch: --fault is an unknown option like any other
    "prove-no-fault-option": Case(["prove", "csa4", "--fault", "swap-select-data"],
                                  "unrecognized arguments: --fault"),
    # prove --cells --cdl: the switch-level reader's own messages (logic/cdlswitch.py)
    "prove-cdl-missing": Case(["prove", "--cells", "umpa_n1", "--cdl", "{in}/n1.cdl"],
                              "FileNotFoundError"),
    "prove-cdl-empty": Case(["prove", "--cells", "umpa_n1", "--cdl", "{in}/n1.cdl"],
                            "no .subckt umpa_n1", {"n1.cdl": ""}),
    "prove-cdl-binary": Case(["prove", "--cells", "umpa_n1", "--cdl", "{in}/n1.cdl"],
                             "cannot read CDL", {"n1.cdl": b"\x89PNG\r\n\x1a\n\xff\0"}),
    "prove-cdl-no-ends": Case(["prove", "--cells", "umpa_n1", "--cdl", "{in}/n1.cdl"],
                              "has no .ends", {"n1.cdl": GOOD_CDL.split(".ends", 1)[0]}),
    "prove-cdl-too-few-terminals": Case(
        ["prove", "--cells", "umpa_n1", "--cdl", "{in}/n1.cdl"], "too few terminals",
        {"n1.cdl": GOOD_CDL.format(name="x").replace(
            "XM0 D0 S Y VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5", "XM0 D0 S")}),
    "prove-cdl-no-model": Case(
        ["prove", "--cells", "umpa_n1", "--cdl", "{in}/n1.cdl"], "no model",
        {"n1.cdl": GOOD_CDL.format(name="x").replace(" sky130_fd_pr__nfet_g5v0d10v5", "")}),
    "prove-cdl-bad-dimension": Case(
        ["prove", "--cells", "umpa_n1", "--cdl", "{in}/n1.cdl"], "bad dimension",
        {"n1.cdl": GOOD_CDL.format(name="x").replace("w=1.1", "w=wide")}),
    # build: the placement file
    "build-csa32-no-style": Case(["build", "csa32", "--out", "{out}"], "csa32 needs --style"),
    "build-macro-bad-style": Case(["build", "csa8", "--style", "cmos", "--out", "{out}"],
                                  "unknown style"),
    "build-macro-bits": Case(["build", "csa36_hybrid", "--out", "{out}"], "multiple of 4"),
    "build-macro-placement": Case(["build", "csa8", "--style", "tg", "--placement", "{in}/p.json",
                                   "--out", "{out}"], "a macro of slices", {"p.json": "{}"}),
    "build-macro-greedy": Case(["build", "csa8_nmos", "--solver", "greedy", "--out", "{out}"],
                               "placed by cpsat"),
    "build-csa32-bad-style": Case(["build", "csa32", "--style", "cmos", "--out", "{out}"],
                                  "unknown style"),
    "build-csa32-openroad-bad-style": Case(["build", "csa32", "--style", "cmos", "--openroad",
                                            "--out", "{out}"], "unknown 32-bit design"),
    "build-openroad-not-32": Case(["build", "csa8", "--style", "tg", "--openroad", "--out",
                                   "{out}"], "--openroad applies to the 32-bit designs"),
    "build-mirror32-placement": Case(["build", "mirror32", "--placement", "{in}/p.json", "--out",
                                      "{out}"], "a macro of slices", {"p.json": "{}"}),
    "build-mirror32-openroad-placement": Case(["build", "mirror32", "--openroad", "--placement",
                                               "{in}/p.json", "--out", "{out}"],
                                              "placed by OpenROAD", {"p.json": "{}"}),
    "build-mirror-bits": Case(["build", "mirror36", "--out", "{out}"],
                              "a multiple of 4 bits from 12 to 32"),
    "build-placement-not-json": Case(["build", "csa4", "--style", "tg", "--placement", "{in}/p.json",
                                      "--out", "{out}"], "is not JSON", {"p.json": "not json {"}),
    "build-placement-empty": Case(["build", "csa4", "--style", "tg", "--placement", "{in}/p.json",
                                   "--out", "{out}"], "is empty", {"p.json": ""}),
    "build-placement-missing": Case(["build", "csa4", "--style", "tg", "--placement", "{in}/p.json",
                                     "--out", "{out}"], "no such file"),
    "build-placement-folder": Case(["build", "csa4", "--style", "tg", "--placement", "{in}",
                                    "--out", "{out}"], "is a folder"),
    "build-placement-binary": Case(["build", "csa4", "--style", "tg", "--placement", "{in}/p.json",
                                    "--out", "{out}"], "not a text file", {"p.json": b"\0\1\2{}"}),
    "build-placement-array": Case(["build", "csa4", "--style", "tg", "--placement", "{in}/p.json",
                                   "--out", "{out}"], "expected a JSON object", {"p.json": "[1, 2]"}),
    "build-placement-no-field": Case(["build", "csa4", "--style", "tg", "--placement",
                                      "{in}/p.json", "--out", "{out}"], "missing field(s) cells",
                                     {"p.json": placement(cells=None)}),
    "build-placement-bad-type": Case(["build", "csa4", "--style", "tg", "--placement",
                                      "{in}/p.json", "--out", "{out}"], "'width' is str",
                                     {"p.json": placement(width="wide")}),
    "build-placement-out-of-range": Case(["build", "csa4", "--style", "tg", "--placement",
                                          "{in}/p.json", "--out", "{out}"], "outside",
                                         {"p.json": placement(cells={"zz": [7, 1]})}),
    "build-placement-bad-contact": Case(["build", "csa4", "--style", "tg", "--placement",
                                         "{in}/p.json", "--out", "{out}"], "lacks 'net'",
                                        {"p.json": placement(contacts=[{"kind": "mcon", "row": 0,
                                                                        "col": 1, "track": 2}])}),
    "build-placement-unknown-fill": Case(["build", "csa4", "--style", "tg", "--placement",
                                          "{in}/p.json", "--out", "{out}"], "unknown cell",
                                         {"p.json": placement(fill=[["umpa_foo", 0, 0]])}),
    "build-placement-other-slice": Case(["build", "csa4", "--style", "nmos", "--placement",
                                         "{in}/p.json", "--out", "{out}"], "not csa4_nmos",
                                        {"p.json": placement()}),
    "build-placement-wrong-instances": Case(["build", "csa4", "--style", "tg", "--placement",
                                             "{in}/p.json", "--out", "{out}"], "places no instance",
                                            {"p.json": placement()}),
    "build-placement-with-all": Case(["build", "all", "--placement", "{in}/p.json", "--out",
                                      "{out}"], "one slice", {"p.json": placement()}),
    # build: names and options
    "build-unknown-slice": Case(["build", "adder4", "--out", "{out}"], "unknown slice"),
    "build-unknown-style": Case(["build", "csa4", "--style", "cmos", "--out", "{out}"], "unknown style"),
    "build-unknown-solver": Case(["build", "csa4_tg", "--solver", "sat", "--out", "{out}"],
                                 "unknown solver"),
    "build-contacts": Case(["build", "csa4_tg", "--contacts", "3", "--out", "{out}"], "--contacts"),
    "build-out-is-file": Case(["build", "csa4_tg", "--out", "{out}/keep.txt"], "not a folder"),
    # liberty
    "liberty-unknown-corner": Case(["liberty", "--corners", "ff", "--out", "{out}"], "unknown corner"),
    "liberty-slices-only-unknown-slice": Case(["liberty", "--slices-only", "--slices", "adder4",
                                               "--out", "{out}", "--work", "{out}/w"], "unknown slice"),
    "liberty-build-is-file": Case(["liberty", "--slices-only", "--build", "{out}/keep.txt",
                                   "--out", "{out}", "--work", "{out}/w"], "not a folder"),
    "liberty-check-malformed": Case(["liberty", "--check", "--corners", "tt", "--out", "{in}/lib",
                                     "--work", "{out}/w"], "malformed Liberty",
                                    {"lib/umpa_hv_tt_3v30.lib": LIB_HEAD + "  area : ;\n"}),
    "liberty-out-is-file": Case(["liberty", "--out", "{out}/keep.txt", "--work", "{out}/w"],
                                "not a folder"),
    "liberty-cells-and-slices-only": Case(["liberty", "--cells-only", "--slices-only", "--out",
                                           "{out}", "--work", "{out}/w"], "exclude each other"),
    # sta
    "sta-unknown-slice": Case(["sta", "--slice", "adder4", "--work", "{out}/sta"], "unknown slice"),
    "sta-unknown-corner": Case(["sta", "--corners", "ff", "--work", "{out}/sta"], "unknown corner"),
    "sta-work-is-file": Case(["sta", "--work", "{out}/keep.txt"], "not a folder"),
    # datasheets
    "datasheets-unknown-cell": Case(["datasheets", "--cells", "umpa_nosuch", "--out", "{out}"],
                                    "unknown cell"),
    "datasheets-unknown-slice": Case(["datasheets", "--slices", "adder4", "--out", "{out}"],
                                     "unknown slice"),
    "datasheets-build-missing": Case(["datasheets", "--cells", "none", "--slices", "mirror4",
                                      "--build", "{in}/nosuch", "--out", "{out}"],
                                     "no such folder"),
    "datasheets-out-is-file": Case(["datasheets", "--cells", "none", "--slices", "none", "--out",
                                    "{out}/keep.txt"], "not a folder"),
    # sim
    "sim-unknown-slice": Case(["sim", "adder4", "--out", "{out}", "--reports", "{out}"],
                              "unknown slice"),
    "sim-unknown-corner": Case(["sim", "csa4_tg", "--corners", "ff", "--out", "{out}"],
                               "unknown corner"),
    "sim-bad-vdd": Case(["sim", "csa4_tg", "--vdd", "9", "--out", "{out}"], "--vdd"),
    "sim-vdd-no-corner": Case(["sim", "csa4_tg", "--vdd", "4.2", "--out", "{out}"],
                              "no corner at that supply"),
    "liberty-vdd-no-corner": Case(["liberty", "--vdd", "4.2", "--out", "{out}"],
                                  "no corner at that supply"),
    "liberty-unknown-corner-id": Case(["liberty", "--corners", "tt_9v00", "--out", "{out}"],
                                      "unknown corner 'tt_9v00'"),
    "sta-vdd-no-corner": Case(["sta", "--vdd", "6", "--work", "{out}/sta"],
                              "no corner at that supply"),
    "check-cells-vdd-no-corner": Case(["check", "cells", "--cells", "umpa_n1", "--vdd", "1.8",
                                       "--out", "{out}"], "no corner at that supply"),
    "bench-vdd-no-corner": Case(["bench", "series", "--vdd", "4", "--out", "{out}",
                                 "--reports", "{out}"], "no corner at that supply"),
    "compare32-unknown-corner": Case(["compare", "--bits", "32", "--corners", "tt,ff_5v00",
                                      "--out", "{out}", "--reports", "{out}"],
                                     "unknown corner 'ff_5v00'"),
    "sim-build-missing": Case(["sim", "csa4_tg", "--build", "{in}/nosuch", "--out", "{out}",
                               "--reports", "{out}"], "no such folder"),
    "sim-build-no-mag": Case(["sim", "csa4_tg", "--build", "{in}/build", "--out", "{out}",
                              "--reports", "{out}"], "no csa4_tg.mag",
                             {"build/readme.txt": "nothing built"}),
    "sim-placement-malformed": Case(["sim", "csa4_tg", "--build", "{in}/build", "--out", "{out}",
                                     "--reports", "{out}"], "is not JSON",
                                    built("csa4_tg", pj="{")),
    "sim-reports-is-file": Case(["sim", "csa4_tg", "--out", "{out}", "--reports",
                                 "{out}/keep.txt"], "not a folder"),
    # compare
    "compare-unknown-slice": Case(["compare", "adder4", "--out", "{out}", "--reports", "{out}"],
                                  "unknown slice"),
    "compare-unknown-corner": Case(["compare", "--corners", "ff", "--out", "{out}"], "unknown corner"),
    "compare-build-missing": Case(["compare", "mirror4", "--build", "{in}/nosuch", "--out", "{out}",
                                   "--reports", "{out}"], "no such folder"),
    "compare-bits-unknown": Case(["compare", "--bits", "16", "--out", "{out}", "--reports",
                                  "{out}"], "--bits 16"),
    "compare32-random-zero": Case(["compare", "--bits", "32", "--random", "0", "--out", "{out}",
                                   "--reports", "{out}"], "--random must be at least 1"),
    "compare32-with-slices": Case(["compare", "csa4_tg", "--bits", "32", "--out", "{out}",
                                   "--reports", "{out}"], "name no slices"),
    "compare4-random": Case(["compare", "--random", "5", "--out", "{out}", "--reports", "{out}"],
                            "belong to --bits 32"),
    # bench
    "bench-unknown": Case(["bench", "chain", "--out", "{out}", "--reports", "{out}"], "unknown bench"),
    "bench-unknown-corner": Case(["bench", "series", "--corners", "ff", "--out", "{out}",
                                  "--reports", "{out}"], "unknown corner"),
    "bench-reports-is-file": Case(["bench", "series", "--out", "{out}", "--reports",
                                   "{out}/keep.txt"], "not a folder"),
    # check
    "check-unknown-target": Case(["check", "layout", "--out", "{out}"], "unknown check target"),
    "check-unknown-cell": Case(["check", "cells", "--cells", "umpa_nosuch", "--out", "{out}"],
                               "unknown cell"),
    "check-unknown-corner": Case(["check", "cells", "--corners", "ff", "--out", "{out}"],
                                 "unknown corner"),
    "check-unknown-macro": Case(["check", "macros", "--macros", "csa8_cmos", "--out", "{out}"],
                                "unknown macro"),
    "check-macro-build-missing": Case(["check", "macros", "--build", "{in}/nosuch", "--out",
                                       "{out}"], "no such folder"),
    "check-unknown-slice": Case(["check", "slices", "--slices", "adder4", "--out", "{out}"],
                                "unknown slice"),
    "check-out-is-file": Case(["check", "cells", "--out", "{out}/keep.txt"], "not a folder"),
    # views
    "views-unknown-slice": Case(["views", "--slices", "adder4", "--build", "{in}"], "unknown slice"),
    "views-build-is-file": Case(["views", "--check", "--build", "{out}/keep.txt"], "not a folder"),
    # block
    "block-density": Case(["block", "--density", "2", "--out", "{out}"], "--density"),
    "block-report-dir-is-file": Case(["block", "--out", "{out}", "--report-dir", "{out}/keep.txt"],
                                     "not a folder"),
    # unmet
    # density
    # lib
    "lib-out-is-file": Case(["lib", "--out", "{out}/keep.txt"], "not a folder"),
    "lib-build-missing": Case(["lib", "--build", "{in}/nosuch", "--out", "{out}/tree"], "--build"),
    "lib-gds-without-build": Case(["lib", "--gds", "--out", "{out}/tree"], "needs --build"),
    "lib-without-build": Case(["lib", "--out", "{out}/tree"], "needs --build"),
    # synth
    "synth-unknown-arch": Case(["synth", "--arch", "carry-skip", "--out", "{out}/s.md"],
                               "unknown adder architecture"),
    "synth-bits": Case(["synth", "--bits", "0", "--out", "{out}/s.md"], "--bits"),
    "synth-unknown-corner": Case(["synth", "--corner", "ff", "--out", "{out}/s.md"], "unknown corner"),
    "synth-out-folder": Case(["synth", "--out", "{out}"], "--out"),
    "synth-unknown-abc": Case(["synth", "--abc", "fast", "--out", "{out}/s.md"],
                              "unknown abc recipe"),
    "synth-cla-kind": Case(["synth", "--cla", "3", "--out", "{out}/c.md"], "--cla 3"),
    "synth-cla1-no-target": Case(["synth", "--cla", "1", "--out", "{out}/c.md"],
                                 "needs --target-ns"),
    "synth-target-without-cla": Case(["synth", "--target-ns", "5", "--out", "{out}/c.md"],
                                     "--target-ns belongs to --cla 1"),
    "synth-cla2-target": Case(["synth", "--cla", "2", "--target-ns", "5", "--out",
                               "{out}/c.md"], "--target-ns belongs to --cla 1"),
    "synth-cla1-target-negative": Case(["synth", "--cla", "1", "--target-ns", "-1", "--out",
                                        "{out}/c.md"], "--target-ns -1"),
    "synth-cla-extract": Case(["synth", "--cla", "2", "--extract", "lvs", "--out",
                               "{out}/c.md", "--work", "{out}/w"], "--extract"),
    "synth-cla-jobs": Case(["synth", "--cla", "2", "--jobs", "0", "--out", "{out}/c.md"],
                           "--jobs 0"),
    "density-build-missing": Case(["density", "--build", "{in}/nosuch", "--out", "{out}/d.md"],
                                  "nosuch"),
    "density-build-empty": Case(["density", "--build", "{in}/build", "--out", "{out}/d.md"],
                                "holds no built slice", {"build/readme.txt": "nothing here"}),
    "density-out-folder": Case(["density", "--build", "{in}/build", "--out", "{out}"],
                               "is a folder", built("mirror4")),
    "density-placement-not-json": Case(["density", "--build", "{in}/build", "--out", "{out}/d.md"],
                                       "not JSON", built("mirror4", pj="{not json")),
    "unmet-missing": Case(["unmet", "--file", "{in}/unmet.md"], "no such file"),
    "unmet-empty": Case(["unmet", "--file", "{in}/unmet.md"], "is empty", {"unmet.md": ""}),
    "unmet-no-table": Case(["unmet", "--file", "{in}/unmet.md"], "no table",
                           {"unmet.md": "# nothing\n"}),
    "unmet-bad-target": Case(["unmet", "--file", "{in}/unmet.md"], "is not '<op> <number> <unit>'",
                             {"unmet.md": "| figure | target | measured | command | source |\n"
                                          "|---|---|---|---|---|\n| x | about 5 s | 7 s | c | issue 1 |\n"}),
    # the CLI itself
    "cli-unknown-command": Case(["frobnicate"], "invalid choice"),
    "cli-no-command": Case([], "required"),
}

# every malformed .mag and CDL through every command that reads a built slice
for tag, (text, words) in BAD_MAGS.items():
    CASES[f"sim-{tag}"] = Case(["sim", "csa4_tg", "--build", "{in}/build", "--out", "{out}",
                                "--reports", "{out}"], words, built("csa4_tg", mag=text))
    CASES[f"compare-{tag}"] = Case(["compare", "csa4_tg", "--build", "{in}/build", "--out",
                                    "{out}", "--reports", "{out}"], words,
                                   built("csa4_tg", mag=text))
    CASES[f"views-{tag}"] = Case(["views", "--check", "--slices", "csa4_tg", "--build",
                                  "{in}/build", "--work", "{out}/w"], words,
                                 built("csa4_tg", mag=text))
    CASES[f"lib-{tag}"] = Case(["lib", "--check", "--build", "{in}/build", "--out", "{out}/tree"],
                               words, all_slices(mag=text))
    CASES[f"density-{tag}"] = Case(["density", "--build", "{in}/build", "--out", "{out}/d.md",
                                    "--no-unmet"], words, built("mirror4", mag=text))
for tag, (text, words) in BAD_CDLS.items():
    CASES[f"lib-{tag}"] = Case(["lib", "--build", "{in}/build", "--out", "{out}/tree"], words,
                               built(SLICE_NAMES[0],
                                     cdl=text.replace("{name}", SLICE_NAMES[0])))
    CASES[f"density-{tag}"] = Case(["density", "--build", "{in}/build", "--out", "{out}/d.md",
                                    "--no-unmet"], words,
                                   built("mirror4", cdl=text.replace("{name}", "mirror4")))
    CASES[f"sim-{tag}"] = Case(["sim", "csa4_tg", "--build", "{in}/build", "--out", "{out}",
                                "--reports", "{out}"], words,
                               built("csa4_tg", cdl=text.replace("{name}", "csa4_tg")))
    CASES[f"views-{tag}"] = Case(["views", "--check", "--slices", "csa4_tg", "--build",
                                  "{in}/build"], words,
                                 built("csa4_tg", cdl=text.replace("{name}", "csa4_tg")))
    CASES[f"lib-{tag}"] = Case(["lib", "--check", "--build", "{in}/build", "--out", "{out}/tree"],
                               words, all_slices(cdl=text.replace("{name}", "csa4_hybrid")))


# ---------------------------------------------------------------- running a case
def snapshot(root: Path) -> dict[str, bytes | None]:
    """Every file and folder under ``root`` with its content (None for a folder)."""
    return {str(p.relative_to(root)): (None if p.is_dir() else p.read_bytes())
            for p in sorted(root.rglob("*"))}


def run_case(case: Case, tmp: Path) -> tuple[subprocess.CompletedProcess[str], Callable[[], None]]:
    inputs, out, cwd = tmp / "inputs", tmp / "out", tmp / "cwd"
    for d in (inputs, out, cwd):
        d.mkdir()
    (out / "keep.txt").write_text("an earlier result that must survive\n")
    for rel, content in case.files.items():
        p = inputs / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        if isinstance(content, bytes):
            p.write_bytes(content)
        else:
            p.write_text(content)
    before = snapshot(tmp)
    argv = [a.replace("{in}", str(inputs)).replace("{out}", str(out)) for a in case.argv]
    res = subprocess.run([str(EXE), *argv], cwd=cwd, capture_output=True, text=True,
                         timeout=120, env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})

    def unchanged() -> None:
        after = snapshot(tmp)
        added = sorted(set(after) - set(before))
        removed = sorted(set(before) - set(after))
        changed = sorted(k for k in set(before) & set(after) if before[k] != after[k])
        assert not (added or removed or changed), (
            f"files touched: added {added}, removed {removed}, changed {changed}")
    return res, unchanged


@pytest.mark.parametrize("name", sorted(CASES))
def test_bad_input(name: str, tmp_path: Path) -> None:
    case = CASES[name]
    res, unchanged = run_case(case, tmp_path)
    lines = res.stderr.splitlines()
    assert "Traceback" not in res.stderr, res.stderr
    assert res.returncode == 2, (res.returncode, res.stderr)
    assert len(lines) == 1, res.stderr
    assert lines[0].startswith("umpassadder: error:"), lines[0]
    assert case.words in lines[0], lines[0]
    unchanged()


def test_every_command_has_bad_input_cases() -> None:
    """A sub-command without cases here is a command whose bad input nobody tried."""
    covered = {c.argv[0] for c in CASES.values() if c.argv}
    missing = sorted(set(cli.COMMANDS) - covered)
    assert not missing, f"no bad-input cases for: {', '.join(missing)}"


def test_every_file_kind_is_tried() -> None:
    """Each malformed kind has cases: placement, .mag, CDL,
    Liberty, an empty file, a missing file, an unknown cell / slice / style / corner."""
    words = " ".join(f"{n} {c.words}" for n, c in CASES.items())
    for kind in ("placement-not-json", "mag-", "cdl-", "malformed Liberty", "is empty",
                 "no such file", "unknown cell", "unknown slice", "unknown style",
                 "unknown corner"):
        assert kind in words, kind


# ---------------------------------------------------------------- the checker's own faults
def test_planted_a_traceback_is_caught(tmp_path: Path) -> None:
    """The checks above must fail on a traceback: a placement that is not JSON handed
    straight to the JSON reader ends in one, which run_case sees."""
    bad = tmp_path / "p.json"
    bad.write_text("not json")
    code = ("import sys, json; from pathlib import Path; "
            "json.loads(Path(sys.argv[1]).read_text())")
    res = subprocess.run([sys.executable, "-c", code, str(bad)], capture_output=True, text=True)
    assert res.returncode != 2 and "Traceback" in res.stderr and len(res.stderr.splitlines()) > 1


def test_planted_a_half_written_output_is_caught(tmp_path: Path) -> None:
    """``unchanged`` must notice a file left behind in the output folder."""
    case = Case(["bench", "chain", "--out", "{out}"], "unknown bench")
    res, unchanged = run_case(case, tmp_path)
    assert res.returncode == 2
    (tmp_path / "out" / ".compare.md.part").write_text("half")
    with pytest.raises(AssertionError, match="added"):
        unchanged()


def test_good_placement_reads(tmp_path: Path) -> None:
    """The checker accepts what Placement.save writes (so it cannot pass by rejecting
    everything): a placement that fits the schema reaches the netlist comparison."""
    from umpassadder.commands import userfiles
    p = tmp_path / "p.json"
    p.write_text(placement())
    assert userfiles.check_placement(p, "csa4_tg")["slice"] == "csa4_tg"


def test_good_mag_and_cdl_read(tmp_path: Path) -> None:
    """The .mag and CDL checks accept every committed leaf cell's files."""
    from umpassadder.cells import library
    from umpassadder.commands import userfiles
    for cell in library.CELL_NAMES:
        spec = library.spec(cell)
        userfiles.check_mag(spec.folder / f"{cell}.mag")
        assert cell in userfiles.check_cdl(spec.cdl)
    m = tmp_path / "b" / "x.mag"
    m.parent.mkdir()
    m.write_text(GOOD_MAG)
    assert userfiles.check_mag(m) == ["umpa_n1"]
    c = tmp_path / "x.cdl"
    c.write_text(GOOD_CDL.format(name="x"))
    assert set(userfiles.check_cdl(c)) == {"umpa_n1", "x"}
