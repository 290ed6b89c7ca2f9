#!/usr/bin/env python3
"""Type out the four integrators (spice/int1.spice .. int4.spice) from the model's chosen
ladder and unit capacitor, so the netlists carry exactly the capacitor set the model holds."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from ladder import PHASE  # noqa: E402
from budget import choose  # noqa: E402

PHASES = "PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB"
BIAS = "VBP VBPC VBNC VBN"
BOTTOM_PLATE = 0.03      # bottom-plate parasitic of a MIM unit, share of its value

# WIRE LOAD ESTIMATES
# int2 to int4 take the wiring of the drawn int1 (build/layout/int1_extracted.spice), each figure
# less the bottom-plate estimates placed beside it. VG also couples to the nets around it
# (VSSA 121 fF, VREF 31, X1 25, VDDA 11), lumped here on VSSA. The couplings to OTA1's tail and
# fold (48 fF) belong to the OTA's own wiring and are left out.
WIRE = {"vg": "190f", "vg_plate": "70f", "plate": "70f", "out": "75f", "branch": "90f"}
# int1's schematic keeps the first cut's figures, since its layout is drawn from that file and
# its extraction replaces it in every bench.
WIRE_FIRST_CUT = {"vg": "10f", "vg_plate": None, "plate": "10f", "out": "30f", "branch": "5f"}

CLAMP = "w=1u l=1u ng=1"


def phase_pair(phase):
    """Signal and complement of a phase, e.g. PH1D -> PH1D PH1DB."""
    return f"{phase} {phase}B"


def sw(name, a, b, phase):
    return f"x{name} {a} {b} {phase_pair(phase)} VDDA VSSA sw_tg"


def integrator(k, ladder, side, unit, probe=False, wire_loads=True):
    own, other = f"PH{PHASE[k]}", f"PH{3 - PHASE[k]}"
    wire = WIRE_FIRST_CUT if k == 1 else WIRE
    branches = ladder.into(k)
    sources = [b.source for b in branches if b.source not in ("in", f"x{k}")]
    inputs = (["IN", "CAL", "CALB"] if k == 1 else []) + [s.upper() for s in sources]
    out = f"X{k}"
    folds = "FOLDA FOLDB" if k == 1 else ""
    ports = " ".join(inputs + [out, "VREF", PHASES, "INT_RESET INT_RESETB", BIAS, folds, "VDDA VSSA"])
    ports = " ".join(ports.split())
    name = f"int{k}"
    if probe:
        # loop probe for the pm bench: the OTA's inverting gate is brought out apart from VG
        name, ports = f"int{k}_probe", ports + " VG PROBE"
    lines = [f"* Typed out by tools/intgen.py from the model's capacitor set; edit the generator.",
             f".subckt {name} {ports}"]

    if k == 1:
        lines += ["* INPUT MUX", "xmux_in IN INM CALB CAL VDDA VSSA sw_tg",
                  sw("mux_ref", "VREF", "INM", "CAL")]

    cap_bottom = f"{BOTTOM_PLATE * unit * 1e15:.1f}f"
    for br in branches:
        tag = br.source
        source = "INM" if br.source == "in" else br.source.upper()
        left = f"L_{tag}"
        # non-inverting branches sample in the other phase, inverting ones in the own phase
        sample, rest = (other, own) if br.sign > 0 else (own, other)
        sign = "+" if br.sign > 0 else "-"
        lines.append(f"* BRANCH {sign}{tag} {br.units} CU")
        lines.append(sw(f"s_{tag}", source, left, sample + "D"))
        lines.append(sw(f"r_{tag}", "VREF", left, rest + "D"))
        for u in range(1, br.units + 1):
            lines.append(f"xc_{tag}_{u} PLATE {left} cap_cmim w={side}u l={side}u")
            if wire_loads:
                lines.append(f"cb_{tag}_{u} {left} VSSA {cap_bottom}")
        if wire_loads:
            lines.append(f"cw_{tag} {left} VSSA {wire['branch']}")

    lines += ["* SHARED TOP PLATES", sw("p_ref", "PLATE", "VREF", other), sw("p_vg", "PLATE", "VG", own)]
    if wire_loads:
        lines.append(f"cw_plate PLATE VSSA {wire['plate']}")
        if wire["vg_plate"]:
            lines.append(f"cw_vg_plate VG PLATE {wire['vg_plate']}")

    lines.append(f"* INTEGRATING CAPACITOR {ladder.integrating[k]} CU")
    for u in range(1, ladder.integrating[k] + 1):
        lines.append(f"xci_{u} VG {out} cap_cmim w={side}u l={side}u")
        if wire_loads:
            lines.append(f"cbi_{u} {out} VSSA {cap_bottom}")
    lines += ["* RESET", sw("reset", "VG", out, "INT_RESET")]

    ota = "ota_fc4" if k == 4 else "ota_fc"
    fold_nets = "FOLDA FOLDB" if k == 1 else "FA FB"
    lines += ["* OTA", f"xota VREF {'PROBE' if probe else 'VG'} {out} {BIAS} {fold_nets} VDDA VSSA {ota}"]
    if k > 1:
        # A fully steered pair overfills one fold, since the tail exceeds the sink. Unclamped, that
        # fold rose to the tail, the pair left saturation and passed the excess to the other fold,
        # so the OTA slewed at twice the sink less the tail and still recovered at the end of a
        # phase at ss. The clamp's well is on VDDA, so it leaks only fA at the fold's working
        # level. The drawn OTA1 has none.
        lines += ["* FOLD CLAMPS",
                  "* 1u x 1u: takes the 1.75 uA excess of OTA2 and OTA3 (3 uA in OTA4) at 1.55 to 1.7 V",
                  f"xclamp_a VSSA VSSA FA VDDA sg13_hv_pmos {CLAMP}",
                  f"xclamp_b VSSA VSSA FB VDDA sg13_hv_pmos {CLAMP}"]
    if wire_loads:
        lines += ["* WIRE LOADS", f"cw_vg VG VSSA {wire['vg']}", f"cw_out {out} VSSA {wire['out']}"]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def drawn_cells(names):
    """Leaf cells as drawn: the .cir sources without their estimated wire loads."""
    lines = []
    for name in names:
        for line in (Path(__file__).resolve().parent.parent / "cells" / f"{name}.cir").read_text().splitlines():
            if (line[:1].upper() == "C" and "estimated wire load" in line) or line == "* WIRE LOADS":
                continue
            lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    if "--drawn" in sys.argv:
        # int1 as drawn, for layout versus schematic: no wire loads and no bottom-plate estimates
        folders = [a for a in sys.argv[1:] if not a.startswith("--")]
        ladder, side, unit = choose()
        target = Path(folders[0] if folders else "build/layout")
        target.mkdir(parents=True, exist_ok=True)
        text = drawn_cells(["sw_tg", "ota_fc"]) + integrator(1, ladder, int(side), unit, wire_loads=False)
        (target / "int1_drawn.spice").write_text(text)
        return
    probe = "--probe" in sys.argv
    folders = [a for a in sys.argv[1:] if not a.startswith("--")]
    ladder, side, unit = choose()
    target = Path(folders[0] if folders else "spice")
    target.mkdir(parents=True, exist_ok=True)
    # int1's probe is cut from the netlist signoff hands over (benches/pm_bench.py)
    for k in range(2 if probe else 1, 5):
        name = f"int{k}_probe" if probe else f"int{k}"
        (target / f"{name}.spice").write_text(integrator(k, ladder, int(side), unit, probe))


if __name__ == "__main__":
    main()
