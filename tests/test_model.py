"""Tests of the converter model and its measurements."""

import math

import numpy as np
import pytest

from model import blocks
from model.agreement_bench import compare
from model.converter import Parameters, convert, differential, ideal
from model.spectrum import CYCLES, RECORD, MeasureError, code_edges, coherent_sine, linearity, sndr_db, sine_codes

CASES = "tests/cases"
LSB = 2.0 / 512


def codes_at(params, lsb_inputs):
    vinp, vinn = differential(np.asarray(lsb_inputs) * LSB)
    return convert(params, vinp, vinn)


def with_changes(params, **changes):
    values = {field: getattr(params, field) for field in params.__dataclass_fields__}
    values.update(changes)
    return Parameters(**values)


def test_ideal_codes_follow_the_transfer():
    print("model: ideal codes at mid-code inputs and beside edges")
    inputs = np.array([-255.0, -231.0, -0.49, 0.49, 0.51, 64.0, 255.0, -300.0, 300.0])
    expected = [0, 24, 255, 255, 256, 319, 510, 0, 511]
    assert list(codes_at(ideal(), inputs)) == expected


def test_bit0_is_decided():
    inputs = np.arange(-20, 20) + 0.25
    codes = codes_at(ideal(), inputs)
    assert set(codes % 2) == {0, 1}
    assert list(codes) == [math.floor(x + 255.5) for x in inputs]


def test_offset_sign_and_size():
    # A comparator that decides high only above +1 LSB reads every input 1 LSB low
    params = with_changes(ideal(), offset=LSB)
    assert list(codes_at(params, [-100.0, 0.0, 100.0])) == [154, 254, 354]
    params = with_changes(ideal(), offset=-LSB)
    assert list(codes_at(params, [-100.0, 0.0, 100.0])) == [156, 256, 356]


def test_parasitic_scales_the_offset():
    # A parasitic equal to the array halves the top-plate swing, so 0.4 LSB of offset reads as 0.8
    base = ideal()
    params = with_changes(base, offset=0.4 * LSB, parasitic_p=base.caps_p.sum(), parasitic_n=base.caps_n.sum())
    assert list(codes_at(params, [0.0, 50.0])) == [254, 304]
    assert list(codes_at(with_changes(base, offset=0.4 * LSB), [0.0, 50.0])) == [255, 305]


def test_mismatched_msb_moves_the_mid_edge():
    # Bit 8 one unit heavy on the p side: its trial weighs 257 of 512
    base = ideal()
    caps = base.caps_p.copy()
    caps[0] *= 257 / 256
    params = with_changes(base, caps_p=caps)
    edges = code_edges(params)
    dnl, inl = linearity(edges)
    assert abs(dnl[254]) > 0.4
    assert np.max(np.abs(dnl[np.arange(dnl.size) != 254])) < 0.05


def test_ktc_at_temperature():
    params = ideal(temp_c=27.0)
    assert params.ktc(1e-12) == pytest.approx(64.4e-6, rel=0.01)
    assert ideal(temp_c=70.0).ktc(1e-12) > params.ktc(1e-12)


def test_noise_draws_spread_codes():
    params = with_changes(ideal(), comparator_noise=LSB)
    vinp, vinn = differential(np.full(4000, 0.5 * LSB))
    spread = convert(params, vinp, vinn, np.random.default_rng(1)).std()
    assert 0.5 < spread < 1.5
    assert convert(params, vinp, vinn).std() == 0


def test_bad_parameters_fail():
    base = ideal()
    with pytest.raises(ValueError):
        with_changes(base, caps_p=base.caps_p[:9])
    with pytest.raises(ValueError):
        with_changes(base, comparator_noise=float("nan"))
    with pytest.raises(ValueError):
        convert(base, [0.5, float("nan")], [0.5, 0.5])


def test_sndr_of_an_ideal_quantiser():
    print("model: SNDR of the ideal converter")
    value = sndr_db(sine_codes(ideal()), CYCLES)
    assert value == pytest.approx(6.02 * 9 + 1.76 - 1.0, abs=0.4)


def test_sndr_falls_with_amplitude():
    codes = np.floor(coherent_sine(0.5) / LSB + 255.5).astype(int)
    assert sndr_db(codes, CYCLES) == pytest.approx(6.02 * 9 + 1.76 - 1.0 - 6.02, abs=0.6)


def test_sndr_counts_added_noise():
    rng = np.random.default_rng(4)
    exact = coherent_sine(1.0) / LSB + 255.5
    codes = np.clip(np.floor(exact + rng.normal(0, 2.0, RECORD)), 0, 511)
    # Quantisation 1/12 plus 4 LSB^2 of noise
    signal = (0.891 * 256) ** 2 / 2
    assert sndr_db(codes, CYCLES) == pytest.approx(10 * np.log10(signal / (4 + 1 / 12)), abs=0.5)


def test_sndr_refuses_bad_records():
    codes = sine_codes(ideal())
    with pytest.raises(MeasureError):
        sndr_db(codes[:8], CYCLES)
    with pytest.raises(MeasureError):
        sndr_db(np.where(np.arange(codes.size) == 7, np.nan, codes), CYCLES)
    with pytest.raises(MeasureError):
        sndr_db(codes + 600, CYCLES)
    with pytest.raises(MeasureError):
        sndr_db(codes, CYCLES + 2)
    with pytest.raises(MeasureError):
        coherent_sine(1.0, cycles=256)


