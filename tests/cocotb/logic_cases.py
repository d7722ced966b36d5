import dataclasses
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, SimTimeoutError, Timer, with_timeout
from cocotb.utils import get_sim_time

from model import cosim, measure
from model.cosim import (CDR_HOLD, CLOCK_PERIOD_PS, DEMUX_DELAY_MAX_PS, DEMUX_DELAY_MIN_PS, LOOPBACK, PRBS31,
                         RESTART, SCAN_START, SKIP_CALIBRATION, SLICERS, WORD_PS, Harness, HarnessError, bring_up,
                         gray_to_binary, residual_offsets, signed)
from model.lane_model import LaneModel, Parameters

FOLDER = Path(os.environ.get("COSIM_FOLDER", "."))
RECORDS = FOLDER / "cases.jsonl"

# synthetic link: CTLE code 4 leaves h1 = 40 mV (10 codes) and h2 = 18 mV (tap code 4)
CTLE, H1, H2 = 4, 10, 4
RESIDUAL_LIMIT_MV = 8.0
NOISE_SEED, JITTER_SEED = "noise-wren", "jitter-finch"
CASE_LIMIT_WORDS = 40000


def record(case, passed, detail, **figures):
    with open(RECORDS, "a") as handle:
        handle.write(json.dumps({"case": case, "passed": bool(passed), "detail": detail, "figures": figures}) + "\n")


def lane_for(parameters=None, order=7):
    lane = LaneModel(parameters or Parameters.synthetic(), noise_seed=NOISE_SEED, jitter_seed=JITTER_SEED)
    lane.pattern = order
    lane.transmitting = True
    return lane


async def bounded(steps, case):
    """Run a case's steps within its own limit of simulated time; a time-out fails the case."""
    try:
        await with_timeout(steps, CASE_LIMIT_WORDS * WORD_PS, "ps")
    except SimTimeoutError:
        record(case, False, f"passed its limit of {CASE_LIMIT_WORDS} words of simulated time")
    except HarnessError as error:
        record(case, False, f"harness: {error}")


async def calibrate_only(harness, settings=(), limit_words=6000):
    """Reset and run the sequencer until calibration is over; returns (trims, flags, fields, words taken)."""
    await harness.reset()
    for register, value in [("CTLE", CTLE), ("H1", H1), ("H2", H2), *settings]:
        await harness.write(register, value)
    start = harness.now_ps()
    ended, fields = await harness.wait_status(
        lambda fields: fields["state"] not in ("reset", "bias", "calibration"), limit_words)
    trims, flags = await harness.calibration()
    return trims, flags, fields, (harness.now_ps() - start) / WORD_PS, ended


def worst(residuals):
    return max(abs(value) for value in residuals.values())


def describe(residuals):
    return ", ".join(f"{slicer} {value:+.1f}" for slicer, value in residuals.items())


# RESET

