from dataclasses import dataclass

import numpy as np

from .loop import Y, Loop
from .parameters import TRIM_NOMINAL

# SEQUENCER CONSTANTS (keedac_cal defaults)
SETTLE = 256
LOG2N = 14
TRIM_RESET = TRIM_NOMINAL
RAMPS = 2
RESET_CYCLES = 4
HOLD_CYCLES = 5
RAMP_LIMIT = 127
SUM_WIDTH = 13
TUNE_EDGES_MAX = 600               # above the longest sequence with two time-outs

WEIGHT2 = 16384
WEIGHT1_NOMINAL = 8192
WEIGHT0_NOMINAL = 4096
WORD_MAX = 32767
WORD_MIN = -32768

RAMP_DOWN_CODE = 4                 # level +1
RAMP_UP_CODE = 3                   # level -1
LOW_BITS = (0b00, 0b10, 0b11)      # {b1, b0} of steps A, B and C

RESET, DOWN, HOLD, UP, FINISH = range(5)


@dataclass
class Tuning:
    code: int                      # trim code after tuning
    aborted: bool                  # a ramp timed out, so the code stayed at TRIM_RESET
    total: int                     # crossing sum S over both ramps
    edges: int                     # clock edges from the start edge to step A (or to idle)


@dataclass
class Weights:
    w1: int                        # registers W1 and W0, in 1/16384 of the MSB
    w0: int
    counts: tuple                  # MSB ones in steps A, B and C


def signed(value, width):
    """Two's complement wrap of an integer register."""
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


def sum_limit(code, low_speed, trim_reset=TRIM_RESET):
    """Crossing sum below which the trim code exceeds code, worked out as keedac_cal does at elaboration."""
    reset_c = 82 + 6 * trim_reset
    below = 82 + 6 * code
    above = below + 6
    numerator = ((reset_c + 300) * 5600 if low_speed else reset_c * 22400) * RAMPS * (below + above)
    denominator = 412 * below * above
    return (numerator + denominator - 1) // denominator


def below_sum(count):
    """Sum of (k - 3) over the thresholds below a count of ones."""
    return sum(k - 3 for k in range(count))


def tune(params, speed, inputs):
    """Trim code chosen by the tuning ramps of keedac_cal, edge by edge.

    inputs holds the input samples (loop units) from the start edge on, at least TUNE_EDGES_MAX
    of them. The start edge is edge 0, where integrator 1 goes into reset.
    """
    loop = Loop(params, speed, TRIM_RESET, "tune")
    limits = [sum_limit(code, speed == 0) for code in range(7)]
    state = loop.settled_state(RAMP_DOWN_CODE)
    previous = RAMP_DOWN_CODE

    phase, ramp_timer, second_ramp = RESET, 0, False
    hold_early, hold_late, tune_up = True, False, False
    best, total, code, aborted = 0, 0, TRIM_RESET, False

    for edge in range(len(inputs)):
        # RISING EDGE
        if edge > 0:
            count = loop.quantize(state[Y])
            if phase == RESET:
                if ramp_timer == RESET_CYCLES - 1:
                    phase, ramp_timer, hold_early = DOWN, 0, False
                else:
                    ramp_timer += 1
            elif phase == DOWN:
                if count == 0:
                    phase, ramp_timer = HOLD, 0
                elif ramp_timer == RAMP_LIMIT:
                    phase, ramp_timer, aborted, hold_early = FINISH, 0, True, True
                else:
                    ramp_timer += 1
            elif phase == HOLD:
                if ramp_timer == HOLD_CYCLES - 1:
                    phase, ramp_timer, best, tune_up = UP, 0, 0, True
                else:
                    ramp_timer += 1
            elif phase == UP:
                if count > best:
                    total = signed(total + (below_sum(count) - below_sum(best)) * ramp_timer, SUM_WIDTH)
                    best = count
                if count == 7:
                    ramp_timer, tune_up, hold_early = 0, False, True
                    if not second_ramp:
                        phase, second_ramp = RESET, True
                    else:
                        phase = FINISH
                        code = sum(total < limit for limit in limits)
                elif ramp_timer == RAMP_LIMIT:
                    phase, ramp_timer, aborted, tune_up, hold_early = FINISH, 0, True, False, True
                else:
                    ramp_timer += 1
            elif ramp_timer == RESET_CYCLES - 1:
                return Tuning(code=TRIM_RESET if aborted else code, aborted=aborted, total=total, edges=edge)
            else:
                ramp_timer += 1

        # FALLING EDGE
        # The second ramp leaves reset half a cycle after the rising edge.
        hold_first = hold_early or hold_late
        hold_late = hold_early and second_ramp and phase == RESET
        hold_second = hold_early or hold_late

        current = RAMP_UP_CODE if tune_up else RAMP_DOWN_CODE
        following = inputs[edge + 1] if edge + 1 < len(inputs) else inputs[edge]
        state = loop.advance(state, loop.step(hold_first, hold_second), previous, current, inputs[edge], following)
        previous = current

    raise RuntimeError(f"tuning did not finish within {len(inputs)} edges of input")


