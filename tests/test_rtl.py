import shutil
import subprocess

import pytest

from model import cosim


@pytest.fixture(scope="module")
def iverilog():
    tool = shutil.which("iverilog")
    if tool is None:
        pytest.fail("iverilog is not installed")
    return tool


def test_rx_core_compiles_in_icarus(iverilog, tmp_path):
    result = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "rx_core", "-o", str(tmp_path / "rx_core.vvp"),
                             *map(str, cosim.RTL)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "error" not in result.stderr.lower()
    assert (tmp_path / "rx_core.vvp").stat().st_size > 0


def test_every_module_has_its_own_file():
    names = {path.stem for path in cosim.RTL}
    assert names == {"rx_core", "rx_gearbox", "rx_cdr", "rx_offset_cal", "rx_prbs", "rx_eyescan", "rx_seq", "rx_regs"}
    for path in cosim.RTL:
        modules = [line for line in path.read_text().splitlines() if line.startswith("module ")]
        assert modules == [f"module {path.stem} ("]


def test_harness_top_compiles_with_rx_core(iverilog, tmp_path):
    top = tmp_path / f"{cosim.TOP}.sv"
    top.write_text(cosim.harness_top())
    result = subprocess.run([iverilog, "-g2012", "-s", cosim.TOP, "-o", str(tmp_path / "harness.vvp"),
                             *map(str, cosim.RTL), str(top)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
