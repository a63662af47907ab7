"""Tests of the clock-stop measurement."""

import numpy as np
import pytest

from measure import clock_stop_post
from measure.clock_stop_post import judge, longest_cycle, nominal_time
from measure.codes import PERIOD, lsb_of
from measure.residue_post import trial_codes
from measure.waveform import WaveformError, read_table

VREF, VDD = 1.0, 1.2
LSB = lsb_of(VREF)
GAIN = 0.91
STEP = 10e-9
NAMES = (["time", "v(vdiff_s)", "v(clk)", "v(xadc.xcore.top_en)", "v(xadc.xcore.cmp_clk)",
          "v(xadc.xcore.topp)", "v(xadc.xcore.topn)", "v(valid)"] + [f"v(d{bit})" for bit in range(8, -1, -1)])

# Pulse 8 samples the wake-up conversion and pulse 20 the judged one, whose
# cycle 5 opens at pulse 23, as in the bench.
WAKE, JUDGED, HELD = 8, 20, 23


def clock_edges(stop=0.0, high=True, period=PERIOD, count=34):
    """Rising and falling clock edges, with pulse HELD stretched by stop."""
    rises, falls = [], []
    start = period / 2
    for pulse in range(count):
        rises.append(start)
        falls.append(start + period / 2 + (stop if pulse == HELD and high else 0.0))
        start += period + (stop if pulse == HELD else 0.0)
    return np.array(rises), np.array(falls)


def bench_table(path, code, input_lsb=-231.0, drift=0.0, stop=0.0, high=True, period=PERIOD, columns=NAMES):
    """A table of the bench: a wake-up conversion (code 256) and one of input_lsb.

    The plates carry the residues of the judged code, and every decision from
    the stopped cycle on sees the input moved by drift.
    """
    rises, falls = clock_edges(stop, high, period)
    time = np.arange(0, rises[-1], STEP)
    signals = {name: np.zeros(time.size) for name in NAMES}
    signals["time"] = time

    def between(start, end):
        return (time >= start) & (time < end)

    # Clock and input
    for rise, fall in zip(rises, falls):
        signals["v(clk)"][between(rise, fall)] = VDD
    signals["v(vdiff_s)"][time >= rises[WAKE + 1] + period / 4] = input_lsb * LSB

    # Conversion controls and results
    signals["v(xadc.xcore.top_en)"][:] = VDD
    for pulse, result in ((WAKE, 256), (JUDGED, code)):
        signals["v(xadc.xcore.top_en)"][between(rises[pulse], rises[pulse + 10])] = 0
        signals["v(valid)"][between(rises[pulse + 10], rises[pulse + 11])] = VDD
        for bit in range(9):
            signals[f"v(d{bit})"][time >= rises[pulse + 10]] = VDD * ((result >> bit) & 1)
        for decision in range(1, 10):
            signals["v(xadc.xcore.cmp_clk)"][between(falls[pulse + decision], rises[pulse + decision + 1])] = VDD

    # Top plates of the judged conversion
    signals["v(xadc.xcore.topp)"][:] = 0.5
    signals["v(xadc.xcore.topn)"][:] = 0.5
    for decision, trial in enumerate(trial_codes(code)):
        pulse = JUDGED + 1 + decision
        moved = input_lsb + (drift if pulse >= HELD else 0.0)
        residue = GAIN * LSB * (trial - 255.5 - moved)
        window = between(rises[pulse], rises[pulse + 1])
        signals["v(xadc.xcore.topp)"][window] = 0.5 + residue / 2
        signals["v(xadc.xcore.topn)"][window] = 0.5 - residue / 2

    rows = np.column_stack([signals[name] for name in columns])
    with open(path, "w") as file:
        file.write(" ".join(columns) + "\n")
        np.savetxt(file, rows, fmt="%.9e")
    return path


def judged(path):
    return judge(read_table(path), VREF, VDD)


def test_nominal_time_known_answer():
    # Rising edges at 1, 5 and 9 us map onto one nominal period apart, and the
    # time after the last edge keeps its length.
    time = np.linspace(0, 10e-6, 1001)
    clock = np.where((time % 4e-6 >= 1e-6) & (time % 4e-6 < 3e-6), VDD, 0.0)
    mapped = nominal_time(time, clock, VDD)
    expected = [1e-6, 1e-6 + PERIOD, 1e-6 + 2 * PERIOD, 2e-6 + 2 * PERIOD]
    assert np.interp([1e-6, 5e-6, 9e-6, 10e-6], time, mapped) == pytest.approx(expected, abs=20e-9)