def schedule(edge, settle, cycles):
    """Step whose count takes the MSB at an edge (None while settling), and the lower bits after it.

    Edge 0 enters step A. The count of a step runs over its last cycles edges, and the step
    changes at its last counted edge, so the word after that edge already has the next bits.
    """
    step_edges = settle + cycles
    counted = (edge - 1) // step_edges if edge >= 1 and (edge - 1) % step_edges >= settle else None
    return counted, LOW_BITS[min(edge // step_edges, 2)]


def calibrate(params, speed, trim, inputs, settle=SETTLE, log2n=LOG2N):
    """Weights W1 and W0 from steps A to C of keedac_cal, edge by edge.

    Step A starts at edge 0 with both integrators leaving reset. Each step is settle + 2^log2n
    edges; the middle comparator is counted at the last 2^log2n edges of each step, and the DAC
    word after each edge is {MSB, b1, b0} with the step's lower bits. inputs needs
    3 (settle + 2^log2n) + 1 samples.
    """
    loop = Loop(params, speed, trim, "cal")
    cycles = 1 << log2n
    step_edges = settle + cycles
    edges = 3 * step_edges + 1
    if len(inputs) < edges:
        raise ValueError(f"calibration needs {edges} input samples, got {len(inputs)}")
    step = loop.step()
    phi = step.phi
    drive = loop.drive(step)
    forcing = loop.forcing(step, inputs[:edges])
    middle = loop.trip_points[3]
    previous = RAMP_DOWN_CODE
    state = loop.settled_state(previous)
    counts = [0, 0, 0]

    for edge in range(edges):
        msb = int(state[Y] > middle)
        counted, low_bits = schedule(edge, settle, cycles)
        if counted is not None:
            counts[counted] += msb
        if edge == edges - 1:
            break
        word = 4 * msb + low_bits
        state = phi @ state + drive[previous, word] + forcing[edge]
        previous = word

    scale = 14 - log2n
    return Weights(w1=signed((counts[0] - counts[1]) << scale, 16),
                   w0=signed((counts[1] - counts[2]) << scale, 16),
                   counts=tuple(counts))


def correct(codes, w1=WEIGHT1_NOMINAL, w0=WEIGHT0_NOMINAL):
    """Corrected words of keedac_correct: sum of (2 d_k - 1) W_k, saturated to 16 bits."""
    codes = np.asarray(codes, dtype=int)
    terms = [((codes >> shift) & 1) * 2 - 1 for shift in (2, 1, 0)]
    words = terms[0] * WEIGHT2 + terms[1] * int(w1) + terms[2] * int(w0)
    return np.clip(words, WORD_MIN, WORD_MAX)

