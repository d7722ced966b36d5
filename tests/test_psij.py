import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import psij  # noqa: E402
from model import blocks, measure, mismatch  # noqa: E402

PERIOD = 125e-12
INDEX = np.arange(80)
IDEAL = 1e-9 + PERIOD * INDEX
START, STOP = 1.99e-9, 9.9e-9   # 64 reference edges


# EDGE PAIRING

@pytest.mark.parametrize("amplitude", [1e-12, 2.5e-12])
def test_a_sinusoidal_delay_gives_its_peak_to_peak(amplitude):
    # 16 edges a modulation period put edges on both peaks, so the peak to peak is twice the amplitude
    modulated = IDEAL + 3e-12 + amplitude * np.sin(2 * np.pi * INDEX / 16)
    counted, delays = psij.edge_delays(modulated, IDEAL, START, STOP)
    assert counted.size == 64
    result = psij.jitter(delays)
    assert result["pp"] == pytest.approx(2e12 * amplitude, abs=1e-6)
    assert result["rms"] == pytest.approx(1e12 * amplitude / np.sqrt(2), abs=1e-6)
    assert result["mean"] == pytest.approx(3, abs=1e-6)


def test_unequal_streams_in_both_orders():
    late = IDEAL + 2e-12 + 1e-12 * (INDEX % 4 == 0)
    _, forward = psij.edge_delays(late, IDEAL, START, STOP)
    _, backward = psij.edge_delays(IDEAL, late, START, STOP)
    assert psij.jitter(forward)["pp"] == pytest.approx(1, abs=1e-6)
    assert psij.jitter(backward)["pp"] == pytest.approx(1, abs=1e-6)
    assert psij.jitter(forward)["mean"] == pytest.approx(2.25, abs=1e-6)
    assert psij.jitter(backward)["mean"] == pytest.approx(-2.25, abs=1e-6)


