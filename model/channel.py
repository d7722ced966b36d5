import argparse
import functools
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares, nnls

from model import corners, run, tx
from model.constants import UI

ROOT = run.ROOT
DECK = ROOT / "benches" / "channel.sp"
TX_DECK = ROOT / "benches" / "tx.sp"
TERMINATION = ROOT / "circuits" / "rx_term.sp"
RUNS = ROOT / "build" / "channel"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

NYQUIST = 8e9  # Z0, delay per length and loss tangent are quoted here
BRANCHES = 5  # R-L branches per arm, G-C branches per shunt
FIT = np.geomspace(30e6, 40e9, 240)
AC_STEP = 20e6
AC_STOP = 60e9
STEP = 0.25e-12
LAUNCH = 100e-12  # start of the pulse bit at the source
SPAN = 8e-9
# The pad pulse runs until its last TAIL_SPAN holds less than TAIL_SHARE of its peak, doubling
# its span from SPAN up to SPAN_LIMIT, so a longer channel or a later echo is followed and not cut.
TAIL_SPAN = 2e-9
TAIL_SHARE = 2e-3
SPAN_LIMIT = 64e-9


class ChannelError(ValueError):
    pass


# BOARD

@dataclass(frozen=True)
class Trace:
    name: str
    length: float  # m
    sections: int
    rdc: float  # ohm/m
    skin: float  # ohm/(m sqrt(Hz))
    tand: float = 0.009
    z0: float = 50.0
    delay: float = 6.5e-9  # s/m


@dataclass(frozen=True)
class Line:
    name: str
    z0: float
    delay: float  # s


@dataclass(frozen=True)
class Stub:
    name: str
    z0: float
    delay: float  # s, open at the far end


CARD = Trace("card", 0.075, 1, rdc=8.0, skin=2.2e-3)  # 5 mil, 0.5 oz stripline
BACKPLANE = Trace("backplane", 0.343, 2, rdc=2.8, skin=1.6e-3)  # 7 mil, 1 oz stripline
CONNECTOR = Line("connector", 45.0, 80e-12)
VIA_STUB = Stub("stub", 40.0, 7e-12)  # about 1 mm of barrel below the backplane layer

# transmitter to receiver, one side
SIDE = (("card_tx", CARD), ("connector_tx", CONNECTOR), ("stub_tx", VIA_STUB), ("backplane", BACKPLANE),
        ("stub_rx", VIA_STUB), ("connector_rx", CONNECTOR), ("card_rx", CARD))


# LINE PHYSICS

def per_metre(trace, f):
    """Series impedance and shunt admittance per metre of the distributed line."""
    omega = 2 * np.pi * f
    capacitance = trace.delay / trace.z0
    # hold L and C at the quoted Z0 and delay at 8 GHz, net of skin and dielectric dispersion
    inductance = trace.z0 * trace.delay - trace.skin * np.sqrt(NYQUIST) / (2 * np.pi * NYQUIST)
    series = trace.rdc + (1 + 1j) * trace.skin * np.sqrt(f) + 1j * omega * inductance
    dielectric = omega * capacitance * trace.tand * (1 + 2j / np.pi * np.log(NYQUIST / f))
    return series, dielectric + 1j * omega * capacitance


def trace_abcd(trace, f):
    series, shunt = per_metre(trace, f)
    gamma = np.sqrt(series * shunt) * trace.length
    impedance = np.sqrt(series / shunt)
    return np.array([[np.cosh(gamma), impedance * np.sinh(gamma)], [np.sinh(gamma) / impedance, np.cosh(gamma)]])


def line_abcd(z0, delay, f):
    theta = 2 * np.pi * f * delay
    return np.array([[np.cos(theta) + 0j, 1j * z0 * np.sin(theta)], [1j * np.sin(theta) / z0, np.cos(theta) + 0j]])


def stub_abcd(z0, delay, f):
    one, zero = np.ones(len(f), complex), np.zeros(len(f), complex)
    return np.array([[one, zero], [1j * np.tan(2 * np.pi * f * delay) / z0, one]])


