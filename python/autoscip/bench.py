import argparse
import dataclasses
import math
import os
import sys

import numpy as np

from . import design, measure, step, stimulus

SYNC_THRESHOLD = 0.5     # V, sync is a vddl-level output
CONTROLLER_POWER = "build/controller/power_uw.txt"   # routed controller at 1.2 V, 13.824 MHz
DAC_WINDOW = (16, 30)    # ticks after sync in which the bench DAC may move: phi2 and after
CUT_TONE_US = 24.0       # simulated time of the cut tone deck
ACCUMULATOR_PERIODS = 122   # 61 levels of v2, two Fs periods each
SAMPLE_END_TICKS = 15    # every polyphase branch stops sampling here
DAC_START_V = 0.01       # the first level after the hold is 0.148 V above vcm


def corner_supplies():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
    except KeyError as missing:
        raise measure.RecordError(f"{missing.args[0]} is not set, so the supply power has no voltage") from None


def record(folder, name):
    """Input and output samples of a tone run, timed from the sync port alone."""
    measured = stimulus.MEASURED_PERIODS[name]
    time, (sync, vin_port, vin_loop, vcm, vout, i_vdd, i_vddl) = measure.read_columns(
        os.path.join(folder, f"{name}.txt"), 7)
    tick = stimulus.TICK
    edges, x, y = measure.sample(time, sync, vin_loop, vout, vcm, tick, SYNC_THRESHOLD)
    _, outside = measure.steps_in_window(time, edges, vin_port, tick, DAC_WINDOW)
    if len(outside):
        raise measure.RecordError(f"the DAC moved {len(outside)} times outside ticks {DAC_WINDOW} after sync")
    periods = len(x)
    if periods < measured + stimulus.RESET_PERIODS:
        raise measure.RecordError(f"only {periods} whole Fs periods in the record")
    return time, edges, x, y, (i_vdd, i_vddl), (vin_port, vcm)


def window(x, y, count):
    return x[-count:], y[-design.L * count:]


def tone(folder):
    return tone_result(*record(folder, "tone")[:5])


def tone_result(time, edges, x, y, currents):
    i_vdd, i_vddl = currents
    result = design.design()
    ideal = design.ideal(x, result.numerator_mod, result.denominator_mod)
    x_rec, y_rec = window(x, y, stimulus.RECORD_PERIODS)
    figures = measure.tone_figures(x_rec, y_rec, ideal[-len(y_rec):])
    vdd, vddl = corner_supplies()
    start = edges[-stimulus.RECORD_PERIODS]
    stop = start + stimulus.RECORD_PERIODS * 36 * stimulus.TICK
    power = measure.average_power(time, [(vdd, -i_vdd), (vddl, -i_vddl)], start, stop)
    result = {
        "track_error_db": figures["track_error_db"],
        "gain_error_db": figures["gain_error_db"],
        "thd_dbc": figures["thd_dbc"],
        "images_db": figures["image_rejection_db"],
        "analog_power_uw": power * 1e6,
        "offset_mv": 1e3 * float(np.mean(y_rec)),
        "sync_spread_ticks": measure.sync_spread_ticks(edges, stimulus.TICK),
    }
    return result


def controller_power():
    """The routed controller's power at 1.2 V and 13.824 MHz, from the flow's report, in uW.

    The controller runs in co-simulation and draws nothing from vddl in the tone deck, so the
    power row adds this figure to the analog supplies' power.
    """
    try:
        with open(CONTROLLER_POWER) as handle:
            return float(handle.read().split()[0])
    except (OSError, ValueError, IndexError):
        raise measure.RecordError(f"{CONTROLLER_POWER} from the controller flow is missing or unreadable") from None


def stopband(folder):
    _, edges, x, y, _, _ = record(folder, "stopband")
    x_rec, y_rec = window(x, y, stimulus.FIT_PERIODS)
    return {
        "attenuation_db": measure.attenuation_fit_db(x_rec, y_rec),
        "sync_spread_ticks": measure.sync_spread_ticks(edges, stimulus.TICK),
    }


