"""SNDR of the model at one corner and sample."""

import os

import numpy as np

from . import blocks
from .spectrum import CYCLES, RECORD, sndr_db, sine_codes

# Noise draws are seeded from the mismatch sample, so every run repeats.
NOISE_SEED = 9001


def main():
    # Leave out the top-plate leakage
    # It moved this SNDR by at most 0.01 dB at slow, 70 C and 0.02 dB at
    # typical, either way, and its deck took three quarters of a run's CPU.
    params = blocks.parameters(with_leakage=False)
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)
    rng = np.random.default_rng([NOISE_SEED, sample])
    codes = sine_codes(params, rng)
    quiet = sndr_db(sine_codes(params), CYCLES)
    print(f"model: {RECORD} samples of a -1 dBFS sine, {CYCLES} cycles, codes {codes.min()} to {codes.max()}")
    print(f"model: SNDR without noise draws {quiet:.2f} dB")
    print(f"offset_mv = {params.offset * 1e3:.4f}")
    print(f"comparator_noise_mv = {params.comparator_noise * 1e3:.4f}")
    print(f"sndr_db = {sndr_db(codes, CYCLES):.3f}")


if __name__ == "__main__":
    blocks.run(main)
