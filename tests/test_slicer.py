import sys
from pathlib import Path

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


# MEASUREMENT SEARCH

def test_a_level_search_lands_within_its_resolution():
    points, asked = search(slicer.level_bounds(-0.05, 8e-3, 5), lambda level: float(level > -0.0467))
    assert len(asked) == 5
    assert sum(points) / 2 == pytest.approx(-0.0467, abs=0.25e-3)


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


def fake_runner(bench, tmp_path, levels):
    """A runner whose transient leaves q of every slicer at the given level throughout."""
    runner = slicer.Runner(bench, "* header", tmp_path, 1)
    names = ["time"] + [f"v({name}_q)" for name in slicer.SLICERS]

    def ngspice(text, name):
        folder = tmp_path / name
        folder.mkdir(parents=True, exist_ok=True)
        times = np.linspace(0, 400e-12, 81)
        ascii_raw(folder / "tran.raw", names, [[moment] + [levels] * len(slicer.SLICERS) for moment in times])
        return folder
    runner.ngspice = ngspice
    return runner


def test_decisions_are_read_from_the_wave(bench, tmp_path):
    found = fake_runner(bench, tmp_path, 0.69).decisions({"mode": "mission", "h2": 15}, "high", ["birch"])
    assert set(found) == {("birch", slicer_name) for slicer_name in slicer.SLICERS}
    assert all(values.tolist() == [True, True] for values in found.values())
    found = fake_runner(bench, tmp_path, 0.01).decisions({"mode": "cal", "h2": 0}, "low", ["alder"])
    assert all(values.tolist() == [False] for values in found.values())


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


def test_a_singular_matrix_that_gmin_stepping_got_past_is_no_failure():
    log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node nmon_load1#di\n\n"
           "Note: Dynamic gmin stepping completed\nslicer_run_finished\n")
    assert slicer.failures(log) == []


def test_a_singular_matrix_with_no_stepping_after_it_fails():
    log = "Warning: singular matrix:  check nodes dp0_inn and vdp0_un#branch\n\n\nslicer_run_finished\n"
    assert slicer.failures(log) == ["Warning: singular matrix:  check nodes dp0_inn and vdp0_un#branch"]
    assert slicer.failures("doAnalyses: TRAN:  Timestep too small\n") == ["doAnalyses: TRAN:  Timestep too small"]
