import numpy as np
import pytest

from model import phase
from model.phase import CODES, PhaseError

PERIOD = 125e-12
LSB = PERIOD / CODES
VDD = 0.7
UPDATE = 505e-12
LATENCY = 450e-12
LEAD = 2e-9
DELAY_CODE0 = 40e-12


# SYNTHETIC CLOCKS

def clock(time, rising, edge=10e-12):
    """Trapezoid clock from 0 to VDD, half a period high, crossing mid-rail at each rising time."""
    rising = np.sort(np.asarray(rising, dtype=float))
    last = np.searchsorted(rising, time + edge / 2) - 1
    start = rising[np.clip(last, 0, None)]
    wave = VDD * (np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - start - PERIOD / 2) / edge + 0.5, 0, 1))
    return np.where(last >= 0, wave, 0.0)


def code_phases(inl=None):
    phases = DELAY_CODE0 + LSB * np.arange(CODES)
    return phases if inl is None else phases + inl


def stream(phases, codes=None, latency=LATENCY):
    """Reference and output clock of a sweep in which code c puts the edge phases[c] after the reference."""
    codes = phase.sweep_codes() if codes is None else codes
    updates = LEAD + UPDATE * np.arange(len(codes) - 1)
    stop = updates[-1] + 1.25e-9
    reference = 20e-12 + PERIOD * np.arange(int(stop / PERIOD))

    # continuous phase of each dwell, so that the wrap moves the edge by one step
    dwell = [phases[codes[0]]]
    for old, new in zip(codes[:-1], codes[1:]):
        change = (phases[new] - phases[old] + PERIOD / 2) % PERIOD - PERIOD / 2
        dwell.append(dwell[-1] + change)
    applied = np.searchsorted(updates + latency, reference, side="right")
    rising = reference + np.array(dwell)[applied]
    time = np.arange(0, stop, 1e-12)
    return time, clock(time, reference), clock(time, rising[rising < stop - PERIOD]), codes, updates


def measure(time, reference, output, codes, updates):
    return phase.sweep_from_waves(time, output, reference, VDD, codes, updates, PERIOD, 250e-12, LEAD / 2)


@pytest.fixture(scope="module")
def sine_sweep():
    inl = 2e-12 * np.sin(2 * np.pi * np.arange(CODES) / CODES)
    return inl, measure(*stream(code_phases(inl)))


# GRAY CODE AND SWEEP

def test_gray_steps_change_one_bit():
    assert [phase.gray(code) for code in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]
    codes = phase.sweep_codes()
    assert len(codes) == 2 * CODES + 1 and codes[0] == codes[CODES] == codes[-1] == 0
    for old, new in zip(codes[:-1], codes[1:]):
        assert bin(phase.gray(old) ^ phase.gray(new)).count("1") == 1


# EDGES

def test_edges_between_samples():
    time = np.arange(0, 1e-9, 1e-12)
    rising = np.array([100.3e-12, 225.7e-12, 350.1e-12])
    found = phase.edges(time, clock(time, rising), VDD)
    assert found.rising == pytest.approx(rising, abs=1e-15)
    assert found.falling == pytest.approx(rising + PERIOD / 2, abs=1e-15)
    assert not found.weak_rising.any() and not found.weak_falling.any()


def test_edges_reject_bad_input():
    time = np.arange(0, 1e-9, 1e-12)
    wave = clock(time, [100e-12, 225e-12, 350e-12])
    with pytest.raises(PhaseError, match="increasing"):
        phase.edges(time[::-1], wave, VDD)
    with pytest.raises(PhaseError, match="not finite"):
        phase.edges(time, np.where(time > 5e-10, np.nan, wave), VDD)
    with pytest.raises(PhaseError, match="crossings"):
        phase.edges(time, np.zeros_like(time), VDD)


def test_runt_counts_as_a_whole_period():
    time = np.arange(0, 1.2e-9, 1e-12)
    rising = 100e-12 + PERIOD * np.arange(8)
    wave = clock(time, rising)
    # a runt between two normal pulses reaches 0.6 of the rail
    wave += 0.6 * VDD * ((time > 190e-12) & (time < 200e-12))
    found = phase.edges(time, wave, VDD)
    jumps = phase.edge_jumps(found.rising, PERIOD, found.weak_rising)
    assert jumps.max() >= PERIOD
    assert found.weak_rising.sum() == 1


def test_missing_edge_fails():
    times = 100e-12 + PERIOD * np.array([0, 1, 2, 4, 5])
    with pytest.raises(PhaseError, match="missing"):
        phase.edge_jumps(times, PERIOD)


def test_edge_jumps_reject_reversed_times():
    times = 100e-12 + PERIOD * np.arange(5)
    with pytest.raises(PhaseError, match="increasing"):
        phase.edge_jumps(times[::-1], PERIOD)


def test_largest_jump_takes_the_worst_in_either_order():
    time = np.arange(0, 2e-9, 1e-12)
    steady = 100e-12 + PERIOD * np.arange(14)
    early = steady + np.where(np.arange(14) >= 3, 3e-12, 0)
    late = steady + np.where(np.arange(14) >= 10, 3e-12, 0)
    small = steady + np.where(np.arange(14) >= 6, 1e-12, 0)
    for pair in ((early, small), (small, early), (late, small), (small, late)):
        waves = [clock(time, edges) for edges in pair]
        assert phase.largest_jump(time, waves, VDD, PERIOD, 0) == pytest.approx(3e-12, abs=1e-14)


# PHASE OF EACH CODE

