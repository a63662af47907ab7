"""Codes of the converter, paired with the inputs that produced them."""

import dataclasses
import math

import numpy as np

from .waveform import WaveformError, crossings, signal, value_at

BITS = 9
PERIOD = 1 / 1.2e6
# DOUT is read this long after VALID rises, inside its one-cycle pulse.
READ_DELAY = PERIOD / 4


@dataclasses.dataclass(frozen=True)
class Conversion:
    instant: float      # sampling instant, top switches opening (s)
    ready: float        # VALID rising (s)
    input_lsb: float    # differential input at the instant (LSB)
    code: int
    ideal: int

    @property
    def error(self):
        return abs(self.code - self.ideal)


def lsb_of(vref):
    return 2 * vref / 2**BITS


def ideal_code(volts, vref):
    """Offset-binary code of a differential input: code D follows D - 1 at (D - 255.5) LSB."""
    code = math.floor(volts / lsb_of(vref) + 2 ** (BITS - 1) - 0.5)
    return min(max(code, 0), 2**BITS - 1)


def logic_level(values, vdd, what):
    """0 or 1 for pin voltages, which must lie within 10 % of a rail."""
    low, high = values < 0.1 * vdd, values > 0.9 * vdd
    if not np.all(low | high):
        raise WaveformError(f"{what} is between the rails ({values.min():.3f} to {values.max():.3f} V)")
    return high.astype(int)


def word_at(table, vdd, when):
    """The code on DOUT8 to DOUT0 at a time."""
    time = signal(table, "time")
    bits = [logic_level(value_at(time, signal(table, f"v(d{bit})"), when), vdd, f"d{bit}")[0]
            for bit in range(BITS - 1, -1, -1)]
    return int("".join(map(str, bits)), 2)


def conversions(table, vref, vdd, top_enable="v(xadc.xcore.top_en)", input_name="v(vdiff_s)"):
    """Every conversion in the table, in order.

    Each VALID pulse is paired with the last sampling instant before it, which
    must lie within one conversion of twelve cycles.
    """
    time = signal(table, "time")
    instants = crossings(time, signal(table, top_enable), vdd / 2, rising=False)
    readies = crossings(time, signal(table, "v(valid)"), vdd / 2, rising=True)
    found = []
    for ready in readies:
        earlier = instants[instants < ready]
        if not earlier.size or ready - earlier[-1] > 12 * PERIOD:
            raise WaveformError(f"VALID at {ready * 1e6:.3f} us has no sampling instant within a conversion before it")
        instant = earlier[-1]
        code = word_at(table, vdd, ready + READ_DELAY)
        volts = float(value_at(time, signal(table, input_name), instant)[0])
        found.append(Conversion(instant, ready, volts / lsb_of(vref), code, ideal_code(volts, vref)))
    return found


def worst_error(judged):
    """The largest |code - ideal| of the conversions."""
    if not judged:
        raise WaveformError("no conversion to judge")
    return max(conversion.error for conversion in judged)
