import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "checks" / "return_inductance.py"


def plan(tmp_path, arms, width=20.0, grounds=(0.0, 200.0), extra=""):
    lines = ["# made up", f"plane {grounds[0] - 1} {grounds[1] + 1} {width}"]
    lines += [f"ground {x}" for x in grounds]
    lines += [f"arm stage_{index}db arm_a {x}" for index, x in enumerate(arms)]
    path = tmp_path / "plan"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run(tmp_path, path):
    out = tmp_path / "out.md"
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), str(out)], capture_output=True, text=True)
    return result, out.read_text() if out.exists() else None


# one bar by hand, l = 0.1 mm and w = 0.02 mm:
# 0.2 x 0.1 x (ln 10 + 0.5 + 0.2235 x 0.2) = 0.056946 nH, both sides alike, 28.47 pH in parallel
def test_hand_figure(tmp_path):
    result, report = run(tmp_path, plan(tmp_path, [100.0]))
    assert result.returncode == 0, result.stderr
    assert "| stage_0db | arm_a | 100.0 | 100.0 | 56.9 | 56.9 | 28.5 |" in report
    assert "The greatest is 28.5 pH, at stage_0db arm_a, under the 50 pH" in report


def test_greatest_both_orders(tmp_path):
    for arms in ([20.0, 100.0], [100.0, 20.0]):
        result, report = run(tmp_path, plan(tmp_path, arms))
        assert result.returncode == 0, result.stderr
        middle = arms.index(100.0)
        assert f"The greatest is 28.5 pH, at stage_{middle}db arm_a" in report


def hand_common(span_um, width_um):
    half = span_um / 2e3
    width = width_um / 1e3
    one = 0.2 * half * (math.log(2 * half / width) + 0.5 + 0.2235 * width / half)
    return one / 2 * 1e3


def span_for(picohenry, width_um):
    low, high = 10.0, 10000.0
    for _ in range(200):
        middle = (low + high) / 2
        if hand_common(middle, width_um) < picohenry:
            low = middle
        else:
            high = middle
    return low


def test_limit_edge(tmp_path):
    for picohenry, verdict in ((49.9, "under"), (50.1, "not under")):
        span = span_for(picohenry, 20.0)
        result, report = run(tmp_path, plan(tmp_path, [span / 2], grounds=(0.0, span)))
        assert result.returncode == 0, result.stderr
        assert f"The greatest is {picohenry:.1f} pH, at stage_0db arm_a, {verdict} the 50 pH" in report


def test_missing_plan(tmp_path):
    result, report = run(tmp_path, tmp_path / "none")
    assert result.returncode == 1 and report is None
    assert "is missing" in result.stderr


def test_garbled_line(tmp_path):
    result, report = run(tmp_path, plan(tmp_path, [100.0], extra="arm stage_9db arm_b wide\n"))
    assert result.returncode == 1 and report is None
    assert "'wide' is not a number" in result.stderr


def test_unknown_line(tmp_path):
    result, report = run(tmp_path, plan(tmp_path, [100.0], extra="pillar 3\n"))
    assert result.returncode == 1 and report is None
    assert "cannot read 'pillar 3'" in result.stderr


def test_one_ground(tmp_path):
    path = plan(tmp_path, [100.0])
    path.write_text("\n".join(line for line in path.read_text().splitlines() if line != "ground 200.0") + "\n")
    result, report = run(tmp_path, path)
    assert result.returncode == 1 and report is None
    assert "1 ground pins" in result.stderr


def test_arm_outside(tmp_path):
    result, report = run(tmp_path, plan(tmp_path, [100.0, 250.0]))
    assert result.returncode == 1 and report is None
    assert "stage_1db arm_a at 250 um is not between the ground pins" in result.stderr


def test_no_plane(tmp_path):
    path = plan(tmp_path, [100.0])
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("plane")) + "\n")
    result, report = run(tmp_path, path)
    assert result.returncode == 1 and report is None
    assert "no plane line" in result.stderr
