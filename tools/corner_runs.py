#!/usr/bin/env python3
"""Once-off runs beyond the sign-off corners."""

import argparse
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sar_adc.toml"
LIMITS = ROOT / "signoff" / "sar_adc.limits.toml"
OUT = ROOT / "build" / "corner_runs"

# Crossings of the specification's ranges: (name, process, vdd, temp, passives)
CROSSINGS = [
    ("slow_cold_high", "ss", 1.32, 0, "wcs"),
    ("fast_hot_low", "ff", 1.08, 70, "bcs"),
    ("slow_hot_low", "ss", 1.08, 70, "wcs"),
    ("typical_wcs", "tt", 1.2, 27, "wcs"),
    ("typical_bcs", "tt", 1.2, 27, "bcs"),
    ("slow_bcs", "ss", 1.08, 0, "bcs"),
    ("fast_wcs", "ff", 1.32, 70, "wcs"),
]
TYPICAL = ("typical", "tt", 1.2, 27, None)
SLOW = ("slow", "ss", 1.08, 0, "wcs")
FAST = ("fast", "ff", 1.32, 70, "bcs")

# Shortest bench of each block, and the power-down bench for their leakage. The cdac
# bench has no supply, and signoff refuses a deck that ignores the corners' {vdd}.
BLOCK_BENCHES = ["comparator_delay", "comparator_offset", "vcm_loop", "vcm_start",
                 "switch_settle", "powerdown"]
CONVERTER_CROSSING = "fast_hot_low"

# Devices of the StrongARM's cross-coupled latch
LATCH_DEVICES = ("XLNP", "XLNN", "XLPP", "XLPN")


def quoted(value):
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def corner_text(name, process, vdd, temp, passives):
    lines = ["[[corner]]", f"name = {quoted(name)}", f"process = {quoted(process)}", f"vdd = {vdd}",
             f"temp = {temp}"]
    if passives:
        lines += [f"res = {quoted(passives)}", f"cap = {quoted(passives)}", f"hbt = {quoted(passives)}"]
    lines.append("params = {vref = 1.0}")
    return "\n".join(lines)


def row_text(row, corners, samples=None):
    """A row of the locked limits, at every corner of the run's configuration."""
    lines = ["[[spec]]", f"name = {quoted(row['name'])}", f"figure = {quoted(row['figure'])}"]
    for key in ("min", "max"):
        if key in row:
            lines.append(f"{key} = {row[key]}")
    if "unit" in row:
        lines.append(f"unit = {quoted(row['unit'])}")
    count = samples or row.get("samples")
    if count:
        lines.append(f"samples = {count}")
        if "statistic" in row:
            lines.append(f"statistic = {quoted(row['statistic'])}")
    # Name every corner, since mismatch samples otherwise run at typical alone
    names = ", ".join(quoted(corner[0]) for corner in corners)
    lines += [f"corners = [{names}]", 'reason = "a once-off run at these corners"']
    return "\n".join(lines)


def write_config(name, corners, benches, rows, cells=None, folder=OUT, decks=None):
    """A configuration of its own under build/, with the converter's cells and the chosen benches.

    cells maps a cell to another schematic, and decks a bench to another deck.
    """
    project = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    chosen = [bench for bench in project["bench"] if bench["name"] in benches]
    missing = set(benches) - {bench["name"] for bench in chosen}
    if missing:
        raise SystemExit(f"corner_runs: no bench {', '.join(sorted(missing))} in {CONFIG}")
    parts = [f"# {name}: written by tools/corner_runs.py", f"kind = {quoted(limits['kind'])}",
             f"kit = {quoted(limits['kit'])}", f"patience = {project.get('patience', 1)}", "",
             "[models]", f"no_liberty = {quoted(limits['models']['no_liberty'])}", "",
             "[spice]", f"options = {quoted(project['spice']['options'])}"]
    if "init" in project["spice"]:
        parts.append("init = [" + ", ".join(quoted(line) for line in project["spice"]["init"]) + "]")
    parts.append("")
    parts += [corner_text(*corner) + "\n" for corner in corners]
    for cell in project["cell"]:
        text = f"[[cell]]\nname = {quoted(cell['name'])}\n"
        if cell["name"] in (cells or {}):
            text += f"schematic = {quoted(cells[cell['name']])}\n"
        else:
            text += "".join(f"{key} = {quoted(cell[key])}\n" for key in ("layout", "schematic") if key in cell)
        parts.append(text)
    for bench in chosen:
        settings = bench | {"deck": decks[bench["name"]]} if bench["name"] in (decks or {}) else bench
        lines = ["[[bench]]"] + [f"{key} = {quoted(value) if isinstance(value, str) else value}"
                                 for key, value in settings.items()]
        parts.append("\n".join(lines) + "\n")
    parts += [text + "\n" for text in rows]
    path = folder / f"{name}.toml"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path


