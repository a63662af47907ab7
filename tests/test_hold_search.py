"""Wake hold search tests."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import hold_search  # noqa: E402
from hold_search import DUTY, PIN, SearchError  # noqa: E402

CODE, VCM = DUTY.code, DUTY.vcm
PIN_CODE, PIN_VCM = PIN.code, PIN.vcm

TYPICAL = ("typical", "tt", 1.2, 27, None)
SLOW = ("slow", "ss", 1.08, 0, "wcs")
FAST = ("fast", "ff", 1.32, 70, "bcs")

POST_LOG = """duty-cycled at RATE = 1, settled Vcm 499.79 mV
duty_code_error_lsb = {code}
duty_vcm_error_mv = {vcm}
duty_energy_pj = 46.052
"""

PIN_LOG = """release at 5.500 us: Vcm 0.001 mV before it, first instant 6.586 us later, Vcm error -0.25 mV there
vcm_error_mv = {vcm}
vcm_error_lsb = 0.067
wake_us = 6.5856
first_code_error_lsb = {code}
duty_code_error_lsb = 0
duty_vcm_error_mv = -1.767
"""


class Runs:
    """Stand-in for the simulations: each case's figures at each hold, and the runs asked for."""

    def __init__(self, figures):
        self.figures = figures
        self.asked = []

    def __call__(self, hold, cases):
        self.asked.append((hold, [case[0] for case in cases]))
        return {case[0]: self.figures[case[0]](hold) for case in cases}


def settling(shortest, vcm_before=-35.0):
    """Figures of a case whose Vcm misses below the given hold and whose code is off by one a hold earlier."""
    def figures(hold):
        if hold >= shortest:
            return {CODE: 0.0, VCM: -2.5}
        return {CODE: 1.0 if hold == shortest - 1 else 0.0, VCM: vcm_before if hold < shortest - 1 else -8.0}
    return figures


def pin_settling(shortest):
    """Pin figures of a case whose Vcm misses two holds below the given one and whose code misses one below."""
    def figures(hold):
        if hold >= shortest:
            return {PIN_CODE: 0.0, PIN_VCM: -0.3}
        return {PIN_CODE: 1.0 if hold == shortest - 1 else 0.0, PIN_VCM: -60.0 if hold < shortest - 1 else -12.0}
    return figures


def search(cases, figures, parameter=DUTY):
    runs, reports = Runs(figures), []
    chosen = hold_search.find_hold(cases, runs, lambda *report: reports.append(report), parameter)
    return chosen, runs.asked, reports


def test_pass_needs_exact_code_and_vcm_within_20_mv():
    assert hold_search.passes({CODE: 0, VCM: 20.0})
    assert hold_search.passes({CODE: 0, VCM: -20.0})
    assert not hold_search.passes({CODE: 0, VCM: 20.001})
    assert not hold_search.passes({CODE: 0, VCM: -20.001})
    assert not hold_search.passes({CODE: 1, VCM: 0.0})
    assert not hold_search.passes({CODE: -1, VCM: 0.0})


def test_known_answer_steps_up_only_the_cases_not_passed(capsys):
    chosen, asked, reports = search([TYPICAL, SLOW, FAST], {"typical": settling(1), "slow": settling(3),
                                                           "fast": settling(0)})
    assert chosen == 4
    assert asked == [(0, ["typical", "slow", "fast"]), (1, ["typical", "slow"]), (2, ["slow"]), (3, ["slow"]),
                     (4, ["typical", "slow", "fast"])]
    tried, shortest, reported = reports[-1]
    assert shortest == {"typical": 1, "slow": 3, "fast": 0}
    assert reported == 4
    assert sorted(tried["slow"]) == [0, 1, 2, 3, 4]
    out = capsys.readouterr().out
    assert f"DUTY_HOLD = 2, slow: {CODE} = 1, {VCM} = -8, misses" in out
    assert "confirming DUTY_HOLD = 4 at every case" in out


def test_worst_case_is_picked_in_both_orders():
    figures = {"typical": settling(2), "slow": settling(6)}
    for cases in ([TYPICAL, SLOW], [SLOW, TYPICAL]):
        chosen, _asked, reports = search(cases, figures)
        assert chosen == 7
        assert reports[-1][1] == {"typical": 2, "slow": 6}


def test_case_failing_low_and_passing_higher():
    # A code error alone and a Vcm error alone each count as a miss
    chosen, _asked, reports = search([SLOW], {"slow": settling(5)})
    tried, shortest, _chosen = reports[-1]
    assert not hold_search.passes(tried["slow"][3]) and tried["slow"][3][VCM] == -35.0
    assert not hold_search.passes(tried["slow"][4]) and tried["slow"][4][CODE] == 1.0
    assert shortest == {"slow": 5}
    assert chosen == 6


def test_case_that_never_passes_fails_the_search():
    with pytest.raises(SearchError, match="slow never passed up to DUTY_HOLD = 10"):
        search([TYPICAL, SLOW], {"typical": settling(0), "slow": settling(11)})


