import argparse
import dataclasses
import functools
import math
import sys

import numpy as np

# RATES AND PROTOTYPE
FS = 384e3
L = 3
FS_OUT = L * FS
EDGE = 4.8e3
RIPPLE_DB = 0.01
NOTCH = 201.6e3
TONE = 1.92e3

# SCALING TARGETS
FULL_SCALE_PEAK = 0.5    # V about vcm
V2_SINE_PEAK = 0.60      # lossless integrator, 1.92 kHz full-scale tone
V1_STEP_PEAK = 0.72      # damped integrator, full-scale step

# CAPACITORS
UNIT_F = 100e-15             # unit of the continuous design
CMIM_F_PER_M2 = 1.5e-3
CMIM_F_PER_M = 40e-12        # perimeter term of the kit's cap_cmim
INTEGRATING_UNITS = 10.0     # B and D
NODE_MIN_UNITS = 32.0
# Buffer input and switches on the node, per phase, from the node gain that the accumulator bench
# measured at slow with 1.5 units assumed (1.023, 1.024, 1.033). Bus 2 carries no copy switches.
PARASITIC_UNITS = (0.77, 0.77, 0.47)
CITED_TOTAL_UNITS = 88.57

# WHOLE CELLS
CELL_CHOICES_F = (100e-15, 50e-15, 25e-15)   # largest first
INTEGRATING_RANGE = (10.0, 13.0)   # units searched for B and for D
NODE_RANGE = (32.0, 36.0)          # units searched for the node
NODE_STEP_CELLS = 0.1
TOTAL_MAX_UNITS = 170.0
PASSBAND = (0.96e3, 1.92e3, 2.88e3, 3.84e3, 4.8e3)
ROUNDING_TARGET_DB = 0.025   # half of the 0.05 dB that rounding may take
IMAGE_FLOOR_DB = 45.0
SWING_MARGIN = 1.03          # drawn integrator peaks against their targets

BRANCHES = ("x0", "x1", "x2", "x3", "x4", "y0", "y1", "y2", "y3", "y4")
DELAYED = ("x3", "x4", "y3", "y4")      # built as even and odd copies


def chebyshev_poles(order=2, ripple_db=RIPPLE_DB, edge=EDGE, rate=FS_OUT):
    """Bilinear z-plane poles of a Chebyshev lowpass whose ripple band ends at edge."""
    epsilon = math.sqrt(10 ** (ripple_db / 10) - 1)
    alpha = math.asinh(1 / epsilon) / order
    angles = np.pi * (2 * np.arange(1, order + 1) - 1) / (2 * order)
    analog = -math.sinh(alpha) * np.sin(angles) + 1j * math.cosh(alpha) * np.cos(angles)
    analog *= 2 * rate * math.tan(math.pi * edge / rate)
    return (1 + analog / (2 * rate)) / (1 - analog / (2 * rate))


def prototype(dc_gain=3.0):
    """H(z) at 3Fs as numerator and denominator in powers of z^-1."""
    notch = np.exp(2j * math.pi * NOTCH / FS_OUT)
    numerator = np.convolve(np.poly([notch, notch.conjugate()]).real, [1.0, 1.0])
    denominator = np.poly(chebyshev_poles()).real
    numerator *= dc_gain * denominator.sum() / numerator.sum()
    return numerator, denominator


def modified(numerator, denominator, factor=L):
    """H'(z) = H(z) P(z) / P(z), with P(z) chosen so that the denominator holds only powers of z^-factor."""
    poles = np.roots(denominator)
    spread = np.array([1.0])
    for pole in poles:
        spread = np.convolve(spread, pole ** np.arange(factor))
    spread = spread.real
    denominator_mod = np.convolve(denominator, spread)
    stray = np.delete(denominator_mod, np.arange(0, len(denominator_mod), factor))
    if np.abs(stray).max() > 1e-12:
        raise ValueError("the modified denominator keeps powers that are not multiples of the factor")
    return np.convolve(numerator, spread), denominator_mod


