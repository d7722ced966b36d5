import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import slicer  # noqa: E402
from model import corners, raw  # noqa: E402

CELLS = "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in slicer.CELLS)


def step_slicer(threshold, band=0.0):
    """Ones fraction of a slicer whose threshold lies at a code: ones below, zeros above,
    and half of each within the band around it, where it alternates."""
    def fraction(code):
        if abs(code - threshold) <= band / 2:
            return 0.5
        return 1.0 if code < threshold else 0.0
    return fraction


def search(generator, fraction):
    asked = []
    code = next(generator)
    try:
        while True:
            asked.append(code)
            code = generator.send(fraction(code))
    except StopIteration as done:
        return done.value, asked


# CALIBRATION RULE

def test_a_clean_threshold_gives_both_crossings_in_seven_probes():
    found, asked = search(slicer.crossings(), step_slicer(12.4))
    assert found == (13, 13)
    assert len(asked) == 7
    # thresholds 12.4 at one sign and -10.3 at the other: mean 1.05
    assert slicer.trim_code([13, 13, -10, -10]) == 1


def test_a_dithering_band_is_read_at_its_middle():
    found, asked = search(slicer.crossings(), step_slicer(-20.0, band=4.5))
    assert found == (-22, -17)
    assert len(set(asked)) == len(asked)                    # no code is simulated twice
    assert slicer.trim_code(list(found) * 2) == -20


def test_the_trim_is_the_mean_threshold_rounded_to_the_nearest_code():
    # crossings lie half a code above the thresholds, so the mean is rounded down
    assert slicer.trim_code([13, 13, -11, -11]) == 1        # thresholds near 12.5 and -11.5: mean 0.5
    assert slicer.trim_code([14, 14, -11, -11]) == 1        # mean threshold 1.0
    assert slicer.trim_code([-11, -11, 14, 14]) == 1        # either sign first
    assert slicer.trim_code([-14, -14, 11, 11]) == -2       # mean threshold -2.0
    assert slicer.trim_code([31, 30, 29, 30] * 2) == 30


def test_a_slicer_beyond_the_range_is_flagged_and_clamped():
    found, _ = search(slicer.crossings(), step_slicer(80.0))
    assert found == (64, 64)
    assert slicer.out_of_reach(found)
    assert slicer.trim_code(list(found) * 2) == 63
    found, _ = search(slicer.crossings(), step_slicer(-80.0))
    assert found == (-63, -63)
    assert slicer.out_of_reach(found)
    assert slicer.trim_code(list(found) * 2) == -63
    assert not slicer.out_of_reach((13, 13, -10, -10))


@pytest.mark.parametrize("found", [[], [3, 3], [1, 2, 3], [1.5, 2, 2, 2], ["1", "2", "2", "2"], [65, 0, 0, 0]])
def test_garbled_crossings_fail(found):
    with pytest.raises(slicer.SlicerError):
        slicer.trim_code(found)


@pytest.mark.parametrize("value", [None, -0.1, 1.5, float("nan")])
def test_a_garbled_share_fails(value):
    generator = slicer.crossings()
    next(generator)
    with pytest.raises(slicer.SlicerError):
        generator.send(value)


class PlantedCalibration:
    """Slicers whose ones stop at planted threshold codes at each cal_sign, and dp0 whose ones
    stop at a planted negated gain-stage code. Every setting asked for is kept."""

    def __init__(self, thresholds, front):
        self.thresholds, self.front = thresholds, front
        self.asked = []

    def decisions(self, setting, name, seeds):
        self.asked.append((name, setting))
        sign, found = setting["cal_sign"], {}
        for seed in seeds:
            for name_of_slicer in slicer.deck_slicers(setting["slicers"]):
                if name.startswith("front"):
                    one = -setting["fe"][seed] < self.front[sign]
                else:
                    one = setting.get("codes", {}).get((seed, name_of_slicer), 0) < self.thresholds[(name_of_slicer, sign)]
                found[(seed, name_of_slicer)] = np.array([one])
        return found


def test_the_passes_follow_the_offset_calibration():
    thresholds = {("dp0", 0): 20.2, ("dp0", 1): -30.7, ("e0", 0): -7.6, ("e0", 1): -7.6,
                  ("mon", 0): 3.3, ("mon", 1): 1.2, ("dn0", 0): 40.5, ("dn0", 1): -2.5}
    runner = PlantedCalibration(thresholds, {0: 12.4, 1: -10.3})
    fe, _, trims, found = slicer.calibrate(SimpleNamespace(seeds=["alder"], has_gain_trim=True), runner)

    # the front end against dp0 alone, then dp0, e0 and the monitor, then dn0
    assert fe == {"alder": -1}
    assert found[("alder", "dp0")] == [21, 21, -30, -30] and trims[("alder", "dp0")] == -5
    assert found[("alder", "e0")] == [-7] * 4 and trims[("alder", "e0")] == -7
    assert trims[("alder", "mon")] == 3
    assert found[("alder", "dn0")] == [41, 41, -2, -2] and trims[("alder", "dn0")] == 19
    passes = [name.split("-")[0] for name, _ in runner.asked]
    assert passes == ["front0"] * 7 + ["front1"] * 7 + ["upper0"] * 7 + ["upper1"] * 7 + ["lower0"] * 7 + ["lower1"] * 7

    for name, setting in runner.asked:
        codes = setting.get("codes", {})
        if name.startswith("front"):
            assert setting["slicers"] == ("dp0",) and not any(codes.values())
        elif name.startswith("upper"):
            assert setting["slicers"] == ("dp0", "e0", "mon") and codes.get(("alder", "dn0"), 0) == 0
            assert setting["fe"] == fe
        else:
            assert setting["slicers"] == ("dn0",) and setting["fe"] == fe
            assert all(codes[("alder", other)] == trims[("alder", other)] for other in ("dp0", "e0", "mon"))


