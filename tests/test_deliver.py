import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_delivered_netlist_runs_in_a_plain_deck():
    netlist = ROOT / "build/deliver/impergap.spice"
    assert netlist.exists(), "run make deliver first"
    text = netlist.read_text()
    assert ".subckt impergap " in text and "**.subckt" not in text
    environment = dict(os.environ, PDK_ROOT=os.environ["PDK_ROOT"])
    result = subprocess.run(["ngspice", "-b", "tests/cases/deliver.sp"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(vref|code2|code0)\s+=\s+(\S+)", result.stdout, re.M))
    assert set(figures) == {"vref", "code2", "code0"}, result.stdout[-2000:]
    assert abs(float(figures["vref"]) - 1.0) < 0.01
    assert float(figures["code2"]) > 1.5 and float(figures["code0"]) < 0.3
