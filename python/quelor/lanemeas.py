"""Lane measurements: bit comparison, inner eye height and energy per bit."""

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path, names):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if rows.size == 0 or rows.shape[1] != len(header):
        raise MeasurementError(f"{path}: {len(header)} names but rows of {rows.shape[1] if rows.size else 0}")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: values that are not numbers")
    table = {}
    for name in names:
        if name not in header:
            raise MeasurementError(f"{path}: no column {name} (has {', '.join(header)})")
        table[name] = rows[:, header.index(name)]
    if np.any(np.diff(table[names[0]]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return table


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in the given direction, by linear interpolation."""
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    return np.interp(times, t, v)


def words_at(t, bits, clock, level, start):
    """rx_bits as integers, read at each rising clock crossing after `start`.

    `bits` lists the waveforms of rx_bits[0], rx_bits[1], ...
    """
    edges = crossings(t, clock, level, rising=True)
    edges = edges[edges > start]
    if len(edges) == 0:
        raise MeasurementError("no clock edge after the settling time")
    words = np.zeros(len(edges), dtype=int)
    for index, waveform in enumerate(bits):
        words |= (sample(t, waveform, edges) > level).astype(int) << index
    return edges, words


def slicer_stream(words, older, newer):
    """One slicer's bits in time order from two rx_bits positions, older first."""
    stream = []
    for word in words:
        stream.append((int(word) >> older) & 1)
        stream.append((int(word) >> newer) & 1)
    return stream


def interleave(first, second, lag):
    """Serial order first[n], second[n + lag], first[n + 1], ...

    `lag` is how many slicer periods the second slicer's path is later than the first's.
    """
    count = min(len(first), len(second) - lag)
    if count <= 0:
        raise MeasurementError("too few words to interleave")
    serial = []
    for n in range(count):
        serial.append(first[n])
        serial.append(second[n + lag])
    return serial


# D1 and E1 are retimed once more than D0 and E0, so their bits reach rx_bits one data-clock period later
D1_LAG = 1


def data_bits(words):
    """Received data in time order: rx_bits[0:2] from D0, rx_bits[2:4] from D1."""
    return interleave(slicer_stream(words, 0, 1), slicer_stream(words, 2, 3), D1_LAG)


def edge_bits(words):
    """Edge samples in time order: rx_bits[4:6] from E0, rx_bits[6:8] from E1."""
    return interleave(slicer_stream(words, 4, 5), slicer_stream(words, 6, 7), D1_LAG)


def serial(words, slicers):
    """Bits in time order from slicers given in sampling order as (older, newer, lag).

    older and newer are the slicer's two rx_bits positions, and lag is how many of its own
    periods the slicer's path reaches rx_bits later than the first slicer's.
    """
    if not slicers:
        raise MeasurementError("no slicer to read")
    streams = [slicer_stream(words, older, newer) for older, newer, _ in slicers]
    lags = [lag for _, _, lag in slicers]
    if any(lag < 0 for lag in lags):
        raise MeasurementError(f"slicer lags must not be negative, not {lags}")
    count = min(len(stream) - lag for stream, lag in zip(streams, lags))
    if count <= 0:
        raise MeasurementError("too few words to interleave")
    return [stream[n + lag] for n in range(count) for stream, lag in zip(streams, lags)]


def align(received, sent):
    """The shift m with received[j] == sent[j + m] for most j, and its count of mismatches."""
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if len(received) == 0 or len(received) > len(sent):
        raise MeasurementError(f"{len(received)} received bits against {len(sent)} sent")
    best = None
    for shift in range(len(sent) - len(received) + 1):
        errors = int(np.count_nonzero(received != sent[shift:shift + len(received)]))
        if best is None or errors < best[1]:
            best = (shift, errors)
    return best


def inner_eye(values, sent_bits):
    """Smallest one minus largest zero; negative when the eye is closed."""
    values = np.asarray(values, dtype=float)
    sent_bits = np.asarray(sent_bits, dtype=int)
    if len(values) != len(sent_bits):
        raise MeasurementError("samples and bits differ in count")
    ones = values[sent_bits == 1]
    zeros = values[sent_bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasurementError("the eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def eye_height(sample_times, t, vdiff, sent):
    """Inner eye of vdiff at the data slicers' instants, each sample matched to its sent bit.

    The instants come from both data slicers and are sorted in time, so they
    follow the serial bit order; the bit each one saw is found by aligning the
    signs of the samples with the bits sent.
    """
    times = np.sort(np.asarray(sample_times))
    values = sample(t, vdiff, times)
    shift, _ = align((values > 0).astype(int), sent)
    bits = np.asarray(sent[shift:shift + len(values)])
    return inner_eye(values, bits)


def mean_over(t, v, start, stop):
    """Time average of v over [start, stop], trapezoidal on the simulator's own steps."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s outside the run {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


def energy_pj_per_bit(t, supply_current, vdd, start, stop, bit_rate):
    """Supply energy per bit; supply_current is the current drawn from vdd, positive."""
    power = vdd * mean_over(t, supply_current, start, stop)
    if power <= 0:
        raise MeasurementError("the lane drew no supply current")
    return power / bit_rate * 1e12


def residuals(instants, start, predicted, ui):
    """Each instant less the predicted one, a time after a bit boundary (start + k ui), in (-ui/2, ui/2]."""
    offsets = np.asarray(instants, dtype=float) - start - predicted
    return ui / 2 - (ui / 2 - offsets) % ui


def peak_to_peak(t, v, start, stop):
    """Largest less smallest value of v over [start, stop]."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s outside the run {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    if not np.all(np.isfinite(values)):
        raise MeasurementError("values that are not numbers in the window")
    return float(values.max() - values.min())


def grid_deviation(times, period):
    """Each crossing less its place on the least-squares grid of the nominal period.

    Each crossing is given the grid slot nearest its distance from the first, so a missing
    crossing leaves a gap, while two crossings in one slot or a crossing near half a slot
    off (a wrong period or the other edge) are refused.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 2 or not np.all(np.isfinite(times)) or not period > 0:
        raise MeasurementError("the grid needs two or more finite crossings and a positive period")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("the crossings must rise")
    slots = np.round((times - times[0]) / period)
    if np.any(np.diff(slots) == 0):
        raise MeasurementError("two crossings fall in one period")
    offsets = times - slots * period
    deviation = offsets - offsets.mean()
    if np.max(np.abs(deviation)) > period / 4:
        raise MeasurementError(f"a crossing lies {np.max(np.abs(deviation)) * 1e12:.1f} ps off the grid, "
                               "over a quarter period")
    return deviation


def clock_jitter(crossing_sets, period):
    """Largest peak-to-peak deviation from its own grid among sets of crossings, in seconds."""
    if not crossing_sets:
        raise MeasurementError("no clock crossings")
    return max(float(np.ptp(grid_deviation(times, period))) for times in crossing_sets)


def clock_spacing(crossing_sets, period):
    """Largest error of the clocks' mean places from a grid of period / len(crossing_sets), in seconds.

    The sets are given in sampling order. Each clock's place is the mean of its crossings on its
    own grid, and the grid's offset is the mean of the errors, so a delay common to all clocks
    does not count.
    """
    if len(crossing_sets) < 2:
        raise MeasurementError("the spacing needs two or more clocks")
    places = [float(np.asarray(times, dtype=float)[0] - grid_deviation(times, period)[0]) for times in crossing_sets]
    step = period / len(places)
    errors = np.array([(place - places[0] - index * step + period / 2) % period - period / 2
                       for index, place in enumerate(places)])
    return float(np.max(np.abs(errors - errors.mean())))


def pulse_centre(t, pulse):
    """Middle of the span over which a pulse response stays above half its peak.

    The span must close on both sides within the record, and only the lobe around the
    peak counts.
    """
    t = np.asarray(t, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if t.ndim != 1 or len(t) != len(pulse) or len(t) < 3 or not np.all(np.isfinite(pulse)):
        raise MeasurementError("the pulse needs three or more finite samples on its time axis")
    peak = int(np.argmax(pulse))
    half = pulse[peak] / 2
    if pulse[peak] <= 0:
        raise MeasurementError("the pulse has no positive peak")
    below = np.nonzero(pulse < half)[0]
    before = below[below < peak]
    after = below[below > peak]
    if len(before) == 0 or len(after) == 0:
        raise MeasurementError("the pulse does not fall to half its peak on both sides")
    low, high = before[-1], after[0]
    rise = t[low] + (half - pulse[low]) * (t[low + 1] - t[low]) / (pulse[low + 1] - pulse[low])
    fall = t[high - 1] + (half - pulse[high - 1]) * (t[high] - t[high - 1]) / (pulse[high] - pulse[high - 1])
    return float(0.5 * (rise + fall))


def code_at_instant(codes, instants, target, ui, span, count):
    """Interpolator code, of count, whose instant lies nearest target modulo one UI.

    instants are those of the measured codes, which lie within one UI of codes (span); code
    c + span is taken to be code c one UI later. The code is interpolated between the
    measured ones and rounded.
    """
    codes = np.asarray(codes, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(codes) < 2 or len(codes) != len(instants) or not np.all(np.isfinite(instants)):
        raise MeasurementError("the instants need two or more codes, one instant each")
    if np.any(np.diff(codes) <= 0) or codes[-1] - codes[0] >= span:
        raise MeasurementError("the measured codes must rise within one UI of codes")
    steps = (np.diff(instants) + ui / 2) % ui - ui / 2
    unwrapped = instants[0] + np.concatenate([[0.0], np.cumsum(steps)])
    if np.any(steps <= 0) or unwrapped[-1] - unwrapped[0] >= ui:
        raise MeasurementError("the instants do not advance within one UI along the codes")
    codes = np.append(codes, codes[0] + span)
    unwrapped = np.append(unwrapped, unwrapped[0] + ui)
    place = unwrapped[0] + (target - unwrapped[0]) % ui
    return int(round(float(np.interp(place, unwrapped, codes)))) % count


def sign_change(x, y):
    """The pair of neighbouring x between which y changes sign, which it must do exactly once."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or len(x) != len(y) or len(x) < 2 or not np.all(np.isfinite(y)):
        raise MeasurementError("a sign change needs two or more finite values, one for each x")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("x must rise")
    positive = y > 0
    changes = np.nonzero(positive[1:] != positive[:-1])[0]
    if len(changes) != 1:
        raise MeasurementError(f"the values change sign {len(changes)} times, not once")
    index = changes[0]
    return x[index].item(), x[index + 1].item()


def nearest_zero(codes, values):
    """Of the two codes on either side of the one sign change, the one with the smaller value."""
    low, high = sign_change(codes, values)
    codes = list(np.asarray(codes).tolist())
    values = np.asarray(values, dtype=float)
    below, above = codes.index(low), codes.index(high)
    return int(low if abs(values[below]) <= abs(values[above]) else high)
