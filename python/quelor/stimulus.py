"""PRBS7 photocurrent with laser edges through the fibre's Gaussian low-pass."""

import math

import numpy as np

UI = 500e-12
FIBRE_LOSS_DB = 2.0
FIBRE_LOSS_FREQUENCY = 1e9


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


def fibre_sigma():
    """Impulse-response sigma of a Gaussian low-pass with the fibre's loss at 1 GHz.

    |H(f)| = exp(-2 pi^2 sigma^2 f^2), so 2 dB at 1 GHz gives sigma near 108 ps.
    """
    attenuation = FIBRE_LOSS_DB / 20.0 * math.log(10.0)
    return math.sqrt(attenuation / (2.0 * math.pi ** 2)) / FIBRE_LOSS_FREQUENCY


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
                 step=5e-12, rise_10_90=80e-12, ui=UI):
    """Time and photocurrent arrays: `swing` peak to peak on `average`.

    Before `start` the current sits at the average, so the lane's operating
    point is the settled one.
    """
    if stop is None:
        stop = start + len(bits) * ui
    t = np.arange(0.0, stop + step / 2, step)
    light = nrz(bits, t, start, rise_10_90, ui, initial=0.5)
    filtered = gaussian_lowpass(light, step, fibre_sigma())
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
