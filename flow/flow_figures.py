"""Controller flow figures"""

import math
import pathlib
import re
import shlex
import sys

CORNERS = ("slow", "fast")
DELAY_TYPES = ("cell_delay", "net_delay")
PATH_TYPES = ("clock", "data")
TRANSITIONS = ("rise", "fall")
TIME_PREFIXES = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6, "": 1e9}


class FigureError(Exception):
    pass


def say(message):
    print(f"flow figures: {message}", file=sys.stderr)


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


def one_match(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"expected one {what}, found {len(found)}")
    return found[0]


def finite(word, what):
    try:
        value = float(word)
    except ValueError as error:
        raise FigureError(f"{what} is not a number: {word!r}") from error
    if not math.isfinite(value):
        raise FigureError(f"{what} is not finite: {word!r}")
    return value


def route_violations(text):
    """Detailed-route markers left in the routed database."""
    count = one_match(r"^drc_markers\s+(\S+)\s*$", text, "marker count")
    if not count.isdigit():
        raise FigureError(f"marker count is not a count: {count!r}")
    return int(count)


def time_unit_ns(text):
    """Nanoseconds in the timer's unit of time, from report_units."""
    scale, prefix = one_match(r"^\s*time\s+(\d+(?:\.\d+)?)([fpnum]?)s\s*$", text, "time unit")
    return float(scale) * TIME_PREFIXES[prefix]


def worst_slacks_ns(text):
    """Worst setup and hold slack in ns, from report_units and report_worst_slack."""
    unit = time_unit_ns(text)
    setup = finite(one_match(r"^worst slack max\s+(\S+)\s*$", text, "worst setup slack"), "setup slack")
    hold = finite(one_match(r"^worst slack min\s+(\S+)\s*$", text, "worst hold slack"), "hold slack")
    return setup * unit, hold * unit


def sdc_commands(text, names):
    """The named commands of a written SDC, one list of words each."""
    joined = re.sub(r"\\\n", " ", text)
    commands = []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        try:
            commands.append(shlex.split(line, posix=True))
        except ValueError as error:
            raise FigureError(f"garbled SDC line: {line.strip()!r}") from error
    return commands


def derate_percent(text):
    """Smallest early or late derate on cell and net delays, in percent.

    A delay type, path type or transition that no global set_timing_derate
    covers counts as 0 %. Derates on named instances or nets are left out.
    """
    commands = sdc_commands(text, ("create_clock", "set_timing_derate"))
    if not any(words[0] == "create_clock" for words in commands):
        raise FigureError("the written SDC holds no clock, so it is not the timer's")

    factors = {
        (delay, path, transition, side): 1.0
        for delay in DELAY_TYPES
        for path in PATH_TYPES
        for transition in TRANSITIONS
        for side in ("early", "late")
    }
    for words in commands:
        if words[0] != "set_timing_derate":
            continue
        flags = [word[1:] for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if not values:
            raise FigureError(f"derate without a value: {' '.join(words)}")
        if len(values) > 1:
            continue
        value = finite(values[0], "derate")
        delays = [delay for delay in DELAY_TYPES if delay in flags]
        if not delays and "cell_check" in flags:
            continue
        paths = [path for path in PATH_TYPES if path in flags] or list(PATH_TYPES)
        transitions = [rf for rf in TRANSITIONS if rf in flags] or list(TRANSITIONS)
        sides = [side for side in ("early", "late") if side in flags] or ["early", "late"]
        for delay in delays or DELAY_TYPES:
            for path in paths:
                for transition in transitions:
                    for side in sides:
                        factors[(delay, path, transition, side)] = value

    percents = [
        100.0 * ((1.0 - factor) if key[3] == "early" else (factor - 1.0))
        for key, factor in factors.items()
    ]
    return min(percents)


def figures(report_dir):
    """Every figure of the flow bench, in the order it prints them."""
    report_dir = pathlib.Path(report_dir)
    result = {"route_violations": route_violations(read_text(report_dir / "route.txt"))}
    derates = []
    slacks = {}
    for corner in CORNERS:
        derates.append(derate_percent(read_text(report_dir / corner / "applied.sdc")))
        slacks[corner] = worst_slacks_ns(read_text(report_dir / corner / "slack.txt"))
    result["derate_pct"] = min(derates)
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[corner][0]
        result[f"hold_slack_{corner}_ns"] = slacks[corner][1]
    return result


def main(arguments):
    if len(arguments) != 1:
        say("usage: flow_figures.py REPORT_DIR")
        return 2
    say(f"reading {arguments[0]}")
    try:
        values = figures(arguments[0])
    except FigureError as error:
        say(f"error: {error}")
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"derate_pct = {values['derate_pct']:.2f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {values[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {values[f'hold_slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
