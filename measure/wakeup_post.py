"""Wake-up time and Vcm error after power-down release, and the duty-cycled periods."""

import numpy as np

from .codes import PERIOD, conversions, lsb_of
from .post import load, print_conversions, run
from .waveform import WaveformError, crossings, signal, value_at

# A first code within this of the settled one counts as awake.
TOLERANCE_LSB = 2
# Vcm is read this long before each release.
LOOK_BACK = 10e-9

# Duty-cycled part: three periods at RATE = 1
DUTY_RATE = 1
DUTY_PERIODS = 3
# Rate of the average power figure
SLOWEST_RATE = 7
# A sampling instant may sit this far from its place in the period.
SPACING_TOLERANCE = 0.05 * PERIOD
# An input counts as the same as a settled conversion's within this.
SAME_INPUT_LSB = 0.01


def episodes(table, vdd):
    """(release, next assertion or the table's end) of each PD release."""
    time, pin = signal(table, "time"), signal(table, "v(pd_s)")
    releases = crossings(time, pin, vdd / 2, rising=False)
    asserts = crossings(time, pin, vdd / 2, rising=True)
    if not releases.size:
        raise WaveformError("PD is never released")
    ends = [next((when for when in asserts if when > release), time[-1]) for release in releases]
    return list(zip(releases, ends))


def wake_time(conversions_after_release, release):
    """Time from release to the first instant whose code is within the tolerance of the settled one.

    The settled code is that of the second conversion after the release,
    which samples the same input 12 cycles after the first.
    """
    if len(conversions_after_release) < 2:
        raise WaveformError(f"only {len(conversions_after_release)} conversions after the release at {release * 1e6:.3f} us")
    settled = conversions_after_release[1].code
    first = next(one for one in conversions_after_release if abs(one.code - settled) <= TOLERANCE_LSB)
    return first.instant - release


def integral(time, values, start, end):
    """Integral of values from start to end, trapezoidal over the table's own points."""
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"the window {start * 1e6:.3f} to {end * 1e6:.3f} us lies outside the table")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def analog_power(table):
    """AVDD and VREF power drawn from the bench's sources (W)."""
    return -(signal(table, "i(vavdd)") * signal(table, "v(avdd_s)")
             + signal(table, "i(vvref)") * signal(table, "v(vref_s)"))


def settled_code(settled, conversion):
    """The code of the latest settled conversion at the same input."""
    same = [one for one in settled if abs(one.input_lsb - conversion.input_lsb) < SAME_INPUT_LSB]
    if not same:
        raise WaveformError(f"no settled conversion at {conversion.input_lsb:.2f} LSB")
    return same[-1].code


