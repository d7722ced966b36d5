import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pi  # noqa: E402
from model import phase, raw  # noqa: E402
from model.phase import CODES  # noqa: E402

PERIOD = pi.PERIOD
LSB = PERIOD / CODES
VDD = 0.7
LATENCY = 450e-12
DELAY_CODE0 = 40e-12
SKEW = 3e-12      # clkb's rising edge after clk's, less half a period
SINE = np.sin(2 * np.pi * np.arange(CODES) / CODES)


# SYNTHETIC SWEEP

def clock(time, rising, edge=10e-12):
    """Trapezoid clock from 0 to VDD, half a period high, crossing mid-rail at each rising time."""
    rising = np.sort(np.asarray(rising, dtype=float))
    last = np.searchsorted(rising, time + edge / 2) - 1
    start = rising[np.clip(last, 0, None)]
    wave = VDD * (np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - start - PERIOD / 2) / edge + 0.5, 0, 1))
    return np.where(last >= 0, wave, 0.0)


def nominal(error=0.0):
    return DELAY_CODE0 + LSB * np.arange(CODES) + error


def waves(clk_phases, clkb_phases):
    """cki, clk and clkb of the bench's sweep, in which code c puts each clock's edge its phases[c] after cki."""
    codes = phase.sweep_codes(pi.START_CODE)
    updates = pi.update_times(len(codes) - 1)
    stop = updates[-1] + pi.TAIL
    reference = 20e-12 + PERIOD * np.arange(int(stop / PERIOD))
    time = np.arange(0, stop, 1e-12)
    vectors = {"v(cki)": clock(time, reference)}
    applied = np.searchsorted(updates + LATENCY, reference, side="right")
    for name, phases in (("v(clk)", clk_phases), ("v(clkb)", clkb_phases)):
        # continuous phase of each dwell, so that the wrap moves the edge by one step
        dwell = [phases[codes[0]]]
        for old, new in zip(codes[:-1], codes[1:]):
            dwell.append(dwell[-1] + (phases[new] - phases[old] + PERIOD / 2) % PERIOD - PERIOD / 2)
        rising = reference + np.array(dwell)[applied]
        vectors[name] = clock(time, rising[rising < stop - PERIOD])
    return time, vectors, codes, updates


def figures_of(clk_phases, clkb_phases):
    time, vectors, codes, updates = waves(clk_phases, clkb_phases)
    return pi.sweep_figures(time, vectors, codes, updates, VDD)


def complement(phases, error=0.0):
    return phases + PERIOD / 2 + SKEW + error


def write_raw(path, time, vectors):
    names = ["time", *vectors]
    lines = ["Title: synthetic sweep", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Binary:")
    data = np.vstack([time, *vectors.values()]).T.astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())


# KNOWN FIGURES

def test_known_figures_and_odd_skew(tmp_path):
    clk = nominal(1e-12 * SINE)
    clkb = complement(nominal(3e-12 * SINE))
    time, vectors, codes, updates = waves(clk, clkb)
    write_raw(tmp_path / "sweep.raw", time, vectors)
    figures = pi.measure_sweep(tmp_path, codes, updates, VDD)

    assert figures["codes_per_period"] == CODES
    assert figures["nonmonotonic_steps"] == 0
    assert figures["inl_clk_deg"] == pytest.approx(2.88, abs=0.03)
    assert figures["inl_clkb_deg"] == pytest.approx(8.64, abs=0.03)
    assert figures["delay_code0_ps"] == pytest.approx(1e12 * DELAY_CODE0, abs=0.02)

    # the skew follows clkb's extra 2 ps of sine, around 3 ps
    assert figures["odd_skew_min_ps"] == pytest.approx(1.0, abs=0.03)
    assert figures["odd_skew_max_ps"] == pytest.approx(5.0, abs=0.03)
    table = np.loadtxt(tmp_path / "pi_odd_skew.txt")
    assert table[:, 0] == pytest.approx(np.arange(CODES))
    assert table[:, 1] == pytest.approx(SKEW + 2e-12 * SINE, abs=0.03e-12)
    delays = np.loadtxt(tmp_path / "pi_table.txt")
    assert delays[:, 1] == pytest.approx(clk, abs=0.03e-12)


@pytest.mark.parametrize("error", [4e-12, -10e-12])
def test_skew_sign(error):
    clk = nominal()
    skew = figures_of(clk, complement(clk, error))[2]
    assert skew == pytest.approx(np.full(CODES, SKEW + error), abs=0.03e-12)


# WORSE OF BOTH CLOCKS

