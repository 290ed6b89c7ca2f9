#!/usr/bin/env python3
"""Type out the trim DAC (cells/trim_dac.cir): a regular array of equal unit devices."""

U = "w=2u l=8u"
out = ["* Typed out by tools/dacgen.py; edit the generator.",
       ".subckt trim_dac IREF CODE4 CODE3 CODE2 CODE1 CODE0 CAL FOLDA FOLDB VDDA VSSA",
       "* REFERENCE DIVIDER",
       "* Each stage divides by a count of equal devices, so the unit current keeps 1/36 of IREF",
       "* at every corner.",
       "XMR IREF IREF VSSA VSSA sg13_hv_nmos w=1u l=4u ng=1 ; VBN unit, takes the 0.5 uA reference",
       "XMH0 H0 IREF VSSA VSSA sg13_hv_nmos w=1u l=4u ng=1 ; lower half of a two-unit stack, 0.25 uA",
       "XMH1 PG IREF H0 VSSA sg13_hv_nmos w=1u l=4u ng=1 ; upper half of the stack"]
for k in range(3):
    out.append(f"XMP{k} PG PG VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 ; "
               + ("one of three diode units, 83 nA each" if k == 0 else "matched diode unit"))
out.append("XMPO NG PG VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 ; one unit, a third of the stack current")
for k in range(6):
    out.append(f"XMN{k} NG NG VSSA VSSA sg13_hv_nmos {U} ng=1 ; "
               + ("one of six diode units, 14 nA each" if k == 0 else "matched diode unit"))
out.append("* CODE COMPLEMENTS")
for b in range(4, -1, -1):
    out.append(f"XIN{b} CODE{b}B CODE{b} VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum inverter, static load")
    out.append(f"XIP{b} CODE{b}B CODE{b} VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; twice the NMOS")
out.append("* BINARY UNITS")
for b in range(4, -1, -1):
    for k in range(2 ** b):
        reason = "copy of a diode unit, 16 um2 keeps the MSB step within 0.3 LSB sigma" if (b == 4 and k == 0) else "matched unit"
        out.append(f"XU{b}_{k} D{b} NG VSSA VSSA sg13_hv_nmos {U} ng=1 ; {reason}")
out.append("* STEERING SWITCHES")
for b in range(4, -1, -1):
    out.append(f"XSA{b} D{b} CODE{b} FOLDA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bit high pulls from FOLDA")
    out.append(f"XSB{b} D{b} CODE{b}B FOLDB VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bit low pulls from FOLDB")
out.append("* MID-CODE AND HALF-STEP CELLS")
out.append(f"XUZ FOLDB NG VSSA VSSA sg13_hv_nmos {U} ng=1 ; one unit always on FOLDB centres code 16")
out.append(f"XUH DH NG VSSA VSSA sg13_hv_nmos {U} ng=1 ; one unit on FOLDB is half a code step")
out.append("XSH DH CAL FOLDB VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; half step only while CAL is high")
out.append("* WIRE LOADS")
nets = [("IREF", "5f"), ("H0", "1f"), ("PG", "5f"), ("NG", "20f")] + [(f"D{b}", "2f") for b in range(5)] \
    + [("DH", "1f")] + [(f"CODE{b}B", "3f") for b in range(5)] + [("FOLDA", "5f"), ("FOLDB", "5f")]
for i, (n, v) in enumerate(nets, 1):
    out.append(f"C{i} {n} VSSA {v} ; estimated wire load")
out.append(".ends")
print("\n".join(out))
