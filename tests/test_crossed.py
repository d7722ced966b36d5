from pathlib import Path

import pytest

from model import corners, crossed


def test_crossed_corners_resolve():
    assert corners.parameters("ss_cold") == {"vdd": 0.665, "temp": 0, "rscale": 1.2, "cscale": 1.2}
    assert corners.parameters("ff_rc_high") == {"vdd": 0.735, "temp": 0, "rscale": 1.2, "cscale": 1.2}
    assert "7nm_FF.pm" in corners.header("ff_hot_low") and ".temp 100" in corners.header("ff_hot_low")
    assert "rshunt=1e12" in corners.header("ss_rc_low")
    assert set(corners.corners()) == {"tt", "ss", "ff"}


def test_unknown_corner_stops():
    with pytest.raises(SystemExit):
        corners.header("ss_hot_high")


def test_every_listed_bench_exists():
    for _, bench, _ in crossed.BENCHES:
        assert (corners.ROOT / "benches" / bench).is_file(), bench


def test_failure_and_missing_figure_are_marked():
    results = {"ss_cold": ({"errors": 0.0, "delay_ps": 40.0}, None),
               "ff_hot_low": ({"errors": 0.0}, None),
               "ss_rc_low": ({}, "ngspice ran past 30 min")}
    lines = crossed.table("x.sp", None, list(results), results)
    row = next(line for line in lines if line.startswith("delay_ps"))
    assert "40" in row and "MISSING" in row and "FAILED" in row
    assert any(line.startswith("FAILED x.sp at ss_rc_low") for line in lines)
    assert crossed.failed(results) == ["ff_hot_low", "ss_rc_low"]


def test_clean_results_pass_in_either_order():
    good = {"a": ({"x": 1.0, "y": 2.0}, None), "b": ({"y": 3.0, "x": 4.0}, None)}
    assert crossed.failed(good) == []
    assert crossed.failed(dict(reversed(list(good.items())))) == []


def test_hidden_figures_leave_the_table():
    results = {"a": ({"delay_c0": 1.0, "inl_ps": 2.0}, None)}
    lines = crossed.table("pi.sp", r"delay_c\d+", ["a"], results)
    assert not any(line.startswith("delay_c0") for line in lines)
    assert any(line.startswith("inl_ps") for line in lines)


def test_a_deck_that_fails_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "FOLDER", tmp_path)
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "broken.sp").write_text("broken\nthis is not a deck\n.end\n")
    figures, failure = crossed.run_one("broken.sp", "ss_cold", minutes=1)
    assert figures == {} and failure
