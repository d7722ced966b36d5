import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import link, prbs, run
from model.link import UI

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
    ctle = link.pole_zero(0.5, zeros=[2e9], poles=[10e9, 30e9])
    assert abs(ctle(2e9)) == pytest.approx(0.5 * np.sqrt(2) / np.sqrt(1.04 * (1 + 1 / 225)))
    assert abs(ctle(0.0)) == pytest.approx(0.5)
    pole = link.pole_zero(2.0, poles=[10e9])
    assert abs(pole(10e9)) == pytest.approx(2 / np.sqrt(2))
    assert np.angle(pole(10e9)) == pytest.approx(-np.pi / 4)


def test_filtered_pulse_is_a_causal_rc_response():
    tau = 1 / (2 * np.pi * 10e9)
    time = np.arange(0, 2e-9, STEP)
    pulse = np.where((time >= 0.2e-9) & (time < 1.2e-9), 1.0, 0.0)
    output = link.filtered_pulse(pulse, STEP, link.pole_zero(1.0, poles=[10e9]))[:time.size]

    # a sampled edge acts half a step before its first sample
    after = np.clip(time - 0.2e-9 + STEP / 2, 0, None)
    expected = np.where(after < 1e-9, 1 - np.exp(-after / tau), (np.exp(1e-9 / tau) - 1) * np.exp(-after / tau))
    assert np.max(np.abs(output - expected)) < 5e-3
    assert np.max(np.abs(output[time < 0.19e-9])) < 1e-3


def test_table_from_ngspice_wrdata(tmp_path):
    run.run(ROOT / "tests" / "cases" / "table_rc.sp", "tt", folder=tmp_path)
    frequencies, values = link.read_table(tmp_path / "table.dat")
    corner = 1 / (2 * np.pi * 1e3 * 100e-15)
    assert frequencies[0] == pytest.approx(10e6) and frequencies[-1] == pytest.approx(40e9)
    assert np.allclose(values, 1 / (1 + 1j * frequencies / corner), rtol=1e-6, atol=1e-9)

    transfer = link.table(tmp_path / "table.dat")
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
    output = link.filtered_pulse(pulse, STEP, link.table(tmp_path / "delay.dat"))
    assert (np.argmax(output) - np.argmax(pulse)) * STEP == pytest.approx(delay, abs=1.5e-12)
    assert output.max() == pytest.approx(pulse.max(), rel=0.01)


def test_table_rejects_a_bad_file(tmp_path):
    (tmp_path / "bad.dat").write_text("frequency h h\n1e7 1 0\n2e7 x 0\n")
    with pytest.raises(ValueError, match="text among the numbers"):
        link.read_table(tmp_path / "bad.dat")
    (tmp_path / "short.dat").write_text("1e7 1\n2e7 1\n")
    with pytest.raises(ValueError, match="frequency, real and imaginary"):
        link.read_table(tmp_path / "short.dat")


# DFE

def test_run_bits_needs_the_right_taps():
    sent = prbs.sequence(7, 254)
    symbols = 2.0 * sent - 1
    inputs = 0.1 * symbols + 0.12 * np.roll(symbols, 1) + 0.06 * np.roll(symbols, 2)
    assert np.array_equal(link.run_bits(inputs, sent, 0.12, 0.06), sent)
    assert np.count_nonzero(link.run_bits(inputs, sent, -0.12, 0.06) != sent) > 20
    assert np.count_nonzero(link.run_bits(inputs, sent, 0.12, -0.06) != sent) > 20


# OPTIMISER

@pytest.mark.parametrize("flat_code", [0, 1])
def test_optimise_finds_the_known_taps(flat_code):
    transfers = [link.pole_zero(1.0, poles=[3e9])]
    transfers.insert(flat_code, flat)
    setting = link.optimise(synthetic_pulse(), STEP, transfers)

    assert setting.code == flat_code
    assert abs(setting.h1 - CURSORS[1]) <= link.H1_STEP
    assert abs(setting.h2 - CURSORS[2]) <= 4e-3
    assert abs(setting.sample_time - PEAK) <= UI / 32
    for index, value in CURSORS.items():
        assert setting.cursors[index] == pytest.approx(value, abs=2e-3)

    # the main cursor less the pre-cursor, tap 3 and the threshold and h2 steps, on both sides
    assert setting.eye.height_mv == pytest.approx(2 * (200 - 20 - 5 - 2 - 2), abs=4)
    assert 0.8 < setting.eye.width_ui < 1.0
    assert (setting.bits, setting.errors) == (254, 0)


def test_optimise_counts_errors_of_a_closed_eye():
    cursors = {0: 0.05, 1: 0.03, 2: 0.02, 3: 0.06, 4: -0.05}
    setting = link.optimise(synthetic_pulse(cursors), STEP, [flat])
    assert setting.eye.height_mv < 0
    assert setting.errors > 0


def test_command_line(tmp_path):
    time = np.arange(0, 3e-9, STEP)
    np.savetxt(tmp_path / "pulse.dat", np.column_stack([time, synthetic_pulse()]))
    frequencies = np.logspace(7, np.log10(500e9), 200)
    for code, response in enumerate([np.ones(frequencies.size), 1 / (1 + 1j * frequencies / 3e9)]):
        np.savetxt(tmp_path / f"front_code{code}.dat", np.column_stack([frequencies, response.real, response.imag]))

    done = subprocess.run([sys.executable, "-m", "model.link", "--pulse", str(tmp_path / "pulse.dat"),
                           "--ctle", str(tmp_path / "front_code0.dat"), str(tmp_path / "front_code1.dat")],
                          cwd=ROOT, capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["ctle_code"] == "0"
    assert abs(float(figures["h1_mv"]) - 82) <= 4
    assert abs(float(figures["cursor_2_mv"]) - 30) <= 2
    assert figures["errors"] == "0"


def test_a_late_clkb_costs_odd_bits():
    setting = link.optimise(synthetic_pulse(), STEP, [flat], clkb_skew_ui=0.6)
    assert setting.errors > 0


def test_pulse_file_keeps_its_time_origin(tmp_path):
    # a file that starts before the bit must give the same sampling instant as one that starts at it
    time = np.arange(0, 3e-9, STEP)
    pulse = synthetic_pulse()
    early = np.arange(-100e-12, 0, STEP)
    for name, times, values in (("at_zero", time, pulse), ("early", np.concatenate([early, time]),
                                                           np.concatenate([np.zeros(early.size), pulse]))):
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack([times, values]))
    at_zero, step = link.read_pulse(tmp_path / "at_zero.txt")
    shifted, _ = link.read_pulse(tmp_path / "early.txt")
    assert step == pytest.approx(STEP)
    assert time[np.argmax(at_zero)] == pytest.approx(PEAK, abs=STEP)
    assert time[np.argmax(shifted)] == pytest.approx(PEAK, abs=STEP)
