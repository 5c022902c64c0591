"""One detector part at one corner and temperature: tone to filtered output to 4096-cycle counts."""

from dataclasses import dataclass, field

import numpy as np

from gain import conversion_gain, duty_cycle_factor, ladder_attenuation, limiter_offset_factor, switch_loss
from lo import LevelCurve, lo_phase
from modulator import CYCLES, FULLSCALE, readings
from offsets import TrimDac, mismatch_offset

SELECTS = ("test", "tap")


@dataclass
class BlockParameters:
    """What the block runs give at one corner and temperature."""

    levels: tuple
    rfin_amplitudes: tuple
    rf_amplitudes: tuple
    lo_phases_deg: tuple
    lon_duties: tuple
    lop_duties: tuple
    trim_outputs: tuple
    ota_gain_db: float
    cs_over_cint: float
    noise: float = 0.0
    fullscale: float = FULLSCALE
    tap_arm: float = 1.0
    limiter_drive: tuple = field(default=())

    def leak(self):
        """Finite OTA gain A leaves the integrator a pole at 1 - (Cs/Cint)/A."""
        return self.cs_over_cint / 10 ** (self.ota_gain_db / 20)


class Part:
    def __init__(self, parameters, seed=None, offset=None, limiter_offset=0.0):
        self.parameters = parameters
        levels = parameters.levels
        self.switch = LevelCurve(levels, [switch_loss(a, level) for a, level in zip(parameters.rfin_amplitudes, levels, strict=True)])
        self.ladder = LevelCurve(levels, [ladder_attenuation(rf, rfin) for rf, rfin in zip(parameters.rf_amplitudes, parameters.rfin_amplitudes, strict=True)])
        self.phase = lo_phase(parameters.lo_phases_deg, levels)
        duties = [(duty_cycle_factor(n) + duty_cycle_factor(p)) / 2 for n, p in zip(parameters.lon_duties, parameters.lop_duties, strict=True)]
        self.duty = LevelCurve(levels, duties)
        self.drive = LevelCurve(levels, parameters.limiter_drive) if parameters.limiter_drive else None
        self.limiter_offset = limiter_offset
        self.dac = TrimDac(parameters.trim_outputs)
        self.mismatch = mismatch_offset(seed) if offset is None else offset
        # Reading noise has its own stream, seeded for the nominal part too, so that a run repeats.
        self.rng = np.random.default_rng([0 if seed is None else seed, 1])
        self.state = 0.0

    def conversion_gain(self, level):
        """Filtered output per volt of tone at this level. The filter draws no DC current, so the mixer
        and filter add no loss of their own here; what the transistors lose beyond these terms shows as
        the model's disagreement with the core."""
        k = self.switch(level) * self.ladder(level)
        gain = conversion_gain(k, self.phase(level)) * self.duty(level)
        if self.drive is not None and self.limiter_offset:
            gain *= limiter_offset_factor(self.limiter_offset, self.drive(level))
        return gain

    def filter_output(self, select, level, code):
        if select not in SELECTS:
            raise ValueError(f"select {select!r} is neither 'test' nor 'tap'")
        if level < 0:
            raise ValueError(f"a tone of {level} V is no level")
        signal = self.conversion_gain(level) * level if level else 0.0
        if select == "tap":
            signal *= self.parameters.tap_arm
        return signal + self.dac.output(code) + self.mismatch

    def read(self, select, level, code, windows):
        """Consecutive 4096-cycle counts. The integrator is never reset, so its state carries over."""
        if windows < 1 or int(windows) != windows:
            raise ValueError(f"{windows} windows are no reading")
        vin = self.filter_output(select, level, code)
        counts = []
        for _ in range(int(windows)):
            noise = self.rng.normal(0.0, self.parameters.noise) if self.parameters.noise else 0.0
            window, self.state = readings(vin + noise, 1, CYCLES, self.parameters.fullscale, self.parameters.leak(), 0.0, self.state)
            counts.extend(window)
        return counts


def ideal_reading(vin, fullscale=FULLSCALE):
    """Unquantised count of a held input, for the filtered-output share of an error."""
    return CYCLES * (1 + vin / fullscale) / 2
