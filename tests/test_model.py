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


def test_wire_lines_are_copied():
    print("model: wire-load lines copied from a core")
    lines = blocks.wire_lines(["vcm", "topp"], f"{CASES}/model_core_loads.spice")
    assert lines == "cw_vcm VCM VSS 30f\ncw_topp TOPP VSS 40f\n"
    with pytest.raises(blocks.SimulationError):
        blocks.wire_lines(["topp", "bp8"], f"{CASES}/model_core_loads.spice")
    with pytest.raises(blocks.SimulationError):
        blocks.wire_lines(["topp"], f"{CASES}/model_core_twice.spice")


def test_leakage_deck_nets_are_in_the_core():
    # Every net that takes a load from sar_core is a net of the deck
    lines = blocks.wire_lines(blocks.LEAKAGE_NETS)
    deck = (blocks.ROOT / "benches/model/leakage.sp").read_text().lower()
    assert len(lines.splitlines()) == len(blocks.LEAKAGE_NETS) == 26
    assert ".include wires.spice" in deck
    for net in blocks.LEAKAGE_NETS:
        assert f" {net} " in deck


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
    assert compare(inputs, [245, 268], [245, 265]) == (3, 1)
    assert compare(inputs, [245, 265], [245, 268]) == (3, 1)
    assert compare(inputs, [248, 265], [245, 265]) == (3, 1)
    assert compare(inputs, [246, 264], [245, 265]) == (1, 2)
    assert compare(inputs, [245, 265], [245, 265]) == (0, 0)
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


def leakage_values(offsets_p, offsets_n, drift_p, drift_n):
    values = {}
    for index in range(len(offsets_p)):
        values[f"leak_offset_p_{index}"] = offsets_p[index]
        values[f"leak_offset_n_{index}"] = offsets_n[index]
        values[f"drift_p_{index}"] = drift_p[index]
        values[f"drift_n_{index}"] = drift_n[index]
    return values


def test_leakage_curves_mirror_the_n_side():
    print("model: leakage curves from the deck's drifts")
    values = leakage_values([-0.5, 0.0, 0.5], [0.5, 0.0, -0.5], [3e-3, 2e-3, 1e-3], [6e-3, 5e-3, 4e-3])
    offsets, charge_p, charge_n = blocks.leakage_curves(values, 3, 1e-12, 2e-12)
    assert offsets == pytest.approx([-0.5, 0.0, 0.5])
    # Each drift counts at its own plate's total
    assert charge_p == pytest.approx([3e-15, 2e-15, 1e-15])
    # The n plate sat at -0.5 V when the p plate sat at +0.5 V
    assert charge_n == pytest.approx([8e-15, 10e-15, 12e-15])


def test_leakage_curves_read_the_n_side_at_the_p_offsets():
    # The n plate landed 20 mV short of the p plate on both ends
    values = leakage_values([-0.5, 0.0, 0.5], [0.48, 0.0, -0.48], [0.0, 0.0, 0.0], [2e-3, 1e-3, 0.0])
    offsets, charge_p, charge_n = blocks.leakage_curves(values, 3, 1e-12, 1e-12)
    assert charge_n == pytest.approx([0.0, 1e-15, 2e-15])
    values = leakage_values([-0.48, 0.0, 0.48], [0.5, 0.0, -0.5], [0.0, 0.0, 0.0], [2e-3, 1e-3, 0.0])
    offsets, charge_p, charge_n = blocks.leakage_curves(values, 3, 1e-12, 1e-12)
    assert offsets == pytest.approx([-0.48, 0.0, 0.48])
    assert charge_n == pytest.approx([0.04e-15, 1e-15, 1.96e-15])


def test_bad_leakage_curves_fail():
    good = ([-0.5, 0.0, 0.5], [0.5, 0.0, -0.5], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0])
    blocks.leakage_curves(leakage_values(*good), 3, 1e-12, 1e-12)
    # p offsets that fall, n offsets that rise, n offsets that do not mirror
    for offsets_p, offsets_n in (([0.5, 0.0, -0.5], [0.5, 0.0, -0.5]),
                                 ([-0.5, 0.0, 0.5], [-0.5, 0.0, 0.5]),
                                 ([-0.5, 0.0, 0.5], [0.5, 0.2, -0.5])):
        with pytest.raises(blocks.SimulationError):
            blocks.leakage_curves(leakage_values(offsets_p, offsets_n, *good[2:]), 3, 1e-12, 1e-12)
    with pytest.raises(blocks.SimulationError):
        blocks.leakage_curves(leakage_values(*good), 3, 0.0, 1e-12)
    with pytest.raises(KeyError):
        blocks.leakage_curves(leakage_values(*good), 4, 1e-12, 1e-12)