def test_known_inl(sine_sweep):
    inl, (sweep, delays) = sine_sweep
    assert sweep.codes_per_period() == CODES
    assert sweep.nonmonotonic_steps() == 0
    assert sweep.inl() == pytest.approx(2e-12, abs=0.02e-12)
    assert phase.inl_degrees(sweep.inl(), PERIOD) == pytest.approx(5.76, abs=0.06)
    assert sweep.table() == pytest.approx(code_phases(inl), abs=0.02e-12)
    assert sweep.direction_mismatch() < 0.02e-12
    assert delays.min() >= LATENCY


def test_known_backward_step():
    phases = code_phases()
    phases[20] = phases[19] - 0.5e-12
    sweep, _ = measure(*stream(phases))
    # 19 to 20 goes back on the way up, and 20 to 19 goes forward on the way down
    assert sweep.nonmonotonic_steps() == 2
    assert sweep.steps().min() == pytest.approx(-0.5e-12, abs=0.02e-12)


def test_latency_is_found_from_the_edges():
    for latency in (300e-12, 600e-12):
        sweep, delays = measure(*stream(code_phases(), latency=latency))
        assert sweep.table() == pytest.approx(code_phases(), abs=0.02e-12)
        assert delays.min() >= latency


def test_reversed_phase_is_rejected():
    phases = DELAY_CODE0 + LSB * (CODES - 1 - np.arange(CODES))
    with pytest.raises(PhaseError, match="against the code"):
        measure(*stream(phases))


def test_missing_output_edge_fails():
    time, reference, output, codes, updates = stream(code_phases())
    # one output pulse never happens
    output = np.where((time > 30e-9) & (time < 30.125e-9), 0.0, output)
    with pytest.raises(PhaseError, match="missing"):
        phase.largest_jump(time, [output], VDD, PERIOD, 0)


def test_unsettled_dwell_fails():
    times = 100e-12 + PERIOD * np.arange(20)
    steady = np.where(times > 0.9e-9, 2e-12, 0.0) + np.where(times > 1.6e-9, 2e-12, 0.0)
    updates = np.array([0.5e-9, 1.2e-9])
    assert phase.dwell_phases(times, steady, updates, 0) == pytest.approx([0, 2e-12, 4e-12])
    with pytest.raises(PhaseError, match="did not settle"):
        phase.dwell_phases(times, steady + 0.4e-12 * np.arange(20), updates, 0)
    with pytest.raises(PhaseError, match="needs two"):
        phase.dwell_phases(times, steady, np.array([0.5e-9, 0.6e-9]), 0)


# WORST OF BOTH DIRECTIONS

def sweep_of(phases):
    """Sweep straight from code phases, up across the wrap and back down."""
    codes = phase.sweep_codes()
    dwell = [phases[0]]
    for old, new in zip(codes[:-1], codes[1:]):
        dwell.append(dwell[-1] + (phases[new] - phases[old] + PERIOD / 2) % PERIOD - PERIOD / 2)
    return phase.Sweep(codes, dwell, PERIOD)


def test_codes_per_period_takes_the_worst_direction():
    even = (PERIOD - LSB / 3) / (CODES - 1)
    # a third of an lsb at the wrap ends the up run at 63, and the down run goes on to 64
    short_wrap = DELAY_CODE0 + even * np.arange(CODES)
    assert sweep_of(short_wrap).codes_per_period() == CODES - 1
    # a third of an lsb from 0 to 1 ends the down run at 63, and the up run goes on to 64
    short_first = DELAY_CODE0 + np.where(np.arange(CODES) > 0, LSB / 3 + even * (np.arange(CODES) - 1), 0)
    assert sweep_of(short_first).codes_per_period() == CODES - 1
    assert sweep_of(code_phases()).codes_per_period() == CODES


def test_inl_takes_the_worse_direction():
    large = 3e-12 * np.sin(2 * np.pi * np.arange(CODES) / CODES)
    small = 1e-12 * np.sin(2 * np.pi * np.arange(CODES) / CODES)
    codes = phase.sweep_codes()
    for up, down in ((large, small), (small, large)):
        dwell = [DELAY_CODE0 + number * LSB + up[number % CODES] for number in range(CODES + 1)]
        dwell += [DELAY_CODE0 + PERIOD - step * LSB + down[codes[CODES + step]] for step in range(1, CODES + 1)]
        sweep = phase.Sweep(codes, dwell, PERIOD)
        assert sweep.inl() == pytest.approx(3e-12, rel=1e-6)
        assert sweep.direction_mismatch() == pytest.approx(2e-12, rel=1e-6)


# COMPLEMENT

def test_odd_skew_known_and_across_the_wrap():
    clock = code_phases()
    skew = 1e-12 * np.linspace(-4, 6, CODES)
    # code 0's complement lies below code 0, a period back
    inverse = clock + PERIOD / 2 + skew - PERIOD * (np.arange(CODES) < 20)
    assert phase.odd_skew(clock, inverse, PERIOD) == pytest.approx(skew, abs=1e-18)
    assert phase.odd_skew(clock, inverse + PERIOD, PERIOD) == pytest.approx(skew, abs=1e-18)


def test_odd_skew_rejects_what_is_not_the_complement():
    clock = code_phases()
    for inverse in (clock, clock + PERIOD, clock + PERIOD / 2 + 0.26 * PERIOD, clock + PERIOD / 2 - 0.26 * PERIOD):
        with pytest.raises(PhaseError, match="not the complement"):
            phase.odd_skew(clock, inverse, PERIOD)
    assert phase.odd_skew(clock, clock + 0.74 * PERIOD, PERIOD) == pytest.approx(np.full(CODES, 0.24 * PERIOD))
    with pytest.raises(PhaseError, match="code tables"):
        phase.odd_skew(clock, clock[:-1] + PERIOD / 2, PERIOD)