def test_chosen_hold_beyond_the_range_fails():
    with pytest.raises(SearchError, match="beyond DUTY_HOLD's range"):
        search([TYPICAL], {"typical": settling(10)})


def test_chosen_hold_that_misses_at_confirmation_fails():
    def relapse(hold):
        return {CODE: 0.0, VCM: 25.0 if hold == 2 else 1.0}

    with pytest.raises(SearchError, match="the chosen hold 2 misses at fast"):
        search([TYPICAL, FAST], {"typical": settling(1), "fast": relapse})


def test_figures_are_read_from_the_post_log(tmp_path):
    (tmp_path / "post.log").write_text(POST_LOG.format(code=0, vcm=-0.033))
    assert hold_search.read_figures(tmp_path) == {CODE: 0.0, VCM: -0.033}
    (tmp_path / "post.log").write_text(POST_LOG.format(code=2, vcm=21.5))
    assert hold_search.read_figures(tmp_path) == {CODE: 2.0, VCM: 21.5}


def test_missing_or_garbled_post_log_fails(tmp_path):
    with pytest.raises(SearchError, match="no such file"):
        hold_search.read_figures(tmp_path)
    for text, reason in (("post failed: RATE0 rises 0 times\n", "post failed: RATE0 rises 0 times"),
                         ("", "0 lines 'duty_code_error_lsb"),
                         (POST_LOG.format(code=0, vcm="x"), "not a number"),
                         (POST_LOG.format(code=0, vcm="nan"), "is nan"),
                         (POST_LOG.format(code=0, vcm=""), "not a number"),
                         (POST_LOG.format(code=0, vcm=1.0) + "duty_code_error_lsb = 0\n", "2 lines"),
                         (POST_LOG.format(code=0, vcm=1.0) + "Traceback (most recent call last):\n", "Traceback")):
        (tmp_path / "post.log").write_text(text)
        with pytest.raises(SearchError, match=reason):
            hold_search.read_figures(tmp_path)


def test_failed_run_stops_the_search(tmp_path):
    def run_hold(hold, cases):
        return {case[0]: hold_search.read_figures(tmp_path / case[0]) for case in cases}

    (tmp_path / "typical").mkdir()
    (tmp_path / "typical" / "post.log").write_text(POST_LOG.format(code=0, vcm=1.0))
    with pytest.raises(SearchError, match="slow.*no such file"):
        hold_search.find_hold([TYPICAL, SLOW], run_hold, lambda *report: None)


def test_table_lists_every_case_and_hold():
    cases = [TYPICAL, SLOW]
    tried = {"typical": {0: {CODE: 0.0, VCM: -1.0}, 2: {CODE: 0.0, VCM: -0.5}},
             "slow": {0: {CODE: 1.0, VCM: -30.0}, 1: {CODE: 0.0, VCM: -3.0}, 2: {CODE: 0.0, VCM: -1.0}}}
    text = hold_search.table(cases, tried, {"typical": 0, "slow": 1}, 2)
    lines = text.splitlines()
    header = next(line for line in lines if line.startswith("case"))
    assert header.split() == ["case", "process", "vdd", "temp", "passives", "h=0", "h=1", "h=2", "shortest"]
    typical = next(line for line in lines if line.startswith("typical"))
    slow = next(line for line in lines if line.startswith("slow"))
    assert typical.split()[:5] == ["typical", "tt", "1.20", "27", "typ"] and typical.split()[-1] == "0"
    assert "1 / -30.000 *" in slow and slow.split()[-1] == "1"
    assert "Chosen hold H = 2." in lines
    assert any("extracted from the drawn layout: comparator, cdac" in line for line in lines)


def test_pin_pass_needs_exact_first_code_and_vcm_within_20_mv():
    assert hold_search.passes({PIN_CODE: 0, PIN_VCM: 20.0}, PIN)
    assert hold_search.passes({PIN_CODE: 0, PIN_VCM: -20.0}, PIN)
    assert not hold_search.passes({PIN_CODE: 0, PIN_VCM: 20.001}, PIN)
    assert not hold_search.passes({PIN_CODE: 0, PIN_VCM: -20.001}, PIN)
    assert not hold_search.passes({PIN_CODE: 1, PIN_VCM: 0.0}, PIN)


def test_pin_search_steps_wake_hold(capsys):
    chosen, asked, reports = search([TYPICAL, SLOW, FAST], {"typical": pin_settling(0), "slow": pin_settling(3),
                                                           "fast": pin_settling(1)}, PIN)
    assert chosen == 4
    assert asked == [(0, ["typical", "slow", "fast"]), (1, ["slow", "fast"]), (2, ["slow"]), (3, ["slow"]),
                     (4, ["typical", "slow", "fast"])]
    assert reports[-1][1] == {"typical": 0, "slow": 3, "fast": 1}
    out = capsys.readouterr().out
    assert f"WAKE_HOLD = 2, slow: {PIN_CODE} = 1, {PIN_VCM} = -12, misses" in out
    assert "confirming WAKE_HOLD = 4 at every case" in out


