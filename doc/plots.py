import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MultipleLocator

from measure.spicedata import SpiceDataError, parse_number, read_lines

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "ss_cold_low_rc"]
RANGES = {0: "0.6 V range", 1: "1.0 V range"}
SAMPLES = 30
RAMPS_US = [1, 100]
# draw the 50 us that the settling limit allows after the ramp, and a little more
AFTER_RAMP_US = 60
# limits drawn on the rejection and loop plots
REJECTION_LIMIT_DB = 40
REJECTION_BAND_HZ = 1e4
PHASE_MARGIN_LIMIT = 55
PHASE_MARGIN_AIM = 60
SIZE = (6, 4)
DPI = 100

plt.style.use("default")
plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
COLOURS = dict(zip(CORNERS, plt.rcParams["axes.prop_cycle"].by_key()["color"]))


def read_columns(path, names, low, high):
    lines = read_lines(path)

    # header
    header_number, header = lines[0]
    if header != names:
        raise SpiceDataError(f"{path}:{header_number}: header is '{' '.join(header)}', expected '{' '.join(names)}'")

    # rows
    columns = [[] for _ in names]
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise SpiceDataError(f"{path}:{number}: row has {len(fields)} fields, expected {len(names)}")
        for column, field in zip(columns, fields):
            column.append(parse_number(field, path, number))

    # sweep
    scale = columns[0]
    if len(scale) < 2:
        raise SpiceDataError(f"{path}: {len(scale)} rows, expected at least 2")
    for lower, upper in zip(scale, scale[1:]):
        if upper <= lower:
            raise SpiceDataError(f"{path}: {names[0]} does not increase from {lower:g} to {upper:g}")
    if scale[0] > low or scale[-1] < high:
        raise SpiceDataError(f"{path}: {names[0]} runs from {scale[0]:g} to {scale[-1]:g}, not over {low:g} to {high:g}")
    return dict(zip(names, columns))


def read_figure(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceDataError(f"{path}: cannot read ({error.strerror})") from error
    # ngspice's print writes 'name = value' alone on its line, where meas adds its window
    line = re.compile(rf"{re.escape(name)} = (\S+)")
    found = [(number, match[1]) for number, match in enumerate(map(line.fullmatch, text.splitlines()), 1) if match]
    if len(found) != 1:
        raise SpiceDataError(f"{path}: {len(found)} lines '{name} = number', expected 1")
    number, field = found[0]
    return parse_number(field, path, number)


def run_folder(runs, bench, point):
    return Path(f"{runs}.{bench}") / "spec" / bench / point


def read_runs(runs):
    data = {"tc": {}, "vref": {}, "psrr": {}, "loop": {}, "startup": {}, "noise": {}}
    for corner in CORNERS:
        for range_sel in RANGES:
            folder = run_folder(runs, "tc", f"{corner}_range_sel_{range_sel}")
            data["tc"][corner, range_sel] = read_columns(folder / "tc.dat", ["temperature", "vref"], -40, 125)
        folder = run_folder(runs, "psrr", f"{corner}_range_sel_0")
        data["psrr"][corner] = read_columns(folder / "psrr.dat", ["frequency", "gain"], 1, 1e4)
        folder = run_folder(runs, "loop", corner)
        data["loop"][corner] = read_columns(folder / "loop.dat", ["frequency", "loop_db", "loop_phase"], 1, 1e8)
    for range_sel in RANGES:
        nominal = read_figure(run_folder(runs, "vref", f"tt_range_sel_{range_sel}") / "run.log", "vref")
        samples = [read_figure(run_folder(runs, "vref", f"tt_range_sel_{range_sel}_sample_{sample}") / "run.log", "vref")
                   for sample in range(1, SAMPLES + 1)]
        data["vref"][range_sel] = (nominal, samples)
        for ramp_us in RAMPS_US:
            folder = run_folder(runs, "startup", f"tt_ramp_us_{ramp_us:.1f}_range_sel_{range_sel}")
            end = (ramp_us + AFTER_RAMP_US) * 1e-6
            data["startup"][ramp_us, range_sel] = read_columns(folder / "startup.dat", ["time", "v(vdd)", "v(vref)", "core"], 0, end)
        folder = run_folder(runs, "noise", f"tt_range_sel_{range_sel}")
        data["noise"][range_sel] = read_columns(folder / "noise.dat", ["frequency", "density"], 0.1, 1e5)
    return data


def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, squeeze=False, **options)


def save(fig, out, name, bottom=0):
    fig.tight_layout(rect=(0, bottom, 1, 1))
    path = Path(out) / name
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def plot_temperature(data, out):
    fig, axes = figure(1, 2)
    for axis, (range_sel, label) in zip(axes[0], RANGES.items()):
        for corner in CORNERS:
            sweep = data["tc"][corner, range_sel]
            axis.plot(sweep["temperature"], sweep["vref"], color=COLOURS[corner], label=corner)
        axis.set_title(label)
        axis.set_xlabel("Temperature (°C)")
        axis.set_ylabel("VREF (V)")
        axis.ticklabel_format(axis="y", useOffset=False)
    axes[0][0].legend()
    save(fig, out, "vref_temperature.png")