# MEASUREMENT SEARCH

def test_a_level_search_lands_within_its_resolution():
    points, asked = search(slicer.level_bounds(-0.05, 8e-3, 5), lambda level: float(level > -0.0467))
    assert len(asked) == 5
    assert sum(points) / 2 == pytest.approx(-0.0467, abs=0.25e-3)


class PlantedLane:
    """Summer outputs at the two d2 states, and slicers that flip a planted residual away from
    where a trimmed slicer would. A threshold r above that point reads as an offset of -r."""

    OUTPUTS = {0: {"e": 0.061, "x": -0.012}, 1: {"e": -0.047, "x": -0.012}}

    def __init__(self, residuals):
        self.residuals = residuals
        self.runs = 0

    def summer_outputs(self, setting, name, seeds=None):
        return {seed: dict(self.OUTPUTS[setting["d2_first"]]) for seed in seeds or ("alder", "birch")}

    def decisions(self, setting, name, seeds):
        self.runs += 1
        found = {}
        for seed in seeds:
            for name_of_slicer in slicer.SLICERS:
                summer = slicer.SUMMER_OF[name_of_slicer]
                middle = (self.OUTPUTS[0][summer] + self.OUTPUTS[1][summer]) / 2
                threshold = middle + self.residuals.get((seed, name_of_slicer), 0.0)
                low, high = setting["levels"][(seed, name_of_slicer)]
                # d2 is high at the first counted decision and low at the second
                found[(seed, name_of_slicer)] = np.array([self.OUTPUTS[1][summer] + high > threshold,
                                                          self.OUTPUTS[0][summer] + low > threshold])
        return found


def mission(residuals):
    lane = PlantedLane(residuals)
    offsets, hits = slicer.mission_offsets(SimpleNamespace(seeds=["alder", "birch"]), lane, {}, {})
    return offsets, hits, lane.runs


def test_a_residual_beyond_the_old_window_is_read_within_half_a_millivolt():
    planted = {("alder", "dp0"): 20e-3, ("alder", "dn0"): -13e-3, ("alder", "e0"): 5.3e-3, ("alder", "mon"): -0.7e-3,
               ("birch", "dp0"): -20e-3, ("birch", "e0"): 30.8e-3}
    offsets, hits, runs = mission(planted)
    assert hits == 0 and runs == 7
    assert set(offsets) == {(seed, name) for seed in ("alder", "birch") for name in slicer.SLICERS}
    for key, offset in offsets.items():
        assert offset == pytest.approx(-planted.get(key, 0.0), abs=0.5e-3)
    assert slicer.worst_magnitude(list(offsets.values())) == pytest.approx(30.8e-3, abs=0.5e-3)


@pytest.mark.parametrize("residual", [40e-3, -45e-3, 32.2e-3, -31.8e-3])
def test_a_residual_at_or_beyond_the_window_edge_counts_as_a_hit(residual):
    offsets, hits, _ = mission({("birch", "dn0"): residual, ("alder", "e0"): 3e-3})
    assert hits == 2                                        # both d2 states of birch's dn0
    assert abs(offsets[("birch", "dn0")]) > 31.5e-3         # read at the edge, never inside
    assert offsets[("alder", "e0")] == pytest.approx(-3e-3, abs=0.5e-3)


def test_a_band_reaching_past_the_window_edge_counts_as_a_hit():
    # half ones from 20 mV to 40 mV: the 25 % point lies inside the window, the 75 % point beyond it
    def beyond(requests):
        return {key: 0.0 if level < 20e-3 else 0.5 if level < 40e-3 else 1.0 for key, level in requests.items()}
    levels, hits = slicer.residual_levels({"a": 0.0}, beyond)
    assert hits == 1 and abs(levels["a"]) < slicer.RESIDUAL_WINDOW

    def inside(requests):
        return {key: 0.0 if level < 10e-3 else 0.5 if level < 20e-3 else 1.0 for key, level in requests.items()}
    levels, hits = slicer.residual_levels({"a": 0.0, "b": -5e-3}, inside)
    assert hits == 0 and levels["a"] == pytest.approx(15e-3, abs=0.5e-3)
    assert levels["b"] == pytest.approx(15e-3, abs=0.5e-3)


