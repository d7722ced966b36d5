import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dfe_timing  # noqa: E402
from model import corners  # noqa: E402

HEADER = ".include /kit/7nm_SS.pm\n.temp 100\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n"
NETLIST = "/runs/cells.spice"
DECK = """* small deck: a slicer on the doubled wire
.include "../circuits/rx_bias.sp"
.include "../circuits/rx_slicer.sp"

.param vdd=0.70 rscale=1 cscale=1
.param dfe_wire=0.30f
xslicer inp inn clk 0 0 0 0 0 0 0 q qb vbn vdd 0 rx_slicer cw={dfe_wire}
cq q 0 {(0.35f+dfe_wire)*cscale}
.control
run
print v(q)
.endc
.end
"""


def wire_values(text):
    return re.findall(r"(?im)^\s*\.param\b.*\bdfe_wire\s*=\s*(\S+)", text)


# COMPOSITION

def test_the_views_wire_load_replaces_the_decks_own():
    text = dfe_timing.compose(DECK, HEADER, ".param dfe_wire=0.15f", NETLIST)
    lines = text.split("\n")
    assert lines[0] == "* small deck: a slicer on the doubled wire"
    assert wire_values(text) == ["0.15f"]
    assert lines.index(".param dfe_wire=0.15f") < lines.index("xslicer inp inn clk 0 0 0 0 0 0 0 q qb vbn vdd 0 "
                                                                "rx_slicer cw={dfe_wire}")
    assert "../circuits" not in text
    assert ".param vdd=0.70 rscale=1 cscale=1" not in text
    assert f'.include "{NETLIST}"' in lines
    assert lines[lines.index(".endc") - 1] == f"echo {dfe_timing.FINISHED}"
    assert text.rstrip().endswith(".end") and text.count("\n.end\n") == 1


def test_the_deck_order_does_not_matter():
    # the deck's own wire line after its instances still gives way to the view
    late = DECK.replace(".param dfe_wire=0.30f\n", "").replace(".control", ".param dfe_wire=0.30f\n.control")
    assert wire_values(dfe_timing.compose(late, HEADER, ".param dfe_wire=0.15f", NETLIST)) == ["0.15f"]


@pytest.mark.parametrize("view, value", [("1x", "0.15f"), ("doubled", "0.30f")])
@pytest.mark.parametrize("deck", [dfe_timing.CLOCK_TO_LATCH_DECK, dfe_timing.SUMMER_DECK, dfe_timing.SELECT_DECK])
def test_every_deck_takes_the_view(monkeypatch, deck, view, value):
    monkeypatch.setenv(corners.WIRE_VIEW_VARIABLE, view)
    text = dfe_timing.compose((ROOT / "benches" / deck).read_text(), HEADER, corners.dfe_wire_param(), NETLIST)
    assert wire_values(text) == [value]
    assert re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", text) == ["0.665"]
    assert "cw={dfe_wire}" in text


@pytest.mark.parametrize("broken", [
    DECK.replace(".param dfe_wire=0.30f\n", ""),                                   # no wire load
    DECK.replace(".param dfe_wire=0.30f", ".param dfe_wire=0.30f\n.param dfe_wire=0.15f"),   # two
    DECK.replace(".param dfe_wire=0.30f", ".param slicer_ps=35 dfe_wire=0.30f"),   # shared line
    DECK.replace(".endc\n", ""),                                                   # no control end
    DECK.replace('"../circuits/rx_bias.sp"', '"clock_source.sp"'),                 # relative include
])
def test_a_deck_that_cannot_be_composed_fails(broken):
    with pytest.raises(dfe_timing.TimingError):
        dfe_timing.compose(broken, HEADER, ".param dfe_wire=0.15f", NETLIST)


def test_the_view_line_must_set_the_wire_load():
    with pytest.raises(dfe_timing.TimingError):
        dfe_timing.compose(DECK, HEADER, ".param vdd=0.7", NETLIST)


def test_the_select_decks_delays_are_rewritten():
    text = (ROOT / "benches" / dfe_timing.SELECT_DECK).read_text()
    assert dfe_timing.deck_delays(text) == ["20", "35", "48"]
    rewritten = dfe_timing.with_delays(text, ["47.09"])
    assert dfe_timing.deck_delays(rewritten) == ["47.09"]
    assert len(rewritten.split("\n")) == len(text.split("\n"))
    with pytest.raises(dfe_timing.TimingError):
        dfe_timing.with_delays(text, ["47.09p"])
    with pytest.raises(dfe_timing.TimingError):
        dfe_timing.with_delays(text.replace("foreach delay", "foreach slicer"), ["47.09"])
    with pytest.raises(dfe_timing.TimingError):
        dfe_timing.deck_delays(text + "\nforeach delay 20\n")


# LOGS AND FIGURES

LOG = f"""Circuit: * slicer_clkq
Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
No. of Data Rows : 2204
clk_q_rise_ps = 4.137240e+01
clk_q_fall_ps = 4.858980e+01
errors_47.09 = 0
{dfe_timing.FINISHED}
"""


