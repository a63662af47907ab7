"""Input implied by the top-plate residue before each decision."""

import numpy as np

from .codes import BITS, conversions, lsb_of
from .post import load, run
from .waveform import WaveformError, crossings, signal, value_at

# The residue is read this long before each comparator clock edge.
LOOK_BACK = 5e-9


def trial_codes(code):
    """Trial code on the arrays before each decision, bit 8 first."""
    trials = []
    for bit in range(BITS - 1, -1, -1):
        kept = (code >> (bit + 1)) << (bit + 1)
        trials.append(kept | (1 << bit))
    return trials


def implied_inputs(residues, code, input_lsb, vref):
    """Input in LSB that each residue implies, with the arrays' gain taken at bit 8.

    V(TOPP) - V(TOPN) = gain (trial - 255.5 - input) LSB, so the first residue
    gives the gain for the known input and each later one the input it implies.
    """
    lsb = lsb_of(vref)
    trials = np.array(trial_codes(code), dtype=float)
    residues = np.asarray(residues, dtype=float)
    if residues.size != trials.size:
        raise WaveformError(f"{residues.size} residues, expected {trials.size}")
    levels = trials - 2 ** (BITS - 1) + 0.5
    first_level = levels[0] - input_lsb
    if abs(first_level) < 4:
        raise WaveformError("the input lies within 4 LSB of mid-scale, too close to take the gain from bit 8")
    gain = residues[0] / (first_level * lsb)
    if not 0.5 < gain < 1.0:
        raise WaveformError(f"array gain {gain:.3f} from bit 8 is not between 0.5 and 1")
    return levels - residues / (gain * lsb), gain


def residues_of(table, conversion, vdd):
    """Top-plate differences before each comparator clock edge of a conversion."""
    time = signal(table, "time")
    edges = crossings(time, signal(table, "v(xadc.xcore.cmp_clk)"), vdd / 2, rising=True)
    edges = edges[(edges > conversion.instant) & (edges < conversion.ready)]
    if edges.size != BITS:
        raise WaveformError(f"{edges.size} comparator clock edges in the conversion, expected {BITS}")
    plus = value_at(time, signal(table, "v(xadc.xcore.topp)"), edges - LOOK_BACK)
    minus = value_at(time, signal(table, "v(xadc.xcore.topn)"), edges - LOOK_BACK)
    return plus - minus


def main():
    table, vref, vdd = load("residue.txt")
    found = conversions(table, vref, vdd)
    if len(found) != 1:
        raise WaveformError(f"{len(found)} conversions, expected 1")
    conversion = found[0]
    implied, gain = implied_inputs(residues_of(table, conversion, vdd), conversion.code, conversion.input_lsb, vref)
    print(f"input {conversion.input_lsb:.3f} LSB, code {conversion.code}, ideal {conversion.ideal}, array gain {gain:.4f}")
    for bit, value in zip(range(BITS - 1, -1, -1), implied):
        print(f"bit {bit}: implied input {value:9.3f} LSB")
    print(f"residue_drift_lsb = {implied[-1] - conversion.input_lsb:.4f}")


if __name__ == "__main__":
    run(main)