def test_searches_advance_together_and_each_gets_its_own_answer():
    thresholds = {"a": 12.4, "b": -30.2, "c": 0.6}
    calls = []

    def evaluate(requests):
        calls.append(dict(requests))
        return {key: step_slicer(thresholds[key])(code) for key, code in requests.items()}

    found = slicer.run_searches({key: slicer.crossings() for key in thresholds}, evaluate)
    assert found == {"a": (13, 13), "b": (-30, -30), "c": (1, 1)}
    assert len(calls) == 7
    assert all(set(call) == set(thresholds) for call in calls)


# STATISTICS

def test_worst_magnitude_in_both_orders():
    assert slicer.worst_magnitude([3e-3, -7e-3]) == pytest.approx(7e-3)
    assert slicer.worst_magnitude([-7e-3, 3e-3]) == pytest.approx(7e-3)
    assert slicer.worst_magnitude([7e-3, -3e-3]) == pytest.approx(7e-3)


def test_spread_is_the_root_mean_square_about_zero():
    assert slicer.spread([3.0, 4.0]) == pytest.approx(np.sqrt(12.5))
    assert slicer.spread([4.0, 3.0]) == pytest.approx(np.sqrt(12.5))
    assert slicer.spread([5.0, 5.0]) == pytest.approx(5.0)     # a common offset counts in full


def offsets_of(sigmas):
    """Offsets of two seeds, +sigma and -sigma, for each slicer."""
    return {(seed, name): sign * sigma for name, sigma in sigmas.items() for seed, sign in (("alder", 1), ("birch", -1))}


def test_the_edge_part_takes_the_whole_range_and_the_smaller_part_counts():
    own = offsets_of({"dp0": 0.020, "dn0": 0.020, "mon": 0.020, "e0": 0.010})
    steps = {"dp0": 4e-3, "dn0": 4e-3, "mon": 4e-3, "e0": 4.6e-3}
    # data part (63 steps of 4 mV less 64 mV) over 30 mV, edge part (the whole 63 steps of 4.6 mV) over 50 mV
    parts, ratios = slicer.slicer_ranges(own, offsets_of({"dp0": 0.030, "dn0": 0.030, "mon": 0.030, "e0": 0.050}), steps)
    assert parts["slicer_range_mv"] == pytest.approx(188) and parts["edge_range_mv"] == pytest.approx(289.8)
    assert parts["edge_trim_sigma_mv"] == pytest.approx(50) and parts["slicer_trim_sigma_mv"] == pytest.approx(30)
    assert min(ratios) == pytest.approx(289.8 / 50)
    parts, ratios = slicer.slicer_ranges(own, offsets_of({"dp0": 0.030, "dn0": 0.040, "mon": 0.030, "e0": 0.020}), steps)
    assert min(ratios) == pytest.approx(188 / np.sqrt((30 ** 2 * 2 + 40 ** 2) / 3))
    # each part reads its own slicers' step
    parts, _ = slicer.slicer_ranges(own, offsets_of({"dp0": 0.030, "dn0": 0.030, "mon": 0.030, "e0": 0.050}),
                                    {**steps, "e0": 4e-3})
    assert parts["edge_range_mv"] == pytest.approx(252)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [float("inf"), 1.0]])
def test_a_spread_needs_two_finite_values(values):
    with pytest.raises(slicer.SlicerError):
        slicer.spread(values)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf"), 1.0]])
def test_a_worst_case_needs_finite_values(values):
    with pytest.raises(slicer.SlicerError):
        slicer.worst_magnitude(values)


def test_sign_magnitude_codes():
    assert slicer.sign_magnitude(5) == [0, 0, 0, 0, 1, 0, 1]
    assert slicer.sign_magnitude(-5) == [1, 0, 0, 0, 1, 0, 1]
    assert slicer.sign_magnitude(-63) == [1, 1, 1, 1, 1, 1, 1]
    with pytest.raises(slicer.SlicerError):
        slicer.sign_magnitude(64)


# DECKS

