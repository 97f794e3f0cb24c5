import argparse
import glob
import math
import os
import sys

import numpy as np

from . import design, measure, model, stimulus

AMPLITUDES_VPP = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
RESPONSE_PERIODS = 3840      # 100 Hz bins at Fs
RESPONSE_BINS = (1, 2, 3, 5, 7, 10, 15, 19, 30, 48, 77, 100, 150, 200, 300, 400, 500, 600, 768,
                 900, 1000, 1200, 1400, 1600, 1800, 1900, 1950, 2000)
RESPONSE_AMPLITUDE = 0.5     # V, the full-scale sine
CAL_PERIODS = 90             # enable to done is 72 Fs periods; the rest shows the trimmed output
BEFORE_PERIODS = (30, 60)    # periods of the wait, with the code untrimmed
AFTER_PERIODS = 8            # last periods, after done
OFFSET_LIMIT_MV = 2.0
# The transistor benches settle for 30 Fs periods. Here the model shows that this leaves a start
# transient of -80 to -69 dBc in the harmonic bins, depending on the tone's phase, so the model's
# records settle for longer.
SETTLE_PERIODS = 100


# LEVELS
def sine_levels(cycles, periods, amplitude, phase=0.3):
    """A coherent sine of `cycles` over the last `periods` Fs periods, with the settling ahead."""
    lead = stimulus.RESET_PERIODS + SETTLE_PERIODS
    n = np.arange(lead + periods + 1) - lead
    return stimulus.VCM + amplitude * np.sin(2 * np.pi * cycles * n / periods + phase)


def last_periods(x, y, periods):
    if len(x) < periods:
        raise measure.RecordError(f"only {len(x)} whole Fs periods in the model record, {periods} needed")
    return x[-periods:], y[-design.L * periods:]


# THD AGAINST AMPLITUDE
def thd_sweep(folder, params):
    rows = []
    for vpp in AMPLITUDES_VPP:
        levels = sine_levels(1, stimulus.RECORD_PERIODS, vpp / 2)
        x, y = model.simulate(folder, params, "amplitude", levels=levels)
        figures = model.tone_figures(x, y)
        rows.append((vpp, figures["thd_dbc"], figures["gain_error_db"]))
    return rows


# FREQUENCY RESPONSE
def response_gain(x, y, output_bin):
    """Gain from the input tone to the output at output_bin, both records over the same periods.

    An output bin above half of Fs is the image of the input tone at Fs less that frequency.
    """
    periods = len(x)
    if len(y) != design.L * periods or not 0 < output_bin < periods:
        raise measure.RecordError("the response records do not match their bin")
    input_bin = output_bin if 2 * output_bin < periods else periods - output_bin
    level_in = abs(np.fft.fft(x - np.mean(x))[input_bin]) / periods
    level_out = abs(np.fft.fft(y - np.mean(y))[output_bin]) / (design.L * periods)
    if level_in == 0:
        raise measure.RecordError("the input record holds no tone")
    return level_out / level_in


def response_sweep(folder, params):
    result = design.design()
    rows = []
    for output_bin in RESPONSE_BINS:
        input_bin = output_bin if 2 * output_bin < RESPONSE_PERIODS else RESPONSE_PERIODS - output_bin
        levels = sine_levels(input_bin, RESPONSE_PERIODS, RESPONSE_AMPLITUDE)
        x, y = model.simulate(folder, params, "response", levels=levels)
        ideal = design.ideal(x, result.numerator_mod, result.denominator_mod)
        x_rec, y_rec = last_periods(x, y, RESPONSE_PERIODS)
        ideal_rec = ideal[-len(y_rec):]
        frequency = output_bin * design.FS / RESPONSE_PERIODS
        rows.append((frequency, measure.db(response_gain(x_rec, y_rec, output_bin)),
                     measure.db(response_gain(x_rec, ideal_rec, output_bin))))
    return rows


