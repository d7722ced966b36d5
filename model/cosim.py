import json
import math
import os
import pickle
import resource
import sys
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, SimTimeoutError, Timer, with_timeout
from cocotb.utils import get_sim_time
from cocotb_tools.runner import get_runner

from model import measure, prbs
from model.constants import UI
from model.lane_model import LaneModel

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "rx_core_harness"

CODES_PER_PERIOD = 64          # interpolator codes in 2 UI
CLOCK_PERIOD_PS = 500          # clk_2g
WORD_PS = 4 * CLOCK_PERIOD_PS  # clk_word
CLOCK_START_PS = 375           # rst_n release to the first clk_2g edge, three cycles of rx_div's synchroniser
DEMUX_DELAY_MIN_PS = 18        # clk_2g fall to dout, eout and mout: 18.5 ps at ff, cut to whole ps
DEMUX_DELAY_MAX_PS = 49        # at ss

# rx_core outputs seen by the lane, least significant first in the packed vector
CONTROLS = [("ctle_code", 3), ("h2_code", 4), ("thr_dp0", 7), ("thr_dn0", 7), ("thr_dp1", 7), ("thr_dn1", 7),
            ("thr_e0", 7), ("thr_e1", 7), ("thr_mon", 7), ("fe_trim", 7), ("pi_data", 6), ("pi_edge", 6),
            ("pi_mon", 6), ("cal_en", 1), ("cal_sign", 1), ("mon_edge", 1), ("sel_force", 2), ("ready", 1)]
SLICERS = ("dp0", "dn0", "dp1", "dn1", "e0", "e1", "mon")
OUTPUTS = [name for name, _ in CONTROLS] + ["clk_word", "word", "reg_rdata"]
HALVES = {"dp0": 0, "dn0": 0, "dp1": 1, "dn1": 1, "e0": 2, "e1": 2, "mon": 0}   # even, odd or edge summer

REGISTERS = {
    "CONTROL": 0x00, "MODE": 0x01, "CTLE": 0x02, "H1": 0x03, "H2": 0x04, "SKEW": 0x05, "PI_MANUAL": 0x06,
    "CDR_GAIN": 0x07, "CAL_DWELL": 0x08, "CAL_BITS": 0x09, "SCAN_PHASE": 0x0A, "SCAN_OFFSET": 0x0B,
    "SCAN_BITS": 0x0C, "SCAN_ALIGN": 0x0D, "BIAS_WAIT": 0x0E, "TIMEOUT": 0x0F,
    "STATUS": 0x10, "CAL_FLAGS": 0x11, "FE_TRIM": 0x12, "TRIM_DP0": 0x13, "TRIM_DN0": 0x14, "TRIM_DP1": 0x15,
    "TRIM_DN1": 0x16, "TRIM_E0": 0x17, "TRIM_E1": 0x18, "TRIM_MON": 0x19, "PI_CODES": 0x1A, "PI_MONITOR": 0x1B,
    "FREQUENCY": 0x1C, "ERRORS_LOW": 0x1D, "ERRORS_HIGH": 0x1E, "BITS_LOW": 0x1F, "BITS_HIGH": 0x20,
    "SCAN_D0": 0x21, "SCAN_D1": 0x22, "SCAN_C0": 0x23, "SCAN_C1": 0x24,
}
RESTART, CLEAR, SNAPSHOT, RESYNC, SCAN_START = 1, 2, 4, 8, 16          # CONTROL bits
CDR_HOLD, SKIP_CALIBRATION, PRBS31, LOOPBACK, MON_EDGE = 1, 2, 4, 8, 16  # MODE bits
STATES = {0: "reset", 1: "bias", 2: "calibration", 3: "cdr_acquire", 4: "prbs_sync", 5: "ready", 7: "halted"}
CAL_FLAGS = ("fe",) + SLICERS

