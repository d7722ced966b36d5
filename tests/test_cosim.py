import dataclasses

import numpy as np
import pytest

from model import cosim, measure
from model.lane_model import PHASES, SLICERS, Parameters

UI = cosim.UI


def bumps(cursors, samples=40 * PHASES, peak=1.0e-9):
    """Raised-cosine bumps two UI wide at their base, one UI apart, so the cursors at the peak are exact."""
    time = np.arange(samples) * UI / PHASES
    pulse = np.zeros(samples)
    for index, value in cursors.items():
        offset = time - peak - index * UI
        pulse += value * np.where(np.abs(offset) < UI, np.cos(np.pi * offset / (2 * UI)) ** 2, 0)
    return pulse


def link(cursors, **changes):
    pulses = np.tile(bumps(cursors), (8, 1))
    return dataclasses.replace(Parameters.synthetic(), pulses=pulses, residuals=0.05 * pulses, **changes)


# CODES

def test_gray_codes_step_one_bit_and_wrap():
    assert cosim.binary_to_gray(16) == 24
    assert [cosim.gray_to_binary(cosim.binary_to_gray(code)) for code in range(64)] == list(range(64))
    for code in range(64):
        changed = cosim.binary_to_gray(code) ^ cosim.binary_to_gray((code + 1) % 64)
        assert bin(changed).count("1") == 1


def test_sign_magnitude_and_signed_fields():
    assert cosim.sign_magnitude(0x45) == -5
    assert cosim.sign_magnitude(0x05) == 5
    assert cosim.sign_magnitude(64) == 0
    assert cosim.signed(0xFFF0) == -16
    assert cosim.signed(15) == 15


def test_unpack_places_every_field():
    values = {name: (1 << width) - 2 if width > 1 else 1 for name, width in cosim.CONTROLS}
    packed, shift = 0, 0
    for name, width in cosim.CONTROLS:
        packed |= values[name] << shift
        shift += width
    assert cosim.unpack(packed) == values
    assert cosim.unpack(0b101)["ctle_code"] == 5
    assert cosim.unpack(1 << (shift - 1))["ready"] == 1


def test_status_fields():
    fields = cosim.status_fields(5 | 1 << 3 | 1 << 9 | 1 << 10)
    assert fields["state"] == "ready" and fields["ready"] and fields["cdr_locked"] and fields["prbs_locked"]
    halted = cosim.status_fields(7 | 1 << 4 | 2 << 5)
    assert halted["state"] == "halted" and halted["timed_out"] and halted["timeout_state"] == "calibration"


# RESIDUAL OFFSETS

def test_residuals_of_ideal_trims_are_within_half_a_step():
    parameters = Parameters.synthetic()      # summers +30, -25 and +20 mV, fe_step 2 mV
    trims = {"dp0": 6, "dn0": 11, "dp1": -6, "dn1": -1, "e0": 4, "e1": 8, "mon": 8}
    residuals = cosim.residual_offsets(parameters, 4, 3, trims)
    assert max(abs(value) for value in residuals.values()) <= 2.0 + 1e-9
    assert residuals["dp0"] == pytest.approx(6 * 4 + 12 - (30 + 3 * 2))


def test_residuals_follow_the_trim_and_the_half():
    parameters = Parameters.synthetic()
    trims = dict.fromkeys(SLICERS, 0)
    base = cosim.residual_offsets(parameters, 0, 0, trims)
    assert base["dp1"] == pytest.approx(6 - (-25))       # odd summer
    assert base["e0"] == pytest.approx(10 - 20)          # edge replica
    assert base["mon"] == pytest.approx(5 - 30)          # even summer
    raised = cosim.residual_offsets(parameters, 0, 0, {**trims, "dn0": 1})
    assert raised["dn0"] - base["dn0"] == pytest.approx(4.0)
    trimmed = cosim.residual_offsets(parameters, 0, -2, trims)
    assert trimmed["dp0"] - base["dp0"] == pytest.approx(4.0)


def test_residuals_need_every_trim():
    with pytest.raises(KeyError):
        cosim.residual_offsets(Parameters.synthetic(), 0, 0, {"dp0": 0})


# EXPECTED LOCK AND SCAN

def test_lock_phase_of_a_symmetric_pulse_is_its_peak():
    assert cosim.expected_lock_phase(link({0: 0.150}), 4) == pytest.approx(0.0, abs=1 / 256)


def test_lock_phase_moves_after_a_post_cursor_and_before_a_pre_cursor():
    late = cosim.expected_lock_phase(link({0: 0.150, 1: 0.060}), 4)
    early = cosim.expected_lock_phase(link({-1: 0.060, 0: 0.150}), 4)
    assert late > 0.02
    assert early < -0.02
    assert late == pytest.approx(-early, abs=1 / 128)


def test_lock_phase_needs_a_pulse():
    with pytest.raises(ValueError):
        cosim.expected_lock_phase(link({0: 0.0}), 4)


def test_expected_scan_of_a_clean_pulse():
    phase_codes = np.arange(-36, 37, 4)
    offset_codes = np.arange(-30, 31)
    disagreements, compared = cosim.expected_scan(link({0: 0.100}), 4, 0, phase_codes, offset_codes)
    assert disagreements.shape == compared.shape == (2, offset_codes.size, phase_codes.size)
    opening = measure.scan_opening(disagreements, compared, phase_codes, offset_codes, 0)
    # ones at +100 mV and zeros at -100 mV at the peak: codes -24 to 24 lie between them
    assert opening.height_mv == pytest.approx(49 * 4.0)
    # the conditioned eye leans, so each centre sits within a code of zero and they mirror
    assert np.all(np.abs(opening.centres_mv) <= 4.0)
    assert opening.centres_mv[0] == pytest.approx(-opening.centres_mv[1])


def test_expected_scan_takes_tap_2_off_the_opening():
    phase_codes = np.arange(-36, 37, 4)
    offset_codes = np.arange(-30, 31)
    parameters = link({0: 0.100})
    # h2 code 2 is 8 mV, subtracted although the pulse has no second post-cursor
    opening = measure.scan_opening(*cosim.expected_scan(parameters, 4, 2, phase_codes, offset_codes),
                                   phase_codes, offset_codes, 0)
    assert opening.height_mv == pytest.approx(45 * 4.0)


def test_expected_eye_of_the_synthetic_link():
    eye = cosim.expected_eye(Parameters.synthetic(), 4, 4)
    # main 150, pre-cursor 10, h3 5 and 2 mV of h2 left over, on both sides
    assert eye.height_mv == pytest.approx(2 * (150 - 10 - 5 - 2), abs=0.5)
    np.testing.assert_allclose(eye.centres_mv, [-40.0, 40.0], atol=0.5)