@cocotb.test()
async def reset(dut):
    """R1: clk_2g stands still while rst_n is low, every output is known, and the lane starts cleanly."""
    case = "reset"
    harness = Harness(dut, lane_for())

    async def steps():
        dut.rst_n.value = 0
        edges = []
        watch = cocotb.start_soon(_count_edges(dut.clk_2g, edges))
        await Timer(5000, "ps")
        unknown = set(harness.unknown_outputs())
        held = len(edges) == 0
        at_reset = {name: getattr(dut.core, name).value for name in ("cal_en", "thr_dp0", "fe_trim", "pi_edge", "ready")}

        harness.start()
        dut.rst_n.value = 1
        harness.release_ps = harness.now_ps()
        await Timer(200 * CLOCK_PERIOD_PS, "ps")
        unknown |= set(harness.unknown_outputs())
        word_periods = await _clock_word_periods(dut)
        fields = await harness.status()
        started = fields["state"] == "bias"

        # a reset in the middle of calibration clears the outputs at once, clock held
        await harness.write("BIAS_WAIT", 4)
        await harness.write("CONTROL", RESTART)
        in_calibration, _ = await harness.wait_status(lambda fields: fields["state"] == "calibration", 64, 2)
        dut.rst_n.value = 0
        await Timer(100, "ps")
        cleared = (int(dut.core.cal_en.value) == 0 and int(dut.core.sel_force.value) == 0
                   and int(dut.core.thr_dp0.value) == 0 and int(dut.core.fe_trim.value) == 0)
        edges.clear()
        await Timer(4000, "ps")
        held = held and len(edges) == 0
        unknown |= set(harness.unknown_outputs())
        dut.rst_n.value = 1
        harness.release_ps = harness.now_ps()
        await Timer(100 * CLOCK_PERIOD_PS, "ps")
        unknown |= set(harness.unknown_outputs())
        restarted = (await harness.status())["state"] == "bias"
        watch.cancel()

        expected = {"cal_en": 0, "thr_dp0": 0, "fe_trim": 0, "pi_edge": cosim.binary_to_gray(16), "ready": 0}
        values_right = all(at_reset[name].is_resolvable and int(at_reset[name]) == value
                           for name, value in expected.items())
        checks = {"clock held while rst_n is low": held, "outputs known": not unknown,
                  "reset values": values_right, "clk_word is clk_2g / 4": word_periods == {4 * CLOCK_PERIOD_PS},
                  "sequencer starts in the bias wait": started, "calibration reached": in_calibration,
                  "reset clears the outputs at once": cleared, "restart after a second reset": restarted}
        failed = [name for name, good in checks.items() if not good]
        record(case, not failed, "all checks hold" if not failed else "failed: " + ", ".join(failed)
               + (f" (unknown: {', '.join(sorted(unknown))})" if unknown else ""),
               reset_unknown_outputs=len(unknown))

    await bounded(steps(), case)


async def _count_edges(signal, edges):
    while True:
        await RisingEdge(signal)
        edges.append(get_sim_time("ps"))


async def _clock_word_periods(dut, count=6):
    times = []
    for _ in range(count):
        await RisingEdge(dut.clk_word)
        times.append(get_sim_time("ps"))
    return set(np.diff(times).astype(int).tolist())


# REGISTERS

@cocotb.test()
async def registers(dut):
    """Saturation of each field as the register table says, and writes that must change nothing."""
    case = "registers"
    harness = Harness(dut, lane_for())
    harness.start()

    async def steps():
        await harness.reset()
        writable = ["MODE", "CTLE", "H1", "H2", "SKEW", "PI_MANUAL", "CDR_GAIN", "CAL_DWELL", "CAL_BITS",
                    "SCAN_PHASE", "SCAN_OFFSET", "SCAN_BITS", "SCAN_ALIGN", "BIAS_WAIT", "TIMEOUT"]
        writes = [("CTLE", 9, 7), ("H1", 100, 63), ("H2", 20, 15), ("SKEW", 100, 15), ("SKEW", -100, -16),
                  ("PI_MANUAL", 0x47, 7), ("CDR_GAIN", 12, 7), ("CAL_DWELL", 300, 255), ("CAL_BITS", 5, 16),
                  ("CAL_BITS", 5000, 4080), ("CAL_BITS", 200, 192), ("SCAN_PHASE", -40, -32),
                  ("SCAN_OFFSET", 200, 63), ("SCAN_OFFSET", -200, -63), ("SCAN_BITS", 7, 16),
                  ("SCAN_ALIGN", 9, 7), ("SCAN_ALIGN", -9, -8), ("BIAS_WAIT", 2000, 1023), ("TIMEOUT", 0, 1),
                  ("TIMEOUT", 300, 255), ("MODE", 0xFFE0, 0)]
        wrong = []
        for register, value, expected in writes:
            await harness.write(register, value)
            read = signed(await harness.read(register))
            if read != expected:
                wrong.append(f"{register} {value} read {read}, not {expected}")
        if int(dut.core.ctle_code.value) != 7 or int(dut.core.h2_code.value) != 15:
            wrong.append("ctle_code or h2_code output does not follow its register")

        # unused and read-only addresses
        before = [await harness.read(name) for name in writable]
        for address in (0x25, 0x30, 0x3F, cosim.REGISTERS["STATUS"], cosim.REGISTERS["TRIM_DP0"]):
            await harness.write(address, 0xFFFF)
        after = [await harness.read(name) for name in writable]
        if before != after:
            wrong.append("a write to an unused or read-only address changed a setting")
        if await harness.read(0x3F) != 0:
            wrong.append("an unused address does not read 0")
        record(case, not wrong, "every field as the table says" if not wrong else "; ".join(wrong))

    await bounded(steps(), case)


