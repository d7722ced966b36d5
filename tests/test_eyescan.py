import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import eyescan  # noqa: E402
from model import prbs  # noqa: E402

DATA = prbs.sequence(7, 1024).astype(np.uint8)
CHANNEL = {"arrival_s": 3.4e-9, "tail_bits": 19}
INDICES = np.arange(8, 400)


def monitor_of(data, align, size=480):
    """Monitor stream whose bit j is data bit 2j + align, as a lane with that align gives it."""
    positions = 2 * np.arange(size) + align
    return np.where((positions >= 0) & (positions < data.size), data[np.clip(positions, 0, data.size - 1)], 0)


# COUNTING

@pytest.mark.parametrize("align", [2, -3])
def test_the_right_align_agrees_on_every_bit(align):
    disagreements, compared = eyescan.count_point(DATA, monitor_of(DATA, align), INDICES, align)
    assert disagreements.tolist() == [0, 0]
    previous = DATA[2 * INDICES + align - 1]
    assert compared.tolist() == [int(np.sum(previous == 0)), int(np.sum(previous == 1))]
    assert compared.sum() == INDICES.size


@pytest.mark.parametrize("condition", [0, 1])
def test_a_flipped_monitor_bit_lands_in_its_condition(condition):
    align = 2
    monitor = monitor_of(DATA, align)
    chosen = next(j for j in INDICES if DATA[2 * j + align - 1] == condition)
    monitor[chosen] ^= 1
    disagreements, _ = eyescan.count_point(DATA, monitor, INDICES, align)
    assert disagreements[condition] == 1
    assert disagreements[1 - condition] == 0


def test_flips_in_both_conditions_are_counted_apart():
    align = 0
    monitor = monitor_of(DATA, align)
    after0 = [j for j in INDICES if DATA[2 * j - 1] == 0][:3]
    after1 = [j for j in INDICES if DATA[2 * j - 1] == 1][:5]
    monitor[after0 + after1] ^= 1
    disagreements, _ = eyescan.count_point(DATA, monitor, INDICES, align)
    assert disagreements.tolist() == [3, 5]


def test_a_wrong_align_disagrees_on_about_half_the_bits():
    disagreements, compared = eyescan.count_point(DATA, monitor_of(DATA, 2), INDICES, 4)
    assert 0.3 < disagreements.sum() / compared.sum() < 0.7


# ALIGN SEARCH

@pytest.mark.parametrize("planted", [-6, -1, 0, 3, 6])
def test_the_align_search_finds_the_planted_shift(planted):
    monitor = monitor_of(DATA, planted)
    align, ratios = eyescan.choose_align(DATA, monitor, lambda align: INDICES)
    assert align == planted
    assert ratios[planted] == 0
    assert min(ratio for key, ratio in ratios.items() if key != planted) > 0.3


def test_the_align_search_takes_the_fewest_disagreements_over_a_few_errors():
    monitor = monitor_of(DATA, 3)
    monitor[INDICES[:10]] ^= 1
    align, ratios = eyescan.choose_align(DATA, monitor, lambda align: INDICES)
    assert align == 3
    assert ratios[3] == pytest.approx(10 / INDICES.size)


def test_a_garbled_monitor_finds_no_align():
    noise = np.random.default_rng(7).integers(0, 2, 480)
    with pytest.raises(eyescan.ScanError, match="best align"):
        eyescan.choose_align(DATA, noise, lambda align: INDICES)


def test_a_constant_stream_gives_no_single_align():
    ones = np.ones(1024, dtype=np.uint8)
    with pytest.raises(eyescan.ScanError, match="equally"):
        eyescan.choose_align(ones, np.ones(480, dtype=np.uint8), lambda align: INDICES)


# BROKEN INPUT

def test_garbled_bits_fail():
    garbled = DATA.astype(int)
    garbled[50] = 2
    with pytest.raises(eyescan.ScanError, match="0 and 1"):
        eyescan.count_point(garbled, monitor_of(DATA, 0), INDICES, 0)
    with pytest.raises(eyescan.ScanError, match="0 and 1"):
        eyescan.count_point(DATA, np.array([]), INDICES, 0)


