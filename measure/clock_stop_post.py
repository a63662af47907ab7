"""Code of a conversion whose clock stopped or ran slow."""

import dataclasses

import numpy as np

from .codes import PERIOD, conversions
from .post import load, run
from .residue_post import implied_inputs, residues_of
from .waveform import WaveformError, crossings, signal


@dataclasses.dataclass(frozen=True)
class Result:
    input_lsb: float
    code: int
    ideal: int
    drift_lsb: float    # implied input before the last decision, less the input
    cycle: int          # cycle of the conversion with the longest clock period
    high: float         # its high time (s)
    low: float          # its low time (s)
    period: float       # median clock period (s)

    @property
    def shift(self):
        return self.code - self.ideal


def nominal_time(time, clock, vdd):
    """Time axis on which every clock cycle lasts one nominal period.

    The shared decoder expects a conversion to fit in twelve nominal cycles,
    so each stretched or slow cycle is mapped back onto PERIOD first.
    """
    edges = crossings(time, clock, vdd / 2, rising=True)
    if edges.size < 2:
        raise WaveformError(f"{edges.size} rising clock edges, expected a running clock")
    mapped = edges[0] + PERIOD * np.arange(edges.size)
    knots = np.concatenate(([time[0]], edges, [time[-1]]))
    targets = np.concatenate(([time[0]], mapped, [mapped[-1] + time[-1] - edges[-1]]))
    return np.interp(time, knots, targets)


def longest_cycle(time, clock, vdd, instant):
    """(cycle number, high time, low time, median period) of the longest clock period.

    Cycles are counted from the sampling instant, which opens cycle 2.
    """
    rises = crossings(time, clock, vdd / 2, rising=True)
    falls = crossings(time, clock, vdd / 2, rising=False)
    sample = np.argmin(np.abs(rises - instant))
    if abs(rises[sample] - instant) > PERIOD / 4:
        raise WaveformError(f"no rising clock edge near the sampling instant at {instant * 1e6:.3f} us")
    longest = int(np.argmax(np.diff(rises)))
    start, end = rises[longest], rises[longest + 1]
    fall = falls[(falls > start) & (falls < end)]
    if fall.size != 1:
        raise WaveformError(f"{fall.size} falling clock edges in the longest cycle, expected 1")
    return 2 + longest - sample, fall[0] - start, end - fall[0], np.median(np.diff(rises))


def judge(table, vref, vdd):
    """The second conversion of the table, read on the nominal time axis."""
    time = signal(table, "time")
    clock = signal(table, "v(clk)")
    nominal = dict(table, time=nominal_time(time, clock, vdd))

    # Decode on the nominal axis
    found = conversions(nominal, vref, vdd)
    if len(found) != 2:
        raise WaveformError(f"{len(found)} conversions, expected 2")
    conversion = found[1]

    # Take the drift from the residues
    implied, _gain = implied_inputs(residues_of(nominal, conversion, vdd), conversion.code,
                                    conversion.input_lsb, vref)

    # Find the stop on the real axis
    instant = float(np.interp(conversion.instant, nominal["time"], time))
    cycle, high, low, period = longest_cycle(time, clock, vdd, instant)
    return Result(conversion.input_lsb, conversion.code, conversion.ideal,
                  float(implied[-1] - conversion.input_lsb), int(cycle), float(high), float(low), float(period))


def main():
    table, vref, vdd = load("clock_stop.txt")
    result = judge(table, vref, vdd)
    print(f"clock period {result.period * 1e6:.4f} us (median)")
    print(f"longest clock cycle: cycle {result.cycle}, high {result.high * 1e6:.3f} us, low {result.low * 1e6:.3f} us")
    print(f"input {result.input_lsb:.3f} LSB, code {result.code}, ideal {result.ideal}")
    print(f"clock_stop_drift_lsb = {result.drift_lsb:.4f}")
    print(f"clock_stop_shift_lsb = {result.shift}")
    print(f"clock_stop_error_lsb = {abs(result.shift)}")


if __name__ == "__main__":
    run(main)
