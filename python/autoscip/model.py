import argparse
import dataclasses
import os
import subprocess
import sys

import numpy as np

from . import bench, deck, design, measure, stimulus

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOURCES = ("benches/model/record_tb.sv", "rtl/autoscip_model.sv", "rtl/autoscip_ctrl.sv")
TONE_DECK = "benches/tone.sp"
TONE_PRESET = 32        # the tone deck's cal_skip code


# BLOCK PARAMETERS
def parameters(folder):
    """Runs the block simulations at this corner and sample, and returns the model's parameter file."""
    path = os.path.join(folder, "model_params.txt")
    result = subprocess.run([sys.executable, "-m", "autoscip.blocks", path], cwd=ROOT,
                            env=dict(os.environ, PYTHONPATH=os.path.join(ROOT, "python")))
    if result.returncode != 0 or not os.path.exists(path):
        raise measure.RecordError("the block simulations gave no model parameters")
    return path


# NOMINAL PARAMETERS
# Ideal blocks around the drawn array: the model then gives the package's own response, and
# the logic bench gets a model with a known trim LSB.
NOMINAL_GAIN = 1e4
NOMINAL_LSB_V = 1.5e-3


def nominal_parameters():
    counts = design.drawn()
    unit = counts.cell_f
    values = {"int1_offset_v": 0.0, "int2_offset_v": 0.0}
    for ota in (1, 2):
        values.update({f"int{ota}_gain_{k}": NOMINAL_GAIN for k in range(7)})
    # Code 31 with the half cell gives no shift.
    values.update({"buf_gain": 1.0, "buf_offset_v": -31.5 * NOMINAL_LSB_V, "trim_half_v": NOMINAL_LSB_V / 2,
                   "cmp_offset_v": 0.0})
    values.update({f"trim_bit_{k}_v": NOMINAL_LSB_V * 2 ** k for k in range(6)})
    nodes = counts.nodes()
    for state, phase in (("t0e", 0), ("t0o", 0), ("t1e", 1), ("t1o", 1), ("t2", 2)):
        values[f"node_cap_{state}_f"] = nodes[phase] * unit
    values["unit_cap_f"] = unit
    values["unit_area_um2"] = (design.cell_side(unit) * 1e6) ** 2
    for name, cells in dataclasses.asdict(counts.loop).items():
        values[f"cap_{name.lower()}_f"] = cells * unit
        values[f"cells_{name.lower()}"] = cells
    values.update({"vg1_par_f": 0.0, "vg2_par_f": 0.0})
    values.update({f"cells_{name}": cells for name, cells in counts.branches.items()})
    values.update({f"cells_pad{phase}": cells for phase, cells in enumerate(counts.pads)})
    return values


def write_parameters(path, values, title):
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        handle.writelines(f"{name} = {value:.9e}\n" for name, value in values.items())


