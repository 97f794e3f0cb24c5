import math

import pytest

from autoscip import blocks, measure, model

LOOP = """* loop, extracted
.subckt loop vdd vss vg1 v1
X1 vg1 v1 cap_cmim l=5.72u w=5.72u
X2 v1 vg1 cap_cmim l=5.72u
+ w=5.72u
X3 vss vss cap_cmim l=5.72u w=5.72u
X4 vg2 v2 cap_cmim l=5.72u w=5.72u
X5 f_p f_q cap_cmim l=5.72u w=5.72u
X6 g_p g_q cap_cmim l=5.72u w=5.72u
X7 a_p a_q cap_cmim l=5.72u w=5.72u
X8 c_q c_p cap_cmim l=5.72u w=5.72u
X9 c_p c_q cap_cmim l=5.72u w=5.72u
X10 v1 xota1_z cap_cmim l=30u w=30u
X11 vg1 phi1e f_p vss sg13_hv_nmos w=1u l=0.45u
Cw0 vg1 v1 2f
Cw1 v1 vg1 1e-15
Cw2 vg1 vss 0.5p
Cw3 f_p vg1 4f
Cw4 vg2 vss 3f
Cw5 c_p c_q 0.25f
.ends loop

.subckt other a b
X1 vg1 v1 cap_cmim l=5.72u w=5.72u
.ends other
"""

ARRAY = """* generated
.param cap_side=5.720416u
.param c_x0=2
"""


def array_text(skip=None):
    text = ARRAY
    for branch in blocks.BRANCHES:
        if branch == skip:
            continue
        cells = 2 if branch.startswith("x") else 3
        lines = "".join(f"xcell{k} p q cap_cmim w={{cap_side}} l={{cap_side}}\n" for k in range(cells))
        text += f"\n.subckt cap_{branch} p q\n{lines}.ends cap_{branch}\n"
    return text


# SPICE NUMBERS
@pytest.mark.parametrize("text, value", [("5.72u", 5.72e-6), ("2.17421e-15", 2.17421e-15), ("10f", 1e-14),
                                         ("1meg", 1e6), ("3.3", 3.3), ("0.5pF", 0.5e-12), ("-2m", -2e-3)])
def test_spice_numbers(text, value):
    assert blocks.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u5", "{cap_side}", "1.2.3"])
def test_garbled_number_fails(text):
    with pytest.raises(measure.RecordError):
        blocks.spice_number(text)


# EXTRACTED LOOP
def test_loop_cells_and_couplings():
    loop = blocks.loop_capacitors(LOOP)
    assert loop["cells"] == {"b": 2, "d": 1, "f": 1, "g": 1, "a": 1, "c": 2}
    assert loop["length"] == pytest.approx(5.72e-6) and loop["width"] == pytest.approx(5.72e-6)
    assert loop["coupling"]["b"] == pytest.approx(3e-15)
    assert loop["coupling"]["c"] == pytest.approx(0.25e-15)
    assert loop["coupling"]["f"] == 0.0
    # vg1: vss and f_p, but not the B coupling to v1
    assert loop["parasitic"]["vg1_par_f"] == pytest.approx(504e-15)
    assert loop["parasitic"]["vg2_par_f"] == pytest.approx(3e-15)


def test_loop_capacitor_missing_fails():
    text = LOOP.replace("X7 a_p a_q cap_cmim l=5.72u w=5.72u\n", "")
    with pytest.raises(measure.RecordError, match="a_p"):
        blocks.loop_capacitors(text)


def test_loop_with_two_cell_sizes_fails():
    text = LOOP.replace("X5 f_p f_q cap_cmim l=5.72u w=5.72u", "X5 f_p f_q cap_cmim l=5.8u w=5.8u")
    with pytest.raises(measure.RecordError, match="cell sizes"):
        blocks.loop_capacitors(text)


@pytest.mark.parametrize("text", ["* nothing\n", LOOP.replace(".ends loop", ""), LOOP.replace("Cw5 c_p c_q 0.25f", "Cw5 c_p c_q")])
def test_broken_loop_netlist_fails(text):
    with pytest.raises(measure.RecordError):
        blocks.loop_capacitors(text)


# POLYPHASE ARRAY
def test_array_cells():
    counts, side = blocks.array_cells(array_text())
    assert side == pytest.approx(5.720416e-6)
    assert counts["x3"] == 2 and counts["y4"] == 3 and counts["pad2"] == 3
    assert list(counts) == blocks.BRANCHES


def test_array_branch_missing_fails():
    with pytest.raises(measure.RecordError, match="cap_y2"):
        blocks.array_cells(array_text(skip="y2"))


