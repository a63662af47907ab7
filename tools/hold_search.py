#!/usr/bin/env python3
"""Wake hold searches of the controller."""

import argparse
import math
import pathlib
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass

import corner_runs
from corner_runs import CROSSINGS, FAST, ROOT, SLOW, TYPICAL

OUT = ROOT / "build" / "hold"
CASES = [TYPICAL, SLOW, FAST, *CROSSINGS]
VCM_LIMIT_MV = 20
CONVERTER = "benches/include/sar_adc.spice"
DECK = "benches/wakeup.sp"
CONTROLLER = "$ROOT/build/rtl/sar_ctrl.vvp"


class SearchError(Exception):
    """A run that failed or left no figures, or a search with no answer."""


@dataclass(frozen=True)
class Hold:
    """A hold parameter of the controller and the wake-up figures that judge it."""
    key: str
    name: str
    last: int
    code: str
    vcm: str
    folder: pathlib.Path
    table_file: pathlib.Path


# Holds after a duty-cycled wake and after the PD pin's release
DUTY = Hold("duty", "DUTY_HOLD", 10, "duty_code_error_lsb", "duty_vcm_error_mv", OUT, OUT / "hold_search.txt")
PIN = Hold("pin", "WAKE_HOLD", 7, "first_code_error_lsb", "vcm_error_mv", OUT / "pin", OUT / "pin_search.txt")
HOLDS = {hold.key: hold for hold in (DUTY, PIN)}



def read_figures(folder, parameter=DUTY):
    """The code and Vcm figures that the wake-up post printed in one run folder."""
    log = folder / "post.log"
    if not log.is_file():
        raise SearchError(f"{log}: no such file, so the run or its post script failed")
    text = log.read_text()

    # Refuse a failed post
    # The wake-up post prints the pin figures before its duty-cycled part, so a failure can follow them.
    failed = re.findall(r"^(post failed: .*|Traceback .*)$", text, re.MULTILINE)
    if failed:
        raise SearchError(f"{log}: {failed[0]}")

    # Read each figure
    figures = {}
    for name in (parameter.code, parameter.vcm):
        found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise SearchError(f"{log}: {len(found)} lines '{name} = ...', expected one")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise SearchError(f"{log}: {name} is {found[0]!r}, not a number") from None
        if not math.isfinite(figures[name]):
            raise SearchError(f"{log}: {name} is {found[0]}")
    return figures


def passes(figures, parameter=DUTY):
    return figures[parameter.code] == 0 and abs(figures[parameter.vcm]) <= VCM_LIMIT_MV


def search(cases, run_hold, parameter=DUTY):
    """Step the hold up from 0 for the cases not yet passed.

    Returns {case: {hold: figures}} and {case: shortest passing hold}.
    """
    code, vcm = parameter.code, parameter.vcm
    tried = {case[0]: {} for case in cases}
    shortest = {}
    for hold in range(parameter.last + 1):
        waiting = [case for case in cases if case[0] not in shortest]
        if not waiting:
            break
        print(f"hold_search: {parameter.name} = {hold} at {len(waiting)} cases:"
              f" {', '.join(case[0] for case in waiting)}", flush=True)
        results = run_hold(hold, waiting)
        for name in (case[0] for case in waiting):
            tried[name][hold] = results[name]
            verdict = "passes" if passes(results[name], parameter) else "misses"
            print(f"hold_search: {parameter.name} = {hold}, {name}: {code} = {results[name][code]:g},"
                  f" {vcm} = {results[name][vcm]:g}, {verdict}", flush=True)
            if passes(results[name], parameter):
                shortest[name] = hold
    return tried, shortest


def find_hold(cases, run_hold, report, parameter=DUTY):
    """The chosen hold, confirmed at every case; report(tried, shortest, chosen) receives the table's contents."""
    tried, shortest = search(cases, run_hold, parameter)
    never = [case[0] for case in cases if case[0] not in shortest]
    if never:
        report(tried, shortest, None)
        raise SearchError(f"{', '.join(never)} never passed up to {parameter.name} = {parameter.last}")
    chosen = max(shortest.values()) + 1
    if chosen > parameter.last:
        report(tried, shortest, None)
        raise SearchError(f"the chosen hold {chosen} lies beyond {parameter.name}'s range of 0 to {parameter.last}")

    # Confirm the chosen hold everywhere
    print(f"hold_search: confirming {parameter.name} = {chosen} at every case", flush=True)
    results = run_hold(chosen, cases)
    for name in tried:
        tried[name][chosen] = results[name]
    report(tried, shortest, chosen)
    missed = [case[0] for case in cases if not passes(results[case[0]], parameter)]
    if missed:
        raise SearchError(f"the chosen hold {chosen} misses at {', '.join(missed)}")
    return chosen


def views():
    """Which view of each block the runs use."""
    project = tomllib.loads(corner_runs.CONFIG.read_text())
    drawn = [cell["name"] for cell in project["cell"] if cell.get("layout")]
    plain = [cell["name"] for cell in project["cell"] if not cell.get("layout")]
    return (f"Blocks extracted from the drawn layout: {', '.join(drawn) or 'none'}."
            f" Blocks simulated on the schematic: {', '.join(plain) or 'none'}.")


