import numpy as np
import pytest

from model import blocks, corners, link, mismatch
from model.constants import PERIOD, UI
from model.lane_model import CODES, PHASES
from model.run import CharacterisationError

VDD = 0.7


# LANE INSTANCES

def test_lane_instances_and_their_nets():
    instances, capacitors = blocks.lane_body()
    assert {"xctle", "xgain", "xsum_e", "xdp0", "xpi_d", "xbuf_e"} <= set(instances)
    assert blocks.nets(instances["xdp0"])[:3] == ["sump_e", "sumn_e", "clk_d"]
    assert any(capacitor.split()[1] == "sump_e" for capacitor in capacitors)


def test_lane_deck_shifts_each_device_by_its_lane_path(tmp_path):
    netlist = blocks.cells_netlist(tmp_path)
    text = blocks.lane_deck("probe", "* header", netlist, ["xdp0"], ["vsupply vdd 0 0.7"], ["op"], "heron",
                            renames={"xdp0": {"sump_e": "inp"}})
    copy = text.split("* xlane.xdp0\n")[1]
    device = next(line for line in copy.split("\n") if line.startswith("N2 "))
    assert float(device.split("delvtrand=")[1]) == pytest.approx(mismatch.draw("heron", "xlane.xdp0.n2"), abs=1e-6)
    instance = next(line for line in text.split("\n") if line.startswith("xdp0 "))
    assert instance.split()[1] == "inp" and instance.split()[2] == "sumn_e"
    assert "cw_sumn_e sumn_e" in text and "cw_sump_e sump_e" not in text
    assert text.rstrip().endswith(".end") and "echo probe_finished" in text
    with pytest.raises(CharacterisationError, match="no instance"):
        blocks.lane_deck("probe", "", netlist, ["xnothing"], [], [], "heron")


def test_register_buses():
    assert blocks.bus("thr_dp0_", -5, 7, signed=True) == {"thr_dp0_6": 1, "thr_dp0_5": 0, "thr_dp0_4": 0,
                                                          "thr_dp0_3": 0, "thr_dp0_2": 1, "thr_dp0_1": 0, "thr_dp0_0": 1}
    assert blocks.bus("ctle_code", 6, 3) == {"ctle_code2": 1, "ctle_code1": 1, "ctle_code0": 0}


def test_supply_from_the_header():
    assert blocks.supply(corners.header("ss")) == pytest.approx(0.665)
    with pytest.raises(CharacterisationError):
        blocks.supply(".temp 25\n")


# NGSPICE AND FIGURES

