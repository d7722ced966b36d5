import argparse
from dataclasses import dataclass

import numpy as np
from scipy.signal import fftconvolve
from scipy.special import erfc

from model import measure, prbs
from model.constants import BER, JITTER_RMS, NOISE_RMS, UI

H1_LIMIT = 16             # codes; the trim range left after h1 serves the offsets
RESIDUAL_LIMIT = 8e-3     # V, the specification's slicer offset after trim, on every data slicer before training
RESOLUTION = 0.05e-3      # V, bin of the ISI distribution
SEARCH = 0.7              # UI either side of the pulse peak searched for the eye


# STATISTICAL EYE

def isi_distribution(cursors, resolution=RESOLUTION):
    """Distribution of sum s_k c_k over independent, equiprobable signs s_k = +-1.

    Returns (probabilities on a grid of resolution centred on 0, variance left out). Cursors
    smaller than the resolution are left out of the grid and returned as a variance, which
    the caller adds to the Gaussian noise.
    """
    cursors = np.asarray(cursors, dtype=float)
    small = np.abs(cursors) < resolution
    steps = np.rint(np.abs(cursors[~small]) / resolution).astype(int)
    reach = int(steps.sum())
    grid = np.zeros(2 * reach + 1)
    grid[reach] = 1.0
    for shift in steps:
        grid = 0.5 * (np.roll(grid, shift) + np.roll(grid, -shift))
    return grid, float(np.sum(cursors[small] ** 2))


def gaussian_tail(margin, sigma):
    """Probability that a Gaussian of sigma falls below -margin."""
    return 0.5 * erfc(np.asarray(margin) / (sigma * np.sqrt(2)))


@dataclass
class Bathtub:
    code: int
    h1_code: int
    h2_code: int
    phases_ui: np.ndarray       # against the pulse peak
    ber: np.ndarray
    margin_ui: float            # width where the error rate stays below BER
    centre_ui: float            # middle of that width, against the pulse peak
    sample_time: float          # that instant after the bit leaves the source, s


def bathtub_width(phases, ber, target=BER):
    """Width and centre of the span around the lowest error rate where it stays below target.

    The ends are interpolated on the logarithm of the error rate. A span that never dips
    below target has width 0 at the lowest point.
    """
    logs = np.log10(np.maximum(ber, 1e-300))
    level = np.log10(target)
    best = int(np.argmin(logs))
    if logs[best] >= level:
        return 0.0, float(phases[best])
    left = best
    while left > 0 and logs[left - 1] < level:
        left -= 1
    right = best
    while right < logs.size - 1 and logs[right + 1] < level:
        right += 1
    first = phases[left] if left == 0 else np.interp(level, [logs[left], logs[left - 1]], [phases[left], phases[left - 1]])
    last = phases[right] if right == logs.size - 1 else np.interp(level, [logs[right], logs[right + 1]],
                                                                   [phases[right], phases[right + 1]])
    return float(last - first), float((first + last) / 2)


