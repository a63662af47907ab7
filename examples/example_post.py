"""Codes of the example deck."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.codes import conversions, lsb_of, word_at
from measure.waveform import WaveformError, crossings, read_table, signal

POINTS = 3
TABLE = "example.txt"
# DOUT is read again this long before the next release of PD.
LOOK_BACK = 10e-9


def level(table, name):
    """The volts of a bench source, which must hold still through the run."""
    values = signal(table, name)
    if np.ptp(values) > 1e-6:
        raise WaveformError(f"{name} moves by {np.ptp(values) * 1e3:.3f} mV")
    return float(values[0])


def held_until(table, vdd, ready):
    """End of the power-down that follows a VALID: the next release of PD, or the table's end."""
    time, pin = signal(table, "time"), signal(table, "v(pd_s)")
    rises = crossings(time, pin, vdd / 2, rising=True)
    if not np.any(rises > ready):
        raise WaveformError(f"PD never rises after the VALID at {ready * 1e6:.3f} us")
    releases = crossings(time, pin, vdd / 2, rising=False)
    later = releases[releases > rises[rises > ready][0]]
    return later[0] - LOOK_BACK if later.size else time[-1]


def report(table):
    """Print each point's code, ideal code and the code held through power-down, and return the misses."""
    vref, vdd = level(table, "v(vref_s)"), level(table, "v(dvdd_s)")
    found = conversions(table, vref, vdd)
    if len(found) != POINTS:
        raise WaveformError(f"{len(found)} conversions, expected {POINTS}")
    misses = 0
    for number, conversion in enumerate(found, start=1):
        millivolts = conversion.input_lsb * lsb_of(vref) * 1e3
        held = word_at(table, vdd, held_until(table, vdd, conversion.ready))
        print(f"point {number}: input {millivolts:8.3f} mV ({conversion.input_lsb:7.2f} LSB),"
              f" code {conversion.code:3d}, ideal {conversion.ideal:3d}, held through power-down {held:3d}")
        misses += conversion.code != conversion.ideal or held != conversion.code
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
