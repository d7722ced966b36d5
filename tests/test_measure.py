import numpy as np
import pytest

from model import measure, prbs
from model.constants import UI
from model.measure import WaveformError

SAMPLE_SEED = 11


# EDGES

TRIANGLE_TIME = np.array([0, 1, 2, 3, 4]) * 1e-9
TRIANGLE = np.array([0.0, 1.0, 0.0, 1.0, 0.0])


def test_crossings_rising_and_falling():
    assert measure.crossings(TRIANGLE_TIME, TRIANGLE, 0.25) == pytest.approx([0.25e-9, 2.25e-9], abs=1e-15)
    assert measure.crossings(TRIANGLE_TIME, TRIANGLE, 0.25, "falling") == pytest.approx([1.75e-9, 3.75e-9], abs=1e-15)
    assert measure.crossings(TRIANGLE_TIME, TRIANGLE, 0.25, "both") == pytest.approx(
        [0.25e-9, 1.75e-9, 2.25e-9, 3.75e-9], abs=1e-15)


def test_crossings_fail_clearly():
    with pytest.raises(WaveformError, match="no rising crossing"):
        measure.crossings(TRIANGLE_TIME, TRIANGLE, 1.5)
    with pytest.raises(WaveformError, match="not finite"):
        measure.crossings(TRIANGLE_TIME, [0, 1, np.nan, 1, 0], 0.5)
    with pytest.raises(WaveformError, match="shape"):
        measure.crossings(TRIANGLE_TIME, TRIANGLE[:-1], 0.5)
    with pytest.raises(WaveformError, match="increasing"):
        measure.crossings(TRIANGLE_TIME[::-1], TRIANGLE, 0.5)
    with pytest.raises(ValueError, match="direction"):
        measure.crossings(TRIANGLE_TIME, TRIANGLE, 0.5, "up")


# BUSES

def pwl(corners):
    time, value = zip(*corners)
    return np.array(time), np.array(value, dtype=float)


def test_sample_bus_before_and_after_the_clock():
    vdd, period, rise = 0.7, 0.5e-9, 10e-12
    words = [[1, 0, 1, 1], [0, 1, 1, 0], [1, 1, 0, 0], [0, 0, 0, 1]]
    time = np.arange(0, 2.2e-9, 1e-12)

    # clock rises at 0.25, 0.75, 1.25 and 1.75 ns
    clock = np.zeros_like(time)
    for edge in 0.25e-9 + period * np.arange(4):
        clock += vdd * (np.clip((time - edge) / rise, 0, 1) - np.clip((time - edge - period / 2) / rise, 0, 1))

    # each word is driven 20 ps after its clock edge
    bus = []
    for bit in range(4):
        level = np.full_like(time, vdd * words[0][bit])
        for index in range(1, 4):
            level = np.where(time >= 0.25e-9 + period * (index - 1) + 20e-12, vdd * words[index][bit], level)
        bus.append(level)

    edges, after = measure.sample_bus(time, bus, clock, vdd / 2, delay=60e-12)
    assert edges == pytest.approx(0.25e-9 + rise / 2 + period * np.arange(4), abs=1e-13)
    assert after[:3].tolist() == words[1:]
    _, before = measure.sample_bus(time, bus, clock, vdd / 2, delay=-30e-12)
    assert before.tolist() == words

    _, falling = measure.sample_bus(time, bus, clock, vdd / 2, delay=60e-12, edge="falling", stop=1.2e-9)
    assert falling.tolist() == words[1:3]

    with pytest.raises(WaveformError, match="outside the waveform"):
        measure.sample_bus(time, bus, clock, vdd / 2, delay=0.5e-9)
    with pytest.raises(WaveformError, match="no rising clock edge"):
        measure.sample_bus(time, bus, clock, vdd / 2, start=2.0e-9)


def test_words_to_stream():
    even, odd = [[1, 0, 0, 0], [1, 1, 0, 1]], [[0, 1, 1, 1], [0, 0, 1, 0]]
    assert measure.words_to_stream(even, odd).tolist() == [1, 0, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0]
    assert measure.words_to_stream(even, odd, odd_first=True)[:8].tolist() == [0, 1, 1, 0, 1, 0, 1, 0]
    with pytest.raises(ValueError, match="must match"):
        measure.words_to_stream(even, odd[:1])


# PRBS

def test_prbs_lag_and_errors():
    sent = prbs.sequence(7, 600)
    received = sent[37:337].copy()
    received[:20] = 1 - received[:20]
    received[[50, 120, 299]] ^= 1
    check = measure.compare_prbs(received, 7, lead_in=20)
    assert (check.lag, check.bits, check.errors) == (37, 280, 3)

    assert measure.compare_prbs(sent[150:450], 7).lag == 150 - 127


def test_prbs_inversion_is_all_errors():
    received = 1 - prbs.sequence(7, 300)[60:]
    check = measure.compare_prbs(received, 7, lead_in=10)
    assert (check.lag, check.errors) == (60, check.bits)


def test_prbs_from_demux_words():
    sent = prbs.sequence(7, 400)
    stream = sent[13:13 + 8 * 40]
    even, odd = stream[0::2].reshape(-1, 4), stream[1::2].reshape(-1, 4)
    check = measure.compare_prbs(measure.words_to_stream(even, odd), 7, lead_in=16)
    assert (check.lag, check.bits, check.errors) == (13, 8 * 40 - 16, 0)
    swapped = measure.compare_prbs(measure.words_to_stream(even, odd, odd_first=True), 7, lead_in=16)
    assert swapped.errors > swapped.bits // 8


