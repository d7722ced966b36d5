import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cosim  # noqa: E402

CASES = ["reset", "registers", "calibration", "calibration_out_of_range", "short_dwell", "cdr_acquisition",
         "cdr_latency", "prbs", "eye_scan", "code_steps"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
    folder.mkdir(parents=True, exist_ok=True)
    records_file = folder / "cases.jsonl"
    records_file.unlink(missing_ok=True)
    started = time.process_time()

    runner = cosim.build(folder)
    cosim.simulate(runner, folder, "logic_cases", python_path=[ROOT / "tests" / "cocotb"])

    records = {}
    if records_file.exists():
        for line in records_file.read_text().splitlines():
            entry = json.loads(line)
            records[entry["case"]] = entry
    for name in CASES:
        if name in records:
            entry = records[name]
            print(f"case {name}: {'pass' if entry['passed'] else 'FAIL'}. {entry['detail']}")
    missing = [name for name in CASES if name not in records]
    if missing:
        print(f"the harness broke: no result from {', '.join(missing)}; see {folder / 'sim.log'}", file=sys.stderr)
        return 1

    figures = {name: entry["figures"] for name, entry in records.items()}
    print(f"failures = {sum(not entry['passed'] for entry in records.values())}")
    print(f"cases = {len(records)}")
    print(f"reset_unknown_outputs = {figures['reset']['reset_unknown_outputs']}")
    print(f"cdr_latency_ns = {figures['cdr_latency']['cdr_latency_ns']:.3f}")
    print(f"cal_residual_mv = {figures['calibration']['residual_worst_mv']:.3f}")
    print(f"pi_code_step_max = {figures['code_steps']['pi_code_step_max']}")
    print(f"bench CPU time {time.process_time() - started + cosim.child_cpu_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
