"""Eye scan of the seeded transistor lane: one lane run a monitor phase, with the monitor offset stepped inside it."""

import argparse
import json
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from model import blocks, corners, cosim, measure, mismatch, raw  # noqa: E402
from model.lane_model import Parameters  # noqa: E402

PHASES = (-24, -12, 0, 12, 24)        # monitor code less the data code
OFFSETS = (-36, -18, 0, 18, 36)       # threshold DAC steps from the monitor's trim
PILOT_OFFSETS = (0, 36)
DWELL_WORDS = 1
COUNT_WORDS = 2
CLOCK_WORD = 2e-9                     # clk_word period, 16 monitor bits
CODE = 125e-12 / 64                   # interpolator step
ALIGNS = range(-8, 8)                 # SCAN_ALIGN's range
TAIL_BITS = 24                        # after the last point, so that its last monitor bits leave the demux
EDGE = 20e-12                         # threshold code edges
AGREEMENT_LEAST = 0.97                # rebuilt decisions against dout, to place the data bits in time
ALIGN_RATIO_MOST = 0.25               # disagreement ratio above which no align is found
MONITOR = [f"mout{bit}" for bit in range(4)]
MONITOR_SAVED = [f"v({name})" for name in MONITOR] + ["v(xlane.clk_m)", "v(xlane.mon)", "v(xlane.mon_rt)"]
RUN_FILES = ("parameters.json", "training.json", "codes.json", "setting.json")


class ScanError(RuntimeError):
    pass


# SETTINGS

def scan_setting(points, channel, count_words=COUNT_WORDS):
    """The lane's settings with a counted window that holds every scan point of one phase run.

    channel holds the lane's channel windows (lane.channel_windows).
    """
    setting = lane.settings()
    setting["channel"] = channel
    setting["timing"]["counted_bits"] = points * (DWELL_WORDS + count_words) * 32 + TAIL_BITS
    return setting


def point_start(setting, point, count_words=COUNT_WORDS):
    """Instant at which scan point `point` sets its monitor offset, on clk_word's 2 ns grid from count_start."""
    return lane.count_start(setting) + point * (DWELL_WORDS + count_words) * CLOCK_WORD


def monitor_code(codes, phase):
    """Gray code of the monitor interpolator at data code + phase, as rx_eyescan leaves it after its move."""
    return cosim.binary_to_gray((cosim.gray_to_binary(codes["pi_data"]) + phase) % 64)


def retime_edge(phase):
    """mon_edge for a monitor phase: the data clock edge furthest from the monitor's decision.

    The monitor decides 11 to 38 ps after its clock at tt. Retimed on clk, a decision from 12
    codes early lands within a few ps of the data clock edge, and one from 24 codes early
    before it, where it leaves the lane one even bit early. Retimed on clkb, early phases keep
    the latency of phase 0.
    """
    return 1 if phase < 0 else 0


def threshold_code(offset, trim):
    """rx_core's monitor threshold: offset plus trim, saturated at +-63, in sign-magnitude."""
    value = max(-63, min(63, offset + trim))
    return (64 if value < 0 else 0) | abs(value)


# DECK

def monitor_sources(text, setting, offsets, trim, vdd, count_words=COUNT_WORDS):
    """The deck with thr_mon driven by bench PWL sources behind the register bits' resistors.

    Each point's code is applied on clk_word's grid from count_start, with 20 ps edges, and the
    first point's code stands from time 0.
    """
    codes = [threshold_code(offset, trim) for offset in offsets]
    lines, replaced = [], 0
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 4 and words[0].startswith("rbit_thr_mon_") and words[1] == words[0][5:]:
            port = words[1]
            bit = int(port.rsplit("_", 1)[1])
            levels = [vdd * ((code >> bit) & 1) for code in codes]
            points = [(0.0, levels[0])]
            for point in range(1, len(codes)):
                moment = point_start(setting, point, count_words)
                points += [(moment, levels[point - 1]), (moment + EDGE, levels[point])]
            pairs = " ".join(f"{moment:.6g} {level:.4g}" for moment, level in points)
            lines += [f"vscan_{port} scan_{port} 0 pwl({pairs})", f"rbit_{port} {port} scan_{port} {words[3]}"]
            replaced += 1
        else:
            lines.append(line)
    if replaced != 7:
        raise ScanError(f"the lane deck drives {replaced} thr_mon bits, not 7")
    return "\n".join(lines)