def code_bathtubs(parameters, code, noise=NOISE_RMS, jitter=JITTER_RMS, h1_limit=H1_LIMIT, points_per_ui=128,
                  residuals=None):
    """Error rate against phase for every h1 code up to h1_limit and every h2 code, at one CTLE code.

    residuals holds each data slicer's threshold less its condition's eye centre (V), by half
    and then by condition (dn0, dp0, dn1, dp1), RESIDUAL_LIMIT on every slicer when not given.
    The rate is the mean over the halves, the previous two bits and the bit itself.
    Returns (phases in UI against the pulse peak, error rates of shape (h1 codes, h2 codes, phases)).
    """
    residuals = np.full(4, RESIDUAL_LIMIT) if residuals is None else np.asarray(residuals, dtype=float).reshape(-1)
    if residuals.size != 4 or not np.all(np.isfinite(residuals)):
        raise ValueError(f"residuals need one finite value for each of dn0, dp0, dn1 and dp1, not {residuals}")
    pulse = parameters.pulses[code]
    samples_per_ui = round(UI / parameters.step)
    peak = int(np.argmax(pulse))
    stride = samples_per_ui // points_per_ui
    offsets = np.arange(-int(SEARCH * points_per_ui), int(SEARCH * points_per_ui) + 1) * stride
    phases = offsets / samples_per_ui
    h1 = parameters.dac_step * np.arange(h1_limit + 1)
    h2 = parameters.h2.mean(axis=0)

    # one row a half, previous bit, bit before it and bit: a one is lost below its slicer's
    # threshold and a zero above it, so the residual moves the two opposite ways
    terms = np.array([(previous * bit, before, -bit * residuals[2 * half + (previous > 0)])
                      for half in (0, 1) for previous in (1, -1) for before in (1, -1) for bit in (1, -1)])

    ber = np.empty((h1.size, h2.size, offsets.size))
    for column, offset in enumerate(offsets):
        index = peak + offset
        first = index % samples_per_ui
        cursors = pulse[first::samples_per_ui]
        main = index // samples_per_ui
        c0 = cursors[main]
        c1 = cursors[main + 1] if main + 1 < cursors.size else 0.0
        c2 = cursors[main + 2] if main + 2 < cursors.size else 0.0
        others = np.delete(cursors, [k for k in (main, main + 1, main + 2) if k < cursors.size])
        grid, variance = isi_distribution(others)
        sigma = np.sqrt(noise ** 2 + variance)
        reach = grid.size // 2
        # F(x) = E[Q((c0 + isi + x) / sigma)] on the grid, by one convolution
        span = reach + int(np.ceil((abs(c1) + h1[-1] + abs(c2) + h2.max() + np.max(np.abs(residuals)) + 10 * sigma)
                                   / RESOLUTION))
        values = np.arange(-span, span + 1) * RESOLUTION
        tail = gaussian_tail(c0 + values, sigma)
        folded = fftconvolve(grid[::-1], tail)[reach:reach + values.size]
        shifts = (terms[:, 0, None, None] * (c1 - h1[None, :, None]) + terms[:, 1, None, None] * (c2 - h2[None, None, :])
                  + terms[:, 2, None, None])
        ber[:, :, column] = np.interp(shifts, values, np.clip(folded, 0, None)).mean(axis=0)

    # random jitter spreads each phase's rate over its neighbours
    width = jitter * points_per_ui / UI
    if width > 0:
        reach = int(np.ceil(8 * width))
        weights = np.exp(-0.5 * (np.arange(-reach, reach + 1) / width) ** 2)
        weights /= weights.sum()
        padded = np.pad(ber, ((0, 0), (0, 0), (reach, reach)), constant_values=0.5)
        ber = np.apply_along_axis(lambda row: np.convolve(row, weights, mode="valid"), 2, padded)
    return phases, ber


def choose(parameters, noise=NOISE_RMS, jitter=JITTER_RMS, h1_limit=H1_LIMIT, codes=None, residuals=None):
    """CTLE code, h1 and h2 that give the widest bathtub at BER, with its margin.

    The method is a statistical eye. At each phase the summer output of a bit is its main
    cursor plus every other cursor times an independent, equiprobable sign, with h1 taken
    off by the speculative threshold and h2 by the tap, the previous decisions correct and
    each slicer's threshold its residual off its condition's eye centre (RESIDUAL_LIMIT on
    every slicer unless residuals are given, see code_bathtubs). The exact distribution of that sum (on a
    0.05 mV grid) is combined with Gaussian noise, which extrapolates the tails to BER, and
    the error rate against phase is then spread by the Gaussian random jitter. The margin
    is the width of phases whose error rate stays below BER. codes limits the CTLE codes tried.
    """
    best = None
    for code in range(parameters.pulses.shape[0]) if codes is None else codes:
        phases, ber = code_bathtubs(parameters, code, noise, jitter, h1_limit, residuals=residuals)
        for h1_code in range(ber.shape[0]):
            for h2_code in range(ber.shape[1]):
                margin, centre = bathtub_width(phases, ber[h1_code, h2_code])
                score = (round(margin, 6), -float(np.min(ber[h1_code, h2_code])))
                if best is None or score > best[0]:
                    best = (score, Bathtub(code, h1_code, h2_code, phases, ber[h1_code, h2_code].copy(), margin,
                                           centre, 0.0))
    bathtub = best[1]
    pulse = parameters.pulses[bathtub.code]
    bathtub.sample_time = parameters.start + (int(np.argmax(pulse)) + bathtub.centre_ui * UI / parameters.step) \
        * parameters.step
    return bathtub


# MARGIN AT THE LOCKED PHASE

@dataclass
class LockMargin:
    phases_ui: np.ndarray       # against the pulse peak
    ber: np.ndarray
    locked_ui: np.ndarray       # the even and the odd half's sampling phase
    left_ui: float              # from the earlier half back to where the rate reaches BER
    right_ui: float             # from the later half on to where it reaches BER
    margin_ui: float            # twice the smaller of the two


