import dataclasses
import json
import math
import time

import numpy as np
import pytest

from model import measure, prbs
from model.constants import PERIOD, UI
from model.lane_model import CHUNK, PHASES, LaneModel, Parameters, binary_to_gray, gray_to_binary, sign_magnitude

PEAK = 1.0e-9


def code(value):
    """Sign-magnitude code of a signed value."""
    return (64 | -value) if value < 0 else value


def controls(**changes):
    values = dict(ctle_code=0, h2_code=0, thr_dp0=0, thr_dn0=0, thr_dp1=0, thr_dn1=0, thr_e0=0, thr_e1=0,
                  thr_mon=0, fe_trim=0, pi_data=0, pi_edge=binary_to_gray(16), pi_mon=0, cal_en=0, cal_sign=0,
                  sel_force=0, mon_edge=0)
    for name in ("thr_dp0", "thr_dn0", "thr_dp1", "thr_dn1", "thr_e0", "thr_e1", "thr_mon", "fe_trim"):
        if name in changes:
            changes[name] = code(changes[name])
    for name in ("pi_data", "pi_edge", "pi_mon"):
        if name in changes:
            changes[name] = binary_to_gray(changes[name] % 64)
    values.update(changes)
    return values


def bumps(cursors):
    """Raised-cosine bumps one UI apart around PEAK, so the cursors at the peak are exactly the given ones."""
    time_ = np.arange(40 * PHASES) * UI / PHASES
    pulse = np.zeros_like(time_)
    for index, value in cursors.items():
        offset = time_ - PEAK - index * UI
        pulse += value * np.where(np.abs(offset) < UI, np.cos(np.pi * offset / (2 * UI)) ** 2, 0)
    return pulse


def link(cursors={0: 0.1}, h2_step=4e-3, **changes):
    """A quiet link of known pulse: no offsets, every clock at the pulse peak at interpolator code 0."""
    pulse = np.tile(bumps(cursors), (8, 1))
    values = dict(pulses=pulse, residuals=0.1 * pulse, h2=np.tile(h2_step * np.arange(16), (2, 1)),
                  offsets=np.zeros((2, 16)), edge_offset=0.0, cal_levels=np.zeros((2, 16, 2)),
                  slicer_offsets=np.zeros(7), dac_tau=1e-12,
                  clock_tables=np.tile(np.arange(64) * PERIOD / 64, (3, 1)))
    values.update(changes)
    return dataclasses.replace(Parameters.synthetic(), **values)


def quiet_lane(parameters, noise=0.0, jitter=0.0):
    lane = LaneModel(parameters)
    lane.noise_rms, lane.jitter_rms = noise, jitter
    return lane


def run(lane, settings, chunks):
    return [lane.step(settings) for _ in range(chunks)]


def ones(chunks, field=0, width=8):
    return sum(bin(chunk[field]).count("1") for chunk in chunks) / (width * len(chunks))


# CODES

def test_code_conversions():
    assert [sign_magnitude(value) for value in (0, 5, 63, 64 | 5, 127)] == [0, 5, 63, -5, -63]
    assert [binary_to_gray(value) for value in range(5)] == [0, 1, 3, 2, 6]
    assert all(gray_to_binary(binary_to_gray(value)) == value for value in range(64))
    with pytest.raises(ValueError):
        sign_magnitude(128)


# KNOWN EYE

@pytest.mark.parametrize("phase_code, level", [(0, 0.100), (8, 0.1 * (math.cos(math.pi / 8) ** 2 - math.sin(math.pi / 8) ** 2))])
def test_single_cursor_gives_the_known_eye(phase_code, level):
    # A quarter UI late the sample takes cos^2(pi/8) of its bit and sin^2(pi/8) of the next.
    # A threshold just inside the inner eye reads every bit, and one just outside misses some.
    inside = math.floor(level / 4e-3 - 0.01)
    counts = []
    for threshold in (inside, inside + 1, -inside - 1):
        lane = quiet_lane(link())
        chunks = run(lane, controls(pi_data=phase_code, **{f"thr_{name}": threshold for name in ("dp0", "dn0", "dp1", "dn1")}),
                     300)
        counts.append(lane.errors)
    assert lane.bits > 2000
    assert counts[0] == 0 and counts[1] > 100 and counts[2] > 100

    # beyond the outer level every bit reads 0
    lane = quiet_lane(link())
    outer = math.ceil(0.1 / 4e-3 + 0.01)
    chunks = run(lane, controls(pi_data=phase_code, **{f"thr_{name}": outer for name in ("dp0", "dn0", "dp1", "dn1")}), 300)
    assert ones(chunks[2:]) == 0
    assert lane.errors == pytest.approx(lane.bits * 64 / 127, rel=0.03)


