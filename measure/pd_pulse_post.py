"""Codes around a power-down pulse and a power-down mid-conversion."""

from .codes import PERIOD, READ_DELAY, conversions
from .post import load, print_conversions, run
from .waveform import WaveformError, crossings, signal

# VALID rises ten cycles after the sampling instant.
RESULT_DELAY = 10 * PERIOD
# The bench must leave at least this many codes to judge.
LEAST_CODES = 2


def power_downs(table, vdd):
    """Times at which the PD pin is asserted."""
    time = signal(table, "time")
    asserted = crossings(time, signal(table, "v(pd_s)"), vdd / 2, rising=True)
    if not asserted.size:
        raise WaveformError("PD is never asserted")
    return asserted


def cut_by(instant, end, asserted):
    """The first PD assertion after the instant and before end, or None."""
    return next((when for when in asserted if instant < when < end), None)


def judge(table, vref, vdd):
    """(flagged_bad, flagged_codes, abandoned), printing each finding."""
    time = signal(table, "time")
    asserted = power_downs(table, vdd)
    found = conversions(table, vref, vdd)
    print_conversions(found)

    # Judge every flagged code
    bad = 0
    for conversion in found:
        cut = cut_by(conversion.instant, conversion.ready, asserted)
        if cut is not None:
            print(f"VALID at {conversion.ready * 1e6:.3f} us flags the conversion sampled at"
                  f" {conversion.instant * 1e6:.3f} us, which PD cut at {cut * 1e6:.3f} us")
            bad += 1
        elif conversion.error:
            print(f"code {conversion.code} at {conversion.ready * 1e6:.3f} us is not {conversion.ideal}")
            bad += 1

    # Count the conversions that PD cut
    abandoned = 0
    instants = crossings(time, signal(table, "v(xadc.xcore.top_en)"), vdd / 2, rising=False)
    for instant in instants:
        is_flagged = any(abs(instant - conversion.instant) < PERIOD / 2 for conversion in found)
        cut = cut_by(instant, instant + RESULT_DELAY, asserted)
        if cut is not None:
            print(f"the conversion sampled at {instant * 1e6:.3f} us was cut by PD at {cut * 1e6:.3f} us")
            abandoned += 1
        elif not is_flagged and instant + RESULT_DELAY + READ_DELAY <= time[-1]:
            raise WaveformError(f"the conversion sampled at {instant * 1e6:.3f} us ran to its end and VALID never flagged it")

    if len(found) < LEAST_CODES:
        raise WaveformError(f"{len(found)} flagged codes, at least {LEAST_CODES} are needed")
    if not abandoned:
        raise WaveformError("PD cut no conversion, so nothing shows that an abandoned one stays unflagged")
    return bad, len(found), abandoned


def main():
    bad, flagged, abandoned = judge(*load("pd_pulse.txt"))
    print(f"abandoned_conversions = {abandoned}")
    print(f"flagged_codes = {flagged}")
    print(f"flagged_bad = {bad}")


if __name__ == "__main__":
    run(main)
