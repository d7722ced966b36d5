import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from model import corners, mismatch, raw  # noqa: E402
from model.lane_model import Parameters  # noqa: E402

# rx_core's port values: thresholds and fe_trim sign-magnitude, interpolator codes Gray
CODES = {"ctle_code": 5, "h2_code": 9, "thr_dp0": 12, "thr_dn0": 64 + 10, "thr_dp1": 3, "thr_dn1": 64 + 20,
         "thr_e0": 0, "thr_e1": 64 + 1, "thr_mon": 7, "fe_trim": 64 + 5, "pi_data": 0b010011, "pi_edge": 0b110110,
         "pi_mon": 0b010011, "sel_force": 0, "cal_en": 0, "cal_sign": 1, "mon_edge": 0}


def test_binary_code_puts_the_top_bit_first():
    assert lane.binary_bits(6, 3) == [1, 1, 0]
    assert lane.binary_bits(1, 4) == [0, 0, 0, 1]
    with pytest.raises(lane.LaneError):
        lane.binary_bits(8, 3)


def test_register_bits_follow_the_port_values():
    bits = lane.register_bits(CODES)
    assert [bits[f"fe_trim{bit}"] for bit in range(6, -1, -1)] == [1, 0, 0, 0, 1, 0, 1]
    assert [bits[f"thr_dn0_{bit}"] for bit in range(6, -1, -1)] == [1, 0, 0, 1, 0, 1, 0]
    assert [bits[f"pi_edge{bit}"] for bit in range(5, -1, -1)] == [1, 1, 0, 1, 1, 0]
    assert bits["cal_sign"] == 1 and bits["cal_en"] == 0
    with pytest.raises(lane.LaneError):
        lane.register_bits({**CODES, "thr_dp0": 128})


def test_every_register_bit_is_a_lane_port_and_the_deck_drives_it_once():
    bits = lane.register_bits(CODES)
    ports = lane.lane_ports()
    assert len(ports) == len(set(ports)) == 116
    assert set(bits) <= set(ports)
    text = lane.deck(lane.settings(), corners.header("tt"), CODES, ["lane_seeded.spice"], "rx_lane__m0")
    for port in bits:
        assert text.count(f"\nrbit_{port} {port} ") == 1
    assert "rx_lane__m0 dfe_wire=0.30f\n" in text
    with pytest.raises(lane.LaneError):
        lane.deck(lane.settings(), corners.header("tt"), {key: value for key, value in CODES.items() if key != "fe_trim"},
                  ["lane_seeded.spice"], "rx_lane__m0")


def test_the_lane_takes_the_wire_view(monkeypatch):
    monkeypatch.setenv("RX_WIRE_VIEW", "1x")
    text = lane.deck(lane.settings(), corners.header("tt"), CODES, ["lane_seeded.spice"], "rx_lane__m0")
    assert "rx_lane__m0 dfe_wire=0.15f\n" in text
    monkeypatch.setenv("RX_WIRE_VIEW", "2x")
    with pytest.raises(SystemExit):
        lane.deck(lane.settings(), corners.header("tt"), CODES, ["lane_seeded.spice"], "rx_lane__m0")


def test_the_seeded_lane_shifts_every_device(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in lane.CELLS))
    path, subcircuit = lane.seeded_lane(netlist, tmp_path)
    text = path.read_text()
    devices = [line for line in text.split("\n") if line.startswith(("N", "n"))]
    assert subcircuit.startswith("rx_lane__m")
    assert len(devices) > 2000 and all("delvtrand=" in line for line in devices)
    shift = mismatch.draw(mismatch.LANE_SEED, "xlane.xdp0.n2")
    assert f"delvtrand={shift:.6g}" in text


def test_unrolled_decisions_use_each_half_and_the_previous_decision():
    times = np.arange(0, 10) * 1.0
    wave = np.array([0.1, 0.03, -0.03, -0.1, 0.03, 0.03, -0.03, 0.1, -0.1, 0.0])
    even, odd = times[0:9:2], times[1:9:2]
    # +-50 mV on the even half, +-20 mV on the odd half
    decided = lane.decide(times, [(wave, even), (wave, odd)], times[:9], [(0.05, -0.05), (0.02, -0.02)])
    assert decided.tolist() == [1, 1, 0, 0, 1, 1, 0, 1, 0]


def test_late_share_counts_edge_samples_that_took_the_new_bit():
    data = np.array([[0, 1, 1, 0, 0, 1, 0, 1]])
    late = np.array([[1, 1, 0, 0, 1, 0, 1, 0]])
    early = np.array([[0, 1, 1, 0, 0, 1, 0, 0]])
    assert lane.late_share(data, late) == 1.0
    assert lane.late_share(data, early) == 0.0
    with pytest.raises(lane.LaneError):
        lane.late_share(np.zeros((1, 8), dtype=int), late)


def test_only_the_clocked_nodes_start_from_the_unshifted_lane():
    for node in ("xlane.xpi_d.mix", "xlane.clk_d", "xlane.xdm_de.a1", "xlane.xdp0.op", "xlane.d_even", "dout3"):
        assert lane.CLOCKED.search(node)
    for node in ("xlane.sump_e", "xlane.xgain.tail", "xlane.vbn", "xsupply.site4", "vdd_rx", "padp"):
        assert not lane.CLOCKED.search(node)


def test_far_end_delay_is_taken_against_the_first_cki_crossing():
    parameters = Parameters.synthetic()
    parameters.clock_source_lag = 20e-12
    setting = {"timing": {"tx_start_ns": 0.05, "clock_start_ns": 2.0}}
    assert lane.far_end_delay(setting, parameters) == pytest.approx(-1.97e-9)


def test_a_missing_raw_file_fails():
    with pytest.raises(raw.RawError):
        lane.measure_lane(lane.settings(), ROOT / "build" / "no_such_lane.raw", 0.7, CODES, Parameters.synthetic())


def test_the_gearbox_holds_a_word_six_clk_2g_cycles_after_its_first_chunk_is_captured(tmp_path):
    assert lane.gearbox_delay(tmp_path) == pytest.approx(3e-9)