def trimmed_residuals(parameters, h1_code, h2_code, fe_code, trims):
    """Threshold less eye centre of dn0, dp0, dn1 and dp1 in mission, from their trims (V).

    trims holds each slicer's signed trim code. A slicer sits at trim -+ h1_code codes of its
    own DAC step plus its own offset, and its condition's centre at the summer's offset
    -+ h1_code nominal steps, whose difference from the cursor the bathtub carries.
    """
    residuals = []
    for half in (0, 1):
        base = parameters.offsets[half, h2_code] + fe_code * parameters.fe_step[half]
        for name, sign in ((f"dn{half}", -1), (f"dp{half}", 1)):
            index = ("dp0", "dn0", "dp1", "dn1").index(name)
            threshold = (trims[name] + sign * h1_code) * parameters.slicer_steps[index] + parameters.slicer_offsets[index]
            residuals.append(threshold - base - sign * h1_code * parameters.dac_step)
    return np.array(residuals)


def locked_phases(parameters, code, pi_data, far_end_delay):
    """Sampling phase of the even and the odd half against the pulse peak at a data code, in [-0.5, 0.5) UI.

    far_end_delay is the instant bit 0 leaves the source against the model's time 0.
    """
    even = (parameters.clock_tables[0][pi_data] - far_end_delay - parameters.peak_time(code)) / UI
    phases = np.array([even, even + parameters.odd_skews[pi_data] / UI])
    return (phases + 0.5) % 1 - 0.5


def lock_margin(parameters, code, h1_code, h2_code, locked_ui, residuals, noise=NOISE_RMS, jitter=JITTER_RMS,
                target=BER):
    """Timing margin at target read left and right of the locked sampling phases (see LockMargin).

    A half whose rate at its locked phase is not below target leaves no margin.
    """
    phases, ber = code_bathtubs(parameters, code, noise, jitter, h1_code, residuals=residuals)
    ber = ber[h1_code, h2_code]
    locked_ui = np.asarray(locked_ui, dtype=float)
    if not np.all((phases[0] < locked_ui) & (locked_ui < phases[-1])):
        raise ValueError(f"a locked phase {locked_ui} lies outside the bathtub's {phases[0]:.2f} to {phases[-1]:.2f} UI")
    logs, level = np.log10(np.maximum(ber, 1e-300)), np.log10(target)
    if np.any(np.interp(locked_ui, phases, logs) >= level):
        return LockMargin(phases, ber, locked_ui, 0.0, 0.0, 0.0)

    def reach(start, direction):
        index = int(np.searchsorted(phases, start)) - (direction < 0)
        while 0 <= index < phases.size and logs[index] < level:
            index += direction
        if not 0 <= index < phases.size:
            raise ValueError("the bathtub stays below its target to the end of its phases")
        inner = index - direction
        return float(np.interp(level, [logs[inner], logs[index]], [phases[inner], phases[index]]))

    left = float(locked_ui.min() - reach(locked_ui.min(), -1))
    right = float(reach(locked_ui.max(), 1) - locked_ui.max())
    return LockMargin(phases, ber, locked_ui, left, right, 2 * min(left, right))


# SETTING WITH THE DFE TAPS CARRYING DATA

# The chosen CTLE code may leave h1 near zero, so that no speculative pair or tap-2 loop carries
# data. The DFE setting sets the CTLE lower, until the first post-cursor at the summer output is at
# least this, the specification's least h1 for the run with both taps active.
DFE_H1_LEAST = 20e-3


def post_cursor(parameters, bathtub, shift=1):
    """Cursor shift UI after the main one at the bathtub's centre, at its CTLE code (V)."""
    pulse = parameters.pulses[bathtub.code]
    samples_per_ui = int(round(UI / parameters.step))
    centre = int(np.argmax(pulse)) + int(round(bathtub.centre_ui * UI / parameters.step))
    return float(pulse[centre + shift * samples_per_ui])


def dfe_setting(parameters, trained_code, least=DFE_H1_LEAST):
    """The highest CTLE code below trained_code whose first post-cursor at its own best phase is at
    least `least`, with the h1 and h2 codes that give the widest bathtub there."""
    for code in range(trained_code - 1, -1, -1):
        bathtub = choose(parameters, codes=[code])
        if post_cursor(parameters, bathtub) >= least:
            return bathtub
    raise ValueError(f"no CTLE code below {trained_code} leaves a first post-cursor of {least * 1e3:g} mV")