def table(cases, tried, shortest, chosen, parameter=DUTY):
    code, vcm = parameter.code, parameter.vcm
    holds = sorted({hold for runs in tried.values() for hold in runs})
    head = ["case", "process", "vdd", "temp", "passives"] + [f"h={hold}" for hold in holds] + ["shortest"]
    rows = [head]
    for name, process, vdd, temp, passives in cases:
        cells = [name, process, f"{vdd:.2f}", str(temp), passives or "typ"]
        for hold in holds:
            figures = tried[name].get(hold)
            cells.append(f"{figures[code]:g} / {figures[vcm]:.3f}{'' if passes(figures, parameter) else ' *'}"
                         if figures else "-")
        cells.append(str(shortest.get(name, "none")))
        rows.append(cells)
    widths = [max(len(row[column]) for row in rows) for column in range(len(head))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    outcome = f"Chosen hold H = {chosen}." if chosen is not None else "No hold was chosen."
    return "\n".join([f"Each entry is {code} / {vcm} at {parameter.name} = h; a star marks a miss"
                      f" (a code error other than 0 or a Vcm error beyond {VCM_LIMIT_MV} mV).", ""]
                     + lines + ["", outcome, views()]) + "\n"


def copy_with(source, old, new):
    """The text of a committed file with one line's part replaced, which must occur exactly once."""
    text = (ROOT / source).read_text()
    if text.count(old) != 1:
        raise SearchError(f"{source}: {old!r} occurs {text.count(old)} times, expected once")
    return text.replace(old, new)


def prepare(parameter, hold, cases):
    """Build the controller with the parameter at hold, its decks and a configuration of these cases."""
    folder = parameter.folder / f"h{hold}"
    folder.mkdir(parents=True, exist_ok=True)
    place = folder.relative_to(ROOT)

    # Build the controller and its decks
    # The other hold keeps its RTL default.
    subprocess.run(["iverilog", "-g2012", f"-Psar_ctrl.{parameter.name}={hold}", "-o", str(folder / "sar_ctrl.vvp"),
                    str(ROOT / "rtl" / "sar_ctrl.sv")], check=True)
    (folder / "sar_adc.spice").write_text(copy_with(CONVERTER, CONTROLLER, f"$ROOT/{place}/sar_ctrl.vvp"))
    (folder / "wakeup.sp").write_text(copy_with(DECK, f".include $ROOT/{CONVERTER}\n",
                                                f".include $ROOT/{place}/sar_adc.spice\n"))

    # Write the configuration
    limits = [{"name": f"{parameter.key}_code", "figure": f"wakeup.{parameter.code}", "max": 0, "unit": "LSB"},
              {"name": f"{parameter.key}_vcm", "figure": f"wakeup.{parameter.vcm}", "min": -VCM_LIMIT_MV,
               "max": VCM_LIMIT_MV, "unit": "mV"}]
    rows = [corner_runs.row_text(row, cases) for row in limits]
    return corner_runs.write_config(f"hold_h{hold}", cases, ["wakeup"], rows, folder=folder,
                                    decks={"wakeup": str(place / "wakeup.sp")})


def run_hold(parameter, hold, cases, cores):
    """Run the wake-up bench at these cases with the parameter at hold; {case: figures}."""
    config = prepare(parameter, hold, cases)
    folder = config.parent
    runs = folder / "runs"

    # Run every case at once
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "wakeup", "-j", str(cores),
               "--out", str(runs.relative_to(ROOT))]
    print("hold_search: " + " ".join(command), flush=True)
    with open(folder / "signoff.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            print(line, end="", flush=True)
            log.write(line)
        code = process.wait()
    # signoff sim exits 1 when a row is missed, which the figures below show.
    if code not in (0, 1):
        raise SearchError(f"signoff sim exited with {code}; see {folder.relative_to(ROOT)}/signoff.log")
    return {case[0]: read_figures(runs / "spec" / "wakeup" / case[0], parameter) for case in cases}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hold", choices=sorted(HOLDS), default="duty",
                        help="DUTY_HOLD after a duty-cycled wake or WAKE_HOLD after the PD pin's release")
    parser.add_argument("-j", dest="cores", type=int, default=4, choices=range(1, 5), help="ngspice runs at once")
    arguments = parser.parse_args()
    parameter, cores = HOLDS[arguments.hold], arguments.cores

    def report(tried, shortest, chosen):
        text = table(CASES, tried, shortest, chosen, parameter)
        parameter.table_file.write_text(text)
        print(text, flush=True)

    parameter.folder.mkdir(parents=True, exist_ok=True)
    try:
        chosen = find_hold(CASES, lambda hold, cases: run_hold(parameter, hold, cases, cores), report, parameter)
    except (SearchError, subprocess.CalledProcessError) as error:
        print(f"hold_search: {error}", file=sys.stderr)
        return 1
    print(f"hold_search: {parameter.name} = {chosen} passes at all {len(CASES)} cases", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