@pytest.fixture
def bench(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    return slicer.Bench(netlist, ["alder", "birch"], tmp_path, 0.7)


def test_every_device_of_every_block_is_seeded_by_its_lane_path(bench, tmp_path):
    text = (tmp_path / "seeded_alder.spice").read_text()
    paths = [line[2:] for line in text.split("\n") if line.startswith("* xlane.")]
    assert {"xlane.xctle", "xlane.xgain", "xlane.xsum_e", "xlane.xdp0", "xlane.xmon"} <= set(paths)
    devices = [line for line in text.split("\n") if line[:1].upper() == "N"]
    assert devices and all("delvtrand=" in line for line in devices)
    assert (tmp_path / "seeded_birch.spice").read_text() != text


def test_every_register_bit_is_driven_once_with_the_codes(bench):
    setting = {"mode": "cal", "cal_sign": 1, "h2": 15, "fe": {"alder": -5}, "codes": {("alder", "mon"): 12}}
    text = bench.deck("* header", "alder", setting, "tran")
    bits = [line.split()[1] for line in text.split("\n") if line.startswith("rbit_")]
    assert len(bits) == len(set(bits))
    assert "rbit_cal_sign cal_sign high 10k" in text and "rbit_cal_en cal_en high 10k" in text
    assert "rbit_h2c3 h2c3 high 10k" in text
    # -5 is sign 1 and magnitude 000101, 12 is sign 0 and magnitude 001100
    fe = [line.split()[2] for line in text.split("\n") if line.startswith("rbit_fe_t")]
    assert fe == ["high", "0", "0", "0", "high", "0", "high"]
    monitor = [line.split()[2] for line in text.split("\n") if line.startswith("rbit_mon_t")]
    assert monitor == ["0", "0", "0", "high", "high", "0", "0"]


def test_mission_sources_toggle_between_the_states():
    edges = [slicer.FIRST_EDGE, slicer.FIRST_EDGE + slicer.PERIOD]
    wave = slicer.toggle(edges, -0.03, 0.04, True)
    values = [float(value) for value in wave[4:-1].split()[1::2]]
    # the operating point holds the first level, the first counted edge the second, then the first
    assert values[0] == -0.03 and values[2] == 0.04 and values[-1] == -0.03
    assert slicer.toggle(edges, "vdd", 0.0, False) == "dc {vdd}"


def instance_nets(text, name, cell):
    line = next(line for line in text.split("\n") if line.startswith(f"{name} "))
    return dict(zip(slicer.ports(CELLS, cell), line.split()[1:])), line


def test_the_edge_replica_is_wired_as_in_the_lane(bench):
    text = bench.deck("* header", "alder", {"mode": "mission", "h2": 15}, "tran")
    nets, _ = instance_nets(text, "xsum_x", "rx_summer")
    assert (nets["inp"], nets["inn"], nets["outp"], nets["outn"]) == ("gainp", "gainn", "sump_x", "sumn_x")
    assert (nets["d2"], nets["d2b"], nets["cal_en"], nets["cal_sign"]) == ("0", "vdd", "0", "0")
    assert all(nets[f"h2c{bit}"] == "0" for bit in range(4))
    assert "ve0_up e0_inp sump_x" in text and "ve0_un e0_inn sumn_x" in text
    assert "vdn0_up dn0_inp sump_e" in text and "vmon_un mon_inn sumn_e" in text
    # the data slicers carry the DFE slicer block's wire load, the edge slicer its own
    assert "cw={dfe_wire}" in instance_nets(text, "xdn0", "rx_slicer")[1]
    assert "cw=" not in instance_nets(text, "xe0", "rx_slicer")[1]
    assert "ce0_q e0_q 0 {0.5f*cscale}" in text and "cdn0_q dn0_q 0 {(0.35f+dfe_wire)*cscale}" in text


@pytest.mark.parametrize("decided, replica", [(("dp0",), False), (("dn0",), False), (("dp0", "e0", "mon"), True),
                                              (slicer.SLICERS, True)])
def test_a_deck_carries_the_replica_only_where_e0_decides(bench, decided, replica):
    text = bench.deck("* header", "alder", {"mode": "cal", "cal_sign": 0, "h2": 15, "slicers": decided}, "tran")
    names = {line.split()[0] for line in text.split("\n") if line.startswith("x")}
    assert {"xsum_e", "xdp0", "xdn0", "xmon"} <= names
    assert ("xsum_x" in names, "xe0" in names, "v(e0_q)" in text) == (replica,) * 3
    assert f"cw_gainp gainp 0 {{{'1.65f' if replica else '3.15f'}*cscale}}" in text


def test_only_the_decisions_asked_for_are_awaited_and_read(bench, tmp_path):
    setting = {"mode": "cal", "cal_sign": 0, "h2": 15, "slicers": ("dn0",)}
    moving = [line for line in bench.deck("* header", "alder", setting, "tran").split("\n") if line.startswith("let moving")]
    assert len(moving) == 5 and all("dn0_q" in line and "dp0" not in line and "mon" not in line for line in moving)
    assert set(fake_runner(bench, tmp_path, 0.69).decisions(setting, "lower", ["alder"])) == {("alder", "dn0")}


@pytest.mark.parametrize("decided", [(), ("dp1",)])
def test_a_deck_of_unknown_slicers_fails(decided):
    with pytest.raises(slicer.SlicerError):
        slicer.deck_slicers(decided)


def test_a_run_stops_once_its_last_decisions_are_settled(bench):
    for mode, last in (("cal", slicer.FIRST_EDGE), ("mission", slicer.FIRST_EDGE + slicer.PERIOD)):
        text = bench.deck("* header", "alder", {"mode": mode, "h2": 15}, "tran").split("\n")
        stops = [float(line.split()[-1]) for line in text if line.startswith("stop when time >")]
        assert stops == pytest.approx([last + delay * 1e-12 for delay in (30, 35, 40, 45, 80)])
        tran = next(line for line in text if line.startswith("tran "))
        assert float(tran.split()[2]) == pytest.approx(last + 120e-12)


def test_every_transient_starts_each_latch_with_q_low(bench):
    setting = {"mode": "cal", "cal_sign": 0, "h2": 15, "slicers": ("dn0",)}
    for solution in (None, {"vdd": 0.7, "gainp": 0.54}):
        text = bench.deck("* header", "alder", setting, "tran", solution)
        held = [line for line in text.split("\n") if line.startswith(".ic ")]
        assert held == [".ic v(dp0_q)=0 v(dp0_qb)=0.7 v(dn0_q)=0 v(dn0_qb)=0.7 v(mon_q)=0 v(mon_qb)=0.7"]
    text = bench.deck("* header", "alder", {"mode": "mission", "h2": 15}, "tran")
    assert "v(e0_q)=0 v(e0_qb)=0.7" in text
    assert ".ic " not in bench.deck("* header", "alder", setting, "op")


def test_every_transient_takes_1_ps_at_most_on_the_undamped_trapezoidal_rule(bench):
    setting = {"mode": "cal", "cal_sign": 1, "h2": 15}
    for solution in (None, {"vdd": 0.7}):
        text = bench.deck("* header", "alder", setting, "tran", solution)
        tran = next(line for line in text.split("\n") if line.startswith("tran "))
        assert slicer.spice_number(tran.split()[-1]) <= 1e-12
        assert "xmu" not in text and "method" not in text


def test_the_threshold_dac_nodes_follow_the_code(bench):
    # at code 0 upper and lower both sit near 0.786 vdd
    start = slicer.dac_nodes(bench.dac["dp0"], "dp0", 0, 0.7)
    assert start["xdp0.upper"] == pytest.approx(0.786 * 0.7, rel=2e-3)
    assert start["xdp0.lower"] == pytest.approx(0.786 * 0.7, rel=2e-3)
    up, down = slicer.dac_nodes(bench.dac["mon"], "mon", 5, 0.7), slicer.dac_nodes(bench.dac["mon"], "mon", -5, 0.7)
    assert [up[f"xmon.xbit{bit}.tc"] for bit in range(6)] == [0.7, 0, 0.7, 0, 0, 0]
    assert up["xmon.xbit1.tb"] == 0.7 and up["mon_t6"] == 0 and down["mon_t6"] == 0.7 and down["mon_t0"] == 0.7
    assert up["xmon.upper"] > start["xdp0.upper"] and up["xmon.lower"] < start["xdp0.lower"]
    # the sign swaps which node reaches each auxiliary gate
    assert (up["xmon.auxn"], up["xmon.auxp"]) == (up["xmon.upper"], up["xmon.lower"])
    assert (down["xmon.auxn"], down["xmon.auxp"]) == (down["xmon.lower"], down["xmon.upper"])
    assert (down["xmon.sign"], down["xmon.signb"]) == (0.7, 0)


def test_a_deck_starts_newton_from_a_solution_with_its_own_codes(bench):
    setting = {"mode": "cal", "cal_sign": 0, "h2": 15, "codes": {("alder", "dn0"): -5}}
    text = bench.deck("* header", "alder", setting, "tran", {"vdd": 0.7, "xdn0.upper": 0.1, "gainp": 0.54})
    starts = dict(line[len(".nodeset v("):].split(")=") for line in text.split("\n") if line.startswith(".nodeset"))
    assert slicer.NODESET_OPTIONS in text and slicer.FAST_OPTIONS not in text
    assert float(starts["gainp"]) == 0.54
    assert float(starts["xdn0.upper"]) == pytest.approx(slicer.dac_nodes(bench.dac["dn0"], "dn0", -5, 0.7)["xdn0.upper"],
                                                        abs=1e-5)
    assert float(starts["xdp0.auxn"]) == pytest.approx(slicer.dac_nodes(bench.dac["dp0"], "dp0", 0, 0.7)["xdp0.auxn"],
                                                       abs=1e-5)
    assert "xe0.upper" in starts
    # a netlist whose DAC the bench cannot read gets source stepping
    bench.dac = {name: None for name in bench.dac}
    text = bench.deck("* header", "alder", setting, "tran", {"vdd": 0.7})
    assert slicer.FAST_OPTIONS in text and ".nodeset" not in text


def test_an_unreadable_threshold_dac_is_none():
    assert slicer.threshold_dac(CELLS.replace("r={rleg}", "r={fifty}")) is None
    assert slicer.threshold_dac(CELLS.replace("rupper2 upper vss", "rupper2 upper mid")) is None
    assert slicer.threshold_dac(CELLS)["legs"][0] == pytest.approx(1.6e6)


def test_the_edge_slicer_takes_its_lane_instance_parameters(bench):
    # the edge slicer's legs carry 1.15 times the conductance at the same code-0 level
    assert slicer.lane_parameters("dp0") == []
    assert slicer.lane_parameters("e0") == ["rleg=43.48k", "rup2=654.2k", "rlow1=7.860k"]
    data, edge = bench.dac["dp0"], bench.dac["e0"]
    assert edge["legs"][0] == pytest.approx(32 * 43.48e3) and data["legs"][0] == pytest.approx(1.6e6)
    zero = [slicer.dac_nodes(dac, name, 0, 0.7) for dac, name in ((data, "dp0"), (edge, "e0"))]
    assert zero[1]["xe0.upper"] == pytest.approx(zero[0]["xdp0.upper"], abs=1e-4)
    assert zero[1]["xe0.lower"] == pytest.approx(zero[0]["xdp0.lower"], abs=1e-4)
    steps = [slicer.dac_nodes(dac, name, 63, 0.7)[f"x{name}.upper"] - slicer.dac_nodes(dac, name, 0, 0.7)[f"x{name}.upper"]
             for dac, name in ((data, "dp0"), (edge, "e0"))]
    assert steps[1] / steps[0] == pytest.approx(1.15, abs=0.005)
    assert bench.step_ratio("e0") == pytest.approx(1.15, abs=0.005) and bench.step_ratio("dn0") == 1.0
    text = bench.deck("* header", "alder", {"mode": "cal", "cal_sign": 0, "h2": 15}, "tran")
    assert any(line.startswith("xe0 ") and line.endswith("rleg=43.48k rup2=654.2k rlow1=7.860k")
               for line in text.split("\n"))
    with pytest.raises(slicer.SlicerError, match="no instance xnone"):
        slicer.lane_parameters("none")


def test_a_netlist_without_the_calibration_sign_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.replace("cal_en cal_sign outp", "cal_en outp"))
    with pytest.raises(slicer.SlicerError, match="cal_sign"):
        slicer.Bench(netlist, ["alder"], tmp_path, 0.7)


