"""Run times of a signoff run, by bench and corner."""

import argparse
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

# A deck's ngspice writes run.log and a command bench writes command.log,
# each created as the run starts and last written as it ends.
LOGS = ("run.log", "command.log")


class TimesError(Exception):
    """A run folder whose times cannot be read."""


def birth(path):
    """Creation time of a file in seconds, from stat, which os.stat does not give on Linux."""
    result = subprocess.run(["stat", "-c", "%W", str(path)], capture_output=True, text=True)
    if result.returncode != 0:
        raise TimesError(f"{path}: stat failed: {result.stderr.strip()}")
    try:
        seconds = int(result.stdout.strip())
    except ValueError:
        raise TimesError(f"{path}: stat printed {result.stdout.strip()!r}") from None
    if seconds <= 0:
        raise TimesError(f"{path}: the file system keeps no creation time")
    return seconds


def run_seconds(folder):
    """Seconds from the creation of the run's log to the last write of any file in its folder."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if len(logs) != 1:
        raise TimesError(f"{folder}: expected one of {', '.join(LOGS)}, found {len(logs)}")
    start = birth(logs[0])
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink())
    if end < start:
        raise TimesError(f"{folder}: last written before its log was created")
    return end - start


def runs(top):
    """(bench, run, seconds) of every run folder below a signoff output folder, in path order."""
    top = Path(top)
    if not top.is_dir():
        raise TimesError(f"{top}: no such folder")
    folders = sorted({path.parent for name in LOGS for path in top.rglob(name)})
    found = []
    for folder in folders:
        # Skip a planted fault's own log, which spans the runs below it
        if any(other != folder and other.is_relative_to(folder) for other in folders):
            continue
        parts = folder.relative_to(top).parts
        if len(parts) < 2:
            raise TimesError(f"{folder}: not a bench's run folder")
        found.append(("/".join(parts[:-1]), parts[-1], run_seconds(folder)))
    if not found:
        raise TimesError(f"{top}: no run folders")
    return found


def table(found):
    """Lines of a table: each bench's runs and their sum in minutes, then the total."""
    by_bench = defaultdict(list)
    for bench, run, seconds in found:
        by_bench[bench].append((run, seconds))
    lines = [f"{'bench':40s} {'runs':>5s} {'minutes':>8s}  each run (minutes)"]
    for bench, items in by_bench.items():
        total = sum(seconds for _, seconds in items)
        each = ", ".join(f"{run} {seconds / 60:.1f}" for run, seconds in items)
        lines.append(f"{bench:40s} {len(items):5d} {total / 60:8.1f}  {each}")
    lines.append(f"{'total':40s} {len(found):5d} {sum(seconds for *_, seconds in found) / 60:8.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="+", help="signoff output folders, such as build/signoff/sar_adc")
    arguments = parser.parse_args(argv)
    try:
        for folder in arguments.folder:
            print(f"run times under {folder}")
            print("\n".join(table(runs(folder))))
    except TimesError as error:
        print(f"run_times failed: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