def tone_cal(folder):
    """Tone figures after the offset search, with the time that it took and the code that it left."""
    time, edges, x, y, currents, (vin_port, vcm) = record(folder, "tone_cal")
    figures = tone_result(time, edges, x, y, currents)
    code_time, (enable, done, *bits) = measure.read_columns(os.path.join(folder, "tone_cal_code.txt"), 8)
    tick = stimulus.TICK
    enabled = measure.rising_edges(code_time, enable, SYNC_THRESHOLD)
    finished = measure.rising_edges(code_time, done, SYNC_THRESHOLD)
    if len(enabled) != 1 or len(finished) != 1:
        raise measure.RecordError("expected one rising edge of en and one of done")

    # DAC start against done
    instants = edges + (measure.INPUT_TICK - measure.SAMPLE_LEAD_TICKS) * tick
    levels = measure.at(time, vin_port, instants) - measure.at(time, vcm, instants)
    moved = np.nonzero(np.abs(levels) > DAC_START_V)[0]
    if len(moved) == 0:
        raise measure.RecordError("the DAC never left vcm")
    if moved[0] == 0 or edges[moved[0] - 1] + DAC_WINDOW[0] * tick <= finished[0]:
        raise measure.RecordError("the DAC left vcm before done")

    figures["done_clocks"] = (finished[0] - enabled[0]) / (36 * tick)
    figures["trim_code"] = final_code(bits, SYNC_THRESHOLD)
    return figures


def final_code(bits, threshold):
    """Trim code at the end of the record, from its six bits, MSB first."""
    return sum(int(bit[-1] > threshold) << (5 - index) for index, bit in enumerate(bits))


def calibrate(folder):
    time, (sync, enable, done, vcm, vout) = measure.read_columns(os.path.join(folder, "calibrate.txt"), 5)
    _, (*bits,) = measure.read_columns(os.path.join(folder, "calibrate_code.txt"), 6)
    tick = stimulus.TICK
    period = 36 * tick
    edges, _, y = measure.sample(time, sync, vout, vout, vcm, tick, SYNC_THRESHOLD)
    settle_end = stimulus.RESET_PERIODS + 64
    search_end = settle_end + 6
    if len(edges) < search_end + 5:
        raise measure.RecordError(f"only {len(edges)} Fs periods in the record, {search_end + 5} needed")
    slots = y.reshape(-1, design.L)
    before = slots[settle_end - 4:settle_end].mean()
    after = slots[search_end + 2:search_end + 5].mean()
    threshold = 0.5 * max(enable.max(), 1e-3)
    enabled = measure.rising_edges(time, enable, threshold)
    finished = measure.rising_edges(time, done, threshold)
    if len(enabled) != 1 or len(finished) != 1:
        raise measure.RecordError("expected one rising edge of en and one of done")
    code = final_code(bits, threshold)
    return {
        "offset_before_mv": 1e3 * before,
        "offset_after_mv": 1e3 * after,
        "done_clocks": (finished[0] - enabled[0]) / period,
        "trim_code": code,
        "sync_spread_ticks": measure.sync_spread_ticks(edges, tick),
    }


