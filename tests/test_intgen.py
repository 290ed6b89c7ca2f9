import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import intgen  # noqa: E402
from budget import choose  # noqa: E402


@pytest.fixture(scope="module")
def generated():
    ladder, side, unit = choose()
    return {k: intgen.integrator(k, ladder, int(side), unit) for k in range(1, 5)}


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "xXcC"]


def test_checked_in_integrators_are_the_generators(generated):
    for k, text in generated.items():
        assert (ROOT / f"spice/int{k}.spice").read_text() == text, f"regenerate spice/int{k}.spice"


def test_int1_schematic_keeps_the_first_cut(generated):
    # layout/int1.tcl reads its devices from spice/int1.spice
    lines = devices(generated[1])
    assert not [words for words in lines if words[0].startswith("xclamp") or words[0] == "cw_vg_plate"]
    assert ["cw_vg", "VG", "VSSA", "10f"] in lines


@pytest.mark.parametrize("k", [2, 3, 4])
def test_drawn_like_wire_loads(generated, k):
    lines = devices(generated[k])
    assert ["cw_vg", "VG", "VSSA", "190f"] in lines
    assert ["cw_vg_plate", "VG", "PLATE", "70f"] in lines
    assert ["cw_plate", "PLATE", "VSSA", "70f"] in lines
    assert ["cw_out", f"X{k}", "VSSA", "75f"] in lines
    branches = [words for words in lines if words[0].startswith("cw_x")]
    assert branches and all(words[3] == "90f" for words in branches)


@pytest.mark.parametrize("k", [2, 3, 4])
def test_each_fold_has_one_clamp_with_its_well_on_vdda(generated, k):
    # a clamp with its well on the fold conducts hundreds of nA at ff, 85 C
    clamps = [words for words in devices(generated[k]) if words[0].startswith("xclamp")]
    assert sorted(words[3] for words in clamps) == ["FA", "FB"]
    for drain, gate, source, bulk, model in (words[1:6] for words in clamps):
        assert (drain, gate, bulk, model) == ("VSSA", "VSSA", "VDDA", "sg13_hv_pmos")
