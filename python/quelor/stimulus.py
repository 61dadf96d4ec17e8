"""PRBS7 photocurrent with laser edges through the fibre's Gaussian low-pass."""

import math
from dataclasses import dataclass

import numpy as np

UI = 500e-12
FIBRE_LOSS_DB = 2.0
FIBRE_LOSS_FREQUENCY = 1e9
CLOCK_EDGE = 80e-12


@dataclass(frozen=True)
class Rate:
    """Bit rate, fibre and bench clock of one build of the lane."""

    name: str
    ui: float
    fibre_loss_db: float
    # bench clock phases, spread over half a clock period
    clock_phases: int
    # bits a data-clock period
    bits_per_period: int

    @property
    def bit_rate(self):
        return 1.0 / self.ui

    @property
    def clock_period(self):
        return self.bits_per_period * self.ui


# 150 m of fibre: a Gaussian's loss in dB grows with the square of the length
RATES = {
    "2": Rate("2", 500e-12, FIBRE_LOSS_DB, 2, 2),
    "3.2": Rate("3.2", 312.5e-12, 0.5, 4, 4),
}


def rate(name):
    """The Rate called name, "2" or "3.2"."""
    try:
        return RATES[name]
    except KeyError:
        raise ValueError(f"no rate {name!r}; the lane runs at {' or '.join(RATES)} Gb/s") from None


def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1, Fibonacci form, oldest bit first."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a nonzero 7-bit value")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def fibre_sigma(loss_db=FIBRE_LOSS_DB, frequency=FIBRE_LOSS_FREQUENCY):
    """Impulse-response sigma of a Gaussian low-pass with loss_db at frequency.

    |H(f)| = exp(-2 pi^2 sigma^2 f^2), so 2 dB at 1 GHz gives sigma near 108 ps.
    """
    if not loss_db > 0 or not frequency > 0:
        raise ValueError(f"the fibre needs a positive loss and frequency, not {loss_db} dB at {frequency} Hz")
    attenuation = loss_db / 20.0 * math.log(10.0)
    return math.sqrt(attenuation / (2.0 * math.pi ** 2)) / frequency


def laser_edge(t, rise_10_90):
    """Raised-cosine edge from 0 to 1, centred on t = 0."""
    # a raised cosine of full width T has its 10-90 % points 0.59 T apart
    width = rise_10_90 / 0.5903
    phase = np.clip(t / width + 0.5, 0.0, 1.0)
    return 0.5 - 0.5 * np.cos(math.pi * phase)


def nrz(bits, t, start, rise_10_90, ui=UI, initial=0.0):
    """Laser output, 0 to 1, for bits sent from `start` on, `initial` before them."""
    level = np.full_like(t, initial)
    previous = initial
    for index, bit in enumerate(bits):
        if bit != previous:
            edge = laser_edge(t - (start + index * ui), rise_10_90)
            level += (bit - previous) * edge
            previous = bit
    return level


def gaussian_lowpass(samples, step, sigma):
    """Convolve uniformly sampled `samples` with a unit-area Gaussian of `sigma`.

    The kernel is centred, so the fibre's group delay is left out; the ends are
    held at their first and last values.
    """
    half = int(math.ceil(5.0 * sigma / step))
    offsets = np.arange(-half, half + 1) * step
    kernel = np.exp(-0.5 * (offsets / sigma) ** 2)
    kernel /= kernel.sum()
    padded = np.concatenate([np.full(half, samples[0]), samples, np.full(half, samples[-1])])
    return np.convolve(padded, kernel, mode="valid")


def photocurrent(bits, average=10e-6, swing=10e-6, start=2e-9, stop=None,
                 step=5e-12, rise_10_90=80e-12, ui=UI, loss_db=FIBRE_LOSS_DB):
    """Time and photocurrent arrays: `swing` peak to peak on `average`.

    Before `start` the current sits at the average, so the lane's operating
    point is the settled one.
    """
    if stop is None:
        stop = start + len(bits) * ui
    t = np.arange(0.0, stop + step / 2, step)
    light = nrz(bits, t, start, rise_10_90, ui, initial=0.5)
    filtered = gaussian_lowpass(light, step, fibre_sigma(loss_db))
    return t, average + swing * (filtered - 0.5)


def simplify(t, values, tolerance):
    """Fewest PWL points whose straight segments stay within `tolerance` of every sample.

    Each PWL point is a simulator breakpoint, so dense points on a smooth wave
    cost time steps and buy nothing.
    """
    keep = [0]
    start = 0
    end = 2
    while end < len(t):
        span = slice(start + 1, end)
        line = values[start] + (values[end] - values[start]) * (t[span] - t[start]) / (t[end] - t[start])
        if np.max(np.abs(line - values[span])) > tolerance:
            keep.append(end - 1)
            start = end - 1
        end += 1
    keep.append(len(t) - 1)
    return t[keep], values[keep]


def pwl_text(t, current, name="ipd", plus="vdd", minus="pd"):
    """An ngspice current source whose current flows from `plus` through it into `minus`."""
    lines = [f"{name} {plus} {minus} pwl("]
    for time, value in zip(t, current):
        lines.append(f"+ {time:.6e} {value:.6e}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def clock_wave(period, delay, edge=CLOCK_EDGE, start=40e-12):
    """A bench clock from 0 to 1 as an expression of time, with no breakpoint.

    The clock rises through one half at delay and falls through it half a period later, with
    linear edges of `edge`. Over the first `start` it swings out from mid-level, so the
    operating point sees no differential clock. The text uses only min, max and floor, so
    it reads the same in an ngspice B source and in Python with numpy's functions.
    """
    if not 0 < edge < period / 2 or start <= 0:
        raise ValueError(f"a clock of {period:g} s needs an edge from 0 to half a period, not {edge:g} s")
    shifted = f"(time-{delay - edge / 2:.6e})"
    phase = f"({shifted}-{period:.6e}*floor({shifted}/{period:.6e}))"
    level = f"min(1,max(0,min({phase}/{edge:.6e},({period / 2 + edge:.6e}-{phase})/{edge:.6e})))"
    swing = f"min(1,time/{start:.6e})"
    return f"(0.5+{swing}*({level}-0.5))"