def test_prbs_rejects_bad_input():
    with pytest.raises(ValueError, match="too few"):
        measure.compare_prbs(prbs.sequence(7, 20), 7, lead_in=10)
    with pytest.raises(ValueError, match="0 and 1"):
        measure.compare_prbs(np.full(100, 2), 7)



# LATENCY

LATENCY_SEED = 23


def pulse_train(levels, start, delay, step=1e-12):
    """levels sent from start through a triangular pulse of 2 UI base that peaks delay after each bit starts."""
    time = np.arange(0, start + (levels.size + 4) * UI + delay, step)
    wave = np.zeros(time.size)
    for index, level in enumerate(levels):
        peak = start + index * UI + delay
        wave += level * np.clip(1 - np.abs(time - peak) / UI, 0, None)
    return time, wave


@pytest.mark.parametrize("delay", [1.2e-9, 2.05e-9])
def test_peak_delay_finds_the_pulse_peak(delay):
    levels = 2.0 * np.random.default_rng(LATENCY_SEED).integers(0, 2, 160) - 1
    time, wave = pulse_train(levels, 0.3e-9, delay)
    # the peak lies half a UI after the mid-bit sample of its own bit
    assert measure.peak_delay(time, wave, levels, 0.3e-9, 0.5e-9, 3e-9) == pytest.approx(delay - UI / 2, abs=1.5e-12)


def test_peak_delay_fails_clearly():
    levels = 2.0 * np.random.default_rng(LATENCY_SEED).integers(0, 2, 160) - 1
    time, wave = pulse_train(levels, 0.3e-9, 2e-9)
    with pytest.raises(WaveformError, match="end of the search"):
        measure.peak_delay(time, wave, levels, 0.3e-9, 1.85e-9, 1.92e-9)
    with pytest.raises(ValueError, match="levels"):
        measure.peak_delay(time, wave, (levels + 1) / 2, 0.3e-9, 0.5e-9, 3e-9)
    with pytest.raises(WaveformError, match="inside the waveform"):
        measure.peak_delay(time[:400], wave[:400], levels, 0.3e-9, 0.5e-9, 3e-9)


def test_wrapped_delays_bring_each_delay_into_one_period():
    period = 127 * UI
    earlier = np.array([1e-9, 2e-9, 3e-9])
    later = earlier + 0.9e-9 - np.array([0, 1, 2]) * period
    assert measure.wrapped_delays(later, earlier, period) == pytest.approx([0.9e-9] * 3, abs=1e-15)
    with pytest.raises(WaveformError, match="spread"):
        measure.wrapped_delays(later + np.array([0, 3e-9, 0]), earlier, period)
    with pytest.raises(ValueError, match="pair"):
        measure.wrapped_delays(later[:2], earlier, period)

# CONDITIONED EYE

def triangle(phases, peak, centre, half_width):
    return peak * (1 - np.abs(phases - centre) / half_width)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_eye_takes_the_worse_condition(order):
    phases = measure.eye_phases(1.0, 1024)
    h1 = 0.05
    profiles = [triangle(phases, 0.100, -0.1, 0.3), triangle(phases, 0.060, 0.1, 0.4)]
    thresholds = [-h1, h1]
    lowest = np.array([thresholds[c] + profiles[order[c]] / 2 for c in (0, 1)])
    highest = np.array([thresholds[c] - profiles[order[c]] / 2 for c in (0, 1)])

    eye = measure.eye_from_bounds(lowest, highest, thresholds, phases)
    crossing = (66.6667 - 45) / (150 + 333.333)
    assert eye.height_mv == pytest.approx(45 + 150 * crossing, abs=0.3)
    assert eye.best_ui == pytest.approx(crossing, abs=2e-3)
    assert eye.width_ui == pytest.approx(0.5, abs=1e-3)
    assert eye.centre_ui == pytest.approx(-0.05, abs=1e-3)


def test_eye_counts_a_misplaced_threshold():
    phases = measure.eye_phases(1.0, 32)
    lowest = np.array([np.full(phases.size, -0.05 + 0.1), np.full(phases.size, 0.05 + 0.1)])
    highest = lowest - 0.2
    assert measure.eye_from_bounds(lowest, highest, [-0.05, 0.05], phases).height_mv == pytest.approx(200)
    assert measure.eye_from_bounds(lowest, highest, [-0.03, 0.03], phases).height_mv == pytest.approx(160)
    closed = measure.eye_from_bounds(lowest, highest, [-0.20, 0.20], phases)
    assert closed.height_mv == pytest.approx(-100) and closed.width_ui == 0


def plateau_wave(instants, values, plateau=0.5):
    """Each value held over the middle of its UI, joined by straight lines."""
    time = np.ravel(np.column_stack([instants - plateau * UI / 2, instants + plateau * UI / 2]))
    return time, np.repeat(values, 2)


def stream(count=300):
    bits = prbs.sequence(7, count)
    symbols = 2.0 * bits - 1
    return bits, symbols, (np.arange(count) + 2) * UI


def test_eye_of_a_waveform_with_known_opening():
    main, cursor = 0.1, 0.05
    bits, symbols, instants = stream()
    values = main * symbols + cursor * np.concatenate([[1], symbols[:-1]])
    time, wave = plateau_wave(instants, values)
    picked = slice(3, -3)

    # instants given 0.1 UI late, so the eye centre lies 0.1 UI before them
    late = instants[picked] + 0.1 * UI
    eye = measure.conditioned_eye(time, wave, late, bits[picked], bits[2:-4], [-cursor, cursor])
    assert eye.height_mv == pytest.approx(200, abs=0.5)
    assert eye.width_ui == pytest.approx(1.0, abs=0.01)
    assert eye.centre_ui == pytest.approx(-0.1, abs=0.01)
    assert measure.sampling_phase(late, late, eye.centre_ui) == pytest.approx(0.1, abs=0.01)

    low = measure.conditioned_eye(time, wave, late, bits[picked], bits[2:-4], [-0.03, 0.03])
    assert low.height_mv == pytest.approx(160, abs=0.5)

    # a wrong previous bit closes the eye
    wrong = measure.conditioned_eye(time, wave, late, bits[picked], 1 - bits[2:-4], [-cursor, cursor])
    assert wrong.height_mv <= 0 and wrong.width_ui == 0


