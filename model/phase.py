"""Interpolator phase from edge streams: phase per code, steps, INL and the jump between edges."""

from dataclasses import dataclass

import numpy as np

CODES = 64


class PhaseError(ValueError):
    pass


def gray(code):
    """Reflected Gray code of a binary code."""
    return code ^ (code >> 1)


def sweep_codes(start=0, codes=CODES):
    """Codes of the up-and-down sweep: start, one step up at a time across the wrap back to start, then down the same way."""
    up = [(start + step) % codes for step in range(codes + 1)]
    down = [(start - step) % codes for step in range(1, codes + 1)]
    return up + down


# EDGES

@dataclass
class Edges:
    rising: np.ndarray
    falling: np.ndarray
    weak_rising: np.ndarray    # True where the pulse that this edge starts misses the rail band
    weak_falling: np.ndarray


def edges(time, wave, vdd, band=0.2):
    """Mid-rail crossings of a clock, by linear interpolation.

    A pulse between two crossings that does not come within band x vdd of its rail is
    weak, and both of its edges are marked. A runt that crosses mid-rail therefore shows
    up twice: as edges out of time and as weak pulses.
    """
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.shape != time.shape or time.size < 3:
        raise PhaseError(f"time {time.shape} and wave {wave.shape} must be matching 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise PhaseError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise PhaseError("time must be increasing")

    level = vdd / 2
    above = wave > level
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size < 3:
        raise PhaseError(f"only {index.size} crossings of {level:.3g} V")
    before, after = wave[index], wave[index + 1]
    crossing = time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])
    rising = above[index + 1]

    # pulse quality: each pulse runs from one crossing to the next, and the last is not judged
    weak = np.zeros(index.size, dtype=bool)
    for number in range(index.size - 1):
        pulse = wave[index[number] + 1:index[number + 1] + 1]
        if rising[number]:
            weak[number] = pulse.max() < (1 - band) * vdd
        else:
            weak[number] = pulse.min() > band * vdd
    return Edges(rising=crossing[rising], falling=crossing[~rising],
                 weak_rising=weak[rising], weak_falling=weak[~rising])


# JUMP BETWEEN EDGES

def edge_jumps(times, period, weak=None):
    """|interval - period| for consecutive edges of one direction.

    An interval longer than 1.5 periods means a missing edge and raises. An interval that
    starts or ends at a weak pulse counts as a jump of one whole period.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2:
        raise PhaseError("at least two edges are needed")
    intervals = np.diff(times)
    if np.any(intervals <= 0):
        raise PhaseError("edge times must be increasing")
    long = np.flatnonzero(intervals > 1.5 * period)
    if long.size:
        raise PhaseError(f"an edge is missing after {times[long[0]]:.6g} s "
                         f"({intervals[long[0]] / period:.2f} periods to the next one)")
    jumps = np.abs(intervals - period)
    if weak is not None:
        weak = np.asarray(weak, dtype=bool)
        if weak.shape != times.shape:
            raise PhaseError(f"weak flags {weak.shape} do not match the edges {times.shape}")
        marked = weak[:-1] | weak[1:]
        jumps = np.where(marked, np.maximum(jumps, period), jumps)
    return jumps


# PHASE OF EACH CODE

def reference_line(reference, period):
    """(first edge, period) of a straight line through periodic reference edges."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < 2:
        raise PhaseError("the reference clock has fewer than two edges")
    count = np.round((reference - reference[0]) / period)
    if np.any(np.diff(count) != 1):
        raise PhaseError("the reference clock misses an edge or has an extra one")
    slope, start = np.polyfit(count, reference, 1)
    if abs(slope / period - 1) > 1e-3:
        raise PhaseError(f"the reference period is {slope:.5g} s, not {period:.5g} s")
    return start, slope


def edge_phases(times, reference, period):
    """Delay of each edge after the reference line, in [0, period) for the first edge and continuous after it."""
    start, slope = reference_line(reference, period)
    raw = np.mod(np.asarray(times, dtype=float) - start, slope)
    return np.unwrap(raw, period=slope)


