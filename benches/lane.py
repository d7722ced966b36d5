"""Link model and transistor lane at one corner: block simulations, rx_core trained on the model, then the seeded lane."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, corners, cosim, link, measure, mismatch, plots, prbs, raw, tx  # noqa: E402
from model.constants import TRAINING_LIMIT_WORDS, UI  # noqa: E402
from model.lane_setting import LaneError, channel_windows, far_end_delay, settings  # noqa: E402

CELLS = ["rx_term", "rx_bias", "rx_ctle", "rx_gain", "rx_summer", "rx_slicer", "rx_dfe_select",
         "rx_pi", "rx_clkbuf", "rx_div", "rx_demux"]
SLICERS = ["dp0", "dn0", "dp1", "dn1", "e0", "e1", "mon"]
WORD = 500e-12
LOGIC_LOAD = "1f"     # rx_core flop input and wire on each demux output
BIT_RESISTOR = "10k"  # register bits reach the lane through this

# CHANNEL WINDOWS
# The counted window and the pad-peak search follow the characterised summer pulse at the
# lane's CTLE code (channel_windows). The first counted word holds bits sent at least a lead-in
# after the first bit, and the lead-in spans the pulse's tail. A word reaches rx_core's capture
# edge up to CAPTURE_LATENCY after its oldest bit's peak at the pads, which the bench checks on
# every run.
CAPTURE_LATENCY = 1.1e-9
PEAK_SEARCH = (1.0e-9, 0.3e-9)  # pad-peak search before and after the summer pulse's peak

# vectors written to the raw file
SAVED = ["padp", "padn", "xlane.sump_e", "xlane.sumn_e", "xlane.sump_o", "xlane.sumn_o", "xlane.sump_x", "xlane.sumn_x",
         "xlane.clk_d", "xlane.clkb_d", "xlane.clk_e", "xlane.clkb_e", "clk_2g", "vdd_rx", "rst_n",
         *[f"dout{bit}" for bit in range(8)], *[f"eout{bit}" for bit in range(8)]]


# REGISTER BITS

def binary_bits(value, width):
    if not 0 <= value < 1 << width:
        raise LaneError(f"{value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def register_bits(codes):
    """{lane port: 0 or 1} of every static register bit, from rx_core's output values.

    Thresholds and fe_trim are 7-bit sign-magnitude codes, the interpolator codes Gray codes,
    each exactly as rx_core drives its ports.
    """
    missing = [name for name in ("ctle_code", "h2_code", *(f"thr_{slicer}" for slicer in SLICERS), "pi_data", "pi_edge",
                                 "pi_mon", "fe_trim", "sel_force", "cal_en", "cal_sign", "mon_edge") if name not in codes]
    if missing:
        raise LaneError(f"no code for {', '.join(missing)}")
    bits = {}

    def put(name, value, width):
        for position, bit in enumerate(binary_bits(int(value), width)):
            bits[f"{name}{width - 1 - position}"] = bit

    put("ctle_code", codes["ctle_code"], 3)
    put("h2_code", codes["h2_code"], 4)
    for slicer in SLICERS:
        put(f"thr_{slicer}_", codes[f"thr_{slicer}"], 7)
    for name in ("pi_data", "pi_edge", "pi_mon"):
        put(name, codes[name], 6)
    put("fe_trim", codes["fe_trim"], 7)
    put("sel_force", codes["sel_force"], 2)
    for name in ("cal_en", "cal_sign", "mon_edge"):
        put(name, codes[name], 1)
        bits[name] = bits.pop(f"{name}0")
    return bits


def is_output(port):
    return re.fullmatch(r"[dem]out\d|clk_2g", port) is not None


def lane_ports():
    """The ports of rx_lane in order, as its .subckt line gives them."""
    text = (ROOT / "circuits" / "rx_lane.sp").read_text()
    match = re.search(r"(?ims)^\.subckt\s+rx_lane\s+(.*?)\n(?!\+)", text)
    if not match:
        raise LaneError("circuits/rx_lane.sp has no .subckt rx_lane")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word]


# DECK

def sent_bits(setting):
    timing = setting["timing"]
    total = int(np.ceil((stop_time(setting) - timing["tx_start_ns"] * 1e-9) / UI)) + 8
    return tx.pattern(total, 7, "ALL_ONES_7")


def stop_time(setting):
    return count_start(setting) + setting["timing"]["counted_bits"] * UI + 2 * WORD


def count_start(setting):
    """Words captured before this are lead-in: reset and divider start, and the bits sent before the
    lead-in (at least the pulse's tail) after the first, until they reach the capture edge."""
    timing, channel = setting["timing"], setting.get("channel")
    if channel is None:
        raise LaneError("the lane setting has no channel windows; give settings() the characterisation")
    lead_in = max(timing["lead_in_bits"], channel["tail_bits"]) * UI
    return max(timing["reset_release_ns"] * 1e-9 + 1e-9 + timing["lead_in_bits"] * UI,
               timing["tx_start_ns"] * 1e-9 + lead_in + channel["arrival_s"] + CAPTURE_LATENCY)


def seeded_lane(netlist, folder):
    """Every device of the lane shifted by the lane's named seed; returns (file, the rx_lane subcircuit's copy)."""
    text = Path(netlist).read_text() + "\n" + (ROOT / "circuits" / "rx_lane.sp").read_text()
    definitions, (line,), _ = mismatch.seed_instances(text, [("xlane rx_lane", "xlane")], mismatch.LANE_SEED)
    path = Path(folder).resolve() / "lane_seeded.spice"
    path.write_text(f"* rx_lane with seed {mismatch.LANE_SEED}, {mismatch.SIGMA * 1e3:g} mV a device\n" + definitions)
    return path, line.split()[-1]


def deck(setting, header, codes, includes, subcircuit, held=(), operating_point=False, extra=(), saved=(),
         klu=True):
    """The lane deck: the transient, or with operating_point the operating point alone, written to guess.raw.

    extra lines go in after the lane, and saved names more vectors to write to lane.raw.
    """
    timing, supply = setting["timing"], setting["supply"]
    bits = register_bits(codes)
    ports = lane_ports()
    nets = {port: port for port in ports}
    nets["vdd"], nets["vss"] = "vdd_rx", "0"
    unknown = [port for port in bits if port not in nets]
    if unknown:
        raise LaneError(f"register bits {unknown[:4]} are not ports of rx_lane")
    bench = {"padp", "padn", "ckin_i", "ckin_ib", "ckin_q", "ckin_qb", "rst_n", "vdd", "vss"}
    undriven = [port for port in ports if port not in bits and port not in bench and not is_output(port)]
    if undriven:
        raise LaneError(f"lane ports {undriven[:4]} are not driven")

    clock_start = timing["clock_start_ns"] * 1e-9
    release = timing["reset_release_ns"] * 1e-9
    lines = [
        "* transistor lane",
        header.rstrip(),
        *[f'.include "{path}"' for path in includes],
        f'.include "{ROOT}/benches/channel.sp"',
        f'.include "{ROOT}/benches/tx.sp"',
        f'.include "{ROOT}/benches/supply.sp"',
        f'.include "{ROOT}/benches/clock_source.sp"',
        "",
        "* SUPPLY",
        "vreg vdd_reg 0 {vdd}",
        f"xsupply vdd_die 0 vdd_reg supply_model prebias={supply['prebias_ma']}m prebias_start={clock_start:.4g} "
        f"prebias_ramp={supply['prebias_ramp_ps']}p",
        "vmeter vdd_die vdd_rx 0",
        "vbench bench_hi 0 {vdd}",
        "",
        "* TRANSMITTER AND CHANNEL",
        *tx.pwl_lines(sent_bits(setting), timing["tx_start_ns"] * 1e-9, names=("vtxp", "vtxn"), nodes=("txsp", "txsn")),
        "xtx txsp txsn linep linen 0 tx",
        "xchannel linep linen padp padn 0 channel",
        "",
        "* CLOCKS AND RESET",
        f"xclock ckin_i ckin_ib ckin_q ckin_qb bench_hi 0 clock_source start={clock_start:.4g}",
        f"vreset reset_source 0 pwl(0 0 {release:.4g} 0 {release + 20e-12:.4g} {{vdd}})",
        f"rreset reset_source rst_n {BIT_RESISTOR}",
        "",
        "* REGISTER BITS",
        *[f"rbit_{port} {port} {'bench_hi' if value else '0'} {BIT_RESISTOR}" for port, value in bits.items()],
        "",
        "* LANE",
        "xlane " + " ".join(nets[port] for port in ports) + f" {subcircuit} dfe_wire={corners.dfe_wire()}",
        *[f"cload_{port} {port} 0 {LOGIC_LOAD}" for port in ports if is_output(port)],
        "",
        *extra,
        "",
        *held,
        *([".options klu"] if klu else []),
    ]
    if operating_point:
        # op inside the control block alone: an .op card would be run a second time by batch mode
        lines += [".control", "set filetype=binary", "op", "write guess.raw all"]
    else:
        vectors = " ".join([*(f"v({name})" for name in SAVED), "i(vmeter)", *saved])
        lines += [
            f".tran {timing['step_ps']}p {stop_time(setting):.6g} 0 {timing['max_step_ps']}p",
            ".control",
            "set filetype=binary",
            f"save {vectors}",
            "run",
            f"write lane.raw {vectors}",
            "rusage traniter tranpoints trantime",
        ]
    lines += ["echo lane_run_finished", ".endc", ".end", ""]
    return "\n".join(lines)


# the clocked blocks and the nets between them, whose nodes start from the unshifted lane
CLOCKED = re.compile(r"^xlane\.(xpi_|xbuf_|xdiv|xdm_|xsel|xdp|xdn|xe[01]|xmon|clk|pi_|d_|dp|dn|e[01]|mon|ck4)"
                     r"|^(clk_2g|[dem]out\d)$")


def clocked_start(folder, setting, header, codes, netlist, minutes):
    """.ic lines that start the seeded lane's clocked blocks from the lane without mismatch.

    With every device shifted, neither the direct operating point nor gmin or source stepping
    converged at ss for the clocked blocks, whose clocks sit at mid-rail with the bench clocks
    still: each interpolator's output buffer is biased at its own threshold. The lane without
    shifts converged. Its clocked nodes are held at their values for the seeded lane's
    operating point, which then converges for the analog blocks and the supply, and they are
    released at time 0, settling before the clocks start.
    """
    text = deck(setting, header, codes, [netlist, ROOT / "circuits" / "rx_lane.sp"], "rx_lane", operating_point=True)
    run_ngspice(folder, text, minutes, "guess")
    plot = raw.plots(folder / "guess.raw")[0]
    lines = []
    for name, values in zip(plot.names, plot.data):
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        if "#" not in node and "(" not in node and CLOCKED.search(node.lower()) and np.isfinite(values[0]):
            lines.append(f".ic v({node})={values[0]:.6g}")
    if len(lines) < 1000:
        raise LaneError(f"the unshifted operating point gave only {len(lines)} clocked node voltages")
    return lines


# RUN

class TimestepTrouble(LaneError):
    pass


def run_ngspice(folder, text, minutes, name="lane", careful_step_ps=None):
    """Run a deck and return its CPU seconds. With careful_step_ps, a run whose time step collapses runs
    once more at that largest step, and the CPU seconds of both runs are returned."""
    try:
        return _run_ngspice(folder, text, minutes, name)
    except TimestepTrouble as trouble:
        if careful_step_ps is None:
            raise
        first = trouble.cpu_seconds
    (folder / f"{name}.log").replace(folder / f"{name}_collapsed.log")
    careful, count = re.subn(r"(?m)^(\.tran \S+ \S+ 0 )\S+$", rf"\g<1>{careful_step_ps}p", text)
    if count != 1:
        raise LaneError("the deck has no .tran line with a largest step to take down")
    print(f"lane: the time step collapsed; {name} runs again at a largest step of {careful_step_ps} ps",
          file=sys.stderr)
    return first + _run_ngspice(folder, careful, minutes, name)


def _run_ngspice(folder, text, minutes, name):
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        environment = corners.spiceinit(ROOT / "build" / "spice")
    started = cpu_seconds()
    try:
        with open(folder / f"{name}.log", "w") as stream:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise LaneError(f"ngspice ran past {minutes} minutes; see {folder / f'{name}.log'}") from None
    log = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in log.split("\n") if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|aborted", line)]
    if done.returncode != 0 or failed or "lane_run_finished" not in log:
        message = f"ngspice failed (exit {done.returncode}): {failed[:3]}; see {folder / f'{name}.log'}"
        if any("timestep too small" in line.lower() for line in failed):
            trouble = TimestepTrouble(message)
            trouble.cpu_seconds = cpu_seconds() - started
            raise trouble
        raise LaneError(message)
    return cpu_seconds() - started


def cpu_seconds():
    resources = os.times()
    return resources.user + resources.system + resources.children_user + resources.children_system


# MEASUREMENT

def thresholds(codes, parameters):
    """Effective threshold of each slicer at its summer output: code x its own DAC step plus its own offset (V)."""
    return {name: measure.sign_magnitude(codes[f"thr_{name}"]) * step + offset
            for name, step, offset in zip(SLICERS, parameters.slicer_steps, parameters.slicer_offsets)}


def measure_lane(setting, raw_path, vdd, codes, parameters):
    """Figures of the lane, and the far-end indices of the bits its eye was taken over."""
    timing = setting["timing"]
    times, vectors = raw.read(raw_path, SAVED + ["i(vmeter)"])
    level = vdd / 2
    start, stop = count_start(setting), stop_time(setting) - WORD
    figures = {}

    # bits from the demux words, sampled just before each clk_2g rising edge
    dout = [vectors[f"dout{bit}"] for bit in range(8)]
    eout = [vectors[f"eout{bit}"] for bit in range(8)]
    edges, words = measure.sample_bus(times, dout, vectors["clk_2g"], level, delay=-30e-12, start=start, stop=stop)
    _, edge_words = measure.sample_bus(times, eout, vectors["clk_2g"], level, delay=-30e-12, start=start, stop=stop)
    if words.shape[0] * 8 < timing["counted_bits"] * 0.75:
        raise LaneError(f"only {words.shape[0]} demux words in the counted window")
    stream = measure.words_to_stream(words[:, 0::2], words[:, 1::2])
    check = measure.compare_prbs(stream, order=7)
    figures["bits"], figures["errors"] = check.bits, check.errors
    figures["edge_late_share"] = late_share(words, edge_words)

    # pad to rx_core's capture edge, taken for each word's first bit, which waits longest
    tx_start = timing["tx_start_ns"] * 1e-9
    arrival = setting["channel"]["arrival_s"]
    peak = measure.peak_delay(times, vectors["padp"] - vectors["padn"], 2.0 * sent_bits(setting) - 1, tx_start,
                              max(arrival - PEAK_SEARCH[0], UI), arrival + PEAK_SEARCH[1])
    arrivals = tx_start + (check.lag + 8 * np.arange(edges.size)) * UI + peak - UI / 2
    figures["pad_peak_delay_ns"] = peak * 1e9
    figures["pad_to_capture_ns"] = float(np.max(measure.wrapped_delays(edges, arrivals, 127 * UI))) * 1e9
    if figures["pad_to_capture_ns"] * 1e-9 + peak > setting["channel"]["arrival_s"] + CAPTURE_LATENCY:
        raise LaneError(f"a word reached its capture edge {figures['pad_to_capture_ns']:.3f} ns after its oldest bit "
                        f"at the pads, later than the counted window allows")

    # eye at the summer outputs, conditioned on the previous sent bit, at each slicer's threshold
    levels = thresholds(codes, parameters)
    halves = []
    for name, clock in (("e", "xlane.clk_d"), ("o", "xlane.clkb_d")):
        wave = vectors[f"xlane.sump_{name}"] - vectors[f"xlane.sumn_{name}"]
        instants = measure.crossings(times, vectors[clock], level, "rising")
        instants = instants[(instants > start) & (instants < stop)]
        halves.append((wave, instants))
    instants = np.sort(np.concatenate([half[1] for half in halves]))
    decided = decide(times, halves, instants, [(levels["dp0"], levels["dn0"]), (levels["dp1"], levels["dn1"])])
    alignment = measure.compare_prbs(decided, order=7)
    sent = prbs.sequence(7, alignment.lag + decided.size)[alignment.lag:]
    owner = {moment: index for index, moment in enumerate(instants)}
    waves, moments, bits, previous, indices = [], [], [], [], []
    for wave, own in halves:
        index = np.array([owner[moment] for moment in own])
        keep = index > 0
        waves.append(wave)
        moments.append(own[keep])
        bits.append(sent[index[keep]])
        previous.append(sent[index[keep] - 1])
        indices.append(alignment.lag + index[keep])
    eye = measure.conditioned_eye(times, waves, moments, bits, previous,
                                  [(levels["dn0"], levels["dp0"]), (levels["dn1"], levels["dp1"])])
    if eye.height_mv <= 0 or eye.width_ui <= 0:
        raise LaneError(f"the counted summer eye is closed at the slicers' thresholds ({eye.height_mv:.1f} mV, "
                        f"{eye.width_ui:.3f} UI)")
    figures["eye_height_mv"] = eye.height_mv
    figures["eye_width_ui"] = eye.width_ui
    figures["sampling_offset_ui"] = measure.sampling_phase(instants, instants, eye.centre_ui)
    free = measure.free_eye(times, waves, moments, bits, previous)
    figures["free_eye_height_mv"] = free.height_mv
    figures["free_eye_width_ui"] = free.width_ui
    figures["h1_mv"] = free.h1_mv

    # median data crossing at the replica summer against the edge clock, where a bang-bang loop would lock
    replica = vectors["xlane.sump_x"] - vectors["xlane.sumn_x"]
    clock_edges, crossing_levels = [], []
    for slicer, clock in (("e0", "xlane.clk_e"), ("e1", "xlane.clkb_e")):
        own = measure.crossings(times, vectors[clock], level, "rising")
        own = own[(own > instants[0]) & (own < instants[-1])]
        clock_edges.append(own)
        crossing_levels.append(np.full(own.size, levels[slicer]))
    clock_edges, crossing_levels = np.concatenate(clock_edges), np.concatenate(crossing_levels)
    before = np.searchsorted(instants, clock_edges) - 1
    if np.any(before < 0) or np.any(before + 1 >= instants.size) \
            or np.any(np.diff(instants)[np.clip(before, 0, instants.size - 2)] > 1.5 * UI):
        raise LaneError("an edge clock edge does not fall between two data sampling instants one UI apart")
    directions = sent[before + 1].astype(int) - sent[before].astype(int)
    signed, transitions, missing = measure.crossing_phase(times, replica, clock_edges, crossing_levels, directions)
    figures["edge_phase_error_ui"] = abs(signed)
    figures["edge_phase_error_signed_ui"] = signed
    figures["edge_transitions"] = transitions
    figures["edge_transitions_without_crossing"] = missing

    # each data slicer against its own half's eye centres, and the offset left after the front-end trim
    step_mv = parameters.dac_step * 1e3
    for half, (wave, own, sent_half, before) in enumerate(zip(waves, moments, bits, previous)):
        own_eye = measure.free_eye(times, wave, own, sent_half, before)
        for condition, slicer in ((1, f"dp{half}"), (0, f"dn{half}")):
            figures[f"thr_{slicer}_against_centre_mv"] = measure.threshold_error(
                own_eye, condition, measure.sign_magnitude(codes[f"thr_{slicer}"]), step_mv,
                parameters.slicer_offsets[SLICERS.index(slicer)] * 1e3)
        summer = ("even", "odd")[half]
        figures[f"fe_offset_{summer}_before_mv"] = parameters.offsets[half, codes["h2_code"]] * 1e3
        figures[f"fe_offset_{summer}_after_mv"] = float(np.mean(own_eye.centres_mv))

    # supply
    window = (edges[0] - WORD, edges[-1])
    counted = int(round((window[1] - window[0]) / UI))
    figures["energy_pj_per_bit"] = measure.energy_per_bit(times, vectors["vdd_rx"], vectors["i(vmeter)"], *window, counted)
    figures["supply_drift_mv"] = measure.supply_drift(times, vectors["vdd_rx"], *window)
    figures["supply_mean_ma"] = float(np.mean(vectors["i(vmeter)"][(times > window[0]) & (times < window[1])]) * 1e3)
    return figures, np.concatenate(indices)


def gearbox_delay(folder):
    """Capture on clk_2g to the word register that holds the chunk, worst place in the word, from rx_gearbox in Icarus (s)."""
    program = Path(folder) / "gearbox_latency.vvp"
    sources = [ROOT / "benches" / "gearbox_latency.sv", ROOT / "rtl" / "rx_gearbox.sv"]
    try:
        built = subprocess.run(["iverilog", "-g2012", "-s", "gearbox_latency", "-o", str(program), *map(str, sources)],
                               capture_output=True, text=True, timeout=120)
        if built.returncode != 0:
            raise LaneError(f"iverilog failed on the gearbox latency bench: {built.stderr.strip()[:300]}")
        ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LaneError(f"the gearbox latency bench did not run: {error}") from None
    found = re.search(r"^gearbox_capture_to_word_ps = (\d+)$", ran.stdout, re.M)
    if ran.returncode != 0 or not found:
        raise LaneError(f"the gearbox latency bench failed (exit {ran.returncode}): {ran.stdout.strip()[-300:]}")
    return int(found[1]) * 1e-12


def decide(times, halves, instants, pairs):
    """Slicer decisions rebuilt from the summer outputs: each half's dp or dn threshold taken by the previous decision."""
    samples = np.empty(instants.size)
    half_of = np.empty(instants.size, dtype=int)
    for half, (wave, own) in enumerate(halves):
        mask = np.isin(instants, own)
        samples[mask] = np.interp(instants[mask], times, wave)
        half_of[mask] = half
    decided = np.zeros(instants.size, dtype=np.uint8)
    for index, value in enumerate(samples):
        upper, lower = pairs[half_of[index]]
        decided[index] = value > (upper if index and decided[index - 1] else lower)
    return decided


def late_share(words, edge_words):
    """Share of the data transitions whose edge sample took the new bit (the clock late against the crossing)."""
    data = np.asarray(words).reshape(-1)
    edge = np.asarray(edge_words).reshape(-1)[:-1]
    changed = data[:-1] != data[1:]
    if not changed.any():
        raise LaneError("the counted words hold no data transition")
    return float(np.mean(edge[changed] == data[1:][changed]))


def plot_eye(setting, raw_path, vdd, path, corner, levels, figures, which="trained"):
    """Summer output of both halves folded on their data clock edges over the counted window, with
    each data slicer's threshold and the span of the eye at the thresholds."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times, vectors = raw.read(raw_path, SAVED)
    start, stop = count_start(setting), stop_time(setting) - WORD
    figure, axes = plt.subplots(figsize=(6, 4))
    for name, clock in (("e", "xlane.clk_d"), ("o", "xlane.clkb_d")):
        wave = 1e3 * (vectors[f"xlane.sump_{name}"] - vectors[f"xlane.sumn_{name}"])
        for edge in measure.crossings(times, vectors[clock], vdd / 2, "rising"):
            if start < edge < stop:
                window = (times > edge - UI) & (times < edge + UI)
                axes.plot((times[window] - edge) / UI, wave[window], color="tab:blue", linewidth=0.5)
    for slicer, style in (("dp0", "-"), ("dn0", "-"), ("dp1", "--"), ("dn1", "--")):
        axes.axhline(1e3 * levels[slicer], color="tab:orange", linewidth=0.8, linestyle=style,
                     label="thresholds, even (solid) and odd (dashed)" if slicer == "dp0" else None)
    centre = -figures["sampling_offset_ui"]
    for edge in (centre - figures["eye_width_ui"] / 2, centre + figures["eye_width_ui"] / 2):
        axes.axvline(edge, color="tab:red", linewidth=0.8, linestyle=":")
    axes.axvline(0, color="black", linewidth=1, label="data clock edge at the slicer")
    axes.set_xlabel("time from the data clock edge (UI)")
    axes.set_ylabel("summer output, differential (mV)")
    title = "both DFE taps active" if which == "dfe" else "trained codes"
    axes.set_title(f"DFE summer eye, transistor lane, seed {mismatch.LANE_SEED}, {corner}, {title}\n"
                   f"{figures['eye_height_mv']:.0f} mV and {figures['eye_width_ui']:.2f} UI at the slicers' thresholds "
                   "(dotted: the span)", fontsize=8)
    axes.set_xlim(-1, 1)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)

    # a palette of 32 colours keeps the committed plot small
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)


# MODEL

def train_on_model(corner, header, netlist, folder, setting, tolerance, dfe=False):
    """Block simulations, the model's choice of CTLE, h1 and h2, and rx_core's training on the model.

    With dfe, the CTLE is set below the chosen code, to the highest code that leaves a first
    post-cursor of at least link.DFE_H1_LEAST at the summer output, with h1 and h2 from the model
    at that code, so that both DFE taps carry data. Returns (parameters, bathtub, training result,
    the code the model chose).
    """
    parameters = blocks.characterise(corner, header, netlist, folder / "blocks")
    parameters.save(folder / "parameters.json")
    bathtub = link.choose(parameters)
    chosen = bathtub.code
    if dfe:
        bathtub = link.dfe_setting(parameters, chosen)
    result = cosim.train(parameters, folder / "training", bathtub.code, bathtub.h1_code, bathtub.h2_code,
                         far_end_delay=far_end_delay(setting, parameters), tolerance=tolerance,
                         limit_words=TRAINING_LIMIT_WORDS)
    (folder / "training.json").write_text(json.dumps(result, indent=1))
    return parameters, bathtub, result, chosen


def setting_figures(parameters, bathtub, chosen):
    """The model's cursors at the lane's CTLE code and its own choice, printed with the lane's figures."""
    return {"model_chosen_ctle_code": chosen, "model_h1_code": bathtub.h1_code,
            "model_cursor_0_mv": 1e3 * link.post_cursor(parameters, bathtub, 0),
            "model_cursor_1_mv": 1e3 * link.post_cursor(parameters, bathtub, 1),
            "model_cursor_2_mv": 1e3 * link.post_cursor(parameters, bathtub, 2)}


def model_figures(parameters, bathtub, result, setting):
    figures = {name: value for name, value in link.figures(parameters, bathtub).items()}
    if result.get("codes"):
        margin, residuals = link.trained_margin(parameters, bathtub, result, far_end_delay(setting, parameters))
        figures |= link.margin_figures(margin, residuals)
    figures["characterisation_cpu_s"] = parameters.cpu_seconds
    trained = bool(result.get("codes"))
    figures["training_ready"] = int(trained)
    if trained:
        figures["training_time_us"] = result["training_time_us"]
        figures["errors_after_training"] = result["errors_after_training"]
        figures["bits_after_training"] = result["bits"]
    else:
        # rx_core never reported ready: the time waited stands as training time, and the model counts the errors
        print(f"rx_core did not train on the model: {result.get('failure')}", file=sys.stderr)
        figures["training_time_us"] = TRAINING_LIMIT_WORDS * cosim.WORD_PS * 1e-6
        figures["errors_after_training"] = result.get("model_errors", 0)
        figures["bits_after_training"] = result.get("model_bits", 0)
    figures["model_errors_after_training"] = result.get("model_errors", 0)
    figures["model_bits_after_training"] = result.get("model_bits", 0)
    for name in ("fo_tolerance_ppm", "jtol_4mhz_uipp", "jtol_100mhz_uipp"):
        if name in result:
            figures[name] = result[name]
    return figures


def lane_codes(result):
    if not result.get("codes"):
        raise LaneError(f"rx_core did not train on the model: {result.get('failure')}")
    reached = result["codes"]

    def sign_magnitude(value):
        if abs(value) > 63:
            raise LaneError(f"a trained code of {value} is beyond +-63")
        return (64 if value < 0 else 0) | abs(int(value))

    codes = {name: int(reached[name]) for name in ("ctle_code", "h2_code", "sel_force", "cal_en", "cal_sign", "mon_edge")}
    codes |= {f"thr_{slicer}": sign_magnitude(reached[f"thr_{slicer}"]) for slicer in SLICERS}
    codes["fe_trim"] = sign_magnitude(reached["fe_trim"])
    codes |= {name: int(reached[f"{name}_gray"]) for name in ("pi_data", "pi_edge", "pi_mon")}
    return codes


def compare(figures, parameters, codes, indices, setting):
    """The model's eye at the trained codes over the lane's counted bits, and its agreement with the lane's."""
    model_codes = {"ctle": codes["ctle_code"], "h2": codes["h2_code"], "fe_trim": measure.sign_magnitude(codes["fe_trim"]),
                   "pi_data": cosim.gray_to_binary(codes["pi_data"]),
                   "thresholds": {name: measure.sign_magnitude(codes[f"thr_{name}"]) for name in SLICERS}}
    model = link.model_eye(parameters, model_codes, indices, -far_end_delay(setting, parameters))
    figures["model_eye_height_mv"] = model.height_mv
    figures["model_eye_width_ui"] = model.width_ui
    figures["model_sampling_offset_ui"] = model.sampling_offset_ui
    figures["eye_height_error_pct"] = abs(model.height_mv - figures["eye_height_mv"]) / figures["eye_height_mv"] * 100
    figures["eye_width_error_pct"] = abs(model.width_ui - figures["eye_width_ui"]) / figures["eye_width_ui"] * 100
    figures["phase_error_ui"] = abs(model.sampling_offset_ui - figures["sampling_offset_ui"])


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--stage", choices=("model", "lane"), default="lane",
                        help="model: blocks, training and tolerance on the model; lane: blocks, training and the lane")
    parser.add_argument("--minutes", type=float, default=75, help="time limit of each ngspice run")
    parser.add_argument("--measure-only", action="store_true", help="measure the raw file of the last run again")
    parser.add_argument("--reuse", action="store_true", help="run the lane on the last run's block figures and training")
    parser.add_argument("--setting", choices=("trained", "dfe"), default="trained",
                        help="trained: the codes the model chose; dfe: the CTLE set lower so that both DFE taps "
                             "carry data (lane stage only)")
    parser.add_argument("--plot", metavar="PNG", help="also draw the summer eye, or at the model stage the bathtub with "
                                                      "the locked phases, into this file")
    args = parser.parse_args()
    if args.setting == "dfe" and args.stage == "model":
        parser.error("the dfe setting is a lane run")
    if args.stage == "model":
        corners.yield_to_lanes()
    setting = settings(corner=args.corner)
    started = cpu_seconds()

    header, netlist, folder, vdd = corners.bench_run("lane_dfe" if args.setting == "dfe" else args.stage, args.corner,
                                                     blocks.cells_netlist)

    if args.measure_only or args.reuse:
        from model.lane_model import Parameters
        parameters = Parameters.load(folder / "parameters.json")
        result = json.loads((folder / "training.json").read_text())
        if args.stage == "model":
            # the setting the model chose, which the training held, and the margin at its locked phase
            bathtub = link.choose(parameters)
            margin, residuals = link.trained_margin(parameters, bathtub, result, far_end_delay(setting, parameters))
            for name, value in link.margin_figures(margin, residuals).items():
                print(f"{name} = {value:.6g}")
            if args.plot:
                plots.bathtub(bathtub, args.corner, args.plot, margin=margin)
            return
    else:
        parameters, bathtub, result, chosen = train_on_model(args.corner, header, netlist, folder, setting,
                                                             tolerance=args.stage == "model", dfe=args.setting == "dfe")
        (folder / "setting.json").write_text(json.dumps(setting_figures(parameters, bathtub, chosen), indent=1))
        figures = model_figures(parameters, bathtub, result, setting)
        if args.stage == "model":
            figures["cpu_seconds"] = cpu_seconds() - started
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            if args.plot:
                margin = link.trained_margin(parameters, bathtub, result, far_end_delay(setting, parameters))[0]
                plots.bathtub(bathtub, args.corner, args.plot, margin=margin)
            return

    codes = lane_codes(result)
    (folder / "codes.json").write_text(json.dumps(codes, indent=1))
    setting["channel"] = channel_windows(parameters, codes["ctle_code"])
    if not args.measure_only:
        model_cpu = cpu_seconds() - started
        path, subcircuit = seeded_lane(netlist, folder)
        held = clocked_start(folder, setting, header, codes, netlist, args.minutes)
        lane_cpu = run_ngspice(folder, deck(setting, header, codes, [path], subcircuit, held), args.minutes,
                               careful_step_ps=setting["timing"]["careful_step_ps"])
    figures, indices = measure_lane(setting, folder / "lane.raw", vdd, codes, parameters)
    compare(figures, parameters, codes, indices, setting)
    figures["gearbox_ns"] = gearbox_delay(folder) * 1e9
    figures["latency_ns"] = figures["pad_to_capture_ns"] + figures["gearbox_ns"]
    for name in ("ctle_code", "h2_code", "fe_trim", *(f"thr_{slicer}" for slicer in SLICERS)):
        figures[f"code_{name}"] = measure.sign_magnitude(codes[name]) if name.startswith(("thr", "fe")) else codes[name]
    for name in ("pi_data", "pi_edge", "pi_mon"):
        figures[f"code_{name}"] = cosim.gray_to_binary(codes[name])
    if not args.measure_only:
        figures["model_cpu_seconds"] = model_cpu
        figures["lane_cpu_seconds"] = lane_cpu
        figures["cpu_seconds_per_ui"] = lane_cpu / (stop_time(setting) / UI)
    figures |= json.loads((folder / "setting.json").read_text())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot_eye(setting, folder / "lane.raw", vdd, args.plot, args.corner, thresholds(codes, parameters), figures,
                 args.setting)


if __name__ == "__main__":
    try:
        main()
    except (LaneError, raw.RawError, measure.WaveformError, ValueError, blocks.CharacterisationError,
            cosim.HarnessError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
