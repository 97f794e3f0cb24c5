import dataclasses
import math
import pathlib
import re

import numpy as np
import pytest

from autoscip import design

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Coefficients printed in "Novel second-order switched-capacitor interpolator", eqns 1 and 2.
PRINTED_K = 0.0062
PRINTED_ZEROS = [1.0, -0.9074, 1.0]
PRINTED_POLES = [1.0, -1.8835, 0.8902]
PRINTED_NUMERATOR_MOD = [6.165e-3, 12.183e-3, 18.028e-3, 19.094e-3, 18.971e-3, 17.792e-3, 10.789e-3, 4.886e-3]
# The printed denominator reads 1 - 0.7055 z^-3 + 1.6515 z^-6; its two terms are swapped.
PRINTED_DENOMINATOR_MOD = [1.0, -1.6515, 0.7055]


def shape(numerator):
    numerator = np.asarray(numerator, float)
    return numerator / numerator.sum()


def test_modification_of_the_printed_prototype_gives_the_printed_numerator():
    numerator = PRINTED_K * np.convolve(PRINTED_ZEROS, [1.0, 1.0])
    numerator_mod, denominator_mod = design.modified(numerator, np.array(PRINTED_POLES))
    # k is printed to two figures, so compare shapes; the numerator is printed to 5e-4 of 1e-3.
    assert np.allclose(shape(numerator_mod), shape(PRINTED_NUMERATOR_MOD), atol=2e-5)
    assert np.allclose(denominator_mod[1::3], 0.0, atol=1e-12)
    assert np.allclose(denominator_mod[2::3], 0.0, atol=1e-12)
    # The printed z^-3 term is 3e-4 away from what its own prototype gives.
    assert np.allclose(denominator_mod[::3], PRINTED_DENOMINATOR_MOD, atol=4e-4)
    swapped = [1.0, -PRINTED_DENOMINATOR_MOD[2], PRINTED_DENOMINATOR_MOD[1]]
    assert not np.allclose(denominator_mod[::3], swapped, atol=0.1)


def test_prototype_from_poles_and_zeros_is_near_the_printed_one():
    numerator, denominator = design.prototype(dc_gain=2.0)
    assert np.allclose(denominator, PRINTED_POLES, atol=4e-4)
    zeros = numerator / numerator[0]
    assert np.allclose(np.convolve(PRINTED_ZEROS, [1, 1]), zeros, atol=1e-3)
    assert numerator[0] == pytest.approx(PRINTED_K, rel=0.01)


def test_printed_prototype_is_a_slightly_lower_edge(monkeypatch):
    # Within the printed rounding, eqn 1 is the same design with its edge at 4.788 kHz and its
    # notch at 201.66 kHz, 0.25% and 0.03% away from the nominal values derived here.
    monkeypatch.setattr(design, "NOTCH", 201.66e3)
    poles = design.chebyshev_poles(edge=4.788e3)
    assert np.allclose(np.poly(poles).real, PRINTED_POLES, atol=5e-5)
    notch = np.exp(2j * math.pi * design.NOTCH / design.FS_OUT)
    assert np.allclose(np.poly([notch, notch.conjugate()]).real, PRINTED_ZEROS, atol=5e-5)


def test_interpolator_dc_gain_is_one_and_the_cited_gain_is_two_thirds():
    for dc_gain, expected in ((3.0, 1.0), (2.0, 2.0 / 3.0)):
        result = design.design(dc_gain=dc_gain)
        n_mod, d_mod = result.numerator_mod, result.denominator_mod
        assert n_mod.sum() / d_mod.sum() == pytest.approx(expected * design.L, rel=1e-12)
        steady = design.ideal(np.ones(400), n_mod, d_mod)[-design.L:]
        # The phases differ by the DC image at Fs, which H'(z) only attenuates.
        assert steady.mean() == pytest.approx(expected, rel=1e-9)
        assert np.ptp(steady) < 0.01 * expected


def test_loop_and_branches_realise_the_modified_transfer_function():
    result = design.design()
    rng = np.random.default_rng(1)
    samples = rng.uniform(-0.5, 0.5, 300)
    built = design.interpolate(result.loop, result.weights, samples)
    ideal = design.ideal(samples, result.numerator_mod, result.denominator_mod)
    assert np.max(np.abs(built - ideal)) < 1e-12


def test_every_phase_has_the_same_node_and_dc_weight():
    result = design.design()
    sums = design.phase_sums(result.weights)
    nodes = [result.node_units * s + par + pad for s, par, pad in zip(sums, result.parasitic, result.pads)]
    assert np.allclose(nodes, result.node_units)
    assert result.node_units >= design.NODE_MIN_UNITS
    assert min(result.pads) > 0
    v1, v2 = design.dc_weights(result.weights)
    assert np.ptp(v1) < 1e-12
    # The v2 weights follow from H'(z) alone and differ by 0.6%.
    assert np.ptp(v2) < 0.01 * max(v2)


