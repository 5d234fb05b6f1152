"""Link model: channel fits, far-end pulses, statistical eye and the tap search."""

import argparse
import functools
import math
import sys
import zipfile
from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr
from skrf import Frequency, Network
from skrf.vectorFitting import VectorFitting

from intrel import channel as channels
from intrel import prbs

UI = 100e-12
STEP = 1e-12
TAPS = ("pre", "main", "post")
TAIL_UNITS = 50
PRE_CODES = range(8)
POST_CODES = range(16)
SHORT_MAIN = 31

RJ_RMS = 0.5e-12
DJ_PP = 6e-12
BER = 1e-12

# the skin and dielectric losses leave cursors of a few tenths of a millivolt 40 UI on
TAIL = 10e-9

PAD_FARADS = 200e-15
PORT_OHMS = 50.0

FIT_LOW_HZ = 10e6
FIT_TOP_HZ = 25e9
FIT_POINTS = 800
FIT_POLES_REAL = 2
FIT_POLES_COMPLEX = 24

# phase step and voltage bin of the statistical eye, fine for the figures and coarse for the search
FINE = (0.25e-12, 0.2e-3)
COARSE = (2e-12, 1e-3)
STAT_REACH = 0.6 * UI


@dataclass(frozen=True)
class Fit:
    """Rational fit of a channel's S21 with its flight delay taken out, and that delay."""

    poles: np.ndarray
    residues: np.ndarray
    constant: float
    delay: float

    def response(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)[:, None]
        terms = self.residues / (s - self.poles) + np.conj(self.residues) / (s - np.conj(self.poles))
        # a real pole carries its residue once
        terms = np.where(self.poles.imag == 0, self.residues / (s - self.poles), terms)
        return (self.constant + terms.sum(axis=1)) * np.exp(-s[:, 0] * self.delay)

    def step(self, t):
        """Step response at times t, the delay included."""
        t = np.asarray(t, dtype=float) - self.delay
        after = t >= 0
        tau = np.where(after, t, 0.0)[:, None]
        each = self.residues / self.poles * (np.exp(self.poles * tau) - 1)
        each = np.where(self.poles.imag == 0, each.real, 2 * each.real)
        return np.where(after, self.constant + each.sum(axis=1), 0.0)

    def apply(self, wave, step=STEP, length=None):
        """Output of the fit for an input sampled every step from time zero, held between samples."""
        wave = np.asarray(wave, dtype=float)
        length = length or wave.size
        t = np.arange(length) * step
        moves = np.diff(np.concatenate([[0.0], wave]))
        return np.convolve(moves, self.step(t))[:length]


