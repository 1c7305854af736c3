import math
from dataclasses import dataclass

import numpy as np

from .calibration import (LOG2N, SETTLE, TUNE_EDGES_MAX, WEIGHT0_NOMINAL, WEIGHT1_NOMINAL,
                          Tuning, Weights, calibrate, correct, tune)
from .loop import LEVELS, X1, X2, Y, Loop
from .noise import idle_input
from .spectrum import band_bins, signal_bin, sndr_db

POINTS = 8192
SETTLE_CYCLES = 512                # dropped before a sine record
AMPLITUDE_DBFS = -6.0

# STABILITY CRITERION
MSA_START_DBFS = -12.0
MSA_STEP_DB = 0.5
MSA_DROP_DB = 3.0                  # SNDR collapse below the best level so far
OVERLOAD_RUN = 4                   # longest run of overloaded samples allowed
STATE_LIMIT = 40.0                 # peak integrator output at the summer, loop units

# Streams of one seed, so that each step draws its own noise
TUNING_STREAM, CALIBRATION_STREAM, RECORD_STREAM = range(3)


@dataclass
class Calibrated:
    tuning: Tuning
    weights: Weights | None        # None after a tuning time-out, which leaves the weights nominal

    @property
    def trim(self):
        return self.tuning.code

    @property
    def w1(self):
        return self.weights.w1 if self.weights else WEIGHT1_NOMINAL

    @property
    def w0(self):
        return self.weights.w0 if self.weights else WEIGHT0_NOMINAL


@dataclass
class Record:
    codes: np.ndarray
    words: np.ndarray
    states: np.ndarray             # loop state at each sampling edge
    signal: int                    # signal bin

    def sndr_db(self, corrected=True):
        samples = self.words if corrected else 2 * self.codes - LEVELS
        return sndr_db(samples, self.signal, band_bins(len(samples)))


def rng_for(seed, speed, stream):
    return np.random.default_rng([seed, speed, stream])


def calibrated(params, speed, seed=1, noise=True):
    """Tuning, then the weight calibration with the chosen trim, as CAL_START runs them.

    The input is zero plus the input offset, and the noise (a .noise estimate) unless noise is False.
    """
    tuning_rng = rng_for(seed, speed, TUNING_STREAM) if noise else None
    tuning = tune(params, speed, idle_input(params, speed, TUNE_EDGES_MAX, tuning_rng))
    if tuning.aborted:
        return Calibrated(tuning=tuning, weights=None)
    edges = 3 * (SETTLE + (1 << LOG2N)) + 1
    calibration_rng = rng_for(seed, speed, CALIBRATION_STREAM) if noise else None
    weights = calibrate(params, speed, tuning.code, idle_input(params, speed, edges, calibration_rng))
    return Calibrated(tuning=tuning, weights=weights)


def sine_record(params, speed, trim, w1=WEIGHT1_NOMINAL, w0=WEIGHT0_NOMINAL,
                amplitude_dbfs=AMPLITUDE_DBFS, points=POINTS, seed=1, noise=True,
                settle=SETTLE_CYCLES, signal=None):
    """Coherent sine record of the converting loop, with raw codes and corrected words.

    The sine has amplitude_dbfs against 7 units and lies in a prime bin; settle cycles run first
    and are dropped. The input offset is always added, the noise only when noise is True.
    """
    signal = signal_bin(points) if signal is None else signal
    cycles = np.arange(settle + points)
    amplitude = LEVELS * 10 ** (amplitude_dbfs / 20)
    inputs = amplitude * np.sin(2 * np.pi * signal * (cycles - settle) / points)
    inputs += idle_input(params, speed, len(cycles), rng_for(seed, speed, RECORD_STREAM) if noise else None)
    codes, states = Loop(params, speed, trim).run(inputs)
    codes = codes[settle:]
    return Record(codes=codes, words=correct(codes, w1, w0), states=states[settle:], signal=signal)


def sndr(params, speed, trim, w1=WEIGHT1_NOMINAL, w0=WEIGHT0_NOMINAL, corrected=True, **record):
    """SNDR in dB of the corrected word (or of the raw code) of a sine record, OSR 16."""
    return sine_record(params, speed, trim, w1, w0, **record).sndr_db(corrected)


def calibrated_sndr(params, speed=1, seed=1, **record):
    """One draw: tuning and calibration, then the SNDR of the corrected word (noise included)."""
    calibration = calibrated(params, speed, seed, record.get("noise", True))
    return calibration, sndr(params, speed, calibration.trim, calibration.w1, calibration.w0, seed=seed, **record)


def overload_run(record, trip_points):
    """Longest run of samples with the summer more than one unit beyond the outer thresholds."""
    low, high = min(trip_points) - 2, max(trip_points) + 2
    summer = record.states[:, Y]
    overloaded = (summer > high) | (summer < low)
    longest = run = 0
    for flag in overloaded:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return longest


def stable(record, trip_points):
    """No overload longer than OVERLOAD_RUN samples and both integrators within STATE_LIMIT."""
    peak = np.abs(record.states[:, [X1, X2]]).max()
    return overload_run(record, trip_points) <= OVERLOAD_RUN and peak <= STATE_LIMIT


def msa(params, speed, trim, w1=WEIGHT1_NOMINAL, w0=WEIGHT0_NOMINAL, points=POINTS, seed=1, noise=True):
    """Maximum stable amplitude in dBFS.

    Sine records of the corrected word are run from -12 dBFS up in 0.5 dB steps. An amplitude
    passes when, over its record (points long, after 512 settling cycles), the summer never stays
    more than one unit beyond the outer thresholds for more than 4 consecutive samples, neither
    integrator's output exceeds 40 loop units at the summer, and the SNDR has not collapsed, that
    is fallen more than 3 dB below the best SNDR of the amplitudes below it. The record-to-record
    scatter of the SNDR with noise is about 1 dB, so a smaller dip does not end the search. The
    result is the highest amplitude below the first one that fails, at most 0 dBFS, or -12.5 dBFS
    when -12 dBFS already fails.
    """
    best = -math.inf
    passed = MSA_START_DBFS - MSA_STEP_DB
    steps = int(round(-MSA_START_DBFS / MSA_STEP_DB))
    for index in range(steps + 1):
        amplitude = MSA_START_DBFS + index * MSA_STEP_DB
        record = sine_record(params, speed, trim, w1, w0, amplitude_dbfs=amplitude, points=points,
                             seed=seed, noise=noise)
        if not stable(record, params["trip_points"]):
            break
        sndr = record.sndr_db()
        if sndr < best - MSA_DROP_DB:
            break
        best = max(best, sndr)
        passed = amplitude
    return passed
