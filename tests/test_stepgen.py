import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import stepgen  # noqa: E402


def guide_corners(kind):
    text = stepgen.guide(kind)
    return {int(value) for value in re.findall(r"(\d+)n 0", text)} | {0}


def window_corners():
    corners = set()
    for line in stepgen.window().splitlines():
        match = re.match(r"vwindow\d+ \S+ 0 pulse\(0 0 \{window_from\+(\d+)n\} (\d+)n (\d+)n (\d+)n 2000n", line)
        if match:
            delay, rise, fall, width = map(int, match.groups())
            corners |= {delay, delay + rise, delay + rise + width, delay + rise + width + fall}
    return corners


def test_quiet_and_window_give_the_strobe_guide():
    assert guide_corners("quiet") | window_corners() == guide_corners("strobe")


def test_tone_and_window_add_only_the_regeneration_window():
    assert guide_corners("tone") | window_corners() == guide_corners("tone") | set(range(0, 301, 10))


def test_window_is_the_regeneration_window():
    corners = window_corners()
    assert set(range(10, 301, 10)) <= corners
    assert corners - set(range(10, 301, 10)) <= guide_corners("quiet") & guide_corners("tone")


def test_quiet_leaves_the_regeneration_window_out():
    corners = guide_corners("quiet")
    assert 10 not in corners and 200 not in corners
    assert {0, 20, 160, 1000, 1160, 2000} <= corners


def test_unknown_kind_fails():
    result = subprocess.run([sys.executable, str(ROOT / "tools/stepgen.py"), "nokind"], capture_output=True)
    assert result.returncode != 0


def test_tone_from_places_the_tone_guide():
    match = re.search(r"vtone_step \S+ 0 pulse\(0 0 \{tone_from\} (\d+)n (\d+)n (\d+)n (\d+)n\)",
                      stepgen.tone_from())
    rise, width, fall, period = map(int, match.groups())
    assert (2000 // period) * period == 2000
    corners = {start + offset for start in range(0, 2000, period)
               for offset in (0, rise, rise + width, rise + width + fall)}
    assert corners | {2000} == guide_corners("tone")