# Tolerance ladders, each climbed until its first failing point
FO_LADDER_PPM = (300, 600, 900)
JTOL_4MHZ_LADDER_UIPP = (0.6, 1.0, 1.5, 2.0)
JTOL_100MHZ_LADDER_UIPP = (0.1, 0.2, 0.3, 0.45, 0.6)
TOLERANCE_BITS = 100000
SETTLE_WORDS = 256


class HarnessError(RuntimeError):
    pass


# CODES

def sign_magnitude(code):
    return -(code & 63) if code & 64 else code & 63


def gray_to_binary(code):
    binary = code
    shift = code >> 1
    while shift:
        binary ^= shift
        shift >>= 1
    return binary


def binary_to_gray(code):
    return code ^ (code >> 1)


def signed(value, width=16):
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


def unpack(value):
    controls = {}
    for name, width in CONTROLS:
        controls[name] = value & ((1 << width) - 1)
        value >>= width
    return controls


def status_fields(value):
    return {"state": STATES.get(value & 7, str(value & 7)), "ready": bool(value >> 3 & 1),
            "timed_out": bool(value >> 4 & 1), "timeout_state": STATES.get(value >> 5 & 7, str(value >> 5 & 7)),
            "cal_done": bool(value >> 8 & 1), "cdr_locked": bool(value >> 9 & 1),
            "prbs_locked": bool(value >> 10 & 1), "scan_done": bool(value >> 11 & 1),
            "scan_busy": bool(value >> 12 & 1)}


def output_codes(controls):
    """Every lane code that rx_core drives, with the interpolator codes as binary and as Gray."""
    codes = {name: controls[name] for name in ("ctle_code", "h2_code", "cal_en", "cal_sign", "mon_edge",
                                               "sel_force")}
    for slicer in SLICERS:
        codes[f"thr_{slicer}"] = sign_magnitude(controls[f"thr_{slicer}"])
    codes["fe_trim"] = sign_magnitude(controls["fe_trim"])
    for name in ("pi_data", "pi_edge", "pi_mon"):
        codes[f"{name}_gray"] = controls[name]
        codes[f"{name}_binary"] = gray_to_binary(controls[name])
    return codes


# MODEL ANSWERS

def residual_offsets(parameters, h2_code, fe_code, trims):
    """Each slicer's threshold at its trim less its summer's offset in mission mode, in mV.

    fe_code and trims are signed codes. A slicer gives 1 above code x dac_step plus its
    own offset, and its summer adds its offset at that h2 code plus fe_code x fe_step.
    """
    summers = [parameters.offsets[0][h2_code] + fe_code * parameters.fe_step[0],
               parameters.offsets[1][h2_code] + fe_code * parameters.fe_step[1],
               parameters.edge_offset + fe_code * parameters.fe_step[2]]
    return {slicer: 1e3 * (trims[slicer] * parameters.dac_step + parameters.slicer_offsets[index]
                           - summers[HALVES[slicer]])
            for index, slicer in enumerate(SLICERS)}


def _pulse_trains(parameters, ctle_code, phases_ui, order=7, periods=4):
    """Noise-free summer input at each phase (UI from the pulse peak) for PRBS bits, with the bits.

    Returns (inputs with one row a bit, the sent bits, their indices). Bits near the ends,
    whose neighbours the pulse reaches beyond the stream, are left out.
    """
    pulse = parameters.pulses[ctle_code]
    if not np.any(pulse > 0):
        raise ValueError(f"the pulse at CTLE code {ctle_code} has no positive peak")
    instants = parameters.start + np.arange(pulse.size) * parameters.step
    peak = instants[int(np.argmax(pulse))]
    span = int(np.ceil((instants[-1] - instants[0]) / UI)) + 2
    offsets = np.arange(-span, span + 1)
    # cursors[k, phase] is the pulse k UI after its peak
    cursors = np.interp(peak + (offsets[:, None] + np.asarray(phases_ui)[None, :]) * UI, instants, pulse,
                        left=0.0, right=0.0)
    sent = prbs.sequence(order, 2 * span + periods * (2**order - 1))
    symbols = 2.0 * sent - 1
    indices = np.arange(2 * span + 2, sent.size - span - 1)
    inputs = sum(np.outer(symbols[indices - k], cursors[row]) for row, k in enumerate(offsets))
    return inputs, sent, indices


