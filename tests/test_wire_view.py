import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import wire_view  # noqa: E402
from model import blocks  # noqa: E402

CELLS = """\
* cells
.subckt leaf a vdd vss cw=0.15f
N1 a inner vss vss nmos_lvt l=20n nfin=1   $ unit
cw1 inner vss {cw*cscale}
.ends leaf

.subckt block in out vdd vss cw=0.15f
xleaf in vdd vss leaf cw={cw}
N1 out mid vss vss nmos_lvt l=20n nfin=2
N2 mid in vss vss nmos_lvt l=20n nfin=2
cw1 mid vss {cw*cscale}
cload out vss {2f*cscale}
.ends block

.subckt other in out vdd vss
N1 out in local vss nmos_lvt l=20n nfin=1
cw1 local vss {0.15f*cscale}
.ends other
"""

LANE = """\
* lane
.subckt rx_lane pin pout vdd vss
+ dfe_wire=0.30f
xfront pin a vdd vss other
xdp0 a b vdd vss block cw={dfe_wire}
xsel b c vdd vss block cw={dfe_wire}
xback c pout vdd vss other
cw_a a vss {0.15f*cscale}
cw_b b vss {dfe_wire*cscale}
cw_c c vss {0.15f*cscale}
.ends rx_lane
"""


def measure(cells=CELLS, lane=LANE, dfe_wire=0.30e-15):
    built = wire_view.Lane(wire_view.definitions(cells, lane), {"dfe_wire": dfe_wire})
    values, classes, loads = wire_view.figures(built)
    return values, classes, loads


# CLASSES

def test_block_nets_and_the_rest_are_told_apart():
    values, classes, loads = measure()
    assert {net for net, kind in classes.items() if kind == "dfe"} == {
        "b", "xdp0.mid", "xdp0.xleaf.inner", "xsel.mid", "xsel.xleaf.inner"}
    assert {net for net, kind in classes.items() if kind == "other"} == {"a", "c", "xfront.local", "xback.local"}
    assert values == {"dfe_nets": 5, "dfe_nets_off_view": 0, "other_nets": 4, "other_nets_off_estimate": 0,
                      "nets_without_wire": 0}
    assert loads["b"] == pytest.approx(0.30e-15)


def test_ports_supplies_and_ground_do_not_count():
    _, classes, _ = measure()
    assert not {"pin", "pout", "vdd", "vss", "0"} & set(classes)


# SLIPS IN THE VIEW

def test_an_instance_left_at_1x_in_the_block_is_counted():
    values, _, loads = measure(lane=LANE.replace("xsel b c vdd vss block cw={dfe_wire}", "xsel b c vdd vss block"))
    assert values["dfe_nets_off_view"] == 2
    assert loads["xsel.mid"] == pytest.approx(0.15e-15)
    assert values["other_nets_off_estimate"] == 0


def test_a_sub_cell_left_without_its_load_is_counted_in_each_instance():
    values, _, _ = measure(cells=CELLS.replace("xleaf in vdd vss leaf cw={cw}", "xleaf in vdd vss leaf"))
    assert values["dfe_nets_off_view"] == 2


def test_a_doubled_load_outside_the_block_is_counted():
    values, _, loads = measure(lane=LANE.replace("cw_c c vss {0.15f*cscale}", "cw_c c vss {dfe_wire*cscale}"))
    assert values["other_nets_off_estimate"] == 1
    assert values["dfe_nets_off_view"] == 0
    assert loads["c"] == pytest.approx(0.30e-15)


def test_a_second_wire_capacitor_on_a_net_is_summed():
    values, _, loads = measure(lane=LANE.replace(".ends rx_lane", "cw_b2 b vss {0.15f*cscale}\n.ends rx_lane"))
    assert loads["b"] == pytest.approx(0.45e-15)
    assert values["dfe_nets_off_view"] == 1


def test_a_net_without_wire_is_counted_once_and_is_off():
    values, _, _ = measure(lane=LANE.replace("cw_c c vss {0.15f*cscale}\n", ""))
    assert values["nets_without_wire"] == 1
    assert values["other_nets_off_estimate"] == 1


def test_a_designed_capacitor_is_not_wire():
    values, _, loads = measure(lane=LANE.replace(".ends rx_lane", "cpad a vss {10f*cscale}\n.ends rx_lane"))
    assert loads["a"] == pytest.approx(0.15e-15)
    assert values["other_nets_off_estimate"] == 0


# PARAMETERS

def test_nested_parameters_pass_through_each_level():
    _, _, loads = measure(dfe_wire=0.45e-15)
    assert loads["xsel.xleaf.inner"] == pytest.approx(0.45e-15)
    assert loads["xdp0.mid"] == pytest.approx(0.45e-15)
    assert loads["xfront.local"] == pytest.approx(0.15e-15)


