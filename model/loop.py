from bisect import bisect_left
from collections import namedtuple

import numpy as np
from scipy.linalg import expm

from .parameters import TRIM_NOMINAL, speed_parameters

LEVELS = 7
CODES = 8
MODES = ("normal", "tune", "cal")

# STATE VECTOR
# Each integrator is an ideal leaky integrator (w) followed by its closed-loop bandwidth (x).
# x1 and x2 are in loop units at the summer, so y = x1 + x2 - k0 r with r the direct path.
W1, X1, W2, X2, Y = range(5)
STATES = 5

# Period map: x[n+1] = phi x[n] + sum of the columns times the inputs of the period
Step = namedtuple("Step", "phi u_now u_next dac_previous dac_current direct_previous direct_current")


def coefficients(delay):
    """k1, k2, k0 that make the sampled loop (1 - z^-1)^2 for an NRZ pulse from delay*T to (1 + delay)*T."""
    if not 0 <= delay < 1:
        raise ValueError("delay must lie in [0, 1) of a clock period")
    k2 = 1.0
    k1 = 1.5 + delay
    k0 = 2 - k1 * (1 - delay) - k2 * (1 - delay) ** 2 / 2
    return k1, k2, k0


def bits(code):
    """DAC bits of a code, MSB first."""
    return (code >> 2) & 1, (code >> 1) & 1, code & 1


def dac_level(code, weights):
    """Level fed back for a code: +w for a high bit, -w for a low one."""
    return sum((2 * bit - 1) * weight for bit, weight in zip(bits(code), weights))