# MODEL EYE AT GIVEN CODES

@dataclass
class ModelEye:
    eye: measure.Eye            # at the slicers' thresholds
    height_mv: float
    width_ui: float
    sampling_offset_ui: float   # data clock edge against the eye centre, positive when late
    errors: int
    free: measure.Eye = None    # threshold-free, printed beside


def model_eye(parameters, codes, bits, clock_phase, points_per_ui=32, span=1.0):
    """Conditioned eye of the summer outputs at the trained codes and slicer thresholds, as the lane measures it.

    codes holds ctle, h2, fe_trim (signed), pi_data (binary) and thresholds ({slicer: signed
    code}). bits are the far-end indices of the counted bits of PRBS7 sent from the all-ones
    state, and clock_phase is a rising edge of cki less the instant bit 0 leaves the source.
    Each bit is taken at the data clock edge nearest its pulse peak, with tap 2 from the
    model's own noise-free decisions and each summer's offset, and the eye is that of
    measure.conditioned_eye over +-span UI around those edges, each half at its dn and dp
    slicers' thresholds (code x that slicer's DAC step plus its own offset).
    """
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size < 16 or bits.min() < 2:
        raise ValueError("bits must be 16 or more far-end indices from 2 on")
    pulse = parameters.pulses[codes["ctle"]]
    step = parameters.step
    pulse_time = parameters.start + np.arange(pulse.size) * step
    peak = pulse_time[np.argmax(pulse)]
    delay = parameters.clock_tables[0][codes["pi_data"]]

    # the data clock edge of each bit: even edges on clk, odd ones half a period on, on clkb
    last = int(bits.max())
    indices = np.arange(last + 1)
    edges = np.rint((indices * UI + peak - clock_phase - delay) / UI).astype(int)
    halves = edges % 2
    instants = clock_phase + delay + edges * UI + halves * parameters.odd_skews[codes["pi_data"]]

    # summer input around each edge
    sent = prbs.sequence(7, last + 1)
    symbols = 2.0 * sent - 1
    phases = measure.eye_phases(span, points_per_ui)
    reach = int(np.ceil((pulse_time[-1] + span * UI) / UI)) + 1
    moments = instants[:, None] + phases[None, :] * UI
    inputs = np.zeros(moments.shape)
    for k in range(-2, reach):
        source = indices - k
        valid = (source >= 0) & (source <= last)
        values = np.interp(moments[valid] - source[valid, None] * UI, pulse_time, pulse, left=0.0, right=0.0)
        inputs[valid] += symbols[source[valid], None] * values

    # decisions at the edges, tap 2 from them
    h2 = parameters.h2[:, codes["h2"]]
    bases = parameters.offsets[:, codes["h2"]] + codes["fe_trim"] * parameters.fe_step[:2]
    thresholds = {name: codes["thresholds"][name] * step + offset
                  for name, step, offset in zip(("dp0", "dn0", "dp1", "dn1"), parameters.slicer_steps,
                                                parameters.slicer_offsets)}
    centre = int(np.argmin(np.abs(phases)))
    decisions = np.zeros(last + 1, dtype=int)
    outputs = np.empty_like(inputs)
    for n in range(last + 1):
        half = halves[n]
        tap = h2[half] * (2 * decisions[n - 2] - 1) if n >= 2 else 0.0
        outputs[n] = inputs[n] + bases[half] - tap
        pair = ("dp0", "dn0") if half == 0 else ("dp1", "dn1")
        threshold = thresholds[pair[0]] if n and decisions[n - 1] else thresholds[pair[1]]
        decisions[n] = int(outputs[n, centre] > threshold)

    bounds = [measure.eye_bounds(outputs[chosen], sent[chosen], sent[chosen - 1])
              for chosen in (bits[halves[bits] == half] for half in (0, 1))]
    levels = [thresholds[name] for name in ("dn0", "dp0", "dn1", "dp1")]
    eye = measure.eye_from_bounds(np.concatenate([low for low, _ in bounds]),
                                  np.concatenate([high for _, high in bounds]), levels, phases)
    free = measure.free_eye_from_bounds(*measure.eye_bounds(outputs[bits], sent[bits], sent[bits - 1]), phases)
    return ModelEye(eye=eye, height_mv=eye.height_mv, width_ui=eye.width_ui, sampling_offset_ui=-eye.centre_ui,
                    errors=int(np.count_nonzero(decisions[bits] != sent[bits])), free=free)


