import math
import sys
from typing import NamedTuple

from measure.spicedata import SpiceDataError, run_command

LOW = 1.0
HIGH = 1e4


class Rejection(NamedTuple):
    psrr_db: float
    psrr_worst_hz: float


def edge_gain(pairs, frequency):
    for (lower, lower_gain), (upper, upper_gain) in zip(pairs, pairs[1:]):
        if lower <= frequency <= upper:
            share = math.log(frequency / lower) / math.log(upper / lower)
            return math.exp(math.log(lower_gain) + share * math.log(upper_gain / lower_gain))
    raise SpiceDataError(f"{frequency} Hz lies outside the sweep")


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
    # the sweep's grid rarely lands on the band's ends, so both are added by interpolation
    band += [(edge, edge_gain(pairs, edge)) for edge in (low, high)]
    frequency, gain = max(band, key=lambda point: point[1])
    return Rejection(psrr_db=-20 * math.log10(gain), psrr_worst_hz=frequency)


def main(arguments=None):
    return run_command("measure.rejection", "psrr.dat", worst_rejection, {"psrr_db": ".4f", "psrr_worst_hz": ".6g"}, arguments)


if __name__ == "__main__":
    sys.exit(main())
