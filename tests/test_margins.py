import pytest

from model import margins


def write_run(folder, logs):
    for (bench, corner), text in logs.items():
        path = folder / bench / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)
    return folder


def test_table_puts_both_views_side_by_side(tmp_path):
    single = margins.read_run(write_run(tmp_path / "single", {("lane", "ss"): "eye_height_mv = 120.4\nbits = 128\n"}))
    doubled = margins.read_run(write_run(tmp_path / "doubled", {("lane", "ss"): "eye_height_mv = 101.6\n"}))
    text = margins.table(single, doubled)
    assert "| Lane eye height at the slicers' thresholds, conditioned | ss | at least 40 mV at ss | 120 mV | 102 mV |" in text
    # a figure the run did not print and a bench that did not run are said plainly
    assert "| Lane bits counted | ss | at least 127 | 128 | no figure |" in text
    assert "| Lane bits counted | tt | at least 127 | not run | not run |" in text


def test_figures_keep_only_whole_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("lane: error near eye_height_mv = 3 mV\nerrors = 0\nerrors = 2\n")
    assert margins.figures(log) == {"errors": 2.0}


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.read_run(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(margins.MarginError):
        margins.read_run(tmp_path / "empty")
