import numpy as np
import pytest

from autoscip import design, measure, step

# A loop with no feedback from v2: v1[n] = (v1[n-1] - x[n]) / 2 and v2[n] = v2[n-1] + v1[n].
PLAIN = design.Loop(B=1, D=1, F=1, G=1, A=1, C=0)
PLAIN_V1 = [-0.5, -0.75, -0.875, -0.9375, -0.96875]     # after a 1 V step
PLAIN_V2 = [-0.5, -1.25, -2.125, -3.0625, -4.03125]

SETTLE = 6
VCM = 1.5


def plain_response(count):
    """Closed form of the plain loop's step response."""
    n = np.arange(count)
    v1 = -(1 - 0.5 ** (n + 1))
    v2 = -(n + 1) + (1 - 0.5 ** (n + 1))
    return v1, v2


def sequences(loop, held=step.HELD_PERIODS, after=step.HELD_PERIODS + 2):
    x = np.concatenate([np.zeros(SETTLE), np.ones(held), np.zeros(after)])
    v1, v2 = design.loop_states(loop, x)
    return x - 0.5, v1 + 0.1, v2 - 0.2


def write_record(folder, x, v1, v2, v1_tick=6, v2_tick=22, periods=None):
    """A record in wrdata columns: v1 moves in phi1 and v2 in phi2 unless told otherwise."""
    tick = step.TICK
    count = len(x) if periods is None else periods
    quarters = np.arange(0, count * step.TICKS * 4)
    time = quarters * tick / 4
    index = quarters // (4 * step.TICKS)
    within = (quarters % (4 * step.TICKS)) / 4
    timing = np.where(within < 13, 1.2, 0.0)
    vin = VCM + x[index]
    first = VCM + np.where(within >= v1_tick, v1[index], v1[np.maximum(index - 1, 0)])
    second = VCM + np.where(within >= v2_tick, v2[index], v2[np.maximum(index - 1, 0)])
    columns = [timing, vin, np.full(len(time), VCM), first, second]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / step.RECORD, table)


def test_plain_loop_gives_the_typed_in_response():
    v1, v2 = design.loop_states(PLAIN, np.ones(5))
    assert np.allclose(v1, PLAIN_V1)
    assert np.allclose(v2, PLAIN_V2)
    closed1, closed2 = plain_response(5)
    assert np.allclose(closed1, PLAIN_V1) and np.allclose(closed2, PLAIN_V2)


def test_known_step_response_gives_a_low_error(tmp_path):
    count = step.HELD_PERIODS
    x = np.concatenate([np.zeros(SETTLE), np.ones(count), np.zeros(count + 2)])
    # Superpose the falling step on the rising one, in closed form.
    rise1, rise2 = plain_response(len(x) - SETTLE)
    fall1, fall2 = plain_response(len(x) - SETTLE - count)
    first = np.concatenate([np.zeros(SETTLE), rise1])
    second = np.concatenate([np.zeros(SETTLE), rise2])
    first[SETTLE + count:] -= fall1
    second[SETTLE + count:] -= fall2
    write_record(tmp_path, x - 0.5, first + 0.1, second - 0.2)
    result = step.figures(tmp_path, loop=PLAIN)
    assert result["error_db"] < -100
    assert result["v1_swing_v"] == pytest.approx(1.0, abs=1e-6)


def test_known_error_gives_its_figure(tmp_path):
    loop = design.drawn().loop
    x, v1, v2 = sequences(loop)
    # A 1% larger response of both integrators after the first step.
    before1, before2 = v1[SETTLE - 1], v2[SETTLE - 1]
    v1 = before1 + 1.01 * (v1 - before1)
    v2 = before2 + 1.01 * (v2 - before2)
    write_record(tmp_path, x, v1, v2)
    result = step.figures(tmp_path, loop=loop)
    window = slice(SETTLE, SETTLE + 2 * step.HELD_PERIODS)
    expected = 0.01 * np.sqrt(np.mean(np.concatenate([v1[window] - before1, v2[window] - before2]) ** 2) / 1.01 ** 2)
    assert result["error_db"] == pytest.approx(20 * np.log10(expected), abs=0.01)
    assert -46 < result["error_db"] < -30


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_fails(tmp_path, factor):
    loop = design.drawn().loop
    x, v1, v2 = sequences(design.Loop(loop.B, loop.D, loop.F, factor * loop.G, loop.A, loop.C))
    write_record(tmp_path, x, v1, v2)
    assert step.figures(tmp_path, loop=loop)["error_db"] > -46


def test_drawn_loop_record_passes(tmp_path):
    loop = design.drawn().loop
    write_record(tmp_path, *sequences(loop))
    assert step.figures(tmp_path, loop=loop)["error_db"] < -100


def test_swapped_phases_fail(tmp_path):
    loop = design.drawn().loop
    x, v1, v2 = sequences(loop)
    write_record(tmp_path, x, v1, v2, v1_tick=22, v2_tick=6)
    assert step.figures(tmp_path, loop=loop)["error_db"] > -46


def test_columns_given_in_the_wrong_order_fail(tmp_path):
    loop = design.drawn().loop
    x, v1, v2 = sequences(loop)
    write_record(tmp_path, x, v2, v1)
    assert step.figures(tmp_path, loop=loop)["error_db"] > -46


def test_wrong_sign_fails(tmp_path):
    loop = design.drawn().loop
    x, v1, v2 = sequences(loop)
    before1, before2 = v1[SETTLE - 1], v2[SETTLE - 1]
    write_record(tmp_path, x, 2 * before1 - v1, 2 * before2 - v2)
    assert step.figures(tmp_path, loop=loop)["error_db"] > -10


def test_truncated_record_fails(tmp_path):
    loop = design.drawn().loop
    x, v1, v2 = sequences(loop)
    write_record(tmp_path, x, v1, v2, periods=SETTLE + step.HELD_PERIODS + 20)
    with pytest.raises(measure.RecordError, match="after the falling step"):
        step.figures(tmp_path, loop=loop)


def test_steps_held_for_the_wrong_time_fail(tmp_path):
    loop = design.drawn().loop
    write_record(tmp_path, *sequences(loop, held=40, after=100))
    with pytest.raises(measure.RecordError, match="falls 40 periods"):
        step.figures(tmp_path, loop=loop)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(measure.RecordError):
        step.figures(tmp_path)
    (tmp_path / step.RECORD).write_text("0 1 0 x\n")
    with pytest.raises(measure.RecordError):
        step.figures(tmp_path)
