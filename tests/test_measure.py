"""Tests of the converter's measurements."""

import re

import numpy as np
import pytest

from measure import codes, post, wakeup_post
from measure.codes import Conversion, conversions, ideal_code, lsb_of, worst_error
from measure.waveform import WaveformError, crossings, read_table

VREF, VDD = 1.0, 1.2
PERIOD = codes.PERIOD
LSB = lsb_of(VREF)


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def converter_table(path, words, step=2e-9, extra=None):
    """A bench table with one conversion a word of (code, input in volts).

    The input is held at its value only while the top switches are open, so a
    reader that took the wrong edge of TOP_EN would see another input. A word
    of None leaves its frame idle. extra(time) may give more columns as
    {name: values}.
    """
    frame = 12 * PERIOD
    time = np.arange(0, (len(words) + 1) * frame, step)
    top_en = np.full(time.size, VDD)
    valid = np.zeros(time.size)
    bits = np.zeros((9, time.size))
    vdiff = np.full(time.size, -0.7)
    for number, word in enumerate(words):
        if word is None:
            continue
        code, volts = word
        start = number * frame
        instant = start + 2 * PERIOD
        ready = start + frame
        top_en[(time >= instant) & (time < start + frame)] = 0
        vdiff[(time >= instant - 0.2 * PERIOD) & (time < instant + 5 * PERIOD)] = volts
        valid[(time >= ready) & (time < ready + PERIOD)] = VDD
        for bit in range(9):
            bits[bit, time >= ready] = VDD * ((code >> bit) & 1)
    names = ["time", "v(vdiff_s)", "v(xadc.xcore.top_en)", "v(valid)"] + [f"v(d{bit})" for bit in range(8, -1, -1)]
    columns = [time, vdiff, top_en, valid] + [bits[bit] for bit in range(8, -1, -1)]
    for name, values in (extra(time) if extra else {}).items():
        names.append(name)
        columns.append(values)
    write_table(path, names, columns)


def test_ideal_code_known_answers():
    assert LSB == pytest.approx(3.90625e-3)
    assert ideal_code(0.0, VREF) == 255
    assert ideal_code(100 * LSB, VREF) == 355
    assert ideal_code(-200 * LSB, VREF) == 55
    assert ideal_code(0.6 * LSB, VREF) == 256
    assert ideal_code(0.4 * LSB, VREF) == 255
    assert ideal_code(-0.6 * LSB, VREF) == 254
    assert ideal_code(-300 * LSB, VREF) == 0
    assert ideal_code(300 * LSB, VREF) == 511


def test_codes_and_inputs_are_paired(tmp_path):
    words = [(24, -231 * LSB), (256, 1 * LSB), (1, -254 * LSB), (511, 255.8 * LSB), (300, 40 * LSB)]
    converter_table(tmp_path / "table.txt", words)
    found = conversions(read_table(tmp_path / "table.txt"), VREF, VDD)
    assert [one.code for one in found] == [24, 256, 1, 511, 300]
    assert [one.ideal for one in found] == [24, 256, 1, 511, 295]
    assert [one.error for one in found] == [0, 0, 0, 0, 5]
    assert found[0].input_lsb == pytest.approx(-231, abs=1e-6)
    assert found[1].instant == pytest.approx(12 * PERIOD + 2 * PERIOD, abs=3e-9)


def test_worst_error_in_both_orders():
    low = Conversion(0, 1, 0.0, 255, 255)
    high = Conversion(2, 3, 0.0, 258, 255)
    assert worst_error([low, high]) == 3
    assert worst_error([high, low]) == 3
    with pytest.raises(WaveformError):
        worst_error([])


def test_crossing_edges_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(crossings(time, values, 0.25, rising=True)) == pytest.approx([0.25, 2.25])
    assert list(crossings(time, values, 0.25, rising=False)) == pytest.approx([1.75])


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(valid)\n0 0\n1e-9 1.2\n2e-9 x\n")
    with pytest.raises(WaveformError):
        read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(valid)\n0 0\n1e-9\n2e-9 0\n")
    with pytest.raises(WaveformError):
        read_table(short)


def test_bit_between_rails_fails(tmp_path):
    converter_table(tmp_path / "table.txt", [(100, -155 * LSB)])
    table = read_table(tmp_path / "table.txt")
    table["v(d3)"] = np.where(table["v(d3)"] > 0, 0.6, 0.0) + 0.6 * (table["v(d3)"] == 0)
    with pytest.raises(WaveformError):
        conversions(table, VREF, VDD)