def test_stream_is_prbs7_from_all_ones():
    lane = quiet_lane(link())
    chunks = run(lane, controls(), 100)
    stream = np.array([(word >> bit) & 1 for word, _, _ in chunks for bit in range(CHUNK)])
    sent = prbs.sequence(7, 127)
    start = int(np.flatnonzero(stream)[0])
    received = stream[start:start + 381]
    # bit 0 of PRBS7 from all ones is 0, so the first one received is sent bit 7 or earlier
    lag = next(lag for lag in range(127) if np.array_equal(received[:127], np.roll(sent, -lag)))
    assert np.array_equal(received, np.tile(np.roll(sent, -lag), 3))
    assert lane.errors == 0


def test_tap_two_cancels_its_cursor():
    # thresholds 72 mV above +-h1: the 100 mV main cursor clears them only while tap 2 takes the 40 mV h2
    lane_settings = dict(thr_dp0=28, thr_dn0=8, thr_dp1=28, thr_dn1=8)
    counts = []
    for h2_code in (5, 0):
        lane = quiet_lane(link({0: 0.100, 1: 0.040, 2: 0.040}, h2_step=8e-3))
        run(lane, controls(h2_code=h2_code, **lane_settings), 400)
        counts.append(lane.errors)
    assert counts[0] == 0 and counts[1] > 300


def test_noise_and_jitter_are_their_named_draws():
    first, second = (LaneModel(link({0: 0.01}), noise_seed="noise-wren") for _ in range(2))
    other = LaneModel(link({0: 0.01}), noise_seed="noise-other")
    settings = controls(pi_data=20)
    results = [run(lane, settings, 200) for lane in (first, second, other)]
    assert results[0] == results[1] != results[2]
    assert 0 < first.errors < first.bits / 10


# OFFSETS AND TRIMS

def test_offset_beyond_the_dac_never_flips():
    parameters = link(slicer_offsets=np.array([0.3, 0, 0, 0, 0, 0, 0]))
    lane = quiet_lane(parameters)
    lane.transmitting = False
    for value in range(-63, 64, 9):
        chunks = run(lane, controls(thr_dp0=value, sel_force=3), 6)
        assert all(word & 0x55 == 0 for word, _, _ in chunks[2:])


def test_each_slicer_takes_its_own_step():
    # fe_trim +10 adds 20 mV; dp0 at code 4 reads it at 16 mV with a 4 mV step and at 20.8 mV with 5.2 mV
    both = dict(thr_dp1=63, thr_dn1=63)
    for ratios, expected in (([1.0] * 7, 0.5), ([1.3, 0.7, 1, 1, 1, 1, 1], 0)):
        lane = quiet_lane(link(slicer_step_ratios=np.array(ratios)))
        lane.transmitting = False
        assert ones(run(lane, controls(fe_trim=10, thr_dp0=4, sel_force=3, **both), 10)[3:]) == expected
    # dn0 at code 6 reads it at 24 mV with 4 mV and at 16.8 mV with 2.8 mV
    lane = quiet_lane(link(slicer_step_ratios=np.array([1.3, 0.7, 1, 1, 1, 1, 1])))
    lane.transmitting = False
    assert ones(run(lane, controls(fe_trim=10, thr_dn0=6, sel_force=2, **both), 10)[3:]) == 0.5


def test_model_eye_decides_with_each_slicers_step():
    from model import link as link_model

    # a lone 100 mV bump: dp0 and dn0 at code 24 sit at 96 mV with a 4 mV step and at 125 mV with 5.2 mV,
    # so the even bits of 1 are lost
    parameters = link({0: 0.1}, offsets=np.zeros((2, 16)), residuals=np.zeros((8, 40 * PHASES)))
    codes = dict(ctle=0, h2=0, fe_trim=0, pi_data=0, thresholds=dict(dp0=24, dn0=24, dp1=0, dn1=0))
    aligned = PEAK % UI
    bits = np.arange(40, 200)
    assert link_model.model_eye(parameters, codes, bits, aligned).errors == 0
    wide = dataclasses.replace(parameters, slicer_step_ratios=np.array([1.3, 1.3, 0.7, 0.7, 1, 1, 1]))
    assert link_model.model_eye(wide, codes, bits, aligned).errors > 20


def test_fe_trim_raises_the_summer_output():
    # fe_trim +10 adds 20 mV, read by dp0 at 16 mV and by dn0 at 24 mV
    lane = quiet_lane(link())
    lane.transmitting = False
    both = dict(thr_dp1=63, thr_dn1=63)
    assert ones(run(lane, controls(fe_trim=10, thr_dp0=4, sel_force=3, **both), 10)[3:]) == 0.5
    assert ones(run(lane, controls(fe_trim=-10, thr_dp0=-4, sel_force=3, **both), 10)[3:]) == 0
    assert ones(run(lane, controls(fe_trim=10, thr_dn0=6, sel_force=2, **both), 10)[3:]) == 0
    assert ones(run(lane, controls(fe_trim=-10, thr_dn0=-6, sel_force=2, **both), 10)[3:]) == 0.5