def expected_lock_phase(parameters, ctle_code, points_per_ui=256):
    """Data sampling phase against the pulse peak (UI) where the edge votes balance, noise free.

    The edge replica has no tap 2, its trim cancels its offset, and the edge clock sits half
    a UI after the data clock with the same clock-path delay, as in the synthetic link. The
    lock is then where half the transitions cross before the edge sample.
    """
    phases = np.arange(-points_per_ui, points_per_ui) / points_per_ui
    inputs, sent, indices = _pulse_trains(parameters, ctle_code, phases + 0.5)
    moving = sent[indices] != sent[indices + 1]
    late = ((inputs[moving] > 0) == (sent[indices + 1][moving, None] == 1)).mean(axis=0)
    balanced = phases[np.isclose(late, 0.5)]
    if balanced.size:
        return float((balanced.min() + balanced.max()) / 2)
    crossing = np.flatnonzero((late[:-1] < 0.5) & (late[1:] > 0.5))
    if crossing.size != 1:
        raise ValueError("the edge votes do not balance at one phase")
    return float(phases[crossing[0]] + (0.5 - late[crossing[0]]) / (late[crossing[0] + 1] - late[crossing[0]])
                 / points_per_ui)


def expected_eye(parameters, ctle_code, h2_code, points_per_ui=64):
    """Noise-free conditioned eye of the even summer output, free of thresholds (measure.Eye, mV and UI).

    Tap 2 takes the sent bits, so this is the eye that the monitor sees behind a lane
    that makes no errors. Phases are against the pulse peak.
    """
    phases = measure.eye_phases(1.0, points_per_ui)
    lowest, highest = _eye_bounds(parameters, ctle_code, h2_code, phases)
    return measure.free_eye_from_bounds(lowest, highest, phases)


def _eye_bounds(parameters, ctle_code, h2_code, phases_ui):
    inputs, sent, indices = _pulse_trains(parameters, ctle_code, phases_ui)
    outputs = inputs - parameters.h2[0][h2_code] * (2.0 * sent[indices - 2, None] - 1)
    return measure.eye_bounds(outputs, sent[indices], sent[indices - 1])


def expected_scan(parameters, ctle_code, h2_code, phase_codes, offset_codes):
    """Disagreement map that a noise-free scan gives behind a lane locked where its edge votes balance.

    A point is open (no disagreement) when its offset, in threshold DAC steps from the
    trimmed zero, lies between the highest zero and the lowest one of its condition at the
    monitor phase. Returns (disagreements, compared) with shape (2, offsets, phases) and
    one compared bit a point, for measure.scan_opening.
    """
    lock = expected_lock_phase(parameters, ctle_code)
    phases = lock + np.asarray(phase_codes) / (CODES_PER_PERIOD / 2)
    lowest, highest = _eye_bounds(parameters, ctle_code, h2_code, phases)
    levels = np.asarray(offset_codes)[None, :, None] * parameters.dac_step
    open_points = (highest[:, None, :] < levels) & (levels < lowest[:, None, :])
    return (~open_points).astype(int), np.ones(open_points.shape, dtype=int)


# HARNESS TOP

