import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.rejection import worst_rejection
from measure.spicedata import SpiceDataError, read_pairs
from measure.tc import box

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def write_sweep(path, names, pairs):
    rows = "".join(f"{x: .8e} {y: .8e}\n" for x, y in pairs)
    path.write_text(f" {names[0]:<15} {names[1]}\n" + rows)
    return path


def run(module, *arguments, environment=None):
    return subprocess.run(
        [sys.executable, "-m", module, *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, env=environment,
    )


@pytest.mark.parametrize("sign", [1, -1])
def test_linear_ramp(tmp_path, sign):
    ramp = [(t, 0.6 * (1 + sign * 30e-6 * (t - 27))) for t in range(-40, 126, 5)]
    path = write_sweep(tmp_path / "tc.dat", ("temp-sweep", "vref"), ramp)
    result = box(read_pairs(path))
    # mean temperature is 42.5, so the mean reference sits 15.5 degrees up the ramp
    expected = 30 / (1 + sign * 30e-6 * 15.5)
    assert result.tc_ppm == pytest.approx(expected, abs=1e-3)
    assert result.tc_ppm == pytest.approx(30, abs=0.1)
    assert result.tc_slope_ppm == pytest.approx(sign * expected, abs=1e-3)


def test_bowed_curve():
    result = box(read_pairs(CASES / "tc_bowed.dat"))
    # 0.6 - 2e-7 (T - 25)^2 peaks at 25 and falls lowest at 125, with sum (T - 25)^2 = 92225
    mean = 0.6 - 2e-7 * 92225 / 34
    assert result.tc_ppm == pytest.approx((0.6 - 0.598) / (mean * 165) * 1e6, abs=1e-3)
    assert result.tc_slope_ppm == pytest.approx((0.598 - 0.599155) / (mean * 165) * 1e6, abs=1e-3)


def test_coarse_sweep():
    with pytest.raises(SpiceDataError, match="step"):
        box([(t, 0.6) for t in range(-40, 126, 15)])


FREQUENCIES = [0.9, 1, 10, 100, 1e3, 1e4, 1.1e4]


def test_flat_rejection():
    assert worst_rejection([(f, 1e-3) for f in FREQUENCIES]).psrr_db == 60.0


@pytest.mark.parametrize("peaks", [(4e-3, 2e-3), (2e-3, 4e-3)])
def test_worst_peak(peaks):
    gains = [0.1, 1e-3, peaks[0], 1e-3, peaks[1], 1e-3, 0.1]
    result = worst_rejection(list(zip(FREQUENCIES, gains)))
    assert result.psrr_db == pytest.approx(-20 * math.log10(4e-3), abs=1e-9)
    assert result.psrr_worst_hz == (10 if peaks[0] > peaks[1] else 1e3)


def test_band_edge_between_points():
    # gain doubles per decade, so 10 kHz lies between points at 8.9 and 11.2 kHz
    pairs = [(f, 1e-3 * 2 ** math.log10(f)) for f in (0.5, 1, 10, 100, 1e3, 8.9125e3, 1.122e4)]
    result = worst_rejection(pairs)
    assert result.psrr_worst_hz == 1e4
    assert result.psrr_db == pytest.approx(-20 * math.log10(1e-3 * 2 ** 4), abs=1e-6)


@pytest.mark.parametrize("name", ["tc_cut.dat", "tc_garbled.dat", "tc_nan.dat",
                                  "tc_missing_column.dat", "empty.dat", "missing.dat"])
def test_bad_file(name):
    with pytest.raises(SpiceDataError):
        read_pairs(CASES / name)


def test_truncated_sweeps():
    with pytest.raises(SpiceDataError, match="ends at 60"):
        box(read_pairs(CASES / "tc_truncated.dat"))
    with pytest.raises(SpiceDataError, match="ends at 1000"):
        worst_rejection(read_pairs(CASES / "psrr_truncated.dat"))


def test_command_line(tmp_path):
    failed = run("measure.tc", CASES / "tc_truncated.dat")
    assert failed.returncode != 0 and failed.stdout == "" and "ends at 60" in failed.stderr
    passed = run("measure.tc", CASES / "tc_bowed.dat")
    assert passed.returncode == 0 and passed.stdout.startswith("tc_ppm = 20.2")
    (tmp_path / "psrr.dat").write_text((CASES / "psrr_rising.dat").read_text())
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    rejection = run("measure.rejection", environment=environment)
    assert rejection.stdout == "psrr_db = 45.8503\npsrr_worst_hz = 10000\n"
