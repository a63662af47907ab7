"""Tracking delay of the sampled charge."""

import dataclasses

import numpy as np

from .codes import PERIOD
from .post import load, run
from .waveform import WaveformError, crossings, signal, value_at

# The drivers take the plates one cycle after the instant, and the top
# plate is read 0.75 of a cycle after that.
READ_DELAY = 1.75 * PERIOD
# The input and Vcm are fitted over a window that ends just before the
# instant and taken at the instant from the fit, because the top switch's
# edge kicks the pins and Vcm.
FIT_WINDOW = 100e-9
FIT_GAP = 5e-9
# While the bottom switches still track, the floating top plate follows the
# input with the array's coupling, which is fitted over this window.
FOLLOW_START = 20e-9
FOLLOW_END = 0.4 * PERIOD
# The first frame starts from the operating point, not from plates that a
# frame before it drove, so it is not judged.
WARM_UP = 1
# An input slower than this counts as DC.
DC_SLOPE = 1e3
# A ramp is paired with the DC frame within this of its level.
PAIR_TOLERANCE = 0.01

SIDES = (("p", "v(vinp)", "v(xcore.topp)"), ("n", "v(vinn)", "v(xcore.topn)"))


@dataclasses.dataclass(frozen=True)
class Frame:
    instant: float   # top switches open (s)
    level: float     # input pin at the instant (V)
    slope: float     # input pin slope before the instant (V/s)
    charge: float    # top plate after the drivers took the plates, less Vcm just before the instant (V)
    follow: float    # top plate slope while the bottom plates still track (V/s)


def fit(time, values, start, end, what):
    """(slope, value at time 0) of a line through the values between start and end."""
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 3:
        raise WaveformError(f"fewer than three points of {what} between {start * 1e6:.4f} and {end * 1e6:.4f} us")
    slope, offset = np.polyfit(time[window], values[window], 1)
    return float(slope), float(offset)


def frames(table, vdd, pin, top_plate):
    """One frame for each opening of the top switches."""
    time = signal(table, "time")
    instants = crossings(time, signal(table, "v(xcore.top_en)"), vdd / 2, rising=False)
    if not instants.size:
        raise WaveformError("the top switches never open")
    found = []
    for instant in instants:
        since = time - instant
        before = (-FIT_WINDOW, -FIT_GAP)
        slope, level = fit(since, signal(table, pin), *before, pin)
        _drift, vcm = fit(since, signal(table, "v(xcore.vcm)"), *before, "Vcm")
        follow, _start = fit(since, signal(table, top_plate), FOLLOW_START, FOLLOW_END, top_plate)
        read = float(value_at(time, signal(table, top_plate), instant + READ_DELAY)[0])
        found.append(Frame(instant, level, slope, read - vcm, follow))
    return found


def delays(side_frames):
    """(instant, level, delay in s) of each ramp, against the DC frame at its level.

    The top plate moves by the coupling times any input that the array held
    in place of the ramp's level, so the ramp's charge error over the
    coupling is that input, and the delay is how long before the instant
    the pin passed it.
    """
    steady = [one for one in side_frames if abs(one.slope) < DC_SLOPE]
    ramps = [one for one in side_frames if abs(one.slope) >= DC_SLOPE]
    if not steady:
        raise WaveformError("no DC frame")
    if not ramps:
        raise WaveformError("no ramp frame")
    found = []
    for ramp in ramps:
        coupling = ramp.follow / ramp.slope
        if not 0.1 < coupling < 1.5:
            raise WaveformError(f"the top plate does not follow the input at {ramp.level:.3f} V (coupling {coupling:.3f})")
        reference = min(steady, key=lambda one: abs(one.level - ramp.level))
        if abs(reference.level - ramp.level) > PAIR_TOLERANCE:
            raise WaveformError(f"no DC frame within {PAIR_TOLERANCE * 1e3:.0f} mV of the ramp at {ramp.level:.3f} V")
        held = reference.level - (ramp.charge - reference.charge) / coupling
        found.append((ramp.instant, ramp.level, (ramp.level - held) / ramp.slope))
    return found


def spread(values):
    """The largest difference between any two values."""
    if not values:
        raise WaveformError("no delay to compare")
    return max(values) - min(values)


def differential(found_p, found_n):
    """(instant, delay in s) of each ramp as the comparator sees it, the mean of both sides.

    The comparator sees the difference of the top plates, and VINN falls
    as fast as VINP rises, so the differential input lags by the mean of
    the two sides' delays.
    """
    sides_n = {instant: delay for instant, _level, delay in found_n}
    if sorted(sides_n) != sorted(instant for instant, _level, _delay in found_p):
        raise WaveformError("the two sides' ramps fall at different instants")
    return [(instant, (delay + sides_n[instant]) / 2) for instant, _level, delay in found_p]


def main():
    table, _vref, vdd = load("aperture.txt")
    found = {}
    for side, pin, top_plate in SIDES:
        found[side] = delays(frames(table, vdd, pin, top_plate)[WARM_UP:])
        for _instant, level, delay in found[side]:
            print(f"{side} side at {level:.3f} V: delay {delay * 1e9:.2f} ns")
    both = differential(found["p"], found["n"])
    for (_instant, level, _delay), (_same, delay) in zip(found["p"], both):
        print(f"differential at VINP = {level:.3f} V: delay {delay * 1e9:.2f} ns")

    # Print the figures
    side_delays = {side: [delay for _instant, _level, delay in ramps] for side, ramps in found.items()}
    differential_delays = [delay for _instant, delay in both]
    print(f"delay_p_ns = {np.mean(side_delays['p']) * 1e9:.3f}")
    print(f"delay_n_ns = {np.mean(side_delays['n']) * 1e9:.3f}")
    print(f"delay_spread_ns = {spread(side_delays['p'] + side_delays['n']) * 1e9:.3f}")
    print(f"delay_ns = {np.mean(differential_delays) * 1e9:.3f}")
    print(f"delay_differential_spread_ns = {spread(differential_delays) * 1e9:.3f}")


if __name__ == "__main__":
    run(main)
