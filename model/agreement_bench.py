"""Model against the transistor converter on a DC sweep."""

import os

import numpy as np

from measure.codes import conversions, lsb_of
from measure.waveform import read_table

from . import blocks
from .converter import convert, differential
from .spectrum import MeasureError

# Inputs in LSB, each a quarter LSB from a code edge (edges lie at half
# integers), alternately below and above one, on both sides of mid-scale.
# The two near the ends sit outside their edges, where charge lost during a
# conversion pulls the code inward. A missing gain, offset or leakage term of
# more than a quarter LSB flips codes here.
POINTS = [-249.75, -149.25, -76.75, -11.25, 4.25, 63.75, 128.25, 249.75]


def transistor_codes():
    """(inputs in V, codes) of the converter deck run with the agreement points."""
    vvp = blocks.ROOT / "build/rtl/sar_ctrl.vvp"
    if not vvp.is_file():
        raise blocks.SimulationError(f"{vvp}: no such file, run make rtl first")
    points = " ".join(f"k{number}={value}" for number, value in enumerate(POINTS, start=1))
    deck = blocks.compose(blocks.ROOT / "benches/converter.sp", "converter", cells=True,
                          replace={".param k1=": f".param {points}"})
    blocks.simulate(deck)
    vref, vdd = float(blocks.environment("SIGNOFF_VREF")), float(blocks.environment("SIGNOFF_VDD"))
    found = conversions(read_table(deck.parent / "converter.txt"), vref, vdd)
    if len(found) != len(POINTS):
        raise blocks.SimulationError(f"converter: {len(found)} conversions, expected {len(POINTS)}")
    lsb = lsb_of(vref)
    inputs = np.array([conversion.input_lsb * lsb for conversion in found])
    expected = np.array(POINTS) * lsb
    if np.any(np.abs(inputs - expected) > 0.01 * lsb):
        raise blocks.SimulationError("converter: the sampled inputs are not the agreement points")
    return inputs, np.array([conversion.code for conversion in found])


def compare(inputs, model, transistor):
    """Print both codes of each point and return (the worst difference in LSB, the points that differ)."""
    if not (len(inputs) == len(model) == len(transistor)) or not len(inputs):
        raise MeasureError("the model and the transistors gave different numbers of codes")
    lsb = lsb_of(float(blocks.environment("SIGNOFF_VREF")))
    print(" input (LSB)   model  transistors  difference")
    for volts, model_code, transistor_code in zip(inputs, model, transistor):
        print(f"{volts / lsb:12.2f}  {model_code:6d}  {transistor_code:11d}  {model_code - transistor_code:10d}")
    differences = np.abs(np.asarray(model) - np.asarray(transistor))
    return int(differences.max()), int(np.count_nonzero(differences))


def main():
    params = blocks.parameters()
    inputs, transistor = transistor_codes()
    vinp, vinn = differential(inputs)
    model = convert(params, vinp, vinn)
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, model without noise draws")
    worst, differing = compare(inputs, model, transistor)
    print(f"max_code_diff_lsb = {worst}")
    print(f"points_differ = {differing}")


if __name__ == "__main__":
    blocks.run(main)