def harness_top():
    """Testbench top around rx_core: the clock model of rx_div and the demux output timing."""
    ports = ",\n    ".join(f".{name}({name})" for name, _ in CONTROLS)
    wires = "\n".join(f"  logic [{width - 1}:0] {name};" for name, width in CONTROLS)
    packed = ", ".join(name for name, _ in reversed(CONTROLS))
    total = sum(width for _, width in CONTROLS)
    return f"""`timescale 1ps/1ps
module {TOP};
  logic        clk_2g = 1'b0;
  logic        rst_n;                   // unknown until the testbench asserts it, so the reset is an edge
  logic [7:0]  dout = '0;
  logic [7:0]  eout = '0;
  logic [3:0]  mout = '0;
  logic [19:0] demux_next = '0;
  logic [19:0] demux_pending = '0;
  integer      demux_delay_ps = {DEMUX_DELAY_MAX_PS};
  logic        reg_write = 1'b0;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [31:0] word;
  logic        clk_word;
{wires}
  logic [{total - 1}:0] controls;

  rx_core core (
    .clk_2g, .rst_n, .dout, .eout, .mout, .clk_word, .word, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    {ports}
  );

  assign controls = {{{packed}}};

  // rx_div holds clk_2g while rst_n is low and starts it after its own synchroniser
  initial begin
    forever begin
      wait (rst_n === 1'b1);
      #({CLOCK_START_PS});
      while (rst_n === 1'b1) begin
        #({CLOCK_PERIOD_PS // 2}) clk_2g = 1'b1;
        #({CLOCK_PERIOD_PS // 2}) clk_2g = 1'b0;
      end
    end
  end

  // the demux changes its outputs after the fall of clk_2g
  always @(posedge clk_2g) demux_pending <= demux_next;
  always @(negedge clk_2g) {{mout, eout, dout}} <= #(demux_delay_ps) demux_pending;
endmodule
"""


def build(folder):
    """Compile rx_core and the harness top with Icarus in folder/sim_build."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / f"{TOP}.sv"
    top.write_text(harness_top())
    runner = get_runner("icarus")
    runner.build(sources=[*RTL, top], hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True, log_file=folder / "build.log")
    return runner


def simulate(runner, folder, test_module, testcase=None, python_path=()):
    """Run a cocotb test module on the build in folder, which it finds as COSIM_FOLDER."""
    folder = Path(folder)
    # the runner hands its own sys.path to the simulator's Python
    for path in [str(ROOT), *map(str, python_path)]:
        if path not in sys.path:
            sys.path.append(path)
    runner.test(test_module=test_module, testcase=testcase, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                build_dir=folder / "sim_build", test_dir=folder, extra_env={"COSIM_FOLDER": str(folder.resolve())},
                results_xml=str(folder / "results.xml"), log_file=folder / "sim.log", timescale=("1ps", "1ps"))


def child_cpu_seconds():
    """CPU time of the simulators run from this process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# HARNESS