def test_figures_are_read_by_name():
    found = dfe_timing.pick(LOG, ["clk_q_rise_ps", "clk_q_fall_ps", "errors_47.09"], "log")
    assert found == {"clk_q_rise_ps": 41.3724, "clk_q_fall_ps": 48.5898, "errors_47.09": 0.0}


@pytest.mark.parametrize("log", [
    LOG.replace("clk_q_fall_ps = 4.858980e+01\n", ""),                               # missing
    LOG + "clk_q_fall_ps = 4.858980e+01\n",                                          # doubled
    LOG.replace("4.858980e+01", "4.85.8e"),                                          # garbled
    LOG.replace("4.858980e+01", "nan"),                                              # not finite
])
def test_a_missing_doubled_or_garbled_figure_fails(log):
    with pytest.raises(dfe_timing.TimingError):
        dfe_timing.pick(log, ["clk_q_rise_ps", "clk_q_fall_ps"], "log")


def test_a_clean_log_passes():
    dfe_timing.check_log(LOG, 1, "log")
    # a figure named after errors is no error
    dfe_timing.check_log(LOG + "select_errors = 0\nforce_errors = 0\n", 1, "log")


@pytest.mark.parametrize("log, analyses", [
    (LOG + "Error: measure  tap90  when(WHEN) : out of interval\n", 1),
    (LOG + " meas tran tap90 when v(a)=0.5 rise=2 failed!\n", 1),
    (LOG + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n", 1),
    (LOG + "Warning: singular matrix:  check node xdut.mux_even\n", 1),
    (LOG, 2),                                                                        # an analysis missing
    (LOG.replace(dfe_timing.FINISHED, ""), 1),                                       # stopped early
])
def test_a_failed_run_fails(log, analyses):
    with pytest.raises(dfe_timing.TimingError):
        dfe_timing.check_log(log, analyses, "log")


def test_a_singular_matrix_that_stepping_cured_passes():
    dfe_timing.check_log(LOG + "Warning: singular matrix\nNote: Dynamic gmin stepping completed\n", 1, "log")


def select_log(label, **values):
    figures = {"slicer_delay": 49, "clock_offset": 2.5, "clockb_offset": 2.5, "errors": 0, "extra_transitions": 0,
               "latch_setup_slack": 65.5, "latch_hold_slack": 35, "decision_to_output": 92.5, "mon_errors": 0,
               **values}
    return "\n".join(f"{name}_{label} = {value}" for name, value in figures.items()) + "\n"


def test_a_select_run_is_read_under_plain_names():
    run = dfe_timing.select_run(select_log("47.09") + select_log("48", errors=4), "47.09", "log")
    assert run["errors"] == 0 and run["latch_setup_slack"] == 65.5


def test_a_select_run_that_found_no_edge_fails():
    # the deck's edge search gives 1 s where no edge moved
    with pytest.raises(dfe_timing.TimingError):
        dfe_timing.select_run(select_log("47.09", latch_setup_slack=1e12), "47.09", "log")


# MARGINS

def test_clock_to_latch_is_the_slower_edge():
    assert dfe_timing.clock_to_latch(41.4, 48.6) == 48.6
    assert dfe_timing.clock_to_latch(48.6, 41.4) == 48.6


def test_the_decision_to_output_counts_from_the_edge_at_the_pins():
    # the deck counts from the nominal edge, and the edge reached the pins 2.5 ps later
    run = {"decision_to_output": 92.5, "clock_offset": 2.5, "clockb_offset": 3.0}
    assert dfe_timing.decision_to_output(run) == pytest.approx(90.0)
    swapped = {"decision_to_output": 92.5, "clock_offset": 3.0, "clockb_offset": 2.5}
    assert dfe_timing.decision_to_output(swapped) == pytest.approx(90.0)


def test_the_tap2_margin_is_two_ui_less_the_loop():
    # 125 ps less 90 ps to the held output less 10.2 ps of summer settling
    assert dfe_timing.tap2_margin(90.0, 10.2) == pytest.approx(24.8)
    assert dfe_timing.tap2_margin(100.0, 30.0) == pytest.approx(-5.0)


def test_the_delay_request_makes_up_for_the_drivers():
    # the drivers add 1.5 ps at 48 and 0.5 ps at 35; at 45.4 that is 1.27 ps
    swept = {20.0: 21.5, 35.0: 35.5, 48.0: 49.5}
    assert dfe_timing.first_request(45.4, swept) == pytest.approx(45.4 - (0.5 + 1.0 * 10.4 / 13))
    assert dfe_timing.first_request(55.0, swept) == pytest.approx(53.5)      # beyond the runs, the nearest
    assert dfe_timing.corrected_request(47.09, 49.5, 48.59) == pytest.approx(46.18)
    assert dfe_timing.corrected_request(47.09, 47.5, 48.59) == pytest.approx(48.18)
    assert dfe_timing.label(46.184) == "46.18"
