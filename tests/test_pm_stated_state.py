import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
from model_bench import BenchError  # noqa: E402
from pm_bench import run_from_stated_state  # noqa: E402


@pytest.fixture
def folder(tmp_path, monkeypatch):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(empty))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def test_converged_deck_runs_to_its_end(folder):
    run_from_stated_state(folder, CASES / "stated_state_ok.sp")
    log = (folder / "stated_state_ok.log").read_text()
    assert "result = 0.67" in log
    assert ".param celsius=27" in (folder / "stated_state_ok.sp").read_text()


def test_gmin_fallback_stops_the_run_at_its_step(folder):
    with pytest.raises(BenchError, match=r"^first operating point: .*gmin stepping"):
        run_from_stated_state(folder, CASES / "stated_state_gmin.sp")
    assert "second operating point" not in (folder / "stated_state_gmin.log").read_text()


def test_nodeset_on_a_missing_net_fails(folder):
    with pytest.raises(BenchError, match="non-existent node"):
        run_from_stated_state(folder, CASES / "stated_state_no_node.sp")
