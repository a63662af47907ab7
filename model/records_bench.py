"""Linearity and SNDR over input frequency from the model."""

import dataclasses
import os

import numpy as np

from . import blocks
from .converter import BITS
from .sndr_bench import NOISE_SEED
from .spectrum import CYCLES, RECORD, SAMPLE_RATE, code_edges, linearity, power_spectrum, sine_codes, sndr_db

# Prime cycle counts of the 4096-sample record, from 0.6 kHz to near Nyquist
SWEEP_CYCLES = [23, 101, 257, 509, 1021, 1531, 2039]
# Comparator noise above the estimate, the plan's 0.4 mV among them (V rms)
NOISE_SWEEP = [0.4e-3, 0.7e-3, 1.0e-3]


def main():
    folder = blocks.run_folder()
    params = blocks.parameters()
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)

    # Write DNL and INL of every code
    dnl, inl = linearity(code_edges(params))
    codes = np.arange(1, 2**BITS - 1)
    np.savetxt(folder / "linearity.csv", np.column_stack([codes, dnl, inl[:-1]]), delimiter=",",
               header="code,dnl_lsb,inl_lsb", comments="", fmt=["%d", "%.4f", "%.4f"])
    print(f"model: linearity of codes 1 to {2**BITS - 2} written to linearity.csv")

    # Write SNDR over input frequency, with noise draws
    rows = []
    for cycles in SWEEP_CYCLES:
        rng = np.random.default_rng([NOISE_SEED, sample, cycles])
        rows.append((cycles * SAMPLE_RATE / RECORD, sndr_db(sine_codes(params, rng, cycles), cycles)))
    np.savetxt(folder / "sndr_frequency.csv", rows, delimiter=",", header="frequency_hz,sndr_db",
               comments="", fmt=["%.1f", "%.3f"])
    for frequency, value in rows:
        print(f"model: SNDR {value:.2f} dB at {frequency / 1e3:.2f} kHz")

    # Show the SNDR's margin against a larger comparator noise
    for noise in NOISE_SWEEP:
        louder = dataclasses.replace(params, comparator_noise=noise)
        value = sndr_db(sine_codes(louder, np.random.default_rng([NOISE_SEED, sample])), CYCLES)
        print(f"model: SNDR {value:.2f} dB with {noise * 1e3:.1f} mV rms of comparator noise")

    # Write one spectrum of the SNDR bench's sine
    codes_sine = sine_codes(params, np.random.default_rng([NOISE_SEED, sample]))
    power = power_spectrum(codes_sine)
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / power[CYCLES]) - 1.0
    frequency = np.arange(power.size) * SAMPLE_RATE / RECORD
    np.savetxt(folder / "spectrum.csv", np.column_stack([frequency, dbfs]), delimiter=",",
               header="frequency_hz,dbfs", comments="", fmt=["%.1f", "%.2f"])

    print(f"dnl_max_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl_max_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"sndr_min_db = {min(value for _, value in rows):.3f}")


if __name__ == "__main__":
    blocks.run(main)