def moves(times, phases, updates, earliest=0.0):
    """Index of the edge at which each code change shows, one an update.

    Each update owns a window of one update spacing, from updates[n] + offset, and its
    change is the largest phase change between consecutive edges in that window. The
    offset, at least earliest, is the one whose windows catch the most change in all, so
    the windows follow the latency of the device rather than a guess of it. The
    updates must be evenly spaced by more than the spread of that latency.
    """
    times, phases, updates = (np.asarray(value, dtype=float) for value in (times, phases, updates))
    if times.shape != phases.shape or times.ndim != 1 or times.size < 3:
        raise PhaseError("times and phases do not match")
    if updates.size < 2 or np.any(np.diff(updates) <= 0):
        raise PhaseError("there must be two updates or more, in increasing order")
    spacing = np.diff(updates)
    if np.ptp(spacing) > 1e-3 * spacing.mean():
        raise PhaseError("the updates are not evenly spaced")
    spacing = spacing.mean()
    change = np.abs(np.diff(phases, prepend=phases[0]))

    def windows(offset):
        found = np.empty(updates.size, dtype=int)
        caught = 0.0
        bounds = np.append(updates + offset, updates[-1] + offset + spacing)
        for number in range(updates.size):
            inside = np.flatnonzero((times >= bounds[number]) & (times < bounds[number + 1]))
            inside = inside[inside > 0]
            if inside.size == 0:
                return None, -1.0
            found[number] = inside[np.argmax(change[inside])]
            caught += change[found[number]]
        return found, caught

    offsets = earliest + np.arange(0.0, spacing, spacing / 100)
    scores = np.array([windows(offset)[1] for offset in offsets])
    if scores.max() < 0:
        raise PhaseError("some update has no edge in its window")
    best = offsets[scores >= scores.max() - 1e-18]
    return windows(float(np.median(best)))[0]


def dwell_phases(times, phases, updates, earliest=0.0, edges=4, settle=0.6e-12):
    """Phase of each dwell: the median of its last edges, leaving out the edge of the change that starts it.

    Dwell 0 runs up to the change of update 0, and dwell n from the change of update n - 1
    to that of update n (see moves). Of its edges after the change, at most the last edges
    and at least two are read. A change that falls while an edge is under way splits over
    two edges, so the first or the last read edge may hold part of a step, and the median
    keeps it out where three or more are read. The read edges, the last left out where
    there are three or more, must agree within settle, or the dwell did not settle.
    """
    phases = np.asarray(phases, dtype=float)
    changes = moves(times, phases, updates, earliest)
    starts = np.insert(changes + 1, 0, 0)
    ends = np.append(changes, phases.size)
    result = np.empty(starts.size)
    for dwell, (first, stop) in enumerate(zip(starts, ends)):
        first = max(first, stop - edges)
        if stop - first < 2:
            raise PhaseError(f"dwell {dwell} holds {max(stop - first, 0)} edges after its change; it needs two")
        checked = phases[first:stop - 1] if stop - first >= 3 else phases[first:stop]
        if np.ptp(checked) > settle:
            raise PhaseError(f"dwell {dwell} did not settle: its edges spread {1e12 * np.ptp(checked):.2f} ps")
        result[dwell] = np.median(phases[first:stop])
    return result


# FIGURES

