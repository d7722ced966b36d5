from dataclasses import dataclass

import numpy as np

from model import prbs

UI = 62.5e-12


class WaveformError(ValueError):
    pass


def _waveform(time, *waves):
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in waves]
    if time.ndim != 1 or time.size < 2:
        raise WaveformError(f"time must be a 1-D array of two points or more, not shape {time.shape}")
    for index, wave in enumerate(waves):
        if wave.shape != time.shape:
            raise WaveformError(f"waveform {index} has shape {wave.shape} against time {time.shape}")
        if not np.all(np.isfinite(wave)):
            raise WaveformError(f"waveform {index} holds values that are not finite")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise WaveformError("time must be finite and increasing")
    return time, waves


def _window(time, wave, start, stop):
    """Samples from start to stop, with interpolated end points."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s is not inside the waveform "
                            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    return times, np.interp(times, time, wave)


# EDGES AND BUSES

def crossings(time, wave, level, direction="rising"):
    """Times at which wave crosses level, by linear interpolation. direction is rising, falling or both."""
    time, (wave,) = _waveform(time, wave)
    below = wave < level
    if direction == "rising":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif direction == "falling":
        index = np.flatnonzero(~below[:-1] & below[1:])
    elif direction == "both":
        index = np.flatnonzero(below[:-1] != below[1:])
    else:
        raise ValueError(f"direction is rising, falling or both, not {direction!r}")
    if index.size == 0:
        raise WaveformError(f"no {direction} crossing of {level:.4g}")
    before, after = wave[index], wave[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def sample_bus(time, bus, clock, level, delay=0.0, edge="rising", start=None, stop=None):
    """Bus bits at each clock edge plus delay (negative samples before the edge).

    bus is a list of waveforms (q0 first). Returns (edge times, bits) with one row of
    bits an edge. start and stop keep only the clock edges between them.
    """
    time, waves = _waveform(time, clock, *bus)
    clock, bus = waves[0], waves[1:]
    if not bus:
        raise WaveformError("the bus has no waveforms")
    edges = crossings(time, clock, level, edge)
    keep = np.ones(edges.size, dtype=bool)
    if start is not None:
        keep &= edges >= start
    if stop is not None:
        keep &= edges <= stop
    edges = edges[keep]
    if edges.size == 0:
        raise WaveformError(f"no {edge} clock edge between {start} and {stop}")
    instants = edges + delay
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise WaveformError("a sampling instant falls outside the waveform; narrow start and stop")
    bits = np.array([np.interp(instants, time, wave) > level for wave in bus], dtype=np.uint8).T
    return edges, bits


def words_to_stream(even, odd, odd_first=False):
    """Interleave even and odd demux words (q0 earliest) into one bit stream."""
    even, odd = np.asarray(even), np.asarray(odd)
    if even.shape != odd.shape or even.ndim != 2:
        raise ValueError(f"even words {even.shape} and odd words {odd.shape} must match, one row a word")
    pair = (odd, even) if odd_first else (even, odd)
    return np.stack(pair, axis=2).reshape(-1)


# PRBS COMPARE

@dataclass
class PrbsCheck:
    lag: int      # index in the sent sequence of the first received bit
    bits: int
    errors: int


def compare_prbs(received, order=7, lead_in=0, max_lag=None):
    """Align received bits to PRBS<order> sent from the all-ones state, and count errors after lead_in.

    The lag is taken where the correlation is largest in magnitude, and errors are counted
    without flipping the polarity, so an inverted stream reports every bit as an error.
    """
    received = np.asarray(received)
    if received.ndim != 1 or not np.isin(received, (0, 1)).all():
        raise ValueError("received bits must be a 1-D array of 0 and 1")
    counted = received[lead_in:].astype(np.uint8)
    if counted.size < 2 * order:
        raise ValueError(f"{counted.size} bits after a lead-in of {lead_in} are too few to align PRBS{order}")
    period = 2**order - 1
    max_lag = min(period - 1, 4095) if max_lag is None else max_lag

    sent = prbs.sequence(order, lead_in + counted.size + max_lag)
    windows = np.lib.stride_tricks.sliding_window_view(sent[lead_in:], counted.size)
    agreements = (windows == counted).sum(axis=1)
    correlation = 2 * agreements - counted.size
    lag = int(np.argmax(np.abs(correlation)))
    return PrbsCheck(lag=lag % period, bits=int(counted.size), errors=int(counted.size - agreements[lag]))


# CONDITIONED EYE

@dataclass
class Eye:
    height_mv: float
    width_ui: float
    centre_ui: float        # middle of the open span, against the sampling instants
    best_ui: float          # phase where the height is taken
    phases_ui: np.ndarray
    openings_mv: np.ndarray  # row 0 after a 0, row 1 after a 1


def eye_bounds(samples, bits, previous):
    """Lowest one and highest zero at each phase, for a previous bit of 0 (row 0) and 1 (row 1).

    samples has one row a bit and one column a phase.
    """
    samples = np.asarray(samples, dtype=float)
    bits, previous = np.asarray(bits), np.asarray(previous)
    if samples.ndim != 2 or bits.shape != (samples.shape[0],) or previous.shape != bits.shape:
        raise ValueError(f"samples {samples.shape}, bits {bits.shape} and previous bits {previous.shape} do not match")
    lowest = np.empty((2, samples.shape[1]))
    highest = np.empty((2, samples.shape[1]))
    for condition in (0, 1):
        ones = samples[(previous == condition) & (bits == 1)]
        zeros = samples[(previous == condition) & (bits == 0)]
        if len(ones) == 0 or len(zeros) == 0:
            raise ValueError(f"the bits hold no {'1' if len(ones) == 0 else '0'} after a {condition}")
        lowest[condition] = ones.min(axis=0)
        highest[condition] = zeros.max(axis=0)
    return lowest, highest


def eye_from_bounds(lowest, highest, h1, phases):
    """Conditioned eye from eye_bounds at slicer thresholds -h1 (after a 0) and +h1 (after a 1).

    The opening of one condition at one phase is twice the smaller margin of its ones and
    zeros from that condition's threshold, so a misplaced threshold costs opening. The
    height is the largest over phase of the worse condition. The width is the span of
    phases around that point where both openings stay positive, with linear
    interpolation at its ends, and the centre is the middle of that span. Volts in, mV out.
    """
    phases = np.asarray(phases, dtype=float)
    thresholds = np.array([[-h1], [h1]])
    openings = 2 * np.minimum(lowest - thresholds, thresholds - highest)
    worst = openings.min(axis=0)
    best = int(np.argmax(worst))
    height = worst[best]

    if height <= 0:
        first = last = phases[best]
    else:
        left = best
        while left > 0 and worst[left - 1] > 0:
            left -= 1
        right = best
        while right < worst.size - 1 and worst[right + 1] > 0:
            right += 1
        first, last = phases[left], phases[right]
        if left > 0:
            first = np.interp(0, [worst[left - 1], worst[left]], [phases[left - 1], phases[left]])
        if right < worst.size - 1:
            last = np.interp(0, [worst[right + 1], worst[right]], [phases[right + 1], phases[right]])

    return Eye(height_mv=1e3 * height, width_ui=float(last - first), centre_ui=float((first + last) / 2),
               best_ui=float(phases[best]), phases_ui=phases, openings_mv=1e3 * openings)


def eye_phases(span=1.0, points_per_ui=32):
    return np.linspace(-span, span, int(round(2 * span * points_per_ui)) + 1)


def conditioned_eye(time, waves, instants, bits, previous, h1, ui=UI, span=1.0, points_per_ui=32):
    """Conditioned eye of differential summer outputs (see eye_from_bounds).

    waves holds one waveform a half (even, odd), and instants, bits and previous hold for
    each half its data sampling instants, the sent bit decided at each and the sent bit
    before it. Phases run over +-span UI around the instants.
    """
    if np.ndim(waves) == 1:
        waves, instants, bits, previous = [waves], [instants], [bits], [previous]
    if not len(waves) == len(instants) == len(bits) == len(previous):
        raise ValueError("waves, instants, bits and previous bits need one entry a half")
    time, waves = _waveform(time, *waves)
    phases = eye_phases(span, points_per_ui)

    rows = []
    for wave, moments in zip(waves, instants):
        moments = np.asarray(moments, dtype=float)
        if moments.size == 0:
            raise WaveformError("a half has no sampling instants")
        if moments.min() - span * ui < time[0] or moments.max() + span * ui > time[-1]:
            raise WaveformError(f"a sampling instant lies within {span} UI of the end of the waveform")
        rows.append(np.interp(moments[:, None] + phases[None, :] * ui, time, wave))
    lowest, highest = eye_bounds(np.concatenate(rows), np.concatenate(bits), np.concatenate(previous))
    return eye_from_bounds(lowest, highest, h1, phases)


def sampling_phase(clock_edges, instants, centre_ui, ui=UI):
    """Data clock edges at the slicer against the eye centre, in UI, positive when late.

    Each edge is paired with the nearest instant that the eye was taken around.
    """
    clock_edges, instants = np.asarray(clock_edges, dtype=float), np.asarray(instants, dtype=float)
    if clock_edges.size == 0 or instants.size == 0:
        raise WaveformError("no clock edges or no sampling instants")
    nearest = np.abs(clock_edges[:, None] - instants[None, :]).argmin(axis=1)
    offsets = (clock_edges - instants[nearest]) / ui
    if np.any(np.abs(offsets) > 0.5):
        raise WaveformError("a clock edge lies more than 0.5 UI from every sampling instant")
    return float(np.mean(offsets) - centre_ui)


# SUPPLY

def energy_per_bit(time, voltage, current, start, stop, bits):
    """Supply energy from start to stop over the bits in that window, in pJ/bit.

    current is the current drawn from the supply. An ngspice source reports it negative,
    so pass -i(vsource).
    """
    time, (voltage, current) = _waveform(time, voltage, current)
    if bits <= 0:
        raise ValueError(f"{bits} bits in the window")
    times, power = _window(time, voltage * current, start, stop)
    energy = np.trapezoid(power, times)
    if energy <= 0:
        raise WaveformError(f"supply energy is {energy:.3g} J; the current sign looks reversed")
    return energy / bits * 1e12


def supply_drift(time, voltage, start, stop, span=2e-9):
    """Mean supply over the first span against the last span of the window, magnitude in mV."""
    time, (voltage,) = _waveform(time, voltage)
    if stop - start < 2 * span:
        raise WaveformError(f"the window of {stop - start:.3g} s is shorter than two spans of {span:.3g} s")

    def mean(first, last):
        times, values = _window(time, voltage, first, last)
        return np.trapezoid(values, times) / (last - first)

    return abs(mean(stop - span, stop) - mean(start, start + span)) * 1e3
