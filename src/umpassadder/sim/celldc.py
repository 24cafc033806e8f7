"""The DC benches of the cells without logic: tie (levels, load current, output
resistance), tap and end (supply current, well and substrate read through the cell)."""
from __future__ import annotations

import time
from pathlib import Path

from umpassadder import tools
from umpassadder.tech import corners
from umpassadder.cells.library import CellSpec
from umpassadder.errors import CheckFailed
from umpassadder.sim import magtext, ngspice
from umpassadder.verify.result import CheckResult
from umpassadder.sim.cellconfig import (TEMP_C, I_TIE_TEST, TIE_FANOUT, TIE_PASS_N,
                                        TIE_PASS_P, TIE_TOL, GMIN, DC_BOUND_A, TAP_TOL, BIAS_R)
from umpassadder.sim.cellbench import extract_cell, Bench, place, supply, deck
from umpassadder.sim.cellanalysis import sig


# ---------------------------------------------------------------- DC benches

def dc_cell(spec: CellSpec, search: list[Path], corner: str, work: Path) -> CheckResult:
    t0 = time.monotonic()
    vdd = corners.vdd(corner)
    fig: dict[str, float | str] = {"corner": corner, "temp_C": TEMP_C, "vdd_V": vdd}
    notes: list[str] = []
    if spec.kind in ("tap", "end"):
        # The bench reads VPB / VNB at the layout's well / substrate.  A layout without a
        # VPB or VNB pin gets one (in a copy) on its nwell / pwell, so the extraction tells
        # which net the well and the substrate belong to.
        mag = next((Path(d) / f"{spec.name}.mag" for d in search
                    if (Path(d) / f"{spec.name}.mag").exists()), None)
        if mag is None:
            raise CheckFailed(f"no {spec.name}.mag in {', '.join(map(str, search))}")
        text = mag.read_text()
        have = magtext.labels(text)
        for pin, well in (("VPB", "nwell"), ("VNB", "pwell")):
            fig[f"{pin.lower()}_pin_in_layout"] = str(pin in have)
            if pin not in have:
                wr = magtext.rects(text, well)
                if wr:
                    text = magtext.add_port_label(text, well, wr[0], pin)
                    notes.append(f"no {pin} pin in the layout: labelled its {well}")
                else:
                    notes.append(f"no {pin} pin and no {well} in the layout")
        if notes:
            copy = work / "labelled"
            copy.mkdir(parents=True, exist_ok=True)
            (copy / mag.name).write_text(text)
            search = [copy] + search
    c = extract_cell(spec.name, search, work / "c", "c")
    b = Bench(vdd=vdd)
    b.lines += [f"* {spec.name} DC, corner {corners.label(corner)} T {TEMP_C} C",
                f".lib {tools.pdk_file(tools.SPICE_LIB)} {corners.process(corner)}",
                f".temp {TEMP_C}", f".option gmin={GMIN:g}", f"Vdd vdd 0 {vdd:g}", c.text("dut_c")]
    errors: list[str] = []
    # u: normal bench, VPWR metered: leakage
    pu = {"VPWR": supply(b, "u"), "VGND": "0", "VPB": "vdd", "VNB": "0"}
    pu.update({o: f"u_{o.lower()}" for o in spec.outputs})
    place(b, "u", c, "dut_c", pu)
    b.probes.update({f"u:{o}": f"u_{o.lower()}" for o in spec.outputs})
    if spec.kind == "tie":
        # l: the real load (leakage only), metered per output
        pl = {"VPWR": supply(b, "l"), "VGND": "0", "VPB": "vdd", "VNB": "0",
              "HI": "l_hi", "LO": "l_lo"}
        place(b, "l", c, "dut_c", pl)
        b.meters["l"] = []
        for pin, other, off_n, off_p in (("HI", "0", "0", "vdd"), ("LO", "vdd", "0", "vdd")):
            if pin not in spec.outputs:
                continue
            node, bus = f"l_{pin.lower()}", f"l_{pin.lower()}_ld"
            b.lines.append(f"Vml_{pin.lower()} {node} {bus} 0")
            b.meters["l"].append(f"i(vml_{pin.lower()})")
            for k in range(TIE_FANOUT):
                t = f"{pin.lower()}{k}"
                # OFF pass pair: data terminal on the tie, other terminal at the other rail
                b.lines.append(f"Xldn_{t} {bus} {off_n} {other} 0 {TIE_PASS_N}")
                b.lines.append(f"Xldp_{t} {bus} {off_p} {other} vdd {TIE_PASS_P}")
                # the gate of a pass device (channel at the other rail)
                b.lines.append(f"Xldg_{t} {other} {bus} {other} 0 {TIE_PASS_N}")
            b.probes[f"l:{pin}"] = node
        # r: output resistance, I_TIE_TEST drawn from HI and pushed into LO
        pr = {"VPWR": supply(b, "r"), "VGND": "0", "VPB": "vdd", "VNB": "0",
              "HI": "r_hi", "LO": "r_lo"}
        place(b, "r", c, "dut_c", pr)
        if "HI" in spec.outputs:
            b.lines.append(f"Ihi r_hi 0 {I_TIE_TEST:g}")
            b.probes["r:HI"] = "r_hi"
        if "LO" in spec.outputs:
            b.lines.append(f"Ilo vdd r_lo {I_TIE_TEST:g}")
            b.probes["r:LO"] = "r_lo"
    else:
        # f: VPB / VNB not driven by the bench, only biased the wrong way through 1 Gohm
        pf = {"VPWR": supply(b, "f"), "VGND": "0", "VPB": "f_vpb", "VNB": "f_vnb"}
        place(b, "f", c, "dut_c", pf)
        b.lines += [f"Rbias_vpb f_vpb 0 {BIAS_R:g}", f"Rbias_vnb f_vnb vdd {BIAS_R:g}"]
        b.probes.update({"f:VPB": "f_vpb", "f:VNB": "f_vnb"})
    run = ngspice.run_deck(deck(b, 0, "dc.raw", "op"), work, f"{spec.name}_{corner}_dc",
                           raw="dc.raw")
    val = {k: float(run.v(n)[0]) for k, n in b.probes.items()}
    leak = -float(run.v(b.supplies["u"])[0])
    fig["leak_nA"] = sig(leak * 1e9)
    if spec.kind == "tie":
        load = f"under its real load ({TIE_FANOUT} gate + OFF pass pair units)"
        meters = dict(zip([p for p in ("HI", "LO") if p in spec.outputs],
                          (float(run.v(m)[0]) for m in b.meters["l"])))   # into the load
        fig["tie_fanout"] = TIE_FANOUT
        for pin, want, word in (("HI", vdd, "VDD"), ("LO", 0.0, "0")):
            if pin not in spec.outputs:
                continue
            k = pin.lower()
            v0, v = val[f"u:{pin}"], val[f"l:{pin}"]
            r_out = ((v0 - val["r:HI"]) if pin == "HI" else (val["r:LO"] - v0)) / I_TIE_TEST
            fig.update({f"tie_{k}_V": round(v0, 6) + 0.0, f"tie_{k}_load_V": round(v, 6) + 0.0,
                        f"tie_{k}_{'drop' if pin == 'HI' else 'rise'}_mV": sig(abs(want - v) * 1e3),
                        f"tie_{k}_load_nA": sig(abs(meters[pin]) * 1e9),
                        f"tie_rout_{k}_ohm": sig(r_out),
                        f"tie_imax_1mV_{k}_uA": sig(TIE_TOL / r_out * 1e6) if r_out > 0 else "inf"})
            if abs(want - v) > TIE_TOL:
                errors.append(f"{pin} {v:.4f} V {load}: {abs(want - v) * 1e3:.2f} mV from {word} (spec 1 mV)")
            if not r_out > 0:
                errors.append(f"{pin} output resistance {r_out:.4g} ohm not positive: the output is "
                              "not driven by its device")
    else:
        vpb, vnb = val["f:VPB"], val["f:VNB"]
        fig.update({"vpb_read_V": round(vpb, 6), "vnb_read_V": round(vnb, 6),
                    "vpb_is_vpwr": str(c.port_of("VPB") is not None and
                                       c.port_of("VPB") == c.port_of("VPWR")),
                    "vnb_is_vgnd": str(c.port_of("VNB") is not None and
                                       c.port_of("VNB") == c.port_of("VGND"))})
        if abs(leak) > DC_BOUND_A:
            errors.append(f"|I(VPWR)| {leak * 1e9:.3f} nA > {DC_BOUND_A * 1e9:.0f} nA")
        if spec.kind == "tap":
            if abs(vpb - vdd) > TAP_TOL:
                errors.append(f"VPB reads {vpb:.4f} V through the tap (want VDD)")
            if abs(vnb) > TAP_TOL:
                errors.append(f"VNB reads {vnb:.4f} V through the tap (want 0)")
    fig["wall_s"] = round(time.monotonic() - t0, 2)
    ok = not errors
    detail = "; ".join(errors + notes) if errors else ("; ".join(notes) + " " if notes else "") + (
        f"{corner}: " + ", ".join(f"{k}={v}" for k, v in fig.items()
                                  if k not in ("corner", "temp_C", "vdd_V", "wall_s")))
    return CheckResult(f"sim-{corner}", spec.name, ok, detail, fig["wall_s"], fig)