@pytest.mark.parametrize("stops", [(3e-6, 7e-6), (7e-6, 3e-6)])
def test_longest_cycle_is_picked_in_either_order(stops):
    # Pulse 4 samples, and pulses 6 and 8 (cycles 4 and 6) are held high.
    period = 1e-6
    held = {6: stops[0], 8: stops[1]}
    rises, start = [], 0.5e-6
    for pulse in range(12):
        rises.append(start)
        start += period + held.get(pulse, 0.0)
    time = np.arange(0, start, 5e-9)
    clock = np.zeros(time.size)
    for pulse, rise in enumerate(rises):
        clock[(time >= rise) & (time < rise + period / 2 + held.get(pulse, 0.0))] = VDD
    cycle, high, low, median = longest_cycle(time, clock, VDD, rises[4])
    assert cycle == (4 if stops[0] > stops[1] else 6)
    assert high == pytest.approx(7.5e-6, abs=10e-9)
    assert low == pytest.approx(0.5e-6, abs=10e-9)
    assert median == pytest.approx(period, abs=10e-9)


def test_stop_in_cycle_5_known_answer(tmp_path):
    result = judged(bench_table(tmp_path / "t.txt", 26, drift=1.3, stop=20e-6))
    assert (result.code, result.ideal, result.shift) == (26, 24, 2)
    assert result.drift_lsb == pytest.approx(1.3, abs=1e-6)
    assert result.cycle == 5
    assert result.high == pytest.approx(20e-6 + PERIOD / 2, abs=2 * STEP)
    assert result.low == pytest.approx(PERIOD / 2, abs=2 * STEP)
    assert result.period == pytest.approx(PERIOD, abs=2 * STEP)


def test_shift_below_ideal_keeps_its_sign(tmp_path):
    result = judged(bench_table(tmp_path / "t.txt", 22, drift=-1.6, stop=20e-6))
    assert (result.code, result.ideal, result.shift) == (22, 24, -2)
    assert result.drift_lsb == pytest.approx(-1.6, abs=1e-6)


def test_stop_with_the_clock_low(tmp_path):
    result = judged(bench_table(tmp_path / "t.txt", 24, stop=30e-6, high=False))
    assert result.cycle == 5
    assert result.high == pytest.approx(PERIOD / 2, abs=2 * STEP)
    assert result.low == pytest.approx(30e-6 + PERIOD / 2, abs=2 * STEP)


def test_slow_clock_is_decoded(tmp_path):
    result = judged(bench_table(tmp_path / "t.txt", 477, input_lsb=222.0, period=3 * PERIOD))
    assert (result.code, result.ideal, result.shift) == (477, 477, 0)
    assert result.period == pytest.approx(3 * PERIOD, abs=2 * STEP)


def test_main_prints_the_error_and_the_signed_shift(tmp_path, run_folder, capsys):
    bench_table(run_folder / "clock_stop.txt", 21, drift=-3.2, stop=5e-6)
    clock_stop_post.main()
    lines = capsys.readouterr().out.splitlines()
    assert "clock_stop_error_lsb = 3" in lines
    assert "clock_stop_shift_lsb = -3" in lines


def test_missing_clock_fails(tmp_path):
    path = bench_table(tmp_path / "t.txt", 24, columns=[name for name in NAMES if name != "v(clk)"])
    with pytest.raises(WaveformError, match="v\\(clk\\)"):
        judged(path)


def test_missing_conversion_fails(tmp_path):
    path = bench_table(tmp_path / "t.txt", 24, stop=5e-6)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 2 // 3]) + "\n")
    with pytest.raises(WaveformError, match="conversions"):
        judged(path)


def test_garbled_table_fails(tmp_path, run_folder):
    path = bench_table(run_folder / "clock_stop.txt", 24)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="not a number"):
        clock_stop_post.main()


def test_missing_file_fails(run_folder):
    with pytest.raises(WaveformError, match="no such file"):
        clock_stop_post.main()