def test_cal_sign_sets_the_tap():
    # under cal_en out = in - h2 (2 cal_sign - 1), whatever the decisions
    lane = quiet_lane(link(cal_levels=np.tile(np.array([1.0, -1.0]) * 4e-3 * np.arange(16)[:, None], (2, 1, 1))))
    lane.transmitting = False
    for sign, expected in ((0, 1.0), (1, 0.0)):
        chunks = run(lane, controls(cal_en=1, cal_sign=sign, h2_code=10, thr_mon=9, thr_dp0=9, thr_dp1=9,
                                    sel_force=3), 8)
        assert ones(chunks[3:]) == expected
        assert ones(chunks[3:], field=2, width=4) == expected


def test_cal_en_leaves_only_the_residual():
    lane = quiet_lane(link())
    # 10 mV of residual main cursor, read at 8 mV and at 12 mV
    assert ones(run(lane, controls(cal_en=1, thr_dp0=2, thr_dp1=2, sel_force=3), 200)[3:]) == pytest.approx(0.5, abs=0.03)
    assert ones(run(lane, controls(cal_en=1, thr_dp0=3, thr_dp1=3, sel_force=3), 200)[3:]) == 0


def test_dac_settles_with_its_time_constant():
    tau = 1.0e-9
    lane = quiet_lane(link(dac_tau=tau))
    lane.transmitting = False
    run(lane, controls(thr_mon=63), 20)
    # the DAC starts to move half a UI before the next chunk's first clock
    change = lane.time - UI / 2
    # from +252 mV to -40 mV, the monitor reads 1 once the threshold passes 0
    crossing = change + tau * math.log(292 / 40)
    for _ in range(40):
        before = lane.time
        _, _, mout = lane.step(controls(thr_mon=-10))
        if mout:
            break
    # the chunk returned now was sampled one chunk earlier, clocks 125 ps apart
    sampled = before - 4 * PERIOD
    first_one = sampled + (mout & -mout).bit_length() * PERIOD - PERIOD
    assert crossing <= first_one < crossing + PERIOD


# LATENCY

def test_a_chunk_comes_out_one_step_later():
    lane = quiet_lane(link())
    lane.transmitting = False
    assert lane.step(controls(thr_dp0=-2, thr_dp1=-2, sel_force=3)) == (0, 0, 0)
    assert lane.step(controls(thr_dp0=2, thr_dp1=2, sel_force=3))[0] == 0xFF
    assert lane.step(controls(thr_dp0=2, thr_dp1=2, sel_force=3))[0] == 0


def test_interpolator_code_acts_one_chunk_later():
    # a lane that moves its data clock by half a UI matches one that does not until the new code acts
    settings = controls(thr_dp0=0, thr_dp1=0, sel_force=3)
    moved = {**settings, "pi_data": binary_to_gray(16)}
    steady, moving = quiet_lane(link()), quiet_lane(link())
    run(steady, settings, 20)
    run(moving, settings, 20)
    outputs = [(steady.step(settings)[0], moving.step(moved)[0]) for _ in range(6)]
    # returned: the chunk before the change, the chunk of the change (old code, in the flops), then new ones
    assert outputs[0][0] == outputs[0][1] and outputs[1][0] == outputs[1][1]
    assert any(first != second for first, second in outputs[2:])


def test_edge_samples_sit_between_the_bits():
    # pi_edge 16 codes after pi_data: e0 after each even bit reads the transition, half a cursor
    lane = quiet_lane(link())
    chunks = run(lane, controls(thr_e0=0, thr_e1=0), 200)[2:]
    stream = [(word >> bit) & 1 for word, _, _ in chunks for bit in range(CHUNK)]
    edges = [(edge >> bit) & 1 for _, edge, _ in chunks for bit in range(CHUNK)]
    # a transition gives 0 in the middle, a run gives the bit's sign
    runs = [edges[i] == stream[i] for i in range(len(stream) - 1) if stream[i] == stream[i + 1]]
    assert all(runs) and len(runs) > 500


def test_monitor_matches_the_even_bits():
    lane = quiet_lane(link())
    chunks = run(lane, controls(), 100)[2:]
    for word, _, monitor in chunks:
        assert monitor == sum(((word >> (2 * k)) & 1) << k for k in range(4))


# FAR-END TIMING