def test_a_failing_deck_raises(tmp_path):
    with pytest.raises(CharacterisationError):
        blocks.simulate("broken\nxmissing a b no_such_cell\n.op\n.end\n", tmp_path, "broken")
    # a deck that runs but never reaches its end marker fails too
    with pytest.raises(CharacterisationError, match="no end"):
        blocks.simulate("quiet\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path, "quiet")


def test_figures_must_each_be_there_once():
    log = "offset_dp0 = 0.012\nother = 3\n"
    assert blocks.figures(log, ["offset_dp0"]) == {"offset_dp0": 0.012}
    with pytest.raises(CharacterisationError, match="no figure"):
        blocks.figures(log, ["offset_dn0"])
    with pytest.raises(CharacterisationError, match="twice"):
        blocks.figures(log + log, ["offset_dp0"])


# SLICER THRESHOLDS

def slicer_log(name="e1", offset=-0.0123, step=4.4e-3, codes=(0, 16, -16)):
    return "".join(f"threshold_{name}_{blocks.step_label(code)} = {offset + code * step:.9g}\n" for code in codes)


def test_slicer_offset_and_step_from_its_thresholds():
    offset, step = blocks.read_slicer(slicer_log(), "e1", 4e-3)
    assert offset == pytest.approx(-0.0123) and step == pytest.approx(4.4e-3)
    # the step is the slope through +-16, whatever the threshold at code 0
    bent = slicer_log().replace("threshold_e1_0 = -0.0123", "threshold_e1_0 = -0.0113")
    assert blocks.read_slicer(bent, "e1", 4e-3) == pytest.approx((-0.0113, 4.4e-3))


def test_slicer_searches_that_end_at_a_window_edge_fail():
    edge = blocks.OFFSET_WINDOW - 1e-4
    with pytest.raises(CharacterisationError, match="offset lies at the edge"):
        blocks.read_slicer(slicer_log(offset=edge, step=0), "e1", 4e-3)
    # twice the step, or a DAC whose sign is swapped, lies beyond the search around the guess
    for step in (8.8e-3, -4.4e-3):
        with pytest.raises(CharacterisationError, match="code \\+16 lies at the edge"):
            blocks.read_slicer(slicer_log(step=step), "e1", 4e-3)


def test_slicer_reader_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(CharacterisationError, match="threshold_e1_m16"):
        blocks.read_slicer(slicer_log(codes=(0, 16)), "e1", 4e-3)
    with pytest.raises(CharacterisationError, match="threshold_e1_p16"):
        blocks.read_slicer(slicer_log().replace("threshold_e1_p16 = ", "threshold_e1_p16 = x"), "e1", 4e-3)
    with pytest.raises(CharacterisationError):
        blocks.read_slicer(slicer_log(name="e0"), "e1", 4e-3)


@pytest.mark.parametrize("name, summer", [("dp0", "xsum_e"), ("mon", "xsum_e"), ("dn1", "xsum_o"), ("e0", "xsum_x")])
def test_slicer_deck_is_driven_by_its_own_summer(tmp_path, name, summer):
    netlist = blocks.cells_netlist(tmp_path)
    text = blocks.slicer_deck("* header", netlist, "heron", name, 0.5625, 4e-3)
    instances = [line.split()[0] for line in text.split("* LANE INSTANCES\n")[1].split("\n") if line.startswith("x")]
    assert instances == ["xbias", summer, f"x{name}"]
    half = summer[-1]
    assert f"vinp inp sump_{half} dc 0" in text and f"vinn sumn_{half} inn dc 0" in text
    assert "vgainp gainp 0 dc 0.5625" in text and "vgainn gainn 0 dc 0.5625" in text
    # +16 is searched from 0.8 to 1.4 guessed steps above code 0
    assert "let centre = threshold_0 - summer + 0.0704" in text and "let low = centre - 0.0192" in text
    assert "let centre = threshold_0 - summer - 0.0704" in text


def test_driver_of_a_net_that_no_summer_drives_fails(tmp_path):
    instances, _ = blocks.lane_body()
    ports = blocks.cell_ports(blocks.cells_netlist(tmp_path))
    assert blocks.driver(instances, "sumn_o", ports) == "xsum_o"
    with pytest.raises(CharacterisationError, match="0 summers"):
        blocks.driver(instances, "gainp", ports)


# FRONT END AT DC

def front_end_log(h2=(0.004, 0.0035), offset=(-0.05, 0.02), edge=-0.07, fe_step=0.003, cal_error=0.0):
    """The figures that front_end_dc echoes, for a front end of linear tap and trim."""
    lines = []
    for label, levels in blocks.front_end_states():
        tap = levels["sign"] if levels["calibrate"] else levels["decision"]
        values = [offset[half] + (1 - 2 * tap) * h2[half] * levels["code"] + fe_step * levels["trim"] for half in (0, 1)]
        values[0] += cal_error if levels["calibrate"] else 0.0
        values.append(edge + fe_step * levels["trim"])
        lines += [f"{label}_{summer} = {value:.9g}" for summer, value in zip("eox", values)]
    return "\n".join(lines) + "\ngain_common = 0.5625\n"


def test_front_end_levels_by_code():
    found = blocks.read_front_end_dc(front_end_log())
    assert found["h2"][0, 10] == pytest.approx(0.040) and found["h2"][1, 3] == pytest.approx(0.0105)
    assert found["offsets"][0] == pytest.approx(np.full(16, -0.05))
    # cal_sign 1 acts as d2 = 1: out = in - h2
    assert found["cal_levels"][0, 10, 1] == pytest.approx(-0.05 - 0.040)
    assert found["cal_levels"][1, 10, 0] == pytest.approx(0.02 + 0.035)
    assert found["edge_offset"] == pytest.approx(-0.07)
    assert found["fe_step"] == pytest.approx([0.003] * 3)
    assert found["gain_common"] == pytest.approx(0.5625)


def test_front_end_dc_deck_reads_the_gain_common_mode_once(tmp_path):
    text = blocks.front_end_dc_deck("* header", blocks.cells_netlist(tmp_path), "heron")
    assert text.count("let common = (v(gainp) + v(gainn))/2") == 1
    state = dict(blocks.front_end_states())[blocks.COMMON_STATE]
    assert (state["code"], state["calibrate"], state["trim"]) == (0, 0, 0)


def test_trim_step_fits_near_the_null():
    # a gain stage that compresses, balanced at code 14, 4 mV a code there
    codes = np.array(blocks.TRIM_VALUES)
    levels = 0.2 * np.tanh((codes - 14) * 0.02)
    step = blocks.trim_step(codes, levels)
    assert levels[codes == 0][0] + 14 * step == pytest.approx(0, abs=0.5e-3)
    assert step == pytest.approx(0.0039, rel=0.03)
    # the null at the other side of code 0
    mirrored = blocks.trim_step(codes, -levels[::-1])
    assert mirrored == pytest.approx(step, rel=1e-6)
    # no null within the range: fitted at the nearest end
    end = codes <= -57
    rise = levels[end] - levels[codes == 0][0]
    assert blocks.trim_step(codes, levels + 0.3) == pytest.approx(np.sum(codes[end] * rise) / np.sum(codes[end] ** 2))
    with pytest.raises(CharacterisationError, match="code 0"):
        blocks.trim_step(codes[codes != 0], levels[codes != 0])


def test_front_end_readers_fail_on_bad_logs():
    with pytest.raises(CharacterisationError, match="cal_en"):
        blocks.read_front_end_dc(front_end_log(cal_error=2e-3))
    with pytest.raises(CharacterisationError, match="fe_trim"):
        blocks.read_front_end_dc(front_end_log(fe_step=0.0001))
    # a DAC wired the wrong way round is measured as it is, for the model to carry
    assert blocks.read_front_end_dc(front_end_log(fe_step=-0.003))["fe_step"] == pytest.approx([-0.003] * 3)
    garbled = front_end_log().replace("tap_c3_d1_o = ", "tap_c3_d1_o = x")
    with pytest.raises(CharacterisationError, match="tap_c3_d1_o"):
        blocks.read_front_end_dc(garbled)
    with pytest.raises(CharacterisationError):
        blocks.read_front_end_dc(front_end_log().replace("inf", "").replace("tap_c0_d0_e = ", "tap_c0_d0_e = nan #"))
    with pytest.raises(CharacterisationError, match="gain_common"):
        blocks.read_front_end_dc(front_end_log().replace("gain_common = 0.5625", ""))
    with pytest.raises(CharacterisationError, match="gain stage output"):
        blocks.read_front_end_dc(front_end_log().replace("gain_common = 0.5625", "gain_common = -0.5"))


def test_missing_transfer_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="front_c0_cal0"):
        blocks.read_transfers(tmp_path)