def fit_s21(f, s21, delay, poles_real=FIT_POLES_REAL, poles_complex=FIT_POLES_COMPLEX):
    """Vector fit of s21 exp(j w delay) on the frequencies f."""
    f = np.asarray(f, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if f.ndim != 1 or f.shape != s21.shape or f.size < 20:
        raise ValueError("fit needs matching one-dimensional frequency and S21 arrays of at least 20 points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s21))) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("fit needs finite S21 on rising positive frequencies")
    flat = s21 * np.exp(2j * np.pi * f * delay)
    network = Network(frequency=Frequency.from_f(f, unit="hz"), s=flat.reshape(-1, 1, 1), z0=PORT_OHMS)
    fitter = VectorFitting(network)
    fitter.vector_fit(n_poles_real=poles_real, n_poles_cmplx=poles_complex, init_pole_spacing="lin")
    if np.any(fitter.poles.real >= 0):
        raise ValueError("channel fit has an unstable pole")
    return Fit(
        poles=np.asarray(fitter.poles),
        residues=np.asarray(fitter.residues[0]),
        constant=float(np.real(fitter.constant_coeff[0])),
        delay=float(delay),
    )


def far_end_s21(channel, f, pad=PAD_FARADS):
    """S21 of one side between 50 ohm ports, with the receiver pad's capacitance across the far port."""
    abcd = channels.abcd(channel, f)
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    admittance = 2j * np.pi * np.asarray(f, dtype=float) * pad
    a, c = a + b * admittance, c + d * admittance
    return 2 / (a + b / PORT_OHMS + c * PORT_OHMS + d)


def front_delay(channel):
    """Flight delay with the dielectric's high-frequency capacitance, the earliest arrival."""
    high_frequency, _ = channels.dielectric_capacitance(channel)
    ladder = channel.length * math.sqrt(channel.inductance * high_frequency)
    return channel.flight_delay - channel.ladder_delay + ladder


# Taking out the flight delay at the 5 GHz capacitance leaves a residue that arrives early, which
# no stable pole set can follow, so the delay taken out is that of the wavefront.
@functools.lru_cache(maxsize=None)
def channel_fit(name, pad=PAD_FARADS):
    channel = channels.CHANNELS[name]
    f = np.linspace(FIT_LOW_HZ, FIT_TOP_HZ, FIT_POINTS)
    return fit_s21(f, far_end_s21(channel, f, pad), front_delay(channel))


# pulses in
def check_pulses(pulses):
    """Unit pulses of the three taps on the model's 1 ps grid, refusing a missing or garbled set."""
    if not isinstance(pulses, dict) and not hasattr(pulses, "files"):
        raise ValueError("pulses must be a mapping of step and the pre, main and post pulses")
    keys = set(pulses.keys() if isinstance(pulses, dict) else pulses.files)
    missing = {"step", *TAPS} - keys
    if missing:
        raise ValueError(f"pulses lack {', '.join(sorted(missing))}")
    step = float(np.asarray(pulses["step"]))
    if not math.isfinite(step) or not 0 < step <= UI / 10:
        raise ValueError(f"pulse time step {step!r} s is not in 0 .. {UI / 10:g} s")
    if "ui" in keys and not math.isclose(float(np.asarray(pulses["ui"])), UI, rel_tol=1e-6):
        raise ValueError(f"pulses were taken at a UI of {float(np.asarray(pulses['ui'])):g} s, not {UI:g} s")
    waves = {}
    for tap in TAPS:
        try:
            wave = np.asarray(pulses[tap], dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{tap} pulse is not numeric") from None
        if wave.ndim != 1 or wave.size * step < 4 * UI:
            raise ValueError(f"{tap} pulse must be one-dimensional and span at least 4 UI")
        if not np.all(np.isfinite(wave)):
            raise ValueError(f"{tap} pulse holds NaN or infinite values")
        if not np.any(wave):
            raise ValueError(f"{tap} pulse is all zero")
        waves[tap] = wave
    if len({w.size for w in waves.values()}) != 1:
        raise ValueError("the three tap pulses differ in length")
    time = np.arange(waves["main"].size) * step
    grid = np.arange(0.0, time[-1], STEP)
    return {tap: np.interp(grid, time, waves[tap]) for tap in TAPS}


def far_end_units(units, fit, tail=TAIL):
    """Far-end unit pulse of each tap: the near-end pulse through the fit, with tail seconds after the wavefront."""
    length = next(iter(units.values())).size + int(round((fit.delay + tail) / STEP))
    padded = {tap: np.concatenate([w, np.zeros(length - w.size)]) for tap, w in units.items()}
    return {tap: fit.apply(w, STEP, length) for tap, w in padded.items()}


def combine(units, codes):
    return sum(codes[tap] * units[tap] for tap in TAPS)


# eyes
def cursor_table(pulse, step, phases):
    """Cursors c[phase, j] = pulse(t_phase + (j - main) UI), and the index of the main cursor."""
    per_ui = UI / step
    if not math.isclose(per_ui, round(per_ui)):
        raise ValueError("the pulse step must divide the UI")
    per_ui = int(round(per_ui))
    pulse = np.asarray(pulse, dtype=float)
    before = int(np.ceil((phases.max() + 1) / per_ui)) + 1
    after = int(np.ceil((pulse.size - phases.min()) / per_ui)) + 1
    offsets = np.arange(-before, after + 1) * per_ui
    index = phases[:, None] + offsets[None, :]
    inside = (index >= 0) & (index < pulse.size)
    table = np.where(inside, pulse[np.clip(index, 0, pulse.size - 1)], 0.0)
    return table, before


def stretch(mask, index):
    """First and last index of the run of true values in mask that holds index."""
    left = right = index
    while left > 0 and mask[left - 1]:
        left -= 1
    while right < len(mask) - 1 and mask[right + 1]:
        right += 1
    return left, right


def centre(pulse):
    """Middle of the main lobe, where the pulse stays above half its largest magnitude."""
    pulse = np.asarray(pulse, dtype=float)
    peak = int(np.argmax(np.abs(pulse)))
    left, right = stretch(np.sign(pulse[peak]) * pulse >= np.abs(pulse[peak]) / 2, peak)
    return (left + right) // 2


def scan_phases(pulse, step, reach):
    """Sample indices within reach of the pulse's centre."""
    middle = centre(pulse)
    count = int(round(reach / step))
    low, high = middle - count, middle + count
    if low < 0 or high >= len(pulse):
        raise ValueError("the pulse record does not reach far enough either side of its centre")
    return np.arange(low, high + 1)


def prbs_eye(pulse, step=STEP, bits=None):
    """Noise-free eye of a periodic pattern, 2 min(min v|1, -max v|0) at the best phase: height and phase index."""
    bits = prbs.prbs7(prbs.PRBS7_PERIOD) if bits is None else np.asarray(bits)
    symbols = 2.0 * bits - 1
    period = symbols.size
    phases = scan_phases(pulse, step, UI)
    table, main = cursor_table(pulse, step, phases)
    folded = np.zeros((phases.size, period))
    for j in range(table.shape[1]):
        folded[:, (j - main) % period] += table[:, j]
    # v[k] = sum over j of symbols[k - j] folded[j], a circular convolution
    values = np.real(np.fft.ifft(np.fft.fft(folded, axis=1) * np.fft.fft(symbols)[None, :], axis=1))
    ones = bits == 1
    heights = 2 * np.minimum(values[:, ones].min(axis=1), -values[:, ~ones].max(axis=1))
    best = int(np.argmax(heights))
    return float(heights[best]), int(phases[best])


def stream_eye(pulse, symbols, first, count, step=STEP):
    """Noise-free eye over symbols[first:first + count] of a stream whose earlier symbols are also sent.

    Symbols are +1 and -1 for sent bits and 0 where the line sends nothing (electrical idle), so a
    window that follows a run of one level sees that run's tail, which a periodic pattern never
    has. Returns 2 min(min v|1, -max v|0) at the best phase and that phase's index.
    """
    symbols = np.asarray(symbols, dtype=float)
    if first < 0 or count < 1 or first + count > symbols.size:
        raise ValueError("the eye window must lie inside the stream")
    window = symbols[first:first + count]
    if np.any(window == 0):
        raise ValueError("the eye window must hold sent bits only")
    phases = scan_phases(pulse, step, UI)
    table, main = cursor_table(pulse, step, phases)
    bits = np.arange(first, first + count)
    values = np.zeros((phases.size, count))
    for j in range(table.shape[1]):
        # cursor j - main of the pulse carries the symbol sent that many UI before
        source = bits - (j - main)
        inside = (source >= 0) & (source < symbols.size)
        sent = np.zeros(count)
        sent[inside] = symbols[source[inside]]
        values += table[:, j][:, None] * sent[None, :]
    ones = window > 0
    heights = 2 * np.minimum(values[:, ones].min(axis=1), -values[:, ~ones].max(axis=1))
    best = int(np.argmax(heights))
    return float(heights[best]), int(phases[best])


def jitter_weights(step, rj=RJ_RMS, dj=DJ_PP):
    """Probability of each sampling offset on the grid: dual Dirac at +-dj/2 blurred by Gaussian rj."""
    if rj < 0 or dj < 0:
        raise ValueError("jitter must not be negative")
    if rj == 0:
        reach = int(round(dj / 2 / step))
        weights = np.zeros(2 * reach + 1)
        weights[0] += 0.5
        weights[-1] += 0.5
        return np.arange(-reach, reach + 1), weights
    reach = int(np.ceil((dj / 2 + 9 * rj) / step))
    offsets = np.arange(-reach, reach + 1)
    edges = (offsets[:, None] + np.array([-0.5, 0.5])[None, :]) * step
    weights = np.zeros(offsets.size)
    for mean in (-dj / 2, dj / 2):
        mass = ndtr((edges - mean) / rj)
        weights += 0.5 * (mass[:, 1] - mass[:, 0])
    return offsets, weights / weights.sum()


@dataclass(frozen=True)
class StatEye:
    height: float
    width_ui: float
    phase: int


def stat_eye(pulse, step=STEP, grid=FINE, rj=RJ_RMS, dj=DJ_PP, ber=BER):
    """Eye height and width at ber from the ISI distribution of every cursor, with jitter.

    The ISI of each phase is the sum of +-c_j for every cursor but the main one, found exactly on a
    voltage lattice through its characteristic function, the product of cos(w c_j). The jitter
    mixes the conditional distributions of neighbouring phases. Ones and zeros are symmetric, so the
    eye's inner edge for a one at a probability of ber is half the height.
    """
    phase_step, bin_volts = grid
    pulse = np.asarray(pulse, dtype=float)
    if not math.isclose(phase_step, step):
        time = np.arange(pulse.size) * step
        pulse = np.interp(np.arange(0.0, time[-1], phase_step), time, pulse)
    offsets, weights = jitter_weights(phase_step, rj, dj)
    reach = offsets.max()
    phases = scan_phases(pulse, phase_step, STAT_REACH + reach * phase_step)
    table, main = cursor_table(pulse, phase_step, phases)

    levels = np.rint(table / bin_volts).astype(np.int64)
    span = 2 * int(np.abs(levels).sum(axis=1).max()) + 4
    size = 1 << int(np.ceil(np.log2(span)))
    spectrum = np.ones((phases.size, size // 2 + 1), dtype=complex)
    omega = 2 * np.pi * np.arange(size // 2 + 1) / size
    for j in range(levels.shape[1]):
        column = levels[:, j]
        if not np.any(column):
            continue
        if j == main:
            spectrum *= np.exp(-1j * omega[None, :] * column[:, None])
        else:
            spectrum *= np.cos(omega[None, :] * column[:, None])
    density = np.fft.irfft(spectrum, n=size, axis=1)
    # the upper half of the lattice holds the negative levels
    density = np.roll(density, size // 2, axis=1)
    # no clipping: round-off is zero-mean and cancels in the sum, while clipped it adds up to 1e-12
    cumulative = np.cumsum(density, axis=1)

    count = phases.size - 2 * reach
    mixed = np.zeros((count, size))
    for offset, weight in zip(offsets, weights):
        mixed += weight * cumulative[reach + offset:reach + offset + count]
    # first lattice level whose probability of lying below it exceeds ber
    inner = np.argmax(mixed > ber, axis=1) - size // 2
    heights = 2 * inner * bin_volts
    best = int(np.argmax(heights))
    phase = int(phases[reach + best])
    if heights[best] <= 0:
        return StatEye(height=float(heights[best]), width_ui=0.0, phase=phase)
    left, right = stretch(heights > 0, best)
    return StatEye(height=float(heights[best]), width_ui=(right - left + 1) * phase_step / UI, phase=phase)


# tap search
@dataclass(frozen=True)
class Choice:
    channel: str
    codes: dict
    eye_height: float
    ber_height: float
    width_ui: float
    rj: float = RJ_RMS
    dj: float = DJ_PP

    def figures(self, prefix="model"):
        return {
            f"{prefix}_eye_height_mv": 1000 * self.eye_height,
            f"{prefix}_ber_eye_height_mv": 1000 * self.ber_height,
            f"{prefix}_eye_width_ui": self.width_ui,
            f"{prefix}_pre_code": self.codes["pre"],
            f"{prefix}_main_code": self.codes["main"],
            f"{prefix}_post_code": self.codes["post"],
            f"{prefix}_rj_ps": 1e12 * self.rj,
            f"{prefix}_dj_ps": 1e12 * self.dj,
        }


def candidates(name):
    if name == "long":
        return [{"pre": pre, "main": TAIL_UNITS - pre - post, "post": post}
                for pre in PRE_CODES for post in POST_CODES]
    if name == "short":
        return [{"pre": 0, "main": SHORT_MAIN, "post": 0}]
    raise ValueError(f"unknown channel {name!r}")


def best_codes(far, options):
    """The option whose far-end pulse has the highest eye at BER on the coarse grid, then the widest."""
    best = None
    for codes in options:
        eye = stat_eye(combine(far, codes), grid=COARSE)
        rank = (eye.height, eye.width_ui)
        if best is None or rank > best[0]:
            best = (rank, codes)
    return best[1]


def choose_taps(pulses, channel="long"):
    """Tap codes with the highest eye at BER on the channel, and the model's figures at them.

    The search ranks every candidate on the coarse grid, and the figures of the winner come from
    the fine grid.
    """
    options = candidates(channel)
    units = check_pulses(pulses)
    far = far_end_units(units, channel_fit(channel))
    codes = best_codes(far, options)
    pulse = combine(far, codes)
    eye = stat_eye(pulse)
    height, _ = prbs_eye(pulse)
    return Choice(channel=channel, codes=dict(codes), eye_height=height, ber_height=eye.height, width_ui=eye.width_ui)


def figure_lines(choice, prefix="model"):
    return [f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}"
            for key, value in choice.figures(prefix).items()]


def report(pulses):
    """Figure lines of both channels, the long channel's under the plain model prefix."""
    lines = []
    for name, prefix in (("long", "model"), ("short", "model_short")):
        lines += figure_lines(choose_taps(pulses, name), prefix)
    return lines


def load_pulses(path):
    try:
        with np.load(path) as data:
            return {key: data[key] for key in data.files}
    except (OSError, ValueError, zipfile.BadZipFile) as failure:
        raise ValueError(f"cannot read pulses from {path}: {failure}") from None


def main():
    parser = argparse.ArgumentParser(description="tap codes and eye figures from the driver's unit pulses")
    parser.add_argument("--pulses", required=True, help=".npz written by benches/pulse.py")
    parser.add_argument("--channel", choices=("long", "short", "both"), default="both")
    args = parser.parse_args()
    names = ("long", "short") if args.channel == "both" else (args.channel,)
    try:
        pulses = load_pulses(args.pulses)
        for name in names:
            prefix = "model" if name == "long" else "model_short"
            print("\n".join(figure_lines(choose_taps(pulses, name), prefix)))
    except ValueError as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