def cascade(matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = np.einsum("ijf,jkf->ikf", total, matrix)
    return total


def reference_network(f, z0=50.0):
    """One side with every trace as a distributed line, the standard that the ladder is held to.

    The sides are uncoupled, so these are also the differential S-parameters at 100 ohm.
    """
    parts = []
    for _, part in SIDE:
        if isinstance(part, Trace):
            parts.append(trace_abcd(part, f))
        elif isinstance(part, Line):
            parts.append(line_abcd(part.z0, part.delay, f))
        else:
            parts.append(stub_abcd(part.z0, part.delay, f))
    (a, b), (c, d) = cascade(parts)
    total = a + b / z0 + c * z0 + d
    s = np.empty((len(f), 2, 2), complex)
    s[:, 0, 0] = (a + b / z0 - c * z0 - d) / total
    s[:, 0, 1] = 2 * (a * d - b * c) / total
    s[:, 1, 0] = 2 / total
    s[:, 1, 1] = (-a + b / z0 - c * z0 + d) / total
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=2 * z0, name="distributed")


# BALANCED SECTIONS

@dataclass(frozen=True)
class Section:
    corners: tuple  # Hz, one per R-L branch
    resistances: tuple  # ohm, the whole section's series branch values
    excess: float  # s of delay that the section adds beyond its share of the T line


def branches(f, corner, resistance):
    """Impedance of R-L branches in series: each is R parallel L with its corner at R/(2 pi L)."""
    ratio = 1j * np.asarray(f)[:, None] / np.asarray(corner)
    return (ratio / (1 + ratio)) @ np.asarray(resistance)


def section_s21(z):
    """Arms z/2, shunt y = z (both normalised to Z0): the T-section is matched to third order."""
    return 1 / (1 + z + z**2 / 2 + z**3 / 8)


@functools.lru_cache(maxsize=None)
def fit_section(trace):
    """One of the trace's equal sections, fitted to its share of the line's loss and dispersion.

    The bulk delay goes to a lossless T line, and the series resistance to one resistor per trace.
    """
    series, shunt = per_metre(trace, FIT)
    omega = 2 * np.pi * FIT
    resistance = trace.rdc * trace.length
    target = (np.sqrt(series * shunt) * trace.length - 1j * omega * trace.delay * trace.length
              - np.log(1 + resistance / (2 * trace.z0))) / trace.sections
    weight = 1 / np.sqrt(np.abs(target))

    def unpack(values):
        return 10 ** values[:BRANCHES], np.exp(values[BRANCHES:2 * BRANCHES]), values[-1] * 1e-12

    def residual(values):
        corner, value, excess = unpack(values)
        error = np.log(section_s21(branches(FIT, corner, value) / trace.z0)) + 1j * omega * excess + target
        return np.concatenate([error.real * weight, error.imag * weight])

    start = np.geomspace(50e6, 60e9, BRANCHES)
    ratio = (FIT[:, None] / start) ** 2
    guess, _ = nnls(ratio / (1 + ratio) / np.abs(target)[:, None], target.real / np.abs(target))
    guess = np.maximum(guess * trace.z0, 1e-2)
    fitted = least_squares(residual, np.concatenate([np.log10(start), np.log(guess), [0.0]]))
    corner, value, excess = unpack(fitted.x)
    order = np.argsort(corner)
    return Section(tuple(corner[order]), tuple(value[order]), float(excess))


# DECK

def number(value):
    return f"{value:.5g}"


def tline(name, first, second, z0, delay):
    return f"t{name} {first} vss {second} vss z0={number(z0)} td={number(delay)} rel=10"