@pytest.mark.parametrize("amplitudes", [(0.10, 0.08), (0.08, 0.10)])
def test_eye_over_two_halves(amplitudes):
    cursor = 0.04
    bits, symbols, instants = stream()
    previous = np.concatenate([[1], symbols[:-1]])
    halves = []
    for half, amplitude in enumerate(amplitudes):
        # each half is valid only at its own instants
        values = np.where(np.arange(bits.size) % 2 == half, amplitude * symbols + cursor * previous, 0.0)
        halves.append(plateau_wave(instants, values)[1])
    time = plateau_wave(instants, bits)[0]

    picked = [np.arange(4 + half, bits.size - 4, 2) for half in (0, 1)]
    eye = measure.conditioned_eye(time, halves, [instants[index] for index in picked],
                                  [bits[index] for index in picked], [bits[index - 1] for index in picked],
                                  [(-cursor, cursor)] * 2)
    assert eye.height_mv == pytest.approx(160, abs=0.5)

    swapped = measure.conditioned_eye(time, halves[::-1], [instants[index] for index in picked],
                                      [bits[index] for index in picked], [bits[index - 1] for index in picked],
                                      [(-cursor, cursor)] * 2)
    assert swapped.height_mv < 0


def test_eye_fails_clearly():
    bits, symbols, instants = stream(40)
    time, wave = plateau_wave(instants, symbols * 0.1)
    with pytest.raises(WaveformError, match="within 1.0 UI of the end"):
        measure.conditioned_eye(time, wave, instants, bits, bits, [0.0, 0.0])
    with pytest.raises(ValueError, match="no 0 after a 1"):
        measure.conditioned_eye(time, wave, instants[5:8], [1, 0, 1], [0, 0, 1], [0.0, 0.0])
    with pytest.raises(WaveformError, match="not finite"):
        measure.conditioned_eye(time, np.where(time > 1e-9, np.nan, wave), instants[5:30], bits[5:30], bits[4:29],
                                [0.0, 0.0])


def test_eye_at_the_thresholds_stays_within_one_ui_where_the_free_eye_does_not():
    # after a 1 the ones hold their level into the bit before, so the free eye opens early
    main, cursor, offset = 0.1, 0.02, 0.011
    bits, symbols, instants = stream()
    values = main * symbols + cursor * np.concatenate([[1], symbols[:-1]]) + offset
    time, wave = plateau_wave(instants, values, plateau=0.7)
    picked = slice(3, -3)
    centres = [offset - cursor, offset + cursor]

    eye = measure.conditioned_eye(time, wave, instants[picked], bits[picked], bits[2:-4], centres)
    free = measure.free_eye(time, wave, instants[picked], bits[picked], bits[2:-4])
    assert free.width_ui > 1.1
    assert eye.width_ui <= 1.0 + 1e-9
    assert eye.width_ui == pytest.approx(1.0, abs=1e-3)
    assert eye.height_mv == pytest.approx(200, abs=0.5)
    assert eye.centre_ui == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("condition", [0, 1])
def test_a_threshold_moved_20_mv_off_its_centre_costs_40_mv(condition):
    main, cursor, offset = 0.1, 0.05, -0.017
    bits, symbols, instants = stream()
    values = main * symbols + cursor * np.concatenate([[1], symbols[:-1]]) + offset
    time, wave = plateau_wave(instants, values)
    picked = slice(3, -3)
    centres = np.array([offset - cursor, offset + cursor])
    moved = centres + 0.020 * (np.arange(2) == condition)

    eye = measure.conditioned_eye(time, wave, instants[picked], bits[picked], bits[2:-4], centres)
    off = measure.conditioned_eye(time, wave, instants[picked], bits[picked], bits[2:-4], moved)
    assert eye.height_mv == pytest.approx(200, abs=0.5)
    assert off.height_mv == pytest.approx(eye.height_mv - 40, abs=0.5)
    assert off.width_ui < eye.width_ui


@pytest.mark.parametrize("offsets", [(0.030, -0.010), (-0.010, 0.030)])
def test_each_half_is_taken_at_its_own_thresholds(offsets):
    cursor = 0.04
    bits, symbols, instants = stream()
    previous = np.concatenate([[1], symbols[:-1]])
    halves = []
    for half, offset in enumerate(offsets):
        values = np.where(np.arange(bits.size) % 2 == half, 0.1 * symbols + cursor * previous + offset, 0.0)
        halves.append(plateau_wave(instants, values)[1])
    time = plateau_wave(instants, bits)[0]
    picked = [np.arange(4 + half, bits.size - 4, 2) for half in (0, 1)]
    arguments = (time, halves, [instants[index] for index in picked], [bits[index] for index in picked],
                 [bits[index - 1] for index in picked])
    own = [(offset - cursor, offset + cursor) for offset in offsets]

    assert measure.conditioned_eye(*arguments, own).height_mv == pytest.approx(200, abs=0.5)
    # each half at the other's thresholds loses twice the difference of the offsets
    assert measure.conditioned_eye(*arguments, own[::-1]).height_mv == pytest.approx(200 - 80, abs=0.5)
    with pytest.raises(ValueError, match="thresholds for 4 rows"):
        measure.conditioned_eye(*arguments, own[0])


