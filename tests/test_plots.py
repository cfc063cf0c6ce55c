import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

PNGS = ["vref_temperature.png", "vref_histogram.png", "psrr.png", "loop.png", "startup.png", "vref_noise.png"]


def write_runs(folder):
    def place(bench, point, case, name):
        target = folder / "build" / "signoff" / f"cases.sim.{bench}" / "spec" / bench / point
        target.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target / name)

    for corner in plots.CORNERS:
        for range_sel in plots.RANGES:
            place("tc", f"{corner}_range_sel_{range_sel}", "plot_tc.dat", "tc.dat")
        place("psrr", f"{corner}_range_sel_0", "psrr_rising.dat", "psrr.dat")
        place("loop", corner, "plot_loop.dat", "loop.dat")
    for range_sel in plots.RANGES:
        place("vref", f"tt_range_sel_{range_sel}", "plot_vref_run.log", "run.log")
        for sample in range(1, plots.SAMPLES + 1):
            place("vref", f"tt_range_sel_{range_sel}_sample_{sample}", "plot_vref_run.log", "run.log")
        for ramp_us in plots.RAMPS_US:
            place("startup", f"tt_ramp_us_{ramp_us:.1f}_range_sel_{range_sel}", "plot_startup.dat", "startup.dat")
        place("noise", f"tt_range_sel_{range_sel}", "plot_noise.dat", "noise.dat")


def test_reads_tc():
    sweep = plots.read_columns(CASES / "plot_tc.dat", ["temperature", "vref"], -40, 125)
    assert sweep["temperature"] == [-40, 0, 40, 80, 125]
    assert sweep["vref"][2] == pytest.approx(0.60285)


def test_reads_noise():
    sweep = plots.read_columns(CASES / "plot_noise.dat", ["frequency", "density"], 0.1, 1e5)
    assert sweep["frequency"] == [0.1, 10, 1e3, 1e5]
    assert sweep["density"][2] == pytest.approx(9.18e-7)


def test_rejects_short_noise():
    with pytest.raises(plots.SpiceDataError, match="runs from 0.1 to 1000, not over 0.1 to 100000"):
        plots.read_columns(CASES / "plot_noise_short.dat", ["frequency", "density"], 0.1, 1e5)


@pytest.mark.parametrize("case, message", [
    ("plot_tc_cut.dat", "no line end"),
    ("plot_tc_short.dat", "not over -40 to 125"),
    ("empty.dat", "empty"),
    ("missing.dat", "cannot read"),
])
def test_rejects_bad_tc(case, message):
    with pytest.raises(plots.SpiceDataError, match=message):
        plots.read_columns(CASES / case, ["temperature", "vref"], -40, 125)


@pytest.mark.parametrize("case, message", [
    ("tc_missing_column.dat", "row has 1 fields"),
    ("tc_nan.dat", "'nan' is not a number"),
])
def test_rejects_bad_rows(case, message):
    with pytest.raises(plots.SpiceDataError, match=message):
        plots.read_columns(CASES / case, ["temp-sweep", "vref"], -40, 125)


def test_rejects_other_columns():
    with pytest.raises(plots.SpiceDataError, match="expected 'frequency gain'"):
        plots.read_columns(CASES / "plot_loop.dat", ["frequency", "gain"], 1, 1e4)


def test_reads_printed_figure(tmp_path):
    assert plots.read_figure(CASES / "plot_vref_run.log", "vref") == pytest.approx(0.5995197)
    # the meas line alone, as a log that stops before the print
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in (CASES / "plot_vref_run.log").open() if not line.startswith("vref = ")))
    with pytest.raises(plots.SpiceDataError, match="0 lines 'vref = number'"):
        plots.read_figure(log, "vref")


def test_draws_every_plot(tmp_path, monkeypatch):
    write_runs(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert plots.main("cases", str(tmp_path)) == 0
    for name in PNGS:
        assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    missing = tmp_path / "build/signoff/cases.sim.loop/spec/loop/ff_hot/loop.dat"
    missing.unlink()
    monkeypatch.chdir(tmp_path)
    assert plots.main("cases", str(tmp_path)) == 1
    assert "ff_hot/loop.dat: cannot read" in capsys.readouterr().err
    assert not any((tmp_path / name).exists() for name in PNGS)