class Harness:
    """rx_core closed around a LaneModel in the running simulator."""

    largest_code_step = 0    # over every harness of one simulator run

    def __init__(self, dut, lane, demux_delay_ps=DEMUX_DELAY_MAX_PS, trace_every=8):
        self.dut = dut
        self.lane = lane
        self.trace_every = trace_every
        self.trace = {"time_us": [], "pi_data": [], "pi_edge": [], "fe_trim": [], "cal_en": [], "cal_sign": [],
                      "sel_force": [], **{f"thr_{slicer}": [] for slicer in SLICERS}}
        self.cycles = 0
        self.latest = None
        self.fault = None
        self.release_ps = None
        self.ready_ps = None
        self.stepping = True
        self.cycle_hooks = []
        self._codes = None
        dut.demux_delay_ps.value = demux_delay_ps
        self._task = None

    # CLOCK AND LANE

    def start(self):
        self._task = cocotb.start_soon(self._loop())

    def stop(self):
        if self._task is not None and not self._task.done():
            self._task.cancel()
        self._task = None

    async def _loop(self):
        """At each fall of clk_2g the outputs are those that the next rise samples."""
        falling = FallingEdge(self.dut.clk_2g)
        controls_signal, demux_signal = self.dut.controls, self.dut.demux_next
        while True:
            await falling
            value = controls_signal.value
            if not value.is_resolvable:
                self.fault = f"rx_core drives an unknown output at {self.now_ns():.1f} ns: {value}"
                return
            controls = unpack(value.to_unsigned())
            self.latest = controls
            self._note_code_steps(controls)
            if controls["ready"] and self.ready_ps is None and self.release_ps is not None:
                self.ready_ps = self.now_ps() + CLOCK_PERIOD_PS // 2 - self.release_ps
            if self.stepping:
                dout, eout, mout = self.lane.step(controls)
                demux_signal.value = dout | eout << 8 | mout << 16
            if self.trace_every and self.cycles % self.trace_every == 0:
                self._record(controls)
            for hook in self.cycle_hooks:
                hook(self, controls)
            self.cycles += 1

    def _note_code_steps(self, controls):
        """Keep the largest change of any interpolator code between two clk_2g cycles, wrap included."""
        codes = [gray_to_binary(controls[name]) for name in ("pi_data", "pi_edge", "pi_mon")]
        if self._codes is not None:
            for old, new in zip(self._codes, codes):
                distance = abs(new - old) % CODES_PER_PERIOD
                Harness.largest_code_step = max(Harness.largest_code_step, min(distance, CODES_PER_PERIOD - distance))
        self._codes = codes

    def _record(self, controls):
        trace = self.trace
        trace["time_us"].append(self.now_ps() * 1e-6)
        trace["pi_data"].append(gray_to_binary(controls["pi_data"]))
        trace["pi_edge"].append(gray_to_binary(controls["pi_edge"]))
        trace["fe_trim"].append(sign_magnitude(controls["fe_trim"]))
        trace["cal_en"].append(controls["cal_en"])
        trace["cal_sign"].append(controls["cal_sign"])
        trace["sel_force"].append(controls["sel_force"])
        for slicer in SLICERS:
            trace[f"thr_{slicer}"].append(sign_magnitude(controls[f"thr_{slicer}"]))

    def now_ps(self):
        return get_sim_time("ps")

    def now_ns(self):
        return self.now_ps() * 1e-3

    def check(self):
        if self.fault:
            raise HarnessError(self.fault)

    def unknown_outputs(self):
        """rx_core outputs that hold an x or z bit now."""
        return [name for name in OUTPUTS if not getattr(self.dut.core, name).value.is_resolvable]

    # RESET

    async def reset(self, low_ns=4.0):
        """rst_n low with clk_2g held, then released; returns once the register port is out of reset."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        await Timer(int(low_ns * 1000), "ps")
        self.ready_ps = None
        self._codes = None    # a reset may move the codes at once; only updates count as steps
        dut.rst_n.value = 1
        self.release_ps = self.now_ps()
        for _ in range(4):
            await RisingEdge(dut.clk_word)

    # REGISTER PORT

    async def write(self, register, value):
        address = REGISTERS[register] if isinstance(register, str) else register
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value & 0xFFFF
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_word)
        dut.reg_write.value = 0

    async def read(self, register):
        address = REGISTERS[register] if isinstance(register, str) else register
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_addr.value = address
        await RisingEdge(dut.clk_word)
        await FallingEdge(dut.clk_word)
        value = dut.reg_rdata.value
        if not value.is_resolvable:
            raise HarnessError(f"register {register} reads {value}")
        return value.to_unsigned()

    async def status(self):
        return status_fields(await self.read("STATUS"))

    async def counters(self):
        """rx_core's PRBS error and bit counts, taken together."""
        await self.write("CONTROL", SNAPSHOT)
        errors = await self.read("ERRORS_LOW") | await self.read("ERRORS_HIGH") << 16
        bits = await self.read("BITS_LOW") | await self.read("BITS_HIGH") << 16
        return errors, bits

    async def calibration(self):
        flags = await self.read("CAL_FLAGS")
        trims = {"fe": signed(await self.read("FE_TRIM"))}
        for slicer in SLICERS:
            trims[slicer] = signed(await self.read(f"TRIM_{slicer.upper()}"))
        return trims, {name: bool(flags >> bit & 1) for bit, name in enumerate(CAL_FLAGS)}

    # WAITING

    async def run_words(self, words):
        await Timer(int(words) * WORD_PS, "ps")
        self.check()

    async def wait_status(self, condition, limit_words, poll_words=16):
        """Poll STATUS until condition(fields) holds; returns (held, fields)."""
        start = self.now_ps()
        while True:
            fields = await self.status()
            self.check()
            if condition(fields):
                return True, fields
            if self.now_ps() - start >= limit_words * WORD_PS:
                return False, fields
            await Timer(poll_words * WORD_PS, "ps")

    async def wait_ready(self, limit_words):
        """Wait for ready or for the sequencer to halt on a time-out."""
        return await self.wait_status(lambda fields: fields["ready"] or fields["timed_out"], limit_words)

    # PRBS

    async def count_errors(self, bits, resync=True, lock_words=256):
        """Errors over at least `bits` bits from rx_core's checker and from the model's own count."""
        if resync:
            await self.write("CONTROL", RESYNC)
            locked, _ = await self.wait_status(lambda fields: fields["prbs_locked"], lock_words, poll_words=4)
            if not locked:
                return {"locked": False, "errors": None, "bits": 0, "model_errors": None, "model_bits": 0}
        await self.write("CONTROL", CLEAR)
        self.lane.clear_counts()
        await self.run_words(math.ceil(bits / 32) + 1)
        errors, counted = await self.counters()
        return {"locked": True, "errors": errors, "bits": counted, "model_errors": self.lane.errors,
                "model_bits": self.lane.bits}