# READING RUNS

def ascii_raw(path, names, rows):
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


SUMMER_NODES = [f"v(sum{side}_{summer})" for summer in slicer.SUMMERS for side in "pn"]


def fake_runner(bench, tmp_path, levels, stop=400e-12, nodes=None, log=""):
    """A runner whose transient leaves q of every slicer at the given level throughout, with its
    StrongARM outputs and the summer outputs; nodes overrides any of these levels."""
    runner = slicer.Runner(bench, "* header", tmp_path, 1)
    values = {f"v({name}_q)": levels for name in slicer.SLICERS}
    values.update({f"v(x{name}.op)": 0.0 if levels > 0.35 else 0.7 for name in slicer.SLICERS})
    values.update({f"v(x{name}.on)": 0.7 if levels > 0.35 else 0.0 for name in slicer.SLICERS})
    values.update({name: 0.5 for name in SUMMER_NODES})
    values.update(nodes or {})
    names = ["time", *values]

    def ngspice(text, name):
        folder = tmp_path / name
        folder.mkdir(parents=True, exist_ok=True)
        times = np.linspace(0, stop, 81)
        ascii_raw(folder / "tran.raw", names, [[moment, *values.values()] for moment in times])
        (folder / "run.log").write_text(log)
        return folder
    runner.ngspice = ngspice
    return runner


