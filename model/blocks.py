"""Block simulations that set the model's parameters."""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure.waveform import WaveformError

from .converter import BITS, BOLTZMANN, Parameters
from .spectrum import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sar_adc.toml"
GROUPS = [str(bit) for bit in range(BITS - 1, -1, -1)] + ["d"]
# Slowest wander that one record of the SNDR bench can see
RECORD_SECONDS = 4096 / 100e3
# Times in the integration window at which the pair's noise is read
NOISE_POINTS = 5
# Nets of sar_core that the leakage deck also has, for its wire loads
LEAKAGE_NETS = ["topp", "topn", "vcm", "top_en", "top_en_b", "cmp_clk"] + [
    f"b{side}{group}" for side in "pn" for group in GROUPS]
# Largest gap between the mirrored n-plate offsets and the p plate's, as a fraction of their span
MIRROR_TOLERANCE = 0.05
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class SimulationError(Exception):
    """A block simulation that failed or printed too little."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def run_folder():
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def configuration_init():
    """The start-up lines of the converter's configuration, so the model's decks run as its benches do."""
    try:
        config = tomllib.loads(CONFIG.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{CONFIG}: {error}") from None
    return [str(line) for line in config.get("spice", {}).get("init", [])]


def write_spiceinit(folder):
    """One thread a run, the kit's compiled device models and the configuration's start-up lines."""
    osdi = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / model).is_file():
            raise SimulationError(f"{osdi / model}: no such file")
        lines.append(f"osdi {osdi / model}")
    lines += configuration_init()
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def standard_cells():
    path = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    return path


def inline(path, seen=()):
    """Text of a deck with $ROOT filled in and the project's own includes inlined."""
    path = Path(path)
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).is_relative_to(ROOT):
            lines.append(inline(words[1], seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(bench, name, cells=False, replace=None):
    """Write a runnable copy of a bench deck: its title, the corner's header and netlist, then its body."""
    folder = run_folder()
    title, _, body = inline(bench).partition("\n")
    if replace:
        lines = body.splitlines()
        for start, new in replace.items():
            found = [number for number, line in enumerate(lines) if line.startswith(start)]
            if len(found) != 1:
                raise SimulationError(f"{bench}: expected one line starting {start!r}, found {len(found)}")
            lines[found[0]] = new
        body = "\n".join(lines)
    includes = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    if cells:
        includes.append(f".include {standard_cells()}")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, *includes, body]) + "\n")
    return deck


def simulate(deck):
    """Run ngspice on a deck in its own folder and return what it printed."""
    folder = deck.parent
    write_spiceinit(folder)
    print(f"model: simulating {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}")
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if errors:
        raise SimulationError(f"{deck.name}: {errors[0]}")
    return log


def figures(log, names, source):
    """The named figures of a log, each printed once as a finite number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            key = match.group(1).lower()
            if key in found:
                raise SimulationError(f"{source}: {key} printed twice")
            try:
                found[key] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{source}: {key} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise SimulationError(f"{source}: {', '.join(bad)} not finite")
    return found


def wire_loads(path=ROOT / "spice/sar_core.spice"):
    """Estimated top-plate wiring of sar_core (F, p side and n side)."""
    loads = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower() in ("cw_topp", "cw_topn"):
            loads[words[0].lower()] = spice_number(words[3])
    if set(loads) != {"cw_topp", "cw_topn"}:
        raise SimulationError(f"{path}: no cw_topp and cw_topn")
    return loads["cw_topp"], loads["cw_topn"]


def wire_lines(nets, path=ROOT / "spice/sar_core.spice"):
    """Lines of sar_core's estimated wire loads on the given nets, copied as they stand."""
    lines = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw_") and words[1].lower() in nets:
            if words[1].lower() in lines:
                raise SimulationError(f"{path}: two wire loads on {words[1]}")
            spice_number(words[3])
            lines[words[1].lower()] = line.strip()
    missing = [net for net in nets if net not in lines]
    if missing:
        raise SimulationError(f"{path}: no wire load on {', '.join(missing)}")
    return "\n".join(lines[net] for net in nets) + "\n"


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.lower())
    if not match:
        raise SimulationError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def capacitances():
    """(caps_p, caps_n, loads_p, loads_n) in farads from the arrays' ac run.

    The loads are each top plate's cells (open top switch, comparator in
    reset) beyond its array, and the estimated wiring.
    """
    names = [f"cap_{side}{group}_ff" for side in "pn" for group in GROUPS] + ["top_p_ff", "top_n_ff"]
    values = figures(simulate(compose(ROOT / "benches/model/caps.sp", "caps")), names, "caps")
    caps_p = np.array([values[f"cap_p{group}_ff"] for group in GROUPS]) * 1e-15
    caps_n = np.array([values[f"cap_n{group}_ff"] for group in GROUPS]) * 1e-15
    wire_p, wire_n = wire_loads()
    loads_p = values["top_p_ff"] * 1e-15 - caps_p.sum() + wire_p
    loads_n = values["top_n_ff"] * 1e-15 - caps_n.sum() + wire_n
    if loads_p < 0 or loads_n < 0:
        raise SimulationError(f"a top plate reads less than its array ({loads_p:.3g} F, {loads_n:.3g} F)")
    return caps_p, caps_n, loads_p, loads_n


