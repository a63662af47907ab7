"""Tests of the tracking delay measurement."""

import numpy as np
import pytest

from measure import aperture_post
from measure.codes import PERIOD
from measure.waveform import WaveformError, read_table

VDD = 1.2
FRAME = 5 * PERIOD
SLOPE = 0.1e6
LEAD = 1e-6
COUPLING = 0.93
LEVELS = (0.1, 0.5, 0.9)


def aperture_table(path, delay_p, delay_n, frames=None, coupling=COUPLING, step=1e-9):
    """A bench table whose arrays hold the input as it was the given delay before each instant.

    delay_p and delay_n map a VINP level to the delay of that ramp. frames
    lists (level, ramp) in order, after a warm-up frame at 0.9 V. The top
    plates follow the bottom plates until these stop tracking, half a cycle
    after the instant, and a cycle after the instant the drivers take the
    bottom plates to the level. Vcm moves from frame to frame, and the pins
    take a kick from just before each instant as the bench's do. The warm-up
    frame reads 3 mV off on both top plates.
    """
    if frames is None:
        frames = [(level, ramp) for level in LEVELS for ramp in (False, True)]
    frames = [(0.9, False)] + frames
    time = np.arange(0, len(frames) * FRAME, step)
    vinp = np.zeros(time.size)
    vcm = np.zeros(time.size)
    top_en = np.zeros(time.size)
    topp = np.zeros(time.size)
    topn = np.zeros(time.size)
    for number, (level, ramp) in enumerate(frames):
        start = number * FRAME
        instant = start + 3 * PERIOD
        inside = (time >= start) & (time < start + FRAME)
        local = time[inside]

        def pin(when):
            if not ramp:
                return np.full(np.shape(when), level)
            return level + SLOPE * np.clip(when - instant, -LEAD, PERIOD / 2)

        def top_plate(held, delay, mirror):
            bottom = pin(np.clip(local, instant, instant + PERIOD / 2) - delay)
            bottom = 1.0 - bottom if mirror else bottom
            driven = 1.0 - level if mirror else level
            moved = np.where(local < instant + PERIOD, bottom - held, driven - held)
            return np.where(local < instant, common, common + coupling * moved)

        vinp[inside] = pin(local)
        common = 0.5 + 1e-3 * ((number % 3) - 1)
        vcm[inside] = common
        top_en[inside] = VDD * np.clip(0.5 - (local - instant) / 2e-9, 0, 1)
        delay_of_p, delay_of_n = delay_p.get(level, 0.0), delay_n.get(level, 0.0)
        topp[inside] = top_plate(pin(instant - delay_of_p), delay_of_p, False)
        topn[inside] = top_plate(1.0 - pin(instant - delay_of_n), delay_of_n, True)
        if number == 0:
            topp[inside] += 3e-3
            topn[inside] += 3e-3
        kick = (local >= instant - 1e-9) & (local < instant + 10e-9)
        vinp[np.flatnonzero(inside)[kick]] += 2e-3
        vcm[np.flatnonzero(inside)[kick]] += 1e-3
    vinn = 1.0 - vinp
    names = ["time", "v(vinp)", "v(vinn)", "v(xcore.top_en)", "v(xcore.topp)", "v(xcore.topn)", "v(xcore.vcm)"]
    columns = [time, vinp, vinn, top_en, topp, topn, vcm]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def side_delays(path, side):
    table = read_table(path)
    _side, pin, top_plate = next(entry for entry in aperture_post.SIDES if entry[0] == side)
    found = aperture_post.delays(aperture_post.frames(table, VDD, pin, top_plate)[aperture_post.WARM_UP:])
    return {level: delay for _instant, level, delay in found}


def test_known_delays_on_both_sides(tmp_path):
    path = aperture_table(tmp_path / "t.txt", {0.1: 20e-9, 0.5: 20e-9, 0.9: 20e-9}, {0.1: 12e-9, 0.5: 12e-9, 0.9: 12e-9})
    found_p = side_delays(path, "p")
    found_n = side_delays(path, "n")
    assert sorted(found_p) == pytest.approx([0.1, 0.5, 0.9], abs=1e-3)
    assert sorted(found_n) == pytest.approx([0.1, 0.5, 0.9], abs=1e-3)
    assert list(found_p.values()) == pytest.approx([20e-9] * 3, abs=0.1e-9)
    assert list(found_n.values()) == pytest.approx([12e-9] * 3, abs=0.1e-9)


