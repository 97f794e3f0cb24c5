import numpy as np
import pytest

from autoscip import design, measure, records


# FREQUENCY RESPONSE
def test_response_gain_reads_the_tone_and_its_image():
    periods = 40
    n = np.arange(periods)
    x = 0.4 * np.sin(2 * np.pi * 3 * n / periods)
    m = np.arange(design.L * periods) / design.L
    # 0.5 of the tone at bin 3 and 0.1 of its image at bin 37 (Fs less the tone)
    y = 0.2 * np.sin(2 * np.pi * 3 * m / periods + 1) + 0.04 * np.cos(2 * np.pi * 37 * m / periods)
    assert records.response_gain(x, y, 3) == pytest.approx(0.5)
    assert records.response_gain(x, y, 37) == pytest.approx(0.1)


def test_response_gain_of_mismatched_records_fails():
    with pytest.raises(measure.RecordError):
        records.response_gain(np.ones(10), np.ones(20), 1)
    with pytest.raises(measure.RecordError):
        records.response_gain(np.zeros(10), np.zeros(30), 1)


def test_sine_levels_end_on_a_coherent_record():
    levels = records.sine_levels(2, 50, 0.25)
    record = levels[-51:-1] - records.stimulus.VCM
    measure.check_coherent(record, [2])
    assert np.max(np.abs(record)) == pytest.approx(0.25, rel=0.01)


# PARAMETER SPREAD
def test_draws_keep_the_spread_and_correlation_of_the_samples():
    # Two trim bits that move together, and a cell count that never moves.
    sets = [{"cells_b": 26.0, "trim_bit_0_v": 1.5e-3 + d, "trim_bit_1_v": 3.0e-3 + 2 * d}
            for d in (-2e-5, 1e-5, 4e-5, -3e-5)]
    fit = records.spread(sets)
    generator = np.random.default_rng(3)
    drawn = [records.draw(fit, generator) for _ in range(2000)]
    first = np.array([d["trim_bit_0_v"] for d in drawn])
    second = np.array([d["trim_bit_1_v"] for d in drawn])
    assert all(d["cells_b"] == 26.0 for d in drawn)
    assert first.mean() == pytest.approx(1.5e-3 + 0.0, abs=3e-6)
    assert first.std() == pytest.approx(np.std([-2e-5, 1e-5, 4e-5, -3e-5], ddof=1), rel=0.1)
    assert np.allclose(second - 2 * first, 0.0, atol=1e-12)


def test_spread_of_unlike_files_fails():
    with pytest.raises(measure.RecordError):
        records.spread([{"a": 1.0}, {"b": 1.0}])


@pytest.mark.parametrize("text", ["int1_offset_v = one\n", "int1_offset_v 0.1\n"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(measure.RecordError):
        records.read_parameters(path)
