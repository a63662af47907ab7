"""Tests of the example deck's code printout."""

import numpy as np
import pytest

from examples import example_post
from measure.codes import PERIOD, lsb_of

VREF, VDD = 1.0, 1.2
LSB = lsb_of(VREF)


def example_table(path, words, vref=VREF, dvdd=VDD, step=2e-9, pd_rises=True):
    """A table of the example deck with one single conversion a word of (code, input in LSB[, code held]).

    PD is low from each release until 1.3 cycles after its VALID, and DOUT
    changes to the held code, if one is given, halfway through the
    power-down that follows.
    """
    frame = 12 * PERIOD
    spacing = 2 * frame
    time = np.arange(0, (len(words) + 1) * spacing, step)
    top_en = np.full(time.size, VDD)
    valid = np.zeros(time.size)
    pd = np.full(time.size, VDD)
    bits = np.zeros((9, time.size))
    vdiff = np.full(time.size, 0.9)
    for number, (code, lsbs, *held) in enumerate(words):
        start = number * spacing
        instant = start + 2 * PERIOD
        asleep = start + frame + 1.3 * PERIOD
        pd[(time >= start) & (time < (asleep if pd_rises else time[-1] + 1))] = 0
        top_en[(time >= instant) & (time < start + frame)] = 0
        vdiff[(time >= instant - 0.2 * PERIOD) & (time < instant + 5 * PERIOD)] = lsbs * LSB
        valid[(time >= start + frame) & (time < start + frame + PERIOD)] = VDD
        for bit in range(9):
            bits[bit, time >= start + frame] = VDD * ((code >> bit) & 1)
        if held:
            middle = (asleep + start + spacing) / 2
            for bit in range(9):
                bits[bit, time >= middle] = VDD * ((held[0] >> bit) & 1)
    names = ["time", "v(vdiff_s)", "v(vref_s)", "v(dvdd_s)", "v(pd_s)", "v(xadc.xcore.top_en)", "v(valid)"]
    names += [f"v(d{bit})" for bit in range(8, -1, -1)]
    vref_column = vref(time) if callable(vref) else np.full(time.size, vref)
    columns = [time, vdiff, vref_column, np.full(time.size, dvdd), pd, top_en, valid]
    columns += [bits[bit] for bit in range(8, -1, -1)]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_exact_codes_pass(tmp_path, capsys):
    table = example_table(tmp_path / "example.txt", [(68, -187), (261, 6), (429, 174)])
    assert example_post.main([str(table)]) == 0
    out = capsys.readouterr().out
    assert "point 1: input -730.469 mV (-187.00 LSB), code  68, ideal  68, held through power-down  68" in out
    assert "point 3: input  679.688 mV ( 174.00 LSB), code 429, ideal 429, held through power-down 429" in out
    assert "codes_off = 0" in out


@pytest.mark.parametrize("words", [[(68, -187), (262, 6), (429, 174)], [(429, 174), (262, 6), (68, -187)]])
def test_one_code_off_fails_in_either_order(tmp_path, capsys, words):
    table = example_table(tmp_path / "example.txt", words)
    assert example_post.main([str(table)]) == 1
    assert "codes_off = 1" in capsys.readouterr().out


def test_ideal_follows_the_reference(tmp_path, capsys):
    # At half the reference the same volts are twice as many LSB.
    table = example_table(tmp_path / "example.txt", [(68, -187), (261, 6), (429, 174)], vref=VREF / 2)
    assert example_post.main([str(table)]) == 1
    out = capsys.readouterr().out
    assert "ideal 267" in out
    assert "codes_off = 3" in out


def test_swapped_bits_are_caught(tmp_path, capsys):
    # 68 is 001000100, and with bits 8 and 2 swapped it reads 320.
    table = example_table(tmp_path / "example.txt", [(320, -187), (261, 6), (429, 174)])
    assert example_post.main([str(table)]) == 1
    assert "code 320, ideal  68" in capsys.readouterr().out


def test_too_few_conversions_fail(tmp_path, capsys):
    table = example_table(tmp_path / "example.txt", [(68, -187), (261, 6)])
    assert example_post.main([str(table)]) == 2
    assert "2 conversions, expected 3" in capsys.readouterr().err


def test_moving_reference_fails(tmp_path, capsys):
    table = example_table(tmp_path / "example.txt", [(68, -187), (261, 6), (429, 174)],
                          vref=lambda time: VREF + 0.01 * (time > 5e-6))
    assert example_post.main([str(table)]) == 2
    assert "v(vref_s) moves" in capsys.readouterr().err


def test_missing_and_garbled_tables_fail(tmp_path, capsys):
    assert example_post.main([str(tmp_path / "absent.txt")]) == 2
    garbled = example_table(tmp_path / "example.txt", [(68, -187), (261, 6), (429, 174)])
    lines = garbled.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    assert example_post.main([str(garbled)]) == 2
    err = capsys.readouterr().err
    assert "no such file" in err
    assert "not a number" in err


def test_table_from_the_run_folder(run_folder, capsys):
    example_table(run_folder / "example.txt", [(68, -187), (261, 6), (429, 174)])
    assert example_post.main([]) == 0
    assert f"reading {run_folder / 'example.txt'}" in capsys.readouterr().out


def test_no_table_and_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        example_post.main([])
    assert stop.value.code == 2


@pytest.mark.parametrize("words", [[(68, -187, 69), (261, 6), (429, 174)], [(68, -187), (261, 6), (429, 174, 428)]])
def test_code_lost_in_power_down_fails(tmp_path, capsys, words):
    table = example_table(tmp_path / "example.txt", words)
    assert example_post.main([str(table)]) == 1
    out = capsys.readouterr().out
    assert "codes_off = 1" in out
    assert "held through power-down  69" in out or "held through power-down 428" in out


def test_no_power_down_after_a_conversion_fails(tmp_path, capsys):
    table = example_table(tmp_path / "example.txt", [(68, -187), (261, 6), (429, 174)], pd_rises=False)
    assert example_post.main([str(table)]) == 2
    assert "PD never rises after the VALID" in capsys.readouterr().err
