import dataclasses
from pathlib import Path

import numpy as np
import pytest

from model import front_end, link, prbs, run
from model.constants import UI
from model.lane_model import PHASES, Parameters

ROOT = Path(__file__).resolve().parent.parent
STEP = 1e-12
PEAK = 0.5e-9
CURSORS = {-1: 0.020, 0: 0.200, 1: 0.082, 2: 0.030, 3: 0.005}


def synthetic_pulse(cursors=CURSORS):
    """Raised-cosine bumps one UI apart, so the cursors at the peak are exactly the given ones."""
    time = np.arange(0, 3e-9, STEP)
    pulse = np.zeros_like(time)
    for index, value in cursors.items():
        offset = time - PEAK - index * UI
        pulse += value * np.where(np.abs(offset) < UI, np.cos(np.pi * offset / (2 * UI)) ** 2, 0)
    return pulse


def flat(frequency):
    return np.ones(np.shape(frequency), dtype=complex)


# FRONT-END TRANSFER

def test_pole_zero_values():
    ctle = front_end.pole_zero(0.5, zeros=[2e9], poles=[10e9, 30e9])
    assert abs(ctle(2e9)) == pytest.approx(0.5 * np.sqrt(2) / np.sqrt(1.04 * (1 + 1 / 225)))
    assert abs(ctle(0.0)) == pytest.approx(0.5)
    pole = front_end.pole_zero(2.0, poles=[10e9])
    assert abs(pole(10e9)) == pytest.approx(2 / np.sqrt(2))
    assert np.angle(pole(10e9)) == pytest.approx(-np.pi / 4)


def test_filtered_pulse_is_a_causal_rc_response():
    tau = 1 / (2 * np.pi * 10e9)
    time = np.arange(0, 2e-9, STEP)
    pulse = np.where((time >= 0.2e-9) & (time < 1.2e-9), 1.0, 0.0)
    output = front_end.filtered_pulse(pulse, STEP, front_end.pole_zero(1.0, poles=[10e9]))[:time.size]

    # a sampled edge acts half a step before its first sample
    after = np.clip(time - 0.2e-9 + STEP / 2, 0, None)
    expected = np.where(after < 1e-9, 1 - np.exp(-after / tau), (np.exp(1e-9 / tau) - 1) * np.exp(-after / tau))
    assert np.max(np.abs(output - expected)) < 5e-3
    assert np.max(np.abs(output[time < 0.19e-9])) < 1e-3


def test_table_from_ngspice_wrdata(tmp_path):
    run.run(ROOT / "tests" / "cases" / "table_rc.sp", "tt", folder=tmp_path)
    frequencies, values = front_end.read_table(tmp_path / "table.dat")
    corner = 1 / (2 * np.pi * 1e3 * 100e-15)
    assert frequencies[0] == pytest.approx(10e6) and frequencies[-1] == pytest.approx(40e9)
    assert np.allclose(values, 1 / (1 + 1j * frequencies / corner), rtol=1e-6, atol=1e-9)

    transfer = front_end.table(tmp_path / "table.dat")
    between = np.array([1.234e9, 7.7e9, 23e9])
    assert np.allclose(transfer(between), 1 / (1 + 1j * between / corner), rtol=2e-3)
    assert transfer(np.array([50e9]))[0] == 0


def test_table_delay_moves_the_pulse(tmp_path):
    frequencies = np.logspace(7, np.log10(500e9), 400)
    delay = 20e-12
    response = np.exp(-2j * np.pi * frequencies * delay)
    np.savetxt(tmp_path / "delay.dat", np.column_stack([frequencies, response.real, response.imag]),
               header="frequency h h", comments=" ")
    pulse = synthetic_pulse()
    output = front_end.filtered_pulse(pulse, STEP, front_end.table(tmp_path / "delay.dat"))
    assert (np.argmax(output) - np.argmax(pulse)) * STEP == pytest.approx(delay, abs=1.5e-12)
    assert output.max() == pytest.approx(pulse.max(), rel=0.01)