def test_bad_leakage_fails():
    with pytest.raises(ValueError):
        with_changes(ideal(), leak_offsets=np.array([0.5, -0.5]))
    with pytest.raises(ValueError):
        with_changes(ideal(), leak_p=np.array([0.0, float("nan")]))


def test_agreement_points_sit_a_quarter_lsb_from_edges():
    from model.agreement_bench import POINTS
    distances = [point - (math.floor(point + 0.5) - 0.5) for point in POINTS]
    # 0.25 above the edge below, or 0.75 above it, which is 0.25 below the next
    assert all(min(abs(distance - 0.25), abs(distance - 0.75)) < 1e-9 for distance in distances)
    sides = ["above" if abs(distance - 0.25) < 1e-9 else "below" for distance in distances]
    assert sides == ["below", "above"] * 4
    assert POINTS[0] < -240 and POINTS[-1] > 240


def write_noise_table(path, gain, output):
    frequency = np.logspace(1, 11, 50)
    rows = np.column_stack([frequency, np.full(50, output), np.full(50, output / gain)])
    np.savetxt(path, rows, header="frequency onoise_spectrum inoise_spectrum", comments="")
    return path


def test_window_density_averages_before_referring(tmp_path):
    low = write_noise_table(tmp_path / "a.txt", 2.0, 2e-9)
    high = write_noise_table(tmp_path / "b.txt", 4.0, 4e-9)
    # sqrt of the mean output power (1e-17) over the mean gain (3)
    for paths in ([low, high], [high, low]):
        frequency, density = blocks.window_density(paths)
        assert density == pytest.approx(np.full(50, math.sqrt(1e-17) / 3), rel=1e-6)
    assert blocks.window_density([low])[1] == pytest.approx(np.full(50, 1e-9), rel=1e-6)


def test_window_density_refuses_bad_tables(tmp_path):
    good = write_noise_table(tmp_path / "a.txt", 2.0, 2e-9)
    with pytest.raises(blocks.SimulationError):
        blocks.window_density([good, tmp_path / "missing.txt"])
    (tmp_path / "bad.txt").write_text("frequency onoise_spectrum inoise_spectrum\n1 2 x\n")
    with pytest.raises(blocks.SimulationError):
        blocks.window_density([good, tmp_path / "bad.txt"])
    (tmp_path / "short.txt").write_text("frequency onoise_spectrum inoise_spectrum\n1 2 3\n2 2 3\n")
    with pytest.raises(blocks.SimulationError):
        blocks.window_density([good, tmp_path / "short.txt"])


def test_msb_weight_of_each_side():
    # With complementary switching a heavy bit 8 on either side moves the mid edge up,
    # so a heavy p side and a light n side cancel, and only a model that reads each
    # side's own array sees that
    base = ideal()
    heavy, light = base.caps_p.copy(), base.caps_n.copy()
    heavy[0] *= 257 / 256
    light[0] *= 255 / 256

    def mid_shift(params):
        return (code_edges(params)[255] - code_edges(base)[255]) / LSB

    assert mid_shift(with_changes(base, caps_p=heavy)) == pytest.approx(0.25, abs=0.01)
    assert mid_shift(with_changes(base, caps_n=heavy)) == pytest.approx(0.25, abs=0.01)
    assert mid_shift(with_changes(base, caps_n=light)) == pytest.approx(-0.25, abs=0.01)
    assert mid_shift(with_changes(base, caps_p=heavy, caps_n=light)) == pytest.approx(0.0, abs=0.01)


