"""Tests of the power-down pulse measurement."""

import numpy as np
import pytest

from measure import pd_pulse_post
from measure.codes import PERIOD, lsb_of
from measure.waveform import WaveformError, read_table

VREF, VDD = 1.0, 1.2
LSB = lsb_of(VREF)
FRAME = 12 * PERIOD
INPUT = 77 * LSB


def bench_table(path, conversions, power_downs, volts=INPUT, step=4e-9):
    """A table of (instant, code or None) conversions and (assert, release) PD intervals.

    A conversion whose code is None gets no VALID. The top switches are open
    from each instant until its result, or until PD is asserted.
    """
    end = max(instant for instant, _code in conversions) + FRAME
    time = np.arange(0, end, step)
    pd = np.zeros(time.size)
    for asserted, released in power_downs:
        pd[(time >= asserted) & (time < released)] = VDD
    top_en = np.full(time.size, VDD)
    valid = np.zeros(time.size)
    bits = np.zeros((9, time.size))
    for instant, code in conversions:
        stop = min([instant + 10 * PERIOD] + [asserted for asserted, _ in power_downs if asserted > instant])
        top_en[(time >= instant) & (time < stop)] = 0
        if code is None:
            continue
        ready = instant + 10 * PERIOD
        valid[(time >= ready) & (time < ready + PERIOD)] = VDD
        for bit in range(9):
            bits[bit, time >= ready] = VDD * ((code >> bit) & 1)
    names = ["time", "v(vdiff_s)", "v(pd_s)", "v(xadc.xcore.top_en)", "v(valid)"] + [f"v(d{bit})" for bit in range(8, -1, -1)]
    columns = [time, np.full(time.size, volts), pd, top_en, valid] + [bits[bit] for bit in range(8, -1, -1)]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def judge(path):
    return pd_pulse_post.judge(read_table(path), VREF, VDD)


# The bench's own sequence: a wake-up conversion, a pulse in the next cycle 1,
# the restarted conversion, one cut by PD in its bit cycles, and one after.
FIRST, SECOND, CUT, LAST = 4.583e-6, 17.917e-6, 27.917e-6, 37.917e-6
PULSE = (13.958e-6, 14.158e-6)
HELD = (31.0e-6, 34.0e-6)


def test_exact_codes_and_unflagged_cut_pass(tmp_path):
    path = bench_table(tmp_path / "t.txt", [(FIRST, 332), (SECOND, 332), (CUT, None), (LAST, 332)], [PULSE, HELD])
    assert judge(path) == (0, 3, 1)


def test_wrong_code_counts(tmp_path):
    path = bench_table(tmp_path / "t.txt", [(FIRST, 332), (SECOND, 331), (CUT, None), (LAST, 333)], [PULSE, HELD])
    assert judge(path) == (2, 3, 1)


def test_code_is_judged_against_the_input(tmp_path):
    path = bench_table(tmp_path / "t.txt", [(FIRST, 166), (SECOND, 166), (CUT, None), (LAST, 166)], [PULSE, HELD],
                       volts=-89 * LSB)
    assert judge(path) == (0, 3, 1)
    path = bench_table(tmp_path / "u.txt", [(FIRST, 332), (SECOND, 332), (CUT, None), (LAST, 332)], [PULSE, HELD],
                       volts=-89 * LSB)
    assert judge(path) == (3, 3, 1)


def test_valid_after_a_cut_counts(tmp_path):
    # PD is released only after the VALID, so a reader that took the release
    # in place of the assertion would miss it.
    held = (36.0e-6, 43.0e-6)
    path = bench_table(tmp_path / "t.txt", [(FIRST, 332), (SECOND, 332), (CUT, 332), (LAST + 4e-6, 332)], [PULSE, held])
    assert judge(path) == (1, 4, 1)


def test_too_few_codes_fail(tmp_path):
    path = bench_table(tmp_path / "t.txt", [(FIRST, 332), (CUT, None)], [HELD])
    with pytest.raises(WaveformError, match="at least 2"):
        judge(path)


def test_no_cut_fails(tmp_path):
    path = bench_table(tmp_path / "t.txt", [(FIRST, 332), (SECOND, 332), (CUT, 332)], [PULSE])
    with pytest.raises(WaveformError, match="cut no conversion"):
        judge(path)


def test_no_power_down_fails(tmp_path):
    path = bench_table(tmp_path / "t.txt", [(FIRST, 332), (SECOND, 332)], [])
    with pytest.raises(WaveformError, match="never asserted"):
        judge(path)


def test_lost_valid_fails(tmp_path):
    path = bench_table(tmp_path / "t.txt", [(FIRST, 332), (SECOND, None), (CUT, None), (LAST, 332)], [PULSE, HELD])
    with pytest.raises(WaveformError, match="never flagged"):
        judge(path)


def test_missing_and_garbled_files_fail(tmp_path, run_folder):
    with pytest.raises(SystemExit) as raised:
        pd_pulse_post.run(pd_pulse_post.main)
    assert raised.value.code == 2
    path = bench_table(tmp_path / "pd_pulse.txt", [(FIRST, 332), (SECOND, 332), (CUT, None), (LAST, 332)], [PULSE, HELD])
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[2], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as raised:
        pd_pulse_post.run(pd_pulse_post.main)
    assert raised.value.code == 2


def test_main_prints_figures(tmp_path, capsys, run_folder):
    bench_table(tmp_path / "pd_pulse.txt", [(FIRST, 332), (SECOND, 332), (CUT, None), (LAST, 332)], [PULSE, HELD])
    pd_pulse_post.main()
    out = capsys.readouterr().out
    assert "flagged_bad = 0" in out
    assert "flagged_codes = 3" in out
    assert "abandoned_conversions = 1" in out