def test_table_rejects_a_bad_file(tmp_path):
    (tmp_path / "bad.dat").write_text("frequency h h\n1e7 1 0\n2e7 x 0\n")
    with pytest.raises(ValueError, match="text among the numbers"):
        front_end.read_table(tmp_path / "bad.dat")
    (tmp_path / "short.dat").write_text("1e7 1\n2e7 1\n")
    with pytest.raises(ValueError, match="frequency, real and imaginary"):
        front_end.read_table(tmp_path / "short.dat")


def test_pulse_file_keeps_its_time_origin(tmp_path):
    # a file that starts before the bit must give the same sampling instant as one that starts at it
    time = np.arange(0, 3e-9, STEP)
    pulse = synthetic_pulse()
    early = np.arange(-100e-12, 0, STEP)
    for name, times, values in (("at_zero", time, pulse), ("early", np.concatenate([early, time]),
                                                           np.concatenate([np.zeros(early.size), pulse]))):
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack([times, values]))
    at_zero, step = front_end.read_pulse(tmp_path / "at_zero.txt")
    shifted, _ = front_end.read_pulse(tmp_path / "early.txt")
    assert step == pytest.approx(STEP)
    assert time[np.argmax(at_zero)] == pytest.approx(PEAK, abs=STEP)
    assert time[np.argmax(shifted)] == pytest.approx(PEAK, abs=STEP)


# STATISTICAL EYE