def locked_rows(benches):
    """Binding rows of the locked limits whose figures these benches print."""
    limits = tomllib.loads(LIMITS.read_text())
    return [row for row in limits["spec"]
            if row["figure"].split(".")[0] in benches and not row.get("stretch")]


def simulate(config, benches, log_name):
    """Run signoff sim, echo its output and keep it in a log."""
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches,
               "--out", str((OUT / log_name).relative_to(ROOT))]
    print("corner_runs: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (OUT / f"{log_name}.log").write_text(" ".join(command) + "\n" + text)
    print(text, flush=True)
    if result.returncode != 0:
        raise SystemExit(f"corner_runs: {log_name} failed with exit code {result.returncode}")


def function_row():
    """The locked row of the converter's DC sweep."""
    return next(row for row in locked_rows(["converter"]) if row["name"] == "function_corners")


def crossings():
    rows = [row_text(row, CROSSINGS) for row in locked_rows(BLOCK_BENCHES)]
    config = write_config("crossings", CROSSINGS, BLOCK_BENCHES, rows)
    simulate(config, BLOCK_BENCHES, "crossings")


def converter_crossing():
    crossing = next(corner for corner in CROSSINGS if corner[0] == CONVERTER_CROSSING)
    rows = [row_text(function_row(), [crossing])]
    config = write_config("converter_crossing", [crossing], ["converter"], rows)
    simulate(config, ["converter"], "converter_crossing")


def mismatch():
    """The converter's DC sweep at typical with three fixed-seed mismatch samples."""
    rows = [row_text(function_row(), [TYPICAL], samples=3)]
    config = write_config("converter_mismatch", [TYPICAL], ["converter"], rows)
    simulate(config, ["converter"], "converter_mismatch")


def latch_terms():
    """Comparator offset with the latch's mismatch turned off, at every corner."""
    exact = (ROOT / "spice" / "comparator.spice").read_text()
    for device in LATCH_DEVICES:
        pattern = re.compile(rf"^({device} .*?)(\s*\$.*)?$", re.MULTILINE)
        exact, count = pattern.subn(lambda match: match.group(1) + " mm_ok=0" + (match.group(2) or ""), exact)
        if count != 1:
            raise SystemExit(f"corner_runs: {device} found {count} times in the comparator")
    variant = OUT / "comparator_latch_exact.spice"
    OUT.mkdir(parents=True, exist_ok=True)
    variant.write_text(exact)
    rows = [row_text(row, [TYPICAL, SLOW, FAST]) for row in locked_rows(["comparator_offset"])]
    config = write_config("latch_terms", [TYPICAL, SLOW, FAST], ["comparator_offset"], rows,
                          cells={"comparator": str(variant.relative_to(ROOT))})
    simulate(config, ["comparator_offset"], "latch_terms")


RUNS = {"crossings": crossings, "converter-crossing": converter_crossing, "mismatch": mismatch,
        "latch-terms": latch_terms}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", choices=sorted(RUNS))
    for name in parser.parse_args().runs:
        RUNS[name]()


if __name__ == "__main__":
    sys.exit(main())