def test_valid_without_instant_fails(tmp_path):
    converter_table(tmp_path / "table.txt", [(100, -155 * LSB)])
    table = read_table(tmp_path / "table.txt")
    table["v(xadc.xcore.top_en)"] = np.full(table["time"].size, VDD)
    with pytest.raises(WaveformError):
        conversions(table, VREF, VDD)


def test_judge_counts_conversions(tmp_path, monkeypatch, capsys, run_folder):
    converter_table(tmp_path / "converter.txt", [(24, -231 * LSB), (57, -197 * LSB)])
    post.judge_codes("converter.txt", points=2)
    out = capsys.readouterr().out
    assert "conversion  1 at" in out and "code  24, ideal  24, error 0" in out
    assert out.strip().endswith("max_error_lsb = 1")
    with pytest.raises(WaveformError):
        post.judge_codes("converter.txt", points=3)
    with pytest.raises(WaveformError):
        post.judge_codes("converter.txt", points=1)
    monkeypatch.delenv("SIGNOFF_VREF")
    with pytest.raises(WaveformError):
        post.judge_codes("converter.txt", points=2)


def test_judge_takes_the_worst_from_the_first_conversion(tmp_path, capsys, run_folder):
    converter_table(tmp_path / "converter.txt", [(27, -231 * LSB), (58, -197 * LSB)])
    post.judge_codes("converter.txt", points=2)
    assert capsys.readouterr().out.strip().endswith("max_error_lsb = 3")


def test_wake_time_takes_first_code_near_the_settled_one():
    def series(codes_in_order):
        return [Conversion(1e-5 * (number + 1), 1e-5 * (number + 1.8), 0.0, code, 0)
                for number, code in enumerate(codes_in_order)]

    assert wakeup_post.wake_time(series([140, 142]), 0.0) == pytest.approx(1e-5)
    assert wakeup_post.wake_time(series([144, 142]), 0.0) == pytest.approx(1e-5)
    assert wakeup_post.wake_time(series([139, 142]), 0.0) == pytest.approx(2e-5)
    assert wakeup_post.wake_time(series([145, 142]), 0.0) == pytest.approx(2e-5)
    assert wakeup_post.wake_time(series([139, 142]), 0.5e-5) == pytest.approx(1.5e-5)
    assert wakeup_post.wake_time(series([100, 140, 150]), 0.0) == pytest.approx(2e-5)
    with pytest.raises(WaveformError):
        wakeup_post.wake_time(series([142]), 0.0)
    with pytest.raises(WaveformError):
        wakeup_post.wake_time([], 0.0)


# Supply currents of the synthetic wake-up tables (A)
ACTIVE_AVDD = 2e-6
ACTIVE_VREF = 1e-6
IDLE_VREF = 1e-9
TAIL_AVDD = 100e-9


def wakeup_table(path, episodes, duty=None, gaps=(1, 1, 1)):
    """One wake-up episode of two conversions for each (codes, Vcm error in volts) pair, then three duty-cycled periods.

    PD is asserted half a cycle after each episode's second VALID and
    released a cycle later, half a cycle before the next instant. Vcm sits
    at VSS while PD is asserted.

    RATE0 rises during the last episode's second conversion. Each duty
    period is (code, input in LSB, Vcm error in volts, idle AVDD current,
    active AVDD current), and its conversion follows gaps[k] idle frames.
    The core wakes four cycles before that frame. From the VALID that
    starts a period, AVDD draws TAIL_AVDD for a cycle and then the period's
    idle current, VREF draws IDLE_VREF, and Vcm sits at VSS. From 20 ns
    after the wake both draw their active currents and Vcm sits at the
    settled level plus the period's error. The default periods repeat the
    last settled conversion with no error.
    """
    frame = 12 * PERIOD
    last_code = episodes[-1][0][-1]
    duty = duty or [(last_code, last_code - 255, 0.0, 2e-9, ACTIVE_AVDD)] * 3
    words = [(code, (code - 255) * LSB) for codes_in_order, _error in episodes for code in codes_in_order]
    releases = [1.5 * PERIOD + 2 * number * frame for number in range(len(episodes))]
    settled_end = len(words) * frame
    vcm_settled = 0.5 + episodes[-1][1]

    # Place the duty conversions after their idle frames
    starts = []
    for gap, (code, input_lsb, *_rest) in zip(gaps, duty):
        words += [None] * gap
        starts.append(len(words) * frame)
        words.append((code, input_lsb * LSB))

    def extra(time):
        pd = time < releases[0]
        vcm = np.zeros(time.size)
        for number, (_codes, error) in enumerate(episodes):
            if number:
                pd |= (time >= releases[number] - PERIOD) & (time < releases[number])
            vcm[(time >= releases[number]) & (time < releases[number] + 2 * frame - PERIOD)] = 0.5 + error
        vcm_pd = np.where(pd, VDD, 0.0)
        avdd, vref = np.full(time.size, ACTIVE_AVDD), np.full(time.size, ACTIVE_VREF)

        # Power the core down between the duty conversions
        period_start = settled_end
        for start, (_code, _input, error, idle, active) in zip(starts, duty):
            wake, end = start - 4 * PERIOD, start + frame
            down = (time >= period_start) & (time < wake)
            vcm_pd[down] = VDD
            vcm[down] = 0.0
            vcm[(time >= wake) & (time < end)] = vcm_settled + error
            avdd[(time >= period_start) & (time < end)] = TAIL_AVDD
            avdd[(time >= period_start + PERIOD) & (time < end)] = idle
            avdd[(time >= wake + 20e-9) & (time < end)] = active
            vref[(time >= period_start) & (time < wake + 20e-9)] = IDLE_VREF
            period_start = end

        return {"v(pd_s)": np.where(pd, VDD, 0.0), "v(xadc.xcore.vcm)": vcm,
                "v(rate0_s)": np.where(time >= settled_end - 6 * PERIOD, VDD, 0.0),
                "v(xadc.xcore.vcm_pd)": vcm_pd, "v(xadc.xcore.bp_en)": np.zeros(time.size),
                "i(vavdd)": -avdd, "i(vvref)": -vref,
                "v(avdd_s)": np.full(time.size, VDD), "v(vref_s)": np.full(time.size, VREF)}

    converter_table(path, words, extra=extra)