def test_a_short_stream_fails():
    with pytest.raises(eyescan.ScanError, match="outside"):
        eyescan.count_point(DATA[:300], monitor_of(DATA, 0), INDICES, 0)
    with pytest.raises(eyescan.ScanError, match="outside"):
        eyescan.count_point(DATA, monitor_of(DATA, 0, size=100), INDICES, 0)
    with pytest.raises(eyescan.ScanError, match="outside"):
        eyescan.count_point(DATA, monitor_of(DATA, 0), np.arange(0, 10), 0)


def test_an_empty_point_fails():
    with pytest.raises(eyescan.ScanError, match="at least one"):
        eyescan.count_point(DATA, monitor_of(DATA, 0), [], 0)


# POINTS IN TIME

def synthetic_run(align, phase=0):
    """A run of two points: data bits 62.5 ps apart and clear of the word edges, monitor bits matched at align."""
    instants = 1.03125e-9 + np.arange(DATA.size) * 62.5e-12
    return {"record": {"phase": phase, "offsets": [0, 36], "count_words": 2}, "data": DATA,
            "monitor": monitor_of(DATA, align), "instants": instants, "starts": [4e-9, 10e-9]}


def test_each_point_counts_its_own_words_after_the_dwell():
    align = 2
    run = synthetic_run(align)
    # monitor bit j is sampled at 1.03 ns + (2j + 2) x 62.5 ps, so bits 39 to 70 fall in 6 to 10 ns
    # and bits 87 to 118 in 12 to 16 ns
    windows = eyescan.point_windows(eyescan.monitor_instants(run, align), run["starts"])
    assert windows[0].tolist() == list(range(39, 71))
    assert windows[1].tolist() == list(range(87, 119))

    run["monitor"] = run["monitor"].copy()
    run["monitor"][[10, 80, 100]] ^= 1     # before point 0, in the dwell of point 1, counted in point 1
    disagreements, compared = eyescan.phase_counts(run, align)
    assert disagreements.sum(axis=0).tolist() == [0, 1]
    assert compared.sum(axis=0).tolist() == [32, 32]


def test_the_monitor_phase_moves_the_sampling_instants():
    early, late = synthetic_run(0, phase=-24), synthetic_run(0, phase=24)
    difference = eyescan.monitor_instants(late, 0) - eyescan.monitor_instants(early, 0)
    assert np.allclose(difference, 48 * 125e-12 / 64)


# CODES AND SOURCES

def test_threshold_codes_are_sign_magnitude_and_saturate():
    assert eyescan.threshold_code(36, 0) == 36
    assert eyescan.threshold_code(-36, 0) == 64 | 36
    assert eyescan.threshold_code(-18, 5) == 64 | 13
    assert eyescan.threshold_code(60, 10) == 63
    assert eyescan.threshold_code(-60, -10) == 64 | 63


def test_the_monitor_code_wraps_round_the_period():
    codes = {"pi_data": 45}                     # Gray of 54
    assert eyescan.monitor_code(codes, 0) == 45
    assert eyescan.monitor_code(codes, 12) == 3       # binary 2
    assert eyescan.monitor_code(codes, -24) == 30 ^ 15  # binary 30


def test_the_monitor_bits_become_pwl_sources():
    setting = eyescan.scan_setting(2, CHANNEL)
    deck = "\n".join(["* lane"] + [f"rbit_thr_mon_{bit} thr_mon_{bit} 0 10k" for bit in range(6, -1, -1)]
                     + ["rbit_thr_dp0_0 thr_dp0_0 bench_hi 10k"])
    text = eyescan.monitor_sources(deck, setting, [-36, 18], 0, 0.7)
    lines = text.split("\n")
    change = eyescan.point_start(setting, 1)
    sources = {line.split()[0]: line for line in lines if line.startswith("vscan_")}
    assert len(sources) == 7
    # -36 is 1100100 and 18 is 0010010
    assert sources["vscan_thr_mon_6"].endswith(f"pwl(0 0.7 {change:.6g} 0.7 {change + 20e-12:.6g} 0)")
    assert sources["vscan_thr_mon_4"].endswith(f"pwl(0 0 {change:.6g} 0 {change + 20e-12:.6g} 0.7)")
    assert sources["vscan_thr_mon_2"].endswith(f"pwl(0 0.7 {change:.6g} 0.7 {change + 20e-12:.6g} 0)")
    assert "rbit_thr_mon_6 thr_mon_6 scan_thr_mon_6 10k" in lines
    assert "rbit_thr_dp0_0 thr_dp0_0 bench_hi 10k" in lines