# THRESHOLD DAC

def write_dac(folder, step=4e-3, tau=0.3e-9, span=blocks.DAC_SPAN):
    time = np.arange(0, span, 1e-12)
    low, high = -63 * step, 63 * step
    after = np.clip(time - blocks.DAC_CHANGE, 0, None)
    np.savetxt(folder / "dac.txt", np.column_stack([time, high + (low - high) * np.exp(-after / tau)]))


def test_dac_step_and_time_constant(tmp_path):
    write_dac(tmp_path)
    step, tau = blocks.read_slicer_dac(tmp_path)
    assert step == pytest.approx(4e-3, rel=1e-3) and tau == pytest.approx(0.3e-9, rel=0.01)
    write_dac(tmp_path, tau=0.45e-9)
    assert blocks.read_slicer_dac(tmp_path)[1] == pytest.approx(0.45e-9, rel=0.01)


def test_dac_reader_fails_unsettled_or_garbled(tmp_path):
    write_dac(tmp_path, tau=1.5e-9)
    with pytest.raises(CharacterisationError, match="settled"):
        blocks.read_slicer_dac(tmp_path)
    (tmp_path / "dac.txt").write_text("0 0\nx y\n")
    with pytest.raises(CharacterisationError):
        blocks.read_slicer_dac(tmp_path)


