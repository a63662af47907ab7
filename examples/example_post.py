"""Codes of the example deck."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.codes import conversions, lsb_of
from measure.waveform import WaveformError, read_table, signal

POINTS = 3
TABLE = "example.txt"


def level(table, name):
    """The volts of a bench source, which must hold still through the run."""
    values = signal(table, name)
    if np.ptp(values) > 1e-6:
        raise WaveformError(f"{name} moves by {np.ptp(values) * 1e3:.3f} mV")
    return float(values[0])


def report(table):
    """Print each point's code and ideal code, and return how many differ."""
    vref, vdd = level(table, "v(vref_s)"), level(table, "v(dvdd_s)")
    found = conversions(table, vref, vdd)
    if len(found) != POINTS:
        raise WaveformError(f"{len(found)} conversions, expected {POINTS}")
    for number, conversion in enumerate(found, start=1):
        millivolts = conversion.input_lsb * lsb_of(vref) * 1e3
        print(f"point {number}: input {millivolts:8.3f} mV ({conversion.input_lsb:7.2f} LSB),"
              f" code {conversion.code:3d}, ideal {conversion.ideal:3d}")
    misses = sum(conversion.code != conversion.ideal for conversion in found)
    print(f"codes_off = {misses}")
    return misses


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the example deck's codes against the ideal ones.")
    parser.add_argument("table", nargs="?", type=Path, help=f"the deck's {TABLE} (default: the one in $SIGNOFF_DIR)")
    table = parser.parse_args(arguments).table
    if table is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("name the table, or set SIGNOFF_DIR")
        table = Path(os.environ["SIGNOFF_DIR"]) / TABLE
    print(f"example: reading {table}")
    try:
        misses = report(read_table(table))
    except WaveformError as error:
        print(f"example failed: {error}", file=sys.stderr)
        return 2
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