def test_sampling_phase_sign():
    instants = np.arange(10) * UI
    assert measure.sampling_phase(instants + 3e-12, instants, -0.1) == pytest.approx(3 / 62.5 + 0.1)
    assert measure.sampling_phase(instants - 3e-12, instants, 0.1) == pytest.approx(-3 / 62.5 - 0.1)
    with pytest.raises(WaveformError, match="more than 0.5 UI"):
        measure.sampling_phase(instants + 40e-12, instants[:2], 0.0)


# THRESHOLD-FREE EYE

def bounds_around(openings, centres):
    """Lowest one and highest zero of two conditions with given openings and mid-eye voltages."""
    lowest = np.array([centres[c] + openings[c] / 2 for c in (0, 1)])
    highest = np.array([centres[c] - openings[c] / 2 for c in (0, 1)])
    return lowest, highest


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_free_eye_takes_the_worse_condition(order):
    phases = measure.eye_phases(1.0, 1024)
    profiles = [triangle(phases, 0.100, -0.1, 0.3), triangle(phases, 0.060, 0.1, 0.4)]
    lowest, highest = bounds_around([profiles[order[0]], profiles[order[1]]], [-0.038, 0.062])

    eye = measure.free_eye_from_bounds(lowest, highest, phases)
    crossing = (66.6667 - 45) / (150 + 333.333)
    assert eye.height_mv == pytest.approx(45 + 150 * crossing, abs=0.3)
    assert eye.best_ui == pytest.approx(crossing, abs=2e-3)
    assert eye.width_ui == pytest.approx(0.5, abs=1e-3)
    assert eye.centre_ui == pytest.approx(-0.05, abs=1e-3)
    assert eye.centres_mv == pytest.approx([-38, 62])
    assert eye.h1_mv == pytest.approx(50)


@pytest.mark.parametrize("offset", [0.0, 0.028, -0.052])
def test_free_eye_ignores_an_offset_that_the_trims_cancel(offset):
    phases = measure.eye_phases(1.0, 64)
    h1, step = 0.048, 4.0
    profile = triangle(phases, 0.200, 0.0, 0.5)
    lowest, highest = bounds_around([profile, profile], [offset - h1, offset + h1])

    eye = measure.free_eye_from_bounds(lowest, highest, phases)
    assert eye.height_mv == pytest.approx(200)
    assert eye.width_ui == pytest.approx(1.0)
    assert eye.centres_mv == pytest.approx([1e3 * (offset - h1), 1e3 * (offset + h1)])
    assert eye.h1_mv == pytest.approx(48)

    # slicers trimmed onto the offset sit on the eye centres
    trim = 3
    own_offset = 1e3 * offset - step * trim
    assert measure.threshold_error(eye, 1, 12 + trim, step, own_offset) == pytest.approx(0, abs=1e-9)
    assert measure.threshold_error(eye, 0, -12 + trim, step, own_offset) == pytest.approx(0, abs=1e-9)
    assert measure.threshold_error(eye, 1, 12 + trim + 2, step, own_offset) == pytest.approx(8)

    # nominal thresholds would charge the offset to the eye
    assert measure.eye_from_bounds(lowest, highest, [-h1, h1], phases).height_mv == pytest.approx(200 - 2e3 * abs(offset))


def test_free_eye_scales_with_its_opening():
    phases = measure.eye_phases(1.0, 64)
    profile = triangle(phases, 0.080, 0.0, 0.5)
    single = measure.free_eye_from_bounds(*bounds_around([profile, profile], [-0.02, 0.02]), phases)
    double = measure.free_eye_from_bounds(*bounds_around([2 * profile, 2 * profile], [-0.02, 0.02]), phases)
    assert single.height_mv == pytest.approx(80)
    assert double.height_mv == pytest.approx(160)
    assert double.width_ui == pytest.approx(single.width_ui)


def test_free_eye_shows_swapped_labels_and_conditions():
    phases = measure.eye_phases(1.0, 64)
    profile = np.full(phases.size, 0.100)
    lowest, highest = bounds_around([profile, profile], [-0.04, 0.04])

    # ones and zeros swapped close the eye
    swapped_bits = measure.free_eye_from_bounds(highest, lowest, phases)
    assert swapped_bits.height_mv < 0 and swapped_bits.width_ui == 0

    # conditions swapped keep the height but put each slicer 2 h1 from its eye centre
    swapped = measure.free_eye_from_bounds(lowest[::-1], highest[::-1], phases)
    assert swapped.height_mv == pytest.approx(100)
    assert swapped.h1_mv == pytest.approx(-40)
    assert measure.threshold_error(swapped, 1, 10, 4.0, 0.0) == pytest.approx(80)
    assert measure.threshold_error(swapped, 0, -10, 4.0, 0.0) == pytest.approx(-80)


def test_free_eye_of_a_waveform_with_an_offset():
    main, cursor, offset = 0.1, 0.05, 0.023
    bits, symbols, instants = stream()
    values = main * symbols + cursor * np.concatenate([[1], symbols[:-1]]) + offset
    time, wave = plateau_wave(instants, values)
    picked = slice(3, -3)

    late = instants[picked] + 0.1 * UI
    eye = measure.free_eye(time, wave, late, bits[picked], bits[2:-4])

    # over a ramp x from 0 to 1 the opening is 2 main - x (4 main - 2 cursor), so it closes at x = 2/3
    assert eye.width_ui == pytest.approx(0.5 + 2 * 0.5 * 2 / 3, abs=0.01)
    assert eye.height_mv == pytest.approx(200, abs=0.5)
    assert eye.centre_ui == pytest.approx(-0.1, abs=0.01)
    assert eye.centres_mv == pytest.approx([-27, 73], abs=0.01)
    assert eye.h1_mv == pytest.approx(50, abs=0.01)

    # a wrong previous bit swaps the centres, and a wrong bit closes the eye
    assert measure.free_eye(time, wave, late, bits[picked], 1 - bits[2:-4]).h1_mv == pytest.approx(-50, abs=0.01)
    assert measure.free_eye(time, wave, late, 1 - bits[picked], bits[2:-4]).height_mv < 0


