import re

import numpy as np
import pytest

from model import corners, prbs, run, tx

PATTERN = [1, 0, 0, 1, 1, 0, 1, 0]
DELAY = 100e-12


def waveform(line, time):
    values = [float(value) for value in re.findall(r"[-+]?\d+\.?\d*(?:e[-+]?\d+)?", line.split("(", 1)[1])]
    return np.interp(time, np.array(values[0::2]) * 1e-12, values[1::2])


def test_levels_and_bit_order():
    plus, minus = tx.pwl_lines(PATTERN, DELAY)
    assert plus.startswith("vtxp txp 0 pwl(") and minus.startswith("vtxn txn 0 pwl(")
    centres = DELAY + (np.arange(len(PATTERN)) + 0.5) * tx.UI
    expected = np.where(PATTERN, 0.4, -0.4)
    assert np.allclose(waveform(plus, centres), expected)
    assert np.allclose(waveform(minus, centres), -expected)


def test_edge_is_linear_15ps():
    plus, _ = tx.pwl_lines(PATTERN, DELAY)
    boundary = DELAY + tx.UI  # first change, 1 to 0
    time = np.arange(boundary - 30e-12, boundary + 30e-12, 0.01e-12)
    value = waveform(plus, time)
    eighty, twenty = time[np.argmax(value <= 0.24)], time[np.argmax(value <= -0.24)]
    assert twenty - eighty == pytest.approx(15e-12, abs=0.02e-12)
    assert time[np.argmax(value <= 0)] == pytest.approx(boundary, abs=0.02e-12)


def test_prbs7_from_named_state():
    bits = tx.pattern(254, 7, "ALL_ONES_7")
    assert np.array_equal(bits, prbs.sequence(7, 254, prbs.ALL_ONES_7))
    assert np.array_equal(bits[:127], bits[127:]) and bits[:127].sum() == 64


@pytest.mark.parametrize("order, start, message", [(7, "ALL_ONES_31", "does not fit PRBS7"),
                                                    (7, "ALL_ZEROS_7", "no PRBS start state"),
                                                    (15, "ALL_ONES_7", "PRBS15 is not supported")])
def test_bad_start_or_order(order, start, message):
    with pytest.raises(ValueError, match=message):
        tx.pattern(16, order, start)


def test_launch_into_matched_load(tmp_path):
    bits = [1] * 8 + [0] * 8
    deck = tmp_path / "tx_launch.sp"
    deck.write_text("\n".join(["bench transmitter into a matched load",
                               f'.include "{corners.ROOT / "benches" / "tx.sp"}"',
                               *tx.pwl_lines(bits, DELAY, nodes=("srcp", "srcn")),
                               "xtx srcp srcn linep linen 0 tx",
                               "rlp linep 0 50",
                               "rln linen 0 50",
                               ".tran 0.25p 1.2n 0 0.25p",
                               f".meas tran high find par('v(linep)-v(linen)') at={DELAY + 7.5 * tx.UI:g}",
                               f".meas tran low find par('v(linep)-v(linen)') at={DELAY + 15.5 * tx.UI:g}",
                               ".end", ""]))
    log, _ = run.run(deck, "tt", folder=tmp_path)
    figures = run.figures(log)
    assert figures["high"] == pytest.approx(0.4, abs=0.004)
    assert figures["low"] == pytest.approx(-0.4, abs=0.004)
