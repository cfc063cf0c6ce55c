import sys
from typing import NamedTuple

from measure.spicedata import SpiceDataError, run_command

COLD = -40.0
HOT = 125.0
TOLERANCE = 0.01
LARGEST_STEP = 5.0


class TemperatureCoefficient(NamedTuple):
    tc_ppm: float
    tc_slope_ppm: float


def check_sweep(pairs, cold=COLD, hot=HOT, largest_step=LARGEST_STEP):
    if len(pairs) < 2:
        raise SpiceDataError(f"sweep has {len(pairs)} points, expected at least 2")
    temperatures = [temperature for temperature, _ in pairs]
    for lower, upper in zip(temperatures, temperatures[1:]):
        if upper <= lower:
            raise SpiceDataError(f"temperature does not increase from {lower} to {upper}")
        if upper - lower > largest_step + TOLERANCE:
            raise SpiceDataError(
                f"step from {lower} to {upper} is larger than {largest_step} degrees"
            )
    if temperatures[0] > cold + TOLERANCE:
        raise SpiceDataError(f"sweep starts at {temperatures[0]}, above {cold}")
    if temperatures[-1] < hot - TOLERANCE:
        raise SpiceDataError(f"sweep ends at {temperatures[-1]}, below {hot}")


def box(pairs, cold=COLD, hot=HOT, largest_step=LARGEST_STEP):
    check_sweep(pairs, cold, hot, largest_step)
    references = [reference for _, reference in pairs]
    mean = sum(references) / len(references)
    if mean <= 0:
        raise SpiceDataError(f"mean reference {mean} is not positive")
    span = pairs[-1][0] - pairs[0][0]
    return TemperatureCoefficient(
        tc_ppm=(max(references) - min(references)) / (mean * span) * 1e6,
        tc_slope_ppm=(references[-1] - references[0]) / (mean * span) * 1e6,
    )


def main(arguments=None):
    return run_command("measure.tc", "tc.dat", box, {"tc_ppm": ".4f", "tc_slope_ppm": ".4f"}, arguments)


if __name__ == "__main__":
    sys.exit(main())