def test_frequency_offset_slips_without_a_clock_loop():
    # 300 ppm for 32000 UI sends 9.6 bits more than a fixed clock samples
    lane = quiet_lane(link())
    lane.frequency_offset_ppm = 300
    chunks = run(lane, controls(), 4000)
    stream = np.array([(word >> bit) & 1 for word, _, _ in chunks for bit in range(CHUNK)])
    early = measure.compare_prbs(stream[1000:1400]).lag
    late = measure.compare_prbs(stream[-400:]).lag
    assert (late - early - (stream.size - 400 - 1000)) % 127 in (9, 10)
    assert lane.time == pytest.approx(4000 * 4 * PERIOD, rel=1e-3)


def test_flipped_bits_reach_the_stream_but_not_the_count():
    reference, flipped = quiet_lane(link()), quiet_lane(link())
    run(reference, controls(), 10)
    run(flipped, controls(), 10)
    flipped.flip_next_bits(3)
    first = [reference.step(controls())[0] for _ in range(200)]
    second = [flipped.step(controls())[0] for _ in range(200)]
    assert sum(bin(a ^ b).count("1") for a, b in zip(first, second)) == 3
    assert flipped.errors == reference.errors == 0


def test_step_is_fast():
    lane = LaneModel(Parameters.synthetic())
    settings = controls(ctle_code=4, h2_code=5, pi_data=23, thr_dp0=7, thr_dn0=-4, thr_dp1=2, thr_dn1=-12)
    run(lane, settings, 100)
    started = time.process_time()
    run(lane, settings, 2000)
    assert (time.process_time() - started) / 2000 < 200e-6


# PARAMETERS

def test_parameters_round_trip_and_reject_bad_shapes(tmp_path):
    parameters = Parameters.synthetic()
    parameters.save(tmp_path / "link.json")
    loaded = Parameters.load(tmp_path / "link.json")
    assert np.array_equal(loaded.pulses, parameters.pulses) and loaded.dac_tau == parameters.dac_tau
    with pytest.raises(ValueError, match="h2"):
        dataclasses.replace(parameters, h2=np.zeros((2, 15)))
    with pytest.raises(ValueError, match="not finite"):
        dataclasses.replace(parameters, slicer_offsets=np.full(7, np.nan))
    (tmp_path / "short.json").write_text('{"corner": "tt"}')
    with pytest.raises(ValueError, match="lacks"):
        Parameters.load(tmp_path / "short.json")


def test_slicer_steps_keep_dac_step_their_mean(tmp_path):
    ratios = np.array([1.06, 1.0, 1.04, 0.99, 0.96, 1.02, 0.93])
    parameters = dataclasses.replace(Parameters.synthetic(), dac_step=4.14e-3, slicer_step_ratios=ratios)
    assert parameters.slicer_steps == pytest.approx(4.14e-3 * ratios)
    assert np.mean(parameters.slicer_steps) == pytest.approx(parameters.dac_step)
    parameters.save(tmp_path / "link.json")
    assert Parameters.load(tmp_path / "link.json").slicer_steps == pytest.approx(parameters.slicer_steps)

    # a file written before the per-slicer steps gives every slicer dac_step
    data = json.loads((tmp_path / "link.json").read_text())
    del data["slicer_step_ratios"]
    (tmp_path / "old.json").write_text(json.dumps(data))
    assert Parameters.load(tmp_path / "old.json").slicer_steps == pytest.approx(np.full(7, 4.14e-3))
    assert Parameters.synthetic().slicer_steps == pytest.approx(np.full(7, 4e-3))

    with pytest.raises(ValueError, match="slicer_step_ratios"):
        dataclasses.replace(parameters, slicer_step_ratios=np.ones(6))
    with pytest.raises(ValueError, match="mean of 1"):
        dataclasses.replace(parameters, slicer_step_ratios=ratios * 1.1)
    with pytest.raises(ValueError, match="mean of 1"):
        dataclasses.replace(parameters, slicer_step_ratios=np.array([2.0, -1.0, 1, 1, 1, 1, 2]))
    with pytest.raises(ValueError, match="not finite"):
        dataclasses.replace(parameters, slicer_step_ratios=np.array([np.nan, 1, 1, 1, 1, 1, 1]))
    data["slicer_step_ratios"] = "garbled"
    (tmp_path / "garbled.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Parameters.load(tmp_path / "garbled.json")


def test_synthetic_link_matches_its_description():
    parameters = Parameters.synthetic()
    peak = parameters.peak_time(4)
    assert peak == pytest.approx(1.0e-9, abs=parameters.step)
    index = int(round((peak - parameters.start) / parameters.step))
    cursors = parameters.pulses[4, index + PHASES * np.arange(-1, 4)]
    assert cursors == pytest.approx([0.010, 0.150, 0.040, 0.018, 0.005], abs=1e-9)
    assert parameters.cal_levels[0, 5, 1] == pytest.approx(0.030 - 0.020)
