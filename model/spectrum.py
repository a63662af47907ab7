"""SNDR and linearity of converter codes."""

import math

import numpy as np

from .converter import BITS, convert, differential

SAMPLE_RATE = 100e3
RECORD = 4096
# Prime, so every sample of the record falls on a different phase
CYCLES = 257
LEVEL_DBFS = -1.0


class MeasureError(Exception):
    """Codes that cannot be measured."""


def coherent_sine(vref, cycles=CYCLES, record=RECORD, level_dbfs=LEVEL_DBFS):
    """Differential input of a coherent sine at the sampling instants (V)."""
    if record < 2 * cycles or math.gcd(cycles, record) != 1:
        raise MeasureError(f"{cycles} cycles in {record} samples is not a coherent record")
    amplitude = vref * 10 ** (level_dbfs / 20)
    phase = 2 * np.pi * cycles * np.arange(record) / record
    # A small start phase keeps samples off the exact zero crossings
    return amplitude * np.sin(phase + 0.1)


def sndr_db(codes, cycles):
    """SNDR of a coherent record of codes, every bin but DC and the signal counting as noise."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise MeasureError("the record needs at least 16 codes")
    if not np.all(np.isfinite(codes)) or np.any(codes < 0) or np.any(codes > 2**BITS - 1):
        raise MeasureError("a code is not finite or lies outside 0 to 511")
    if not 0 < cycles < codes.size / 2:
        raise MeasureError(f"{cycles} cycles does not fit a record of {codes.size}")
    power = power_spectrum(codes)
    if int(np.argmax(power[1:])) + 1 != cycles:
        raise MeasureError(f"the largest bin is {int(np.argmax(power[1:])) + 1}, not the signal's {cycles}")
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise MeasureError("the record has no noise or distortion at all")
    return 10 * np.log10(signal / rest)


def power_spectrum(codes):
    """Power of each FFT bin of a record of codes, its mean removed."""
    codes = np.asarray(codes, dtype=float)
    return np.abs(np.fft.rfft(codes - codes.mean())) ** 2


def sine_codes(params, rng=None, cycles=CYCLES, record=RECORD):
    """Model codes of the -1 dBFS coherent sine."""
    vinp, vinn = differential(coherent_sine(params.vref, cycles, record))
    return convert(params, vinp, vinn, rng)


def code_edges(params, iterations=40):
    """Input at which each code k (1 to 511) first appears, by bisection without noise (V)."""
    lsb = 2 * params.vref / 2**BITS
    codes = np.arange(1, 2**BITS)
    low = np.full(codes.size, -params.vref - 4 * lsb)
    high = np.full(codes.size, params.vref + 4 * lsb)
    for _ in range(iterations):
        middle = (low + high) / 2
        vinp, vinn = differential(middle)
        reached = convert(params, vinp, vinn) >= codes
        high = np.where(reached, middle, high)
        low = np.where(reached, low, middle)
    return (low + high) / 2


def linearity(edges):
    """(DNL of codes 1 to 510, INL of edges 1 to 511) in LSB, INL about the end-point line."""
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (2**BITS - 1,) or not np.all(np.isfinite(edges)):
        raise MeasureError(f"expected {2**BITS - 1} finite code edges")
    widths = np.diff(edges)
    if np.any(widths < 0):
        raise MeasureError("code edges are not in order")
    lsb = (edges[-1] - edges[0]) / (edges.size - 1)
    if lsb <= 0:
        raise MeasureError("the code edges span no range")
    dnl = widths / lsb - 1
    line = edges[0] + lsb * np.arange(edges.size)
    inl = (edges - line) / lsb
    return dnl, inl