def test_free_eye_fails_clearly():
    phases = measure.eye_phases(1.0, 8)
    lowest, highest = bounds_around([np.full(phases.size, 0.1)] * 2, [-0.04, 0.04])
    with pytest.raises(ValueError, match="two rows"):
        measure.free_eye_from_bounds([], [], [])
    with pytest.raises(ValueError, match="two rows"):
        measure.free_eye_from_bounds(lowest, highest[:, :-1], phases)
    with pytest.raises(ValueError, match="two rows"):
        measure.free_eye_from_bounds(lowest[:1], highest[:1], phases)
    with pytest.raises(WaveformError, match="not finite"):
        measure.free_eye_from_bounds(np.where(phases > 0.5, np.nan, lowest), highest, phases)
    with pytest.raises(ValueError, match="increase"):
        measure.free_eye_from_bounds(lowest, highest, phases[::-1])

    samples = np.ones((4, 3))
    with pytest.raises(ValueError, match="no 1 after a 1"):
        measure.eye_bounds(samples, [1, 0, 0, 1], [0, 0, 1, 0])
    with pytest.raises(ValueError, match="do not match"):
        measure.eye_bounds(np.empty((0, 0)), [], [])
    with pytest.raises(ValueError, match="no 1 after a 0"):
        measure.eye_bounds(np.empty((0, 3)), [], [])
    with pytest.raises(WaveformError, match="not finite"):
        measure.eye_bounds(np.where(samples > 0, np.nan, 0), [1, 0, 1, 0], [0, 0, 1, 1])
    with pytest.raises(ValueError, match="0 or 1"):
        measure.eye_bounds(samples, [1, 0, 2, 0], [0, 0, 1, 1])

    bits, symbols, instants = stream(40)
    time, wave = plateau_wave(instants, symbols * 0.1)
    with pytest.raises(ValueError, match="no 0 after a 1"):
        measure.free_eye(time, wave, instants[5:8], [1, 0, 1], [0, 0, 1])
    with pytest.raises(WaveformError, match="shape"):
        measure.free_eye(time, wave[:-1], instants[5:30], bits[5:30], bits[4:29])


def test_threshold_error_rejects_bad_input():
    phases = measure.eye_phases(1.0, 8)
    lowest, highest = bounds_around([np.full(phases.size, 0.1)] * 2, [-0.04, 0.04])
    eye = measure.free_eye_from_bounds(lowest, highest, phases)
    with pytest.raises(ValueError, match="no eye centres"):
        measure.threshold_error(measure.eye_from_bounds(lowest, highest, [-0.04, 0.04], phases), 1, 10, 4.0, 0.0)
    with pytest.raises(ValueError, match="previous bit"):
        measure.threshold_error(eye, 2, 10, 4.0, 0.0)
    with pytest.raises(ValueError, match="signed value"):
        measure.threshold_error(eye, 0, 0b1001010, 4.0, 0.0)
    with pytest.raises(ValueError, match="finite"):
        measure.threshold_error(eye, 0, -10, np.nan, 0.0)


# CDR LOCK POINT

def edge_stream(count=200, rise_ui=0.4):
    """Data stream with straight edges of rise_ui around each boundary, and the boundaries."""
    bits = prbs.sequence(7, count)
    boundaries = (np.arange(1, count) + 0.5) * UI + 1e-9
    time = np.ravel(np.column_stack([boundaries - rise_ui * UI / 2, boundaries + rise_ui * UI / 2]))
    levels = 0.1 * (2.0 * bits - 1)
    wave = np.ravel(np.column_stack([levels[:-1], levels[1:]]))
    return time, wave, bits, boundaries


@pytest.mark.parametrize("shift", [0.12, -0.2, 0.0])
def test_crossing_phase_reads_the_edge_clock_against_the_crossings(shift):
    time, wave, bits, boundaries = edge_stream()
    directions = np.diff(bits.astype(int))
    edges = boundaries + shift * UI
    median, count, missing = measure.crossing_phase(time, wave, edges, np.zeros(edges.size), directions)
    assert median == pytest.approx(shift, abs=1e-6)
    assert count == np.count_nonzero(directions) and missing == 0


def test_crossing_phase_at_the_slicer_level():
    # with straight edges of 0.4 UI across 200 mV, a level 50 mV up crosses 0.1 UI later when rising
    time, wave, bits, boundaries = edge_stream()
    directions = np.diff(bits.astype(int))
    rising_only = np.where(directions > 0, 1, 0)
    median, _, _ = measure.crossing_phase(time, wave, boundaries, np.full(boundaries.size, 0.05), rising_only)
    assert median == pytest.approx(-0.1, abs=1e-6)
    falling_only = np.where(directions < 0, -1, 0)
    median, _, _ = measure.crossing_phase(time, wave, boundaries, np.full(boundaries.size, 0.05), falling_only)
    assert median == pytest.approx(0.1, abs=1e-6)


