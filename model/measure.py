from dataclasses import dataclass

import numpy as np
from scipy import ndimage

from model import prbs
from model.constants import UI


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



# LATENCY

def peak_delay(time, wave, levels, start, lowest, highest, ui=UI, step=1e-12):
    """Delay from a bit's start at the source to the peak of its pulse in wave.

    levels are the sent bits as +1 and -1, bit k leaving the source at start + k*ui. The delay
    is the lag at which wave, sampled mid-bit, correlates best with them, searched from lowest
    to highest. A lag whose samples fall outside the waveform is not tried.
    """
    time, (wave,) = _waveform(time, wave)
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or not np.isin(levels, (-1.0, 1.0)).all():
        raise ValueError("levels must be a 1-D array of +1 and -1")
    if not lowest < highest:
        raise ValueError(f"the search runs from {lowest} to {highest}")
    lags = np.arange(lowest, highest + step / 2, step)
    middles = start + (np.arange(levels.size) + 0.5) * ui
    usable = (middles + lowest >= time[0]) & (middles + highest <= time[-1])
    if usable.sum() < 32:
        raise WaveformError(f"only {usable.sum()} bits lie inside the waveform at every searched lag")
    samples = np.interp(middles[usable][None, :] + lags[:, None], time, wave)
    correlation = samples @ levels[usable]
    best = int(np.argmax(correlation))
    if best in (0, lags.size - 1):
        raise WaveformError(f"the best lag {lags[best] * 1e12:.1f} ps lies at the end of the search")
    return float(lags[best])


def wrapped_delays(later, earlier, period, spread=None):
    """later - earlier, each brought into [0, period), for instants known only modulo a pattern's period.

    The delays must agree to within spread (a quarter of the period unless given), or the pairing is wrong.
    """
    later, earlier = np.asarray(later, dtype=float), np.asarray(earlier, dtype=float)
    if later.shape != earlier.shape or later.ndim != 1 or later.size == 0:
        raise ValueError(f"{later.shape} later and {earlier.shape} earlier instants must pair one to one")
    delays = np.mod(later - earlier, period)
    limit = period / 4 if spread is None else spread
    if np.ptp(delays) > limit:
        raise WaveformError(f"the delays spread over {np.ptp(delays) * 1e12:.1f} ps, more than {limit * 1e12:.1f} ps")
    return delays

# CONDITIONED EYE

@dataclass
class Eye:
    height_mv: float
    width_ui: float
    centre_ui: float        # middle of the open span, against the sampling instants
    best_ui: float          # phase where the height is taken
    phases_ui: np.ndarray
    openings_mv: np.ndarray  # row 0 after a 0, row 1 after a 1
    centres_mv: np.ndarray | None = None  # mid-eye voltage of each condition at best_ui, threshold-free eye only

    @property
    def h1_mv(self):
        """Half the distance from the eye centre after a 0 to the one after a 1."""
        if self.centres_mv is None:
            raise ValueError("this eye was taken against thresholds and has no eye centres; use free_eye")
        return float(self.centres_mv[1] - self.centres_mv[0]) / 2


def eye_bounds(samples, bits, previous):
    """Lowest one and highest zero at each phase, for a previous bit of 0 (row 0) and 1 (row 1).

    samples has one row a bit and one column a phase.
    """
    samples = np.asarray(samples, dtype=float)
    bits, previous = np.asarray(bits), np.asarray(previous)
    if samples.ndim != 2 or samples.shape[1] == 0 or bits.shape != (samples.shape[0],) or previous.shape != bits.shape:
        raise ValueError(f"samples {samples.shape}, bits {bits.shape} and previous bits {previous.shape} do not match")
    if not np.all(np.isfinite(samples)):
        raise WaveformError("eye samples hold values that are not finite")
    if not (np.isin(bits, (0, 1)).all() and np.isin(previous, (0, 1)).all()):
        raise ValueError("bits and previous bits must be 0 or 1")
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


