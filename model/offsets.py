"""Offsets at the modulator input before and after trim, and the trim DAC's steps."""

import numpy as np

CODES = 32
MID_CODE = 16
# Tone-off offset of a part, sigma at the modulator input (the architecture's limit for the trim range)
OFFSET_SIGMA = 1.9e-3


class TrimDac:
    """Differential filter output with the tone off at each TRIM code, core and DAC together."""

    def __init__(self, outputs):
        outputs = np.asarray(outputs, dtype=float)
        if outputs.shape != (CODES,) or not np.all(np.isfinite(outputs)):
            raise ValueError(f"a trim DAC needs {CODES} finite outputs")
        self.outputs = outputs

    def output(self, code):
        if not (0 <= code < CODES and int(code) == code):
            raise ValueError(f"TRIM code {code} is outside 0 to {CODES - 1}")
        return float(self.outputs[int(code)])

    def lsb(self):
        return float((self.outputs[-1] - self.outputs[0]) / (CODES - 1))

    def steps(self):
        return np.diff(self.outputs)

    def dnl(self):
        """Each step's error in LSB."""
        return self.steps() / self.lsb() - 1

    def systematic_offset(self):
        return self.output(MID_CODE)


def mismatch_offset(seed, sigma=OFFSET_SIGMA):
    """The part's own offset: a seeded normal draw, zero for the nominal part (no seed)."""
    if seed is None:
        return 0.0
    return float(np.random.default_rng(seed).normal(0.0, sigma))


def offset_before_trim(dac, mismatch):
    return dac.systematic_offset() + mismatch


def offset_after_trim(dac, mismatch, code):
    return dac.output(code) + mismatch


def nearest_code(dac, mismatch):
    """The code that leaves the smallest offset; the production search aims at the same code."""
    return int(np.argmin(np.abs(dac.outputs + mismatch)))
