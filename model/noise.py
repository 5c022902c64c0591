"""Noise of one 4096-cycle reading: an estimate from the core's .noise and the sampling capacitor's kT/C.

ngspice has no periodic noise analysis and its devices are silent in transient, so the core's noise is
taken at its operating point with the LO at rest, and the modulator's as kT/C of its sampling capacitor."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def kelvin(celsius):
    return celsius + 273.15


def thermal_density(resistance, celsius):
    """Open-circuit noise density of a resistor, V/sqrt(Hz)."""
    return math.sqrt(4 * BOLTZMANN * kelvin(celsius) * resistance)


def ktc_variance(capacitance, celsius):
    return BOLTZMANN * kelvin(celsius) / capacitance


def sampling_noise(capacitance, celsius, cycles):
    """Differential kT/C of the modulator's averaged over a window. Each cycle samples the input and
    the reference onto both Cs, four kT/C events, and the window's count averages them."""
    return math.sqrt(4 * ktc_variance(capacitance, celsius) / cycles)


def window_noise(frequencies, densities, window):
    """RMS of a window's mean of a noise with the given output density, through |sinc(pi f T)|^2."""
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequencies.shape != densities.shape or len(frequencies) < 2:
        raise ValueError("a noise spectrum needs a density at two or more frequencies")
    if np.any(np.diff(frequencies) <= 0) or not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise ValueError("a noise spectrum needs rising frequencies and finite, positive densities")
    weight = np.sinc(frequencies * window) ** 2
    power = densities**2 * weight
    return math.sqrt(float(np.sum(np.diff(frequencies) * (power[1:] + power[:-1]) / 2)))


def reading_noise(core_noise, sampling):
    return math.hypot(core_noise, sampling)