def figure(lines, name):
    """The value of one printed figure."""
    found = [line.split(" = ")[1] for line in lines if line.startswith(f"{name} = ")]
    assert len(found) == 1
    return float(found[0])


def test_wakeup_picks_the_worst_episode_in_both_orders(tmp_path, capsys, run_folder):
    late = ([100, 140], -3e-3)
    early = ([142, 141], 5e-3)
    for first, second in ((late, early), (early, late)):
        wakeup_table(tmp_path / "wakeup.txt", [first, second])
        wakeup_post.main()
        lines = capsys.readouterr().out.strip().splitlines()
        # The table's 2 ns steps move each crossing by up to 2 ns.
        assert figure(lines, "wake_us") == pytest.approx((12 * PERIOD + 0.5 * PERIOD) * 1e6, abs=5e-3)
        assert "vcm_error_mv = 5.000" in lines
        assert f"vcm_error_lsb = {5e-3 / LSB:.3f}" in lines
        assert sum("Vcm 0.000 mV before it" in line for line in lines) == 2


def test_wakeup_takes_the_sign_of_the_larger_vcm_error(tmp_path, capsys, run_folder):
    wakeup_table(tmp_path / "wakeup.txt", [([142, 141], 2e-3), ([142, 142], -4e-3)])
    wakeup_post.main()
    lines = capsys.readouterr().out.strip().splitlines()
    assert "vcm_error_mv = -4.000" in lines
    assert figure(lines, "wake_us") == pytest.approx(0.5 * PERIOD * 1e6, abs=5e-3)


def test_wakeup_needs_two_conversions_after_each_release(tmp_path, capsys, run_folder):
    wakeup_table(tmp_path / "wakeup.txt", [([142, 141], 2e-3), ([142, 142], -4e-3)])
    table = read_table(tmp_path / "wakeup.txt")
    frame = 12 * PERIOD
    cut = table["time"] >= 4 * frame - PERIOD
    write_table(tmp_path / "wakeup.txt", list(table), [values[~cut] for values in table.values()])
    with pytest.raises(WaveformError, match="only 1 conversions"):
        wakeup_post.main()


def test_wakeup_fails_on_a_missing_or_garbled_table(tmp_path, run_folder):
    with pytest.raises(WaveformError, match="no such file"):
        wakeup_post.main()
    wakeup_table(tmp_path / "wakeup.txt", [([142, 141], 2e-3), ([142, 142], -4e-3)])
    table = read_table(tmp_path / "wakeup.txt")
    del table["v(pd_s)"]
    write_table(tmp_path / "wakeup.txt", list(table), list(table.values()))
    with pytest.raises(WaveformError, match="v\\(pd_s\\)"):
        wakeup_post.main()
    (tmp_path / "wakeup.txt").write_text("time v(pd_s)\n0 1.2\n1e-9 x\n2e-9 0\n")
    with pytest.raises(WaveformError):
        wakeup_post.main()


