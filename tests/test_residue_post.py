"""Tests of the residue measurement."""

import numpy as np
import pytest

from measure import residue_post
from measure.codes import Conversion, lsb_of
from measure.residue_post import implied_inputs, residues_of, trial_codes
from measure.waveform import WaveformError, read_table

VREF, VDD = 1.0, 1.2
LSB = lsb_of(VREF)


def exact_residues(code, input_lsb, gain, drift=None):
    trials = np.array(trial_codes(code), dtype=float)
    inputs = np.full(trials.size, input_lsb) if drift is None else input_lsb + np.asarray(drift)
    return gain * LSB * (trials - 255.5 - inputs)


def test_trial_codes_known_answer():
    assert trial_codes(24) == [256, 128, 64, 32, 16, 24, 28, 26, 25]
    assert trial_codes(477)[0] == 256
    assert trial_codes(477)[-1] == 477


def test_exact_residues_imply_the_input():
    implied, gain = implied_inputs(exact_residues(24, -231.0, 0.93), 24, -231.0, VREF)
    assert gain == pytest.approx(0.93)
    assert implied == pytest.approx(np.full(9, -231.0), abs=1e-9)


def test_lost_charge_moves_the_implied_input():
    drift = [0, 0.5, 0.7, 0.8, 0.8, 0.8, 0.8, 0.8, 0.8]
    implied, _ = implied_inputs(exact_residues(24, -231.0, 0.93, drift), 24, -231.0, VREF)
    assert implied[1] == pytest.approx(-230.5)
    assert implied[-1] == pytest.approx(-230.2)


def test_swapped_plates_fail():
    with pytest.raises(WaveformError, match="gain"):
        implied_inputs(-exact_residues(24, -231.0, 0.93), 24, -231.0, VREF)


def test_halved_gain_is_seen():
    implied, gain = implied_inputs(exact_residues(477, 222.0, 0.6), 477, 222.0, VREF)
    assert gain == pytest.approx(0.6)
    assert implied[-1] == pytest.approx(222.0)


def test_wrong_residue_count_fails():
    with pytest.raises(WaveformError, match="residues"):
        implied_inputs(exact_residues(24, -231.0, 0.93)[:8], 24, -231.0, VREF)


def test_input_near_mid_scale_fails():
    with pytest.raises(WaveformError, match="mid-scale"):
        implied_inputs(exact_residues(256, 0.5, 0.93), 256, 0.5, VREF)


def residue_table(path, edges, plus_level, minus_level):
    time = np.linspace(0, 10e-6, 5001)
    clock = np.zeros(time.size)
    for edge in edges:
        clock[(time >= edge) & (time < edge + 100e-9)] = VDD
    names = ["time", "v(xadc.xcore.cmp_clk)", "v(xadc.xcore.topp)", "v(xadc.xcore.topn)"]
    rows = np.column_stack([time, clock, np.full(time.size, plus_level), np.full(time.size, minus_level)])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_residues_read_before_each_edge(tmp_path):
    edges = 1e-6 + np.arange(9) * 0.8e-6
    residue_table(tmp_path / "residue.txt", edges, 0.52, 0.48)
    conversion = Conversion(0.5e-6, 9.5e-6, -231.0, 24, 24)
    residues = residues_of(read_table(tmp_path / "residue.txt"), conversion, VDD)
    assert residues == pytest.approx(np.full(9, 0.04))


def test_missing_edge_fails(tmp_path):
    edges = 1e-6 + np.arange(8) * 0.8e-6
    residue_table(tmp_path / "residue.txt", edges, 0.52, 0.48)
    conversion = Conversion(0.5e-6, 9.5e-6, -231.0, 24, 24)
    with pytest.raises(WaveformError, match="edges"):
        residues_of(read_table(tmp_path / "residue.txt"), conversion, VDD)


def test_missing_file_fails(tmp_path, run_folder):
    with pytest.raises(WaveformError, match="no such file"):
        residue_post.main()


def conversion_table(path, words, drift=None, step=2e-9):
    """A residue bench table with one conversion a word of (code, input in LSB).

    The comparator clock rises once a cycle from one cycle after each
    sampling instant, and the top plates hold the exact residue before
    each rise, moved by drift (LSB) where given.
    """
    period = 1 / 1.2e6
    frame = 12 * period
    time = np.arange(0, (len(words) + 1) * frame, step)
    columns = {name: np.zeros(time.size) for name in ["v(vdiff_s)", "v(xadc.xcore.cmp_clk)", "v(valid)"]}
    columns["v(xadc.xcore.top_en)"] = np.full(time.size, VDD)
    columns["v(xadc.xcore.topp)"] = np.full(time.size, 0.5)
    columns["v(xadc.xcore.topn)"] = np.full(time.size, 0.5)
    bits = np.zeros((9, time.size))
    for number, (code, input_lsb) in enumerate(words):
        instant = number * frame + 2 * period
        ready = (number + 1) * frame
        columns["v(xadc.xcore.top_en)"][(time >= instant) & (time < ready)] = 0
        columns["v(vdiff_s)"][time >= number * frame] = input_lsb * LSB
        columns["v(valid)"][(time >= ready) & (time < ready + period)] = VDD
        for bit in range(9):
            bits[bit, time >= ready] = VDD * ((code >> bit) & 1)
        residues = exact_residues(code, input_lsb, 0.93, drift)
        for trial, residue in enumerate(residues):
            edge = instant + (trial + 1) * period
            held = (time >= edge - period) & (time < edge)
            columns["v(xadc.xcore.topp)"][held] = 0.5 + residue / 2
            columns["v(xadc.xcore.topn)"][held] = 0.5 - residue / 2
            columns["v(xadc.xcore.cmp_clk)"][(time >= edge) & (time < edge + period / 2)] = VDD
    for bit in range(9):
        columns[f"v(d{bit})"] = bits[bit]
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + list(columns.values()))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_main_reads_the_first_conversion(tmp_path, capsys, run_folder):
    drift = [0, 0.05, 0.1, 0.1, 0.12, 0.12, 0.12, 0.12, 0.13]
    conversion_table(tmp_path / "residue.txt", [(24, -231.0)], drift)
    residue_post.main()
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[0] == "input -231.000 LSB, code 24, ideal 24, array gain 0.9300"
    assert lines[-1] == "residue_drift_lsb = 0.1300"


def test_main_fails_on_a_second_conversion(tmp_path, run_folder):
    conversion_table(tmp_path / "residue.txt", [(24, -231.0), (24, -231.0)])
    with pytest.raises(WaveformError, match="2 conversions, expected 1"):
        residue_post.main()
