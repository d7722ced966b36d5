from pathlib import Path

import numpy as np
import pytest

from model import raw, run

DECK = Path(__file__).parent / "cases" / "raw_rc.sp"
VDD, TAU, RAMP, START = 0.70, 100e-12, 10e-12, 100e-12
NOISE_SEED = 7


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    run.run(DECK, "tt", folder=folder)
    return folder


def expected_output(time):
    """RC response to the ramp, in closed form."""
    after = np.clip(time - START, 0, None)
    during = np.minimum(after, RAMP)
    ramp = VDD / RAMP * (during - TAU * (1 - np.exp(-during / TAU)))
    settled = VDD * (1 - TAU / RAMP * (np.exp(RAMP / TAU) - 1) * np.exp(-after / TAU))
    return np.where(after <= RAMP, ramp, settled)


# NORMAL READS

def test_binary_waveforms_match_the_circuit(files):
    time, vectors = raw.read(files / "binary.raw")
    assert set(vectors) == {"v(in)", "v(out)", "i(v1)"}
    assert time[0] == 0 and time[-1] == pytest.approx(1e-9)
    assert np.max(np.abs(vectors["v(out)"] - expected_output(time))) < 2e-3
    assert vectors["v(in)"][-1] == pytest.approx(VDD)

    # the source current flows into its positive node
    drawn = (vectors["v(in)"] - vectors["v(out)"]) / 1e3
    assert np.max(np.abs(vectors["i(v1)"] + drawn)) < 1e-9
    assert vectors["i(v1)"][np.searchsorted(time, START + TAU)] < -0.2e-3


def test_ascii_equals_binary(files):
    time, binary = raw.read(files / "binary.raw")
    ascii_time, ascii = raw.read(files / "ascii.raw", ["out", "in", "v1#branch"])
    assert np.allclose(ascii_time, time, rtol=1e-12, atol=0)
    assert np.allclose(ascii["out"], binary["v(out)"], rtol=1e-12, atol=1e-15)
    assert np.allclose(ascii["v1#branch"], binary["i(v1)"], rtol=1e-12, atol=1e-18)


def test_names_are_found_in_any_spelling(files):
    _, vectors = raw.read(files / "binary.raw", ["OUT", "V(out)", "I(V1)"])
    assert np.array_equal(vectors["OUT"], vectors["V(out)"])


# FAILURES

def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match="does not exist"):
        raw.read(tmp_path / "none.raw")


def test_missing_vector(files):
    with pytest.raises(raw.RawError, match="no vector 'v\\(mid\\)'.*v\\(out\\)"):
        raw.read(files / "binary.raw", ["v(mid)"])


def test_operating_point_is_not_a_transient(files):
    with pytest.raises(raw.RawError, match="no transient plot.*Operating Point"):
        raw.read(files / "op.raw")


@pytest.mark.parametrize("name", ["binary.raw", "ascii.raw"])
def test_truncated_file(files, tmp_path, name):
    content = (files / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(content[:len(content) * 2 // 3])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(cut)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points:", b"No. Poinst:", "no 'no. points' line"),
    (b"No. Variables: 4", b"No. Variables: x", "garbled 'no. variables'"),
    (b"Flags: real", b"Flags real", "garbled header line"),
])
def test_garbled_header(files, tmp_path, old, new, message):
    broken = tmp_path / "broken.raw"
    broken.write_bytes((files / "binary.raw").read_bytes().replace(old, new, 1))
    with pytest.raises(raw.RawError, match=message):
        raw.read(broken)


def test_garbled_values(files, tmp_path):
    content = bytearray((files / "binary.raw").read_bytes())
    data = content.index(b"Binary:\n") + len(b"Binary:\n")
    content[data + 8 * 4 * 50 + 8:data + 8 * 4 * 50 + 16] = np.array([np.nan]).tobytes()
    broken = tmp_path / "nan.raw"
    broken.write_bytes(bytes(content))
    with pytest.raises(raw.RawError, match="'v\\(in\\)' holds values that are not finite"):
        raw.read(broken)


def test_garbled_ascii_value(files, tmp_path):
    content = (files / "ascii.raw").read_bytes()
    position = content.index(b"Values:\n") + 200
    broken = tmp_path / "text.raw"
    broken.write_bytes(content[:position] + b"abc" + content[position + 3:])
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(broken)


def test_not_a_raw_file(tmp_path):
    noise = tmp_path / "noise.raw"
    noise.write_bytes(np.random.default_rng(NOISE_SEED).bytes(4000))
    with pytest.raises(raw.RawError):
        raw.read(noise)
