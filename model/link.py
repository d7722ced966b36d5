import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import measure, prbs

UI = measure.UI
H1_STEP = 4e-3      # slicer threshold DAC step
H1_CODES = 64       # magnitude codes t5..t0
H2_CODES = 16       # h2c3..h2c0

# Placeholders for the behavioural front end until block tables exist. The zeros give 2 to 13 dB
# of CTLE peaking at 8 GHz over the codes, around the 9 to 10 dB of the signal budget.
CTLE_DC_GAIN = 0.3
CTLE_ZEROS = (6.0e9, 4.8e9, 3.9e9, 3.2e9, 2.6e9, 2.1e9, 1.7e9, 1.4e9)   # code 0 to 7
CTLE_POLES = (10e9, 30e9)
GAIN_STAGE = (2.0, 15e9)
SUMMER = (1.0, 10.5e9)


# FRONT-END TRANSFER

def pole_zero(gain, zeros=(), poles=()):
    """H(f) = gain * prod(1 + jf/fz) / prod(1 + jf/fp), frequencies in Hz."""
    def transfer(frequency):
        s = 1j * np.asarray(frequency, dtype=float)
        response = gain * np.ones_like(s)
        for zero in zeros:
            response = response * (1 + s / zero)
        for pole in poles:
            response = response / (1 + s / pole)
        return response
    return transfer