# CALIBRATION

@cocotb.test()
async def calibration(dut):
    """Calibration with the far end sending: every slicer within the specification's 8 mV."""
    case = "calibration"
    parameters = Parameters.synthetic()
    harness = Harness(dut, lane_for(parameters))
    harness.start()

    async def steps():
        ready, fields = await bring_up(harness, CTLE, H1, H2, limit_words=10000)
        trims, flags = await harness.calibration()
        residuals = residual_offsets(parameters, H2, trims["fe"], trims)
        codes = cosim.output_codes(harness.latest)
        mission = {"dp0": H1, "dn0": -H1, "dp1": H1, "dn1": -H1, "e0": 0, "e1": 0, "mon": 0}
        composed = all(codes[f"thr_{slicer}"] == max(-63, min(63, mission[slicer] + trims[slicer]))
                       for slicer in SLICERS)
        counts = await harness.count_errors(20000, resync=False)
        passed = (ready and fields["ready"] and not any(flags.values()) and worst(residuals) <= RESIDUAL_LIMIT_MV
                  and composed and counts["errors"] == 0)
        record(case, passed, f"fe_trim {trims['fe']}, residuals mV: {describe(residuals)}; "
               f"thresholds composed {composed}; {counts['errors']} errors in {counts['bits']} bits; "
               f"ready after {harness.ready_ps * 1e-6 if harness.ready_ps else float('nan'):.2f} us",
               residual_worst_mv=worst(residuals), training_time_us=(harness.ready_ps or 0) * 1e-6)

    await bounded(steps(), case)


@cocotb.test()
async def calibration_out_of_range(dut):
    """A slicer offset beyond the trim range ends in that slicer's flag, and calibration ends."""
    case = "calibration_out_of_range"
    offsets = Parameters.synthetic().slicer_offsets.copy()
    offsets[SLICERS.index("dn1")] = 0.300
    parameters = dataclasses.replace(Parameters.synthetic(), slicer_offsets=offsets)
    harness = Harness(dut, lane_for(parameters))
    harness.start()

    async def steps():
        trims, flags, fields, words, ended = await calibrate_only(harness)
        raised = [name for name, flag in flags.items() if flag]
        passed = ended and raised == ["dn1"] and fields["cal_done"]
        record(case, passed, f"flags raised: {', '.join(raised) or 'none'}; calibration over after {words:.0f} words "
               f"in state {fields['state']}; dn1 trim {trims['dn1']}")

    await bounded(steps(), case)


