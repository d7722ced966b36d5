import shutil
import tomllib

import numpy as np
import pytest

from model import corners, pdn, run

LIMITS = {row["name"]: row for row in tomllib.loads(corners.LIMITS.read_text())["spec"]}
FA_LIMIT_PCT = LIMITS["pdn_antiresonance"]["max"]
REDUCTION_LIMIT_PCT = LIMITS["pdn_peak_reduction"]["min"]


# ANALYTIC

def test_antiresonance_of_a_known_tank():
    assert pdn.antiresonance(1e-9, 1e-9) == pytest.approx(159.154943e6, rel=1e-6)
    assert pdn.antiresonance(250e-12, 1.6e-9) == pytest.approx(251.646e6, rel=1e-5)


def test_tuned_branch_resonates_at_fa():
    lk = pdn.tuned_inductance(250e-12, 1.6e-9, 3.2e-9)
    assert lk == pytest.approx(125e-12)
    assert pdn.antiresonance(lk, 3.2e-9) == pytest.approx(pdn.antiresonance(250e-12, 1.6e-9))


def test_damping_resistance():
    assert pdn.damping_resistance(1e-9, 1e-9) == pytest.approx(2.0)
    assert pdn.damping_resistance(1e-9, 1e-9, zeta=0.5) == pytest.approx(1.0)
    assert pdn.damping_resistance(4e-9, 1e-9) == pytest.approx(4.0)


def test_spice_numbers():
    assert pdn.spice_number("250p") == pytest.approx(250e-12)
    assert pdn.spice_number("1meg") == pytest.approx(1e6)
    assert pdn.spice_number("10u") == pytest.approx(10e-6)
    assert pdn.spice_number("80m") == pytest.approx(80e-3)
    assert pdn.spice_number("1.5e-3") == pytest.approx(1.5e-3)
    with pytest.raises(pdn.SupplyModelError):
        pdn.spice_number("{pdn_l1*2}")


@pytest.mark.parametrize("corner", corners.corners())
def test_fa_reaches_prbs7_harmonics_at_every_corner(corner):
    values = pdn.lumped(corner)
    assert pdn.FA_BAND[0] < pdn.antiresonance(values["l1"], values["cc"]) < pdn.FA_BAND[1]


@pytest.mark.parametrize("corner", corners.corners())
def test_lumped_circuit_meets_both_rows(corner):
    values = pdn.lumped(corner)
    fa = pdn.antiresonance(values["l1"], values["cc"])
    freq = np.geomspace(*pdn.PEAK_BAND, 40001)
    fpeak, open_peak = pdn.peak(freq, pdn.impedance(freq, values, package_decap=False))
    _, tuned_peak = pdn.peak(freq, pdn.impedance(freq, values))
    assert abs(fpeak / fa - 1) * 100 < FA_LIMIT_PCT
    assert 100 * (1 - tuned_peak / open_peak) >= REDUCTION_LIMIT_PCT


def test_peak_picks_the_largest_inside_the_band():
    freq = np.array([1e6, 20e6, 200e6, 900e6, 5e9])
    assert pdn.peak(freq, [9.0, 1.0, 3.0, 2.0, 8.0]) == (200e6, 3.0)
    assert pdn.peak(freq, [9.0, 1.0, 2.0, 3.0, 8.0]) == (900e6, 3.0)
    with pytest.raises(pdn.SupplyModelError, match="no point"):
        pdn.peak(freq, [1, 2, 3, 4, 5], band=(6e9, 7e9))


# BENCH

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return pdn.simulate("tt", tmp_path_factory.mktemp("pdn"))


def test_bench_peak_is_at_the_analytic_fa(bench):
    found, _ = bench
    values = pdn.lumped("tt")
    assert found["fa_analytic_mhz"] * 1e6 == pytest.approx(pdn.antiresonance(values["l1"], values["cc"]), rel=1e-5)
    assert found["fa_peak_mhz"] == pytest.approx(found["fa_analytic_mhz"], rel=FA_LIMIT_PCT / 100)
    assert found["antiresonance_error_pct"] <= FA_LIMIT_PCT
    assert found["antiresonance_error_pct"] == pytest.approx(
        100 * abs(found["fa_peak_mhz"] / found["fa_analytic_mhz"] - 1), abs=1e-3)


def test_bench_tuned_branch_halves_the_peak(bench):
    found, _ = bench
    assert found["peak_reduction_pct"] >= REDUCTION_LIMIT_PCT
    assert found["peak_reduction_pct"] == pytest.approx(100 * (1 - found["zpeak_tuned"] / found["zpeak_open"]), abs=1e-3)