def read_table(path):
    """Columns frequency, real, imaginary (an ngspice wrdata file of one complex vector)."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields[:3]])
        except ValueError:
            if rows:
                raise ValueError(f"{path}: text among the numbers: {line[:60]!r}") from None
            continue    # the vector-name header of wr_vecnames
    table = np.array(rows)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 3:
        raise ValueError(f"{path} does not hold rows of frequency, real and imaginary")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies do not increase")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def table(path):
    """H(f) interpolated from a table, in magnitude and unwrapped phase.

    Below the first frequency the first magnitude holds with no phase. Above the last
    frequency H is zero, so the table must reach past the band of the pulse.
    """
    frequencies, values = read_table(path)
    magnitude, phase = np.abs(values), np.unwrap(np.angle(values))

    def transfer(frequency):
        frequency = np.asarray(frequency, dtype=float)
        response = (np.interp(frequency, frequencies, magnitude)
                    * np.exp(1j * np.interp(frequency, frequencies, phase, left=0.0)))
        return np.where(frequency <= frequencies[-1], response, 0)
    return transfer


def cascade(*stages):
    def transfer(frequency):
        response = np.ones(np.shape(frequency), dtype=complex)
        for stage in stages:
            response = response * stage(frequency)
        return response
    return transfer


def behavioural_front_end(code, summer=SUMMER, gain_stage=GAIN_STAGE):
    ctle = pole_zero(CTLE_DC_GAIN, zeros=[CTLE_ZEROS[code]], poles=CTLE_POLES)
    return cascade(ctle, pole_zero(gain_stage[0], poles=[gain_stage[1]]), pole_zero(summer[0], poles=[summer[1]]))


def filtered_pulse(pulse, step, transfer, settle=1e-9):
    """The pulse through H(f), with settle seconds of zeros added so the tail does not wrap."""
    pulse = np.asarray(pulse, dtype=float)
    length = int(2 ** np.ceil(np.log2(pulse.size + settle / step)))
    spectrum = np.fft.rfft(pulse, length) * transfer(np.fft.rfftfreq(length, step))
    return np.fft.irfft(spectrum, length)[:pulse.size + int(settle / step)]


def read_pulse(path):
    """Pad pulse response from two columns, time and volts (a wrdata file), on a grid of its median step from time 0."""
    rows = []
    for line in Path(path).read_text().splitlines():
        try:
            rows.append([float(field) for field in line.split()[:2]])
        except ValueError:
            continue
    data = np.array([row for row in rows if len(row) == 2])
    if data.ndim != 2 or data.shape[0] < 16:
        raise ValueError(f"{path} does not hold a pulse response as time and volts")
    time, volts = data[:, 0], data[:, 1]
    step = float(np.median(np.diff(time)))
    if step <= 0:
        raise ValueError(f"{path}: time does not increase")
    if time[-1] <= 0:
        raise ValueError(f"{path}: the pulse ends before the bit starts at time 0")
    # time 0 is the start of the bit, so a file that starts earlier or later keeps its origin
    uniform = np.arange(0, time[-1], step)
    return np.interp(uniform, time, volts, left=0.0), step


# CURSORS AND SAMPLES

def cursors(pulse, step, phases, ui=UI):
    """Cursor matrix: row i is cursor k = first + i at each phase (UI) around the pulse peak.

    Returns (cursors, first, peak time).
    """
    time = np.arange(len(pulse)) * step
    peak = time[np.argmax(pulse)]
    first = -int(np.ceil(peak / ui)) - 1
    last = int(np.ceil((time[-1] - peak) / ui)) + 1
    offsets = np.arange(first, last + 1)
    moments = peak + (offsets[:, None] + phases[None, :]) * ui
    return np.interp(moments, time, pulse, left=0.0, right=0.0), first, peak


def summer_inputs(symbols, matrix, first):
    """x[n] = sum over k of symbols[n - k] * cursor k, for every n whose whole window is in the stream.

    Returns (x with one row a bit, the bit indices).
    """
    last = first + len(matrix) - 1
    indices = np.arange(max(last, 0), len(symbols) + min(first, 0))
    inputs = np.zeros((indices.size, matrix.shape[1]))
    for row, k in enumerate(range(first, last + 1)):
        inputs += np.outer(symbols[indices - k], matrix[row])
    return inputs, indices


# DFE

def run_bits(inputs, sent, h1, h2):
    """Decisions of the loop-unrolled DFE at one sampling phase (one input a bit).

    The summer subtracts h2 * (2 d[n-2] - 1), and the slicer pair at +h1 or -h1 is taken
    by d[n-1]. The first two decisions are taken as the sent bits.
    """
    decisions = np.array(sent, dtype=np.uint8)
    for n in range(2, len(inputs)):
        value = inputs[n] - h2 * (2 * int(decisions[n - 2]) - 1)
        threshold = h1 if decisions[n - 1] else -h1
        decisions[n] = value > threshold
    return decisions


def eye_bounds_with_h2(inputs, decided, sent, h2):
    """Summer output at every phase with tap 2 driven by the decisions, reduced to eye bounds."""
    outputs = inputs[2:] - h2 * (2 * decided[:-2, None].astype(float) - 1)
    return measure.eye_bounds(outputs, sent[2:], sent[1:-1])


@dataclass
class Setting:
    code: int
    h1: float               # V
    h2: float               # V
    phase_ui: float         # data sampling phase against the pulse peak
    sample_time: float      # data sampling instant from the start of the pulse array, s
    eye: measure.Eye
    cursors: dict           # V at the data phase, by cursor index
    bits: int
    errors: int


def optimise(pulse, step, transfers, h2_step=4e-3, clkb_skew_ui=0.0, periods=2, ui=UI, points_per_ui=32):
    """CTLE code, h1, h2 and data phase that give the largest conditioned eye at the summer output.

    pulse is the differential response at the pads to one bit of +1 sampled every step
    seconds, so symbols a = 2b - 1 give sum a[k] p(t - k UI) there. transfers lists the
    pad-to-summer H(f) of each CTLE code. The search takes ideal decisions for tap 2, and
    the chosen setting is then run bit by bit on PRBS7, even bits on clk and odd bits on
    clkb, which sits clkb_skew_ui after the middle of the clk period.
    """
    phases = measure.eye_phases(1.0, points_per_ui)
    h1_values = H1_STEP * np.arange(H1_CODES)
    h2_values = h2_step * np.arange(H2_CODES)

    def stream_at_summer(code):
        matrix, first, peak = cursors(filtered_pulse(pulse, step, transfers[code]), step, phases, ui)
        sent = prbs.sequence(7, len(matrix) - 1 + periods * 127 + 2)
        inputs, indices = summer_inputs(2.0 * sent - 1, matrix, first)
        return matrix, first, peak, inputs, indices, sent[indices]

    # search with ideal tap-2 decisions
    best = None
    for code in range(len(transfers)):
        *_, inputs, _, sent = stream_at_summer(code)
        for h2 in h2_values:
            lowest, highest = eye_bounds_with_h2(inputs, sent, sent, h2)
            for h1 in h1_values:
                eye = measure.eye_from_bounds(lowest, highest, h1, phases)
                score = (round(eye.height_mv, 6), round(eye.width_ui, 6))
                if best is None or score > best[0]:
                    best = (score, code, h1, h2, eye)

    # run the chosen setting bit by bit
    _, code, h1, h2, eye = best
    matrix, first, peak, inputs, indices, sent = stream_at_summer(code)
    column = int(np.argmin(np.abs(phases - eye.best_ui)))
    odd_column = int(np.argmin(np.abs(phases - eye.best_ui - clkb_skew_ui)))
    data = np.where(indices % 2 == 0, inputs[:, column], inputs[:, odd_column])
    decisions = run_bits(data, sent, h1, h2)
    lowest, highest = eye_bounds_with_h2(inputs, decisions, sent, h2)
    eye = measure.eye_from_bounds(lowest, highest, h1, phases)
    return Setting(code=code, h1=h1, h2=h2, phase_ui=phases[column], sample_time=peak + phases[column] * ui,
                   eye=eye, cursors={first + row: float(matrix[row, column]) for row in range(len(matrix))},
                   bits=len(sent) - 2, errors=int(np.count_nonzero(decisions[2:] != sent[2:])))


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(description="Choose CTLE code, h1, h2 and data phase on the link model.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--pulse", help="pad pulse response, columns time and volts")
    source.add_argument("--channel", metavar="CORNER", help="simulate the backplane's pad pulse response at this corner")
    parser.add_argument("--ctle", nargs="+", help="pad-to-stage H(f) table of each CTLE code, code 0 first; "
                        "without them the behavioural front end is used")
    parser.add_argument("--stage", nargs="*", default=[], help="tables of the stages after the CTLE tables")
    parser.add_argument("--summer", nargs=2, type=float, metavar=("GAIN", "POLE_HZ"),
                        help="behavioural summer stage")
    parser.add_argument("--h2-step", type=float, default=4e-3, help="h2 DAC step, V")
    args = parser.parse_args()

    if args.channel:
        from model import channel
        time, volts = channel.pulse_response(args.channel)
        step = float(time[1] - time[0])
        pulse = np.interp(np.arange(0, time[-1], step), time, volts, left=0.0)
    else:
        pulse, step = read_pulse(args.pulse)
    if args.ctle:
        after = [table(path) for path in args.stage]
        if args.summer:
            after.append(pole_zero(args.summer[0], poles=[args.summer[1]]))
        transfers = [cascade(table(path), *after) for path in args.ctle]
    else:
        summer = tuple(args.summer) if args.summer else SUMMER
        transfers = [behavioural_front_end(code, summer) for code in range(len(CTLE_ZEROS))]

    setting = optimise(pulse, step, transfers, h2_step=args.h2_step)
    figures = {
        "ctle_code": setting.code,
        "h1_mv": 1e3 * setting.h1,
        "h2_mv": 1e3 * setting.h2,
        "phase_ui": setting.phase_ui,
        "sample_time_ps": 1e12 * setting.sample_time,
        "eye_height_mv": setting.eye.height_mv,
        "eye_width_ui": setting.eye.width_ui,
        "phase_to_centre_ui": setting.phase_ui - setting.eye.centre_ui,
        "bits": setting.bits,
        "errors": setting.errors,
    }
    for index in range(-2, 5):
        label = f"m{-index}" if index < 0 else str(index)
        figures[f"cursor_{label}_mv"] = 1e3 * setting.cursors.get(index, 0.0)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
