#!/usr/bin/env python3
"""Type out the trim DAC (cells/trim_dac.cir) from its unit device and bit weights."""

UNIT_W, UNIT_L = 2, 8     # um, one unit: 17 nA
BITS = 5


def unit(count):
    """One kit device of count unit fingers: its mismatch scales with the whole area, as count units would."""
    return f"w={UNIT_W * count}u l={UNIT_L}u ng={count}"


out = ["* Typed out by tools/dacgen.py; edit the generator.",
       ".subckt trim_dac IREF CODE4 CODE3 CODE2 CODE1 CODE0 CAL FOLDA FOLDB VDDA VSSA",
       "* REFERENCE DIVIDER",
       "* Each stage divides by a count of equal fingers, so the unit current keeps 1/30 of IREF",
       "* at every corner.",
       "XMR IREF IREF VSSA VSSA sg13_hv_nmos w=1u l=4u ng=1 ; VBN unit, takes the 0.5 uA reference",
       "XMH0 H0 IREF VSSA VSSA sg13_hv_nmos w=1u l=4u ng=1 ; lower half of a two-unit stack, 0.25 uA",
       "XMH1 PG IREF H0 VSSA sg13_hv_nmos w=1u l=4u ng=1 ; upper half of the stack",
       "XMP PG PG VDDA VDDA sg13_hv_pmos w=3u l=4u ng=3 ; three diode fingers, 83 nA each",
       "XMPO NG PG VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 ; one finger, a third of the stack current",
       f"XMN NG NG VSSA VSSA sg13_hv_nmos {unit(5)} ; five diode units, 17 nA each: the step at OUT is 1.1 mV at -40 C",
       "* CODE COMPLEMENTS"]
for b in range(BITS - 1, -1, -1):
    out.append(f"XIN{b} CODE{b}B CODE{b} VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum inverter, static load")
    out.append(f"XIP{b} CODE{b}B CODE{b} VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; twice the NMOS")
out.append("* BINARY WEIGHTS")
for b in range(BITS - 1, -1, -1):
    reason = "16 units, 256 um2 keeps the MSB step within 0.3 LSB sigma" if b == BITS - 1 else f"{2 ** b} unit{'s' if b else ''}"
    out.append(f"XU{b} D{b} NG VSSA VSSA sg13_hv_nmos {unit(2 ** b)} ; {reason}")
out.append("* STEERING SWITCHES")
for b in range(BITS - 1, -1, -1):
    out.append(f"XSA{b} D{b} CODE{b} FOLDA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bit high pulls from FOLDA")
    out.append(f"XSB{b} D{b} CODE{b}B FOLDB VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bit low pulls from FOLDB")
out.append("* MID-CODE AND HALF-STEP CELLS")
out.append(f"XUZ FOLDB NG VSSA VSSA sg13_hv_nmos {unit(1)} ; one unit always on FOLDB centres code 16")
out.append(f"XUH DH NG VSSA VSSA sg13_hv_nmos {unit(1)} ; one unit on FOLDB is half a code step")
out.append("XSH DH CAL FOLDB VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; half step only while CAL is high")
out.append("* WIRE LOADS")
nets = [("IREF", "5f"), ("H0", "1f"), ("PG", "5f"), ("NG", "20f")] + [(f"D{b}", "2f") for b in range(BITS)] \
    + [("DH", "2f")] + [(f"CODE{b}B", "3f") for b in range(BITS)] + [("FOLDA", "5f"), ("FOLDB", "5f")]
for i, (n, v) in enumerate(nets, 1):
    out.append(f"C{i} {n} VSSA {v} ; estimated wire load")
out.append(".ends")
print("\n".join(out))