# COMMAND LINE

def figures(parameters, bathtub):
    """Printed figures of the chosen setting, with the bathtub's width around its own optimum."""
    pulse = parameters.pulses[bathtub.code]
    peak = int(np.argmax(pulse))
    centre = peak + int(round(bathtub.centre_ui * UI / parameters.step))
    samples_per_ui = int(round(UI / parameters.step))
    cursor = {shift: float(pulse[centre + shift * samples_per_ui]) for shift in (-1, 0, 1, 2)}
    return {"ctle_code": bathtub.code, "h1_code": bathtub.h1_code, "h1_mv": 1e3 * bathtub.h1_code * parameters.dac_step,
            "h2_code": bathtub.h2_code, "h2_mv": 1e3 * float(parameters.h2[:, bathtub.h2_code].mean()),
            "margin_1e12_optimum_ui": bathtub.margin_ui, "sample_phase_ui": bathtub.centre_ui,
            "sample_time_ps": 1e12 * bathtub.sample_time, "cursor_m1_mv": 1e3 * cursor[-1],
            "cursor_0_mv": 1e3 * cursor[0], "cursor_1_mv": 1e3 * cursor[1], "cursor_2_mv": 1e3 * cursor[2]}


def trained_margin(parameters, bathtub, result, far_end_delay=0.0):
    """LockMargin of a training result (cosim.train) at its setting, data code and trims."""
    if not result.get("codes"):
        raise ValueError(f"rx_core did not train on the model: {result.get('failure')}")
    codes, trims = result["codes"], result["trims"]
    if codes["ctle_code"] != bathtub.code or codes["h2_code"] != bathtub.h2_code:
        raise ValueError(f"the training ended at CTLE {codes['ctle_code']} and h2 {codes['h2_code']}, not at the "
                         f"bathtub's {bathtub.code} and {bathtub.h2_code}")
    residuals = trimmed_residuals(parameters, bathtub.h1_code, bathtub.h2_code, trims["fe"], trims)
    locked = locked_phases(parameters, bathtub.code, codes["pi_data_binary"], far_end_delay)
    return lock_margin(parameters, bathtub.code, bathtub.h1_code, bathtub.h2_code, locked, residuals), residuals


def margin_figures(margin, residuals):
    figures = {"margin_1e12_ui": margin.margin_ui, "margin_left_ui": margin.left_ui, "margin_right_ui": margin.right_ui,
               "locked_phase_even_ui": float(margin.locked_ui[0]), "locked_phase_odd_ui": float(margin.locked_ui[1])}
    for name, value in zip(("dn0", "dp0", "dn1", "dp1"), residuals):
        figures[f"residual_{name}_mv"] = 1e3 * float(value)
    return figures


def main():
    from model import blocks, corners, lane_model, plots

    parser = argparse.ArgumentParser(description="Choose the CTLE code, h1 and h2 on the link model by the "
                                                 "statistical eye, and print the timing margin at 1e-12.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parameters", help="a saved characterisation (JSON) instead of running the blocks")
    parser.add_argument("--plot", action="store_true", help="draw doc/plots/bathtub_<corner>.png")
    parser.add_argument("--lock", action="store_true",
                        help="train rx_core on the model and read the margin at its locked phase")
    args = parser.parse_args()

    if args.parameters:
        parameters = lane_model.Parameters.load(args.parameters)
    else:
        folder = corners.ROOT / "build" / "model" / args.corner
        parameters = blocks.characterise(args.corner, corners.header(args.corner), blocks.cells_netlist(folder),
                                         folder)
        parameters.save(folder / "parameters.json")
        for name, value in blocks.summary(parameters).items():
            print(f"{name} = {value:.6g}")
    bathtub = choose(parameters)
    found = figures(parameters, bathtub)
    margin = None
    if args.lock:
        from model import cosim

        folder = corners.ROOT / "build" / "model" / args.corner / "training"
        result = cosim.train(parameters, folder, bathtub.code, bathtub.h1_code, bathtub.h2_code, bits=10000)
        margin, residuals = trained_margin(parameters, bathtub, result)
        found |= margin_figures(margin, residuals)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plots.bathtub(bathtub, args.corner, margin=margin)


if __name__ == "__main__":
    main()
