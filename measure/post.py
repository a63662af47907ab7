"""Shared start of the benches' post scripts."""

import os
import sys
from pathlib import Path

from .codes import conversions, worst_error
from .waveform import WaveformError, read_table


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise WaveformError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def load(file_name):
    """(table, vref, vdd) of the current run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return read_table(Path(folder) / file_name), setting("vref"), setting("vdd")


def run(main):
    """Run a post script's main, turning a bad input into a non-zero exit."""
    try:
        main()
    except WaveformError as error:
        print(f"post failed: {error}", file=sys.stderr)
        sys.exit(2)


def print_conversions(judged):
    for number, conversion in enumerate(judged, start=1):
        print(f"conversion {number:2d} at {conversion.instant * 1e6:8.3f} us: input {conversion.input_lsb:8.2f} LSB,"
              f" code {conversion.code:3d}, ideal {conversion.ideal:3d}, error {conversion.error}")


def judge_codes(file_name, points):
    """Print each conversion and the worst code error, the first after reset included."""
    table, vref, vdd = load(file_name)
    found = conversions(table, vref, vdd)
    if len(found) != points:
        raise WaveformError(f"{len(found)} conversions, expected {points}")
    print_conversions(found)
    print(f"max_error_lsb = {worst_error(found)}")
