import math

import numpy as np

OSR = 16
SKIRT = 2                          # Hann main lobe, bins each side of the signal


def band_bins(points, osr=OSR):
    """Last in-band bin of a record: points / (2 OSR)."""
    return points // (2 * osr)


def is_prime(value):
    return value > 1 and all(value % factor for factor in range(2, math.isqrt(value) + 1))


def signal_bin(points, osr=OSR):
    """Largest prime bin at or below a quarter of the band that does not divide the record length."""
    candidate = band_bins(points, osr) // 4
    while candidate > SKIRT + 1:
        if is_prime(candidate) and points % candidate:
            return candidate
        candidate -= 1
    raise ValueError(f"a record of {points} points has no room for a signal bin below its band")


def sndr_db(samples, signal, band, skirt=SKIRT):
    """SNDR of a coherent record: Hann window, signal in signal +- skirt, noise in bins 1 to band."""
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if points < 64 or signal - skirt < 1 or signal + skirt > band or band >= points // 2:
        raise ValueError(f"record of {points} points cannot hold signal bin {signal} in a band of {band} bins")
    power = np.abs(np.fft.rfft((samples - samples.mean()) * np.hanning(points))) ** 2
    signal_power = power[signal - skirt:signal + skirt + 1].sum()
    noise_power = power[1:band + 1].sum() - signal_power
    if signal_power <= 0 or noise_power <= 0:
        raise ValueError("record holds no signal or no noise in band")
    return 10 * math.log10(signal_power / noise_power)
