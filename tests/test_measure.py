import numpy as np
import pytest

from model import measure, prbs
from model.measure import UI, WaveformError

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

    eye = measure.eye_from_bounds(lowest, highest, h1, phases)
    crossing = (66.6667 - 45) / (150 + 333.333)
    assert eye.height_mv == pytest.approx(45 + 150 * crossing, abs=0.3)
    assert eye.best_ui == pytest.approx(crossing, abs=2e-3)
    assert eye.width_ui == pytest.approx(0.5, abs=1e-3)
    assert eye.centre_ui == pytest.approx(-0.05, abs=1e-3)


def test_eye_counts_a_misplaced_threshold():
    phases = measure.eye_phases(1.0, 32)
    lowest = np.array([np.full(phases.size, -0.05 + 0.1), np.full(phases.size, 0.05 + 0.1)])
    highest = lowest - 0.2
    assert measure.eye_from_bounds(lowest, highest, 0.05, phases).height_mv == pytest.approx(200)
    assert measure.eye_from_bounds(lowest, highest, 0.03, phases).height_mv == pytest.approx(160)
    closed = measure.eye_from_bounds(lowest, highest, 0.20, phases)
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
    eye = measure.conditioned_eye(time, wave, late, bits[picked], bits[2:-4], cursor)
    assert eye.height_mv == pytest.approx(200, abs=0.5)
    assert eye.width_ui == pytest.approx(1.0, abs=0.01)
    assert eye.centre_ui == pytest.approx(-0.1, abs=0.01)
    assert measure.sampling_phase(late, late, eye.centre_ui) == pytest.approx(0.1, abs=0.01)

    low = measure.conditioned_eye(time, wave, late, bits[picked], bits[2:-4], 0.03)
    assert low.height_mv == pytest.approx(160, abs=0.5)

    # a wrong previous bit closes the eye
    wrong = measure.conditioned_eye(time, wave, late, bits[picked], 1 - bits[2:-4], cursor)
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
                                  [bits[index] for index in picked], [bits[index - 1] for index in picked], cursor)
    assert eye.height_mv == pytest.approx(160, abs=0.5)

    swapped = measure.conditioned_eye(time, halves[::-1], [instants[index] for index in picked],
                                      [bits[index] for index in picked], [bits[index - 1] for index in picked], cursor)
    assert swapped.height_mv < 0


def test_eye_fails_clearly():
    bits, symbols, instants = stream(40)
    time, wave = plateau_wave(instants, symbols * 0.1)
    with pytest.raises(WaveformError, match="within 1.0 UI of the end"):
        measure.conditioned_eye(time, wave, instants, bits, bits, 0.0)
    with pytest.raises(ValueError, match="no 0 after a 1"):
        measure.conditioned_eye(time, wave, instants[5:8], [1, 0, 1], [0, 0, 1], 0.0)
    with pytest.raises(WaveformError, match="not finite"):
        measure.conditioned_eye(time, np.where(time > 1e-9, np.nan, wave), instants[5:30], bits[5:30], bits[4:29], 0.0)


def test_sampling_phase_sign():
    instants = np.arange(10) * UI
    assert measure.sampling_phase(instants + 3e-12, instants, -0.1) == pytest.approx(3 / 62.5 + 0.1)
    assert measure.sampling_phase(instants - 3e-12, instants, 0.1) == pytest.approx(-3 / 62.5 - 0.1)
    with pytest.raises(WaveformError, match="more than 0.5 UI"):
        measure.sampling_phase(instants + 40e-12, instants[:2], 0.0)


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