def test_delay_that_varies_with_level(tmp_path):
    path = aperture_table(tmp_path / "t.txt", {0.1: 10e-9, 0.5: 16e-9, 0.9: 25e-9}, {0.1: 30e-9, 0.5: 16e-9, 0.9: 5e-9})
    found_p = side_delays(path, "p")
    found_n = side_delays(path, "n")
    for level, delay in ((0.1, 10e-9), (0.5, 16e-9), (0.9, 25e-9)):
        assert found_p[min(found_p, key=lambda key: abs(key - level))] == pytest.approx(delay, abs=0.1e-9)
    # The n side's level is VINN, the mirror of VINP
    for level, delay in ((0.9, 30e-9), (0.5, 16e-9), (0.1, 5e-9)):
        assert found_n[min(found_n, key=lambda key: abs(key - level))] == pytest.approx(delay, abs=0.1e-9)


def test_spread_in_both_orders():
    assert aperture_post.spread([16e-9, 12e-9, 20e-9]) == pytest.approx(8e-9)
    assert aperture_post.spread([20e-9, 16e-9, 12e-9]) == pytest.approx(8e-9)
    assert aperture_post.spread([12e-9, 20e-9]) == pytest.approx(8e-9)
    with pytest.raises(WaveformError):
        aperture_post.spread([])


def test_main_prints_figures(tmp_path, capsys, run_folder):
    aperture_table(tmp_path / "aperture.txt", {0.1: 20e-9, 0.5: 18e-9, 0.9: 20e-9}, {0.1: 14e-9, 0.5: 16e-9, 0.9: 15e-9})
    aperture_post.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["delay_p_ns"]) == pytest.approx(19.333, abs=0.1)
    assert float(figures["delay_n_ns"]) == pytest.approx(15.0, abs=0.1)
    assert float(figures["delay_spread_ns"]) == pytest.approx(6.0, abs=0.1)
    # VINN mirrors VINP, so the ramp at VINP = 0.1 V meets the n side's 0.9 V one
    assert float(figures["delay_ns"]) == pytest.approx((17.5 + 17.0 + 17.0) / 3, abs=0.1)
    assert float(figures["delay_differential_spread_ns"]) == pytest.approx(0.5, abs=0.1)


def test_differential_pairs_ramps_by_instant():
    found_p = [(1e-6, 0.1, 20e-9), (2e-6, 0.5, 10e-9)]
    found_n = [(2e-6, 0.5, 14e-9), (1e-6, 0.9, 12e-9)]
    assert aperture_post.differential(found_p, found_n) == [(1e-6, pytest.approx(16e-9)), (2e-6, pytest.approx(12e-9))]
    with pytest.raises(WaveformError, match="different instants"):
        aperture_post.differential(found_p, found_n[:1])


def test_frames_without_dc_or_ramp_fail(tmp_path):
    ramps_only = aperture_table(tmp_path / "r.txt", {}, {}, frames=[(level, True) for level in LEVELS])
    with pytest.raises(WaveformError, match="no DC frame"):
        side_delays(ramps_only, "p")
    dc_only = aperture_table(tmp_path / "d.txt", {}, {}, frames=[(level, False) for level in LEVELS])
    with pytest.raises(WaveformError, match="no ramp"):
        side_delays(dc_only, "p")
    unpaired = aperture_table(tmp_path / "u.txt", {}, {}, frames=[(0.1, False), (0.9, False), (0.5, True)])
    with pytest.raises(WaveformError, match="no DC frame"):
        side_delays(unpaired, "p")


def test_top_plate_that_ignores_the_input_fails(tmp_path):
    path = aperture_table(tmp_path / "t.txt", {0.1: 20e-9}, {}, coupling=0.0)
    with pytest.raises(WaveformError, match="does not follow"):
        side_delays(path, "p")


def test_missing_and_garbled_files_fail(tmp_path, run_folder):
    with pytest.raises(SystemExit) as raised:
        aperture_post.run(aperture_post.main)
    assert raised.value.code == 2
    path = aperture_table(tmp_path / "aperture.txt", {}, {})
    lines = path.read_text().splitlines()
    lines[500] = "garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as raised:
        aperture_post.run(aperture_post.main)
    assert raised.value.code == 2
