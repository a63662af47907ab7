#!/usr/bin/env python3
"""Datasheet curves."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.codes import PERIOD  # noqa: E402
from measure.waveform import crossings, read_table, signal  # noqa: E402

SIZE = (6.4, 3.2)
DPI = 100


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"datasheet_plots: no {path}")
    return np.genfromtxt(path, delimiter=",", names=True)


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {out / name}")


def linearity(records, out):
    data = read_csv(records / "linearity.csv")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.0), sharex=True)
    top.plot(data["code"], data["dnl_lsb"], lw=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(data["code"], data["inl_lsb"], lw=0.8, color="C1")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.set_title("Model, slow corner at 70 C, mismatch sample 1, no noise draws", fontsize=9)
    save(figure, out, "model_linearity.png")


def spectrum(records, out):
    data = read_csv(records / "spectrum.csv")
    sweep = read_csv(records / "sndr_frequency.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [2, 1]})
    left.plot(data["frequency_hz"][1:] / 1e3, data["dbfs"][1:], lw=0.6)
    left.set_xlabel("frequency (kHz)")
    left.set_ylabel("dBFS")
    left.set_ylim(-130, 5)
    left.set_title("-1 dBFS sine, 4096 samples", fontsize=9)
    right.plot(sweep["frequency_hz"] / 1e3, sweep["sndr_db"], "o-")
    right.axhline(50, color="C3", ls="--", lw=0.8)
    right.set_ylim(45, 58)
    right.set_xlabel("input (kHz)")
    right.set_ylabel("SNDR (dB)")
    right.set_title("SNDR over input", fontsize=9)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    save(figure, out, "model_spectrum.png")


# Run folders of the two SNDR rows, with their labels
# signoff run names the hot runs slow_temp_70, signoff sim slow_temp_70.0.
SNDR_ROWS = {"slow_temp_70": "slow, 70 C (row sndr)", "typical": "typical, 27 C (row sndr_typical)"}


def sndr_samples(runs, out):
    """SNDR of every mismatch sample of the two rows, read from each model_sndr run's log."""
    groups = {where: [] for where in SNDR_ROWS}
    for log in sorted(Path(runs).glob("*/command.log")):
        match = re.fullmatch(r"(.+?)(?:\.0)?_sample_(\d+)", log.parent.name)
        if not match or match.group(1) not in groups:
            continue
        values = re.findall(r"^sndr_db = (\S+)$", log.read_text(), re.MULTILINE)
        if len(values) != 1:
            sys.exit(f"datasheet_plots: {log} holds no single sndr_db")
        groups[match.group(1)].append((int(match.group(2)), float(values[0])))
    if not all(groups.values()):
        sys.exit(f"datasheet_plots: {runs} lacks the runs of {', '.join(w for w, p in groups.items() if not p)}")
    figure, axis = plt.subplots(figsize=SIZE)
    # Set the two rows slightly apart, since one sample's values lie close together
    for number, (where, points) in enumerate(groups.items()):
        points.sort()
        axis.plot([sample + 0.15 * (2 * number - 1) for sample, _ in points], [value for _, value in points], "o",
                  color=f"C{number}", label=SNDR_ROWS[where])
    axis.set_xticks(range(1, 1 + max(len(points) for points in groups.values())))
    axis.axhline(50, color="C3", ls="--", lw=0.8, label="50 dB, slow at 70 C")
    axis.axhline(53, color="C2", ls=":", lw=0.8, label="53 dB stretch, typical")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("SNDR (dB)")
    axis.set_ylim(48, 57)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    save(figure, out, "model_sndr_samples.png")


def wakeup(runs, out):
    """VCM and the sampling control after PD release at each corner, from the wakeup bench."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.0), sharex=True)
    found = False
    for number, corner in enumerate(["typical", "slow", "fast"]):
        path = Path(runs) / corner / "wakeup.txt"
        if not path.is_file():
            continue
        found = True
        table = read_table(path)
        time = signal(table, "time") * 1e6
        top.plot(time, signal(table, "v(xadc.xcore.vcm)"), lw=0.8, color=f"C{number}", label=corner)
        bottom.plot(time, signal(table, "v(xadc.xcore.top_en)") + 1.5 * number, lw=0.6, color=f"C{number}")
        bottom.plot(time, signal(table, "v(valid)") + 1.5 * number, lw=0.6, color=f"C{number}", ls="--")
        if number == 0:
            top.plot(time, signal(table, "v(pd_s)"), lw=0.6, color="0.5", label="PD")
    if not found:
        sys.exit(f"datasheet_plots: no wakeup.txt under {runs}")
    top.set_ylabel("VCM (V)")
    top.legend(fontsize=8, loc="lower right")
    bottom.set_ylabel("top_en, VALID (offset)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(0, 30)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, out, "wakeup.png")


def duty_period(runs, out):
    """One duty-cycled period at RATE = 1, typical, from the wakeup bench."""
    path = Path(runs) / "typical" / "wakeup.txt"
    if not path.is_file():
        sys.exit(f"datasheet_plots: no {path}")
    table = read_table(path)
    time = signal(table, "time")
    rises = crossings(time, signal(table, "v(valid)"), 0.6, rising=True)
    if rises.size < 2:
        sys.exit(f"datasheet_plots: {path} holds fewer than two VALID pulses")

    # Last whole period, from the VALID before it to a cycle after its own
    start, end = rises[-2], rises[-1] + PERIOD
    shown = (time >= start) & (time <= end)
    micro = (time[shown] - start) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.0), sharex=True)
    top.plot(micro, signal(table, "v(xadc.xcore.vcm)")[shown], lw=0.8, label="VCM")
    top.set_ylabel("VCM (V)")
    top.set_title("Transistors at typical, RATE = 1, one period of 24 cycles", fontsize=9)
    traces = [("v(xadc.xcore.vcm_pd)", "power-down"), ("v(xadc.xcore.top_en)", "top switches"),
              ("v(xadc.xcore.bp_en)", "bottom switches"), ("v(valid)", "VALID")]
    for number, (name, label) in enumerate(traces):
        bottom.plot(micro, signal(table, name)[shown] + 1.5 * (len(traces) - 1 - number), lw=0.7,
                    color=f"C{number + 1}", label=label)
    bottom.set_yticks([])
    bottom.set_ylabel("controls (offset)")
    bottom.set_xlabel("time after VALID (us)")
    bottom.legend(fontsize=7, loc="lower center", bbox_to_anchor=(0.5, 0.98), ncol=4, frameon=False)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, out, "duty_period.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=Path, required=True, help="run folder of model_records")
    parser.add_argument("--sndr", type=Path, required=True, help="spec/model_sndr folder of a model_sndr run")
    parser.add_argument("--wakeup", type=Path, required=True, help="spec/wakeup folder of a wakeup run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    linearity(args.records, args.out)
    spectrum(args.records, args.out)
    sndr_samples(args.sndr, args.out)
    wakeup(args.wakeup, args.out)
    duty_period(args.wakeup, args.out)


if __name__ == "__main__":
    main()
