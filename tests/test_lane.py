import sys
from pathlib import Path

import dataclasses

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from model import corners, mismatch, raw  # noqa: E402
from model.constants import UI  # noqa: E402
from model.lane_model import PHASES, Parameters  # noqa: E402

# rx_core's port values: thresholds and fe_trim sign-magnitude, interpolator codes Gray
CODES = {"ctle_code": 5, "h2_code": 9, "thr_dp0": 12, "thr_dn0": 64 + 10, "thr_dp1": 3, "thr_dn1": 64 + 20,
         "thr_e0": 0, "thr_e1": 64 + 1, "thr_mon": 7, "fe_trim": 64 + 5, "pi_data": 0b010011, "pi_edge": 0b110110,
         "pi_mon": 0b010011, "sel_force": 0, "cal_en": 0, "cal_sign": 1, "mon_edge": 0}
SETTING = lane.settings(Parameters.synthetic(), 4)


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
    text = lane.deck(SETTING, corners.header("tt"), CODES, ["lane_seeded.spice"], "rx_lane__m0")
    for port in bits:
        assert text.count(f"\nrbit_{port} {port} ") == 1
    assert "rx_lane__m0 dfe_wire=0.30f\n" in text
    with pytest.raises(lane.LaneError):
        lane.deck(SETTING, corners.header("tt"), {key: value for key, value in CODES.items() if key != "fe_trim"},
                  ["lane_seeded.spice"], "rx_lane__m0")


def test_the_lane_takes_the_wire_view(monkeypatch):
    monkeypatch.setenv("RX_WIRE_VIEW", "1x")
    text = lane.deck(SETTING, corners.header("tt"), CODES, ["lane_seeded.spice"], "rx_lane__m0")
    assert "rx_lane__m0 dfe_wire=0.15f\n" in text
    monkeypatch.setenv("RX_WIRE_VIEW", "2x")
    with pytest.raises(SystemExit):
        lane.deck(SETTING, corners.header("tt"), CODES, ["lane_seeded.spice"], "rx_lane__m0")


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
        lane.measure_lane(SETTING, ROOT / "build" / "no_such_lane.raw", 0.7, CODES, Parameters.synthetic())


def test_the_gearbox_holds_a_word_six_clk_2g_cycles_after_its_first_chunk_is_captured(tmp_path):
    assert lane.gearbox_delay(tmp_path) == pytest.approx(3e-9)


# CHANNEL WINDOWS

def with_tail(parameters, size, time_constant_ui):
    """The synthetic pulses with an exponential tail after the peak, size volts a UI after it."""
    pulses = parameters.pulses.copy()
    for code in range(8):
        peak = int(np.argmax(pulses[code]))
        after = np.arange(pulses.shape[1] - peak) / PHASES
        pulses[code, peak:] += np.where(after >= 1, size * np.exp(-(after - 1) / time_constant_ui), 0.0)
    return dataclasses.replace(parameters, pulses=pulses)


def test_the_windows_follow_the_synthetic_channel():
    # peak 1.0 ns after the bit leaves the source, cursors to h3 = 5 mV of a 150 mV peak
    windows = lane.channel_windows(Parameters.synthetic(), 4)
    assert windows["arrival_s"] == pytest.approx(1.0e-9, abs=1e-13)
    assert windows["tail_bits"] == 3
    # so short a channel leaves the reset and the divider start, with the lead-in after them
    timing = SETTING["timing"]
    assert lane.count_start(SETTING) == pytest.approx((timing["reset_release_ns"] + 1) * 1e-9 + timing["lead_in_bits"] * UI)
    assert lane.count_start(SETTING) > 0.05e-9 + 16 * UI + 1.0e-9 + lane.CAPTURE_LATENCY


def test_a_late_peak_moves_the_count_and_the_peak_search():
    late = dataclasses.replace(Parameters.synthetic(), start=5.0e-9)
    setting = lane.settings(late, 4)
    assert setting["channel"]["arrival_s"] == pytest.approx(6.0e-9, abs=1e-13)
    assert lane.count_start(setting) == pytest.approx(0.05e-9 + 6.0e-9 + setting["timing"]["lead_in_bits"] * UI
                                                      + lane.CAPTURE_LATENCY, abs=1e-13)
    assert lane.stop_time(setting) - lane.count_start(setting) == pytest.approx(
        lane.stop_time(SETTING) - lane.count_start(SETTING))
    with pytest.raises(lane.LaneError, match="beyond the lane bench's 12 ns"):
        lane.channel_windows(dataclasses.replace(Parameters.synthetic(), start=11.5e-9), 4)


