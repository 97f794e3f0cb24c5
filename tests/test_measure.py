import math

import numpy as np
import pytest

from autoscip import design, measure

N_IN = 200
N_OUT = measure.OUTPUT_RECORD


def tone_input(amplitude=0.5, bins=(1,), amplitudes=None):
    n = np.arange(N_IN)
    amplitudes = amplitudes or [amplitude] * len(bins)
    return sum(a * np.sin(2 * np.pi * b * n / N_IN + 0.3) for a, b in zip(amplitudes, bins))


def ideal_output(x):
    result = design.design()
    # Three periods, so the last one is settled.
    stuffed = design.ideal(np.tile(x, 3), result.numerator_mod, result.denominator_mod)
    return stuffed[-N_OUT:]


def cosine(bin_index, amplitude, phase=0.0):
    k = np.arange(N_OUT)
    return amplitude * np.cos(2 * np.pi * bin_index * k / N_OUT + phase)


@pytest.fixture(scope="module")
def clean():
    x = tone_input()
    return x, ideal_output(x)


def test_ideal_record_tracks_itself(clean):
    x, ideal = clean
    figures = measure.tone_figures(x, ideal, ideal)
    assert figures["gain_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["track_error_db"] < -200


def test_gain_error_catches_a_factor(clean):
    x, ideal = clean
    assert measure.tone_figures(x, 1.05 * ideal, ideal)["gain_error_db"] == pytest.approx(20 * math.log10(1.05), abs=1e-9)
    assert measure.tone_figures(x, 2 * ideal, ideal)["gain_error_db"] == pytest.approx(6.0206, abs=1e-3)
    assert measure.tone_figures(x, 0.5 * ideal, ideal)["gain_error_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_track_error_catches_sign_and_offset_is_removed(clean):
    x, ideal = clean
    # An inverted output has the same gain and twice the tone as its error.
    inverted = measure.tone_figures(x, -ideal, ideal)
    assert inverted["gain_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert inverted["track_error_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    shifted = measure.tone_figures(x, ideal + 0.02, ideal)
    assert shifted["track_error_db"] < -200


def test_track_error_of_a_known_residue(clean):
    x, ideal = clean
    tone_rms = abs(measure.spectrum(ideal, N_OUT)[1]) / math.sqrt(2)
    residue = cosine(57, 0.01)
    expected = 20 * math.log10(0.01 / math.sqrt(2) / tone_rms)
    assert measure.tone_figures(x, ideal + residue, ideal)["track_error_db"] == pytest.approx(expected, abs=1e-6)


def test_swapped_output_phases_are_caught(clean):
    x, ideal = clean
    swapped = ideal.copy()
    swapped[0::3], swapped[1::3] = ideal[1::3], ideal[0::3]
    figures = measure.tone_figures(x, swapped, ideal)
    clean_figures = measure.tone_figures(x, ideal, ideal)
    # Neighbouring samples of a slow tone are close, so a swap costs about 41 dB of track error
    # and 12 dB of image rejection.
    assert -45 < figures["track_error_db"] < -38
    assert figures["image_rejection_db"] < clean_figures["image_rejection_db"] - 10


def test_thd_sums_harmonics_two_to_ten(clean):
    x, ideal = clean
    tone = abs(measure.spectrum(ideal, N_OUT)[1])
    distorted = ideal + cosine(2, tone * 10 ** (-50 / 20)) + cosine(3, tone * 10 ** (-60 / 20), 1.0)
    expected = 10 * math.log10(10 ** -5 + 10 ** -6)
    assert measure.tone_figures(x, distorted, ideal)["thd_dbc"] == pytest.approx(expected, abs=0.01)
    # The eleventh harmonic is not counted, the tenth is.
    eleventh = ideal + cosine(2, tone * 1e-3) + cosine(11, tone * 0.1)
    tenth = ideal + cosine(2, tone * 1e-3) + cosine(10, tone * 0.1)
    assert measure.tone_figures(x, eleventh, ideal)["thd_dbc"] < -55
    assert measure.tone_figures(x, tenth, ideal)["thd_dbc"] == pytest.approx(-20.0, abs=0.01)


def test_image_pair_leaves_thd_and_the_worst_image_is_taken_in_both_orders(clean):
    x, _ = clean
    tone = 0.5
    pure = cosine(1, tone)
    harmonic = cosine(3, tone * 10 ** (-65 / 20))
    base = measure.tone_figures(x, pure + harmonic, pure)
    for low, high in ((-45, -55), (-55, -45)):
        planted = pure + harmonic + cosine(199, tone * 10 ** (low / 20)) + cosine(201, tone * 10 ** (high / 20))
        figures = measure.tone_figures(x, planted, pure)
        assert figures["thd_dbc"] == pytest.approx(base["thd_dbc"], abs=1e-6)
        assert figures["image_rejection_db"] == pytest.approx(45.0, abs=0.05)


def test_attenuation_of_a_second_tone():
    x = tone_input(bins=(1, 40), amplitudes=[0.25, 0.25])
    k = np.arange(N_OUT)
    y = 0.25 * np.sin(2 * np.pi * k / N_OUT + 0.3) + 0.25 * 10 ** (-30 / 20) * np.sin(2 * np.pi * 40 * k / N_OUT)
    assert measure.attenuation_db(x, y) == pytest.approx(30.0, abs=0.01)
    # A louder input tone means more attenuation for the same output.
    louder = tone_input(bins=(1, 40), amplitudes=[0.25, 0.5])
    assert measure.attenuation_db(louder, y) == pytest.approx(30.0 + 6.0206, abs=0.01)
    assert measure.attenuation_db(x, 2 * y) == pytest.approx(30.0, abs=0.01)


def two_tones(periods, passband, stopband, dc=0.0, phases=(0.3, 1.1)):
    n = np.arange(periods)
    k = np.arange(3 * periods)
    x = 0.25 * np.sin(2 * np.pi * n / N_IN + phases[0]) + 0.25 * np.sin(2 * np.pi * 40 * n / N_IN + phases[1])
    y = (dc + passband * np.sin(2 * np.pi * k / N_OUT + phases[0] - 0.2)
         + stopband * np.sin(2 * np.pi * 40 * k / N_OUT + phases[1] + 0.7))
    return x, y


def test_fitted_attenuation_of_a_second_tone():
    # 50 periods hold a quarter of the 1.92 kHz cycle, so only the fit can take it.
    x, y = two_tones(50, 0.25, 0.25 * 10 ** (-30 / 20), dc=0.02)
    assert measure.attenuation_fit_db(x, y) == pytest.approx(30.0, abs=1e-6)
    x, y = two_tones(50, 0.5, 0.25 * 10 ** (-30 / 20))
    assert measure.attenuation_fit_db(x, y) == pytest.approx(36.0206, abs=1e-3)
    x, y = two_tones(50, 0.25, 0.5 * 10 ** (-30 / 20))
    assert measure.attenuation_fit_db(x, y) == pytest.approx(23.9794, abs=1e-3)


def test_fitted_attenuation_agrees_with_the_coherent_figure_of_the_ideal_filter():
    result = design.design()
    periods = 2 + 30 + 200
    x = tone_input(bins=(1, 40), amplitudes=[0.25, 0.25])
    staircase = np.tile(x, 2)[-periods:]
    y = design.ideal(staircase, result.numerator_mod, result.denominator_mod)
    coherent = measure.attenuation_db(staircase[-200:], y[-600:])
    fitted = measure.attenuation_fit_db(staircase[32:82], y[96:246])
    assert fitted == pytest.approx(coherent, abs=0.05)
    assert coherent > 29


def test_fit_refuses_short_or_mismatched_records_and_a_third_tone():
    x, y = two_tones(50, 0.25, 0.01)
    with pytest.raises(measure.RecordError, match="40 needed"):
        measure.attenuation_fit_db(x[:39], y[:117])
    with pytest.raises(measure.RecordError, match="150 needed"):
        measure.attenuation_fit_db(x, y[:-1])
    third = x + 0.01 * np.sin(2 * np.pi * 7 * np.arange(50) / N_IN)
    with pytest.raises(measure.RecordError, match="two tones"):
        measure.attenuation_fit_db(third, y)


def test_bad_records_fail_with_no_figure(clean, tmp_path):
    x, ideal = clean
    with pytest.raises(measure.RecordError, match="599 samples"):
        measure.tone_figures(x, ideal[:-1], ideal)
    with pytest.raises(measure.RecordError, match="empty"):
        measure.tone_figures(x, np.array([]), ideal)
    n = np.arange(N_IN)
    with pytest.raises(measure.RecordError, match="not coherent"):
        measure.tone_figures(0.5 * np.sin(2 * np.pi * 1.5 * n / N_IN), ideal, ideal)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-9 0.1 1e-9 0.2\n2e-9 abc 2e-9 0.3\n")
    with pytest.raises(measure.RecordError, match="non-numeric"):
        measure.read_columns(garbled, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.RecordError, match="empty"):
        measure.read_columns(empty, 2)
    short = tmp_path / "short.txt"
    short.write_text("1e-9 0.1 1e-9\n")
    with pytest.raises(measure.RecordError, match="columns"):
        measure.read_columns(short, 2)
    with pytest.raises(measure.RecordError):
        measure.read_columns(tmp_path / "missing.txt", 2)


def synthetic_run(periods=6, tick=72.338e-9, step=1e-9, rise=2e-9, late=None):
    """sync high in ticks 0 to 12 with 2 ns edges, vin a staircase that moves at tick 20, vout a ramp."""
    time = np.arange(0, periods * 36 * tick, step)
    shift = np.zeros_like(time) if late is None else late(time)
    phase = (time - shift) % (36 * tick)
    sync = 1.2 * np.clip(np.minimum(phase / rise, 1 - (phase - 13 * tick) / rise), 0, 1)
    ticks = time / tick
    period = np.floor((ticks - 20) / 36)
    vin = 1.5 + 0.01 * (period + 1)
    vout = 1.5 + time * 1e3
    vcm = np.full_like(time, 1.5)
    return time, sync, vin, vout, vcm, tick


def test_rising_edge_is_interpolated_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.2, 1.0, 1.0])
    assert measure.rising_edges(time, signal, 0.4) == pytest.approx([1.25])
    assert measure.rising_edges(time, signal, 0.9) == pytest.approx([1.875])


def test_sampling_follows_the_rising_edge_of_sync():
    time, sync, vin, vout, vcm, tick = synthetic_run()
    edges, x, y = measure.sample(time, sync, vin, vout, vcm, tick, 0.6)
    assert np.allclose(np.diff(edges), 36 * tick, rtol=1e-6)
    # The record starts with sync rising, so the first edge is that of period 0, 1 ns in. Each
    # period's input is the value that the DAC set at tick 20 of the period before.
    assert edges[0] == pytest.approx(1e-9, abs=1e-12)
    assert np.allclose(x, 0.01 * np.arange(len(x)), atol=1e-9)
    expected = [(e + (end - 0.5) * tick) * 1e3 for e in edges[: len(y) // 3] for end in (24, 36, 48)]
    assert np.allclose(y, expected, atol=1e-6)
    # Sampled on the falling edge the output would move by a tick.
    _, _, y_falling = measure.sample(time, 1.2 - sync, vin, vout, vcm, tick, 0.6)
    assert not np.allclose(y_falling[: len(y)], y[: len(y_falling)], atol=1e-6)


def test_each_slot_gives_its_own_plateau():
    time, sync, vin, _, vcm, tick = synthetic_run()
    # vout holds 0.1, 0.2 and 0.3 V above vcm in the transfers of slots 0, 1 and 2 (ticks 16 to
    # 24, 28 to 36 and 4 to 12 of the next period) and vcm in between.
    ticks = (time - 1e-9) / tick % 36
    vout = np.full_like(time, 1.5)
    vout[(ticks >= 16) & (ticks < 24)] += 0.1
    vout[ticks >= 28] += 0.2
    vout[(ticks >= 4) & (ticks < 12)] += 0.3
    _, _, y = measure.sample(time, sync, vin, vout, vcm, tick, 0.6)
    assert np.allclose(y[:9], [0.1, 0.2, 0.3, 0.1, 0.2, 0.3, 0.1, 0.2, 0.3], atol=1e-9)


def test_sync_edges_must_keep_one_period():
    # Every other sync edge 0.3 ns late is taken, and the samples follow it.
    tick = 72.338e-9
    time, sync, vin, vout, vcm, tick = synthetic_run(late=lambda t: np.where((t / tick) % 72 < 36, 0.0, 0.3e-9))
    edges, _, y = measure.sample(time, sync, vin, vout, vcm, tick, 0.6)
    assert measure.sync_spread_ticks(edges, tick) == pytest.approx(0.6e-9 / tick, rel=1e-3)
    expected = [(e + (end - 0.5) * tick) * 1e3 for e in edges[: len(y) // 3] for end in (24, 36, 48)]
    assert np.allclose(y, expected, atol=1e-6)
    # 10 ns late, as the co-simulation with a 10 ns unit delivered some edges, is refused.
    time, sync, vin, vout, vcm, tick = synthetic_run(late=lambda t: np.where((t / tick) % 72 < 36, 0.0, 10e-9))
    with pytest.raises(measure.RecordError, match="evenly"):
        measure.sample(time, sync, vin, vout, vcm, tick, 0.6)
    # A period with no sync pulse leaves a gap of two periods.
    time, sync, vin, vout, vcm, tick = synthetic_run()
    lost = sync.copy()
    lost[((time / tick) >= 72) & ((time / tick) < 108)] = 0.0
    with pytest.raises(measure.RecordError, match="evenly"):
        measure.sample(time, lost, vin, vout, vcm, tick, 0.6)


def test_dac_steps_are_found_in_their_window():
    time, sync, vin, vout, vcm, tick = synthetic_run()
    edges = measure.rising_edges(time, sync, 0.6)
    moves, outside = measure.steps_in_window(time, edges, vin, tick, (16, 22))
    assert len(moves) == len(edges) - 1 and len(outside) == 0
    late = 1.5 + 0.01 * np.floor((time / tick - 30) / 36)
    _, outside = measure.steps_in_window(time, edges, late, tick, (16, 22))
    assert len(outside) == len(edges) - 1


def test_average_power():
    time = np.linspace(0, 1e-6, 101)
    current = np.where(time < 0.5e-6, 1e-4, 3e-4)
    power = measure.average_power(time, [(3.3, current), (1.2, np.full_like(time, 1e-6))], 0.0, 1e-6)
    assert power == pytest.approx(3.3 * 2e-4 + 1.2e-6, rel=0.01)
    with pytest.raises(measure.RecordError):
        measure.average_power(time, [(3.3, current)], 0.0, 2e-6)


def test_distortion_share_of_a_cubic_and_a_square_deviation(clean):
    _, ideal = clean
    amplitude = abs(measure.spectrum(ideal, N_OUT)[1])
    levels = [np.linspace(-0.55, 0.55, 61)] * 3
    # k y^3 on a tone of amplitude a gives a third harmonic of k a^3 / 4
    cubic = [0.01 * level ** 3 for level in levels]
    expected = 20 * math.log10(0.01 * amplitude ** 3 / 4 / amplitude)
    assert measure.residue_thd_dbc(levels, cubic, ideal) == pytest.approx(expected, abs=0.05)
    # k y^2 gives a second harmonic of k a^2 / 2
    square = [0.02 * level ** 2 for level in levels]
    expected = 20 * math.log10(0.02 * amplitude / 2)
    assert measure.residue_thd_dbc(levels, square, ideal) == pytest.approx(expected, abs=0.05)
    # A straight residue adds no harmonics
    assert measure.residue_thd_dbc(levels, [0.01 * level for level in levels], ideal) < -200


def test_distortion_share_refuses_a_tone_beyond_the_measured_levels(clean):
    _, ideal = clean
    narrow = [np.linspace(-0.3, 0.3, 31)] * 3
    with pytest.raises(measure.RecordError):
        measure.residue_thd_dbc(narrow, [0 * level for level in narrow], ideal)
    with pytest.raises(measure.RecordError):
        measure.residue_thd_dbc(narrow, [0 * level for level in narrow], ideal[:-3])