# Duty-cycled periods at +250, -250 and +250 LSB after settled codes 505 and 5
# Energy of a period: (TAIL_AVDD - idle) * 1.2 V for a cycle, plus the active
# power less the idle power over the 16 cycles from the wake, less 20 ns.
# (2 nA, 2.5 uA): 0.098 pJ + 3.9966 uW * 13.3133 us = 53.306 pJ
# (3 nA, 2.2 uA): 48.497 pJ, and (4 nA, 2.0 uA): 45.285 pJ
DUTY_EPISODES = [([505, 505], 1e-3), ([5, 5], -2e-3)]
MOST_ENERGY = (505, 250, -5e-3, 2e-9, 2.5e-6)
MIDDLE = (4, -250, 3e-3, 3e-9, 2.2e-6)
MOST_IDLE = (507, 250, 4e-3, 4e-9, 2.0e-6)


def duty_figures(tmp_path, capsys, duty, gaps=(1, 1, 1)):
    wakeup_table(tmp_path / "wakeup.txt", DUTY_EPISODES, duty, gaps)
    wakeup_post.main()
    return capsys.readouterr().out.strip().splitlines()


def test_duty_figures_known_answers_in_both_orders(tmp_path, capsys, run_folder):
    for duty in ([MOST_ENERGY, MIDDLE, MOST_IDLE], [MOST_IDLE, MIDDLE, MOST_ENERGY]):
        lines = duty_figures(tmp_path, capsys, duty)
        assert "duty_code_error_lsb = 2" in lines
        assert "duty_vcm_error_mv = -5.000" in lines
        assert figure(lines, "duty_energy_pj") == pytest.approx(53.306, rel=1e-3)
        # The cycle before the wake, not the tail after VALID: 4 nA AVDD plus 1 nA VREF
        assert figure(lines, "duty_idle_na") == pytest.approx(5.0, rel=1e-3)
        # 53.306 pJ * 781.25 S/s + 4 nA * 1.2 V + 1 nA * 1.0 V
        assert figure(lines, "duty_power_r7_nw") == pytest.approx(47.445, rel=1e-3)
        assert sum(line.startswith("period ") for line in lines) == 3


def test_duty_errors_keep_their_sign_in_both_orders(tmp_path, capsys, run_folder):
    low = (502, 250, 6e-3, 2e-9, ACTIVE_AVDD)
    high = (507, 250, -5e-3, 2e-9, ACTIVE_AVDD)
    middle = (5, -250, 0.0, 2e-9, ACTIVE_AVDD)
    for duty in ([low, middle, high], [high, middle, low]):
        lines = duty_figures(tmp_path, capsys, duty)
        assert "duty_code_error_lsb = 3" in lines
        assert "duty_vcm_error_mv = 6.000" in lines


def test_duty_conversion_needs_a_settled_one_at_its_input(tmp_path, capsys, run_folder):
    with pytest.raises(WaveformError, match="no settled conversion at -200"):
        duty_figures(tmp_path, capsys, [MOST_ENERGY, (55, -200, 0.0, 2e-9, ACTIVE_AVDD), MOST_IDLE])


def test_duty_spacing_must_be_24_cycles(tmp_path, capsys, run_folder):
    with pytest.raises(WaveformError, match="are not 20.000 us apart"):
        duty_figures(tmp_path, capsys, [MOST_ENERGY, MIDDLE, MOST_IDLE], gaps=(1, 2, 1))


def test_rate0_must_rise_once(tmp_path, run_folder):
    wakeup_table(tmp_path / "wakeup.txt", DUTY_EPISODES, [MOST_ENERGY, MIDDLE, MOST_IDLE])
    table = read_table(tmp_path / "wakeup.txt")
    time = table["time"]
    dip = (time > 60e-6) & (time < 61e-6)
    for rate0, count in ((np.zeros(time.size), 0), (np.where(dip, 0.0, table["v(rate0_s)"]), 2)):
        write_table(tmp_path / "wakeup.txt", list(table), [rate0 if name == "v(rate0_s)" else values
                                                          for name, values in table.items()])
        with pytest.raises(WaveformError, match=f"RATE0 rises {count} times"):
            wakeup_post.main()


def test_duty_part_fails_on_a_missing_signal(tmp_path, run_folder):
    wakeup_table(tmp_path / "wakeup.txt", DUTY_EPISODES, [MOST_ENERGY, MIDDLE, MOST_IDLE])
    table = read_table(tmp_path / "wakeup.txt")
    for missing in ("v(rate0_s)", "v(xadc.xcore.vcm_pd)", "i(vavdd)", "i(vvref)", "v(avdd_s)", "v(vref_s)"):
        names = [name for name in table if name != missing]
        write_table(tmp_path / "wakeup.txt", names, [table[name] for name in names])
        with pytest.raises(WaveformError, match=re.escape(missing)):
            wakeup_post.main()
