import json

import pytest

from model import cosim, jtol, plots

BITS = cosim.TOLERANCE_BITS


def point(value, errors=0, bits=BITS + 32, locked=True):
    return {"value": value, "locked": locked, "errors": None if not locked else errors, "bits": bits if locked else 0,
            "model_errors": 0, "model_bits": bits}


# POINTS AND LADDERS

def test_a_point_passes_only_locked_error_free_and_long_enough():
    assert cosim.passes(point(1.0), BITS)
    assert not cosim.passes(point(1.0, errors=1), BITS)
    assert not cosim.passes(point(1.0, bits=BITS - 32), BITS)
    assert not cosim.passes(point(1.0, locked=False), BITS)


def test_ladder_outcome_keeps_the_largest_pass_and_the_first_failure():
    points = [point(0.3), point(0.6), point(0.9), point(1.2), point(1.5), point(2.0, errors=47648)]
    assert cosim.ladder_outcome(points) == (1.5, 2.0)
    assert cosim.ladder_outcome(points[:3]) == (0.9, None)
    assert cosim.ladder_outcome([point(0.3, locked=False)]) == (None, 0.3)


def test_ladder_outcome_refuses_points_out_of_order():
    with pytest.raises(ValueError):
        cosim.ladder_outcome([point(0.6), point(0.9, errors=3), point(1.2)])
    with pytest.raises(ValueError):
        cosim.ladder_outcome([point(0.9), point(0.6)])


def test_ladders_bracket_the_expected_limit():
    assert jtol.expected_limit(4e6) == pytest.approx(1.75)
    assert jtol.expected_limit(1e6) == pytest.approx(7.0)
    assert jtol.expected_limit(100e6) == pytest.approx(0.6)
    for frequency in jtol.FREQUENCIES_HZ:
        amplitudes = jtol.ladder(frequency)
        limit = jtol.expected_limit(frequency)
        assert amplitudes == sorted(amplitudes)
        assert amplitudes[0] <= limit <= amplitudes[-1]
        assert amplitudes[0] >= 0.5 * limit - 1e-9
    # the bench's pass and failure at 4 MHz and 100 MHz both lie on these ladders
    assert {1.5, 2.0} <= set(jtol.ladder(4e6))
    assert {0.6, 0.8} <= set(jtol.ladder(100e6))


def test_frequencies_cover_the_specification_points():
    frequencies = set(jtol.FREQUENCIES_HZ)
    assert min(frequencies) == 1e6 and max(frequencies) == 200e6
    assert all(frequency in frequencies for frequency, _ in jtol.specification())


def test_specification_reads_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "jtol_100mhz"\nmin = 0.1\n\n[[spec]]\nname = "jtol_4mhz"\nmin = 0.6\n\n'
                      '[[spec]]\nname = "frequency_offset_tolerance"\nmin = 300\n')
    assert jtol.specification(limits) == [(4e6, 0.6), (100e6, 0.1)]
    limits.write_text('[[spec]]\nname = "training_time"\nmax = 10\n')
    with pytest.raises(jtol.JitterError):
        jtol.specification(limits)


def test_summary_marks_each_point():
    sweep = [{"frequency_hz": 4e6, "ladder_uipp": [1.0, 1.5, 2.0],
              "points": [point(1.0), point(1.5), point(2.0, errors=5)]}]
    entry, = jtol.summary(sweep)
    assert (entry["tolerated_uipp"], entry["failed_uipp"]) == (1.5, 2.0)
    assert [item["passed"] for item in entry["points"]] == [True, True, False]
    with pytest.raises(jtol.JitterError):
        jtol.summary([{"frequency_hz": 4e6, "ladder_uipp": [1.0], "points": []}])


# FILES

def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(jtol.JitterError):
        jtol.parameters_file("tt", tmp_path / "parameters.json")
    given = tmp_path / "parameters.json"
    given.write_text("{}")
    assert jtol.parameters_file("tt", given) == given


def test_train_refuses_a_ladder_that_does_not_rise(tmp_path):
    with pytest.raises(ValueError):
        cosim.train(None, tmp_path, 3, 0, 0, jtol_ladders=[(4e6, [1.0, 0.5])])
    with pytest.raises(ValueError):
        cosim.train(None, tmp_path, 3, 0, 0, jtol_ladders=[(0.0, [1.0])])


# PLOTS

def test_plots_are_written(tmp_path):
    sweep = jtol.summary([{"frequency_hz": 4e6, "ladder_uipp": [1.0, 1.5, 2.0],
                           "points": [point(1.0), point(1.5), point(2.0, errors=5)]},
                          {"frequency_hz": 100e6, "ladder_uipp": [0.3, 0.4], "points": [point(0.3), point(0.4)]},
                          {"frequency_hz": 200e6, "ladder_uipp": [0.3], "points": [point(0.3, errors=1)]}])
    path = plots.jitter_tolerance(sweep, "tt", tmp_path / "jtol.png", [(4e6, 0.6), (100e6, 0.1)], "test")
    assert path.stat().st_size > 1000
    with pytest.raises(ValueError):
        plots.jitter_tolerance([], "tt", tmp_path / "none.png")

    times = [0.004 * k for k in range(1, 2001)]
    trace = {"time_us": times, "pi_data": [k % 64 for k in range(2000)], "pi_edge": [(k + 32) % 64 for k in range(2000)],
             "fe_trim": [min(k, 19) for k in range(2000)], "cal_en": [int(200 < k < 900) for k in range(2000)],
             **{f"thr_{slicer}": [0] * 2000 for slicer in ("dp0", "dn0", "dp1", "dn1", "e0", "e1", "mon")}}
    result = json.loads(json.dumps({"trace": trace, "release_us": 0.004, "training_time_us": 5.6}))
    path = plots.training_trace(result, "tt", tmp_path / "training.png")
    assert path.stat().st_size > 1000


def test_calibration_spans():
    assert plots._spans([0, 1, 2, 3, 4, 5], [0, 1, 1, 0, 1, 1]) == [(1, 3), (4, 5)]
    assert plots._spans([0, 1, 2], [0, 0, 0]) == []
