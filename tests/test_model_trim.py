import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_model_follows_the_taps_of_its_code_pins():
    assert (ROOT / "build/model/impergap.osdi").exists(), "run make model first"
    card = {name: float(value) for name, value in
            re.findall(r"^\+ (\w+)=(\S+)$", (ROOT / "model/cards/tt.spice").read_text(), re.M)}
    environment = dict(os.environ, PDK_ROOT=os.environ["PDK_ROOT"])
    result = subprocess.run(["ngspice", "-b", "tests/cases/model_trim.sp"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    assert "unrecognized parameter" not in output, output[-2000:]
    levels = {int(code): float(value) for code, value in re.findall(r"^vref_code(\d)\s+=\s+(\S+)", result.stdout, re.M)}
    assert set(levels) == {0, 4, 7}, output[-2000:]
    assert abs(levels[4] - 1.0) < 0.005
    for code in (0, 7):
        expected = levels[4] * card[f"high_tap{code}"] / card["high_tap4"]
        assert abs(levels[code] / expected - 1.0) < 1e-4, code
