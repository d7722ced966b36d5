import numpy as np
import pytest

from model import mismatch

NETLIST = """
* two levels
.subckt leaf a b vss
N1 a b vss vss nmos_lvt l=20n nfin=2   $ pair
N2 b a vss vss nmos_lvt
+ l=20n nfin=2
r1 a b {1k*rscale}
.ends leaf

.subckt top a b vss
xone a b vss leaf
xtwo b a vss leaf
.ends top
"""


def test_a_draw_depends_on_seed_and_path_only():
    assert mismatch.draw("heron", "xlane.xdp0.n1") == mismatch.draw("heron", "XLANE.XDP0.N1")
    assert mismatch.draw("heron", "xlane.xdp0.n1") != mismatch.draw("heron", "xlane.xdp1.n1")
    assert mismatch.draw("heron", "xlane.xdp0.n1") != mismatch.draw("alder", "xlane.xdp0.n1")


def test_draws_have_the_stated_sigma():
    shifts = np.array([mismatch.draw("heron", f"xlane.n{index}") for index in range(4000)])
    assert abs(shifts.std() - mismatch.SIGMA) < 0.05 * mismatch.SIGMA
    assert abs(shifts.mean()) < 4 * mismatch.SIGMA / np.sqrt(shifts.size)


def test_every_instance_gets_its_own_copy_with_its_own_draws():
    text, lines, shifts = mismatch.seed_instances(NETLIST, [("xlane a b 0 top", None)], "heron")
    assert lines == ["xlane a b 0 top__m0"]
    assert sorted(shifts) == ["xlane.xone.n1", "xlane.xone.n2", "xlane.xtwo.n1", "xlane.xtwo.n2"]
    assert shifts["xlane.xone.n1"] == mismatch.draw("heron", "xlane.xone.n1")
    assert text.count(".ends") == 3
    assert f"delvtrand={shifts['xlane.xtwo.n2']:.6g}" in text
    # the continuation line is joined, the comment dropped, and the resistor left alone
    assert "nfin=2 delvtrand=" in text and "$" not in text and "{1k*rscale}" in text


def test_a_block_bench_gets_the_lane_draw_through_its_path():
    _, whole, lane = mismatch.seed_instances(NETLIST, [("xlane a b 0 top", None)], "heron")
    _, part, block = mismatch.seed_instances(NETLIST, [("xleaf p q 0 leaf", "xlane.xtwo")], "heron")
    assert part == ["xleaf p q 0 leaf__m0"]
    assert block == {path: shift for path, shift in lane.items() if path.startswith("xlane.xtwo.")}


def test_faults_in_the_netlist_fail():
    with pytest.raises(mismatch.NetlistError):
        mismatch.seed_instances(NETLIST, [("xlane a b 0 missing", None)], "heron")
    with pytest.raises(mismatch.NetlistError):
        mismatch.seed_instances(NETLIST.replace("nfin=2   $", "nfin=2 delvtrand=0.01 $"), [("x1 a b 0 leaf", None)], "heron")
    with pytest.raises(mismatch.NetlistError):
        mismatch.subcircuits(".subckt open a\nN1 a a a a nmos_lvt\n")
    with pytest.raises(mismatch.NetlistError):
        mismatch.seed_instances(NETLIST, [("x1 a b 0 leaf", "xlane.xone"), ("x2 a b 0 leaf", "xlane.xone")], "heron")
