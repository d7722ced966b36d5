import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from model import corners, prbs, raw  # noqa: E402


def test_threshold_code_is_sign_magnitude():
    assert lane.threshold_bits(8) == [0, 0, 0, 0, 0, 1, 0]
    assert lane.threshold_bits(-8) == [1, 0, 0, 0, 0, 1, 0]
    assert lane.threshold_bits(252) == [0, 1, 1, 1, 1, 1, 1]
    assert lane.threshold_bits(-4) == [1, 0, 0, 0, 0, 0, 1]
    with pytest.raises(lane.LaneError):
        lane.threshold_bits(256)


def test_binary_code_puts_the_top_bit_first():
    assert lane.binary_bits(6, 3) == [1, 1, 0]
    assert lane.binary_bits(1, 4) == [0, 0, 0, 1]
    with pytest.raises(lane.LaneError):
        lane.binary_bits(8, 3)


def test_every_register_bit_is_a_lane_port_and_the_deck_drives_it_once():
    setting = lane.settings()
    bits = lane.register_bits(setting["codes"])
    ports = lane.lane_ports()
    assert len(ports) == len(set(ports)) == 116
    assert set(bits) <= set(ports)
    assert bits["pi_data4"] == (setting["codes"]["pi_data"] >> 4) & 1
    text = lane.deck(setting, corners.header("tt"), "cells.spice")
    for port in bits:
        assert text.count(f"\nrbit_{port} {port} ") == 1


def test_offset_trim_is_sign_magnitude():
    codes = {**lane.settings()["codes"], "fe_trim": -5, "cal_sign": 1}
    bits = lane.register_bits(codes)
    assert [bits[f"fe_trim{bit}"] for bit in range(6, -1, -1)] == [1, 0, 0, 0, 1, 0, 1]
    assert bits["cal_sign"] == 1
    with pytest.raises(lane.LaneError):
        lane.register_bits({**codes, "fe_trim": 64})


def test_decisions_are_aligned_to_the_sent_sequence():
    sent = prbs.sequence(7, 200)
    received = sent[37:37 + 150]
    assert np.array_equal(lane._aligned(received), received)
    with pytest.raises(ValueError):
        lane._aligned(np.full(150, 2, dtype=np.uint8))


def test_unrolled_decisions_use_the_previous_decision():
    times = np.arange(0, 10) * 1.0
    wave = np.array([0.1, 0.03, -0.03, -0.1, 0.03, 0.03, -0.03, 0.1, -0.1, 0.0])
    instants = times[:9]
    # with h1 = 50 mV, +30 mV after a 1 reads 0 and -30 mV after a 0 reads 1
    decided = lane._decide(times, [(wave, instants)], instants, 0.05)
    assert decided.tolist() == [1, 0, 1, 0, 1, 0, 1, 1, 0]


def test_a_missing_raw_file_fails():
    with pytest.raises(raw.RawError):
        lane.measure_lane(lane.settings(), ROOT / "build" / "no_such_lane.raw", 0.7)