def test_decisions_are_read_from_the_wave(bench, tmp_path):
    found = fake_runner(bench, tmp_path, 0.69).decisions({"mode": "mission", "h2": 15}, "high", ["birch"])
    assert set(found) == {("birch", slicer_name) for slicer_name in slicer.SLICERS}
    assert all(values.tolist() == [True, True] for values in found.values())
    found = fake_runner(bench, tmp_path, 0.01).decisions({"mode": "cal", "h2": 0}, "low", ["alder"])
    assert all(values.tolist() == [False] for values in found.values())


@pytest.mark.parametrize("q, op, on, latched, settled", [
    (0.69, 0.01, 0.69, False, True),     # regenerated towards q high
    (0.01, 0.69, 0.01, False, True),
    (0.69, 0.69, 0.01, False, False),    # q at the rail that the other side drives
    (0.69, 0.30, 0.40, False, False),    # still regenerating, q not moved yet
    (0.69, 0.30, 0.40, True, True),      # clock low, the SR latch holds q
    (0.40, 0.01, 0.69, True, False),
    (0.40, 0.01, 0.69, False, False)])
def test_a_decision_is_settled_at_a_rail_behind_a_regenerated_latch(q, op, on, latched, settled):
    assert slicer.settled(q, op, on, 0.7, latched) is settled


