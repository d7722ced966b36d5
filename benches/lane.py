"""Whole transistor lane: PRBS7 from the far-end transmitter through the channel and the supply model."""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import corners, measure, prbs, raw, tx  # noqa: E402

CELLS = ["rx_term", "rx_bias", "rx_ctle", "rx_gain", "rx_summer", "rx_slicer", "rx_dfe_select",
         "rx_pi", "rx_clkbuf", "rx_div", "rx_demux"]
SLICERS = ["dp0", "dn0", "dp1", "dn1", "e0", "e1", "mon"]
UI = 62.5e-12
WORD = 500e-12
LOGIC_LOAD = "1f"     # rx_core flop input and wire on each demux output
BIT_RESISTOR = "10k"  # register bits reach the lane through this
CHANNEL_DELAY = 3.5e-9  # pad pulse peak after the bit leaves the source, rounded up

# vectors written to the raw file
SAVED = ["padp", "padn", "xlane.sump_e", "xlane.sumn_e", "xlane.sump_o", "xlane.sumn_o", "xlane.clk_d", "xlane.clkb_d",
         "clk_2g", "vdd_rx", "rst_n", *[f"dout{bit}" for bit in range(8)], *[f"eout{bit}" for bit in range(8)]]


class LaneError(RuntimeError):
    pass


# SETTINGS

def settings():
    return tomllib.loads((ROOT / "benches" / "lane.toml").read_text())


def threshold_bits(millivolts):
    """Sign-magnitude code of a slicer threshold, t6 first: (-1)^t6 x 4 mV x t5..t0."""
    magnitude = int(round(abs(millivolts) / 4))
    if magnitude > 63:
        raise LaneError(f"a threshold of {millivolts} mV is beyond the DAC's 252 mV")
    return [int(millivolts < 0)] + [(magnitude >> bit) & 1 for bit in range(5, -1, -1)]