def accumulator(folder):
    """Output of each phase against the charge that its branches sampled from the held v2."""
    time, (sync, v2, vcm, vout) = measure.read_columns(os.path.join(folder, "accumulator.txt"), 4)
    tick = stimulus.TICK
    edges, _, y = measure.sample(time, sync, vout, vout, vcm, tick, SYNC_THRESHOLD)
    periods = min(len(edges), len(y) // design.L)
    if periods < ACCUMULATOR_PERIODS:
        raise measure.RecordError(f"only {periods} Fs periods in the record, {ACCUMULATOR_PERIODS} needed")
    # Every Y branch stops sampling at tick 15, so that is where v2 gives its charge.
    instants = edges[:periods] + (SAMPLE_END_TICKS - 0.05) * tick
    values = measure.at(time, v2, instants) - measure.at(time, vcm, instants)
    weights = design.design().weights
    slots = y[: design.L * periods].reshape(-1, design.L)
    levels, residues, gains, offsets = [], [], [], []
    for phase in range(design.L):
        charge = weights[f"y{phase}"] * values[1:periods]
        if phase + 3 <= 4:
            charge = charge + weights[f"y{phase + 3}"] * values[: periods - 1]
        output = slots[1:, phase]
        slope, intercept = np.polyfit(charge, output, 1)
        levels.append(output)
        residues.append(output - (slope * charge + intercept))
        gains.append(-slope)
        offsets.append(intercept)

    # Share of the tone's THD: the deviations applied to the ideal 1.92 kHz output at its offset
    tone = ideal_tone() + np.mean(offsets)
    return {
        "linearity_error_mv": 1e3 * max(np.abs(r).max() for r in residues),
        "phase_gain_spread_pct": 100 * (max(gains) - min(gains)) / np.mean(gains),
        "node_gain": float(np.mean(gains)),
        "thd_share_dbc": measure.residue_thd_dbc(levels, residues, tone),
    }


def ideal_tone():
    """One period of the tone bench's ideal output at 3Fs, from three periods of its input."""
    result = design.design()
    x = stimulus.staircase(stimulus.TONES["tone"], stimulus.RECORD_PERIODS) - stimulus.VCM
    output = design.ideal(np.tile(x, 3), result.numerator_mod, result.denominator_mod)
    return output[-measure.OUTPUT_RECORD:]


BOLTZMANN = 1.380649e-23
BAND = 4.8e3


def read_total(folder, name):
    path = os.path.join(folder, f"noise_{name}.txt")
    try:
        text = open(path).read()
    except OSError:
        raise measure.RecordError(f"{path} is missing") from None
    try:
        label, value = text.split("=")
        if label.strip() != "onoise_total":
            raise ValueError
        return float(value)
    except ValueError:
        raise measure.RecordError(f"{path}: no onoise_total line") from None


def noise(folder):
    """Output noise in the 4.8 kHz band, an estimate from .noise of the OTAs and kT/C of the array.

    Charge noise of a switched capacitor and the OTAs' sampled noise are white up to Fs/2 (loop)
    or 3Fs/2 (accumulator and buffer), so a fraction 2*BAND/rate of each falls in the band. The loop
    terms are referred to the input through the DC charge balance of the two integrators.
    """
    kelvin = 273.15 + float(os.environ.get("SIGNOFF_TEMP", "27"))
    kt = BOLTZMANN * kelvin
    result = design.design()
    unit = design.UNIT_F
    loop = {name: value * unit for name, value in dataclasses.asdict(result.loop).items()}
    g, c, f, a = loop["G"], loop["C"], loop["F"], loop["A"]
    node = result.node_units * unit
    # An A charge moves v1 by q/A and v2 by F q/(A C); at the output that is (F/G - sum x) q/A.
    a_gain = f / g - np.mean([sum(result.weights[n] for n in design.phase_branches(p) if n[0] == "x") for p in range(design.L)])
    loop_fraction = 2 * BAND / design.FS
    output_fraction = 2 * BAND / design.FS_OUT
    terms = {
        "kTC_loop": loop_fraction * 2 * kt * (g + c + f) / g ** 2,
        "kTC_A": loop_fraction * 2 * kt * a_gain ** 2 / a,
        "kTC_node": output_fraction * kt * (1 + 2 * 0.92) / node,
    }
    wide = {name: read_total(folder, f"{name}_wide") ** 2 for name in ("int1", "int2", "buf")}
    band = {name: read_total(folder, f"{name}_band") ** 2 for name in ("int1", "int2", "buf")}
    int1_gain = (g + c + f) / g
    terms["ota_int1"] = int1_gain ** 2 * (loop_fraction * wide["int1"] + band["int1"])
    terms["ota_int2"] = a_gain ** 2 * (loop_fraction * wide["int2"] + band["int2"])
    terms["ota_buf"] = output_fraction * wide["buf"] + band["buf"]
    figures = {"output_noise_uvrms": 1e6 * math.sqrt(sum(terms.values()))}
    figures.update({f"{name}_uvrms": 1e6 * math.sqrt(value) for name, value in terms.items()})
    return figures


def speed(folder):
    """Solver cost of the cut tone deck, from the lines that ngspice's rusage wrote to the log."""
    path = os.path.join(folder, "run.log")
    try:
        text = open(path).read()
    except OSError:
        raise measure.RecordError(f"{path} is missing") from None
    values = {}
    for line in text.splitlines():
        label, _, value = line.partition("=")
        values[label.strip()] = value.strip()
    try:
        seconds = float(values["Transient analysis time"])
        points = int(values["Transient timepoints"])
        iterations = int(values["Transient iterations"])
    except (KeyError, ValueError):
        raise measure.RecordError(f"{path}: no rusage lines for the transient") from None
    simulated_us = CUT_TONE_US
    periods = simulated_us * 1e-6 * design.FS
    return {
        "cpu_s_per_us": seconds / simulated_us,
        "points_per_period": points / periods,
        "iterations_per_point": iterations / points,
    }


BENCHES = {"loop_step": step.figures, "speed": speed, "noise": noise, "tone": tone, "tone_cal": tone_cal, "stopband": stopband, "calibrate": calibrate, "accumulator": accumulator}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m autoscip.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    return print_figures(args.bench, BENCHES[args.bench], args.folder)


def print_figures(name, function, folder):
    """Runs one bench's measurement and prints its figures; a record with no figure exits 1."""
    try:
        figures = function(folder)
    except measure.RecordError as error:
        print(f"{name}: no figure, {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