@dataclass
class Sweep:
    codes: list
    phases: np.ndarray     # one a dwell, continuous along the sweep
    period: float

    def __post_init__(self):
        self.phases = np.asarray(self.phases, dtype=float)
        if len(self.codes) != self.phases.size:
            raise PhaseError(f"{len(self.codes)} codes against {self.phases.size} dwell phases")
        steps = np.diff(self.codes) % CODES
        if not np.all((steps == 1) | (steps == CODES - 1)):
            raise PhaseError("the codes of a sweep must move by one step at a time")
        directions = self.directions()
        for first, last in self.runs():
            net = (self.phases[last] - self.phases[first]) * directions[first]
            if net < 0:
                raise PhaseError(f"the phase runs against the code from dwell {first} to {last}: "
                                 "the edge direction or the code order is swapped")

    @property
    def lsb(self):
        return self.period / CODES

    def directions(self):
        """+1 for each step up, -1 for each step down."""
        return np.where(np.diff(self.codes) % CODES == 1, 1, -1)

    def runs(self):
        """(first dwell, last dwell) of each run of steps in one direction."""
        directions = self.directions()
        starts = np.flatnonzero(np.insert(directions[1:] != directions[:-1], 0, True))
        ends = np.append(starts[1:], directions.size)
        return list(zip(starts, ends))

    def steps(self):
        """Phase change of each step, signed so that a step in the code's direction is positive."""
        return np.diff(self.phases) * self.directions()

    def nonmonotonic_steps(self):
        return int(np.sum(self.steps() < 0))

    def codes_per_period(self):
        """Steps from the first dwell of each direction until the phase first comes back within half a step of one period on.

        Returns the count that lies furthest from CODES over both directions.
        """
        directions = self.directions()
        counts = []
        for first, last in self.runs():
            sign = directions[first]
            target = self.phases[first] + sign * self.period
            count = None
            for dwell in range(first + 1, last + 1):
                if abs(self.phases[dwell] - target) < self.lsb / 2:
                    count = dwell - first
                    break
            if count is None:
                raise PhaseError(f"the phase never came back to one period from dwell {first} "
                                 f"(direction {sign:+d}) within the sweep")
            counts.append(count)
        return max(counts, key=lambda value: abs(value - CODES))

    def code_phases(self):
        """{direction: phase of codes 0..63}, each direction's first visit, folded to rise with the code."""
        directions = self.directions()
        result = {}
        for sign in (1, -1):
            table = np.full(CODES, np.nan)
            for dwell, code in enumerate(self.codes):
                before = directions[dwell - 1] if dwell else directions[0]
                after = directions[dwell] if dwell < directions.size else before
                if sign not in (before, after) or not np.isnan(table[code]):
                    continue
                table[code] = self.phases[dwell]
            if np.isnan(table).any():
                continue
            # fold so that the phase rises by about one lsb a code from code 0
            nominal = table[0] + self.lsb * np.arange(CODES)
            table = table - self.period * np.round((table - nominal) / self.period)
            if result:
                first = next(iter(result.values()))
                table = table - self.period * np.round((table.mean() - first.mean()) / self.period)
            result[sign] = table
        if not result:
            raise PhaseError("the sweep does not visit all 64 codes in either direction")
        return result

    def inl(self):
        """Largest |INL| against the best line of slope period/64, worst of both directions, in seconds."""
        worst = 0.0
        for table in self.code_phases().values():
            residual = table - self.lsb * np.arange(CODES)
            worst = max(worst, float(np.max(np.abs(residual - residual.mean()))))
        return worst

    def table(self):
        """Delay of codes 0..63, the mean of both directions, with code 0 in [0, period)."""
        tables = list(self.code_phases().values())
        delay = np.mean(tables, axis=0)
        return delay - self.period * np.floor(delay[0] / self.period)

    def direction_mismatch(self):
        tables = self.code_phases()
        if len(tables) < 2:
            return 0.0
        return float(np.max(np.abs(tables[1] - tables[-1])))


def inl_degrees(inl, period):
    return 360 * inl / period


# COMPLEMENT

def odd_skew(clock, inverse, period):
    """Rising edge of the complement after that of the clock, less half a period, code by code.

    clock and inverse are code tables (Sweep.table). The skew is folded into
    [-period/2, period/2). Beyond a quarter period the inverse is not the complement
    (the clock itself, or its falling edges), and that raises.
    """
    clock, inverse = (np.asarray(table, dtype=float) for table in (clock, inverse))
    if clock.shape != (CODES,) or inverse.shape != (CODES,):
        raise PhaseError(f"code tables of {clock.shape} and {inverse.shape}, not ({CODES},)")
    skew = np.mod(inverse - clock, period) - period / 2
    worst = int(np.argmax(np.abs(skew)))
    if abs(skew[worst]) > period / 4:
        raise PhaseError(f"at code {worst} the complement rises {1e12 * (skew[worst] + period / 2):.2f} ps after "
                         "the clock, more than a quarter period away from half a period, so it is not the complement")
    return skew


# FROM WAVEFORMS

def sweep_from_waves(time, clock, reference, vdd, codes, updates, period, earliest, start):
    """Sweep and code delays from one output clock and the reference clock.

    Rising edges after start are used. Returns (sweep, delay from each update to the
    edge that shows it).
    """
    rising = edges(time, clock, vdd).rising
    rising = rising[rising > start]
    phases = edge_phases(rising, edges(time, reference, vdd).rising, period)
    dwells = dwell_phases(rising, phases, updates, earliest)
    delays = rising[moves(rising, phases, updates, earliest)] - np.asarray(updates)
    return Sweep(list(codes), dwells, period), delays


def largest_jump(time, clocks, vdd, period, start):
    """Largest edge_jumps over the rising and the falling edges of every clock, after start."""
    worst = 0.0
    for clock in clocks:
        found = edges(time, clock, vdd)
        for times, weak in ((found.rising, found.weak_rising), (found.falling, found.weak_falling)):
            keep = times > start
            worst = max(worst, float(np.max(edge_jumps(times[keep], period, weak[keep]))))
    return worst