def _checked_bounds(lowest, highest, phases):
    lowest, highest, phases = (np.asarray(values, dtype=float) for values in (lowest, highest, phases))
    if phases.ndim != 1 or phases.size < 2 or lowest.ndim != 2 or lowest.shape[0] < 2 or lowest.shape[0] % 2 \
            or lowest.shape[1] != phases.size or highest.shape != lowest.shape:
        raise ValueError(f"eye bounds {lowest.shape} and {highest.shape} need two rows (after a 0, after a 1) "
                         f"a half of one value for each of the {phases.shape} phases")
    if not (np.isfinite(lowest).all() and np.isfinite(highest).all() and np.isfinite(phases).all()):
        raise WaveformError("eye bounds or phases hold values that are not finite")
    if np.any(np.diff(phases) <= 0):
        raise ValueError("eye phases must increase")
    return lowest, highest, phases


def _eye(openings, phases, middles=None):
    """Height, width and centre of the worst of the opening rows (volts)."""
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
               best_ui=float(phases[best]), phases_ui=phases, openings_mv=1e3 * openings,
               centres_mv=None if middles is None else 1e3 * middles[:, best])


def eye_from_bounds(lowest, highest, thresholds, phases):
    """Conditioned eye from eye_bounds, each condition taken at its slicer's threshold.

    Rows of the bounds go by half and then by condition (after a 0, after a 1), and
    thresholds holds one level for each row, the same at every phase. The opening of a row
    at one phase is twice the smaller margin of its ones and zeros from that row's
    threshold, so a misplaced threshold costs opening. The height is the largest over phase
    of the worst row. The width is the span of phases around that point where every row
    stays open, with linear interpolation at its ends, and the centre is the middle of that
    span. Volts in, mV out.
    """
    lowest, highest, phases = _checked_bounds(lowest, highest, phases)
    thresholds = np.asarray(thresholds, dtype=float).reshape(-1)
    if thresholds.size != lowest.shape[0] or not np.all(np.isfinite(thresholds)):
        raise ValueError(f"{thresholds.size} thresholds for {lowest.shape[0]} rows of eye bounds; "
                         "give one finite level a row")
    levels = thresholds[:, None]
    return _eye(2 * np.minimum(lowest - levels, levels - highest), phases)


def free_eye_from_bounds(lowest, highest, phases):
    """Conditioned eye from eye_bounds, taken without thresholds.

    Each condition opens from its highest zero to its lowest one at every phase, so its
    level follows the phase, and an offset that moves both bounds together costs nothing.
    Before the crossing the two conditions stay apart, so this width can pass 1 UI, and it
    is printed beside the eye at the thresholds, never in its place. Height, width and
    centre phase are taken as in eye_from_bounds, and centres_mv gives the middle of each
    condition's opening at the height's phase. Volts in, mV out.
    """
    lowest, highest, phases = _checked_bounds(lowest, highest, phases)
    if lowest.shape[0] != 2:
        raise ValueError(f"a threshold-free eye takes two rows of bounds, not {lowest.shape[0]}")
    return _eye(lowest - highest, phases, middles=(lowest + highest) / 2)


def eye_phases(span=1.0, points_per_ui=32):
    return np.linspace(-span, span, int(round(2 * span * points_per_ui)) + 1)


