import os

import numpy as np

from . import design, measure

TICK = 1 / 13.824e6
TICKS = 36
RECORD = "loop_step.txt"
INPUT_TICK = 11.5    # vin is stable from tick 0 and phi1e takes it at tick 12
V1_TICK = 12.5       # phi1e has opened and phi1 opens at tick 13
V2_TICK = 27.5       # phi2e has opened and phi2 opens at tick 28
STEP_V = 1.0
STEP_TOLERANCE = 0.01
HELD_PERIODS = 64
PERIOD_TOLERANCE_TICKS = 0.01


def samples(time, timing, vin, vcm, v1, v2, tick=TICK):
    """Per Fs period: the loop input, v1 at the end of phi1 and v2 at the end of phi2, about vcm."""
    starts = measure.rising_edges(time, timing, 0.5 * timing.max())
    if len(starts) < 3:
        raise measure.RecordError("fewer than three periods in the record")
    spread = np.ptp(np.diff(starts)) / tick
    if abs(np.median(np.diff(starts)) / tick - TICKS) > PERIOD_TOLERANCE_TICKS or spread > PERIOD_TOLERANCE_TICKS:
        raise measure.RecordError(f"the timing signal does not repeat every {TICKS} ticks")
    starts = starts[starts + V2_TICK * tick <= time[-1]]
    x = measure.at(time, vin - vcm, starts + INPUT_TICK * tick)
    first = measure.at(time, v1 - vcm, starts + V1_TICK * tick)
    second = measure.at(time, v2 - vcm, starts + V2_TICK * tick)
    return x, first, second


def steps(x, held=HELD_PERIODS):
    """Index of the first period after the rising step, checked against the falling step held periods later."""
    change = np.diff(x)
    rising = np.nonzero(change > 0.5 * STEP_V)[0]
    falling = np.nonzero(change < -0.5 * STEP_V)[0]
    if len(rising) != 1 or len(falling) != 1:
        raise measure.RecordError(f"expected one rising and one falling step, found {len(rising)} and {len(falling)}")
    up, down = rising[0] + 1, falling[0] + 1
    if down - up != held:
        raise measure.RecordError(f"the input falls {down - up} periods after it rises, not {held}")
    for index in (up, down):
        if abs(abs(change[index - 1]) - STEP_V) > STEP_TOLERANCE * STEP_V:
            raise measure.RecordError(f"a step of {change[index - 1]:+.4f} V, not {STEP_V} V")
    if len(x) < down + held:
        raise measure.RecordError(f"only {len(x) - down} periods after the falling step, {held} needed")
    return up


def step_figures(x, first, second, loop, held=HELD_PERIODS):
    """rms error of v1 and v2 against the loop's difference equations over the periods after both steps."""
    up = steps(x, held)
    window = slice(up, up + 2 * held)
    before = up - 1
    reference1, reference2 = design.loop_states(loop, x[window] - x[before])
    error1 = first[window] - first[before] - reference1
    error2 = second[window] - second[before] - reference2
    rms = np.sqrt(np.mean(np.concatenate([error1, error2]) ** 2))
    return {
        "error_db": 20 * np.log10(rms / STEP_V),
        "v1_error_db": 20 * np.log10(np.sqrt(np.mean(error1 ** 2)) / STEP_V),
        "v2_error_db": 20 * np.log10(np.sqrt(np.mean(error2 ** 2)) / STEP_V),
        "v1_swing_v": float(np.ptp(first[before:window.stop])),
        "v2_swing_v": float(np.ptp(second[before:window.stop])),
    }


def figures(folder, loop=None):
    time, columns = measure.read_columns(os.path.join(folder, RECORD), 5)
    x, first, second = samples(time, *columns)
    return step_figures(x, first, second, loop or design.drawn().loop)