# MODEL RUN
def compile_model(folder):
    target = os.path.join(folder, "record_tb.vvp")
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    # Sweeps run the model many times in one folder, so a build newer than its sources serves.
    if os.path.exists(target) and all(os.path.getmtime(target) > os.path.getmtime(s) for s in sources):
        return target
    result = subprocess.run(["iverilog", "-g2012", "-o", target, *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.RecordError(f"iverilog failed on the model: {result.stderr.strip()}")
    return target


def simulate(folder, params, name, seed=None, cal_skip=True, preset=TONE_PRESET, levels=None):
    """Runs the model and the controller on the DAC levels of one of the transistor benches."""
    folder, params = os.path.abspath(folder), os.path.abspath(params)
    levels = stimulus.dac_levels(name) if levels is None else levels
    level_path = os.path.join(folder, f"{name}_levels.txt")
    np.savetxt(level_path, levels, fmt="%.9f")
    record = os.path.join(folder, f"{name}_model.txt")
    arguments = [f"+model_params={params}", f"+levels={level_path}", f"+record={record}",
                 f"+cal_skip={int(cal_skip)}", f"+preset={preset}"]
    if seed is not None:
        arguments.append(f"+seed={seed}")
    log = os.path.join(folder, f"{name}_model.log")
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", compile_model(folder), *arguments], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise measure.RecordError(f"the model run failed (see {log})")
    with open(log) as handle:
        if "FATAL" in handle.read().upper():
            raise measure.RecordError(f"the model stopped (see {log})")
    return read_record(record)


def read_record(path):
    """Input samples and the three output slots of every whole period of a model record."""
    inputs, outputs = {}, {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise measure.RecordError(f"{path} is missing") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            if fields[0] == "x" and len(fields) == 3:
                inputs[int(fields[1])] = float(fields[2])
            elif fields[0] == "y" and len(fields) == 4:
                outputs[(int(fields[1]), int(fields[2]))] = float(fields[3])
            elif fields[0] != "done":
                raise ValueError
        except (ValueError, IndexError):
            raise measure.RecordError(f"{path}:{number}: unreadable line") from None
    periods = []
    for period in sorted(inputs):
        if all((period, slot) in outputs for slot in range(design.L)):
            periods.append(period)
        elif periods:
            break
    if not periods:
        raise measure.RecordError(f"{path} holds no whole period")
    x = np.array([inputs[p] for p in periods])
    y = np.array([outputs[(p, slot)] for p in periods for slot in range(design.L)])
    return x, y


def tone_figures(x, y):
    """Figures of the tone record over its last coherent period, against H'(z) from its first sample."""
    result = design.design()
    if len(x) < stimulus.RECORD_PERIODS + stimulus.RESET_PERIODS:
        raise measure.RecordError(f"only {len(x)} whole Fs periods in the model record")
    ideal = design.ideal(x, result.numerator_mod, result.denominator_mod)
    x_rec, y_rec = x[-stimulus.RECORD_PERIODS:], y[-design.L * stimulus.RECORD_PERIODS:]
    return measure.tone_figures(x_rec, y_rec, ideal[-len(y_rec):])


# BENCHES
def images(folder):
    """Images of the 1.92 kHz tone through the model with capacitor mismatch."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed.isdigit():
        raise measure.RecordError("the images need a mismatch sample, and SIGNOFF_SEED is not set")
    params = parameters(folder)
    x, y = simulate(folder, params, "tone", seed=int(seed))
    figures = tone_figures(x, y)
    return {"image_rejection_db": figures["image_rejection_db"], "gain_error_db": figures["gain_error_db"],
            "thd_dbc": figures["thd_dbc"]}


def tone(folder):
    """The model at this corner, then the tone deck on transistors with the same input."""
    controller_uw = bench.controller_power()
    params = parameters(folder)
    model = tone_figures(*simulate(folder, params, "tone"))
    text = deck.compose(os.path.join(ROOT, TONE_DECK), ROOT, folder)
    deck.run(text, folder, "tone")
    figures = bench.tone(folder)
    figures["power_uw"] = figures["analog_power_uw"] + controller_uw
    figures["model_gain_error_db"] = model["gain_error_db"]
    figures["model_error_db"] = model["gain_error_db"] - figures["gain_error_db"]
    return figures


def blocks(folder):
    """The block simulations alone, whose parameter file the model's records read; they print their own summary."""
    parameters(folder)
    return {}


BENCHES = {"blocks": blocks, "images": images, "tone": tone}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m autoscip.model")
    parser.add_argument("bench", choices=sorted(BENCHES) + ["nominal"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--output", help="parameter file that nominal writes")
    args = parser.parse_args(argv)
    if args.bench == "nominal":
        if not args.output:
            parser.error("nominal needs --output")
        write_parameters(args.output, nominal_parameters(),
                         "Generated by python -m autoscip.model nominal; edit the generator, not this file.")
        return 0
    return bench.print_figures(args.bench, BENCHES[args.bench], os.path.abspath(args.folder))


if __name__ == "__main__":
    sys.exit(main())