# RUNS

def run_phase(job):
    """One seeded lane run at a monitor phase, stepping the monitor offset; writes run.json beside lane.raw."""
    folder = Path(job["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    setting = scan_setting(len(job["offsets"]), job["channel"], job["count_words"])
    codes = dict(job["codes"])
    codes["pi_mon"] = monitor_code(codes, job["phase"])
    codes["mon_edge"] = retime_edge(job["phase"])
    codes["thr_mon"] = threshold_code(job["offsets"][0], job["trim"])
    started = lane.cpu_seconds()
    path, subcircuit = lane.seeded_lane(job["netlist"], folder)
    held = lane.clocked_start(folder, setting, job["header"], codes, job["netlist"], job["minutes"])
    text = lane.deck(setting, job["header"], codes, [path], subcircuit, held, saved=MONITOR_SAVED)
    text = monitor_sources(text, setting, job["offsets"], job["trim"], job["vdd"], job["count_words"])
    lane_cpu = lane.run_ngspice(folder, text, job["minutes"])
    record = {"phase": job["phase"], "offsets": list(job["offsets"]), "count_words": job["count_words"],
              "codes": codes, "lane_cpu_seconds": lane_cpu, "cpu_seconds": lane.cpu_seconds() - started,
              "simulated_ui": lane.stop_time(setting) / lane.UI}
    (folder / "run.json").write_text(json.dumps(record, indent=1))
    return record


def finished(job):
    """Whether the job's folder holds a finished run of the same codes, offsets and counted words."""
    folder = Path(job["folder"])
    if not (folder / "run.json").exists() or not (folder / "lane.raw").exists():
        return False
    record = json.loads((folder / "run.json").read_text())
    codes = dict(job["codes"], pi_mon=monitor_code(job["codes"], job["phase"]), mon_edge=retime_edge(job["phase"]),
                 thr_mon=threshold_code(job["offsets"][0], job["trim"]))
    return (record["offsets"] == list(job["offsets"]) and record["count_words"] == job["count_words"]
            and record["codes"] == codes)


# COUNTING

def bits_of(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0 or not np.isin(values, (0, 1)).all():
        raise ScanError(f"the {name} stream must be a non-empty 1-D array of 0 and 1")
    return values.astype(np.uint8)


def count_point(data, monitor, indices, align):
    """Disagreements and compared bits (after a 0, after a 1) of monitor bits `indices` against data bit 2j + align.

    Monitor bit j is nominally the even data bit 2j of the same stream, as mout[k] is dout[2k]
    of its chunk, and the data bit before the matched one gives the condition.
    """
    data, monitor = bits_of(data, "data"), bits_of(monitor, "monitor")
    indices = np.asarray(indices, dtype=int)
    if indices.ndim != 1 or indices.size == 0:
        raise ScanError("a scan point needs at least one monitor bit")
    matched_at = 2 * indices + align
    if indices.min() < 0 or indices.max() >= monitor.size or matched_at.min() < 1 or matched_at.max() >= data.size:
        raise ScanError(f"monitor bits {indices.min()} to {indices.max()} at align {align} fall outside the "
                        f"{monitor.size} monitor and {data.size} data bits")
    disagree = monitor[indices] != data[matched_at]
    previous = data[matched_at - 1]
    disagreements = np.array([np.sum(disagree & (previous == condition)) for condition in (0, 1)])
    compared = np.array([np.sum(previous == condition) for condition in (0, 1)])
    return disagreements, compared


def choose_align(data, monitor, indices_at, aligns=ALIGNS):
    """The align with the fewest disagreements over the monitor bits indices_at(align) gives; (align, ratios)."""
    ratios = {}
    for align in aligns:
        indices = indices_at(align)
        if len(indices) == 0:
            continue
        disagreements, compared = count_point(data, monitor, indices, align)
        ratios[align] = disagreements.sum() / compared.sum()
    if not ratios:
        raise ScanError("no align leaves a monitor bit to compare")
    best = min(ratios, key=ratios.get)
    if ratios[best] > ALIGN_RATIO_MOST:
        raise ScanError(f"the best align ({best}) still disagrees on {ratios[best]:.0%} of the bits")
    ties = [align for align, ratio in ratios.items() if ratio == ratios[best]]
    if len(ties) > 1:
        raise ScanError(f"aligns {ties} agree equally well")
    return best, ratios


def point_windows(monitor_instants, starts, count_words=COUNT_WORDS):
    """Monitor bits sampled in each point's counted words, after its dwell word."""
    instants = np.asarray(monitor_instants, dtype=float)
    windows = []
    for start in starts:
        first = start + DWELL_WORDS * CLOCK_WORD
        windows.append(np.flatnonzero((instants >= first) & (instants < first + count_words * CLOCK_WORD)))
    return windows


# MEASUREMENT

def data_instants(times, vectors, stream, codes, parameters, level, start, stop):
    """Data clock edge at which each bit of the demux stream was decided (NaN outside the rebuilt span).

    The slicer decisions are rebuilt from the summer outputs from 2.5 ns before the first
    counted chunk, and the shift that best matches them to the stream places every bit.
    """
    halves = []
    for name, clock in (("e", "xlane.clk_d"), ("o", "xlane.clkb_d")):
        wave = vectors[f"xlane.sump_{name}"] - vectors[f"xlane.sumn_{name}"]
        instants = measure.crossings(times, vectors[clock], level, "rising")
        halves.append((wave, instants[(instants > start - 2.5e-9) & (instants < stop)]))
    instants = np.sort(np.concatenate([half[1] for half in halves]))
    levels = lane.thresholds(codes, parameters)
    decided = lane.decide(times, halves, instants, [(levels["dp0"], levels["dn0"]), (levels["dp1"], levels["dn1"])])

    best, agreement = None, 0.0
    for shift in range(0, min(64, decided.size - 32)):
        overlap = min(stream.size, decided.size - shift)
        share = float(np.mean(stream[:overlap] == decided[shift:shift + overlap]))
        if share > agreement:
            best, agreement = shift, share
    if best is None or agreement < AGREEMENT_LEAST:
        raise ScanError(f"the rebuilt decisions match the demux stream on {agreement:.0%} of the bits at best")
    placed = np.full(stream.size, np.nan)
    overlap = min(stream.size, decided.size - best)
    placed[:overlap] = instants[best:best + overlap]
    return placed, agreement


def monitor_delay(times, vectors, level, start, stop):
    """Median delay of the monitor clock after the even data clock, folded into one UI either side (s)."""
    data = measure.crossings(times, vectors["xlane.clk_d"], level, "rising")
    data = data[(data > start) & (data < stop)]
    monitor = measure.crossings(times, vectors["xlane.clk_m"], level, "rising")
    if data.size < 4 or monitor.size < 4:
        raise ScanError("the data or monitor clock has too few edges in the counted window")
    after = np.clip(np.searchsorted(monitor, data), 1, monitor.size - 1)
    delays = np.concatenate([monitor[after] - data, monitor[after - 1] - data])
    delays = delays[np.abs(delays) <= 2 * lane.UI]
    period = 2 * lane.UI
    folded = (delays + lane.UI) % period - lane.UI
    return float(np.median(folded))


def decision_delays(times, vectors, level, start, stop):
    """Delay of each monitor decision change after the monitor clock edge that made it (s)."""
    clock = measure.crossings(times, vectors["xlane.clk_m"], level, "rising")
    changes = np.sort(np.concatenate([measure.crossings(times, vectors["xlane.mon"], level, direction)
                                      for direction in ("rising", "falling")]))
    changes = changes[(changes > start) & (changes < stop)]
    if changes.size < 4 or clock.size < 4:
        raise ScanError("the monitor decision or its clock has too few edges in the counted window")
    before = np.searchsorted(clock, changes) - 1
    return changes[before >= 0] - clock[before[before >= 0]]


def phase_streams(folder, vdd, parameters):
    """Demux data and monitor streams of one phase run, the instant of each data bit, and the lane's own figures."""
    record = json.loads((folder / "run.json").read_text())
    setting = scan_setting(len(record["offsets"]), lane.channel_windows(parameters, record["codes"]["ctle_code"]),
                           record["count_words"])
    codes = record["codes"]
    raw_path = folder / "lane.raw"
    times, vectors = raw.read(raw_path, lane.SAVED + MONITOR + ["xlane.clk_m", "xlane.mon"])
    level = vdd / 2
    start, stop = lane.count_start(setting), lane.stop_time(setting) - lane.WORD

    dout = [vectors[f"dout{bit}"] for bit in range(8)]
    mout = [vectors[name] for name in MONITOR]
    edges, words = measure.sample_bus(times, dout, vectors["clk_2g"], level, delay=-30e-12, start=start, stop=stop)
    monitor_edges, monitor_words = measure.sample_bus(times, mout, vectors["clk_2g"], level, delay=-30e-12,
                                                      start=start, stop=stop)
    if not np.array_equal(edges, monitor_edges):
        raise ScanError("dout and mout were sampled on different clk_2g edges")
    data = measure.words_to_stream(words[:, 0::2], words[:, 1::2])
    monitor = monitor_words.reshape(-1)
    instants, agreement = data_instants(times, vectors, data, codes, parameters, level, start, stop)

    figures, _ = lane.measure_lane(setting, raw_path, vdd, codes, parameters)
    figures["rebuilt_agreement"] = agreement
    figures["monitor_delay_ps"] = monitor_delay(times, vectors, level, start, stop) * 1e12
    delays = decision_delays(times, vectors, level, start, stop) * 1e12
    figures["decision_delay_min_ps"], figures["decision_delay_max_ps"] = float(delays.min()), float(delays.max())
    figures["mon_edge"] = record["codes"]["mon_edge"]
    starts = [point_start(setting, point, record["count_words"]) for point in range(len(record["offsets"]))]
    return {"record": record, "data": data, "monitor": monitor, "instants": instants, "starts": starts,
            "figures": figures, "times": times, "summer": vectors["xlane.sump_e"] - vectors["xlane.sumn_e"]}


def monitor_instants(stream, align):
    """Sampling instant of each monitor bit: the data clock edge of its matched bit plus the monitor phase."""
    positions = 2 * np.arange(stream["monitor"].size) + align
    instants = np.full(positions.size, np.nan)
    inside = (positions >= 0) & (positions < stream["instants"].size)
    instants[inside] = stream["instants"][positions[inside]] + stream["record"]["phase"] * CODE
    return instants


def phase_counts(stream, align):
    """(disagreements, compared), each (2, offsets), of one phase run at one align."""
    windows = point_windows(monitor_instants(stream, align), stream["starts"], stream["record"]["count_words"])
    counts = [count_point(stream["data"], stream["monitor"], window, align) for window in windows]
    return np.array([count[0] for count in counts]).T, np.array([count[1] for count in counts]).T


def summer_counts(stream, align, levels):
    """Disagreements (2, offsets) that the even summer output gives at the monitor clock on each point's own bits.

    Each counted monitor bit is replaced by the summer output at its data clock edge plus the
    measured monitor clock delay, against the point's threshold level (V). It predicts the scan
    map from the waveform alone, free of the monitor slicer's own noise and timing.
    """
    windows = point_windows(monitor_instants(stream, align), stream["starts"], stream["record"]["count_words"])
    if len(levels) != len(windows):
        raise ScanError(f"{len(levels)} threshold levels for {len(windows)} points")
    delay = stream["figures"]["monitor_delay_ps"] * 1e-12
    counts = np.zeros((2, len(windows)), dtype=int)
    for point, (window, level) in enumerate(zip(windows, levels)):
        monitor = (np.interp(stream["instants"][2 * window + align] + delay, stream["times"], stream["summer"])
                   > level).astype(np.uint8)
        replaced = stream["monitor"].copy()
        replaced[window] = monitor
        counts[:, point] = count_point(stream["data"], replaced, window, align)[0]
    return counts


def offset_zero_window(stream):
    row = stream["record"]["offsets"].index(0)

    def indices_at(align):
        return point_windows(monitor_instants(stream, align), stream["starts"], stream["record"]["count_words"])[row]
    return indices_at


def label(value):
    return f"m{-value}" if value < 0 else f"p{value}"


def analyse(folder, phases, offsets, vdd, parameters, h1_code):
    """Counts, the scan opening and the lane's summer eye of the phase runs; returns (figures, arrays)."""
    streams = {phase: phase_streams(folder / f"phase_{label(phase)}", vdd, parameters) for phase in phases}
    for phase, stream in streams.items():
        if list(stream["record"]["offsets"]) != list(offsets):
            raise ScanError(f"the run at phase {phase} stepped offsets {stream['record']['offsets']}, "
                            f"not {list(offsets)}")
    if 0 not in streams:
        raise ScanError("the scan needs the run at phase 0 to choose its align")
    align, _ = choose_align(streams[0]["data"], streams[0]["monitor"], offset_zero_window(streams[0]))

    figures = {"align": align}
    disagreements = np.zeros((2, len(offsets), len(phases)), dtype=int)
    compared = np.zeros_like(disagreements)
    predicted = np.zeros_like(disagreements)
    levels = [offset * parameters.dac_step + parameters.slicer_offsets[lane.SLICERS.index("mon")] for offset in offsets]
    for column, phase in enumerate(phases):
        stream = streams[phase]
        disagreements[:, :, column], compared[:, :, column] = phase_counts(stream, align)
        predicted[:, :, column] = summer_counts(stream, align, levels)
        try:
            own, _ = choose_align(stream["data"], stream["monitor"], offset_zero_window(stream))
        except ScanError:
            own = np.nan
        name = f"phase_{label(phase)}"
        figures[f"{name}_best_align"] = own
        for key in ("eye_height_mv", "eye_width_ui", "sampling_offset_ui", "bits", "errors", "monitor_delay_ps",
                    "decision_delay_min_ps", "decision_delay_max_ps", "mon_edge", "rebuilt_agreement"):
            figures[f"{name}_{key}"] = stream["figures"][key]
        figures[f"{name}_cpu_seconds"] = stream["record"]["cpu_seconds"]
        for row, offset in enumerate(offsets):
            for condition in (0, 1):
                point = f"{name}_offset_{label(offset)}_after{condition}"
                figures[f"{point}_disagreements"] = disagreements[condition, row, column]
                figures[f"{point}_compared"] = compared[condition, row, column]
                figures[f"{point}_summer_disagreements"] = predicted[condition, row, column]

    step_mv = parameters.dac_step * 1e3
    reference = streams[0]["figures"]
    figures |= {"summer_eye_height_mv": reference["eye_height_mv"], "summer_eye_width_ui": reference["eye_width_ui"],
                "summer_eye_centre_ui": -reference["sampling_offset_ui"], "dac_step_mv": step_mv, "h1_code": h1_code,
                "bits_compared_least": int(compared.sum(axis=0).min()),
                "points_open_as_summer": int(np.sum((disagreements == 0) == (predicted == 0))),
                "points_counted": int(disagreements.size),
                "cpu_seconds": sum(stream["record"]["cpu_seconds"] for stream in streams.values())}
    arrays = {"disagreements": disagreements, "compared": compared, "summer_disagreements": predicted,
              "phase_codes": np.array(phases), "offset_codes": np.array(offsets), "align": align,
              "summer_eye_height_mv": reference["eye_height_mv"], "summer_eye_width_ui": reference["eye_width_ui"],
              "summer_eye_centre_ui": -reference["sampling_offset_ui"], "dac_step_mv": step_mv}
    return figures, arrays


def opening_figures(figures, arrays, h1_code):
    """The scan opening of the counts and its ratios to the summer eye, added to figures and arrays."""
    opening = measure.scan_opening(arrays["disagreements"], arrays["compared"], arrays["phase_codes"],
                                   arrays["offset_codes"], h1_code, offset_step_mv=arrays["dac_step_mv"])
    figures |= {"scan_height_mv": opening.height_mv, "scan_width_ui": opening.width_ui,
                "scan_centre_after0_mv": opening.centres_mv[0], "scan_centre_after1_mv": opening.centres_mv[1],
                "height_ratio": opening.height_mv / figures["summer_eye_height_mv"],
                "width_ratio": opening.width_ui / figures["summer_eye_width_ui"]}
    arrays |= {"regions": opening.regions, "centres_mv": opening.centres_mv}


def pilot_figures(folder, vdd, parameters):
    """Align, counts and the lane's figures of the pilot run (phase 0, two offsets)."""
    stream = phase_streams(folder, vdd, parameters)
    align, ratios = choose_align(stream["data"], stream["monitor"], offset_zero_window(stream))
    disagreements, compared = phase_counts(stream, align)
    figures = {"align": align, **{f"align_{label(key)}_ratio": value for key, value in ratios.items()}}
    for row, offset in enumerate(stream["record"]["offsets"]):
        for condition in (0, 1):
            point = f"offset_{label(offset)}_after{condition}"
            figures[f"{point}_disagreements"] = disagreements[condition, row]
            figures[f"{point}_compared"] = compared[condition, row]
    for key in ("eye_height_mv", "eye_width_ui", "sampling_offset_ui", "bits", "errors", "monitor_delay_ps",
                "decision_delay_min_ps", "decision_delay_max_ps", "mon_edge", "rebuilt_agreement"):
        figures[key] = stream["figures"][key]
    figures["monitor_bits"] = stream["monitor"].size
    figures["cpu_seconds"] = stream["record"]["cpu_seconds"]
    return figures


# PLOT

def plot_scan(arrays, path, corner):
    """Disagreement ratio of each condition over phase and offset, its open region and the summer eye."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases = arrays["phase_codes"] / 32
    offsets = arrays["offset_codes"] * arrays["dac_step_mv"]
    ratios = arrays["disagreements"] / np.maximum(arrays["compared"], 1)
    regions = arrays["regions"] if "regions" in arrays else np.zeros(ratios.shape, dtype=bool)
    centres = arrays.get("centres_mv", np.full(2, np.nan))
    half_phase, half_offset = np.diff(phases).min() / 2, np.diff(offsets).min() / 2
    height, width = arrays["summer_eye_height_mv"], arrays["summer_eye_width_ui"]
    middle = float(arrays["summer_eye_centre_ui"])

    figure, panels = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True, layout="constrained")
    for condition, axes in enumerate(panels):
        mesh = axes.pcolormesh(phases, offsets, ratios[condition], cmap="viridis", vmin=0, vmax=0.5,
                               shading="nearest")

        # open region, cell by cell
        padded = np.pad(regions[condition], 1)
        for row, column in zip(*np.nonzero(regions[condition])):
            x, y = phases[column], offsets[row]
            sides = {(0, -1): ([x - half_phase] * 2, [y - half_offset, y + half_offset]),
                     (0, 1): ([x + half_phase] * 2, [y - half_offset, y + half_offset]),
                     (-1, 0): ([x - half_phase, x + half_phase], [y - half_offset] * 2),
                     (1, 0): ([x - half_phase, x + half_phase], [y + half_offset] * 2)}
            for (down, right), (xs, ys) in sides.items():
                if not padded[row + 1 + down, column + 1 + right]:
                    axes.plot(xs, ys, color="white", linewidth=1.5)

        centre = float(centres[condition]) if np.isfinite(centres[condition]) else 0.0
        axes.add_patch(plt.Rectangle((middle - width / 2, centre - height / 2), width, height, fill=False,
                                     edgecolor="tab:red", linestyle="--", linewidth=1.2,
                                     label="summer eye, height and width"))
        axes.set_title(f"after a {condition}", fontsize=9)
    panels[0].set_ylabel("monitor offset (mV)")
    figure.supxlabel("monitor phase from the data clock (UI)", fontsize=10)
    panels[1].legend(loc="lower right", fontsize=7)
    figure.colorbar(mesh, ax=panels, label="disagreement ratio")
    figure.suptitle(f"Eye scan, transistor lane, seed {mismatch.LANE_SEED}, {corner}, align {arrays['align']}",
                    fontsize=9)
    figure.savefig(path, dpi=80)

    # a palette of 32 colours keeps the committed plot small
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)


# MAIN

def prepare(args, folder, header, netlist, setting):
    """Block figures, training and codes: this folder's own, a previous lane run's, or trained here."""
    if all((folder / name).exists() for name in RUN_FILES[:3]):
        print(f"codes from {folder}", file=sys.stderr)
    elif args.reuse and all((Path(args.reuse) / name).exists() for name in RUN_FILES[:3]):
        for name in RUN_FILES:
            if (Path(args.reuse) / name).exists():
                shutil.copy(Path(args.reuse) / name, folder / name)
        print(f"codes from {args.reuse}", file=sys.stderr)
    else:
        parameters, _, result, _ = lane.train_on_model(args.corner, header, netlist, folder, setting, tolerance=False)
        (folder / "codes.json").write_text(json.dumps(lane.lane_codes(result), indent=1))
    parameters = Parameters.load(folder / "parameters.json")
    training = json.loads((folder / "training.json").read_text())
    codes = json.loads((folder / "codes.json").read_text())
    if codes != lane.lane_codes(training):
        raise ScanError(f"{folder / 'codes.json'} does not hold the codes of its training")
    trims = training["trims"]
    h1_code = measure.sign_magnitude(codes["thr_dp0"]) - trims["dp0"]
    if h1_code < 0 or measure.sign_magnitude(codes["thr_dn0"]) != trims["dn0"] - h1_code:
        raise ScanError("the trained thresholds do not give one h1 code on dp0 and dn0")
    return parameters, codes, trims["mon"], h1_code


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--phases", type=int, nargs="+", default=list(PHASES))
    parser.add_argument("--offsets", type=int, nargs="+", default=list(OFFSETS))
    parser.add_argument("--count-words", type=int, default=COUNT_WORDS, help="counted clk_word words a point")
    parser.add_argument("--reuse", metavar="FOLDER", help="take block figures, training and codes from this lane run")
    parser.add_argument("--pilot", action="store_true", help="the run at phase 0 alone, at offsets 0 and 36")
    parser.add_argument("--measure-only", action="store_true", help="count the raw files of the last runs again")
    parser.add_argument("--keep-runs", action="store_true",
                        help="run only the phases without a finished run on the same codes and offsets")
    parser.add_argument("--jobs", type=int, default=5, help="ngspice runs at once")
    parser.add_argument("--minutes", type=float, default=90, help="time limit of each ngspice run")
    parser.add_argument("--plot", metavar="PNG", help="draw the scan into this file")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 5:
        parser.error("one to five runs at once")
    if args.count_words < 1:
        parser.error("at least one counted word a point")

    header, netlist, folder, vdd = corners.bench_run("eyescan", args.corner, blocks.cells_netlist)
    parameters, codes, trim, h1_code = prepare(args, folder, header, netlist, lane.settings())

    phases, offsets = ([0], list(PILOT_OFFSETS)) if args.pilot else (sorted(args.phases), list(args.offsets))
    if len(set(phases)) != len(phases) or len(set(offsets)) != len(offsets):
        parser.error("phases and offsets must not repeat")
    run_folder = (lambda phase: folder / "pilot") if args.pilot else (lambda phase: folder / f"phase_{label(phase)}")
    jobs = [{"folder": str(run_folder(phase)), "phase": phase, "offsets": offsets, "count_words": args.count_words,
             "codes": codes, "trim": trim, "header": header, "netlist": str(netlist), "vdd": vdd,
             "minutes": args.minutes, "channel": lane.channel_windows(parameters, codes["ctle_code"])}
            for phase in phases]
    if args.keep_runs:
        jobs = [job for job in jobs if not finished(job)]
    if not args.measure_only and jobs:
        with ProcessPoolExecutor(max_workers=min(args.jobs, len(jobs))) as pool:
            for record in pool.map(run_phase, jobs):
                print(f"phase {record['phase']}: {record['cpu_seconds']:.0f} CPU s", file=sys.stderr)

    if args.pilot:
        print_figures(pilot_figures(folder / "pilot", vdd, parameters))
        return
    figures, arrays = analyse(folder, phases, offsets, vdd, parameters, h1_code)
    failure = None
    try:
        opening_figures(figures, arrays, h1_code)
    except ValueError as error:
        failure = f"no scan opening: {error}"
        arrays["failure"] = failure

    # counts, map and plot are kept whether or not the opening was found
    np.savez(folder / "scan.npz", **arrays)
    print_figures(figures)
    if args.plot:
        plot_scan(arrays, args.plot, args.corner)
    if failure:
        raise ScanError(failure)

if __name__ == "__main__":
    try:
        main()
    except (ScanError, lane.LaneError, raw.RawError, measure.WaveformError, ValueError, blocks.CharacterisationError,
            cosim.HarnessError) as error:
        print(f"eyescan: {error}", file=sys.stderr)
        sys.exit(1)