def _sampled_bounds(time, waves, instants, bits, previous, ui, span, points_per_ui, by_half=False):
    """eye_bounds of waveforms sampled over +-span UI around their instants, with the phases.

    With by_half each half gives its own two rows, in the halves' order.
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
    if by_half:
        bounds = [eye_bounds(samples, half_bits, half_previous)
                  for samples, half_bits, half_previous in zip(rows, bits, previous)]
        return np.concatenate([low for low, _ in bounds]), np.concatenate([high for _, high in bounds]), phases
    lowest, highest = eye_bounds(np.concatenate(rows), np.concatenate(bits), np.concatenate(previous))
    return lowest, highest, phases


def conditioned_eye(time, waves, instants, bits, previous, thresholds, ui=UI, span=1.0, points_per_ui=32):
    """Conditioned eye of differential summer outputs at their slicers' thresholds (see eye_from_bounds).

    waves holds one waveform a half (even, odd), and instants, bits and previous hold for
    each half its data sampling instants, the sent bit decided at each and the sent bit
    before it. thresholds holds for each half the level of its slicer after a 0 and after
    a 1 (dn and dp). Phases run over +-span UI around the instants.
    """
    lowest, highest, phases = _sampled_bounds(time, waves, instants, bits, previous, ui, span, points_per_ui,
                                              by_half=True)
    return eye_from_bounds(lowest, highest, thresholds, phases)


def free_eye(time, waves, instants, bits, previous, ui=UI, span=1.0, points_per_ui=32):
    """Threshold-free conditioned eye of differential summer outputs (see free_eye_from_bounds and conditioned_eye)."""
    lowest, highest, phases = _sampled_bounds(time, waves, instants, bits, previous, ui, span, points_per_ui)
    return free_eye_from_bounds(lowest, highest, phases)


def sign_magnitude(code, width=7):
    """Signed value of a sign-magnitude code, negative when its top bit is set."""
    if not 0 <= code < 1 << width:
        raise ValueError(f"code {code} does not fit in {width} bits")
    magnitude = code & ((1 << (width - 1)) - 1)
    return -magnitude if code >> (width - 1) else magnitude


def threshold_error(eye, condition, code, step_mv, offset_mv):
    """A slicer's effective threshold less its condition's eye centre, in mV.

    code is the signed threshold code (see sign_magnitude), step_mv the DAC step measured
    at the corner and offset_mv the slicer's own offset, so the slicer gives 1 above
    code x step_mv + offset_mv. The dp slicers belong to condition 1 and the dn slicers to 0.
    """
    if eye.centres_mv is None:
        raise ValueError("this eye was taken against thresholds and has no eye centres; use free_eye")
    if condition not in (0, 1):
        raise ValueError(f"condition is the previous bit, 0 or 1, not {condition!r}")
    if abs(code) > 63:
        raise ValueError(f"threshold code {code} is beyond +-63; pass the signed value (see sign_magnitude)")
    if not (np.isfinite(step_mv) and step_mv > 0 and np.isfinite(offset_mv)):
        raise ValueError(f"DAC step {step_mv} mV and offset {offset_mv} mV must be finite, the step positive")
    return code * step_mv + offset_mv - float(eye.centres_mv[condition])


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


# CDR LOCK POINT

def crossing_phase(time, wave, clock_edges, levels, directions, ui=UI, least=16):
    """Median of edge clock less data crossing over the transitions, in UI, with the counts of
    transitions and of those without a crossing near their clock edge.

    clock_edges are the edge slicers' sampling instants, levels the threshold of the slicer
    that takes each one, and directions +1 where the data rise across it, -1 where they
    fall and 0 where they hold. Each transition is paired with the crossing of its level in
    its direction nearest to its clock edge. A transition with no such crossing within half
    a UI counts as half a UI late where the wave is already on the new bit's side at the
    clock edge and half a UI early where it is not, as its edge sample votes. Fewer than
    least transitions fail. Positive when the clock is late, so that its edge sample takes
    the new bit: a bang-bang loop would lock at zero.
    """
    time, (wave,) = _waveform(time, wave)
    clock_edges, levels, directions = (np.asarray(values, dtype=float) for values in (clock_edges, levels, directions))
    if clock_edges.ndim != 1 or levels.shape != clock_edges.shape or directions.shape != clock_edges.shape:
        raise ValueError(f"{clock_edges.shape} clock edges need one level and one direction each, "
                         f"not {levels.shape} and {directions.shape}")
    if not (np.isfinite(clock_edges).all() and np.isfinite(levels).all() and np.isin(directions, (-1, 0, 1)).all()):
        raise ValueError("clock edges and levels must be finite and directions -1, 0 or +1")
    if np.any((clock_edges < time[0]) | (clock_edges > time[-1])):
        raise WaveformError("a clock edge lies outside the waveform")
    moving = directions != 0
    if moving.sum() < least:
        raise WaveformError(f"{moving.sum()} transitions under the edge clock, fewer than {least}")

    errors = np.empty(int(moving.sum()))
    found, missing = {}, 0
    for number, (edge, level, direction) in enumerate(zip(clock_edges[moving], levels[moving], directions[moving])):
        key = (float(level), int(direction))
        if key not in found:
            try:
                found[key] = crossings(time, wave, level, "rising" if direction > 0 else "falling")
            except WaveformError:
                found[key] = np.empty(0)
        candidates = found[key]
        nearest = candidates[np.argmin(np.abs(candidates - edge))] if candidates.size else np.inf
        if abs(nearest - edge) <= ui / 2:
            errors[number] = (edge - nearest) / ui
        else:
            missing += 1
            taken = (np.interp(edge, time, wave) - level) * direction > 0
            errors[number] = 0.5 if taken else -0.5
    return float(np.median(errors)), int(errors.size), missing


# EYE SCAN

@dataclass
class ScanOpening:
    height_mv: float         # worse condition
    width_ui: float          # worse condition
    heights_mv: np.ndarray   # after a 0, after a 1
    widths_ui: np.ndarray
    centres_mv: np.ndarray   # middle of the open offsets at each condition's best phase
    regions: np.ndarray      # open points joined to each seed, (condition, offset, phase)


def _scan_axis(codes, name):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 2 or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError(f"{name} codes must be a 1-D array of two integers or more")
    spacing = np.diff(codes)
    if spacing[0] <= 0 or np.any(spacing != spacing[0]):
        raise ValueError(f"{name} codes must increase in equal steps")
    return codes, int(spacing[0])


def _scan_counts(disagreements, compared, shape):
    disagreements, compared = np.asarray(disagreements, dtype=float), np.asarray(compared, dtype=float)
    if disagreements.shape != shape or compared.shape != shape:
        raise ValueError(f"disagreements {disagreements.shape} and compared bits {compared.shape} "
                         f"must have shape {shape} (condition, offset, phase)")
    if not (np.isfinite(disagreements).all() and np.isfinite(compared).all()):
        raise ValueError("scan counts hold values that are not finite")
    if np.any(disagreements % 1) or np.any(compared % 1):
        raise ValueError("scan counts must be whole numbers")
    if np.any(disagreements < 0) or np.any(compared <= 0):
        raise ValueError("a scan point has negative disagreements or no compared bits")
    if np.any(disagreements > compared):
        raise ValueError("a scan point has more disagreements than compared bits")
    return disagreements, compared


def scan_opening(disagreements, compared, phase_codes, offset_codes, h1_code, target=0.0,
                 phase_step_ui=1 / 32, offset_step_mv=4.0):
    """Eye-scan opening of the worse condition from monitor/data disagreement counts.

    The counts have shape (2, offsets, phases), row 0 after a 0 and row 1 after a 1.
    phase_codes are monitor interpolator codes less the data code. offset_codes are the
    scan offsets added to the monitor's trim, so offset k sets the monitor threshold k DAC
    steps from the trimmed zero, where the data slicers sit at -h1_code (after a 0) and
    +h1_code (after a 1). A point is open when its disagreement ratio is at most target.
    Each condition's region holds the open points 4-connected to phase 0 at its data
    slicer's threshold, and a closed seed gives no opening. The height is the largest
    count of open offsets at one phase times the offset step, and the width the largest
    count of open phases at one offset times the phase step. A condition's centre is the
    middle of its open offsets at its best phase, and estimates its eye centre in the
    data slicers' frame.
    """
    phase_codes, phase_spacing = _scan_axis(phase_codes, "phase")
    offset_codes, offset_spacing = _scan_axis(offset_codes, "offset")
    disagreements, compared = _scan_counts(disagreements, compared, (2, offset_codes.size, phase_codes.size))
    if not 0 <= target < 1:
        raise ValueError(f"the target disagreement ratio must lie in [0, 1), not {target}")
    seeds = [np.flatnonzero(offset_codes == code) for code in (-h1_code, h1_code)]
    phase_zero = np.flatnonzero(phase_codes == 0)
    if phase_zero.size == 0 or any(seed.size == 0 for seed in seeds):
        raise ValueError(f"the scan grid must hold phase 0 and offsets {-h1_code} and {h1_code}")

    open_points = disagreements <= target * compared
    regions = np.zeros(open_points.shape, dtype=bool)
    heights, widths, centres = np.zeros(2), np.zeros(2), np.full(2, np.nan)
    for condition, seed in enumerate(seeds):
        labels, _ = ndimage.label(open_points[condition])
        label = labels[seed[0], phase_zero[0]]
        if label == 0:
            continue
        region = regions[condition] = labels == label
        if region[[0, -1], :].any() or region[:, [0, -1]].any():
            raise ValueError(f"the open region after a {condition} reaches the edge of the scan; widen the scan")

        columns = region.sum(axis=0)
        best = int(np.argmax(columns))
        heights[condition] = columns[best] * offset_spacing * offset_step_mv
        widths[condition] = region.sum(axis=1).max() * phase_spacing * phase_step_ui
        opened = offset_codes[region[:, best]]
        centres[condition] = (opened.min() + opened.max()) / 2 * offset_step_mv

    return ScanOpening(height_mv=float(heights.min()), width_ui=float(widths.min()), heights_mv=heights,
                       widths_ui=widths, centres_mv=centres, regions=regions)


# JITTER

@dataclass
class EdgeJitter:
    peak_to_peak_ps: float
    mean_ps: float          # positive when the wave's edges come after the reference's
    edges: int              # reference edges counted
    period_ps: float        # median spacing of the reference edges


def edge_delays(edges, references, start, stop):
    """(counted reference edges, delay of the paired edge from each), over the references from start to stop.

    Each counted reference edge is paired with the nearest edge. A pair further apart than a
    quarter of the reference period, or paired edges that are not consecutive, fail, so an
    inverted or half-period stream, a missing edge or an extra edge never gives a number.
    """
    edges, references = np.asarray(edges, dtype=float), np.asarray(references, dtype=float)
    if edges.ndim != 1 or references.ndim != 1 or edges.size < 2 or references.size < 3:
        raise WaveformError(f"{np.size(references)} reference and {np.size(edges)} edges are too few to pair")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(references))) \
            or np.any(np.diff(edges) <= 0) or np.any(np.diff(references) <= 0):
        raise WaveformError("edge times must be finite and increasing")
    period = float(np.median(np.diff(references)))
    counted = references[(references >= start) & (references <= stop)]
    if counted.size < 2:
        raise WaveformError(f"{counted.size} reference edges between {start:.4g} and {stop:.4g} s")

    after = np.clip(np.searchsorted(edges, counted), 1, edges.size - 1)
    nearest = np.where(counted - edges[after - 1] < edges[after] - counted, after - 1, after)
    delays = edges[nearest] - counted
    if np.any(np.abs(delays) > period / 4):
        worst = delays[np.argmax(np.abs(delays))]
        raise WaveformError(f"an edge lies {worst * 1e12:.1f} ps from its reference, beyond a quarter of the "
                            f"{period * 1e12:.1f} ps period (an inverted stream, the other edge or a lost edge)")
    if np.any(np.diff(nearest) != 1):
        raise WaveformError("the streams do not pair one to one over the counted edges (an extra or missing edge)")
    return counted, delays


def edge_jitter(time, wave, reference, level, direction="rising", start=None, stop=None, reference_level=None):
    """Delay of each edge of wave from the matching edge of reference, as peak to peak and mean (see edge_delays)."""
    time, (wave, reference) = _waveform(time, wave, reference)
    references = crossings(time, reference, level if reference_level is None else reference_level, direction)
    edges = crossings(time, wave, level, direction)
    if references.size < 3 or edges.size < 2:
        raise WaveformError(f"{references.size} reference and {edges.size} wave edges are too few to pair")
    counted, delays = edge_delays(edges, references, time[0] if start is None else start,
                                  time[-1] if stop is None else stop)
    period = float(np.median(np.diff(references)))
    return EdgeJitter(peak_to_peak_ps=float(np.ptp(delays)) * 1e12, mean_ps=float(np.mean(delays)) * 1e12,
                      edges=int(counted.size), period_ps=period * 1e12)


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