class Loop:
    """The continuous-time loop of one parameter set, speed, trim code and mode.

    Mode "normal" is the converting loop, "tune" the tuning ramp (integrator 2 held, C1 enlarged to
    the tuning capacitance, DC weights) and "cal" the weight calibration (the tuning capacitance
    kept, k2 cut to k2_cal). The sampling edge is at t = 0 of each period, the DAC level and the
    direct path change at T/2 + excess_delay_s, and the input is linear between its samples at the
    sampling edges.
    """

    def __init__(self, params, speed, trim, mode="normal"):
        if mode not in MODES:
            raise ValueError(f"mode {mode!r}: expected one of {', '.join(MODES)}")
        block = speed_parameters(params, speed)
        if not 0 <= trim < len(block["k1"]):
            raise ValueError(f"trim code {trim} outside 0 to 7")
        self.speed = speed
        self.trim = trim
        self.mode = mode
        self.period = 1 / block["clock_hz"]
        self.pulse_start = self.period / 2 + block["excess_delay_s"]

        # LOOP COEFFICIENTS
        # k1 follows 1/C1. Integrator 2 integrates integrator 1's output voltage, so its path
        # scales with C1 as well. k2, k2_cal and tune_c_ratio are given at code 3. At SPEED high
        # the tuning capacitance is the 3x bank, which carries the trim; at SPEED low it is the
        # untrimmed tuning capacitor added to the trimmed 4x.
        trim_scale = block["k1"][trim] / block["k1"][TRIM_NOMINAL]
        c1_ratio = 1.0
        if mode != "normal":
            tune_ratio = block["tune_c_ratio"]
            c1_ratio = tune_ratio if speed == 1 else 1 + (tune_ratio - 1) * trim_scale
        self.k1 = block["k1"][trim] / c1_ratio
        self.k2 = (block["k2_cal"] if mode == "cal" else block["k2"]) * trim_scale / c1_ratio
        self.k0 = block["k0"]
        self.tau1 = block["int1"]["tau_s"] / trim_scale * c1_ratio
        self.tau2 = block["int2"]["tau_s"] * (block["k2"] / block["k2_cal"] if mode == "cal" else 1.0)
        self.gain1 = block["int1"]["dc_gain"]
        self.gain2 = block["int2"]["dc_gain"]
        self.omega1 = 2 * np.pi * block["int1"]["ugf_hz"]
        self.omega2 = 2 * np.pi * block["int2"]["ugf_hz"]
        self.summer_tau = block["summer_tau_s"]

        # DAC AND QUANTIZER
        # The lower cells' dynamic error applies while the loop switches, not on the static tuning ramp.
        weights = list(params["weights"])
        if mode != "tune":
            weights[1] += params["dynamic_pct"][0] / 100 * weights[0]
            weights[2] += params["dynamic_pct"][1] / 100 * weights[0]
        self.weights = weights
        self.dac_levels = np.array([dac_level(code, weights) for code in range(CODES)])
        self.direct_levels = 2.0 * np.arange(CODES) - LEVELS
        self.trip_points = list(params["trip_points"])
        self.sorted_trips = sorted(self.trip_points)

        self.a, self.b = self.equations()
        self._steps = {}

    def equations(self):
        """Continuous-time state equations dx/dt = a x + b [u, dac, direct]."""
        a = np.zeros((STATES, STATES))
        b = np.zeros((STATES, 3))
        u, dac, direct = range(3)
        T = self.period

        # integrator 1: leak from the finite gain, then its bandwidth
        a[W1, W1] = -1 / (self.gain1 * self.tau1)
        b[W1, u] = self.k1 / T
        b[W1, dac] = -self.k1 / T
        a[X1, W1] = self.omega1
        a[X1, X1] = -self.omega1

        # integrator 2, driven by integrator 1's output
        a[W2, W2] = -1 / (self.gain2 * self.tau2)
        a[W2, X1] = self.k2 / (self.k1 * T)
        a[X2, W2] = self.omega2
        a[X2, X2] = -self.omega2

        # summer pole
        a[Y, X1] = 1 / self.summer_tau
        a[Y, X2] = 1 / self.summer_tau
        a[Y, Y] = -1 / self.summer_tau
        b[Y, direct] = -self.k0 / self.summer_tau
        return a, b

    def held_states(self, integrator1_held):
        held = [W2, X2] if self.mode == "tune" else []
        return held + ([W1, X1] if integrator1_held else [])

    def step(self, hold_first=False, hold_second=False):
        """Exact map over one period, from one sampling edge to the next.

        hold_first and hold_second hold integrator 1 in reset before and after the falling edge.
        The period is cut at T/2 and at the DAC pulse start, and each piece is the matrix exponential
        of the augmented system whose extra states carry the input ramp and the two DAC levels.
        """
        key = (hold_first, hold_second)
        if key not in self._steps:
            self._steps[key] = self._period_map(hold_first, hold_second)
        return self._steps[key]

    def _period_map(self, hold_first, hold_second):
        T = self.period
        size = STATES + 8
        (ramp_down, ramp_up, u_now, u_next,
         dac_previous, dac_current, direct_previous, direct_current) = range(STATES, size)
        pieces = ((0.0, T / 2, False, hold_first),
                  (T / 2, self.pulse_start, False, hold_second),
                  (self.pulse_start, T, True, hold_second))
        total = np.eye(size)
        for start, stop, pulse_moved, held in pieces:
            generator = np.zeros((size, size))
            generator[:STATES, :STATES] = self.a
            generator[:STATES, ramp_down] = self.b[:, 0]
            generator[:STATES, ramp_up] = self.b[:, 0]
            generator[:STATES, dac_current if pulse_moved else dac_previous] = self.b[:, 1]
            generator[:STATES, direct_current if pulse_moved else direct_previous] = self.b[:, 2]
            generator[ramp_down, u_now] = -1 / T
            generator[ramp_up, u_next] = 1 / T
            reset = np.eye(size)
            for index in self.held_states(held):
                generator[index, :] = 0.0
                reset[index, index] = 0.0
            total = expm(generator * (stop - start)) @ reset @ total

        # the input ramp starts at u_now and rises to u_next
        columns = total[:STATES]
        return Step(phi=columns[:, :STATES].copy(),
                    u_now=columns[:, ramp_down] + columns[:, u_now],
                    u_next=columns[:, u_next].copy(),
                    dac_previous=columns[:, dac_previous].copy(),
                    dac_current=columns[:, dac_current].copy(),
                    direct_previous=columns[:, direct_previous].copy(),
                    direct_current=columns[:, direct_current].copy())

    def advance(self, state, step, previous, current, u_now, u_next):
        """State at the next sampling edge, with the word decided at the last edge and the one now."""
        return (step.phi @ state + step.u_now * u_now + step.u_next * u_next
                + step.dac_previous * self.dac_levels[previous] + step.dac_current * self.dac_levels[current]
                + step.direct_previous * self.direct_levels[previous]
                + step.direct_current * self.direct_levels[current])

    def quantize(self, y):
        """Ones of the thermometer code, which is the code: comparators whose trip point y exceeds."""
        return bisect_left(self.sorted_trips, float(y))

    def drive(self, step):
        """DAC and direct-path columns of a step for every (previous, current) word pair."""
        table = np.empty((CODES, CODES, STATES))
        for previous in range(CODES):
            for current in range(CODES):
                table[previous, current] = (step.dac_previous * self.dac_levels[previous]
                                            + step.dac_current * self.dac_levels[current]
                                            + step.direct_previous * self.direct_levels[previous]
                                            + step.direct_current * self.direct_levels[current])
        return table

    def forcing(self, step, inputs):
        """Input columns of every period for input samples u[n]; the last sample is held."""
        inputs = np.asarray(inputs, dtype=float)
        following = np.append(inputs[1:], inputs[-1:])
        return np.outer(inputs, step.u_now) + np.outer(following, step.u_next)

    def settled_state(self, previous):
        """Integrators in reset, summer settled on the direct path of the previous word."""
        state = np.zeros(STATES)
        state[Y] = -self.k0 * self.direct_levels[previous]
        return state

    def run(self, inputs, state=None, previous=4):
        """Run the converting loop on input samples u[n] (loop units, one per sampling edge).

        Returns the codes decided at each edge and the state at each edge, before the decision
        takes effect. The integrators start in reset unless a state is given.
        """
        if self.mode != "normal":
            raise ValueError("run() is the converting loop; tuning and calibration have their own sequences")
        step = self.step()
        phi = step.phi
        drive = self.drive(step)
        forcing = self.forcing(step, inputs)
        state = self.settled_state(previous) if state is None else np.array(state, dtype=float)
        trips = self.sorted_trips
        count = len(forcing)
        codes = np.empty(count, dtype=int)
        states = np.empty((count, STATES))
        for n in range(count):
            states[n] = state
            code = bisect_left(trips, state[Y])
            codes[n] = code
            state = phi @ state + drive[previous, code] + forcing[n]
            previous = code
        return codes, states
