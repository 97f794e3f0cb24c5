import math
import os
import re
import sys

from . import deck, measure, model

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECKS = os.path.join(ROOT, "benches", "blocks")
CAPACITORS = os.path.join(ROOT, "spice", "capacitors.spice")

GAIN_POINTS = 7
GAIN_FIRST_V = -0.72
GAIN_STEP_V = 0.24
LEVEL_TOLERANCE_V = 5e-3        # output level reached at each gain point
TRIM_BITS = 6

# Loop capacitors by the nets of their plates in the extracted loop.
LOOP_CAPACITORS = {"b": ("vg1", "v1"), "d": ("vg2", "v2"), "f": ("f_p", "f_q"),
                   "g": ("g_p", "g_q"), "a": ("a_p", "a_q"), "c": ("c_p", "c_q")}
VIRTUAL_GROUNDS = {"vg1_par_f": ("vg1", "v1"), "vg2_par_f": ("vg2", "v2")}
BRANCHES = [f"x{k}" for k in range(5)] + [f"y{k}" for k in range(5)] + [f"pad{k}" for k in range(3)]

# Control words of the node deck for each transfer state.
STATES = {"t0e": 576, "t0o": 1088, "t1e": 2178, "t1o": 4226, "t2": 278}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")
FIGURE = re.compile(r"^\s*(?:[a-z]+\d*\.)?([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)   # ngspice may name the plot


# SPICE TEXT
def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise measure.RecordError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines of a netlist with continuations joined, lower case, comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise measure.RecordError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Element lines of every subcircuit, by name."""
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if name is not None or len(words) < 2:
                raise measure.RecordError(f"unexpected '{line}'")
            name = words[1]
            found[name] = []
        elif words[0] == ".ends":
            if name is None:
                raise measure.RecordError("an .ends with no .subckt")
            name = None
        elif name is not None:
            found[name].append(words)
    if name is not None:
        raise measure.RecordError(f"subcircuit {name} has no .ends")
    return found


def parameters_of(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key] = value
    return values


def unit_cells(elements):
    """Each cap_cmim instance as its two nets and its l and w as written."""
    cells = []
    for words in elements:
        if words[0].startswith("x") and "cap_cmim" in words:
            position = words.index("cap_cmim")
            if position != 3:
                raise measure.RecordError(f"cap_cmim instance '{' '.join(words)}' has {position - 1} nets")
            values = parameters_of(words[position + 1:])
            if "l" not in values or "w" not in values:
                raise measure.RecordError(f"cap_cmim instance '{words[0]}' has no l or w")
            cells.append(((words[1], words[2]), (values["l"], values["w"])))
    return cells


def couplings(elements):
    """Capacitance between each pair of nets from the extraction's capacitors."""
    pairs = {}
    for words in elements:
        if words[0].startswith("c"):
            if len(words) < 4:
                raise measure.RecordError(f"capacitor '{' '.join(words)}' has no value")
            value = words[3].split("=", 1)[-1]
            pair = frozenset(words[1:3])
            pairs[pair] = pairs.get(pair, 0.0) + spice_number(value)
    return pairs


# EXTRACTED LOOP
def loop_capacitors(netlist_text):
    """Cells, cell size and coupling of each loop capacitor, and the virtual grounds' parasitics."""
    cells = subcircuits(netlist_text)
    if "loop" not in cells:
        raise measure.RecordError("the netlist holds no loop subcircuit")
    elements = cells["loop"]
    units = unit_cells(elements)
    coupled = couplings(elements)
    counts, sizes = {}, set()
    for name, nets in LOOP_CAPACITORS.items():
        mine = [size for pair, size in units if frozenset(pair) == frozenset(nets)]
        if not mine:
            raise measure.RecordError(f"no cap_cmim cell between {nets[0]} and {nets[1]} in the loop")
        counts[name] = len(mine)
        sizes.update(mine)
    if len(sizes) != 1:
        raise measure.RecordError(f"the loop capacitors use {len(sizes)} cell sizes, and the deck simulates one")
    length, width = (spice_number(value) for value in sizes.pop())
    coupling = {name: coupled.get(frozenset(nets), 0.0) for name, nets in LOOP_CAPACITORS.items()}
    parasitic = {}
    for name, (ground, output) in VIRTUAL_GROUNDS.items():
        parasitic[name] = sum(value for pair, value in coupled.items()
                              if ground in pair and pair != frozenset((ground, output)) and len(pair) == 2)
    return {"cells": counts, "length": length, "width": width, "coupling": coupling, "parasitic": parasitic}


# POLYPHASE ARRAY
def array_cells(text):
    """Cells of each polyphase branch and pad, and the side of their one cell size."""
    side = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".param":
            values = parameters_of(words[1:])
            if "cap_side" in values:
                side = spice_number(values["cap_side"])
    if side is None:
        raise measure.RecordError("the capacitor netlist sets no cap_side")
    cells = subcircuits(text)
    counts = {}
    for branch in BRANCHES:
        name = f"cap_{branch}"
        if name not in cells:
            raise measure.RecordError(f"the capacitor netlist has no {name}")
        units = unit_cells(cells[name])
        if not units:
            raise measure.RecordError(f"{name} holds no cap_cmim cell")
        if any(size != ("{cap_side}", "{cap_side}") for _, size in units):
            raise measure.RecordError(f"{name} holds a cell of another size than cap_side")
        counts[branch] = len(units)
    return counts, side


# SIMULATION
def figures(output, names):
    """The named 'name = value' lines of an ngspice log; a missing or unreadable one raises."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise measure.RecordError(f"unreadable figure '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.RecordError(f"no {', '.join(missing[:4])} in the output")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise measure.RecordError(f"{', '.join(bad)} not finite")
    return found


def simulate(name, header, netlist, folder, names, lines=()):
    text = deck.compose(os.path.join(DECKS, f"{name}.sp"), ROOT, folder, header, netlist, lines)
    output = deck.run(text, folder, f"blocks_{name}")
    try:
        return figures(output, names)
    except measure.RecordError as error:
        raise measure.RecordError(f"{name}.sp: {error}") from None


def nominal_capacitor_header(header, folder):
    """The corner's header with the kit's capacitor mismatch off.

    The model draws its own mismatch for every cell, so the capacitances that it is given must
    hold the nominal cells at this corner.
    """
    with open(header) as handle:
        text = handle.read()
    nominal, replaced = re.subn(r"(cornerCAP\.lib\s+cap_\w+?)_mismatch\b", r"\1", text)
    if replaced == 0:
        return header
    path = os.path.join(folder, "header_nominal_capacitors.spice")
    with open(path, "w") as handle:
        handle.write(nominal)
    return path


# PARAMETERS
def ota_parameters(found):
    values = {}
    for ota in (1, 2):
        for point in range(GAIN_POINTS):
            target = GAIN_FIRST_V + GAIN_STEP_V * point
            level = found[f"int{ota}_level_{point}"]
            if abs(level - target) > LEVEL_TOLERANCE_V:
                raise measure.RecordError(f"OTA {ota} reached {level:+.4f} V for its {target:+.2f} V point")
            gain = found[f"int{ota}_gain_{point}"]
            if gain <= 1.0:
                raise measure.RecordError(f"OTA {ota} has a gain of {gain:.4g} at {target:+.2f} V")
            values[f"int{ota}_gain_{point}"] = gain
        # The input at the vcm point, corrected by the output's small miss over the gain.
        centre = (GAIN_POINTS - 1) // 2
        values[f"int{ota}_offset_v"] = (found[f"int{ota}_input_{centre}"]
                                        + found[f"int{ota}_level_{centre}"] / found[f"int{ota}_gain_{centre}"])
    return values


def buffer_parameters(found):
    base = found["vout_0"]
    values = {"buf_gain": found["buf_gain"], "buf_offset_v": base, "trim_half_v": found["vout_1"] - base}
    for bit in range(TRIM_BITS):
        values[f"trim_bit_{bit}_v"] = found[f"vout_{2 ** (bit + 1)}"] - base
    return values


def comparator_parameters(found):
    offset = found["cmp_offset_v"]
    if abs(offset) > found["cmp_range_v"] - 2 * found["cmp_resolution_v"]:
        raise measure.RecordError(f"the comparator's threshold ({offset * 1e3:+.2f} mV) is at the search bounds")
    return {"cmp_offset_v": offset}


def capacitor_parameters(found, loop, counts, side):
    values = {f"node_cap_{state}_f": found[f"node_cap_{word}"] for state, word in STATES.items()}
    values["unit_cap_f"] = found["unit_array_f"]
    values["unit_area_um2"] = (side * 1e6) ** 2
    for name, cells in loop["cells"].items():
        values[f"cap_{name}_f"] = cells * found["unit_loop_f"] + loop["coupling"][name]
        values[f"cells_{name}"] = cells
    values.update(loop["parasitic"])
    values.update({f"cells_{branch}": cells for branch, cells in counts.items()})
    negative = [name for name, value in values.items()
                if name.endswith("_f") and (value < 0.0 or value == 0.0 and name not in VIRTUAL_GROUNDS)]
    if negative:
        raise measure.RecordError(f"{', '.join(negative)} not positive")
    return values


def deck_names():
    ota = [f"int{ota}_{kind}_{point}" for ota in (1, 2) for kind in ("level", "input", "gain")
           for point in range(GAIN_POINTS)]
    buffer = ["buf_gain"] + [f"vout_{word}" for word in (0, 1, 63, *(2 ** (bit + 1) for bit in range(TRIM_BITS)))]
    nodes = [f"node_cap_{word}" for word in STATES.values()] + ["unit_array_f", "unit_loop_f"]
    comparator = ["cmp_offset_v", "cmp_range_v", "cmp_resolution_v"]
    return {"ota": ota, "buffer": buffer, "nodes": nodes, "comparator": comparator}


def block_parameters(folder):
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise measure.RecordError(f"{missing.args[0]} is not set; run this inside a command bench") from None
    try:
        with open(netlist) as handle:
            loop = loop_capacitors(handle.read())
        with open(CAPACITORS) as handle:
            counts, side = array_cells(handle.read())
    except OSError as error:
        raise measure.RecordError(f"{error.filename} is missing") from None

    names = deck_names()
    values = ota_parameters(simulate("ota", header, netlist, folder, names["ota"]))
    values.update(buffer_parameters(simulate("buffer", header, netlist, folder, names["buffer"])))
    values.update(comparator_parameters(simulate("comparator", header, netlist, folder, names["comparator"])))
    size = [f".param loop_cell_l={loop['length']:.6e} loop_cell_w={loop['width']:.6e}"]
    found = simulate("nodes", nominal_capacitor_header(header, folder), netlist, folder, names["nodes"], size)
    values.update(capacitor_parameters(found, loop, counts, side))

    expected = list(model.nominal_parameters())
    if sorted(values) != sorted(expected):
        raise measure.RecordError(f"the blocks give {len(values)} parameters, and the model takes {len(expected)}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise measure.RecordError(f"{', '.join(bad)} not finite")
    return {name: values[name] for name in expected}


def summary(values):
    gains = {ota: min(values[f"int{ota}_gain_{point}"] for point in range(GAIN_POINTS)) for ota in (1, 2)}
    lsb = sum(values[f"trim_bit_{bit}_v"] for bit in range(TRIM_BITS)) / (2 ** TRIM_BITS - 1)
    return {"int1_gain_min_db": 20 * math.log10(gains[1]), "int2_gain_min_db": 20 * math.log10(gains[2]),
            "int1_offset_mv": values["int1_offset_v"] * 1e3, "int2_offset_mv": values["int2_offset_v"] * 1e3,
            "buf_offset_mv": values["buf_offset_v"] * 1e3, "trim_lsb_mv": lsb * 1e3,
            "cmp_offset_mv": values["cmp_offset_v"] * 1e3, "unit_cap_ff": values["unit_cap_f"] * 1e15,
            "node_cap_t0e_pf": values["node_cap_t0e_f"] * 1e12}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m autoscip.blocks OUT", file=sys.stderr)
        return 2
    path = os.path.abspath(argv[0])
    folder = os.path.dirname(path)
    try:
        values = block_parameters(folder)
    except measure.RecordError as error:
        print(f"blocks: no parameters, {error}", file=sys.stderr)
        return 1
    model.write_parameters(path, values, f"Block parameters at corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
                                         f"sample {os.environ.get('SIGNOFF_SEED') or 'none'}")
    for name, value in summary(values).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