def test_ktc_spreads_codes():
    # 1 fF plates: kT/C of 2 mV a side, 2.9 mV differential, 0.74 LSB at unity array gain
    base = ideal()
    params = with_changes(base, parasitic_p=0.0, parasitic_n=0.0,
                          caps_p=base.caps_p * 1e-15 / base.caps_p.sum(),
                          caps_n=base.caps_n * 1e-15 / base.caps_n.sum())
    vinp, vinn = differential(np.full(20000, 0.0))
    codes = convert(params, vinp, vinn, np.random.default_rng(2))
    expected = math.sqrt(2 * params.ktc(1e-15) ** 2) / LSB
    assert codes.std() == pytest.approx(math.sqrt(expected ** 2 + 1 / 12), rel=0.1)


def test_comparator_noise_size():
    # Bit 8 decides at 0.5 LSB, so at 1 LSB the code reaches 256 with probability Phi(0.5 LSB / sigma)
    vinp, vinn = differential(np.full(20000, 1.0 * LSB))
    for sigma, probability in ((0.25, 0.977), (0.5, 0.841), (1.0, 0.691)):
        params = with_changes(ideal(), comparator_noise=sigma * LSB)
        codes = convert(params, vinp, vinn, np.random.default_rng(3))
        assert np.mean(codes >= 256) == pytest.approx(probability, abs=0.02)


def test_sndr_counts_harmonics():
    # A third harmonic 40 dB down dominates the quantisation noise of 9 bits
    phase = 2 * np.pi * CYCLES * np.arange(RECORD) / RECORD + 0.1
    amplitude = 0.891 * 256
    exact = amplitude * np.sin(phase) + amplitude * 0.01 * np.sin(3 * phase) + 255.5
    codes = np.floor(exact).astype(int)
    distortion = (amplitude * 0.01) ** 2 / 2
    expected = 10 * np.log10((amplitude ** 2 / 2) / (distortion + 1 / 12))
    assert sndr_db(codes, CYCLES) == pytest.approx(expected, abs=0.3)


def test_leakage_counts_each_cycle():
    # Charge q a cycle for 9.5 cycles before bit 0's decision, which sets the edge of code 257
    base = ideal()
    charge = 0.2 * LSB * base.caps_n.sum() / 9.5
    offsets = np.array([-1.0, 1.0])
    for side, sign in (("leak_n", -1), ("leak_p", 1)):
        params = with_changes(base, leak_offsets=offsets, **{side: np.full(2, charge)})
        shift = (code_edges(params)[256] - code_edges(base)[256]) / LSB
        assert shift == pytest.approx(sign * 0.2, abs=0.01)
        # Bit 8 decides after 1.5 cycles
        shift = (code_edges(params)[255] - code_edges(base)[255]) / LSB
        assert shift == pytest.approx(sign * 0.2 * 1.5 / 9.5, abs=0.005)


def block_results(monkeypatch, leakage_runs):
    """Stand the block decks in with fixed results, and count the leakage deck's runs."""
    caps = ideal().caps_p
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    monkeypatch.setattr(blocks, "capacitances", lambda: (caps, caps.copy(), 90e-15, 91e-15))
    monkeypatch.setattr(blocks, "offset", lambda: -0.4e-3)
    monkeypatch.setattr(blocks, "noise", lambda: (0.17e-3, 1.6e-9))

    def leakage(total_p, total_n):
        leakage_runs.append((total_p, total_n))
        return np.array([-0.5, 0.5]), np.array([0.2e-15, -0.1e-15]), np.array([0.1e-15, -0.2e-15])
    monkeypatch.setattr(blocks, "leakage", leakage)


def test_parameters_with_leakage(monkeypatch):
    runs = []
    block_results(monkeypatch, runs)
    params = blocks.parameters()
    assert len(runs) == 1 and runs[0][0] == pytest.approx(params.total_p)
    assert params.leak_p[0] == pytest.approx(0.2e-15) and params.leak_n[-1] == pytest.approx(-0.2e-15)
    assert params.offset == pytest.approx(-0.4e-3) and params.parasitic_n == pytest.approx(91e-15)


def test_parameters_without_leakage_skip_its_deck(monkeypatch):
    runs = []
    block_results(monkeypatch, runs)
    params = blocks.parameters(with_leakage=False)
    assert runs == []
    assert np.all(params.leak_p == 0) and np.all(params.leak_n == 0)
    assert params.drift(0.4, -0.4, 9) == (0.0, 0.0)
    assert params.comparator_noise == pytest.approx(0.17e-3) and params.temp_c == 70