# OFFSET AFTER CALIBRATION
def read_parameters(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            name, equals, value = line.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise measure.RecordError(f"{path}:{number}: unreadable line") from None
            if not equals:
                raise measure.RecordError(f"{path}:{number}: unreadable line")
    return values


def spread(sets):
    """Mean of every parameter over the block simulations' samples, and each sample's deviation from it."""
    names = list(sets[0])
    if any(list(s) != names for s in sets):
        raise measure.RecordError("the parameter files do not hold the same parameters")
    table = np.array([[s[name] for name in names] for s in sets])
    return names, table.mean(axis=0), table - table.mean(axis=0)


def draw(fit, generator):
    """One sample from the covariance of the blocks' samples.

    The draw is a Gaussian combination of the samples' deviations, so it keeps the correlation
    between parameters (the trim bits share one bias, for one). Drawn one by one, the step from
    code 31 to 32 spread twice as wide as in the ten block samples at tt.
    """
    names, mean, deviations = fit
    weights = generator.standard_normal(len(deviations)) / math.sqrt(len(deviations) - 1)
    values = mean + weights @ deviations
    return {name: float(round(value)) if name.startswith("cells_") else float(value)
            for name, value in zip(names, values)}


def calibration(folder, params, seed):
    """Output offset before and after the search, in mV, and the Fs periods from the first sync to done."""
    levels = np.full(CAL_PERIODS, stimulus.VCM)
    record = os.path.join(folder, "calibration_model.txt")
    x, y = model.simulate(folder, params, "calibration", seed=seed, cal_skip=False, preset=0, levels=levels)
    done = None
    with open(record) as handle:
        for line in handle:
            if line.startswith("done "):
                done = int(line.split()[1])
    if done is None:
        raise measure.RecordError("the calibration never finished")
    slots = y.reshape(-1, design.L)
    if len(slots) < done + AFTER_PERIODS:
        raise measure.RecordError("the calibration record ends too soon after done")
    before = slots[BEFORE_PERIODS[0]:BEFORE_PERIODS[1]].mean()
    after = slots[-AFTER_PERIODS:].mean()
    return 1e3 * before, 1e3 * after, done


def offset_yield(folder, parameter_files, samples, seed=1):
    sets = [read_parameters(path) for path in parameter_files]
    if len(sets) < 2:
        raise measure.RecordError("the offset yield needs at least two mismatch samples of the blocks")
    fit = spread(sets)
    generator = np.random.default_rng(seed)
    rows = []
    for sample in range(1, samples + 1):
        path = os.path.join(folder, "drawn_params.txt")
        model.write_parameters(path, draw(fit, generator), f"drawn sample {sample}")
        rows.append((sample, *calibration(folder, path, sample)))
    return rows


# RECORDS
def write_table(path, header, rows, generator):
    with open(path, "w") as handle:
        handle.write(f"# Generated by {generator}; do not edit.\n")
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


def corner_records(runs, corner, output, samples):
    """Records of one corner from the block runs that `make model-records` leaves under runs."""
    generator = f"python -m autoscip.records from the block runs at {corner}"
    nominal = os.path.join(runs, "nominal", "spec", "blocks", corner, "model_params.txt")
    mismatch = sorted(glob.glob(os.path.join(runs, "mismatch", "spec", "blocks", f"{corner}_sample_*",
                                             "model_params.txt")))
    if not os.path.exists(nominal):
        raise measure.RecordError(f"{nominal} is missing")
    folder = os.path.join(runs, "records", corner)
    os.makedirs(folder, exist_ok=True)
    write_table(os.path.join(output, f"thd_amplitude_{corner}.txt"), ("vpp", "thd_dbc", "gain_error_db"),
                thd_sweep(folder, nominal), generator)
    write_table(os.path.join(output, f"response_{corner}.txt"), ("hz", "model_db", "ideal_db"),
                response_sweep(folder, nominal), generator)
    rows = offset_yield(folder, mismatch, samples)
    write_table(os.path.join(output, f"offset_{corner}.txt"),
                ("sample", "before_mv", "after_mv", "done_periods"), rows, generator)
    passed = sum(1 for row in rows if abs(row[2]) <= OFFSET_LIMIT_MV)
    return passed / len(rows), len(mismatch)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m autoscip.records")
    parser.add_argument("runs", help="folder of the block runs (make model-records)")
    parser.add_argument("output", help="folder for the record tables")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--samples", type=int, default=1000)
    args = parser.parse_args(argv)
    os.makedirs(args.output, exist_ok=True)
    for corner in args.corners.split(","):
        try:
            share, sets = corner_records(args.runs, corner, args.output, args.samples)
        except measure.RecordError as error:
            print(f"{corner}: no record, {error}", file=sys.stderr)
            return 1
        print(f"{corner}: offset yield {100 * share:.1f}% over {args.samples} samples "
              f"drawn from {sets} mismatch samples of the blocks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