def trace_subcircuit(trace):
    section = fit_section(trace)
    share = trace.delay * trace.length / trace.sections - section.excess
    lines = [f".subckt channel_{trace.name} a b vss",
             f"* {trace.length * 1e3:g} mm, Z0 {trace.z0:g} ohm, {trace.delay * 1e9:g} ps/mm, Rdc {trace.rdc:g} ohm/m, "
             f"skin {trace.skin:g} ohm/(m sqrt(Hz)), tan delta {trace.tand:g}",
             f"rdc a s1 {number(trace.rdc * trace.length)}"]
    for index in range(1, trace.sections + 1):
        start, middle, end = f"s{index}", f"s{index}m", f"s{index}e"
        lines += ["", f"* SECTION {index}"]
        for arm, (first, last) in (("a", (start, middle)), ("b", (middle, end))):
            nodes = [first] + [f"s{index}{arm}{k}" for k in range(1, BRANCHES)] + [last]
            for k, (corner, value) in enumerate(zip(section.corners, section.resistances), start=1):
                resistance = value / 2
                inductance = resistance / (2 * np.pi * corner)
                lines.append(f"r{index}{arm}{k} {nodes[k - 1]} {nodes[k]} {number(resistance)}")
                lines.append(f"l{index}{arm}{k} {nodes[k - 1]} {nodes[k]} {number(inductance)}")
        for k, (corner, value) in enumerate(zip(section.corners, section.resistances), start=1):
            inductance = value / (2 * np.pi * corner)
            lines.append(f"r{index}g{k} {middle} s{index}g{k} {number(trace.z0**2 / value)}")
            lines.append(f"c{index}g{k} s{index}g{k} vss {number(inductance / trace.z0**2)}")
        following = "b" if index == trace.sections else f"s{index + 1}"
        lines.append(tline(str(index), end, following, trace.z0, share))
    lines.append(f".ends channel_{trace.name}")
    return lines


def deck_text():
    lines = ["* generated by model/channel.py (python3 -m model.channel), do not edit",
             "",
             "* The sides are uncoupled, so the differential loss between 100 ohm ports is that of one side between 50 ohm ports.",
             ".subckt channel inp inn outp outn vss",
             "xp inp outp vss channel_side",
             "xn inn outn vss channel_side",
             ".ends channel",
             "",
             ".subckt channel_side in out vss"]
    node = "in"
    for position, (name, part) in enumerate(SIDE):
        following = "out" if position == len(SIDE) - 1 else f"{name}_out"
        if isinstance(part, Trace):
            lines.append(f"x{name} {node} {following} vss channel_{part.name}")
        elif isinstance(part, Line):
            lines.append(tline(name, node, following, part.z0, part.delay))
        else:
            lines.append(tline(name, node, f"{name}_open", part.z0, part.delay))
            continue
        node = following
    lines.append(".ends channel_side")
    lines += ["",
              "* Each trace is a lossless T line for its delay and balanced T-sections for its loss and dispersion.",
              "* The shunt admittance of a section is its series impedance over Z0^2, so it does not reflect."]
    for trace in dict.fromkeys(part for _, part in SIDE if isinstance(part, Trace)):
        lines += ["", *trace_subcircuit(trace)]
    return "\n".join(lines) + "\n"


def write_deck():
    DECK.write_text(deck_text())
    return DECK


# NGSPICE RUNS

def simulate(name, body, folder, corner="tt", header=None, netlist=None):
    """Run a deck in folder and return the folder.

    header holds the corner's models, temperature and parameters (by default those of corner),
    and netlist, when given, stands in for circuits/rx_term.sp.
    """
    folder = Path(folder)
    text = body.replace("$HEADER", (header or corners.header(corner)).rstrip())
    text = text.replace("$TERMINATION", str(netlist or TERMINATION))
    run.simulate(text, folder, name, minutes=10)
    return folder