def test_linearity_of_one_moved_edge():
    edges = (np.arange(1, 512) - 255.5) * LSB
    edges[100] += 0.5 * LSB
    dnl, inl = linearity(edges)
    assert dnl[99] == pytest.approx(0.5, abs=0.01)
    assert dnl[100] == pytest.approx(-0.5, abs=0.01)
    assert inl[100] == pytest.approx(0.5, abs=0.01)
    with pytest.raises(MeasureError):
        linearity(edges[::-1])
    with pytest.raises(MeasureError):
        linearity(edges[:100])


def test_integrated_white_noise():
    frequency = np.logspace(0, 12, 2000)
    density = np.full(frequency.size, 4e-9)
    rms = blocks.integrated_noise(frequency, density, 1e-9)
    assert rms == pytest.approx(math.sqrt(16e-18 / 2e-9), rel=0.03)
    assert blocks.integrated_noise(frequency, density, 4e-9) == pytest.approx(rms / 2, rel=0.03)


def test_integrated_noise_refuses_bad_spectra():
    frequency = np.logspace(0, 12, 200)
    with pytest.raises(blocks.SimulationError):
        blocks.integrated_noise(frequency, np.zeros(200), 1e-9)
    with pytest.raises(blocks.SimulationError):
        blocks.integrated_noise(frequency[::-1], np.ones(200), 1e-9)
    with pytest.raises(blocks.SimulationError):
        blocks.integrated_noise(np.logspace(3, 6, 50), np.ones(50), 1e-9)


def test_input_pair_is_copied():
    text = blocks.input_pair(f"{CASES}/model_pair.spice")
    lines = text.splitlines()
    assert lines[0] == ".subckt input_pair DP DN GP GN S B"
    assert "X1 DP GP S B sg13_lv_nmos w=4u l=0.5u" in lines
    assert "X3 S GN DN B sg13_lv_nmos w=4u l=0.5u" in lines
    assert len(lines) == 6
    assert not any(line.startswith(("X7", "X8", "X9")) for line in lines)


def test_input_pair_needs_a_balanced_pair(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator INP INN\nX1 fp INP tail VSS sg13_lv_nmos w=4u l=0.5u\n.ends\n")
    with pytest.raises(blocks.SimulationError):
        blocks.input_pair(netlist)
    netlist.write_text(".subckt nokit INP INN\n.ends\n")
    with pytest.raises(blocks.SimulationError):
        blocks.input_pair(netlist)


def test_wire_loads():
    assert blocks.wire_loads(f"{CASES}/model_core_loads.spice") == pytest.approx((40e-15, 50e-15))
    with pytest.raises(blocks.SimulationError):
        blocks.wire_loads(f"{CASES}/model_pair.spice")


def test_figures_are_read_strictly():
    log = "noise: start\nalpha = 1.5e-3\nbeta = 2\n"
    assert blocks.figures(log, ["alpha", "beta"], "deck") == {"alpha": 1.5e-3, "beta": 2.0}
    with pytest.raises(blocks.SimulationError):
        blocks.figures(log, ["alpha", "gamma"], "deck")
    with pytest.raises(blocks.SimulationError):
        blocks.figures(log + "alpha = 3\n", ["alpha"], "deck")
    with pytest.raises(blocks.SimulationError):
        blocks.figures("alpha = \n", ["alpha"], "deck")
    with pytest.raises(blocks.SimulationError):
        blocks.figures("alpha = nan\n", ["alpha"], "deck")


def test_compare_in_both_orders(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    inputs = np.array([-10.0, 10.0]) * LSB
    assert compare(inputs, [245, 268], [245, 265]) == 3
    assert compare(inputs, [245, 265], [245, 268]) == 3
    assert compare(inputs, [248, 265], [245, 265]) == 3
    with pytest.raises(MeasureError):
        compare(inputs, [245], [245, 265])


def test_leakage_pulls_the_end_codes_inward():
    # A plate held below Vcm gains charge, so the high end reads low and the low end high
    base = ideal()
    offsets = np.array([-0.5, 0.0, 0.5])
    charge = np.array([2e-15, 0.0, 0.0])
    leaky = with_changes(base, leak_offsets=offsets, leak_p=charge, leak_n=charge)
    edges = (code_edges(leaky) - code_edges(base)) / LSB
    assert edges[509] > 0.2
    assert edges[1] < -0.2
    assert abs(edges[255]) < 0.01
    assert list(codes_at(leaky, [249.9, -249.9])) == [504, 6]
    assert list(codes_at(base, [249.9, -249.9])) == [505, 5]


def test_leakage_curves_mirror_the_n_side():
    values = {"leak_offset_0": -0.5, "leak_offset_1": 0.0, "leak_offset_2": 0.5,
              "leak_p_0": 3.0, "leak_p_1": 2.0, "leak_p_2": 1.0,
              "leak_n_0": 6.0, "leak_n_1": 5.0, "leak_n_2": 4.0}
    offsets, charge_p, charge_n = blocks.leakage_curves(values, 3)
    assert list(offsets) == [-0.5, 0.0, 0.5]
    assert list(charge_p) == [3.0, 2.0, 1.0]
    # the n plate sat at -0.5 V when the p plate sat at +0.5 V
    assert list(charge_n) == [4.0, 5.0, 6.0]
    values["leak_offset_2"] = 0.4
    with pytest.raises(blocks.SimulationError):
        blocks.leakage_curves(values, 3)


def test_bad_leakage_fails():
    with pytest.raises(ValueError):
        with_changes(ideal(), leak_offsets=np.array([0.5, -0.5]))
    with pytest.raises(ValueError):
        with_changes(ideal(), leak_p=np.array([0.0, float("nan")]))
