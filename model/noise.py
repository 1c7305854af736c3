import numpy as np

from .loop import LEVELS
from .parameters import speed_parameters


def units_per_volt(params):
    """Loop units of input per volt of differential input: 7 units at full scale."""
    return LEVELS / params["full_scale_v"]


def psd_at(table, frequencies):
    """One-sided PSD of a [f_hz, v2_per_hz] table, linear in log frequency, held beyond its ends."""
    table = np.asarray(table, dtype=float)
    return np.interp(np.log(np.maximum(frequencies, 1e-30)), np.log(table[:, 0]), table[:, 1])


def noise_sequence(table, clock_hz, count, rng):
    """Seeded noise samples at the clock rate whose spectrum up to clock/2 follows the PSD table.

    The noise is synthesised bin by bin, with complex Gaussian amplitudes of the table's power,
    so it is band-limited to half the clock. Units follow the table (V for V^2/Hz).
    """
    frequencies = np.fft.rfftfreq(count, 1 / clock_hz)
    psd = psd_at(table, frequencies)
    psd[0] = 0.0
    if count % 2 == 0:
        psd[-1] = 0.0
    if not psd.any():
        return np.zeros(count)
    amplitude = np.sqrt(count * psd * clock_hz / 4)
    spectrum = amplitude * (rng.standard_normal(len(psd)) + 1j * rng.standard_normal(len(psd)))
    return np.fft.irfft(spectrum, n=count)


def input_noise(params, speed, count, rng):
    """Input-referred noise of one speed in loop units (from the .noise estimate in the parameters)."""
    block = speed_parameters(params, speed)
    return noise_sequence(block["noise_psd"], block["clock_hz"], count, rng) * units_per_volt(params)


def idle_input(params, speed, count, rng=None):
    """Input of the foreground steps: zero signal plus the input offset, and the noise when an rng is given."""
    level = np.full(count, params["input_offset_v"] * units_per_volt(params))
    if rng is not None:
        level += input_noise(params, speed, count, rng)
    return level