def sparameters(folder):
    """Differential S-parameters of the channel from an ngspice .ac run, ports 100 ohm differential, no pads."""
    points = round(AC_STOP / AC_STEP)
    body = f"""channel s-parameters between 50 ohm ports
$HEADER
.include "{DECK}"

* FORWARD
vfp fp 0 dc 0 ac 0.5
vfn fn 0 dc 0 ac 0.5 180
rfp fp ap 50
rfn fn an 50
xforward ap an bp bn 0 channel
rbp bp 0 50
rbn bn 0 50

* REVERSE
vrp rp 0 dc 0 ac 0.5
vrn rn 0 dc 0 ac 0.5 180
rrp rp dp 50
rrn rn dn 50
xreverse cp cn dp dn 0 channel
rcp cp 0 50
rcn cn 0 50

.ac lin {points} {AC_STEP:g} {AC_STOP:g}
.control
run
wrdata sparameters.txt v(ap)-v(an) v(bp)-v(bn) v(dp)-v(dn) v(cp)-v(cn)
echo sparameters_finished
.endc
.end
"""
    simulate("sparameters", body, folder)
    table = np.loadtxt(folder / "sparameters.txt")
    frequency = table[:, 0]
    wave = [2 * (table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2]) for k in range(4)]
    s = np.empty((len(frequency), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 1, 1], s[:, 0, 1] = wave[0] - 1, wave[1], wave[2] - 1, wave[3]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=100, name="channel")


def loss_at(network, frequency=NYQUIST):
    """Differential insertion loss in dB, interpolated on the AC grid."""
    return float(-np.interp(frequency, network.f, 20 * np.log10(np.abs(network.s[:, 1, 0]))))


def pulse_sources(nodes=("txp", "txn")):
    return tx.source_lines([1, 0], LAUNCH, nodes=nodes)


def source_waveform(time):
    """Differential open-circuit source voltage of the single bit, as the PWL sources draw it."""
    points = np.array(tx.corners([1, 0], LAUNCH))
    return np.interp(time, points[:, 0], points[:, 1]) * tx.SWING


def transient(name, body, folder, corner="tt", header=None, netlist=None, span=SPAN):
    simulate(name, body, folder, corner, header, netlist)
    table = np.loadtxt(Path(folder) / "pulse.txt")
    time = np.arange(0, span, STEP)
    return time - LAUNCH, np.interp(time, table[:, 0], table[:, 1])


def died_out(time, response, span=TAIL_SPAN, share=TAIL_SHARE):
    """Whether a pulse peaks before its last span and stays within share of that peak over it."""
    time, response = np.asarray(time, dtype=float), np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or time.size < 2 or not np.all(np.isfinite(response)):
        raise ChannelError("the pulse is not a finite waveform")
    peak = int(np.argmax(np.abs(response)))
    tail = time > time[-1] - span
    if response[peak] <= 0 or tail[peak]:
        return False
    return bool(np.max(np.abs(response[tail])) < share * response[peak])


def channel_pulse(folder):
    """Differential pulse of one bit through the channel alone, 50 ohm source and load per side, from .tran."""
    body = "\n".join(["channel pulse between 50 ohm ports",
                      "$HEADER",
                      f'.include "{DECK}"',
                      "",
                      "* SOURCE",
                      *pulse_sources(),
                      "rsp txp inp 50",
                      "rsn txn inn 50",
                      "",
                      "* CHANNEL AND LOAD",
                      "xchannel inp inn outp outn 0 channel",
                      "rop outp 0 50",
                      "ron outn 0 50",
                      "",
                      f".tran {STEP:g} {SPAN:g} 0 {STEP:g}",
                      ".control",
                      "run",
                      "wrdata pulse.txt v(outp)-v(outn)",
                      "echo channel_pulse_finished",
                      ".endc",
                      ".end", ""])
    return transient("channel_pulse", body, folder)


def fft_pulse(network, time):
    """The same pulse from the S21 of network by inverse FFT, after extrapolating S21 to DC."""
    net = network.extrapolate_to_dc(kind="cubic")
    samples = round(1 / (AC_STEP * STEP))
    source = np.fft.rfft(source_waveform(np.arange(samples) * STEP))
    bins = np.rint(net.f / AC_STEP).astype(int)
    spectrum = np.zeros_like(source)
    spectrum[bins] = net.s[:, 1, 0] * source[bins] / 2  # the incident wave is half the open-circuit source
    response = np.fft.irfft(spectrum, samples)
    return np.interp(time + LAUNCH, np.arange(samples) * STEP, response)