# CLOCKS

def square(times, edges, width=PERIOD / 2, rise=10e-12):
    """A clock of rising edges at the given times (mid-swing), VDD high for width."""
    wave = np.zeros_like(times)
    for edge in edges:
        wave += np.clip((times - edge) / rise + 0.5, 0, 1) - np.clip((times - edge - width) / rise + 0.5, 0, 1)
    return VDD * wave


def test_clock_path_delay_and_skew():
    times = np.arange(0, blocks.PATHS_SPAN, 0.5e-12)
    reference = blocks.CLOCK_START + np.arange(15) * PERIOD
    clock = square(times, reference + 70e-12)
    inverse = square(times, reference + 70e-12 + PERIOD / 2 + 3e-12)
    delay, skew = blocks.clock_path(times, square(times, reference), clock, inverse, VDD)
    assert delay == pytest.approx(70e-12, abs=0.05e-12) and skew == pytest.approx(3e-12, abs=0.05e-12)
    # a clock still moving by 2 ps a period has not settled
    drifting = square(times, reference + 70e-12 + np.arange(15) * 2e-12)
    with pytest.raises(CharacterisationError, match="settled"):
        blocks.clock_path(times, square(times, reference), drifting, inverse, VDD)


def test_sweep_table_follows_each_quadrant():
    # a delay that rises by 2.7 ps a code early in each quadrant and 1.3 ps late is quadratic, so it is kept exactly
    def delay(code):
        quadrant, inside = divmod(code, 16)
        return 40e-12 + quadrant * PERIOD / 4 + (2.7 * inside - 0.7 * inside ** 2 / 16) * 1e-12 * 31.25 / (
            2.7 * 16 - 0.7 * 16)

    segment = blocks.SWEEP_PERIODS * PERIOD
    stop = blocks.CLOCK_START + blocks.SWEEP_LEAD + len(blocks.SWEEP_CODES) * segment + PERIOD
    times = np.arange(0, stop, 0.5e-12)
    reference = blocks.CLOCK_START + np.arange(int(stop / PERIOD)) * PERIOD
    edges = []
    for edge in reference:
        index = min(max(int((edge - blocks.CLOCK_START - blocks.SWEEP_LEAD) // segment), 0), len(blocks.SWEEP_CODES) - 1)
        edges.append(edge + delay(blocks.SWEEP_CODES[index]))
    table = blocks.sweep_table(times, square(times, reference), square(times, np.array(edges)), VDD)
    expected = np.array([delay(code) for code in range(CODES)]) - delay(0)
    assert table == pytest.approx(expected, abs=0.02e-12)


def sweep_clocks(skew_of_code, swap=False):
    """Data clock and complement of the sweep deck, the complement skewed by skew_of_code(code)."""
    segment = blocks.SWEEP_PERIODS * PERIOD
    stop = blocks.CLOCK_START + blocks.SWEEP_LEAD + len(blocks.SKEW_CODES) * segment + PERIOD
    times = np.arange(0, stop, 0.5e-12)
    reference = blocks.CLOCK_START + np.arange(int(stop / PERIOD)) * PERIOD
    codes = [blocks.SKEW_CODES[min(max(int((edge - blocks.CLOCK_START - blocks.SWEEP_LEAD) // segment), 0),
                                   len(blocks.SKEW_CODES) - 1)] for edge in reference]
    edges = reference + 40e-12 + np.array(codes) * PERIOD / CODES
    clock = square(times, edges)
    inverse = square(times, edges + PERIOD / 2 + np.array([skew_of_code(code) for code in codes]))
    return (times, inverse, clock) if swap else (times, clock, inverse)


def test_odd_skew_table_reads_every_code():
    skew = lambda code: (1.0 + 2.0 * np.sin(2 * np.pi * code / CODES)) * 1e-12  # noqa: E731
    table = blocks.odd_skew_table(*sweep_clocks(skew), VDD)
    assert table.shape == (CODES,)
    for code in blocks.SKEW_CODES:
        assert table[code] == pytest.approx(skew(code), abs=0.05e-12)
    # codes between read ones are taken linearly, and 57 to 63 towards code 0
    assert table[4] == pytest.approx((skew(0) + skew(8)) / 2, abs=0.05e-12)
    assert table[60] == pytest.approx((skew(56) + skew(0)) / 2, abs=0.05e-12)
    # clk and clkb swapped read the opposite skew
    swapped = blocks.odd_skew_table(*sweep_clocks(skew, swap=True), VDD)
    assert swapped[16] == pytest.approx(-skew(16), abs=0.05e-12)


def test_odd_skew_table_fails_on_a_clock_that_is_not_the_complement():
    times, clock, _ = sweep_clocks(lambda code: 0.0)
    with pytest.raises(CharacterisationError, match="not the complement"):
        blocks.odd_skew_table(times, clock, clock, VDD)
    with pytest.raises(CharacterisationError, match="too few edges"):
        blocks.odd_skew_table(times, clock, np.zeros_like(clock), VDD)


def test_edge_delays_pairs_each_reference_with_the_next_clock():
    times = np.arange(0, 1e-9, 0.5e-12)
    reference = square(times, [100e-12, 225e-12, 350e-12])
    clock = square(times, [180e-12, 305e-12, 430e-12])
    assert blocks.edge_delays(times, reference, clock, VDD / 2, [200e-12, 400e-12]) == pytest.approx([80e-12] * 2,
                                                                                                      abs=0.05e-12)
    with pytest.raises(CharacterisationError):
        blocks.edge_delays(times, reference, clock, VDD / 2, [50e-12])


# PULSES

def test_summer_pulses_on_the_model_grid():
    step = 0.25e-12
    time = np.arange(-100e-12, 8e-9, step)
    pads = np.where(np.abs(time - 3e-9) < UI / 2, 0.1, 0.0)
    flat = lambda frequency: np.ones(np.shape(frequency), dtype=complex)
    delayed = lambda frequency: np.exp(-2j * np.pi * np.asarray(frequency) * 20e-12) * 0.5
    halves = [lambda frequency, gain=gain: gain * flat(frequency) for gain in (0.1, 0.2, 0.3)]
    start, pulses, residuals = blocks.summer_pulses(time, pads, [flat] * 4 + [delayed] * 4, halves)
    assert pulses.shape == residuals.shape == (8, pulses.shape[1]) and pulses.shape[1] % PHASES == 0
    grid = start + np.arange(pulses.shape[1]) * UI / PHASES
    assert grid[np.argmax(pulses[0] > 0.05)] == pytest.approx(3e-9 - UI / 2, abs=1e-12)
    assert grid[np.argmax(pulses[7] > 0.025)] == pytest.approx(3e-9 - UI / 2 + 20e-12, abs=1.5e-12)
    assert pulses[7].max() == pytest.approx(0.05, rel=0.02)
    assert start < 3e-9 - UI and grid[-1] > 3e-9 + UI
    # residuals read at codes 0, 3 and 7, and interpolated between them
    assert residuals.max(axis=1) == pytest.approx([0.01, 0.01 + 0.01 / 3, 0.01 + 0.02 / 3, 0.02, 0.0225, 0.025,
                                                   0.0275, 0.03], rel=0.02)
    with pytest.raises(CharacterisationError):
        blocks.summer_pulses(time, np.zeros_like(time), [flat] * 8, halves)
    with pytest.raises(CharacterisationError):
        blocks.summer_pulses(time, pads, [flat] * 8, [flat] * 8)


def test_summary_of_the_synthetic_link():
    from model.lane_model import Parameters

    figures = blocks.summary(Parameters.synthetic())
    assert figures["ctle4_main_mv"] == pytest.approx(150) and figures["ctle4_h1_mv"] == pytest.approx(40)
    assert figures["slicer_offset_dn1_mv"] == pytest.approx(-14)
    assert figures["dac_step_mv"] == figures["dac_step_e0_mv"] == pytest.approx(4)
    assert figures["pi_span_ps"] == pytest.approx(125 * 63 / 64)
    assert link.BER == 1e-12
