import argparse
import json
import re
import sys
import time
import tomllib
from pathlib import Path

from model import cosim, link, plots
from model.constants import JITTER_RMS, NOISE_RMS, TRAINING_LIMIT_WORDS
from model.lane_model import Parameters
from model.lane_setting import far_end_delay, settings

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rx.limits.toml"
FREQUENCIES_HZ = (1e6, 2e6, 4e6, 10e6, 20e6, 50e6, 100e6, 200e6)
AMPLITUDES_UIPP = (0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0,
                   10.0, 12.0, 16.0, 20.0)
SLEW_UIPP_MHZ = 7.0      # CDR slew limit as amplitude x frequency, from 1.5 UIpp passing and 2.0 failing at 4 MHz
EYE_UIPP = 0.6           # tolerated at 100 MHz, above the loop bandwidth
LADDER_SPAN = (0.5, 2.5)  # ladder reach against the expected limit


class JitterError(RuntimeError):
    pass


# LADDERS

def expected_limit(frequency_hz):
    """Rough tolerance: the CDR's slew limit below its bandwidth, the eye's width above it."""
    return max(EYE_UIPP, SLEW_UIPP_MHZ / (frequency_hz / 1e6))


def ladder(frequency_hz, span=LADDER_SPAN):
    """Amplitudes from AMPLITUDES_UIPP between span x the expected limit, rising."""
    limit = expected_limit(frequency_hz)
    low, high = span[0] * limit, span[1] * limit
    chosen = [amplitude for amplitude in AMPLITUDES_UIPP if low - 1e-9 <= amplitude <= high + 1e-9]
    if not chosen:
        raise JitterError(f"no amplitude lies between {low:g} and {high:g} UIpp")
    return chosen


def summary(sweep):
    """Sweep entries of cosim.train as stored in jtol.json, with each point marked passed or not."""
    entries = []
    for entry in sweep:
        points = entry["points"]
        if not points:
            raise JitterError(f"the ladder at {entry['frequency_hz'] / 1e6:g} MHz holds no point")
        tolerated, failed = cosim.ladder_outcome(points)
        entries.append({"frequency_hz": entry["frequency_hz"], "tolerated_uipp": tolerated, "failed_uipp": failed,
                        "ladder_uipp": entry["ladder_uipp"],
                        "points": [{**point, "passed": cosim.passes(point, cosim.TOLERANCE_BITS)} for point in points]})
    return entries


def specification(path=LIMITS):
    """(frequency in Hz, minimum UIpp) of every jitter-tolerance row of the limits."""
    rows = []
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        match = re.fullmatch(r"jtol_(\d+)mhz", row.get("name", ""))
        if match:
            rows.append((float(match[1]) * 1e6, float(row["min"])))
    if not rows:
        raise JitterError(f"{path} holds no jitter-tolerance row")
    return sorted(rows)


def parameters_file(corner, given=None):
    """The saved characterisation: the given file, else the model bench's, else the lane bench's."""
    if given:
        candidates = [Path(given)]
    else:
        candidates = [ROOT / "build" / stage / corner / "parameters.json" for stage in ("model", "lane")]
    for path in candidates:
        if path.is_file():
            return path
    raise JitterError(f"no saved characterisation at {' or '.join(map(str, candidates))}; "
                      f"run benches/lane.py --stage model --corner {corner} first")