def test_a_slow_tail_lengthens_the_lead_in():
    # 10 mV a UI after the peak, falling by e every 8 UI: 1 % of the 150 mV peak lasts to 16 UI
    slow = with_tail(Parameters.synthetic(), 0.010, 8.0)
    windows = lane.channel_windows(slow, 4)
    assert windows["tail_bits"] == 16
    longer = with_tail(Parameters.synthetic(), 0.010, 11.0)
    assert lane.channel_windows(longer, 4)["tail_bits"] == 21
    # the first counted word then holds bits sent 21 UI after the first, captured within the capture latency
    setting = lane.settings(dataclasses.replace(longer, start=3.0e-9), 4)
    assert lane.count_start(setting) == pytest.approx(0.05e-9 + 21 * UI + 4.0e-9 + lane.CAPTURE_LATENCY)
    # a tail that reaches the end of the characterised pulse, or the bench's bound, stops the bench
    with pytest.raises(lane.LaneError, match="end of its characterisation|beyond the lane bench"):
        lane.channel_windows(with_tail(Parameters.synthetic(), 0.010, 40.0), 4)
    with pytest.raises(lane.LaneError, match="no positive peak"):
        lane.channel_windows(dataclasses.replace(Parameters.synthetic(), pulses=-Parameters.synthetic().pulses), 4)


def test_a_setting_without_channel_windows_fails():
    with pytest.raises(lane.LaneError, match="no channel windows"):
        lane.count_start(lane.settings())


# TIME STEP

def test_the_largest_step_follows_the_process():
    assert lane.settings(corner="tt")["timing"]["max_step_ps"] == 2.0
    assert lane.settings(corner="ss")["timing"]["max_step_ps"] == 2.0
    assert lane.settings(corner="ff")["timing"]["max_step_ps"] == 1.5
    text = lane.deck({**lane.settings(corner="ff"), "channel": SETTING["channel"]}, corners.header("ff"), CODES,
                     ["lane_seeded.spice"], "rx_lane__m0")
    assert " 0 1.5p\n" in text


def test_a_collapsed_time_step_runs_once_more_at_the_careful_step(monkeypatch, tmp_path):
    decks = []

    def fake(folder, text, minutes, name):
        decks.append(text)
        (folder / f"{name}.log").write_text("run")
        if len(decks) == 1:
            trouble = lane.TimestepTrouble("doAnalyses: TRAN:  Timestep too small")
            trouble.cpu_seconds = 150.0
            raise trouble
        return 800.0
    monkeypatch.setattr(lane, "_run_ngspice", fake)
    text = "* lane\n.tran 0.5p 1.305e-08 0 1.5p\n.control\nrun\n.endc\n"
    assert lane.run_ngspice(tmp_path, text, 10, careful_step_ps=1.0) == 950.0
    assert decks[1] == text.replace(" 0 1.5p\n", " 0 1.0p\n")
    assert (tmp_path / "lane_collapsed.log").exists()

    # without a careful step, or on another failure, the run fails
    decks.clear()
    with pytest.raises(lane.TimestepTrouble):
        lane.run_ngspice(tmp_path, text, 10)
    monkeypatch.setattr(lane, "_run_ngspice", lambda *arguments: (_ for _ in ()).throw(lane.LaneError("exit 1")))
    with pytest.raises(lane.LaneError, match="exit 1"):
        lane.run_ngspice(tmp_path, text, 10, careful_step_ps=1.0)


def test_a_lane_that_never_trains_reports_the_whole_wait(monkeypatch):
    monkeypatch.setattr(lane.link, "figures", lambda parameters, bathtub: {})
    figures = lane.model_figures(Parameters.synthetic(), None, {"failure": "no lock"}, SETTING)
    assert figures["training_ready"] == 0
    assert figures["training_time_us"] == pytest.approx(20.0)