def test_isi_distribution_of_two_cursors():
    grid, variance = link.isi_distribution([0.010, -0.005, 1e-6], resolution=1e-3)
    values = (np.arange(grid.size) - grid.size // 2) * 1e-3
    assert dict(zip(np.round(values[grid > 0] * 1e3).astype(int), grid[grid > 0])) == {-15: 0.25, -5: 0.25, 5: 0.25, 15: 0.25}
    assert variance == pytest.approx(1e-12)


def test_gaussian_tail_at_the_target_rate():
    assert link.gaussian_tail(7.034 * 1.5e-3, 1.5e-3) == pytest.approx(1e-12, rel=0.02)
    assert link.gaussian_tail(0.0, 1.0) == pytest.approx(0.5)


def test_bathtub_width_interpolates_in_the_logarithm():
    phases = np.linspace(-0.5, 0.5, 101)
    ber = 10.0 ** (-20 + 40 * phases ** 2)             # 1e-12 where |phase| = sqrt(0.2)
    width, centre = link.bathtub_width(phases, ber)
    assert width == pytest.approx(2 * np.sqrt(0.2), abs=1e-3)
    assert centre == pytest.approx(0.0, abs=1e-3)
    assert link.bathtub_width(phases, np.full(phases.size, 1e-6)) == (0.0, phases[0])


def single_cursor(main=0.1, post=0.0):
    """Parameters whose summer pulse is one raised-cosine bump, with an optional first post-cursor."""
    synthetic = Parameters.synthetic()
    time = np.arange(synthetic.pulses.shape[1]) * UI / PHASES
    pulse = np.zeros_like(time)
    for index, value in ((0, main), (1, post)):
        offset = time - 1e-9 - index * UI
        pulse += value * np.where(np.abs(offset) < UI, np.cos(np.pi * offset / (2 * UI)) ** 2, 0)
    return dataclasses.replace(synthetic, pulses=np.tile(pulse, (8, 1)), residuals=np.zeros((8, time.size)),
                               offsets=np.zeros((2, 16)))


def expected_width(main, sigma, jitter, residual):
    """Bathtub width of one bump by direct integration over the jitter, every slicer residual off its centre.

    A one is lost below the threshold and a zero above it, so the residual costs the ones and
    helps the zeros.
    """
    from scipy.special import erfc

    def rate(phase):
        own, next_ = main * np.cos(np.pi * phase / 2) ** 2, main * np.sin(np.pi * np.abs(phase) / 2) ** 2
        tail = lambda margin: 0.5 * erfc(margin / (sigma * np.sqrt(2)))
        return sum(0.25 * tail(own + side * next_ - sign * residual) for side in (1, -1) for sign in (1, -1))

    moves = np.linspace(-8, 8, 801) * jitter / UI
    weights = np.exp(-0.5 * (moves * UI / jitter) ** 2)
    phases = np.linspace(0, 0.7, 7001)
    total = np.array([np.sum(weights * rate(np.clip(phase + moves, -1, 1))) / np.sum(weights) for phase in phases])
    return 2 * phases[np.argmax(total > 1e-12)]


def test_single_cursor_bathtub_has_the_known_width():
    # early samples see the previous bit's tail, which a small h1 would take, so h1 is held at 0
    parameters = single_cursor()
    bathtub = link.choose(parameters, h1_limit=0)
    assert (bathtub.h1_code, bathtub.h2_code) == (0, 0)
    assert bathtub.margin_ui == pytest.approx(expected_width(0.1, 1.5e-3, 0.5e-12, link.RESIDUAL_LIMIT), abs=0.01)
    assert bathtub.centre_ui == pytest.approx(0.0, abs=0.01)
    assert bathtub.sample_time == pytest.approx(1e-9, abs=0.5e-12)
    # a 0.25 ps jitter widens it, a 3 mV noise narrows it
    assert link.choose(parameters, jitter=0.25e-12, h1_limit=0).margin_ui > bathtub.margin_ui + 0.01
    assert link.choose(parameters, noise=3e-3, h1_limit=0).margin_ui < bathtub.margin_ui - 0.01


def test_h1_follows_the_post_cursor():
    # A 40 mV post-cursor bump falls to 23 mV at the eye's edges, where the width is decided,
    # so the widest bathtub takes h1 between the two. A DAC step twice as large halves the code.
    parameters = single_cursor(post=0.040)
    bathtub = link.choose(parameters)
    assert 20e-3 <= bathtub.h1_code * parameters.dac_step <= 40e-3
    assert bathtub.margin_ui > link.choose(parameters, h1_limit=0).margin_ui + 0.1
    coarse = link.choose(dataclasses.replace(parameters, dac_step=8e-3))
    assert abs(coarse.h1_code - bathtub.h1_code / 2) <= 1


# MODEL EYE

def test_model_eye_of_a_single_cursor():
    parameters = dataclasses.replace(single_cursor(), slicer_offsets=np.zeros(7))
    # At a fixed threshold each condition opens from half a UI early, where the bit before
    # is known, to half a UI late, where the next is not: 1 UI centred on the pulse peak.
    # Left free to follow the phase, the opening after a known bit starts a UI early.
    codes = dict(ctle=0, h2=0, fe_trim=0, pi_data=0, thresholds=dict(dp0=0, dn0=0, dp1=0, dn1=0))
    aligned = 1e-9 % UI - 80e-12 % UI
    bits = np.arange(40, 200)
    eye = link.model_eye(parameters, codes, bits, aligned)
    assert eye.height_mv == pytest.approx(200, abs=0.5)
    assert eye.width_ui == pytest.approx(1.0, abs=0.04)
    assert eye.sampling_offset_ui == pytest.approx(0.0, abs=0.02)
    assert eye.free.width_ui == pytest.approx(1.5, abs=0.04)
    assert eye.errors == 0

    # an early clock and a common summer offset that the thresholds follow cost no height
    moved = dataclasses.replace(parameters, offsets=parameters.offsets + 0.028)
    early = link.model_eye(moved, {**codes, "thresholds": dict(dp0=7, dn0=7, dp1=7, dn1=7)}, bits, aligned - 0.1 * UI)
    assert early.height_mv == pytest.approx(200, abs=0.5)
    assert early.sampling_offset_ui == pytest.approx(-0.1, abs=0.02)
    assert early.errors == 0

    # each half is taken at its own slicers' thresholds, so a threshold off its half's centre costs twice its error
    split = dataclasses.replace(parameters, offsets=np.array([[0.028] * 16, [-0.024] * 16]))
    own = dict(dp0=7, dn0=7, dp1=-6, dn1=-6)
    assert link.model_eye(split, {**codes, "thresholds": own}, bits, aligned).height_mv == pytest.approx(200, abs=0.5)
    shared = dict(dp0=7, dn0=7, dp1=7, dn1=7)
    assert link.model_eye(split, {**codes, "thresholds": shared}, bits, aligned).height_mv == pytest.approx(96, abs=0.5)

    # a slicer's own offset moves its threshold
    offset = dataclasses.replace(parameters, slicer_offsets=np.array([0, 0, 0, 0.010, 0, 0, 0]))
    assert link.model_eye(offset, codes, bits, aligned).height_mv == pytest.approx(180, abs=0.5)


# COMMAND LINE AND PLOT

def test_command_line_on_saved_parameters(tmp_path):
    import subprocess
    import sys

    path = tmp_path / "link.json"
    single_cursor(post=0.040).save(path)
    done = subprocess.run([sys.executable, "-m", "model.link", "--parameters", str(path)], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["margin_1e12_optimum_ui"]) > 0.5
    assert "margin_1e12_ui" not in figures        # read at the locked phase only after training
    assert 20 <= float(figures["h1_mv"]) <= 40
    assert float(figures["cursor_0_mv"]) > 80


def test_bathtub_plot_has_a_small_palette(tmp_path):
    from PIL import Image

    from model import plots

    path = plots.bathtub(link.choose(single_cursor(), h1_limit=0), "test", tmp_path / "bathtub.png")
    image = Image.open(path)
    assert image.mode == "P" and len(image.getcolors()) <= 32
    margin = link.lock_margin(single_cursor(), 0, 0, 0, [0.05, 0.02], np.full(4, 2e-3))
    path = plots.bathtub(link.choose(single_cursor(), h1_limit=0), "test", tmp_path / "locked.png", margin=margin)
    assert Image.open(path).mode == "P"


# MARGIN AT THE LOCKED PHASE

def test_the_margin_is_read_either_side_of_the_locked_phase():
    parameters = single_cursor()
    residuals = np.full(4, 2e-3)
    width = expected_width(0.1, 1.5e-3, 0.5e-12, 2e-3)
    centred = link.lock_margin(parameters, 0, 0, 0, [0.0, 0.0], residuals)
    assert centred.left_ui == pytest.approx(width / 2, abs=0.01)
    assert centred.right_ui == pytest.approx(width / 2, abs=0.01)
    assert centred.margin_ui == pytest.approx(width, abs=0.01)

    # locked late by 0.1 UI on the even half and 0.05 UI on the odd: the right side sets the margin
    late = link.lock_margin(parameters, 0, 0, 0, [0.1, 0.05], residuals)
    assert late.left_ui == pytest.approx(width / 2 + 0.05, abs=0.01)
    assert late.right_ui == pytest.approx(width / 2 - 0.1, abs=0.01)
    assert late.margin_ui == pytest.approx(width - 0.2, abs=0.02)
    early = link.lock_margin(parameters, 0, 0, 0, [-0.05, -0.1], residuals)
    assert early.margin_ui == pytest.approx(width - 0.2, abs=0.02)

    # a lock outside the bathtub leaves nothing, and a larger residual narrows it
    assert link.lock_margin(parameters, 0, 0, 0, [0.45, 0.45], residuals).margin_ui == 0
    wider = link.lock_margin(parameters, 0, 0, 0, [0.0, 0.0], np.full(4, 8e-3))
    assert wider.margin_ui == pytest.approx(expected_width(0.1, 1.5e-3, 0.5e-12, 8e-3), abs=0.01)
    assert wider.margin_ui < centred.margin_ui - 0.02
    with pytest.raises(ValueError, match="outside the bathtub"):
        link.lock_margin(parameters, 0, 0, 0, [0.9, 0.0], residuals)
    with pytest.raises(ValueError, match="dn0, dp0, dn1 and dp1"):
        link.lock_margin(parameters, 0, 0, 0, [0.0, 0.0], residuals[:3])


def test_one_slicer_off_its_centre_costs_the_margin():
    parameters = single_cursor()
    both = link.lock_margin(parameters, 0, 0, 0, [0.0, 0.0], [0.0, 0.0, 0.0, 0.0])
    for slicer in range(4):
        residuals = np.zeros(4)
        residuals[slicer] = 0.030
        assert link.lock_margin(parameters, 0, 0, 0, [0.0, 0.0], residuals).margin_ui < both.margin_ui - 0.02
        # the sign does not matter: the ones lose what the zeros gain
        assert link.lock_margin(parameters, 0, 0, 0, [0.0, 0.0], -residuals).margin_ui == pytest.approx(
            link.lock_margin(parameters, 0, 0, 0, [0.0, 0.0], residuals).margin_ui, abs=5e-3)


def test_trimmed_residuals_and_locked_phases_of_the_synthetic_link():
    parameters = Parameters.synthetic()
    # summers at +30 and -25 mV, slicers dp0 +12, dn0 -9, dp1 +6, dn1 -14 mV, 4 mV steps, h1 two codes
    trims = {"dn0": 10, "dp0": 5, "dn1": -3, "dp1": -8}
    residuals = link.trimmed_residuals(parameters, 2, 0, 0, trims)
    assert 1e3 * residuals == pytest.approx([1, 2, -1, -1], abs=1e-9)
    # fe_trim moves both summers by 2 mV a code, and the residuals against them
    assert 1e3 * link.trimmed_residuals(parameters, 2, 0, 3, trims) == pytest.approx([-5, -4, -7, -7], abs=1e-9)
    # dp0's step 10 % large moves it by 10 % of its trim plus h1 (15 codes of 4 mV); dn0 sits at trim - h1 = 0
    steep = dataclasses.replace(parameters, slicer_step_ratios=np.array([1.1, 0.9, 1, 1, 1, 1, 1]))
    moved = link.trimmed_residuals(steep, 10, 0, 0, trims) - link.trimmed_residuals(parameters, 10, 0, 0, trims)
    assert 1e3 * moved == pytest.approx([0, 6, 0, 0], abs=1e-9)

    # the data clock samples the pulse peak at code 23, 0.08 ps early, and half a UI later 16 codes on
    assert link.locked_phases(parameters, 4, 23, 0.0) == pytest.approx([-0.00125] * 2, abs=1e-6)
    assert link.locked_phases(parameters, 4, 39, 0.0) == pytest.approx([0.49875] * 2, abs=1e-6)
    skewed = dataclasses.replace(parameters, odd_skews=np.full(64, 3.125e-12))
    assert link.locked_phases(skewed, 4, 23, 0.0) == pytest.approx([-0.00125, 0.04875], abs=1e-6)


# SETTING WITH THE DFE TAPS CARRYING DATA

def graded_post_cursors(posts, main=0.1):
    """Parameters whose CTLE code k gives one bump with the first post-cursor posts[k]."""
    synthetic = Parameters.synthetic()
    time = np.arange(synthetic.pulses.shape[1]) * UI / PHASES
    pulses = []
    for post in posts:
        pulse = np.zeros_like(time)
        for index, value in ((0, main), (1, post)):
            offset = time - 1e-9 - index * UI
            pulse += value * np.where(np.abs(offset) < UI, np.cos(np.pi * offset / (2 * UI)) ** 2, 0)
        pulses.append(pulse)
    return dataclasses.replace(synthetic, pulses=np.array(pulses), residuals=np.zeros((len(posts), time.size)),
                               offsets=np.zeros((2, 16)))


def test_dfe_setting_takes_the_highest_code_with_enough_post_cursor():
    parameters = graded_post_cursors([0.040 - 0.006 * code for code in range(8)])
    bathtub = link.dfe_setting(parameters, trained_code=7)
    assert bathtub.code == 3
    assert link.post_cursor(parameters, bathtub) == pytest.approx(0.022, abs=1.5e-3)
    assert link.post_cursor(parameters, bathtub, 0) == pytest.approx(0.1, abs=3e-3)
    assert bathtub.h1_code > 0
    # never the trained code itself, and never a code above it
    assert link.dfe_setting(parameters, trained_code=2).code == 1


def test_dfe_setting_fails_when_no_code_leaves_enough():
    parameters = graded_post_cursors([0.015] * 8)
    with pytest.raises(ValueError, match="20 mV"):
        link.dfe_setting(parameters, trained_code=7)