def test_the_pairing_agrees_with_the_waveform_measure():
    time = np.arange(0, 11.5e-9, 0.5e-12)
    modulated = IDEAL + 1.5e-12 * np.sin(2 * np.pi * INDEX / 16)

    def clock(rising):
        moments = np.concatenate([rising - 5e-12, rising + 5e-12, rising + PERIOD / 2 - 5e-12, rising + PERIOD / 2 + 5e-12])
        values = np.tile([0, 0.7, 0.7, 0], (rising.size, 1)).T.reshape(-1)
        order = np.argsort(moments)
        return np.interp(time, moments[order], values[order], left=0, right=0)

    wave, reference = clock(modulated), clock(IDEAL)
    _, delays = psij.edge_delays(measure.crossings(time, wave, 0.35), measure.crossings(time, reference, 0.35),
                                 START, STOP)
    expected = measure.edge_jitter(time, wave, reference, 0.35, start=START, stop=STOP)
    assert psij.jitter(delays)["pp"] == pytest.approx(expected.peak_to_peak_ps, abs=1e-6)
    assert psij.jitter(delays)["pp"] == pytest.approx(3, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_a_missing_edge_fails_in_either_stream(swap):
    lost = np.delete(IDEAL + 1e-12, 30)
    streams = (IDEAL, lost) if swap else (lost, IDEAL)
    with pytest.raises(psij.PsijError):
        psij.edge_delays(*streams, START, STOP)


@pytest.mark.parametrize("swap", [False, True])
def test_an_extra_edge_fails_in_either_stream(swap):
    extra = np.sort(np.append(IDEAL + 1e-12, IDEAL[30] + 60e-12))
    streams = (IDEAL, extra) if swap else (extra, IDEAL)
    with pytest.raises(psij.PsijError, match="one to one|quarter"):
        psij.edge_delays(*streams, START, STOP)


def test_the_other_edge_and_garbled_streams_fail():
    with pytest.raises(psij.PsijError, match="quarter"):
        psij.edge_delays(IDEAL + PERIOD / 2, IDEAL, START, STOP)
    with pytest.raises(psij.PsijError, match="increasing"):
        psij.edge_delays(np.where(INDEX == 40, np.nan, IDEAL), IDEAL, START, STOP)
    with pytest.raises(psij.PsijError, match="increasing"):
        psij.edge_delays(IDEAL[::-1], IDEAL, START, STOP)
    with pytest.raises(psij.PsijError, match="too few"):
        psij.edge_delays(IDEAL[:1], IDEAL, START, STOP)
    with pytest.raises(psij.PsijError, match="reference edges between"):
        psij.edge_delays(IDEAL, IDEAL, 20e-9, 30e-9)


# DECK

def test_the_window_is_the_psij_table_s():
    setting, lane_setting = psij.psij_setting(), lane.settings()
    assert setting["timing"].pop("counted_bits") == lane_setting["psij"]["counted_bits"] == 64
    lane_setting["timing"].pop("counted_bits")
    assert setting["timing"] == lane_setting["timing"] and setting["supply"] == lane_setting["supply"]


def test_the_clock_path_takes_the_lane_s_own_draw(tmp_path):
    netlist = blocks.cells_netlist(tmp_path)
    path, shifts = psij.seeded_path(netlist, tmp_path)
    text = path.read_text()
    assert "__m" not in text
    for device in ("xlane.xpi_d.xdiv.nmtn", "xlane.xbuf_d.ndcp", "xlane.xdp0.n2", "xlane.xdiv.xlatch_a.n1"):
        assert shifts[device] == mismatch.draw(mismatch.LANE_SEED, device)
        assert f"delvtrand={shifts[device]:.6g}" in text
    _, _, lane_shifts = mismatch.seed_instances(netlist.read_text() + (ROOT / "circuits" / "rx_lane.sp").read_text(),
                                                [("xlane rx_lane", "xlane")], mismatch.LANE_SEED)
    blocks_of_path = tuple(f"xlane.{name}." for name in ("xpi_d", "xbuf_d", "xdp0", "xdn0", "xdp1", "xdn1", "xsel",
                                                          "xdiv"))
    assert shifts == {name: shift for name, shift in lane_shifts.items() if name.startswith(blocks_of_path)}
    assert sum(name.startswith(("xlane.xpi_d.", "xlane.xbuf_d.")) for name in shifts) == 728 + 12

    # the stand-in copy holds the interpolator and clock buffer alone
    stub = text[text.index(f".subckt {psij.STUB} "):]
    assert stub.count("\nxpi_d ") == 1 and stub.count("\nxbuf_d ") == 1 and "\nxdp0 " not in stub
    assert "cload clk_d vss {8f*cscale}" in stub and "cloadb clkb_d vss {8f*cscale}" in stub


def test_the_copies_draw_the_lane_s_current_less_the_ideal_copy_s():
    lines = psij.copy_lines(psij.psij_setting())
    for name in ("off", "in_phase"):
        assert f"fdraw_{name} vdd_die_{name} 0 vmeter 1" in lines
        assert f"freturn_{name} vdd_die_{name} 0 vmeter_ideal -1" in lines
        assert f"fload_{name} vdd_die_{name} 0 vmeter_load 1" in lines
        assert f"vmeter_{name} vdd_die_{name} vdd_{name} 0" in lines
    assert sum(line.startswith("xsupply_") for line in lines) == 2
    assert any("aggressors=0" in line for line in lines) and any("in_phase=1" in line for line in lines)

    # one meter carries the whole ideal copy and the other its loads alone
    ideal = next(line for line in lines if line.startswith("xideal "))
    assert " vdd_ideal psij_load 0 psij_clock_path " in ideal
    assert "vmeter_ideal psij_ideal vdd_ideal 0" in lines and "vmeter_load vdd_ideal psij_load 0" in lines


def test_the_start_covers_every_copy_and_rejects_a_short_one():
    held = [f".ic v(xlane.xpi_d.node{index})=0.3" for index in range(400)] + [
        ".ic v(xlane.clk_d)=0.1", ".ic v(xlane.xdp0.op)=0.2", ".ic v(xlane.xctle.a)=0.5", ".ic v(clk_2g)=0",
        ".ic v(xlane.ck4i)=0.6", ".ic v(xlane.xpi_e.mix)=0.4"] + [f".ic v(xlane.xsel.n{index})=0.5" for index in range(100)]
    lines = psij.path_start(held)
    assert ".ic v(xoff.clk_d)=0.1" in lines and ".ic v(xin_phase.xpi_d.node7)=0.3" in lines
    assert ".ic v(xideal.xdp0.op)=0.2" in lines and ".ic v(xideal.clk_2g)=0" in lines
    assert ".ic v(xideal.ck4i)=0.6" in lines
    assert not any(line.startswith((".ic v(xoff.xdp0", ".ic v(xoff.clk_2g", ".ic v(xoff.ck4i")) for line in lines)
    assert not any("xctle" in line or "xpi_e" in line for line in lines)
    assert len(lines) == 3 * 401 + 103
    with pytest.raises(psij.PsijError, match="only 1 interpolator"):
        psij.path_start(held[400:])
    with pytest.raises(psij.PsijError, match="only 3 load"):
        psij.path_start(held[:406])
    with pytest.raises(psij.PsijError, match="unexpected"):
        psij.path_start([*held, ".nodeset v(x)=1"])