# TRAINING RUN IN THE SIMULATOR

async def bring_up(harness, ctle_code, h1_code, h2_code, order=7, limit_words=10000, settings=()):
    """Reset, write the lane codes during the bias wait and wait for ready. Returns (ready, status)."""
    await harness.reset()
    await harness.write("CTLE", ctle_code)
    await harness.write("H1", h1_code)
    await harness.write("H2", h2_code)
    await harness.write("MODE", PRBS31 if order == 31 else 0)
    for register, value in settings:
        await harness.write(register, value)
    return await harness.wait_ready(limit_words)


def passes(counts, bits):
    """A ladder point passes when the checker locked and counted at least `bits` bits without an error."""
    return bool(counts["locked"]) and counts["errors"] == 0 and counts["bits"] >= bits


def ladder_outcome(points, bits=TOLERANCE_BITS):
    """Largest passing value of a climbed ladder and its first failing one (None when every point passed).

    A ladder whose first point fails has no passing value (None). A point after the first
    failure means the ladder was not climbed in order, which is refused.
    """
    passed = failed = previous = None
    for point in points:
        if failed is not None:
            raise ValueError(f"ladder point {point['value']} follows the failing point {failed}")
        if previous is not None and point["value"] <= previous:
            raise ValueError(f"ladder values do not increase at {point['value']}")
        previous = point["value"]
        if passes(point, bits):
            passed = point["value"]
        else:
            failed = point["value"]
    return passed, failed


async def climb(harness, ladder, apply, bits):
    """Points of a ladder in order until the first one with errors; returns (largest passed, points)."""
    passed, points = 0.0, []
    for value in ladder:
        apply(value)
        await harness.run_words(SETTLE_WORDS)
        counts = await harness.count_errors(bits)
        point = {"value": value, **counts}
        points.append(point)
        if not passes(counts, bits):
            break
        passed = value
    return passed, points