def pulse_response(folder, corner="tt", header=None, netlist=None):
    """Differential pulse response at the receiver pads, for one bit of the bench transmitter.

    The source steps from rest to the level of a one (half of 800 mVppd) for one UI, so a PRBS waveform is
    the sum of b[k] times the response shifted by k UI, with b[k] = +1 or -1. Time 0 is the start of the bit
    at the source, with a step of 0.25 ps. The transmitter has its pad, and the load is rx_term at the corner
    (from netlist when given, with the corner's header). The run is repeated at twice the span until the
    pulse has died out (see died_out), up to SPAN_LIMIT.
    """
    span = SPAN
    while True:
        time, response = transient("pad_pulse", pad_pulse_deck(span), folder, corner, header, netlist, span)
        if died_out(time, response):
            return time, response
        if 2 * span > SPAN_LIMIT:
            raise ChannelError(f"the pad pulse has not died out within {span * 1e9:g} ns (its last "
                               f"{TAIL_SPAN * 1e9:g} ns hold more than {TAIL_SHARE:.1%} of its peak), the "
                               "characterisation's bound")
        span *= 2


def pad_pulse_deck(span):
    return "\n".join(["channel pulse response at the receiver pads",
                      "$HEADER",
                      f'.include "{TX_DECK}"',
                      f'.include "{DECK}"',
                      '.include "$TERMINATION"',
                      "",
                      "* TRANSMITTER",
                      *pulse_sources(("srcp", "srcn")),
                      "xtx srcp srcn linep linen 0 tx",
                      "",
                      "* CHANNEL AND RECEIVER TERMINATION",
                      "xchannel linep linen padp padn 0 channel",
                      "xterm padp padn vcm 0 rx_term",
                      "vcm vcm 0 0",
                      "",
                      f".tran {STEP:g} {span:g} 0 {STEP:g}",
                      ".control",
                      "run",
                      "wrdata pulse.txt v(padp)-v(padn)",
                      "echo pad_pulse_finished",
                      ".endc",
                      ".end", ""])


def cursors(time, response, pre=1, post=8):
    """Samples at UI spacing around the peak: pre-cursors, main cursor, post-cursors h1 to h<post>."""
    peak = time[np.argmax(response)]
    offsets = np.arange(-pre, post + 1) * UI
    return peak, np.interp(peak + offsets, time, response)


# PLOT

def plot(network):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = network.f <= 20e9
    frequency = network.f[shown] / 1e9
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequency, 20 * np.log10(np.abs(network.s[shown, 1, 0])), label="insertion loss SDD21")
    axes.plot(frequency, 20 * np.log10(np.abs(network.s[shown, 0, 0])), label="return loss SDD11", linewidth=0.8)
    loss = loss_at(network)
    axes.plot([NYQUIST / 1e9], [-loss], "o", color="black")
    axes.annotate(f"{loss:.2f} dB at 8 GHz", (NYQUIST / 1e9, -loss), xytext=(10, 10), textcoords="offset points")
    axes.set(xlabel="frequency (GHz)", ylabel="dB", xlim=(0, 20), ylim=(-50, 0), title="backplane channel, differential")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    plt.close(figure)
    return PLOT


def main():
    parser = argparse.ArgumentParser(description="Write benches/channel.sp and characterise it with ngspice.")
    parser.add_argument("--plot", action="store_true", help="write doc/plots/channel_loss.png")
    parser.add_argument("--pulse", action="store_true", help="print the pad pulse response cursors")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    write_deck()
    network = sparameters(RUNS / "sparameters")
    print(f"loss_8ghz = {loss_at(network):.3f}")
    if args.plot:
        print(f"plot: {plot(network)}")
    if args.pulse:
        time, response = pulse_response(RUNS / f"pad_pulse-{args.corner}", args.corner)
        peak, values = cursors(time, response, pre=2, post=10)
        print(f"peak_delay_ps = {peak * 1e12:.1f}")
        for name, value in zip(["pre2", "pre1", "main"] + [f"h{k}" for k in range(1, 11)], values):
            print(f"{name}_mv = {value * 1e3:.2f}")


if __name__ == "__main__":
    main()