def test_a_run_that_stopped_early_is_read_at_its_end(bench, tmp_path):
    early = slicer.FIRST_EDGE + 31e-12
    found = fake_runner(bench, tmp_path, 0.69, stop=early).decisions({"mode": "cal", "h2": 15}, "early", ["alder"])
    assert all(values.tolist() == [True] for values in found.values())
    # a StrongARM still regenerating is no decision before the clock falls, and q held is one after
    stuck = {"v(xmon.op)": 0.3, "v(xmon.on)": 0.4}
    with pytest.raises(slicer.SlicerError, match="settled"):
        fake_runner(bench, tmp_path, 0.69, early, stuck).decisions({"mode": "cal", "h2": 15}, "stuck", ["alder"])
    late = slicer.FIRST_EDGE + 90e-12
    found = fake_runner(bench, tmp_path, 0.01, late, stuck).decisions({"mode": "cal", "h2": 15}, "late", ["alder"])
    assert all(values.tolist() == [False] for values in found.values())
    with pytest.raises(slicer.SlicerError, match="before the last decision"):
        fake_runner(bench, tmp_path, 0.69, slicer.FIRST_EDGE + 25e-12).decisions({"mode": "cal", "h2": 15}, "short",
                                                                                ["alder"])


def test_an_operating_point_a_transient_started_from_is_not_simulated_again(bench, tmp_path):
    outputs = {"v(sump_e)": 0.56, "v(sumn_e)": 0.50, "v(sump_x)": 0.52, "v(sumn_x)": 0.55}
    runner = fake_runner(bench, tmp_path, 0.69, nodes=outputs)
    transient, operating, blocks = runner.ngspice, [], {}

    def ngspice(text, name):
        if "\nop\n" not in text:
            return transient(text, name)
        operating.append(name)
        blocks[name] = {line.split()[0] for line in text.split("\n") if line.startswith("xsum_")}
        folder = tmp_path / name
        folder.mkdir(parents=True, exist_ok=True)
        ascii_raw(folder / "op.raw", SUMMER_NODES, [[0.60, 0.50, 0.50, 0.60]])
        return folder
    runner.ngspice = ngspice
    setting = {"mode": "cal", "cal_sign": 1, "h2": 15, "fe": {"alder": -3}}
    runner.decisions({**setting, "codes": {("alder", "dp0"): 7}}, "tran", ["alder"])
    assert runner.summer_outputs(setting, "same", ["alder"]) == {"alder": pytest.approx({"e": 0.06, "x": -0.03})}
    assert operating == []
    assert runner.summer_outputs({**setting, "fe": {"alder": 4}}, "other", ["alder"]) == {
        "alder": pytest.approx({"e": 0.10, "x": -0.10})}
    runner.decisions({**setting, "cal_sign": 0, "slicers": ("dp0",)}, "even", ["alder"])
    runner.summer_outputs({**setting, "cal_sign": 0}, "replica", ["alder"])      # no replica in that transient
    assert operating == ["other/alder", "replica/alder"]
    assert blocks == {"other/alder": {"xsum_e", "xsum_x"}, "replica/alder": {"xsum_x"}}


def test_an_unresolved_decision_fails(bench, tmp_path):
    with pytest.raises(slicer.SlicerError, match="not resolved"):
        fake_runner(bench, tmp_path, 0.33).decisions({"mode": "cal", "h2": 0}, "middle", ["alder"])


def test_a_garbled_wave_file_fails(bench, tmp_path):
    runner = slicer.Runner(bench, "* header", tmp_path, 1)

    def ngspice(text, name):
        folder = tmp_path / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "tran.raw").write_text("Title: test\nNo. Variables: 2\nbroken\n")
        return folder
    runner.ngspice = ngspice
    with pytest.raises(raw.RawError):
        runner.decisions({"mode": "cal", "h2": 0}, "garbled", ["alder"])


def test_the_settling_figures_are_required(bench, tmp_path):
    runner = slicer.Runner(bench, corners.header("tt"), tmp_path, 1)

    def ngspice(text, name):
        folder = tmp_path / name
        folder.mkdir(parents=True, exist_ok=True)
        assert ".param vdd=0.70" not in text and "../circuits/" not in text
        (folder / "run.log").write_text(log)
        return folder
    runner.ngspice = ngspice
    log = "dac_settling_ns = 2.305\nthreshold_p63_mv = 238.2\nthreshold_m63_mv = -238.2\n"
    assert runner.settling(tmp_path / "cells.spice")["dac_settling_ns"] == pytest.approx(2.305)
    log = "dac_settling_ns = 2.305\nthreshold_p63_mv = 238.2\n"
    with pytest.raises(slicer.SlicerError, match="threshold_m63_mv"):
        runner.settling(tmp_path / "cells.spice")


def test_a_numerical_failure_is_run_once_more_with_care_and_then_fails(bench, tmp_path):
    runner = slicer.Runner(bench, "* header", tmp_path, 1)
    texts = []

    def flaky(text, name):
        texts.append(text)
        if len(texts) == 1:
            raise slicer.NumericalTrouble("timestep too small")
        return tmp_path
    runner._ngspice = flaky
    deck = f"{slicer.FAST_OPTIONS}\ntran 1p 2e-10 0 {slicer.MAX_STEP}\n"
    assert runner.ngspice(deck, "run") == tmp_path
    assert runner.retries == 1
    assert slicer.FAST_OPTIONS not in texts[1] and " 0 1p\n" in texts[1]

    def broken(text, name):
        raise slicer.NumericalTrouble("timestep too small")
    runner._ngspice = broken
    with pytest.raises(slicer.SlicerError):
        runner.ngspice(deck, "again")