def test_a_deck_without_the_monitor_bits_fails():
    with pytest.raises(eyescan.ScanError, match="not 7"):
        eyescan.monitor_sources("* lane\nrbit_thr_mon_6 thr_mon_6 0 10k\n", eyescan.scan_setting(2, CHANNEL), [0, 36], 0, 0.7)


def test_points_start_on_the_word_grid():
    setting = eyescan.scan_setting(5, CHANNEL)
    starts = [eyescan.point_start(setting, point) for point in range(5)]
    assert np.allclose(np.diff(starts), 3 * 2e-9)


def test_early_phases_are_retimed_on_clkb():
    assert [eyescan.retime_edge(phase) for phase in (-24, -12, -1, 0, 12, 24)] == [1, 1, 1, 0, 0, 0]


def test_a_finished_run_is_kept_only_for_the_same_codes_and_offsets(tmp_path):
    codes = {"pi_data": 45, "pi_mon": 45, "mon_edge": 0, "thr_mon": 0, "thr_dp0": 67}
    job = {"folder": str(tmp_path), "phase": -12, "offsets": [-18, 18], "count_words": 2, "codes": codes, "trim": 0}
    assert not eyescan.finished(job)
    record = {"offsets": [-18, 18], "count_words": 2,
              "codes": dict(codes, pi_mon=eyescan.monitor_code(codes, -12), mon_edge=1, thr_mon=64 | 18)}
    (tmp_path / "run.json").write_text(json.dumps(record))
    assert not eyescan.finished(job)          # no raw file
    (tmp_path / "lane.raw").write_text("")
    assert eyescan.finished(job)
    assert not eyescan.finished(dict(job, offsets=[-36, 18]))
    assert not eyescan.finished(dict(job, phase=-24))
    assert not eyescan.finished(dict(job, count_words=3))


def test_the_summer_prediction_follows_the_waveform_at_the_monitor_clock():
    align = 2
    run = synthetic_run(align)
    run["figures"] = {"monitor_delay_ps": 10.0}
    # a waveform that holds each bit's level (+-0.1 V) for 40 ps after its data clock edge and 0.05 V elsewhere
    edges = run["instants"]
    times = np.sort(np.concatenate([edges - 1e-12, edges, edges + 40e-12, edges + 41e-12]))
    owner = np.clip(np.searchsorted(edges, times, side="right") - 1, 0, edges.size - 1)
    inside = (times - edges[owner] >= 0) & (times - edges[owner] <= 40e-12)
    run["times"], run["summer"] = times, np.where(inside, 0.2 * DATA[owner] - 0.1, 0.05)
    counts = eyescan.summer_counts(run, align, [0.0, 0.15])
    previous = DATA[2 * eyescan.point_windows(eyescan.monitor_instants(run, align), run["starts"])[1] + align - 1]
    assert counts[:, 0].tolist() == [0, 0]
    # above every level the summer reads 0, so the ones of point 1 disagree
    ones = DATA[2 * eyescan.point_windows(eyescan.monitor_instants(run, align), run["starts"])[1] + align]
    assert counts[:, 1].tolist() == [int(np.sum(ones & (previous == 0))), int(np.sum(ones & (previous == 1)))]
    # 50 ps late, the clock finds 0.05 V, so the zeros at level 0 disagree
    run["figures"] = {"monitor_delay_ps": 50.0}
    zeros = 1 - DATA[2 * eyescan.point_windows(eyescan.monitor_instants(run, align), run["starts"])[0] + align]
    late = eyescan.summer_counts(run, align, [0.0, 0.15])
    assert late[:, 0].sum() == zeros.sum()
    with pytest.raises(eyescan.ScanError, match="levels"):
        eyescan.summer_counts(run, align, [0.0])
