import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from int1_extract import ExtractError, build  # noqa: E402

SCHEMATIC = """\
.subckt int1 A B VDDA VSSA
XM1 N1 A VSSA VSSA sg13_hv_nmos w=2u l=1u ng=2
XM2 B N1 VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1
XC1 N1 B cap_cmim w=16u l=16u
.ends
"""

FINGERS = """\
* NGSPICE file created from int1_flat.ext - technology: ihp-sg13g2
.subckt int1_flat A B VDDA
+ VSSA
X0 a_1# A VSSA VSSA sg13_hv_nmos ad=0.3p pd=2u as=0.2p ps=1.5u w=1u l=1u
X1 VSSA A a_1# VSSA sg13_hv_nmos ad=0.2p pd=1.1u as=0.1p ps=1u w=1u l=1u
X2 B a_1# VDDA VDDA sg13_hv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u
X3 VSSA VSSA VSSA VSSA sg13_hv_nmos ad=0.2p pd=1.4u as=9p ps=30u w=1u l=1u
X4 a_1# B cap_cmim l=16u w=16u
X5 VSSA VSSA cap_cmim l=16u w=16u
C0 a_1# B 1.5f
C1 a_1# VSSA 0
C2 m3_5# VSSA 2f $ **FLOATING
.ends
"""

MERGED = FINGERS.replace("X0 a_1# A VSSA VSSA sg13_hv_nmos ad=0.3p pd=2u as=0.2p ps=1.5u w=1u l=1u\n"
                         "X1 VSSA A a_1# VSSA sg13_hv_nmos ad=0.2p pd=1.1u as=0.1p ps=1u w=1u l=1u\n",
                         "X0 a_1# A VSSA VSSA sg13_hv_nmos ad=0.3p pd=2u as=0.2p ps=1.5u w=1u l=1u M=2\n")


def extract(tmp_path, merged=MERGED, schematic=SCHEMATIC):
    for name, text in (("fingers", FINGERS), ("merged", merged), ("schematic", schematic)):
        (tmp_path / f"{name}.spice").write_text(text)
    out = tmp_path / "out.spice"
    build(tmp_path / "fingers.spice", tmp_path / "merged.spice", tmp_path / "schematic.spice", out)
    return {line.split()[0]: line.split() for line in out.read_text().splitlines()}


def test_merged_fingers_keep_the_drawn_junctions(tmp_path):
    lines = extract(tmp_path)
    assert lines[".subckt"] == [".subckt", "int1", "A", "B", "VDDA", "VSSA"]
    merged = lines["X0"]
    assert merged[1:6] == ["n1", "A", "VSSA", "VSSA", "sg13_hv_nmos"]
    values = dict(word.split("=") for word in merged[6:])
    assert values["m"] == "2" and values["pre_layout"] == "0"
    assert float(values["ad"]) == pytest.approx(0.2e-12) and float(values["as"]) == pytest.approx(0.2e-12)
    assert float(values["pd"]) == pytest.approx(1.5e-6) and float(values["ps"]) == pytest.approx(1.3e-6)


def test_shorted_dummies_and_empty_capacitors_are_left_out(tmp_path):
    lines = extract(tmp_path)
    assert "X3" not in lines and "X5" not in lines
    assert lines["X4"][1:4] == ["n1", "B", "cap_cmim"]
    wires = [words for name, words in lines.items() if name.startswith("Cw")]
    assert sorted(words[1:] for words in wires) == [["m3_5", "VSSA", "2e-15"], ["n1", "B", "1.5e-15"]]
    assert lines["Rfloat0"][1:] == ["m3_5", "0", "1e15"]


def test_a_merge_that_lost_fingers_fails(tmp_path):
    with pytest.raises(ExtractError):
        extract(tmp_path, merged=MERGED.replace("M=2", "M=3"))


def test_a_missing_port_fails(tmp_path):
    with pytest.raises(ExtractError):
        extract(tmp_path, schematic=SCHEMATIC.replace("A B VDDA VSSA", "A B C VDDA VSSA"))