@cocotb.test()
async def short_dwell(dut):
    """A dwell shorter than the threshold DAC's settling spoils the trims; the default dwell does not.

    The DAC here settles with a 3.3 ns time constant, as the first threshold DAC did at the
    slow corner. Two words of dwell cover the code's way through the lane and the gearbox
    but not the settling, so the same short dwell on a DAC that settles at once is the
    control. All three count 32 bits a code.
    """
    case = "short_dwell"
    slow = dataclasses.replace(Parameters.synthetic(), dac_tau=3.3e-9)
    instant = dataclasses.replace(Parameters.synthetic(), dac_tau=1e-15)
    short = [("CAL_DWELL", 2), ("CAL_BITS", 32)]
    runs = {}

    async def steps():
        for name, parameters, settings in (("short", slow, short), ("instant", instant, short),
                                           ("default", slow, [("CAL_BITS", 32)])):
            harness = Harness(dut, lane_for(parameters))
            harness.start()
            trims, flags, fields, words, ended = await calibrate_only(harness, settings)
            harness.stop()
            runs[name] = (residual_offsets(parameters, H2, trims["fe"], trims), ended)
        spoiled = worst(runs["short"][0]) > RESIDUAL_LIMIT_MV
        control = worst(runs["instant"][0]) <= RESIDUAL_LIMIT_MV and worst(runs["default"][0]) <= RESIDUAL_LIMIT_MV
        record(case, spoiled and control and all(ended for _, ended in runs.values()),
               "; ".join(f"{name} worst {worst(residuals):.1f} mV" for name, (residuals, _) in runs.items()),
               short_dwell_worst_mv=worst(runs["short"][0]))

    await bounded(steps(), case)


# CDR

@cocotb.test()
async def cdr_acquisition(dut):
    """Acquisition from several starting phases, then +-300 ppm of frequency offset, with zero errors."""
    case = "cdr_acquisition"
    lane = lane_for()
    harness = Harness(dut, lane)
    harness.start()

    async def steps():
        ready, fields = await bring_up(harness, CTLE, H1, H2, limit_words=10000)
        locked_code = (await harness.read("PI_CODES")) & 63
        notes, passed = [], ready and fields["ready"]
        for shift in (8, 16, 24, 44):
            start = (locked_code + shift) % 64
            await harness.write("PI_MANUAL", start)
            await harness.write("MODE", CDR_HOLD)
            moved, _ = await _wait_code(harness, start, 80)
            await harness.write("MODE", 0)
            began, first = harness.now_ps(), len(harness.trace["pi_data"])
            locked, fields = await harness.wait_status(lambda fields: fields["cdr_locked"], 1000, 4)
            flagged_ns = (harness.now_ps() - began) * 1e-3
            counts = await harness.count_errors(20000)
            good = moved and locked and counts["errors"] == 0 and counts["bits"] >= 20000
            passed = passed and good
            distance, settled_ns = _settling(harness, first, began)
            notes.append(f"from {distance:.0f} codes off: within 2 codes after {settled_ns:.0f} ns, "
                         f"lock flag after {flagged_ns:.0f} ns, {counts['errors']} errors")
        for ppm in (300, -300):
            lane.frequency_offset_ppm = ppm
            await harness.run_words(cosim.SETTLE_WORDS)
            counts = await harness.count_errors(cosim.TOLERANCE_BITS)
            frequency = signed(await harness.read("FREQUENCY")) / 4096
            good = counts["locked"] and counts["errors"] == 0 and counts["bits"] >= cosim.TOLERANCE_BITS
            passed = passed and good
            notes.append(f"{ppm:+d} ppm: {counts['errors']} errors in {counts['bits']} bits, "
                         f"integrator {frequency:+.3f} steps a word")
        record(case, passed, "; ".join(notes))

    await bounded(steps(), case)