def test_pin_case_misses_on_vcm_then_code_then_passes():
    chosen, _asked, reports = search([SLOW], {"slow": pin_settling(3)}, PIN)
    tried, shortest, _chosen = reports[-1]
    assert tried["slow"][1] == {PIN_CODE: 0.0, PIN_VCM: -60.0} and not hold_search.passes(tried["slow"][1], PIN)
    assert tried["slow"][2] == {PIN_CODE: 1.0, PIN_VCM: -12.0} and not hold_search.passes(tried["slow"][2], PIN)
    assert hold_search.passes(tried["slow"][3], PIN)
    assert shortest == {"slow": 3}
    assert chosen == 4


def test_pin_search_stops_at_wake_hold_range():
    with pytest.raises(SearchError, match="slow never passed up to WAKE_HOLD = 7"):
        search([TYPICAL, SLOW], {"typical": pin_settling(0), "slow": pin_settling(8)}, PIN)
    with pytest.raises(SearchError, match="beyond WAKE_HOLD's range of 0 to 7"):
        search([TYPICAL], {"typical": pin_settling(7)}, PIN)


def test_pin_figures_are_read_from_the_post_log(tmp_path):
    (tmp_path / "post.log").write_text(PIN_LOG.format(code=0, vcm=-0.261))
    assert hold_search.read_figures(tmp_path, PIN) == {PIN_CODE: 0.0, PIN_VCM: -0.261}
    (tmp_path / "post.log").write_text(PIN_LOG.format(code=3, vcm=-48.5))
    assert hold_search.read_figures(tmp_path, PIN) == {PIN_CODE: 3.0, PIN_VCM: -48.5}


def test_missing_or_garbled_pin_post_log_fails(tmp_path):
    with pytest.raises(SearchError, match="no such file"):
        hold_search.read_figures(tmp_path, PIN)
    # The duty-cycled Vcm line never stands in for the missing pin one
    without_vcm = "".join(line + "\n" for line in PIN_LOG.format(code=0, vcm=0).splitlines()
                          if not line.startswith("vcm_error_mv"))
    for text, reason in ((without_vcm, "0 lines 'vcm_error_mv"),
                         ("post failed: PD is never released\n", "post failed: PD is never released"),
                         ("release at 5.500 us\n", "0 lines 'first_code_error_lsb"),
                         (PIN_LOG.format(code="x", vcm=0.5), "first_code_error_lsb is 'x', not a number"),
                         (PIN_LOG.format(code=0, vcm="inf"), "is inf"),
                         (PIN_LOG.format(code=0, vcm=1.0) + "vcm_error_mv = 2.0\n", "2 lines 'vcm_error_mv"),
                         (PIN_LOG.format(code=0, vcm=-2.0) + "post failed: 0 wakes in the period from 108.753 us,"
                          " expected one\n", "post failed: 0 wakes")):
        (tmp_path / "post.log").write_text(text)
        with pytest.raises(SearchError, match=reason):
            hold_search.read_figures(tmp_path, PIN)


def test_pin_table_names_wake_hold_and_its_figures():
    tried = {"typical": {0: {PIN_CODE: 1.0, PIN_VCM: -30.0}, 1: {PIN_CODE: 0.0, PIN_VCM: -0.4}}}
    text = hold_search.table([TYPICAL], tried, {"typical": 1}, 2, PIN)
    assert text.startswith(f"Each entry is {PIN_CODE} / {PIN_VCM} at WAKE_HOLD = h;")
    assert "1 / -30.000 *" in text and "0 / -0.400 *" not in text
    assert "Chosen hold H = 2." in text.splitlines()


def test_pin_search_keeps_its_own_folders():
    assert PIN.folder != DUTY.folder and PIN.table_file != DUTY.table_file
    assert PIN.table_file.name == "pin_search.txt" and DUTY.table_file.name == "hold_search.txt"
    assert PIN.folder == DUTY.folder / "pin"


def test_pin_figures_ahead_of_a_failed_duty_part_stop_the_search(tmp_path):
    def run_hold(hold, cases):
        return {case[0]: hold_search.read_figures(tmp_path / case[0], PIN) for case in cases}

    for name in ("typical", "slow"):
        (tmp_path / name).mkdir()
    (tmp_path / "typical" / "post.log").write_text(PIN_LOG.format(code=0, vcm=-2.0))
    (tmp_path / "slow" / "post.log").write_text(PIN_LOG.format(code=0, vcm=-10.9)
                                                + "post failed: 0 wakes in the period from 108.753 us, expected one\n")
    with pytest.raises(SearchError, match="slow.*post failed"):
        hold_search.find_hold([TYPICAL, SLOW], run_hold, lambda *report: None, PIN)