def source_name(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# RUN

def sweep(corner, parameters_path, folder):
    parameters = Parameters.load(parameters_path)
    if parameters.corner != corner:
        raise JitterError(f"{parameters_path} holds corner {parameters.corner}, not {corner}")
    bathtub = link.choose(parameters)
    delay = far_end_delay(settings(), parameters)
    ladders = [(frequency, ladder(frequency)) for frequency in FREQUENCIES_HZ]
    result = cosim.train(parameters, folder / "training", bathtub.code, bathtub.h1_code, bathtub.h2_code,
                         far_end_delay=delay, limit_words=TRAINING_LIMIT_WORDS, jtol_ladders=ladders)
    (folder / "training.json").write_text(json.dumps(result))

    report = {"corner": corner, "source": "model", "parameters": source_name(parameters_path),
              "seeds": {"lane": parameters.seed, "noise": result["noise_seed"], "jitter": result["jitter_seed"]},
              "noise_rms_mv": NOISE_RMS * 1e3, "jitter_rms_ps": JITTER_RMS * 1e12,
              "bits_a_point": cosim.TOLERANCE_BITS,
              "codes": {"ctle_code": bathtub.code, "h1_code": bathtub.h1_code, "h2_code": bathtub.h2_code},
              "far_end_delay_ps": delay * 1e12, "training_time_us": result.get("training_time_us"),
              "errors_after_training": result.get("errors_after_training"), "failure": result.get("failure"),
              "specification": specification(), "sweep": summary(result.get("jtol_sweep", []))}
    return report, result


def note(report):
    seeds = report["seeds"]
    codes = report["codes"]
    return (f"seeds {seeds['lane']} (lane), {seeds['noise']}, {seeds['jitter']}\n"
            f"{report['noise_rms_mv']:g} mV rms noise, {report['jitter_rms_ps']:g} ps rms random jitter, "
            f"zero errors in {report['bits_a_point']} bits a point\n"
            f"parameters {report['parameters']}, CTLE {codes['ctle_code']}, h1 {codes['h1_code']}, "
            f"h2 {codes['h2_code']}")


def trace_note(report):
    codes = report["codes"]
    return (f"lane seed {report['seeds']['lane']}, parameters {report['parameters']}, CTLE {codes['ctle_code']}, "
            f"h1 {codes['h1_code']}, h2 {codes['h2_code']}")


def draw(report, result, trace):
    corner = report["corner"]
    paths = [plots.jitter_tolerance(report["sweep"], corner, plots.PLOTS / f"jtol_{corner}.png",
                                    report["specification"], note(report))]
    if trace:
        paths.append(plots.training_trace(result, corner, plots.PLOTS / f"training_{corner}.png",
                                          note=trace_note(report)))
    return paths


def main():
    parser = argparse.ArgumentParser(description="Sinusoidal jitter tolerance against frequency, rx_core "
                                                 "trained on the link model at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parameters", help="saved characterisation (default build/model/<corner>/parameters.json, "
                                             "else build/lane/<corner>/parameters.json)")
    parser.add_argument("--trace", action="store_true", help="also draw the training run's codes against time")
    parser.add_argument("--redraw", action="store_true", help="draw the plots again from the last run's files")
    args = parser.parse_args()
    started = time.process_time()
    folder = ROOT / "build" / "jtol" / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    if args.redraw:
        report = json.loads((folder / "jtol.json").read_text())
        result = json.loads((folder / "training.json").read_text())
    else:
        report, result = sweep(args.corner, parameters_file(args.corner, args.parameters), folder)
        report["cpu_seconds"] = time.process_time() - started + cosim.child_cpu_seconds()
        (folder / "jtol.json").write_text(json.dumps(report, indent=1))
    if not result.get("codes"):
        if args.trace:
            plots.training_trace(result, args.corner, plots.PLOTS / f"training_{args.corner}.png",
                                 note=trace_note(report))
        raise JitterError(f"rx_core did not train on the model: {report['failure']}")

    for entry in report["sweep"]:
        name = f"jtol_{entry['frequency_hz'] / 1e6:g}mhz"
        print(f"{name}_uipp = {entry['tolerated_uipp'] or 0:.6g}")
        if entry["failed_uipp"] is not None:
            print(f"{name}_failed_uipp = {entry['failed_uipp']:.6g}")
    print(f"training_time_us = {report['training_time_us']:.6g}")
    print(f"cpu_seconds = {report['cpu_seconds']:.6g}")
    for path in draw(report, result, args.trace):
        print(f"plot {source_name(path)}", file=sys.stderr)

    # a run cut short by its time limit keeps the ladders it finished
    if report["failure"]:
        raise JitterError(f"the sweep stopped early: {report['failure']}")


if __name__ == "__main__":
    try:
        main()
    except (JitterError, cosim.HarnessError, FileNotFoundError, ValueError) as error:
        print(f"jtol: {error}", file=sys.stderr)
        sys.exit(1)
