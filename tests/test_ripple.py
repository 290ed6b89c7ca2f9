import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, read_wrdata  # noqa: E402
from ripple import ripple  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_known_ripples():
    # VBP: +0.6 and -0.3 mV spikes while strobing, +0.2 mV idle, 10 mV between the windows
    figures = ripple(read_wrdata(CASES / "ripple_known.txt"))
    assert figures["vbp_ripple_mv"] == pytest.approx(0.9, abs=1e-3)
    assert figures["vbp_idle_mv"] == pytest.approx(0.2, abs=1e-3)
    assert figures["vref_ripple_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["vref_idle_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ota_idd_ripple_ua"] == pytest.approx(4.0, abs=1e-3)
    assert figures["ota_idd_ua"] == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("case", ["ripple_garbled.txt", "ripple_no_current.txt",
                                  "ripple_stuck.txt", "ripple_short.txt"])
def test_bad_runs_fail(case):
    with pytest.raises(MeasureError):
        ripple(read_wrdata(CASES / case))


def run_script(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "vbp_ripple.data")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ripple.py")], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def test_script_prints_figures(tmp_path):
    result = run_script(tmp_path, "ripple_known.txt")
    assert result.returncode == 0
    assert "vbp_ripple_mv = 0.9\n" in result.stdout


def test_script_fails_on_garbled_data(tmp_path):
    result = run_script(tmp_path, "ripple_garbled.txt")
    assert result.returncode != 0
    assert "vbp_ripple_mv" not in result.stdout


def test_script_fails_without_data(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ripple.py")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
