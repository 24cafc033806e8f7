"""The kit's ngspice library reduced to the FET subcircuits a bench uses: the same model
cards and parameters, read in a fraction of the time (``model_lib``)."""
from __future__ import annotations

import os
import re
import threading
from pathlib import Path

from umpassadder import tools


# ---------------------------------------------------------------- model library

# includes of a corner section that define parameters the FET models use; the other model
# files (BJT, diodes, resistors, capacitors, the legacy corner files) are not read
_PARAM_FILES = re.compile(r"^continuous/(parameters_(fet|res|cap)_\w+|models_global)\.spice$")
_SKIP_FILES = re.compile(r"^(continuous/models_(bjt|diodes|resistors|capacitors)\.spice|"
                         r"corners/.*|rescap/.*)$")
_FET_FILE = "continuous/models_fet.spice"


def model_lib(corner: str, devices: set[str], folder: Path) -> Path | None:
    """A library with one section ``corner`` holding what the kit's own section holds for
    the FET subcircuits ``devices``: the section's parameters, its parameter files and
    ``models_global`` included from the kit, and those subcircuits copied verbatim from
    ``models_fet.spice``.  ngspice reads the whole kit library (2 MB of FET models, the
    BJT, diode, resistor and capacitor models, the legacy corner files) in about 2.5 s
    per process; this one in a fraction of a second, with the same model cards and
    parameters (a parameter the copied subcircuits use and the section did not give would
    stop ngspice with an error, not pass silently).  None (use the kit's library) if the
    section holds anything else or a device is not found."""
    lib = tools.pdk_file(tools.SPICE_LIB)
    base = lib.parent
    lines = lib.read_text().splitlines()
    try:
        k0 = next(i for i, ln in enumerate(lines) if ln.split()[:2] == [".lib", corner])
        k1 = next(i for i in range(k0 + 1, len(lines)) if lines[i].split()[:1] == [".endl"])
    except StopIteration:
        return None
    out = [f"* {corner} section of {lib}, reduced to {', '.join(sorted(devices))} "
           "(umpassadder.sim.modellib.model_lib)", f".lib {corner}"]
    fet = False
    for ln in lines[k0 + 1:k1]:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".param":
            out.append(ln)
        elif tok[0].lower() == ".include" and len(tok) == 2:
            rel = tok[1].strip("\"'")
            if _PARAM_FILES.match(rel):
                out.append(f".include {base / rel}")
            elif rel == _FET_FILE:
                fet = True
            elif not _SKIP_FILES.match(rel):
                return None
        else:
            return None
    if not fet:
        return None
    found: dict[str, list[str]] = {}
    cur: list[str] | None = None
    for ln in (base / _FET_FILE).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] in devices:
            cur = found.setdefault(tok[1], [])
        if cur is not None:
            cur.append(ln)
            if tok and tok[0].lower() == ".ends":
                cur = None
    if set(found) != devices:
        return None
    for dev in sorted(devices):
        out += found[dev]
    out.append(f".endl {corner}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"sky130_{corner}_{len(devices)}fet.lib"
    text = "\n".join(out) + "\n"
    if not (path.exists() and path.read_text() == text):
        tmp = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return path