def offset():
    """Comparator offset by the successive search of the offset bench (V)."""
    log = simulate(compose(ROOT / "benches/comparator_offset.sp", "offset", cells=True))
    if "did not confirm" in log:
        raise SimulationError("offset: the search did not confirm")
    return figures(log, ["offset_mv"], "offset")["offset_mv"] * 1e-3


def leakage(total_p, total_n, points=5):
    """(plate offsets in V, charge a cycle on the p plate, on the n plate in C) from the leakage deck.

    The deck lands the p plate above Vcm by each offset and the n plate below
    it by about as much, and prints each plate's drift in volts a cycle. The
    drift times the plate's total capacitance is the charge that the model
    applies, so the model's plates drift exactly as the deck's did. The step
    at the first decision of a conversion is printed in the deck's log but
    not applied, because it depends on the conversion before.
    """
    folder = run_folder()
    (folder / "wires.spice").write_text(wire_lines(LEAKAGE_NETS))
    names = [f"{kind}_{index}" for index in range(points)
             for kind in ("leak_offset_p", "leak_offset_n", "drift_p", "drift_n")]
    names += ["stopped_offset_p", "stopped_offset_n", "stopped_p", "stopped_n"]
    values = figures(simulate(compose(ROOT / "benches/model/leakage.sp", "leakage", cells=True)), names, "leakage")
    print(f"model: clock held, plates at {values['stopped_offset_p'] * 1e3:+.1f} mV and"
          f" {values['stopped_offset_n'] * 1e3:+.1f} mV from Vcm gain {values['stopped_p'] * total_p * 1e15:.3f} fC"
          f" and {values['stopped_n'] * total_n * 1e15:.3f} fC a microsecond", flush=True)
    return leakage_curves(values, points, total_p, total_n)


def leakage_curves(values, points, total_p, total_n):
    """Each plate's charge a cycle against its offset from Vcm, on the p plate's offsets.

    The n plate sat below Vcm when the p plate sat above it, so its points
    are reversed and then read at the p plate's offsets.
    """
    offsets_p = np.array([values[f"leak_offset_p_{index}"] for index in range(points)])
    offsets_n = np.array([values[f"leak_offset_n_{index}"] for index in range(points)])[::-1]
    charge_p = np.array([values[f"drift_p_{index}"] for index in range(points)]) * total_p
    charge_n = np.array([values[f"drift_n_{index}"] for index in range(points)])[::-1] * total_n
    if np.any(np.diff(offsets_p) <= 0) or np.any(np.diff(offsets_n) <= 0):
        raise SimulationError(f"leakage: offsets {offsets_p} and {offsets_n[::-1]} do not move in opposite directions")
    span = offsets_p[-1] - offsets_p[0]
    if np.max(np.abs(offsets_n - offsets_p)) > MIRROR_TOLERANCE * span:
        raise SimulationError(f"leakage: the n plate's offsets {offsets_n[::-1]} do not mirror {offsets_p}")
    if not (total_p > 0 and total_n > 0):
        raise SimulationError(f"leakage: top-plate totals of {total_p} F and {total_n} F")
    return offsets_p, charge_p, np.interp(offsets_p, offsets_n, charge_n)


def input_pair(netlist):
    """A subcircuit of the comparator's input devices, copied from the netlist."""
    nodes = {"fp": "DP", "fn": "DN", "inp": "GP", "inn": "GN", "tail": "S", "vss": "B"}
    devices = []
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "comparator"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xXmM" and len(words) > 5 and words[2].lower() in ("inp", "inn"):
            pins = [nodes.get(pin.lower()) for pin in words[1:5]]
            if None in pins:
                raise SimulationError(f"{netlist}: input device on unexpected nodes: {line.strip()}")
            devices.append(" ".join([words[0], *pins, *words[5:]]))
    gates = [device.split()[2] for device in devices]
    if not devices or gates.count("GP") != gates.count("GN"):
        raise SimulationError(f"{netlist}: no balanced input pair in the comparator")
    return "\n".join([".subckt input_pair DP DN GP GN S B", *devices, ".ends input_pair"]) + "\n"