def test_swing_targets_hold():
    peaks = design.swings(design.design().loop)
    assert peaks["sine_v2"] == pytest.approx(design.V2_SINE_PEAK, rel=0.02)
    assert peaks["step_v1"] == pytest.approx(design.V1_STEP_PEAK, rel=0.02)
    assert max(peaks.values()) < 0.75


def test_drawn_counts_are_whole_and_keep_gain_and_images():
    result = design.design()
    counts = design.drawn()
    every = [*dataclasses.asdict(counts.loop).values(), *counts.branches.values(), *counts.pads]
    assert all(isinstance(count, int) and count >= 1 for count in every)
    figures = design.rounding_figures(counts, result)
    assert abs(figures["gain_error_db"]) <= 0.05
    assert abs(figures["passband_error_db"]) <= 0.05
    assert figures["image_rejection_db"] >= 45
    # The same figures from the time-domain interpolator.
    exact, _ = design.tone_response(result.loop, result.weights, None)
    gain, image = design.tone_response(counts.loop, counts.weights(), None)
    assert 20 * math.log10(gain / exact) == pytest.approx(figures["gain_error_db"], abs=1e-3)
    assert 20 * math.log10(gain / image) == pytest.approx(figures["image_rejection_db"], abs=0.05)


def test_built_response_matches_the_interpolator_in_both_directions():
    counts = design.drawn()
    for frequency in (1.92e3, 76.8e3):
        count = int(round(design.FS / 1.92e3))
        n = np.arange(4 * count)
        samples = np.exp(2j * np.pi * frequency / design.FS * n)
        output = design.interpolate(counts.loop, counts.weights(), samples.real)[-design.L * count:]
        gains = design.built_response(counts.loop, counts.weights(), frequency)
        # Rebuild the settled output from the tone and image gains of both signs.
        m = np.arange(len(output)) + design.L * (len(n) - count)
        rebuilt = np.zeros(len(output))
        for image, gain in enumerate(gains):
            rebuilt += (gain * np.exp(1j * (2 * np.pi * frequency / design.FS + 2 * np.pi * image) * m / design.L)).real
        assert np.max(np.abs(output - rebuilt)) < 2e-3 * np.max(np.abs(output))


def test_drawn_counts_keep_the_split_nodes_and_swings():
    counts = design.drawn()
    cell_pf = counts.cell_f * 1e12
    branches = counts.branches
    assert branches["x0"] + branches["x3"] == branches["x2"] == branches["x1"] + branches["x4"]
    nodes = counts.nodes()
    assert min(nodes) * cell_pf >= 3.2
    assert max(nodes) - min(nodes) < 1.0
    assert counts.cells() * cell_pf <= design.TOTAL_MAX_UNITS * design.UNIT_F * 1e12
    assert counts.loop.B * cell_pf >= 1.0 and counts.loop.D * cell_pf >= 1.0
    peaks = design.swings(counts.loop)
    assert peaks["step_v1"] <= design.SWING_MARGIN * design.V1_STEP_PEAK
    assert peaks["sine_v2"] <= design.SWING_MARGIN * design.V2_SINE_PEAK


def test_cell_side_includes_the_perimeter_term():
    side = design.cell_side(50e-15)
    area = design.CMIM_F_PER_M2 * side ** 2
    assert area + 4 * design.CMIM_F_PER_M * side == pytest.approx(50e-15, rel=1e-12)
    assert area < 50e-15


def test_committed_capacitor_file_is_what_the_generator_writes():
    committed = (ROOT / "spice" / "capacitors.spice").read_text()
    assert committed == design.spice_cells(design.drawn())
    assert committed.splitlines()[0].startswith("* Generated by")


def test_every_capacitor_is_its_count_of_identical_cells():
    counts = design.drawn()
    expected = {name.lower(): count for name, count in dataclasses.asdict(counts.loop).items()}
    expected.update(counts.branches)
    expected.update({f"pad{phase}": pad for phase, pad in enumerate(counts.pads)})
    text = (ROOT / "spice" / "capacitors.spice").read_text()
    found = {}
    for block in re.findall(r"^\.subckt cap_(\w+) p q\n(.*?)^\.ends", text, re.M | re.S):
        name, body = block
        lines = body.strip().splitlines()
        assert all(re.fullmatch(r"xcell\d+ p q cap_cmim w=\{cap_side\} l=\{cap_side\}", line) for line in lines)
        found[name] = len(lines)
    assert found == expected
    assert " m=" not in text


def test_committed_dac_staircases_are_what_the_generator_writes():
    from autoscip import stimulus
    for name in stimulus.TONES:
        committed = (ROOT / "tests" / "cases" / f"{name}_dac.inc").read_text()
        assert committed == stimulus.deck_lines(name)
