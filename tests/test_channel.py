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
    # the backplane's echo reaches the pads near 8 ns, so the pad pulse runs on until it has died out
    assert pad_time[-1] > 15e-9 and channel.died_out(pad_time, padded)
    assert np.allclose(pad_time[:time.size], time)
    padded = padded[:time.size]
    assert np.max(np.abs(padded[time < 2e-9])) < 1e-4, "signal at the pads before the channel delay"
    assert 0.93 <= np.max(padded) / np.max(bare) <= 1.0
    assert abs(time[np.argmax(padded)] - time[np.argmax(bare)]) <= 12e-12


def test_a_failed_run_raises(tmp_path):
    # a deck that ngspice cannot read must not leave an old result standing
    (tmp_path / "pulse.txt").write_text("0 0\n1e-9 1\n")
    with pytest.raises(RuntimeError):
        channel.transient("broken", "broken deck\n$HEADER\nxmissing a b no_such_subckt\n.tran 1p 10p\n.end\n", tmp_path)


# SPAN OF THE PAD PULSE

def synthetic_pulse(time, peak, tail_time_constant):
    """A 0.2 V bump at peak with an exponential tail of 20 mV after it."""
    bump = 0.2 * np.exp(-0.5 * ((time - peak) / 15e-12) ** 2)
    tail = np.where(time > peak, 0.02 * np.exp(-(time - peak) / tail_time_constant), 0.0)
    return bump + tail


def following(monkeypatch, peak, tail_time_constant):
    spans = []

    def fake(name, body, folder, corner="tt", header=None, netlist=None, span=channel.SPAN):
        assert f" {span:g} 0 " in body
        spans.append(span)
        time = np.arange(0, span, channel.STEP) - channel.LAUNCH
        return time, synthetic_pulse(time, peak, tail_time_constant)
    monkeypatch.setattr(channel, "transient", fake)
    return spans


def test_died_out():
    time = np.arange(0, 8e-9, channel.STEP)
    assert channel.died_out(time, synthetic_pulse(time, 3.4e-9, 0.2e-9))
    assert not channel.died_out(time, synthetic_pulse(time, 3.4e-9, 2e-9))     # 0.5 % of the peak at 6 ns
    assert not channel.died_out(time, synthetic_pulse(time, 7.0e-9, 0.2e-9))   # peak inside the last 2 ns
    assert not channel.died_out(time, np.zeros(time.size))
    with pytest.raises(channel.ChannelError, match="finite"):
        channel.died_out(time, np.where(time > 1e-9, np.nan, 0.0))


def test_the_pad_pulse_follows_a_late_peak(monkeypatch, tmp_path):
    spans = following(monkeypatch, 12e-9, 0.2e-9)
    time, response = channel.pulse_response(tmp_path)
    assert spans == [8e-9, 16e-9]
    assert time[np.argmax(response)] == pytest.approx(12e-9, abs=2 * channel.STEP)


def test_the_pad_pulse_follows_a_slow_tail(monkeypatch, tmp_path):
    # 20 mV falling by e every 2 ns stays above 0.2 % of the 0.22 V peak until 7.7 ns after it
    spans = following(monkeypatch, 3.4e-9, 2e-9)
    time, _ = channel.pulse_response(tmp_path)
    assert spans == [8e-9, 16e-9]
    assert time[-1] > 15e-9


def test_a_pad_pulse_that_never_dies_stops_the_characterisation(monkeypatch, tmp_path):
    spans = following(monkeypatch, 3.4e-9, 100e-9)
    with pytest.raises(channel.ChannelError, match="not died out within 64 ns"):
        channel.pulse_response(tmp_path)
    assert spans == [8e-9, 16e-9, 32e-9, 64e-9]