@pytest.mark.parametrize("clk_sine, clkb_sine", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_inl_takes_the_worse_clock(clk_sine, clkb_sine):
    figures = figures_of(nominal(clk_sine * SINE), complement(nominal(clkb_sine * SINE)))[0]
    assert figures["inl_clk_deg"] == pytest.approx(phase.inl_degrees(clk_sine, PERIOD), abs=0.03)
    assert figures["inl_clkb_deg"] == pytest.approx(phase.inl_degrees(clkb_sine, PERIOD), abs=0.03)
    assert figures["inl_deg"] == pytest.approx(8.64, abs=0.03)


def backward(codes):
    phases = nominal()
    for code in codes:
        phases[code] = phases[code - 1] - 0.5e-12
    return phases


@pytest.mark.parametrize("clk_codes, clkb_codes", [((20,), (20, 40)), ((20, 40), (20,))])
def test_backward_steps_take_the_worse_clock(clk_codes, clkb_codes):
    figures = figures_of(backward(clk_codes), complement(backward(clkb_codes)))[0]
    # each backward code goes back once on the way up and once on the way down
    assert figures["nonmonotonic_steps_clk"] == 2 * len(clk_codes)
    assert figures["nonmonotonic_steps_clkb"] == 2 * len(clkb_codes)
    assert figures["nonmonotonic_steps"] == 4


def short_step(code):
    """The step into code is a third of an lsb, and the others share the rest of the period."""
    even = (PERIOD - LSB / 3) / (CODES - 1)
    steps = np.full(CODES, even)
    steps[code] = LSB / 3
    return DELAY_CODE0 + np.concatenate([[0.0], np.cumsum(np.roll(steps, -1)[:-1])])


@pytest.mark.parametrize("short_clk", [True, False])
def test_codes_per_period_takes_the_clock_furthest_from_64(short_clk):
    # a short step into the start code ends the run up at 63 codes
    short = short_step(pi.START_CODE)
    clk, clkb = (short, nominal()) if short_clk else (nominal(), short)
    figures = figures_of(clk, complement(clkb))[0]
    assert figures["codes_per_period_clk"] == (CODES - 1 if short_clk else CODES)
    assert figures["codes_per_period_clkb"] == (CODES if short_clk else CODES - 1)
    assert figures["codes_per_period"] == CODES - 1


def test_furthest_from_period_either_side():
    assert pi.furthest_from_period([64, 66]) == 66
    assert pi.furthest_from_period([66, 64]) == 66
    assert pi.furthest_from_period([62, 64]) == 62
    assert pi.furthest_from_period([64, 62]) == 62
    assert pi.furthest_from_period([65, 62]) == 62


@pytest.mark.parametrize("clk_error, clkb_error", [(0.0, 1.5e-12), (1.5e-12, 0.0)])
def test_code_step_takes_the_worse_clock(clk_error, clkb_error):
    clk, clkb = nominal(), nominal()
    clk[20] += clk_error
    clkb[20] += clkb_error
    figures = figures_of(clk, complement(clkb))[0]
    assert figures["max_step_jump_clk_ps"] == pytest.approx(1e12 * (LSB + clk_error), abs=0.02)
    assert figures["max_step_jump_clkb_ps"] == pytest.approx(1e12 * (LSB + clkb_error), abs=0.02)
    assert figures["max_step_jump_ps"] == pytest.approx(1e12 * (LSB + 1.5e-12), abs=0.02)


# BAD COMPLEMENT

def test_clk_in_place_of_clkb_fails():
    time, vectors, codes, updates = waves(nominal(), complement(nominal()))
    vectors["v(clkb)"] = vectors["v(clk)"]
    with pytest.raises(pi.BenchError, match="not the complement"):
        pi.sweep_figures(time, vectors, codes, updates, VDD)


def test_inverted_clkb_fails():
    time, vectors, codes, updates = waves(nominal(), complement(nominal()))
    vectors["v(clkb)"] = VDD - vectors["v(clkb)"]
    with pytest.raises(pi.BenchError, match="not the complement"):
        pi.sweep_figures(time, vectors, codes, updates, VDD)


def test_missing_clkb_fails(tmp_path):
    time, vectors, codes, updates = waves(nominal(), complement(nominal()))
    del vectors["v(clkb)"]
    with pytest.raises(pi.BenchError, match="no v\\(clkb\\)"):
        pi.sweep_figures(time, vectors, codes, updates, VDD)
    write_raw(tmp_path / "sweep.raw", time, vectors)
    with pytest.raises(raw.RawError, match="clkb"):
        pi.measure_sweep(tmp_path, codes, updates, VDD)


def test_still_or_broken_clkb_fails():
    time, vectors, codes, updates = waves(nominal(), complement(nominal()))
    still = dict(vectors, **{"v(clkb)": np.zeros_like(time)})
    with pytest.raises(pi.BenchError, match="on clkb.*crossings"):
        pi.sweep_figures(time, still, codes, updates, VDD)
    # the clkb pulse that rises first after 30 ns never happens
    rising = phase.edges(time, vectors["v(clkb)"], VDD).rising
    lost = rising[rising > 30e-9][0]
    gap = (time > lost - 20e-12) & (time < lost + 80e-12)
    broken = dict(vectors, **{"v(clkb)": np.where(gap, 0.0, vectors["v(clkb)"])})
    with pytest.raises(pi.BenchError, match="on clkb.*missing"):
        pi.sweep_figures(time, broken, codes, updates, VDD)