def plot_histogram(data, out):
    fig, axes = figure(1, 2)
    for axis, (range_sel, label) in zip(axes[0], RANGES.items()):
        nominal, samples = data["vref"][range_sel]
        mean = statistics.mean(samples)
        sigma = statistics.stdev(samples)
        spread = f"mean {mean:.4f} V\nsigma {sigma * 1e3:.2f} mV, {sigma / mean * 100:.2f} %"
        axis.hist(samples, bins=10, color="0.7", edgecolor="black", label=spread)
        axis.axvline(nominal, color="C3", label="without mismatch")
        axis.set_title(f"{label}, {len(samples)} samples at tt")
        axis.set_xlabel("VREF (V)")
        axis.set_ylabel("Samples")
        axis.set_ylim(0, max(axis.get_ylim()[1], 10))
        axis.ticklabel_format(axis="x", useOffset=False)
        axis.legend(loc="upper left", fontsize=7)
    save(fig, out, "vref_histogram.png")


def plot_rejection(data, out):
    fig, axes = figure()
    axis = axes[0][0]
    for corner in CORNERS:
        sweep = data["psrr"][corner]
        rejection = [-20 * math.log10(gain) for gain in sweep["gain"]]
        axis.semilogx(sweep["frequency"], rejection, color=COLOURS[corner], label=corner)
    low = min(data["psrr"][corner]["frequency"][0] for corner in CORNERS)
    axis.hlines(REJECTION_LIMIT_DB, low, REJECTION_BAND_HZ, colors="black", linestyles="dashed",
                label=f"limit, {REJECTION_LIMIT_DB} dB to {REJECTION_BAND_HZ / 1e3:g} kHz")
    axis.set_ylim(bottom=REJECTION_LIMIT_DB - 5)
    axis.set_title("Supply rejection, 0.6 V range")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Rejection from VDD to VREF (dB)")
    axis.legend()
    save(fig, out, "psrr.png")


def plot_loop(data, out):
    fig, axes = figure(2, 1, sharex=True)
    gain, phase = axes[0][0], axes[1][0]
    for corner in CORNERS:
        sweep = data["loop"][corner]
        gain.semilogx(sweep["frequency"], sweep["loop_db"], color=COLOURS[corner], label=corner)
        phase.semilogx(sweep["frequency"], sweep["loop_phase"], color=COLOURS[corner])
    gain.axhline(0, color="black", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.8)
    phase.axhline(PHASE_MARGIN_LIMIT - 180, color="black", linestyle="dashed",
                  label=f"limit, {PHASE_MARGIN_LIMIT}° of margin")
    phase.axhline(PHASE_MARGIN_AIM - 180, color="black", linestyle="dotted",
                  label=f"design aim, {PHASE_MARGIN_AIM}°")
    phase.legend(loc="lower left")
    phase.yaxis.set_major_locator(MultipleLocator(90))
    gain.set_title("OTA loop, broken between pg_amp and pg")
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Loop phase (°)")
    phase.set_xlabel("Frequency (Hz)")
    gain.legend(ncol=2)
    save(fig, out, "loop.png")


def plot_startup(data, out):
    fig, axes = figure(2, len(RAMPS_US), sharex="col")
    for column, ramp_us in enumerate(RAMPS_US):
        voltage, current = axes[0][column], axes[1][column]
        for range_sel, label in RANGES.items():
            run = data["startup"][ramp_us, range_sel]
            time_us = [time * 1e6 for time in run["time"]]
            if range_sel == 0:
                voltage.plot(time_us, run["v(vdd)"], color="black", label="VDD")
            voltage.plot(time_us, run["v(vref)"], color=f"C{range_sel}", label=label)
            # dash the second range, since the core current is the same in both
            current.plot(time_us, [core * 1e6 for core in run["core"]], color=f"C{range_sel}",
                         linestyle=["-", "--"][range_sel])
        voltage.set_title(f"{ramp_us} µs supply ramp, tt")
        voltage.set_ylabel("VDD and VREF (V)")
        current.set_ylabel("Core current (µA)")
        current.set_xlabel("Time (µs)")
        current.set_xlim(0, ramp_us + AFTER_RAMP_US)
    fig.legend(*axes[0][0].get_legend_handles_labels(), loc="lower center", ncol=3)
    save(fig, out, "startup.png", bottom=0.07)


def plot_noise(data, out):
    fig, axes = figure()
    axis = axes[0][0]
    for range_sel, label in RANGES.items():
        sweep = data["noise"][range_sel]
        axis.loglog(sweep["frequency"], [density * 1e9 for density in sweep["density"]], color=f"C{range_sel}", label=label)
    axis.set_title("VREF noise density, tt, code 4")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Noise density (nV/√Hz)")
    axis.grid(True, which="minor", alpha=0.1)
    axis.legend()
    save(fig, out, "vref_noise.png")


# The PNGs in doc/ are generated here by make plots, so edit this script and not them.
def main(name="impergap", out="doc"):
    runs = f"build/signoff/{name}.sim"
    try:
        data = read_runs(runs)
    except SpiceDataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    plot_temperature(data, out)
    plot_histogram(data, out)
    plot_rejection(data, out)
    plot_loop(data, out)
    plot_startup(data, out)
    plot_noise(data, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