def binary_bits(value, width):
    if not 0 <= value < 1 << width:
        raise LaneError(f"{value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def register_bits(codes):
    """{lane port: 0 or 1} of every static register bit."""
    bits = {}

    def put(name, values):
        width = len(values)
        for position, value in enumerate(values):
            bits[f"{name}{width - 1 - position}"] = value

    put("ctle_code", binary_bits(codes["ctle"], 3))
    put("h2_code", binary_bits(codes["h2"], 4))
    h1 = codes["h1_mv"]
    for slicer, millivolts in zip(SLICERS, [h1, -h1, h1, -h1, codes["edge_mv"], codes["edge_mv"], codes["monitor_mv"]]):
        put(f"thr_{slicer}_", threshold_bits(millivolts))
    for name in ("pi_data", "pi_edge", "pi_mon"):
        put(name, binary_bits(codes[name] % 64, 6))
    put("fe_trim", [int(codes["fe_trim"] < 0)] + binary_bits(abs(codes["fe_trim"]), 6))
    put("sel_force", binary_bits(codes["sel_force"], 2))
    bits["cal_en"] = codes["cal_en"]
    bits["cal_sign"] = codes["cal_sign"]
    bits["mon_edge"] = codes["mon_edge"]
    return bits


def lane_ports():
    """The ports of rx_lane in order, as its .subckt line gives them."""
    text = (ROOT / "circuits" / "rx_lane.sp").read_text()
    match = re.search(r"(?ims)^\.subckt\s+rx_lane\s+(.*?)\n(?!\+)", text)
    if not match:
        raise LaneError("circuits/rx_lane.sp has no .subckt rx_lane")
    return match[1].replace("\n+", " ").split()


# DECK

def sent_bits(setting):
    timing = setting["timing"]
    total = int(np.ceil((stop_time(setting) - timing["tx_start_ns"] * 1e-9) / UI)) + 8
    return tx.pattern(total, 7, "ALL_ONES_7")


def stop_time(setting):
    return count_start(setting) + setting["timing"]["counted_bits"] * UI + 2 * WORD


def count_start(setting):
    """Words sampled before this are lead-in: reset, divider start and the channel's delay plus the lead-in bits."""
    timing = setting["timing"]
    return max(timing["reset_release_ns"] * 1e-9 + 1e-9, timing["tx_start_ns"] * 1e-9 + CHANNEL_DELAY) \
        + timing["lead_in_bits"] * UI


def deck(setting, header, netlist):
    codes, timing, supply = setting["codes"], setting["timing"], setting["supply"]
    bits = register_bits(codes)
    ports = lane_ports()
    nets = {port: port for port in ports}
    nets["vdd"], nets["vss"] = "vdd_rx", "0"
    unknown = [port for port in bits if port not in nets]
    if unknown:
        raise LaneError(f"register bits {unknown[:4]} are not ports of rx_lane")

    clock_start = timing["clock_start_ns"] * 1e-9
    release = timing["reset_release_ns"] * 1e-9
    lines = [
        "* transistor lane",
        header.rstrip(),
        f'.include "{netlist}"',
        f'.include "{ROOT}/circuits/rx_lane.sp"',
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
        "xlane " + " ".join(nets[port] for port in ports) + " rx_lane",
        *[f"cload_{port} {port} 0 {LOGIC_LOAD}" for port in ports if re.fullmatch(r"[dem]out\d|clk_2g", port)],
        "",
        ".options klu",
        f".tran {timing['step_ps']}p {stop_time(setting):.6g} 0 {timing['max_step_ps']}p",
        ".control",
        "set filetype=binary",
        "save " + " ".join(f"v({name})" for name in SAVED) + " i(vmeter)",
        "run",
        "write lane.raw " + " ".join(f"v({name})" for name in SAVED) + " i(vmeter)",
        "echo lane_run_finished",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RUN

def run_ngspice(folder, text, minutes):
    (folder / "lane.sp").write_text(text)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        environment = corners.spiceinit(ROOT / "build" / "spice")
    started = time.time()
    try:
        with open(folder / "lane.log", "w") as stream:
            done = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, env=environment, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise LaneError(f"ngspice ran past {minutes} minutes; see {folder / 'lane.log'}") from None
    log = (folder / "lane.log").read_text(errors="replace")
    resources = os.times()
    cpu = resources.children_user + resources.children_system
    failed = [line for line in log.split("\n") if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|aborted", line)]
    if done.returncode != 0 or failed or "lane_run_finished" not in log:
        raise LaneError(f"ngspice failed (exit {done.returncode}): {failed[:3]}; see {folder / 'lane.log'}")
    return cpu, time.time() - started


# MEASUREMENT

def measure_lane(setting, raw_path, vdd):
    timing, codes = setting["timing"], setting["codes"]
    names = SAVED + ["i(vmeter)"]
    times, vectors = raw.read(raw_path, names)
    level = vdd / 2
    start, stop = count_start(setting), stop_time(setting) - WORD
    figures = {}

    # bits from the demux words, sampled just before each clk_2g rising edge
    dout = [vectors[f"dout{bit}"] for bit in range(8)]
    edges, words = measure.sample_bus(times, dout, vectors["clk_2g"], level, delay=-30e-12, start=start, stop=stop)
    if words.shape[0] * 8 < timing["counted_bits"] * 0.75:
        raise LaneError(f"only {words.shape[0]} demux words in the counted window")
    stream = measure.words_to_stream(words[:, 0::2], words[:, 1::2])
    check = measure.compare_prbs(stream, order=7)
    figures["bits"], figures["errors"] = check.bits, check.errors

    # threshold-free eye at the summer outputs, conditioned on the previous sent bit
    h1 = 4e-3 * round(abs(codes["h1_mv"]) / 4)
    halves = []
    for name, clock in (("e", "xlane.clk_d"), ("o", "xlane.clkb_d")):
        wave = vectors[f"xlane.sump_{name}"] - vectors[f"xlane.sumn_{name}"]
        instants = measure.crossings(times, vectors[clock], level, "rising")
        instants = instants[(instants > start) & (instants < stop)]
        halves.append((wave, instants))
    instants = np.sort(np.concatenate([half[1] for half in halves]))
    decided = _decide(times, halves, instants, h1)
    sent = _aligned(decided)
    owner = {moment: index for index, moment in enumerate(instants)}
    waves, moments, bits, previous = [], [], [], []
    for wave, own in halves:
        index = np.array([owner[moment] for moment in own])
        keep = index > 0
        waves.append(wave)
        moments.append(own[keep])
        bits.append(sent[index[keep]])
        previous.append(sent[index[keep] - 1])
    eye = measure.free_eye(times, waves, moments, bits, previous)
    figures["eye_height_mv"] = eye.height_mv
    figures["eye_width_ui"] = eye.width_ui
    figures["h1_mv"] = eye.h1_mv
    figures["sampling_offset_ui"] = measure.sampling_phase(instants, instants, eye.centre_ui)

    # supply
    window = (edges[0] - WORD, edges[-1])
    counted = int(round((window[1] - window[0]) / UI))
    figures["energy_pj_per_bit"] = measure.energy_per_bit(times, vectors["vdd_rx"], vectors["i(vmeter)"], *window, counted)
    figures["supply_drift_mv"] = measure.supply_drift(times, vectors["vdd_rx"], *window)
    figures["supply_mean_ma"] = float(np.mean(vectors["i(vmeter)"][(times > window[0]) & (times < window[1])]) * 1e3)
    return figures


def plot_eye(setting, raw_path, vdd, path, corner):
    """Summer output of both halves folded on their data clock edges, over the counted window."""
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
    axes.axvline(0, color="black", linewidth=1, label="data clock edge at the slicer")
    axes.set_xlabel("time from the data clock edge (UI)")
    axes.set_ylabel("summer output, differential (mV)")
    axes.set_title(f"DFE summer eye, transistor lane, {corner}")
    axes.set_xlim(-1, 1)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)

    # a palette of 32 colours keeps the committed plot small
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)


def _decide(times, halves, instants, h1):
    """Slicer decisions rebuilt from the summer outputs, with the unrolled thresholds."""
    samples = np.empty(instants.size)
    for wave, own in halves:
        mask = np.isin(instants, own)
        samples[mask] = np.interp(instants[mask], times, wave)
    decided = np.zeros(instants.size, dtype=np.uint8)
    for index, value in enumerate(samples):
        threshold = h1 if index and decided[index - 1] else -h1
        decided[index] = value > threshold
    return decided


def _aligned(decided):
    """The sent PRBS7 bit at each sampling instant, found by aligning the rebuilt decisions."""
    check = measure.compare_prbs(decided, order=7)
    return prbs.sequence(7, check.lag + decided.size)[check.lag:]


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--minutes", type=float, default=35)
    parser.add_argument("--measure-only", action="store_true", help="measure the raw file of the last run again")
    parser.add_argument("--plot", metavar="PNG", help="also draw the summer eye into this file")
    args = parser.parse_args()
    setting = settings()

    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header = corners.header(args.corner)
        folder = ROOT / "build" / "lane" / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
        vdd = corners.parameters(args.corner)["vdd"]

    if not args.measure_only:
        cpu, wall = run_ngspice(folder, deck(setting, header, netlist), args.minutes)
    figures = measure_lane(setting, folder / "lane.raw", vdd)
    if not args.measure_only:
        figures["cpu_seconds"] = cpu
        figures["cpu_seconds_per_bit"] = cpu / (stop_time(setting) / UI)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot_eye(setting, folder / "lane.raw", vdd, args.plot, args.corner)


if __name__ == "__main__":
    try:
        main()
    except (LaneError, raw.RawError, measure.WaveformError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