def test_bench_sweep_agrees_with_the_lumped_circuit(bench):
    found, (freq, z_open, z_tuned) = bench
    values = pdn.lumped("tt")
    fpeak, open_peak = pdn.peak(freq, z_open)
    assert fpeak / 1e6 == pytest.approx(found["fa_peak_mhz"], rel=1e-6)
    assert open_peak == pytest.approx(pdn.peak(freq, pdn.impedance(freq, values, package_decap=False))[1], rel=0.05)
    assert pdn.peak(freq, z_tuned)[1] == pytest.approx(pdn.peak(freq, pdn.impedance(freq, values))[1], rel=0.05)
    # near Fa the eight sites swing together, so the mesh drops out
    fa = found["fa_analytic_mhz"] * 1e6
    near = (freq > 0.8 * fa) & (freq < 1.2 * fa)
    assert z_open[near] == pytest.approx(pdn.impedance(freq[near], values, package_decap=False), rel=0.05)
    assert z_tuned[near] == pytest.approx(pdn.impedance(freq[near], values), rel=0.05)


def test_bench_step_draws_all_eight_lanes(bench):
    found, _ = bench
    assert found["step_total_ma"] == pytest.approx(8 * 8.75, rel=0.01)
    assert found["droop_mv_inphase"] > 5
    assert found["settle_ns_inphase"] > found["settle_ns_staggered_prebias"]


DELAY_DECK = """aggressor delays of the supply model
.include "$ROOT/benches/supply.sp"
xsupply lane 0 reg supply_model prebias=0
vreg reg 0 {vdd}
ilane lane 0 pwl(0 0 1n 0 1.05n 10m 1.1n 0)
.control
tran 1p 1.5n 0 1p
meas tran tap_time when v(xsupply.tap)=5m rise=1
""" + "".join(f"""meas tran far_time when v(xsupply.far{k})=5m rise=1
let delay_ps_{k} = (far_time - tap_time)*1e12
print delay_ps_{k}
""" for k in range(1, 8)) + """.endc
"""


def test_aggressor_copies_are_staggered_by_one_eighth_period(tmp_path):
    deck = tmp_path / "delay.sp"
    deck.write_text(DELAY_DECK)
    found = run.figures(run.run(deck, "tt", tmp_path / "run")[0])
    for k in range(1, 8):
        assert found[f"delay_ps_{k}"] == pytest.approx(k * 15.625, abs=0.5)


# FAILURES

def test_missing_sweep_fails(tmp_path):
    with pytest.raises(pdn.SupplyModelError, match="left no"):
        pdn.read_impedance(tmp_path / "impedance.txt")


@pytest.mark.parametrize("text, message", [
    ("frequency z_open\n1e6 1\n", "columns"),
    ("frequency z_open z_tuned\n" + "1e6 0.1 nan\n" * 200, "finite"),
    ("frequency z_open z_tuned\n" + "1e6 0.1 0.1x\n" * 200, "not a number"),
    ("frequency z_open z_tuned\n1e6 0.1 0.1\n2e6 0.1 0.1\n", "no sweep"),
    ("frequency z_open z_tuned\n" + "".join(f"{1e6 * (200 - k)} 0.1 0.1\n" for k in range(200)), "increase"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "impedance.txt"
    path.write_text(text)
    with pytest.raises(pdn.SupplyModelError, match=message):
        pdn.read_impedance(path)


def test_log_without_figures_fails():
    with pytest.raises(pdn.SupplyModelError, match="antiresonance_error_pct"):
        pdn.figures("fa_analytic_mhz = 251.6\npeak_reduction_pct = 87.7\n")


def broken_deck(tmp_path, old, new):
    shutil.copy(pdn.SUPPLY, tmp_path / "supply.sp")
    text = pdn.DECK.read_text()
    assert old in text
    (tmp_path / "pdn.sp").write_text(text.replace(old, new))
    return tmp_path / "pdn.sp"


def test_peak_outside_the_sweep_fails_loudly(tmp_path):
    deck = broken_deck(tmp_path, "meas ac fpeak_open max_at z_open from=10meg to=1g",
                       "meas ac fpeak_open max_at z_open from=20g to=30g")
    with pytest.raises(SystemExit, match="error: no anti-resonance frequency"):
        run.run(deck, "tt", tmp_path / "run")


def test_missing_node_fails_loudly(tmp_path):
    deck = broken_deck(tmp_path, "let z_open = mag(v(lane_open))", "let z_open = mag(v(lane_absent))")
    with pytest.raises(SystemExit):
        run.run(deck, "tt", tmp_path / "run")