def lfilter(numerator, denominator, signal):
    """Direct-form IIR filter with zero initial state."""
    numerator = np.asarray(numerator, float) / denominator[0]
    denominator = np.asarray(denominator, float) / denominator[0]
    output = np.zeros(len(signal))
    for n in range(len(signal)):
        acc = sum(numerator[k] * signal[n - k] for k in range(len(numerator)) if n - k >= 0)
        acc -= sum(denominator[k] * output[n - k] for k in range(1, len(denominator)) if n - k >= 0)
        output[n] = acc
    return output


def zero_stuff(samples, factor=L):
    stuffed = np.zeros(len(samples) * factor)
    stuffed[::factor] = samples
    return stuffed


def ideal(samples, numerator_mod, denominator_mod, factor=L):
    """Output of H'(z) at 3Fs for input samples taken at Fs."""
    return lfilter(numerator_mod, denominator_mod, zero_stuff(np.asarray(samples, float), factor))


# TWO-INTEGRATOR LOOP
@dataclasses.dataclass
class Loop:
    B: float
    D: float
    F: float
    G: float
    A: float
    C: float

    def total(self):
        return self.B + self.D + self.F + self.G + self.A + self.C


def loop_states(loop, samples):
    """Integrator outputs about vcm: v1[n] after the first phase, v2[n] after the second."""
    v1 = np.zeros(len(samples))
    v2 = np.zeros(len(samples))
    old1 = old2 = 0.0
    for n, x in enumerate(samples):
        old1 = (loop.B * old1 - loop.G * x - loop.C * old2) / (loop.B + loop.F)
        old2 = old2 + loop.A / loop.D * old1
        v1[n], v2[n] = old1, old2
    return v1, v2


def normalised_states(denominator_mod, samples):
    """w = x / D'(z^3) and its first difference, the integrator outputs for unit scale."""
    w = lfilter([1.0], denominator_mod[::L], samples)
    return w - np.concatenate([[0.0], w[:-1]]), w


