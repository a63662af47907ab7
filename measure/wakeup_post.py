"""Wake-up time and Vcm error after power-down release."""

from .codes import conversions, lsb_of
from .post import load, print_conversions, run
from .waveform import WaveformError, crossings, signal, value_at

# A first code within this of the settled one counts as awake.
TOLERANCE_LSB = 2
# Vcm is read this long before each release.
LOOK_BACK = 10e-9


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


def main():
    table, vref, vdd = load("wakeup.txt")
    found = conversions(table, vref, vdd)
    time, vcm = signal(table, "time"), signal(table, "v(xadc.xcore.vcm)")
    wakes, vcm_errors = [], []
    for release, end in episodes(table, vdd):
        inside = [one for one in found if release < one.ready < end]
        if any(one.instant < release for one in inside):
            raise WaveformError(f"VALID after the release at {release * 1e6:.3f} us flags a conversion sampled before it")
        wakes.append(wake_time(inside, release))
        vcm_errors.append(float(value_at(time, vcm, inside[0].instant)[0]) - vref / 2)
        before = float(value_at(time, vcm, release - LOOK_BACK)[0])
        print(f"release at {release * 1e6:.3f} us: Vcm {before * 1e3:.3f} mV before it,"
              f" first instant {(inside[0].instant - release) * 1e6:.3f} us later,"
              f" Vcm error {vcm_errors[-1] * 1e3:.2f} mV there, awake after {wakes[-1] * 1e6:.3f} us")
        print_conversions(inside)
    print(f"vcm_error_mv = {max(vcm_errors, key=abs) * 1e3:.3f}")
    print(f"vcm_error_lsb = {max(map(abs, vcm_errors)) / lsb_of(vref):.3f}")
    print(f"wake_us = {max(wakes) * 1e6:.4f}")


if __name__ == "__main__":
    run(main)