def test_a_transition_without_a_crossing_votes_as_its_edge_sample():
    # a level beyond the swing is never crossed: every edge sample reads the old bit, so the clock is early
    time, wave, bits, boundaries = edge_stream()
    directions = np.diff(bits.astype(int))
    rising_only = np.where(directions > 0, 1, 0)
    median, count, missing = measure.crossing_phase(time, wave, boundaries, np.full(boundaries.size, 0.2),
                                                    rising_only)
    assert median == -0.5 and missing == count
    median, _, missing = measure.crossing_phase(time, wave, boundaries, np.full(boundaries.size, -0.2), rising_only)
    assert median == 0.5 and missing == count

    # a few transitions without a crossing move the median only as far as their votes
    levels = np.zeros(boundaries.size)
    moving = np.flatnonzero(directions)
    levels[moving[:5]] = 0.2 * directions[moving[:5]]
    median, count, missing = measure.crossing_phase(time, wave, boundaries + 0.1 * UI, levels, directions)
    assert missing == 5 and median == pytest.approx(0.1, abs=1e-6)


def test_crossing_phase_fails_clearly():
    time, wave, bits, boundaries = edge_stream()
    directions = np.diff(bits.astype(int))
    levels = np.zeros(boundaries.size)
    # an edge clock on the bit centres, or swapped directions, reads half a UI
    median, count, missing = measure.crossing_phase(time, wave, boundaries[:-1] + 0.5 * UI + 1e-13, levels[:-1],
                                                    directions[:-1])
    assert median == 0.5 and missing == count
    median, count, missing = measure.crossing_phase(time, wave, boundaries, levels, -directions)
    assert abs(median) == 0.5 and missing == count
    with pytest.raises(WaveformError, match="fewer than 16"):
        measure.crossing_phase(time, wave, boundaries[:10], levels[:10], directions[:10])
    with pytest.raises(ValueError, match="one level"):
        measure.crossing_phase(time, wave, boundaries, levels[:-1], directions)
    with pytest.raises(ValueError, match="-1, 0 or"):
        measure.crossing_phase(time, wave, boundaries, levels, 2 * directions)
    with pytest.raises(WaveformError, match="not finite"):
        measure.crossing_phase(time, np.where(time > 3e-9, np.nan, wave), boundaries, levels, directions)
    with pytest.raises(WaveformError, match="outside the waveform"):
        measure.crossing_phase(time, wave, boundaries + 1e-6, levels, directions)


def test_sign_magnitude():
    assert measure.sign_magnitude(0b0001010) == 10
    assert measure.sign_magnitude(0b1001010) == -10
    assert measure.sign_magnitude(0b1000000) == 0
    with pytest.raises(ValueError, match="does not fit"):
        measure.sign_magnitude(128)


# EYE SCAN

PHASE_CODES = np.arange(-32, 33)
OFFSET_CODES = np.arange(-40, 41)
COMPARED = 1000


def rectangle(offsets, phases):
    """Open points of one condition: offset codes first to last, phase codes first to last."""
    return ((OFFSET_CODES[:, None] >= offsets[0]) & (OFFSET_CODES[:, None] <= offsets[1])
            & (PHASE_CODES[None, :] >= phases[0]) & (PHASE_CODES[None, :] <= phases[1]))


def counts(open_points):
    disagreements = np.where(open_points, 0, 37)
    return disagreements, np.full(disagreements.shape, COMPARED)


SMALL = rectangle((-14, -6), (-5, 5))    # 9 offsets and 11 phases around -h1 (code -10)
LARGE = rectangle((6, 18), (-8, 8))      # 13 offsets and 17 phases around +h1 (code 10), centre at 12
STRAY = rectangle((22, 38), (-30, 30))   # wider and taller, but not joined to the seed


def test_scan_of_rectangles():
    scan = measure.scan_opening(*counts(np.stack([SMALL, LARGE | STRAY])), PHASE_CODES, OFFSET_CODES, 10)
    assert scan.heights_mv == pytest.approx([36, 52])
    assert scan.widths_ui == pytest.approx([11 / 32, 17 / 32])
    assert (scan.height_mv, scan.width_ui) == pytest.approx((36, 11 / 32))
    assert scan.centres_mv == pytest.approx([-40, 48])
    assert not scan.regions[1][STRAY].any()

    # the offset and phase steps scale the answer
    doubled = measure.scan_opening(*counts(np.stack([SMALL, LARGE])), PHASE_CODES, OFFSET_CODES, 10,
                                   phase_step_ui=1 / 16, offset_step_mv=8.0)
    assert (doubled.height_mv, doubled.width_ui) == pytest.approx((72, 22 / 32))


@pytest.mark.parametrize("sizes", [((6, 12), (9, 14)), ((9, 14), (6, 12))])
def test_scan_takes_the_worse_condition(sizes):
    regions = [rectangle((centre - sizes[c][0], centre + sizes[c][0]), (-sizes[c][1], sizes[c][1]))
               for c, centre in enumerate((-10, 10))]
    scan = measure.scan_opening(*counts(np.stack(regions)), PHASE_CODES, OFFSET_CODES, 10)
    assert scan.heights_mv == pytest.approx([4 * (2 * sizes[c][0] + 1) for c in (0, 1)])
    assert scan.height_mv == pytest.approx(4 * 13)
    assert scan.width_ui == pytest.approx(25 / 32)


