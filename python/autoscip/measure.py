import math

import numpy as np

from . import design

OUTPUT_RECORD = 600          # 3Fs samples in one period of the 1.92 kHz tone
TONE_BIN = 1
HARMONICS = range(2, 11)
IMAGE_BINS = (199, 201)      # beside 384 kHz; the images beside 768 kHz alias onto the same bins
STOP_BIN = 40                # 76.8 kHz
FIT_LEAKAGE_DB = -60.0       # largest rms residue of the input around its fitted tones
FIT_MIN_PERIODS = 40         # Fs periods that a least-squares fit needs at least
LEAKAGE_DB = -60.0           # largest input bin allowed off the tones of a coherent record
TICKS = 36                   # master clock ticks per Fs period
INPUT_TICK = 12              # phi1e opens: the loop holds its input sample
SLOT_END_TICKS = (24, 36, 48)   # output slot l is valid at the end of its transfer
SAMPLE_LEAD_TICKS = 0.5      # samples are taken this long before the switch opens
SYNC_SPREAD_TICKS = 0.01     # greatest spread of the sync period that a record may show


class RecordError(ValueError):
    """A record that cannot give a figure."""


# READING
def read_columns(path, count):
    """Numeric columns of an ngspice wrdata file, which repeats the time column before each vector."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if not rows:
        raise RecordError(f"{path}: empty record")
    if rows[0] and not _is_number(rows[0][0]):
        rows = rows[1:]
    width = 2 * count
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise RecordError(f"{path}: non-numeric value in the record") from None
    if table.ndim != 2 or table.shape[1] != width:
        raise RecordError(f"{path}: expected {width} columns in every row")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: the record holds nan or inf")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return time, [table[:, 2 * k + 1] for k in range(count)]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# TIMING FROM THE SYNC PORT
def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def at(time, signal, instants):
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise RecordError("a sampling instant lies outside the record")
    return np.interp(instants, time, signal)


def sync_spread_ticks(edges, tick):
    """Greatest less least sync period of the record, in ticks."""
    if len(edges) < 3:
        raise RecordError("fewer than three sync edges in the record")
    return float(np.ptp(np.diff(edges))) / tick


def sample(time, sync, vin, vout, vcm, tick, threshold):
    """Input samples at Fs and output samples at 3Fs, timed from the rising edges of sync."""
    edges = rising_edges(time, sync, threshold)
    # Every controller output comes at one fixed lag after its clock edge, so the samples sit at
    # one place in their slots; a lost or doubled sync edge moves a period by 12 ticks or more.
    if sync_spread_ticks(edges, tick) > SYNC_SPREAD_TICKS:
        raise RecordError("sync edges are not evenly spaced")
    lead = SAMPLE_LEAD_TICKS * tick
    edges = edges[edges + SLOT_END_TICKS[-1] * tick <= time[-1]]
    x = at(time, vin, edges + INPUT_TICK * tick - lead) - at(time, vcm, edges + INPUT_TICK * tick - lead)
    slots = np.stack([edges + end * tick - lead for end in SLOT_END_TICKS], axis=1).ravel()
    y = at(time, vout, slots) - at(time, vcm, slots)
    return edges, x, y


def steps_in_window(time, sync_edges, vin, tick, window, threshold=1e-3):
    """Ticks after sync at which vin moved by more than threshold volts, for every period.

    Used to show that the bench's DAC changes only inside the window that the sync port allows.
    """
    moves = []
    for edge in sync_edges[:-1]:
        grid = edge + (np.arange(0, TICKS + 1) + 0.5) * tick
        values = at(time, vin, grid)
        for index in np.nonzero(np.abs(np.diff(values)) > threshold)[0]:
            moves.append(index + 1.0)
    moves = np.array(moves)
    outside = moves[(moves < window[0]) | (moves > window[1])]
    return moves, outside


# SPECTRA
def spectrum(record, length):
    record = np.asarray(record, float)
    if record.size == 0:
        raise RecordError("empty record")
    if record.size != length:
        raise RecordError(f"record holds {record.size} samples, {length} needed for a coherent FFT")
    return np.fft.rfft(record) / (length / 2)


def check_coherent(samples, tone_bins):
    """The input record must hold whole periods of its tones, with no leakage into other bins."""
    bins = np.abs(spectrum(samples, len(samples)))
    strongest = max(bins[b] for b in tone_bins)
    if strongest == 0:
        raise RecordError("the input record holds no tone")
    others = np.delete(bins, [0, *tone_bins])
    if others.size and 20 * math.log10(max(others.max(), 1e-300) / strongest) > LEAKAGE_DB:
        raise RecordError("the input record is not coherent: energy leaks outside the tone bins")


def db(ratio):
    return 20 * math.log10(ratio)


def tone_figures(x, y, ideal):
    """Figures of a one-tone record: x at Fs and y, ideal at 3Fs over the same coherent period."""
    check_coherent(x, [TONE_BIN])
    measured = spectrum(y, OUTPUT_RECORD)
    reference = spectrum(ideal, OUTPUT_RECORD)
    tone = abs(measured[TONE_BIN])
    if tone == 0:
        raise RecordError("the output record holds no tone")
    error = (y - np.mean(y)) - (ideal - np.mean(ideal))
    tone_rms = abs(reference[TONE_BIN]) / math.sqrt(2)
    harmonics = math.sqrt(sum(abs(measured[k]) ** 2 for k in HARMONICS))
    image = max(abs(measured[b]) for b in IMAGE_BINS)
    return {
        "track_error_db": db(max(np.sqrt(np.mean(error ** 2)), 1e-300) / tone_rms),
        "gain_error_db": db(tone / abs(reference[TONE_BIN])),
        "thd_dbc": db(max(harmonics, 1e-300) / tone),
        "image_rejection_db": db(tone / max(image, 1e-300)),
    }


def attenuation_db(x, y, stop_bin=STOP_BIN):
    """Gain at the passband tone over the gain at the stopband tone, both against the input tones."""
    check_coherent(x, [TONE_BIN, stop_bin])
    inputs = spectrum(x, len(x))
    outputs = spectrum(y, OUTPUT_RECORD)
    if abs(outputs[stop_bin]) == 0:
        raise RecordError("the output record holds nothing at the stopband tone")
    passband = abs(outputs[TONE_BIN]) / abs(inputs[TONE_BIN])
    stopband = abs(outputs[stop_bin]) / abs(inputs[stop_bin])
    return db(passband / stopband)


def fit_tones(samples, cycles):
    """Complex amplitudes of tones at known frequencies (cycles per sample), by least squares.

    A DC term is fitted with them. The record need not hold whole periods of the tones.
    """
    samples = np.asarray(samples, float)
    n = np.arange(samples.size)
    columns = [np.ones(samples.size)]
    for f in cycles:
        columns += [np.cos(2 * np.pi * f * n), np.sin(2 * np.pi * f * n)]
    basis = np.stack(columns, axis=1)
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitudes = solution[1::2] - 1j * solution[2::2]
    residue = samples - basis @ solution
    return amplitudes, residue


def attenuation_fit_db(x, y, stop_bin=STOP_BIN):
    """Attenuation of the stopband tone against the passband tone, from fits at their frequencies.

    x holds the input at Fs and y the output at 3Fs over the same Fs periods; the tones are bins 1
    and stop_bin of a 200-period record, so the fit needs no coherent period.
    """
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size < FIT_MIN_PERIODS:
        raise RecordError(f"record holds {x.size} Fs periods, {FIT_MIN_PERIODS} needed for the fit")
    if y.size != design.L * x.size:
        raise RecordError(f"output record holds {y.size} samples, {design.L * x.size} needed")
    periods = OUTPUT_RECORD // design.L
    inputs, residue = fit_tones(x, [TONE_BIN / periods, stop_bin / periods])
    strongest = np.abs(inputs).max()
    if strongest == 0:
        raise RecordError("the input record holds no tone")
    if db(max(np.sqrt(2 * np.mean(residue ** 2)), 1e-300) / strongest) > FIT_LEAKAGE_DB:
        raise RecordError("the input record holds more than its two tones")
    outputs, _ = fit_tones(y, [TONE_BIN / (design.L * periods), stop_bin / (design.L * periods)])
    if abs(outputs[1]) == 0:
        raise RecordError("the output record holds nothing at the stopband tone")
    passband = abs(outputs[0]) / abs(inputs[0])
    stopband = abs(outputs[1]) / abs(inputs[1])
    return db(passband / stopband)


# DISTORTION SHARE
RESIDUE_DEGREE = 5           # polynomial through a block's measured deviation from a line
RESIDUE_REACH = 0.05         # V that a record may pass the measured levels by


def residue_thd_dbc(levels, residues, record):
    """THD that static deviations from a straight line add to a coherent record at 3Fs.

    levels[p] and residues[p] are the output levels of phase p and their deviations from the
    line through them, as a block bench measured them. record holds one period of the tone, and
    phase p takes its samples p, p + L and so on.
    """
    record = np.asarray(record, float)
    if record.size != OUTPUT_RECORD:
        raise RecordError(f"record holds {record.size} samples, {OUTPUT_RECORD} needed")
    error = np.zeros(record.size)
    for phase in range(design.L):
        level = np.asarray(levels[phase], float)
        deviation = np.asarray(residues[phase], float)
        if level.size <= RESIDUE_DEGREE:
            raise RecordError(f"phase {phase} has {level.size} levels, too few for the fit")
        values = record[phase::design.L]
        if values.min() < level.min() - RESIDUE_REACH or values.max() > level.max() + RESIDUE_REACH:
            raise RecordError(f"the tone leaves the levels that phase {phase} was measured at")
        error[phase::design.L] = np.polyval(np.polyfit(level, deviation, RESIDUE_DEGREE), values)
    tone = abs(spectrum(record, OUTPUT_RECORD)[TONE_BIN])
    if tone == 0:
        raise RecordError("the record holds no tone")
    distortion = spectrum(error, OUTPUT_RECORD)
    harmonics = math.sqrt(sum(abs(distortion[k]) ** 2 for k in HARMONICS))
    return db(max(harmonics, 1e-300) / tone)


# POWER
def average_power(time, supplies, start, stop):
    """Mean of the sum of v*i over [start, stop]; supplies is a list of (volts, current drawn)."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise RecordError("the power window lies outside the record")
    keep = (time >= start) & (time <= stop)
    grid = np.concatenate([[start], time[keep], [stop]])
    total = 0.0
    for volts, current in supplies:
        values = np.interp(grid, time, current)
        total += volts * np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return total / (stop - start)