def integrated_noise(frequency, density, window):
    """rms of an input-referred density (V/sqrt(Hz)) seen by an integration of the given window.

    The integration weights the spectrum by sinc squared, so its noise
    bandwidth is 1 / (2 window) for white noise. Flicker slower than one
    record of the SNDR bench looks like offset and is left out.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise SimulationError("the noise spectrum is empty or not in order")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise SimulationError("the noise spectrum has a value that is not finite and positive")
    if window <= 0:
        raise SimulationError(f"integration window of {window} s")
    if frequency[0] > 1 / RECORD_SECONDS or frequency[-1] < 10 / window:
        raise SimulationError("the noise spectrum does not span the integration's band")
    kept = frequency >= 1 / RECORD_SECONDS
    weighted = density[kept] ** 2 * np.sinc(frequency[kept] * window) ** 2
    return math.sqrt(np.trapezoid(weighted, frequency[kept]))


def noise():
    """(input-referred rms in V, integration window in s) of the comparator, an estimate from .noise."""
    folder = run_folder()
    (folder / "pair.spice").write_text(input_pair(environment("SIGNOFF_NETLIST")))
    names = ["integration_s", "resistor_onoise_v", "resistor_ohm"]
    values = figures(simulate(compose(ROOT / "benches/model/noise.sp", "noise", cells=True)), names, "noise")

    # Check that the poly resistor makes its thermal noise
    kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
    expected = math.sqrt(4 * BOLTZMANN * kelvin * values["resistor_ohm"])
    ratio = values["resistor_onoise_v"] / expected
    print(f"model: rhigh noise {values['resistor_onoise_v']:.3e} V/sqrt(Hz), {ratio:.3f} of 4kTR", flush=True)
    if not 0.8 < ratio < 1.25:
        raise SimulationError(f"noise: the rhigh resistor makes {ratio:.3f} of its thermal noise")

    # Integrate the pair's input-referred density over the window
    window = values["integration_s"]
    if not 0 < window < 100e-9:
        raise SimulationError(f"noise: integration window of {window} s")
    frequency, density = window_density([folder / f"pair_noise_{point}.txt" for point in range(1, NOISE_POINTS + 1)])
    return integrated_noise(frequency, density, window), window


def window_density(paths):
    """(frequency, input-referred density) of the pair averaged over its integration window.

    Each file holds the output noise and the input-referred noise of one
    time in the window. The output noise power and the gain are averaged
    over the times first, as the integration sums both, and only then is
    the noise referred to the input.
    """
    tables = []
    for path in paths:
        if not Path(path).is_file():
            raise SimulationError(f"{path}: no such file")
        try:
            table = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path}: {error}") from None
        if table.shape[1] != 3 or not np.all(np.isfinite(table)) or np.any(table[:, 1:] <= 0):
            raise SimulationError(f"{path}: expected finite positive frequency, output and input noise")
        tables.append(table)
    if not tables or any(table.shape != tables[0].shape or np.any(table[:, 0] != tables[0][:, 0])
                         for table in tables):
        raise SimulationError("the pair's noise tables differ in their frequencies")
    output_power = np.mean([table[:, 1] ** 2 for table in tables], axis=0)
    gain = np.mean([table[:, 1] / table[:, 2] for table in tables], axis=0)
    return tables[0][:, 0], np.sqrt(output_power) / gain


def parameters(with_leakage=True):
    """Model parameters at the corner and sample that signoff set.

    Without leakage the top plates hold their charge, and the leakage deck,
    three quarters of the CPU of a model run, is not simulated.
    """
    caps_p, caps_n, loads_p, loads_n = capacitances()
    comparator_offset = offset()
    comparator_noise, window = noise()
    leak = {}
    if with_leakage:
        offsets, leak_p, leak_n = leakage(caps_p.sum() + loads_p, caps_n.sum() + loads_n)
        leak = {"leak_offsets": offsets, "leak_p": leak_p, "leak_n": leak_n}
    params = Parameters(caps_p, caps_n, loads_p, loads_n, comparator_offset, comparator_noise,
                        float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VREF")), **leak)
    print(f"model: arrays {caps_p.sum() * 1e15:.2f} fF and {caps_n.sum() * 1e15:.2f} fF,"
          f" top-plate loads {loads_p * 1e15:.1f} fF and {loads_n * 1e15:.1f} fF", flush=True)
    print(f"model: offset {comparator_offset * 1e3:.3f} mV, comparator noise {comparator_noise * 1e3:.3f} mV rms"
          f" (estimate from .noise on the input pair over a {window * 1e9:.2f} ns integration, latch phase left out),"
          f" kT/C {params.ktc(params.total_p) * 1e3:.3f} mV rms a side", flush=True)
    if with_leakage:
        print(f"model: top-plate charge a cycle at {offsets[0]:+.2f} V from Vcm {leak_p[0] * 1e15:.3f} fC and"
              f" {leak_n[0] * 1e15:.3f} fC, at {offsets[-1]:+.2f} V {leak_p[-1] * 1e15:.3f} fC and"
              f" {leak_n[-1] * 1e15:.3f} fC", flush=True)
    else:
        print("model: top-plate leakage left out", flush=True)
    return params


def run(main):
    """Run a model bench's main, turning a failed simulation or a bad input into a non-zero exit."""
    try:
        main()
    except (SimulationError, MeasureError, WaveformError, ValueError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(2)