def _settling(harness, first, began):
    """Distance in codes from the data code at began to its median over the second half of the trace
    since, and the time until the code first comes within 2 codes of that median."""
    codes = np.array(harness.trace["pi_data"][first:])
    times = np.array(harness.trace["time_us"][first:]) * 1e6
    reference = codes[0] + np.median((codes[codes.size // 2:] - codes[0] + 32) % 64 - 32)
    distance = np.abs((codes - reference + 32) % 64 - 32)
    inside = np.flatnonzero(distance <= 2)
    return distance[0], (times[inside[0]] - began) * 1e-3 if inside.size else float("nan")


async def _wait_code(harness, code, limit_words):
    return await harness.wait_status(lambda fields: gray_to_binary(harness.latest["pi_data"]) == code,
                                     limit_words, 2)


@cocotb.test()
async def cdr_latency(dut):
    """R8: from an edge sample at rx_core's input to the new data code at its output, at most 3 ns.

    The demux outputs are driven directly: quiet chunks, then one chunk whose edge samples
    vote early (or late, in turn, so that the integrator stays near zero). A second chunk
    follows the first at every spacing, so the worst case waits out the step limit. Both
    demux delays are tried.
    """
    case = "cdr_latency"
    harness = Harness(dut, lane_for())
    harness.stepping = False
    harness.start()
    early = 0x55 | 0x55 << 8        # dout 01010101 with each edge sample equal to the bit before it
    late = 0x55 | 0xAA << 8         # each edge sample equal to the bit after it, but the first
    latencies = []

    async def steps():
        await harness.reset()
        await harness.write("MODE", SKIP_CALIBRATION)
        await harness.write("TIMEOUT", 255)
        acquiring, _ = await harness.wait_status(lambda fields: fields["state"] == "cdr_acquire", 400, 4)
        for delay in (DEMUX_DELAY_MIN_PS, DEMUX_DELAY_MAX_PS):
            dut.demux_delay_ps.value = delay
            for trial, spacing in enumerate((None, 1, 2, 3, 4, 5)):
                pulses = [0] if spacing is None else [0, spacing]
                latency = await _step_latency(harness, late if trial % 2 else early, pulses, delay)
                if latency is None:
                    record(case, False, f"no code step after an early chunk (demux delay {delay} ps, "
                           f"spacing {spacing})", cdr_latency_ns=float("nan"))
                    return
                latencies.append(latency)
        record(case, acquiring and max(latencies) <= 3.0,
               f"latency {min(latencies):.2f} to {max(latencies):.2f} ns over {len(latencies)} trials",
               cdr_latency_ns=max(latencies))

    await bounded(steps(), case)


async def _step_latency(harness, chunk, cycles, delay_ps, quiet=24):
    """Time from the last listed early chunk reaching the inputs to the data-code step that answers it.

    Each chunk gives a step of its own, the second one after the step limit, so the
    answer to the last chunk is the last step seen.
    """
    dut = harness.dut
    falling = FallingEdge(dut.clk_2g)
    for _ in range(quiet):
        await falling
        dut.demux_next.value = 0
    code = gray_to_binary(int(dut.core.pi_data.value))
    arrivals, steps_seen = [], []
    for cycle in range(max(cycles) + quiet):
        await falling
        dut.demux_next.value = chunk if cycle in cycles else 0
        if cycle in cycles:
            # latched at the next rise and driven after the fall that follows it
            arrivals.append(get_sim_time("ps") + CLOCK_PERIOD_PS + delay_ps)
        now = gray_to_binary(int(dut.core.pi_data.value))
        if now != code:
            # the code changed at the rise half a cycle ago
            steps_seen.append(get_sim_time("ps") - CLOCK_PERIOD_PS // 2)
            code = now
    if len(steps_seen) != len(cycles):
        return None
    return (steps_seen[-1] - arrivals[-1]) * 1e-3


# PRBS

@cocotb.test()
async def prbs(dut):
    """PRBS7 and PRBS31 lock on the model's streams, and injected errors are counted exactly."""
    case = "prbs"
    lane = lane_for()
    harness = Harness(dut, lane)
    harness.start()

    async def steps():
        ready, fields = await bring_up(harness, CTLE, H1, H2, limit_words=10000)
        notes, passed = [], ready and fields["ready"]
        for order, injected in ((7, 5), (31, 7)):
            if order == 31:
                lane.pattern = 31
                await harness.write("MODE", PRBS31)
            clean = await harness.count_errors(10000)
            await harness.write("CONTROL", cosim.CLEAR)
            lane.flip_next_bits(injected)
            await harness.run_words(64)
            errors, bits = await harness.counters()
            good = clean["locked"] and clean["errors"] == 0 and errors == injected
            passed = passed and good
            notes.append(f"PRBS{order}: {clean['errors']} errors in {clean['bits']} bits, "
                         f"{errors} counted for {injected} injected")
        await harness.write("MODE", PRBS31 | LOOPBACK)
        loop = await harness.count_errors(3200)
        passed = passed and loop["locked"] and loop["errors"] == 0
        notes.append(f"PRBS31 loopback: {loop['errors']} errors in {loop['bits']} bits")
        record(case, passed, "; ".join(notes))

    await bounded(steps(), case)


# EYE SCAN

@cocotb.test()
async def eye_scan(dut):
    """The scan of the synthetic eye against the map that its noise-free eye gives at the lock phase.

    Noise, jitter and the CDR's dither close points on the edge of the open region, so the
    scan may differ from the noise-free map by one grid step on each figure.
    """
    case = "eye_scan"
    parameters = Parameters.synthetic()
    harness = Harness(dut, lane_for(parameters))
    harness.start()
    phase_codes = np.arange(-28, 29, 4)
    offset_codes = np.arange(-62, 63, 4)
    known = measure.scan_opening(*cosim.expected_scan(parameters, CTLE, H2, phase_codes, offset_codes),
                                 phase_codes, offset_codes, H1)
    phase_step, offset_step = 4 / 32, 4 * 4.0

    async def steps():
        ready, fields = await bring_up(harness, CTLE, H1, H2, limit_words=10000)
        await harness.write("SCAN_BITS", 128)
        await harness.write("CAL_DWELL", 4)
        disagreements = np.zeros((2, offset_codes.size, phase_codes.size), dtype=int)
        compared = np.zeros_like(disagreements)
        for column, phase in enumerate(phase_codes):
            await harness.write("SCAN_PHASE", int(phase))
            for row, offset in enumerate(offset_codes):
                await harness.write("SCAN_OFFSET", int(offset))
                await harness.write("CONTROL", SCAN_START)
                done, _ = await harness.wait_status(lambda fields: fields["scan_done"] and not fields["scan_busy"],
                                                    200, 4)
                if not done:
                    record(case, False, f"the scan point ({phase}, {offset}) did not finish")
                    return
                for condition in (0, 1):
                    disagreements[condition, row, column] = await harness.read(f"SCAN_D{condition}")
                    compared[condition, row, column] = await harness.read(f"SCAN_C{condition}")
        np.savez(FOLDER / "eye_scan.npz", disagreements=disagreements, compared=compared, phase_codes=phase_codes,
                 offset_codes=offset_codes)
        opening = measure.scan_opening(disagreements, compared, phase_codes, offset_codes, H1)
        height_error = opening.height_mv - known.height_mv
        width_error = opening.width_ui - known.width_ui
        centres_error = np.abs(opening.centres_mv - known.centres_mv).max()
        passed = (ready and abs(height_error) <= offset_step and abs(width_error) <= phase_step
                  and centres_error <= offset_step / 2)
        record(case, passed, f"scan {opening.height_mv:.0f} mV, {opening.width_ui:.3f} UI, centres "
               f"{opening.centres_mv[0]:+.0f} and {opening.centres_mv[1]:+.0f} mV against the known "
               f"{known.height_mv:.0f} mV, {known.width_ui:.3f} UI, {known.centres_mv[0]:+.0f} and "
               f"{known.centres_mv[1]:+.0f} mV", scan_height_mv=opening.height_mv, scan_width_ui=opening.width_ui)

    await bounded(steps(), case)


@cocotb.test()
async def code_steps(dut):
    """Every interpolator code seen in the cases above moved at most one step between clk_2g cycles."""
    largest = Harness.largest_code_step
    record("code_steps", largest <= 1, f"largest interpolator code change between two clk_2g cycles: {largest}",
           pi_code_step_max=largest)
