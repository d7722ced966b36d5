import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import fe_offset  # noqa: E402

HEADER = ".param vdd=0.7 rscale=1 cscale=1\n"


def test_offsets_are_read_in_chain_order():
    log = "offset_1 = -2.5e+01\nnoise = 3\n  offset_0 = 1.5\noffset_2 = 40\n"
    assert fe_offset.offsets(log, 3).tolist() == [1.5, -25.0, 40.0]


def test_a_missing_or_garbled_offset_fails():
    with pytest.raises(fe_offset.OffsetError):
        fe_offset.offsets("offset_0 = 1.5\noffset_2 = 40\n", 3)
    with pytest.raises(fe_offset.OffsetError):
        fe_offset.offsets("offset_0 = 1.5\noffset_1 = nan\n", 2)


def test_sigma_is_the_rms_and_the_worst_seed_is_found_in_either_order():
    result = fe_offset.summary(["alder", "birch"], [30.0, -40.0])
    assert result["sigma"] == pytest.approx(np.sqrt(1250))
    assert (result["worst"], result["worst_seed"]) == (-40.0, "birch")
    result = fe_offset.summary(["alder", "birch"], [-40.0, 30.0])
    assert (result["worst"], result["worst_seed"]) == (-40.0, "alder")
    with pytest.raises(fe_offset.OffsetError):
        fe_offset.summary(["alder", "birch"], [30.0])


def search(offsets):
    """Run the bisection on chains whose offset is a function of the code."""
    run = fe_offset.Search(len(offsets))
    for _ in range(7):
        codes = run.codes()
        run.update(codes, [offset(code) for offset, code in zip(offsets, codes)])
    assert run.done()
    return run.result()


def test_the_search_keeps_the_code_nearest_zero_and_stops_at_full_scale():
    chains = [lambda code: 10 + 3 * code, lambda code: -10 + 3 * code, lambda code: 300 + 3 * code]
    assert search(chains) == [(-3, 1), (3, -1), (-63, 111)]


def test_a_trim_of_the_wrong_sign_fails():
    with pytest.raises(fe_offset.OffsetError):
        search([lambda code: 10 - 3 * code])


def test_trim_bits_are_sign_magnitude():
    assert fe_offset.trim_bits(-5) == [1, 0, 0, 0, 1, 0, 1]
    assert fe_offset.trim_bits(63) == [0, 1, 1, 1, 1, 1, 1]
    with pytest.raises(fe_offset.OffsetError):
        fe_offset.trim_bits(64)


def test_every_seeded_chain_has_its_own_subcircuits_and_lane_paths():
    text = fe_offset.deck(["alder", "birch"], [0, 0, -5], HEADER)
    names = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    assert len(names) == len(set(names))
    assert text.count("* xlane.xctle\n") == text.count("* xlane.xgain\n") == 2
    assert "\nrtrim_2_6 trim_2_6 hi_source 10k" in text and "\nrtrim_2_5 trim_2_5 0 10k" in text
    with pytest.raises(fe_offset.OffsetError):
        fe_offset.deck(["alder", "birch"], [0, 0], HEADER)