def test_the_lane_default_holds_when_no_value_is_given():
    built = wire_view.Lane(wire_view.definitions(CELLS, LANE.replace("0.30f", "0.6f")))
    _, _, loads = wire_view.figures(built)
    assert loads["xsel.xleaf.inner"] == pytest.approx(0.6e-15)


def test_an_expression_in_an_instance_parameter_is_evaluated_in_the_parent():
    cells = CELLS.replace("xleaf in vdd vss leaf cw={cw}", "xleaf in vdd vss leaf cw={(cw + 0.1f) * 2 - 0.2f}")
    _, _, loads = measure(cells=cells, dfe_wire=0.25e-15)
    assert loads["xdp0.xleaf.inner"] == pytest.approx(0.5e-15)


def test_numbers_take_spice_suffixes():
    assert wire_view.number("1.6meg") == pytest.approx(1.6e6)
    assert wire_view.number("2m") == pytest.approx(2e-3)
    assert wire_view.number("0.30f") == pytest.approx(0.30e-15)
    assert wire_view.evaluate("{-3k/2}", {}) == pytest.approx(-1500)
    assert wire_view.evaluate("{cw*cscale}", {"cw": 2.0, "cscale": 1.2}) == pytest.approx(2.4)


# GARBLED INPUT

@pytest.mark.parametrize("old, new", [
    ("cw1 inner vss {cw*cscale}", "cw1 inner vss {cw*cscale"),             # unclosed brace
    ("cw1 inner vss {cw*cscale}", "cw1 inner vss {cw*scale}"),             # unknown parameter
    ("cw1 inner vss {cw*cscale}", "cw1 inner vss {0.15ff*cscale}"),        # garbled number
    ("cw1 inner vss {cw*cscale}", "cw1 inner vss {max(cw, 1f)}"),          # function
    ("cw1 inner vss {cw*cscale}", "cw1 inner vss {cw*cscale} m=2"),        # extra word
    ("cw1 inner vss {cw*cscale}", "cw1 inner {cw*cscale}"),                # missing node
    ("cw1 inner vss {cw*cscale}", "cw1 inner a vss {cw*cscale}"),          # extra node
    ("cw1 inner vss {cw*cscale}", "vbad inner vss 0.3"),                   # source in a cell
    ("xleaf in vdd vss leaf cw={cw}", "xleaf in vdd leaf cw={cw}"),        # port count
    ("xleaf in vdd vss leaf cw={cw}", "xleaf in vdd vss leaf wc={cw}"),    # unknown parameter
    ("xleaf in vdd vss leaf cw={cw}", "xleaf in vdd vss lief cw={cw}"),    # unknown subcircuit
    ("xleaf in vdd vss leaf cw={cw}", "xleaf in vdd cw={cw} vss leaf"),    # net after a parameter
    ("N1 a inner vss vss nmos_lvt l=20n nfin=1", "N1 a inner vss nmos_lvt l=20n nfin=1"),
    ("N1 a inner vss vss nmos_lvt l=20n nfin=1", "N1 a inner vss vss nmos_lvt l=20n nfin={fins}"),
    (".ends leaf", ""),                                                     # no .ends
])
def test_a_garbled_cell_fails(old, new):
    cells = CELLS.replace(old, new, 1)
    assert cells != CELLS
    with pytest.raises(wire_view.WireError):
        measure(cells=cells)


def test_a_line_outside_any_subcircuit_fails():
    with pytest.raises(wire_view.WireError):
        measure(cells=CELLS + "cw9 a vss 1f\n")


def test_a_wire_capacitor_between_two_nets_fails():
    with pytest.raises(wire_view.WireError, match="joins two nets"):
        measure(lane=LANE.replace("cw_c c vss", "cw_c c a"))


def test_a_wire_capacitor_to_a_signal_port_fails():
    with pytest.raises(wire_view.WireError, match="not to a supply"):
        measure(lane=LANE.replace("cw_c c vss", "cw_c c pin"))


def test_a_missing_lane_fails():
    with pytest.raises(wire_view.WireError):
        measure(lane=LANE.replace("rx_lane", "rx_lame"))


# THE PROJECT'S LANE

def test_the_lane_nets_of_the_block_are_the_slicer_outputs():
    cells = "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in blocks.CELLS)
    built = wire_view.Lane(wire_view.definitions(cells, wire_view.LANE.read_text()), {"dfe_wire": 0.30e-15})
    classes = wire_view.classify(built)
    assert {net for net, kind in classes.items() if kind == "dfe" and "." not in net} == {
        f"{name}{half}{suffix}" for name in ("dp", "dn") for half in "01" for suffix in ("", "b")}
    assert classes["sump_e"] == classes["clk_d"] == classes["d_even"] == classes["mon"] == "other"


def test_the_bench_fails_without_its_netlist(tmp_path):
    environment = {**os.environ, "SIGNOFF_NETLIST": str(tmp_path / "missing.spice"), "SIGNOFF_DIR": str(tmp_path),
                   "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "wire_view.py")], env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "dfe_nets" not in done.stdout
