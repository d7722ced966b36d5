from pathlib import Path

import numpy as np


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