SOLUTION_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xdp0.xbit5.tb                         0.698361
xdp0.set                           7.86384e-07
vsup#branch                        -0.00771442

 Reference value :  1.00000e-11
"""


def test_the_operating_point_is_read_from_the_log():
    assert slicer.initial_solution(SOLUTION_LOG) == {"vdd": 0.7, "xdp0.xbit5.tb": 0.698361, "xdp0.set": 7.86384e-07}
    assert slicer.initial_solution("doAnalyses: TRAN: Timestep too small\n") == {}


def test_a_later_run_of_the_same_setting_starts_from_the_first_ones_solution(bench, tmp_path):
    runner = fake_runner(bench, tmp_path, 0.69, log=SOLUTION_LOG)
    transient, texts = runner.ngspice, []

    def ngspice(text, name):
        texts.append(text)
        return transient(text, name)
    runner.ngspice = ngspice
    setting = {"mode": "cal", "cal_sign": 1, "h2": 15, "fe": {"alder": 2}, "slicers": ("dn0",)}
    runner.decisions({**setting, "codes": {("alder", "dn0"): 3}}, "first", ["alder"])
    runner.decisions({**setting, "codes": {("alder", "dn0"): -9}}, "second", ["alder"])
    runner.decisions({**setting, "fe": {"alder": 3}}, "other", ["alder"])
    runner.decisions({**setting, "slicers": slicer.SLICERS}, "replica", ["alder"])
    assert [".nodeset" in text for text in texts] == [False, True, False, False]
    assert ".nodeset v(xdp0.set)=7.86384e-07" in texts[1]


def test_a_careful_run_drops_the_newton_start_options(bench, tmp_path):
    runner = slicer.Runner(bench, "* header", tmp_path, 1)
    texts = []

    def flaky(text, name):
        texts.append(text)
        if len(texts) == 1:
            raise slicer.NumericalTrouble("timestep too small")
        return tmp_path
    runner._ngspice = flaky
    runner.ngspice(f"{slicer.NODESET_OPTIONS}\n.nodeset v(vdd)=0.7\ntran 1p 2e-10 0 {slicer.MAX_STEP}\n", "run")
    assert slicer.NODESET_OPTIONS not in texts[1] and " 0 1p\n" in texts[1]


def test_a_singular_matrix_that_gmin_stepping_got_past_is_no_failure():
    log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node nmon_load1#di\n\n"
           "Note: Dynamic gmin stepping completed\nslicer_run_finished\n")
    assert slicer.failures(log) == []


GMIN_FAILED_LOG = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xdp0.n19#t

Warning: singular matrix:  check node n.xdn0.n19#t

Warning: singular matrix:  check node xctle.bit0

Warning: singular matrix:  check node xctle.bit0

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: singular matrix:  check nodes n.xdn0.n19#t and dn0_q

Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""


def test_a_singular_matrix_that_source_stepping_got_past_after_gmin_stepping_failed_is_no_failure():
    assert slicer.failures(GMIN_FAILED_LOG + "slicer_run_finished\n") == []
    # one after the last stepping, in the transient, still fails
    late = GMIN_FAILED_LOG + "Warning: singular matrix:  check node ctlep\nslicer_run_finished\n"
    assert slicer.failures(late) == ["Warning: singular matrix:  check node ctlep"]


def test_a_singular_matrix_with_no_stepping_after_it_fails():
    log = "Warning: singular matrix:  check nodes dp0_inn and vdp0_un#branch\n\n\nslicer_run_finished\n"
    assert slicer.failures(log) == ["Warning: singular matrix:  check nodes dp0_inn and vdp0_un#branch"]
    assert slicer.failures("doAnalyses: TRAN:  Timestep too small\n") == ["doAnalyses: TRAN:  Timestep too small"]


def test_the_dac_step_is_read_for_each_slicer(bench, tmp_path):
    # blocks without mismatch whose slicers flip at code x their own step, the edge slicer's 15 % coarser
    steps = {"dp0": 4.0e-3, "dn0": 4.0e-3, "mon": 4.0e-3, "e0": 4.6e-3}
    outputs = {"e": 0.002, "x": -0.003}
    runner = slicer.Runner(bench, "* header", tmp_path, 1)
    runner.summer_outputs = lambda setting, name, seeds=None: {slicer.NOMINAL: dict(outputs)}

    def decisions(setting, name, seeds):
        found = {}
        for (seed, name_of), (level, _) in setting["levels"].items():
            code = setting["codes"][(seed, name_of)]
            found[(seed, name_of)] = np.array([level + outputs[slicer.SUMMER_OF[name_of]] > code * steps[name_of]])
        return found
    runner.decisions = decisions
    found = slicer.dac_step(bench, runner, 4.0e-3)
    assert set(found) == set(steps)
    for name, step in steps.items():
        assert found[name] == pytest.approx(step, abs=0.02e-3)
