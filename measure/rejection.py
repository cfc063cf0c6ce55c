import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

from measure.spicedata import SpiceDataError, read_pairs

LOW = 1.0
HIGH = 1e4


class Rejection(NamedTuple):
    psrr_db: float
    psrr_worst_hz: float


def worst_rejection(pairs, low=LOW, high=HIGH):
    if len(pairs) < 2:
        raise SpiceDataError(f"sweep has {len(pairs)} points, expected at least 2")
    for (lower, _), (upper, _) in zip(pairs, pairs[1:]):
        if upper <= lower:
            raise SpiceDataError(f"frequency does not increase from {lower} to {upper}")
    for frequency, gain in pairs:
        if gain <= 0:
            raise SpiceDataError(f"gain {gain} at {frequency} Hz is not positive")
    if pairs[0][0] > low:
        raise SpiceDataError(f"sweep starts at {pairs[0][0]} Hz, above {low} Hz")
    if pairs[-1][0] < high:
        raise SpiceDataError(f"sweep ends at {pairs[-1][0]} Hz, below {high} Hz")

    band = [(frequency, gain) for frequency, gain in pairs if low <= frequency <= high]
    if not band:
        raise SpiceDataError(f"no points from {low} Hz to {high} Hz")
    frequency, gain = max(band, key=lambda point: point[1])
    return Rejection(psrr_db=-20 * math.log10(gain), psrr_worst_hz=frequency)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if arguments:
            path = Path(arguments[0])
        elif "SIGNOFF_DIR" in os.environ:
            path = Path(os.environ["SIGNOFF_DIR"]) / "psrr.dat"
        else:
            raise SpiceDataError("no file given and SIGNOFF_DIR is not set")
        result = worst_rejection(read_pairs(path, minimum_rows=2))
    except SpiceDataError as error:
        print(f"measure.rejection: {error}", file=sys.stderr)
        return 1
    print(f"psrr_db = {result.psrr_db:.4f}")
    print(f"psrr_worst_hz = {result.psrr_worst_hz:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
