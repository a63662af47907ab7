"""Converter error and noise model."""

import dataclasses

import numpy as np

BITS = 9
BOLTZMANN = 1.380649e-23
COMMON_MODE = 0.5


@dataclasses.dataclass(frozen=True)
class Parameters:
    """One corner and mismatch sample of the analog core.

    Capacitances are in farads, ordered bit 8 to bit 0 and then the dummy
    unit. The offset is the input of the comparator (its n-side top plate
    less its p-side top plate) at which it decides high. The comparator
    noise is an estimate from .noise, since ngspice has no periodic noise
    analysis.
    """
    caps_p: np.ndarray
    caps_n: np.ndarray
    parasitic_p: float
    parasitic_n: float
    offset: float
    comparator_noise: float
    temp_c: float
    vref: float = 1.0
    # Charge that reaches each top plate in one cycle of the comparator's
    # clock, at top-plate voltages less Vcm of leak_offsets (C, V)
    leak_offsets: np.ndarray = dataclasses.field(default_factory=lambda: np.array([-1.0, 1.0]))
    leak_p: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(2))
    leak_n: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(2))

    def __post_init__(self):
        for name in ("caps_p", "caps_n"):
            caps = np.asarray(getattr(self, name), dtype=float)
            if caps.shape != (BITS + 1,) or not np.all(np.isfinite(caps)) or np.any(caps <= 0):
                raise ValueError(f"{name} needs {BITS + 1} positive capacitances, got {caps!r}")
            object.__setattr__(self, name, caps)
        for name in ("parasitic_p", "parasitic_n", "comparator_noise"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be finite and not negative, got {value!r}")
        if not np.isfinite(self.offset):
            raise ValueError(f"offset must be finite, got {self.offset!r}")
        offsets = np.asarray(self.leak_offsets, dtype=float)
        if offsets.ndim != 1 or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
            raise ValueError(f"leak_offsets must rise, got {offsets!r}")
        object.__setattr__(self, "leak_offsets", offsets)
        for name in ("leak_p", "leak_n"):
            charges = np.asarray(getattr(self, name), dtype=float)
            if charges.shape != offsets.shape or not np.all(np.isfinite(charges)):
                raise ValueError(f"{name} needs one finite charge for each offset, got {charges!r}")
            object.__setattr__(self, name, charges)

    @property
    def total_p(self):
        return self.caps_p.sum() + self.parasitic_p

    @property
    def total_n(self):
        return self.caps_n.sum() + self.parasitic_n

    def ktc(self, total):
        """rms of the kT/C sampled on a top plate of this total capacitance."""
        return np.sqrt(BOLTZMANN * (self.temp_c + 273.15) / total)

    def drift(self, top_p, top_n, cycles):
        """Voltage that each top plate gains in the given cycles at these voltages less Vcm."""
        gain_p = np.interp(top_p, self.leak_offsets, self.leak_p) * cycles / self.total_p
        gain_n = np.interp(top_n, self.leak_offsets, self.leak_n) * cycles / self.total_n
        return gain_p, gain_n


def ideal(temp_c=27.0, unit=2.14e-15, vref=1.0):
    """Equal sides, exact binary weights, no parasitic, offset or noise."""
    caps = unit * np.array([2.0**bit for bit in range(BITS - 1, -1, -1)] + [1.0])
    return Parameters(caps, caps.copy(), 0.0, 0.0, 0.0, 0.0, temp_c, vref)


def top_plates(params, trial_bits, vinp, vinn):
    """Top-plate voltages of both sides, less Vcm, for trial bits (rows of bit 8 to bit 0).

    The input was sampled on every bottom plate with the top plates at Vcm.
    The p side's plates then carry the trial bits (1 is VREF), the n side's
    their complement, and both dummies VSS.
    """
    vref = params.vref
    p_levels = vref * trial_bits
    n_levels = vref * (1 - trial_bits)
    top_p = (p_levels @ params.caps_p[:BITS] - vinp * params.caps_p.sum()) / params.total_p
    top_n = (n_levels @ params.caps_n[:BITS] - vinn * params.caps_n.sum()) / params.total_n
    return top_p, top_n


def convert(params, vinp, vinn, rng=None):
    """Codes for the inputs at the sampling instants, as the controller converts.

    With rng, each conversion draws kT/C on both top plates and each
    decision draws the comparator's noise.
    """
    vinp = np.atleast_1d(np.asarray(vinp, dtype=float))
    vinn = np.atleast_1d(np.asarray(vinn, dtype=float))
    if vinp.shape != vinn.shape or vinp.ndim != 1:
        raise ValueError("vinp and vinn must be equal-length vectors")
    if not (np.all(np.isfinite(vinp)) and np.all(np.isfinite(vinn))):
        raise ValueError("an input is not finite")
    count = vinp.size

    # Sample kT/C on both top plates
    if rng is None:
        sampled_p = sampled_n = np.zeros(count)
    else:
        sampled_p = rng.normal(0.0, params.ktc(params.total_p), count)
        sampled_n = rng.normal(0.0, params.ktc(params.total_n), count)

    # Leak for the cycle before the drivers take the plates, at Vcm
    lost_p, lost_n = params.drift(sampled_p, sampled_n, 1.0)

    # Search from bit 8 down, bit 0 decided like the others
    # Each trial stands for a cycle, and the comparator decides halfway.
    trial_bits = np.zeros((count, BITS))
    for position in range(BITS):
        trial_bits[:, position] = 1
        top_p, top_n = top_plates(params, trial_bits, vinp, vinn)
        top_p = top_p + sampled_p + lost_p
        top_n = top_n + sampled_n + lost_n
        gain_p, gain_n = params.drift(top_p, top_n, 0.5)
        difference = (top_n + gain_n) - (top_p + gain_p)
        if rng is not None and params.comparator_noise > 0:
            difference = difference + rng.normal(0.0, params.comparator_noise, count)
        trial_bits[:, position] = difference > params.offset
        lost_p, lost_n = lost_p + 2 * gain_p, lost_n + 2 * gain_n

    weights = 2 ** np.arange(BITS - 1, -1, -1)
    return (trial_bits @ weights).astype(int)


def differential(vdiff):
    """(vinp, vinn) about the input common mode for a differential input."""
    vdiff = np.asarray(vdiff, dtype=float)
    return COMMON_MODE + vdiff / 2, COMMON_MODE - vdiff / 2