def scale(denominator_mod, rate=FS, tone=TONE):
    """Integrator scale factors g1 and g2 from the swing targets."""
    n = np.arange(int(round(40 * rate / tone)))
    sine = FULL_SCALE_PEAK * np.sin(2 * np.pi * tone / rate * n)
    _, w = normalised_states(denominator_mod, sine)
    g2 = V2_SINE_PEAK / np.abs(w[len(w) // 2:]).max()
    half = len(n) // 2
    step = np.where(n < half, -FULL_SCALE_PEAK, FULL_SCALE_PEAK)
    dw, _ = normalised_states(denominator_mod, step)
    g1 = V1_STEP_PEAK / np.abs(dw[half - 2:]).max()
    return g1, g2


def loop_caps(denominator_mod, g1, g2, integrating=INTEGRATING_UNITS):
    r6 = denominator_mod[2 * L]
    dc = denominator_mod.sum()
    B = D = integrating
    F = B * (1 / r6 - 1)
    G = g1 * (B + F)
    A = g2 * D / g1
    C = dc * D * (B + F) / A
    return Loop(B, D, F, G, A, C)


# POLYPHASE BRANCHES
def branches(numerator_mod, g1, g2):
    """Branch weights as signed fractions of the node capacitance.

    x0..x2 sample v1[n], x3 and x4 v1[n-1], y0..y2 v2[n-1], y3 and y4 v2[n-2].
    Every branch inverts, and the integrators invert too.
    """
    a = np.asarray(numerator_mod, float)
    if len(a) != 2 * L + 2:
        raise ValueError("the branch equations are written for a numerator of order 2L+1")
    u = np.array([a[0], a[1], a[2], a[2] - a[0], a[2] - a[1]])
    v = np.array([a[3] + u[0] - u[3], a[4] + u[1] - u[4], a[5] + u[2], a[6] + u[3], a[7] + u[4]])
    return dict(zip(BRANCHES, np.concatenate([u / g1, v / g2])))


def phase_branches(phase):
    return [f"x{phase}", f"y{phase}"] + ([f"x{phase + 3}", f"y{phase + 3}"] if phase + 3 <= 4 else [])


def phase_sums(weights):
    return [sum(abs(weights[name]) for name in phase_branches(phase)) for phase in range(L)]


def dc_weights(weights):
    """Output offset per volt of v1 and of v2 offset, for each output phase."""
    v1 = [sum(weights[name] for name in phase_branches(phase) if name[0] == "x") for phase in range(L)]
    v2 = [sum(weights[name] for name in phase_branches(phase) if name[0] == "y") for phase in range(L)]
    return v1, v2


def interpolate(loop, weights, samples, node_share=None):
    """Output samples at 3Fs of the charge-sharing accumulator, in the loop's own timing."""
    v1, v2 = loop_states(loop, samples)
    held1 = np.concatenate([[0.0], v1[:-1]])
    held2 = np.concatenate([[0.0], v2[:-1]])
    older2 = np.concatenate([[0.0, 0.0], v2[:-2]])
    share = node_share or [1.0] * L
    output = np.zeros(len(samples) * L)
    for phase in range(L):
        total = -weights[f"x{phase}"] * v1 - weights[f"y{phase}"] * held2
        if phase + 3 <= 4:
            total -= weights[f"x{phase + 3}"] * held1 + weights[f"y{phase + 3}"] * older2
        output[phase::L] = total * share[phase]
    return output


# ARRAY
@dataclasses.dataclass
class Design:
    numerator: np.ndarray
    denominator: np.ndarray
    numerator_mod: np.ndarray
    denominator_mod: np.ndarray
    g1: float
    g2: float
    loop: Loop
    weights: dict
    node_units: float
    pads: list
    parasitic: tuple

    def branch_units(self):
        return {name: abs(value) * self.node_units for name, value in self.weights.items()}

    def total_units(self):
        units = self.branch_units()
        built = sum(units[name] * (2 if name in DELAYED else 1) for name in units)
        return self.loop.total() + built + sum(self.pads)


def design(dc_gain=3.0, node_units=NODE_MIN_UNITS, parasitic=PARASITIC_UNITS):
    numerator, denominator = prototype(dc_gain)
    numerator_mod, denominator_mod = modified(numerator, denominator)
    g1, g2 = scale(denominator_mod)
    loop = loop_caps(denominator_mod, g1, g2)
    weights = branches(numerator_mod, g1, g2)
    sums = phase_sums(weights)
    node_units = max(node_units, max(s + p for s, p in zip(sums, parasitic)))
    pads = [node_units * (1 - s) - p for s, p in zip(sums, parasitic)]
    if min(pads) < 0:
        raise ValueError("a phase needs more than the node capacitance")
    return Design(numerator, denominator, numerator_mod, denominator_mod, g1, g2, loop, weights, node_units, pads, parasitic)


def swings(loop, rate=FS, tone=TONE):
    """Peak integrator excursions about vcm for a full-scale sine and a full-scale step."""
    n = np.arange(int(round(40 * rate / tone)))
    sine = FULL_SCALE_PEAK * np.sin(2 * np.pi * tone / rate * n)
    v1, v2 = loop_states(loop, sine)
    half = len(n) // 2
    step = np.where(n < half, -FULL_SCALE_PEAK, FULL_SCALE_PEAK)
    s1, s2 = loop_states(loop, step)
    settled = slice(len(n) // 2, None)
    return {
        "sine_v1": np.abs(v1[settled]).max(), "sine_v2": np.abs(v2[settled]).max(),
        "step_v1": np.abs(s1[half - 2:]).max(), "step_v2": np.abs(s2[half - 2:]).max(),
    }


def spread(result):
    units = [value for value in dataclasses.asdict(result.loop).values()]
    units += list(result.branch_units().values())
    return max(units) / min(units)


def tone_response(loop, weights, shares, rate=FS, tone=TONE, periods=3):
    """Complex gain at the tone of the built interpolator and of H'(z), and the worst image."""
    count = int(round(rate / tone))
    n = np.arange(periods * count)
    samples = FULL_SCALE_PEAK * np.sin(2 * np.pi * tone / rate * n)
    output = interpolate(loop, weights, samples, shares)[-L * count:]
    spectrum = np.fft.rfft(output) / (L * count / 2)
    image = max(abs(spectrum[count - 1]), abs(spectrum[count + 1]))
    return abs(spectrum[1]), image


# WHOLE-CELL ARRAY
def cell_side(cell_f):
    """Side of a square cap_cmim whose area and perimeter terms together give cell_f."""
    area, edge = CMIM_F_PER_M2, 4 * CMIM_F_PER_M
    return (-edge + math.sqrt(edge ** 2 + 4 * area * cell_f)) / (2 * area)


def branch_phase(name):
    index = int(name[1:])
    return index if index < L else index - L


@dataclasses.dataclass
class Counts:
    cell_f: float
    loop: Loop          # cells
    branches: dict      # cells of one copy
    pads: list
    parasitic: tuple    # cells, not whole

    def nodes(self):
        return [sum(self.branches[name] for name in phase_branches(phase)) + par + pad
                for phase, (par, pad) in enumerate(zip(self.parasitic, self.pads))]

    def weights(self):
        """Branch weights as fractions of the node that each one shares its charge with."""
        nodes = self.nodes()
        return {name: count / nodes[branch_phase(name)] for name, count in self.branches.items()}

    def cells(self):
        copies = sum(count * (2 if name in DELAYED else 1) for name, count in self.branches.items())
        return int(self.loop.total() + copies + sum(self.pads))

    def spread(self):
        counts = list(dataclasses.asdict(self.loop).values()) + list(self.branches.values())
        return max(counts) / min(counts)


def loop_response(loop, frequency, rate=FS):
    """v1 and v2 per volt of input at the loop's own rate, from its difference equations."""
    delay = np.exp(-2j * np.pi * np.asarray(frequency) / rate)
    v1 = -loop.G * (1 - delay) / ((loop.B + loop.F - loop.B * delay) * (1 - delay) + loop.C * loop.A / loop.D * delay)
    return v1, loop.A / loop.D * v1 / (1 - delay)


def built_response(loop, weights, frequency, rate=FS):
    """Tone gain and the two image gains beside Fs and 2Fs of the interpolator, per volt of input."""
    frequency = np.asarray(frequency, float)
    v1, v2 = loop_response(loop, frequency, rate)
    delay = np.exp(-2j * np.pi * frequency / rate)
    omega = 2 * np.pi * frequency / rate
    gains = []
    for image in range(L):
        total = 0
        for phase in range(L):
            term = weights[f"x{phase}"] * v1 + weights[f"y{phase}"] * delay * v2
            if phase + L <= 4:
                term = term + weights[f"x{phase + L}"] * delay * v1 + weights[f"y{phase + L}"] * delay ** 2 * v2
            total = total - term * np.exp(-1j * (omega + 2 * np.pi * image) * phase / L)
        gains.append(total / L)
    return gains


def rounding_figures(counts, result, tone=TONE):
    """Errors of the drawn counts against the exact design.

    The deviation is the largest distance over the passband between the drawn and the exact tone and
    image gains together, relative to the exact tone gain, so that neither can be bought with the other.
    """
    frequencies = np.array(PASSBAND + (tone,))
    exact = built_response(result.loop, result.weights, frequencies)
    built = built_response(counts.loop, counts.weights(), frequencies)
    distance = np.sqrt(sum(np.abs(b - e) ** 2 for b, e in zip(built, exact))) / np.abs(exact[0])
    errors = 20 * np.log10(np.abs(built[0] / exact[0]))
    worst = np.argmax(np.abs(errors[:-1]))
    return {
        "deviation": float(distance.max()),
        "gain_error_db": float(errors[-1]),
        "passband_error_db": float(errors[worst]),
        "image_rejection_db": float(20 * np.log10(np.abs(built[0][-1]) / max(np.abs(built[1][-1]), np.abs(built[2][-1])))),
    }


def whole_counts(result, cell_f, integrating_b, integrating_d, node):
    """Every capacitor in whole cells for one scale of each integrator and of the node."""
    per_unit = UNIT_F / cell_f
    damped = integrating_b / result.loop.B
    lossless = integrating_d / result.loop.D
    loop = Loop(B=integrating_b, D=integrating_d, F=round(result.loop.F * damped), G=round(result.loop.G * damped),
                A=round(result.loop.A * lossless), C=round(result.loop.C * damped))
    counts = {name: round(node * abs(result.weights[name])) for name in ("x0", "x1", "x2", "y0", "y1", "y2", "y3", "y4")}
    # The X split in whole cells keeps the v1 weight of every phase at exactly x2.
    counts["x3"] = counts["x2"] - counts["x0"]
    counts["x4"] = counts["x2"] - counts["x1"]
    branches = {name: counts[name] for name in BRANCHES}
    parasitic = tuple(par * per_unit for par in result.parasitic)
    pads = [round(node - sum(branches[name] for name in phase_branches(phase)) - par)
            for phase, par in enumerate(parasitic)]
    return Counts(cell_f, loop, branches, pads, parasitic)


def acceptable(counts, per_unit):
    if min(counts.pads) < 1 or min(counts.branches.values()) < 1:
        return False
    if min(counts.nodes()) < NODE_MIN_UNITS * per_unit or counts.cells() > TOTAL_MAX_UNITS * per_unit:
        return False
    return True


def search_counts(result, cell_f):
    """The whole counts at one cell size whose response comes closest to the exact design.

    B and D each scale their own integrator's capacitors, and the node scale the branches and pads.
    """
    per_unit = UNIT_F / cell_f
    low, high = (round(bound * per_unit) for bound in INTEGRATING_RANGE)
    nodes = np.arange(NODE_RANGE[0] * per_unit, NODE_RANGE[1] * per_unit, NODE_STEP_CELLS)
    candidates = []
    for integrating_b in range(low, high + 1):
        for integrating_d in range(low, high + 1):
            for node in nodes:
                counts = whole_counts(result, cell_f, integrating_b, integrating_d, node)
                if not acceptable(counts, per_unit):
                    continue
                figures = rounding_figures(counts, result)
                if figures["image_rejection_db"] < IMAGE_FLOOR_DB:
                    continue
                candidates.append((figures["deviation"], counts.cells(), len(candidates), counts, figures))
    candidates.sort(key=lambda entry: entry[:3])
    for *_, counts, figures in candidates:
        peaks = swings(counts.loop)
        if peaks["step_v1"] <= SWING_MARGIN * V1_STEP_PEAK and peaks["sine_v2"] <= SWING_MARGIN * V2_SINE_PEAK:
            return counts, figures
    raise ValueError(f"no whole counts of {cell_f * 1e15:.0f} fF cells meet the bounds")


@functools.lru_cache(maxsize=None)
def drawn(cell_f=None):
    """The drawn array: the largest cell whose best counts keep the passband within the rounding target."""
    result = design()
    for choice in ([cell_f] if cell_f else CELL_CHOICES_F):
        counts, figures = search_counts(result, choice)
        if cell_f or abs(figures["passband_error_db"]) <= ROUNDING_TARGET_DB:
            return counts
    raise ValueError("no cell size keeps the passband within the rounding target")


def spice_cells(counts):
    """Cell size, counts, and one subcircuit for each capacitor holding its cells."""
    lines = [
        "* Generated by python -m autoscip.design --spice; edit the design code, not this file.",
        f".param cap_side={cell_side(counts.cell_f) * 1e6:.6f}u",
    ]
    values = {name.lower(): count for name, count in dataclasses.asdict(counts.loop).items()}
    values.update(counts.branches)
    values.update({f"pad{phase}": pad for phase, pad in enumerate(counts.pads)})
    lines += [f".param c_{name}={count}" for name, count in values.items()]
    for name, count in values.items():
        lines += ["", f".subckt cap_{name} p q"]
        lines += [f"xcell{index} p q cap_cmim w={{cap_side}} l={{cap_side}}" for index in range(1, count + 1)]
        lines.append(f".ends cap_{name}")
    return "\n".join(lines) + "\n"

def report(result, cited):
    a = result.numerator_mod
    lines = [
        "H(z) numerator   " + " ".join(f"{c:+.6f}" for c in result.numerator),
        "H(z) denominator " + " ".join(f"{c:+.6f}" for c in result.denominator),
        "H'(z) numerator x1e3 " + " ".join(f"{c * 1e3:.3f}" for c in a),
        "H'(z) denominator    " + " ".join(f"{c:+.6f}" for c in result.denominator_mod[::L]),
        f"scale g1 {result.g1:.5f}  g2 {result.g2:.5f}",
        "loop units " + " ".join(f"{k} {v:.3f}" for k, v in dataclasses.asdict(result.loop).items()),
        "branches (fraction of node) " + " ".join(f"{k} {v:+.5f}" for k, v in result.weights.items()),
        "phase sums " + " ".join(f"{s:.4f}" for s in phase_sums(result.weights)),
        f"node {result.node_units:.2f} units, pads " + " ".join(f"{p:.3f}" for p in result.pads),
        f"total {result.total_units():.2f} units; at the cited gain 2/3 {cited.total_units():.2f} units; cited {CITED_TOTAL_UNITS}",
        f"spread {spread(result):.1f}; at the cited gain {spread(cited):.1f}",
    ]
    peaks = swings(result.loop)
    lines.append("integrator peaks about vcm (V): " + " ".join(f"{k} {v:.3f}" for k, v in peaks.items()))
    for cell_f in CELL_CHOICES_F:
        counts, figures = search_counts(result, cell_f)
        lines.append(f"best whole counts of {cell_f * 1e15:.0f} fF cells: {counts.cells()} cells, "
                     f"1.92 kHz gain error {figures['gain_error_db']:+.4f} dB, passband {figures['passband_error_db']:+.4f} dB, "
                     f"images {figures['image_rejection_db']:.1f} dB")
    counts = drawn()
    figures = rounding_figures(counts, result)
    cell_ff = counts.cell_f * 1e15
    lines += [
        f"drawn cell {cell_ff:.0f} fF, {cell_side(counts.cell_f) * 1e6:.3f} um square",
        "loop cells " + " ".join(f"{k} {v}" for k, v in dataclasses.asdict(counts.loop).items()),
        "branch cells " + " ".join(f"{k} {v}" for k, v in counts.branches.items()),
        "pad cells " + " ".join(str(pad) for pad in counts.pads) + ", nodes "
        + " ".join(f"{node * cell_ff / 1e3:.4f}" for node in counts.nodes()) + " pF",
        f"drawn total {counts.cells()} cells, {counts.cells() * cell_ff / 1e3:.2f} pF "
        f"({counts.cells() * counts.cell_f / UNIT_F:.1f} units), spread {counts.spread():.0f}",
        f"drawn: 1.92 kHz gain error {figures['gain_error_db']:+.4f} dB, worst in the passband "
        f"{figures['passband_error_db']:+.4f} dB, images {figures['image_rejection_db']:.1f} dB below the tone",
        "drawn integrator peaks about vcm (V): " + " ".join(f"{k} {v:.3f}" for k, v in swings(counts.loop).items()),
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m autoscip.design")
    parser.add_argument("--spice", help="write the capacitor cells to this file")
    args = parser.parse_args(argv)
    if args.spice:
        with open(args.spice, "w") as handle:
            handle.write(spice_cells(drawn()))
    else:
        print(report(design(), design(dc_gain=2.0)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