def test_scan_of_a_diamond_eye_from_bit_samples():
    # two levels a condition: s A (1 - |phase| / w) + h1 q, with s the bit's symbol and q the previous one
    bits = prbs.sequence(7, 254)
    symbols, previous = 2.0 * bits[1:] - 1, 2.0 * bits[:-1] - 1
    h1, peaks, half_widths = 40.0, (30.0, 42.0), (0.3, 0.4)

    condition = (previous > 0).astype(int)
    peak, half_width = np.array(peaks)[condition], np.array(half_widths)[condition]
    phases_ui = PHASE_CODES / 32
    samples = symbols[:, None] * peak[:, None] * (1 - np.abs(phases_ui[None, :]) / half_width[:, None]) \
        + h1 * previous[:, None]
    decided = symbols > 0

    disagreements = np.zeros((2, OFFSET_CODES.size, PHASE_CODES.size))
    compared = np.zeros_like(disagreements)
    for c in (0, 1):
        mine = condition == c
        monitor = samples[mine][None, :, :] > 4.0 * OFFSET_CODES[:, None, None]
        disagreements[c] = (monitor != decided[mine][None, :, None]).sum(axis=1)
        compared[c] = mine.sum()

    scan = measure.scan_opening(disagreements, compared, PHASE_CODES, OFFSET_CODES, 10)
    # |4 k -+ 40| < 30 opens 15 codes and |phase| < 0.3 UI 19 phases after a 0, 21 and 25 after a 1
    assert scan.heights_mv == pytest.approx([60, 84])
    assert scan.widths_ui == pytest.approx([19 / 32, 25 / 32])
    assert scan.centres_mv == pytest.approx([-40, 40])
    assert (scan.height_mv, scan.width_ui) == pytest.approx((60, 19 / 32))


def test_scan_target_ratio():
    disagreements, compared = counts(np.stack([SMALL, LARGE]))
    disagreements[1][LARGE & (OFFSET_CODES >= 15)[:, None]] = 1
    strict = measure.scan_opening(disagreements, compared, PHASE_CODES, OFFSET_CODES, 10)
    loose = measure.scan_opening(disagreements, compared, PHASE_CODES, OFFSET_CODES, 10, target=1 / COMPARED)
    assert strict.heights_mv[1] == pytest.approx(4 * 9)
    assert loose.heights_mv[1] == pytest.approx(4 * 13)


def test_scan_with_a_closed_seed():
    closed = LARGE.copy()
    closed[OFFSET_CODES == 10, PHASE_CODES == 0] = False
    scan = measure.scan_opening(*counts(np.stack([SMALL, closed])), PHASE_CODES, OFFSET_CODES, 10)
    assert scan.heights_mv[1] == 0 and scan.height_mv == 0 and scan.width_ui == 0
    assert np.isnan(scan.centres_mv[1])


def test_scan_rejects_bad_grids():
    disagreements, compared = counts(np.stack([SMALL, LARGE]))
    with pytest.raises(ValueError, match="must have shape"):
        measure.scan_opening(disagreements.transpose(0, 2, 1), compared.transpose(0, 2, 1),
                             PHASE_CODES, OFFSET_CODES, 10)
    with pytest.raises(ValueError, match="must have shape"):
        measure.scan_opening(disagreements, compared, OFFSET_CODES, PHASE_CODES, 10)
    with pytest.raises(ValueError, match="must have shape"):
        measure.scan_opening(disagreements[1:], compared[1:], PHASE_CODES, OFFSET_CODES, 10)
    with pytest.raises(ValueError, match="must have shape"):
        measure.scan_opening(None, compared, PHASE_CODES, OFFSET_CODES, 10)
    with pytest.raises(ValueError, match="equal steps"):
        measure.scan_opening(disagreements, compared, PHASE_CODES[::-1], OFFSET_CODES, 10)
    with pytest.raises(ValueError, match="integers"):
        measure.scan_opening(disagreements, compared, PHASE_CODES / 32, OFFSET_CODES, 10)
    with pytest.raises(ValueError, match="phase 0 and offsets -45 and 45"):
        measure.scan_opening(disagreements, compared, PHASE_CODES, OFFSET_CODES, 45)
    with pytest.raises(ValueError, match="target"):
        measure.scan_opening(disagreements, compared, PHASE_CODES, OFFSET_CODES, 10, target=1.0)
    with pytest.raises(ValueError, match="edge of the scan"):
        measure.scan_opening(*counts(np.stack([SMALL, rectangle((6, 18), (-8, 40))])), PHASE_CODES, OFFSET_CODES, 10)


@pytest.mark.parametrize("garble, message", [
    (lambda d, c: d.__setitem__((0, 0, 0), -1), "negative"),
    (lambda d, c: d.__setitem__((1, 3, 4), COMPARED + 1), "more disagreements"),
    (lambda d, c: d.__setitem__((0, 5, 5), np.nan), "not finite"),
    (lambda d, c: c.__setitem__((1, 2, 2), 0), "no compared bits"),
    (lambda d, c: d.__setitem__((1, 2, 2), 0.5), "whole numbers"),
])
def test_scan_rejects_garbled_counts(garble, message):
    disagreements, compared = counts(np.stack([SMALL, LARGE]))
    disagreements, compared = disagreements.astype(float), compared.astype(float)
    garble(disagreements, compared)
    with pytest.raises(ValueError, match=message):
        measure.scan_opening(disagreements, compared, PHASE_CODES, OFFSET_CODES, 10)


# JITTER

CLOCK_PERIOD = 125e-12
CLOCK_TIME = np.arange(0, 10e-9, 0.1e-12)


def clock(rising, rise=10e-12, high=0.7):
    """Clock on CLOCK_TIME that rises through mid-level at each given time and falls half a period later."""
    corners = []
    for edge in rising:
        for moment, value in ((edge - rise / 2, 0), (edge + rise / 2, high),
                              (edge + CLOCK_PERIOD / 2 - rise / 2, high), (edge + CLOCK_PERIOD / 2 + rise / 2, 0)):
            corners.append((moment, value))
    moments, values = zip(*corners)
    return np.interp(CLOCK_TIME, moments, values, left=0, right=0)


EDGE_INDEX = np.arange(76)
IDEAL_EDGES = 200e-12 + CLOCK_PERIOD * EDGE_INDEX