async def training_steps(harness, lane, config, result):
    """Bring-up, error count and, if asked, the tolerance ladders, filling result as it goes."""
    ready, fields = await bring_up(harness, config["ctle_code"], config["h1_code"], config["h2_code"],
                                   config["order"], config["limit_words"])
    result["status"] = fields
    result["cycles_to_ready"] = harness.cycles
    if not ready or not fields["ready"]:
        result["failure"] = (f"no ready within {config['limit_words']} words: state {fields['state']}, "
                             f"time-out in {fields['timeout_state'] if fields['timed_out'] else 'none'}")
        # the model's own count over the same bits, so a lane that never trains still reports its errors
        lane.clear_counts()
        await harness.run_words(math.ceil(config["bits"] / 32) + 1)
        result["model_errors"], result["model_bits"] = lane.errors, lane.bits
    else:
        result["training_time_us"] = harness.ready_ps * 1e-6
        result["codes"] = output_codes(harness.latest)
        trims, flags = await harness.calibration()
        result["trims"], result["cal_flags"] = trims, flags
        counts = await harness.count_errors(config["bits"], resync=False)
        result["errors_after_training"] = counts["errors"]
        result["bits"] = counts["bits"]
        result["model_errors"] = counts["model_errors"]
        result["model_bits"] = counts["model_bits"]
        result["passed"] = counts["errors"] == 0 and counts["bits"] >= config["bits"]

        if config["tolerance"]:
            def offset(ppm):
                lane.frequency_offset_ppm = ppm

            fo_passed, fo_points = 0.0, []
            for value in config["fo_ladder_ppm"]:
                passed, points = await climb(harness, (value, -value), offset, TOLERANCE_BITS)
                fo_points += points
                if passed != -value:
                    break
                fo_passed = value
            lane.frequency_offset_ppm = 0.0
            result["fo_tolerance_ppm"] = fo_passed
            result["fo_points"] = fo_points

            for frequency, key in ((4e6, "jtol_4mhz"), (100e6, "jtol_100mhz")):
                def jitter(amplitude, frequency=frequency):
                    lane.sj_frequency_hz = frequency
                    lane.sj_amplitude_ui = amplitude

                passed, points = await climb(harness, config[f"{key}_ladder_uipp"], jitter, TOLERANCE_BITS)
                lane.sj_amplitude_ui = 0.0
                result[f"{key}_uipp"] = passed
                result[f"{key}_points"] = points

        # jitter sweep
        for frequency, ladder in config.get("jtol_ladders", ()):
            def jitter(amplitude, frequency=frequency):
                lane.sj_frequency_hz = frequency
                lane.sj_amplitude_ui = amplitude

            _, points = await climb(harness, ladder, jitter, TOLERANCE_BITS)
            lane.sj_amplitude_ui = 0.0
            passed, failed = ladder_outcome(points)
            result.setdefault("jtol_sweep", []).append({"frequency_hz": frequency, "ladder_uipp": ladder,
                                                        "tolerated_uipp": passed, "failed_uipp": failed,
                                                        "points": points})


