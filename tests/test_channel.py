import re

import numpy as np
import pytest

from model import channel

UI = channel.UI
NUMBER = re.compile(r"(?<=[\s=])[-+]?\d+\.?\d*(?:e[-+]?\d+)?(?=\s|$)", re.MULTILINE)


@pytest.fixture(scope="module")
def network(tmp_path_factory):
    return channel.sparameters(tmp_path_factory.mktemp("sparameters"))


@pytest.fixture(scope="module")
def pulse(tmp_path_factory):
    return channel.channel_pulse(tmp_path_factory.mktemp("channel_pulse"))


def compare(time, response, expected):
    """Peak error, and RMS and largest differences from 5 UI before to 40 UI after the peak, all over the peak."""
    peak = np.max(expected)
    window = np.abs(time - time[np.argmax(expected)] - 17.5 * UI) <= 22.5 * UI
    difference = (response - expected)[window]
    return (np.max(response) - peak) / peak, np.sqrt(np.mean(difference**2)) / peak, np.max(np.abs(difference)) / peak


def test_deck_is_current():
    # values may differ in the last digit where another BLAS build steers the fit
    written, generated = channel.DECK.read_text(), channel.deck_text()
    assert NUMBER.sub("#", written) == NUMBER.sub("#", generated), "benches/channel.sp is stale, run python3 -m model.channel"
    assert np.allclose([float(value) for value in NUMBER.findall(written)],
                       [float(value) for value in NUMBER.findall(generated)], rtol=1e-3, atol=0)


def test_loss_at_nyquist(network):
    loss = channel.loss_at(network)
    assert abs(loss - 14.0) <= 0.3, f"differential loss at 8 GHz is {loss:.2f} dB"


def test_transient_pulse_matches_s21(network, pulse):
    time, transient = pulse
    expected = channel.fft_pulse(network, time)
    peak_error, rms, largest = compare(time, transient, expected)
    assert abs(peak_error) <= 0.01, f"peak differs by {peak_error:.2%}"
    assert rms <= 0.003, f"RMS difference is {rms:.3%} of the peak"
    assert largest <= 0.01, f"largest difference is {largest:.2%} of the peak"
    assert abs(time[np.argmax(transient)] - time[np.argmax(expected)]) <= 0.5e-12

    # a 2 ps shift must break the RMS bound
    shifted = np.interp(time - 2e-12, time, expected)
    assert compare(time, shifted, expected)[1] > 0.003, "the RMS bound would not catch a 2 ps shift"


def test_ladder_stands_for_distributed_line(network, pulse):
    time, _ = pulse
    ladder = channel.fft_pulse(network, time)
    distributed = channel.fft_pulse(channel.reference_network(network.f), time)
    peak_error, rms, largest = compare(time, ladder, distributed)
    assert abs(peak_error) <= 0.01 and rms <= 0.003 and largest <= 0.01, \
        f"ladder against distributed line: peak {peak_error:.2%}, RMS {rms:.3%}, largest {largest:.2%}"


def test_pads_at_receiver(pulse, tmp_path):
    # the 150 fF pads at either end cost a few percent of the main cursor and move it by a few ps
    time, bare = pulse
    pad_time, padded = channel.pulse_response(tmp_path, "tt")
    assert (tmp_path / "pad_pulse.sp").is_file()
    assert np.allclose(pad_time, time)
    assert np.max(np.abs(padded[time < 2e-9])) < 1e-4, "signal at the pads before the channel delay"
    assert 0.93 <= np.max(padded) / np.max(bare) <= 1.0
    assert abs(time[np.argmax(padded)] - time[np.argmax(bare)]) <= 12e-12


def test_a_failed_run_raises(tmp_path):
    # a deck that ngspice cannot read must not leave an old result standing
    (tmp_path / "pulse.txt").write_text("0 0\n1e-9 1\n")
    with pytest.raises(RuntimeError):
        channel.transient("broken", "broken deck\n$HEADER\nxmissing a b no_such_subckt\n.tran 1p 10p\n.end\n", tmp_path)