@pytest.mark.parametrize("amplitude", [1.5e-12, 3e-12])
@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_jitter_of_a_sinusoidal_modulation(amplitude, direction):
    # a 2 ns modulation puts edges on its peaks, so the peak to peak is exactly twice the amplitude
    modulated = IDEAL_EDGES + 2e-12 + amplitude * np.sin(2 * np.pi * EDGE_INDEX / 16)
    jitter = measure.edge_jitter(CLOCK_TIME, clock(modulated), clock(IDEAL_EDGES), 0.35, direction,
                                 start=1e-9, stop=9e-9)
    assert jitter.peak_to_peak_ps == pytest.approx(2e12 * amplitude, abs=1e-3)
    assert jitter.mean_ps == pytest.approx(2, abs=1e-3)
    assert jitter.edges == 64
    assert jitter.period_ps == pytest.approx(125)


def test_jitter_of_a_constant_delay_and_its_sign():
    late, ideal = clock(IDEAL_EDGES + 4e-12), clock(IDEAL_EDGES)
    jitter = measure.edge_jitter(CLOCK_TIME, late, ideal, 0.35)
    assert jitter.peak_to_peak_ps == pytest.approx(0, abs=1e-3)
    assert jitter.mean_ps == pytest.approx(4, abs=1e-3)
    assert measure.edge_jitter(CLOCK_TIME, ideal, late, 0.35).mean_ps == pytest.approx(-4, abs=1e-3)

    # a replica on a higher supply crosses its own mid-level
    jitter = measure.edge_jitter(CLOCK_TIME, late, clock(IDEAL_EDGES, high=0.8), 0.35, reference_level=0.4)
    assert jitter.peak_to_peak_ps == pytest.approx(0, abs=1e-3)


def test_jitter_rejects_the_other_edge():
    ideal = clock(IDEAL_EDGES)
    with pytest.raises(WaveformError, match="quarter of the 125.0 ps period"):
        measure.edge_jitter(CLOCK_TIME, clock(IDEAL_EDGES + 1e-12), 0.7 - ideal, 0.35)
    with pytest.raises(WaveformError, match="quarter"):
        measure.edge_jitter(CLOCK_TIME, clock(IDEAL_EDGES + CLOCK_PERIOD / 2), ideal, 0.35)


def test_jitter_rejects_edges_that_do_not_pair():
    ideal = clock(IDEAL_EDGES)
    with pytest.raises(WaveformError, match="quarter"):
        measure.edge_jitter(CLOCK_TIME, clock(np.delete(IDEAL_EDGES, 30)), ideal, 0.35)
    with pytest.raises(WaveformError, match="extra or missing"):
        measure.edge_jitter(CLOCK_TIME, ideal, clock(np.delete(IDEAL_EDGES, 30)), 0.35)

    glitch = np.where((CLOCK_TIME > IDEAL_EDGES[30] + 70e-12) & (CLOCK_TIME < IDEAL_EDGES[30] + 90e-12), 0.5, ideal)
    with pytest.raises(WaveformError, match="extra or missing"):
        measure.edge_jitter(CLOCK_TIME, glitch, ideal, 0.35)


def test_jitter_fails_on_missing_waveforms():
    ideal = clock(IDEAL_EDGES)
    with pytest.raises(WaveformError, match="not finite"):
        measure.edge_jitter(CLOCK_TIME, np.where(CLOCK_TIME > 5e-9, np.nan, ideal), ideal, 0.35)
    with pytest.raises(WaveformError, match="shape"):
        measure.edge_jitter(CLOCK_TIME, ideal[:-10], ideal, 0.35)
    with pytest.raises(WaveformError, match="shape"):
        measure.edge_jitter(CLOCK_TIME, None, ideal, 0.35)
    with pytest.raises(WaveformError, match="no rising crossing"):
        measure.edge_jitter(CLOCK_TIME, np.zeros(CLOCK_TIME.size), ideal, 0.35)
    with pytest.raises(WaveformError, match="0 reference edges"):
        measure.edge_jitter(CLOCK_TIME, ideal, ideal, 0.35, start=9.8e-9)
    with pytest.raises(ValueError, match="direction"):
        measure.edge_jitter(CLOCK_TIME, ideal, ideal, 0.35, "up")


# SUPPLY

def test_energy_per_bit():
    time = np.arange(0, 11) * 1e-9
    current = 10e-3 * time / 10e-9
    energy = measure.energy_per_bit(time, np.full(time.size, 0.7), current, 2.5e-9, 7.5e-9, 80)
    assert energy == pytest.approx(0.7 * 1e6 * (7.5**2 - 2.5**2) / 2 * 1e-18 / 80 * 1e12)

    with pytest.raises(WaveformError, match="sign looks reversed"):
        measure.energy_per_bit(time, np.full(time.size, 0.7), -current, 2.5e-9, 7.5e-9, 80)
    with pytest.raises(WaveformError, match="not inside the waveform"):
        measure.energy_per_bit(time, np.full(time.size, 0.7), current, 2.5e-9, 12e-9, 80)


@pytest.mark.parametrize("slope", [1e6, -1e6])
def test_supply_drift_is_a_magnitude(slope):
    generator = np.random.default_rng(SAMPLE_SEED)
    time = np.sort(np.concatenate([[0, 10e-9], generator.uniform(0, 10e-9, 300) ** 2 / 10e-9]))
    voltage = 0.7 + slope * time
    assert measure.supply_drift(time, voltage, 1e-9, 9e-9) == pytest.approx(6.0, abs=1e-6)

    with pytest.raises(WaveformError, match="shorter than two spans"):
        measure.supply_drift(time, voltage, 1e-9, 4e-9)