def test_array_without_side_fails():
    with pytest.raises(measure.RecordError, match="cap_side"):
        blocks.array_cells(array_text().replace(".param cap_side=5.720416u\n", ""))


def test_array_cell_of_other_size_fails():
    text = array_text().replace("xcell0 p q cap_cmim w={cap_side} l={cap_side}", "xcell0 p q cap_cmim w=7u l=7u", 1)
    with pytest.raises(measure.RecordError, match="another size"):
        blocks.array_cells(text)


# NGSPICE OUTPUT
def test_figures_with_plot_names():
    output = "No. of Data Rows : 1\nbuf_gain = 1.0000067e+00\ntran14.cmp_offset_v = -6.4697e-05\nout   3.3\n"
    found = blocks.figures(output, ["buf_gain", "cmp_offset_v"])
    assert found == {"buf_gain": pytest.approx(1.0000067), "cmp_offset_v": pytest.approx(-6.4697e-05)}


@pytest.mark.parametrize("output", ["buf_gain = 1.0\n", "buf_gain = 1.0\nvout_0 = nan\n",
                                    "buf_gain = 1.0\nvout_0 = 1.0.0\n", ""])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(measure.RecordError):
        blocks.figures(output, ["buf_gain", "vout_0"])


def test_capacitor_mismatch_is_taken_out_of_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOShv.lib mos_tt_mismatch\n.lib /kit/cornerCAP.lib cap_wcs_mismatch\n")
    nominal = blocks.nominal_capacitor_header(str(header), str(tmp_path))
    text = open(nominal).read()
    assert "cornerCAP.lib cap_wcs\n" in text and "mos_tt_mismatch" in text


# ARITHMETIC
def fake_figures():
    found = {}
    for ota in (1, 2):
        for point in range(blocks.GAIN_POINTS):
            found[f"int{ota}_level_{point}"] = blocks.GAIN_FIRST_V + blocks.GAIN_STEP_V * point + 1e-4
            found[f"int{ota}_input_{point}"] = -2e-5
            found[f"int{ota}_gain_{point}"] = 1e4 * ota
    found.update({"buf_gain": 0.999, "vout_0": -0.047, "vout_1": -0.04625, "vout_63": 0.0})
    found.update({f"vout_{2 ** (bit + 1)}": -0.047 + 1.5e-3 * 2 ** bit for bit in range(blocks.TRIM_BITS)})
    found.update({"cmp_offset_v": -6e-5, "cmp_range_v": 20e-3, "cmp_resolution_v": 2.4e-6})
    found.update({f"node_cap_{word}": 3.2e-12 for word in blocks.STATES.values()})
    found.update({"unit_array_f": 50e-15, "unit_loop_f": 49.9e-15})
    return found


def test_parameters_are_the_models_sixty():
    found = fake_figures()
    loop = blocks.loop_capacitors(LOOP)
    counts, side = blocks.array_cells(array_text())
    values = blocks.ota_parameters(found)
    values.update(blocks.buffer_parameters(found))
    values.update(blocks.comparator_parameters(found))
    values.update(blocks.capacitor_parameters(found, loop, counts, side))
    assert sorted(values) == sorted(model.nominal_parameters())
    assert len(values) == 60
    assert values["int1_offset_v"] == pytest.approx(-2e-5 + 1e-4 / 1e4)
    assert values["trim_bit_5_v"] == pytest.approx(48e-3)
    assert values["trim_half_v"] == pytest.approx(0.75e-3)
    assert values["cap_b_f"] == pytest.approx(2 * 49.9e-15 + 3e-15)
    assert values["unit_area_um2"] == pytest.approx(5.720416 ** 2)
    assert all(math.isfinite(value) for value in values.values())


def test_every_deck_figure_is_asked_for():
    names = blocks.deck_names()
    found = fake_figures()
    assert sorted(name for group in names.values() for name in group) == sorted(found)


def test_output_off_its_level_fails():
    found = fake_figures()
    found["int2_level_6"] = 0.6
    with pytest.raises(measure.RecordError, match="OTA 2"):
        blocks.ota_parameters(found)


def test_comparator_at_its_bounds_fails():
    found = fake_figures()
    found["cmp_offset_v"] = 20e-3 - 1.2e-6
    with pytest.raises(measure.RecordError, match="bounds"):
        blocks.comparator_parameters(found)


def test_outside_a_command_bench_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert blocks.main([str(tmp_path / "params.txt")]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert not (tmp_path / "params.txt").exists()