def duty_cycled(table, vdd, found, settled, rises):
    """Print the duty-cycled periods' codes, Vcm errors, energy and idle power.

    rises are the times at which RATE0 rises, which must happen once.
    """
    time = signal(table, "time")
    if rises.size != 1:
        raise WaveformError(f"RATE0 rises {rises.size} times, expected once")
    duty = [one for one in found if one.instant > rises[0]]
    before = [one for one in found if one.instant < rises[0]]
    if len(duty) != DUTY_PERIODS or not before:
        raise WaveformError(f"{len(duty)} duty-cycled conversions after a continuous one, expected {DUTY_PERIODS}")

    # Spacing of the sampling instants
    spacing = 12 * 2**DUTY_RATE * PERIOD
    for earlier, later in zip(duty, duty[1:]):
        if abs(later.instant - earlier.instant - spacing) > SPACING_TOLERANCE:
            raise WaveformError(f"instants at {earlier.instant * 1e6:.3f} and {later.instant * 1e6:.3f} us"
                                f" are not {spacing * 1e6:.3f} us apart")

    # Codes and Vcm against the settled conversions
    vcm = signal(table, "v(xadc.xcore.vcm)")
    vcm_settled = float(value_at(time, vcm, before[-1].instant)[0])
    code_errors, vcm_errors = [], []
    for conversion in duty:
        code_errors.append(conversion.code - settled_code(settled, conversion))
        vcm_errors.append(float(value_at(time, vcm, conversion.instant)[0]) - vcm_settled)

    # Energy of each period and idle power before each wake
    power = analog_power(table)
    current = -(signal(table, "i(vavdd)") + signal(table, "i(vvref)"))
    wakes = crossings(time, signal(table, "v(xadc.xcore.vcm_pd)"), vdd / 2, rising=False)
    ends = [before[-1].ready] + [one.ready for one in duty]
    energies, idle_powers, idle_currents = [], [], []
    for start, end in zip(ends, ends[1:]):
        wake = wakes[(wakes > start) & (wakes < end)]
        if wake.size != 1:
            raise WaveformError(f"{wake.size} wakes in the period from {start * 1e6:.3f} us, expected one")
        if wake[0] - PERIOD < start:
            raise WaveformError(f"the period from {start * 1e6:.3f} us has no whole idle cycle")
        idle_powers.append(integral(time, power, wake[0] - PERIOD, wake[0]) / PERIOD)
        idle_currents.append(integral(time, current, wake[0] - PERIOD, wake[0]) / PERIOD)
        energies.append(integral(time, power, start, end) - idle_powers[-1] * (end - start))

    print(f"duty-cycled periods at RATE {DUTY_RATE}, settled Vcm {vcm_settled * 1e3:.2f} mV")
    for number, conversion in enumerate(duty):
        print(f"period {number + 1}: instant {conversion.instant * 1e6:8.3f} us, input {conversion.input_lsb:8.2f} LSB,"
              f" code {conversion.code:3d}, less settled {code_errors[number]:+d},"
              f" Vcm error {vcm_errors[number] * 1e3:+.2f} mV, energy {energies[number] * 1e12:.2f} pJ,"
              f" idle {idle_currents[number] * 1e9:.3f} nA ({idle_powers[number] * 1e9:.3f} nW)")
    energy, idle_power = max(energies), max(idle_powers)
    averages = {}
    for rate in range(1, SLOWEST_RATE + 1):
        rate_hz = 1 / (12 * 2**rate * PERIOD)
        averages[rate] = energy * rate_hz + idle_power
        print(f"RATE {rate}: {rate_hz:8.1f} S/s, average analog power {averages[rate] * 1e9:8.2f} nW"
              f" (computed from the energy and idle power above)")
    print(f"duty_code_error_lsb = {max(map(abs, code_errors))}")
    print(f"duty_vcm_error_mv = {max(vcm_errors, key=abs) * 1e3:.3f}")
    print(f"duty_energy_pj = {energy * 1e12:.3f}")
    print(f"duty_idle_na = {max(idle_currents) * 1e9:.4f}")
    print(f"duty_power_r{SLOWEST_RATE}_nw = {averages[SLOWEST_RATE] * 1e9:.3f}")


def main():
    table, vref, vdd = load("wakeup.txt")
    found = conversions(table, vref, vdd)
    time, vcm = signal(table, "time"), signal(table, "v(xadc.xcore.vcm)")
    rises = crossings(time, signal(table, "v(rate0_s)"), vdd / 2, rising=True)
    pin_found = [one for one in found if not rises.size or one.instant < rises[0]]
    wakes, vcm_errors, settled, first_errors = [], [], [], []
    for release, end in episodes(table, vdd):
        inside = [one for one in pin_found if release < one.ready < end]
        if any(one.instant < release for one in inside):
            raise WaveformError(f"VALID after the release at {release * 1e6:.3f} us flags a conversion sampled before it")
        wakes.append(wake_time(inside, release))
        settled.append(inside[1])
        first_errors.append(inside[0].code - inside[1].code)
        vcm_errors.append(float(value_at(time, vcm, inside[0].instant)[0]) - vref / 2)
        before = float(value_at(time, vcm, release - LOOK_BACK)[0])
        print(f"release at {release * 1e6:.3f} us: Vcm {before * 1e3:.3f} mV before it,"
              f" first instant {(inside[0].instant - release) * 1e6:.3f} us later,"
              f" Vcm error {vcm_errors[-1] * 1e3:.2f} mV there, awake after {wakes[-1] * 1e6:.3f} us")
        print_conversions(inside)
    print(f"vcm_error_mv = {max(vcm_errors, key=abs) * 1e3:.3f}")
    print(f"vcm_error_lsb = {max(map(abs, vcm_errors)) / lsb_of(vref):.3f}")
    print(f"wake_us = {max(wakes) * 1e6:.4f}")
    print(f"first_code_error_lsb = {max(map(abs, first_errors))}")
    duty_cycled(table, vdd, found, settled, rises)


if __name__ == "__main__":
    run(main)