@cocotb.test()
async def training(dut):
    folder = Path(os.environ["COSIM_FOLDER"])
    config = json.loads((folder / "config.json").read_text())
    with open(folder / "parameters.pickle", "rb") as handle:
        parameters = pickle.load(handle)

    lane = LaneModel(parameters, noise_seed=config["noise_seed"], jitter_seed=config["jitter_seed"],
                     far_end_delay=config["far_end_delay"])
    lane.pattern = config["order"]
    lane.transmitting = True
    harness = Harness(dut, lane)
    harness.start()
    result = {"passed": False, "failure": None}
    started = time.process_time()

    points = (len(config["fo_ladder_ppm"]) * 2 + len(config["jtol_4mhz_ladder_uipp"])
              + len(config["jtol_100mhz_ladder_uipp"])) if config["tolerance"] else 0
    points += sum(len(ladder) for _, ladder in config.get("jtol_ladders", ()))
    limit_words = 2 * (config["limit_words"] + config["bits"] // 32
                       + points * (SETTLE_WORDS + TOLERANCE_BITS // 32 + 600))
    try:
        await with_timeout(training_steps(harness, lane, config, result), limit_words * WORD_PS, "ps")
    except SimTimeoutError:
        result["failure"] = f"the run passed its limit of {limit_words} words of simulated time"
    except HarnessError as error:
        result["failure"] = str(error)
    if result["failure"]:
        result["passed"] = False

    result["trace"] = harness.trace
    result["release_us"] = (harness.release_ps or 0) * 1e-6
    result["cycles"] = harness.cycles
    result["simulated_us"] = harness.now_ps() * 1e-6
    result["cpu_seconds"] = time.process_time() - started
    (folder / "result.json").write_text(json.dumps(result))


# ENTRY FOR THE BENCHES

def train(parameters, folder, ctle_code, h1_code, h2_code, far_end_delay=0.0, noise_seed="noise-wren", jitter_seed="jitter-finch",
          bits=100000, order=7, tolerance=False, fo_ladder_ppm=FO_LADDER_PPM,
          jtol_4mhz_ladder_uipp=JTOL_4MHZ_LADDER_UIPP, jtol_100mhz_ladder_uipp=JTOL_100MHZ_LADDER_UIPP,
          limit_words=10000, jtol_ladders=()):
    """Train rx_core on the lane model in Icarus and count PRBS errors after ready.

    parameters is a lane_model.Parameters, pickled into folder for the simulator, and
    far_end_delay the instant the far end's first bit leaves its source against the first
    cki crossing, which is the model's time 0. The
    returned dict holds the output codes at ready, the trims and their flags,
    training_time_us, errors_after_training and bits from rx_core's checker, the model's
    own count, and a trace. With tolerance it climbs the frequency-offset ladder (both
    signs) and the jitter ladders at 4 MHz and 100 MHz, 100000 bits a point. jtol_ladders
    holds further (frequency in Hz, amplitudes in UIpp) pairs, climbed the same way after
    those whether or not tolerance is set, and comes back as jtol_sweep. A run that
    does not reach ready within limit_words words comes back with passed False and the
    state that it reached.
    """
    jtol_ladders = [[float(frequency), [float(value) for value in ladder]] for frequency, ladder in jtol_ladders]
    for frequency, ladder in jtol_ladders:
        if frequency <= 0 or not ladder or any(b <= a for a, b in zip(ladder, ladder[1:])) or ladder[0] <= 0:
            raise ValueError(f"the ladder at {frequency:g} Hz must be positive and increasing: {ladder}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("result.json", "results.xml"):
        (folder / stale).unlink(missing_ok=True)
    with open(folder / "parameters.pickle", "wb") as handle:
        pickle.dump(parameters, handle)
    config = {"ctle_code": int(ctle_code), "h1_code": int(h1_code), "h2_code": int(h2_code),
              "far_end_delay": float(far_end_delay),
              "noise_seed": noise_seed, "jitter_seed": jitter_seed, "bits": int(bits), "order": int(order),
              "tolerance": bool(tolerance), "fo_ladder_ppm": list(fo_ladder_ppm),
              "jtol_4mhz_ladder_uipp": list(jtol_4mhz_ladder_uipp),
              "jtol_100mhz_ladder_uipp": list(jtol_100mhz_ladder_uipp), "limit_words": int(limit_words),
              "jtol_ladders": jtol_ladders}
    (folder / "config.json").write_text(json.dumps(config, indent=1))

    runner = build(folder)
    simulate(runner, folder, "model.cosim", "training")
    result_file = folder / "result.json"
    if not result_file.exists():
        raise HarnessError(f"the training run wrote no result; see {folder / 'sim.log'}")
    result = json.loads(result_file.read_text())
    result["noise_seed"], result["jitter_seed"] = noise_seed, jitter_seed
    if tolerance:
        result["fo_ladder_ppm"] = list(fo_ladder_ppm)
        result["jtol_4mhz_ladder_uipp"] = list(jtol_4mhz_ladder_uipp)
        result["jtol_100mhz_ladder_uipp"] = list(jtol_100mhz_ladder_uipp)
    return result
