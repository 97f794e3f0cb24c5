import numpy as np
import pytest

from autoscip import stimulus

PERIOD = 36 * stimulus.TICK


def parse(name):
    lines = stimulus.deck_lines(name).splitlines()
    tstop = float(lines[1].split("=")[1])
    rows = [line.split()[1:] for line in lines if line.startswith("+ ") and len(line.split()) == 3]
    return tstop, np.array([[float(time), float(value)] for time, value in rows])


def period_start(n):
    return (stimulus.FIRST_SYNC_TICKS + 36 * n) * stimulus.TICK


def test_calibrated_tone_holds_vcm_until_after_done():
    _, points = parse("tone_cal")
    hold = stimulus.CAL_HOLD_PERIODS
    assert stimulus.HOLD_PERIODS["tone_cal"] == hold
    first_move = period_start(hold - 1) + stimulus.DAC_TICK * stimulus.TICK
    before = points[points[:, 0] < first_move + stimulus.DAC_EDGE / 2]
    assert before[0].tolist() == [0.0, 0.0]
    assert np.all(before[1:, 1] == stimulus.VCM)
    assert before[-1, 0] == pytest.approx(first_move, abs=1e-12)
    assert first_move > period_start(stimulus.DONE_PERIODS) + PERIOD

    # every level from enable to the last period before the staircase
    instants = period_start(np.arange(hold)) + (12 - 0.5) * stimulus.TICK
    assert np.all(np.interp(instants, points[:, 0], points[:, 1]) == stimulus.VCM)


def test_calibrated_tone_is_the_tone_delayed_by_whole_periods():
    tone_stop, tone = parse("tone")
    cal_stop, cal = parse("tone_cal")
    shift = stimulus.CAL_HOLD_PERIODS * PERIOD
    assert cal_stop == pytest.approx(tone_stop + shift, abs=1e-12)

    # the ramp of the tone ends on its first level, which the delayed copy steps to from vcm
    assert cal[3, 1] == tone[1, 1]
    assert cal[3, 0] - cal[2, 0] == pytest.approx(stimulus.DAC_EDGE, abs=1e-12)
    assert len(cal) == len(tone) + 2
    assert np.allclose(cal[4:, 0], tone[2:, 0] + shift, rtol=0, atol=1e-12)
    assert np.array_equal(cal[4:, 1], tone[2:, 1])


def test_calibrated_tone_keeps_phase_and_dac_window():
    _, points = parse("tone_cal")
    hold = stimulus.CAL_HOLD_PERIODS
    levels = stimulus.dac_levels("tone_cal")
    n = np.arange(len(levels))
    sampled = np.interp(period_start(n) + (12 - 0.5) * stimulus.TICK, points[:, 0], points[:, 1])
    expected = stimulus.staircase(stimulus.TONES["tone"], len(levels) - hold)
    assert np.allclose(sampled[hold:], expected, rtol=0, atol=1e-6)
    assert sampled[hold] == pytest.approx(stimulus.VCM + 0.5 * np.sin(0.3), abs=1e-6)

    moves = points[2::2, 0]
    ticks = ((moves - stimulus.FIRST_SYNC_TICKS * stimulus.TICK) % PERIOD) / stimulus.TICK
    assert np.allclose(ticks, stimulus.DAC_TICK, rtol=0, atol=1e-3)
