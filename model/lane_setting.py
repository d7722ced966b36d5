import tomllib

import numpy as np

from model import corners
from model.constants import UI

SETTING = corners.ROOT / "benches" / "lane.toml"


class LaneError(RuntimeError):
    pass


# CHANNEL WINDOWS
# The lane bench's lead-in spans the characterised summer pulse's tail at the lane's CTLE code,
# down to this share of its peak, so that every counted bit carries the channel's whole
# intersymbol interference. A channel beyond the bounds stops the bench.
TAIL_SHARE = 0.01
ARRIVAL_LIMIT = 12e-9   # pulse peak after the bit leaves the source
TAIL_LIMIT_BITS = 64


def settings(parameters=None, ctle_code=None, corner=None):
    """The lane's settings, with the channel windows of the characterised pulse when parameters are
    given and the largest time step of the corner's process when a corner is."""
    setting = tomllib.loads(SETTING.read_text())
    if parameters is not None:
        setting["channel"] = channel_windows(parameters, ctle_code)
    if corner is not None:
        timing = setting["timing"]
        timing["max_step_ps"] = timing.get(f"max_step_{corners.find(corner)['process'].lower()}_ps",
                                           timing["max_step_ps"])
    return setting


def channel_windows(parameters, ctle_code):
    """Arrival and tail of the summer pulse at a CTLE code: {"arrival_s", "tail_bits"}.

    The arrival is the pulse peak after the bit leaves the far-end source, and the tail the
    whole UI after it to the last cursor of at least TAIL_SHARE of the peak.
    """
    pulse = np.asarray(parameters.pulses[ctle_code], dtype=float)
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise LaneError(f"the summer pulse at CTLE code {ctle_code} has no positive peak")
    arrival = parameters.peak_time(ctle_code)
    samples = int(round(UI / parameters.step))
    cursors = np.abs(pulse[peak::samples])
    strong = np.flatnonzero(cursors >= TAIL_SHARE * pulse[peak])
    tail = int(strong[-1])
    if not 0 < arrival <= ARRIVAL_LIMIT:
        raise LaneError(f"the summer pulse peaks {arrival * 1e9:.2f} ns after the bit leaves the source, beyond the "
                        f"lane bench's {ARRIVAL_LIMIT * 1e9:g} ns")
    if tail > TAIL_LIMIT_BITS:
        raise LaneError(f"the summer pulse keeps {TAIL_SHARE:.0%} of its peak {tail} UI after it, beyond the lane "
                        f"bench's {TAIL_LIMIT_BITS} UI")
    if peak + tail * samples >= pulse.size - samples:
        raise LaneError("the summer pulse's tail runs to the end of its characterisation")
    return {"arrival_s": float(arrival), "tail_bits": tail}


def far_end_delay(setting, parameters):
    """Instant the first bit leaves the source, against the first cki crossing (the model's time 0)."""
    timing = setting["timing"]
    return (timing["tx_start_ns"] - timing["clock_start_ns"]) * 1e-9 - parameters.clock_source_lag
