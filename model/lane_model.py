import hashlib
import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from model import prbs
from model.constants import JITTER_RMS, NOISE_RMS, PERIOD, UI

CHUNK = 8                # bits a clk_2g cycle
PHASES = 256             # pulse samples a UI
CODES = 64               # interpolator codes a period
SLICERS = ("dp0", "dn0", "dp1", "dn1", "e0", "e1", "mon")
SPARE = 3                # symbols either side of the pulse in a sample's window, for the edge and monitor phases
FLIP_SPACING = 97        # far-end bits between injected errors, beyond the reach of tap 2 and of a PRBS31 checker


def named_generator(name):
    """numpy generator seeded from a readable name."""
    return np.random.default_rng(int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little"))


def sign_magnitude(code):
    """Signed value of a 7-bit sign-magnitude code (bit 6 set is negative)."""
    if not 0 <= code < 128:
        raise ValueError(f"{code} is not a 7-bit code")
    return -(code & 63) if code & 64 else code & 63


def gray_to_binary(code):
    binary = code
    shift = code >> 1
    while shift:
        binary ^= shift
        shift >>= 1
    return binary


def binary_to_gray(code):
    return code ^ (code >> 1)


# BLOCK PARAMETERS

@dataclass
class Parameters:
    """Everything the model knows of the lane at one corner, in volts and seconds.

    Pulses run from the pads to the summer output for one bit of symbol +1 (a bit of 1 sends
    +1 and a bit of 0 sends -1), sampled every UI / PHASES from `start` after the bit leaves
    the far-end source. Offsets are at the summer outputs and slicer inputs, with the
    lane's mismatch seed, and a slicer gives 1 when its input exceeds code x its own DAC step
    plus its own offset. A slicer's step is dac_step times its ratio, and the ratios have a
    mean of 1, so dac_step is the mean step.
    """
    corner: str
    seed: str
    start: float
    pulses: np.ndarray           # (8 CTLE codes, samples)
    residuals: np.ndarray        # (8, samples), the same under cal_en through the input short
    h2: np.ndarray               # (even, odd summer; 16 codes)
    offsets: np.ndarray          # (even, odd; 16 h2 codes), mission mode, quiet line, fe_trim 0
    edge_offset: float           # replica summer
    cal_levels: np.ndarray       # (even, odd; 16 h2 codes; cal_sign 0, 1), under cal_en, quiet line
    fe_step: np.ndarray          # (even, odd, edge summer), per fe_trim code
    slicer_offsets: np.ndarray   # in SLICERS order
    dac_step: float
    dac_tau: float
    clock_tables: np.ndarray     # (data, edge, monitor; 64 binary codes) cki to the slicer clock, interpolator included
    odd_skew: float = 0.0        # clkb's rising edge after clk's plus half a period
    clock_source_lag: float = 0.0   # cki's crossing after the bench clock source starts its edge
    cpu_seconds: float = 0.0     # spent on the block simulations
    slicer_step_ratios: np.ndarray = None   # in SLICERS order, all 1 when not given
    odd_skews: np.ndarray = None  # odd_skew at each binary data code, odd_skew at every code when not given
    edge_odd_skews: np.ndarray = None  # the edge copy's, at each binary edge code, odd_skews when not given

    def __post_init__(self):
        if self.slicer_step_ratios is None:
            self.slicer_step_ratios = np.ones(len(SLICERS))
        if self.odd_skews is None:
            self.odd_skews = np.full(CODES, float(self.odd_skew))
        if self.edge_odd_skews is None:
            self.edge_odd_skews = np.array(self.odd_skews, dtype=float)
        shapes = {"pulses": (8, None), "residuals": (8, None), "h2": (2, 16), "offsets": (2, 16),
                  "cal_levels": (2, 16, 2), "fe_step": (3,), "slicer_offsets": (len(SLICERS),),
                  "clock_tables": (3, CODES), "slicer_step_ratios": (len(SLICERS),), "odd_skews": (CODES,),
                  "edge_odd_skews": (CODES,)}
        for name, shape in shapes.items():
            value = np.asarray(getattr(self, name), dtype=float)
            if value.ndim != len(shape) or any(want is not None and have != want
                                               for have, want in zip(value.shape, shape)):
                raise ValueError(f"parameter {name} has shape {value.shape}, not {shape}")
            if not np.all(np.isfinite(value)):
                raise ValueError(f"parameter {name} holds values that are not finite")
            setattr(self, name, value)
        if self.pulses.shape != self.residuals.shape or self.pulses.shape[1] % PHASES:
            raise ValueError(f"pulses {self.pulses.shape} and residuals {self.residuals.shape} must match, "
                             f"whole UI of {PHASES} samples")
        for name in ("start", "edge_offset", "dac_step", "dac_tau", "odd_skew", "clock_source_lag", "cpu_seconds"):
            value = float(getattr(self, name))
            if not math.isfinite(value):
                raise ValueError(f"parameter {name} is not finite")
            setattr(self, name, value)
        if self.dac_step <= 0 or self.dac_tau <= 0:
            raise ValueError(f"DAC step {self.dac_step} V and time constant {self.dac_tau} s must be positive")
        if np.any(self.slicer_step_ratios <= 0) or abs(np.mean(self.slicer_step_ratios) - 1) > 1e-6:
            raise ValueError(f"slicer step ratios {self.slicer_step_ratios} must be positive with a mean of 1")

    @property
    def slicer_steps(self):
        """Threshold DAC step of each slicer, in SLICERS order."""
        return self.dac_step * self.slicer_step_ratios

    @property
    def step(self):
        return UI / PHASES

    def peak_time(self, code):
        """Pulse peak after the bit leaves the source, at this CTLE code."""
        return self.start + int(np.argmax(self.pulses[code])) * self.step

    # FILES

    def save(self, path):
        data = {}
        for item in fields(self):
            value = getattr(self, item.name)
            data[item.name] = value.tolist() if isinstance(value, np.ndarray) else value
        Path(path).write_text(json.dumps(data))

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        names = {item.name for item in fields(cls)}
        missing = names - set(data) - {"odd_skew", "clock_source_lag", "cpu_seconds", "slicer_step_ratios", "odd_skews",
                                          "edge_odd_skews"}
        if missing:
            raise ValueError(f"{path} lacks {', '.join(sorted(missing))}")
        return cls(**{key: value for key, value in data.items() if key in names})

    # SYNTHETIC LINK

    @classmethod
    def synthetic(cls):
        """A link with a known answer, for the logic bench and the model's own tests.

        The pulse at the summer output is a sum of raised-cosine bumps, each two UI wide at its
        base and one UI apart, so at the pulse peak the cursors are exactly: pre-cursor 10 mV,
        main 150 mV, h1 = 80 - 10 x code mV, h2 = 30 - 3 x code mV and h3 = 5 mV. The peak lies
        1.0 ns after the bit leaves the source. At CTLE code 4 (h1 40 mV, h2 18 mV) with h1 on
        the speculative thresholds and h2 code 4 or 5 the eye is 2 x (150 - 10 - 5 - 2) = 266 mV
        high at the peak, less the tap's 2 mV of rounding.
        Under cal_en the line reaches the summer at 5 % of the pulse.

        Offsets: even summer +30 mV, odd -25 mV, edge replica +20 mV, the same under cal_en at
        either cal_sign; slicers dp0 +12, dn0 -9, dp1 +6, dn1 -14, e0 +10, e1 -7, mon +5 mV.
        h2 is exactly 4 mV a code, fe_trim moves every summer output by 2 mV a code, the
        threshold DAC steps 4 mV with a 1 ns time constant, the interpolator steps 125 ps / 64
        and every clock path delays 80 ps at code 0, with no odd skew. The data clock then
        samples the pulse peak at interpolator code 23 (0.1 ps early).
        """
        peak = 1.0e-9
        start = 0.0
        samples = 40 * PHASES
        time = start + np.arange(samples) * UI / PHASES
        pulses = np.zeros((8, samples))
        for code in range(8):
            cursors = {-1: 0.010, 0: 0.150, 1: 0.080 - 0.010 * code, 2: 0.030 - 0.003 * code, 3: 0.005}
            for index, value in cursors.items():
                offset = time - peak - index * UI
                pulses[code] += value * np.where(np.abs(offset) < UI, np.cos(np.pi * offset / (2 * UI)) ** 2, 0)
        h2 = np.tile(4e-3 * np.arange(16), (2, 1))
        offsets = np.array([[0.030] * 16, [-0.025] * 16])
        cal_levels = np.stack([offsets[:, :, None] + h2[:, :, None] * sign for sign in (1.0, -1.0)], axis=2)[..., 0]
        return cls(corner="synthetic", seed="none", start=start, pulses=pulses, residuals=0.05 * pulses, h2=h2,
                   offsets=offsets, edge_offset=0.020, cal_levels=cal_levels, fe_step=np.full(3, 2e-3),
                   slicer_offsets=np.array([12, -9, 6, -14, 10, -7, 5]) * 1e-3, dac_step=4e-3, dac_tau=1e-9,
                   clock_tables=np.tile(80e-12 + np.arange(CODES) * PERIOD / CODES, (3, 1)))


# FAR END

class FarEnd:
    """PRBS bits and symbols by far-end bit index, made ahead on demand.

    The line is quiet before bit 0. A change of pattern or of transmitting, or an injected
    error, applies from a given index on, which the caller keeps beyond every sample so far.
    """

    BLOCK = 4096

    def __init__(self, order=7):
        self.bits = np.zeros(self.BLOCK, dtype=np.uint8)
        self.symbols = np.zeros(self.BLOCK)
        self.base = -self.BLOCK       # far-end index of bits[0]
        self.transmitting = True
        self._windows = {}
        self._start_pattern(order, 0)

    def _start_pattern(self, order, index):
        if order not in prbs.TAPS:
            raise ValueError(f"PRBS{order} is not supported; use one of {sorted(prbs.TAPS)}")
        self.order = order
        self.history = np.ones(order, dtype=np.uint8)   # the all-ones start state
        keep = max(index - self.base, 0)
        self._replace(self.bits[:keep], self.symbols[:keep])

    def _replace(self, bits, symbols):
        self.bits, self.symbols = bits, symbols
        self._windows = {}
        self._words = None

    def word(self, index):
        """Bits index to index + 7 as an integer, the first in bit 0."""
        if self._words is None:
            bits = self.bits.astype(np.int64)
            words = np.zeros(bits.size - 7, dtype=np.int64)
            for position in range(8):
                words |= bits[position:bits.size - 7 + position] << position
            self._words = words.tolist()
        return self._words[index - self.base]

    def _generate(self, count):
        """Next count bits of b[n] = b[n - first] ^ b[n - second]."""
        first, second = prbs.TAPS[self.order]
        made = np.empty(count + self.order, dtype=np.uint8)
        made[:self.order] = self.history
        position = self.order
        while position < made.size:
            width = min(second, made.size - position)
            made[position:position + width] = (made[position - first:position - first + width]
                                               ^ made[position - second:position - second + width])
            position += width
        self.history = made[-self.order:].copy()
        return made[self.order:]

    def ensure(self, index):
        """Make bits up to and including index."""
        end = self.base + self.bits.size
        if index < end:
            return
        count = max(index + 1 - end, self.BLOCK)
        bits = self._generate(count)
        symbols = 2.0 * bits - 1 if self.transmitting else np.zeros(count)
        self._replace(np.concatenate([self.bits, bits]), np.concatenate([self.symbols, symbols]))

    def restart(self, order, index):
        """Send PRBS<order> from the all-ones state from far-end bit index on."""
        self.ensure(index - 1)
        self._start_pattern(order, index)

    def set_transmitting(self, value, index):
        self.transmitting = bool(value)
        self.ensure(index)
        offset = max(index - self.base, 0)
        self.symbols[offset:] = 2.0 * self.bits[offset:] - 1 if value else 0.0
        self._words = None

    def flip(self, index):
        self.ensure(index)
        offset = index - self.base
        self.bits[offset] ^= 1
        self._words = None
        if self.transmitting:
            self.symbols[offset] = -self.symbols[offset]

    def drop_before(self, index):
        if index - self.base > 8 * self.BLOCK:
            cut = index - self.base - self.BLOCK
            self._replace(self.bits[cut:], self.symbols[cut:])
            self.base += cut

    def windows(self, length):
        """Row r holds the symbols of indices base + r to base + r + length - 1."""
        view = self._windows.get(length)
        if view is None:
            view = np.lib.stride_tricks.sliding_window_view(self.symbols, length)
            self._windows[length] = view
        return view


# LANE

# Samples go by clock group (even data, odd data, e0, e1, monitor) and then by the group's four clocks.
# Each has its row of products (its data bit), the column of its group's cursors, the group and the clock.
SAMPLES = tuple((2 * k + (group & 1 if group < 4 else 0), 2 * group, group, k) for group in range(5) for k in range(4))
# slicers in SLICERS order, four clocks each: the row and column of the sample that each one reads, and the sample
SLICER_SAMPLES = tuple((SAMPLES[sample][0], SAMPLES[sample][1], sample)
                       for sample in (0, 1, 2, 3, 0, 1, 2, 3, 4, 5, 6, 7, 4, 5, 6, 7, *range(8, 20)))
UPPER = tuple(8 * (i & 1) + (i >> 1) for i in range(8))     # dp0 or dp1 of data bit i among the margins
LOWER = tuple(index + 4 for index in UPPER)
EDGE_ORDER = (0, 2, 4, 6, 1, 3, 5, 7)                         # eout bit of each edge margin

CONTROLS = ("ctle_code", "h2_code", "thr_dp0", "thr_dn0", "thr_dp1", "thr_dn1", "thr_e0", "thr_e1", "thr_mon",
            "fe_trim", "pi_data", "pi_edge", "pi_mon", "cal_en", "cal_sign", "sel_force")


class LaneModel:
    """Bit-by-bit lane behind rx_core: one step is one clk_2g cycle of 8 UI.

    Each sample is the summer output at its slicer's own clock edge, built from the pulse at
    the chosen CTLE code summed over the far-end symbols, with the tap-2 term of the lane's
    own decisions two bits back, the summer offset and fe_trim. The far end keeps its own
    time: frequency offset and sinusoidal jitter move its bits against the local clocks, and
    random jitter moves each local clock edge. Controls sampled at one clk_2g edge act on the
    chunk sampled in the following cycle, except the interpolator codes, which pass rx_pi's
    two flip-flops on its divided clock and act one chunk later. step() returns the chunk
    sampled in the previous cycle, which the demux drives out in this one.

    The monitor decision of even bit 2k is taken on the even summer at the monitor clock
    nearest that bit, with the tap of bit 2k, so mon_edge has no effect here.
    sj_amplitude_ui is peak to peak.
    """

    def __init__(self, parameters, noise_seed="noise-wren", jitter_seed="jitter-finch", far_end_delay=0.0):
        self.parameters = parameters
        self.frequency_offset_ppm = 0.0
        self.sj_amplitude_ui = 0.0
        self.sj_frequency_hz = 4e6
        self.errors = 0
        self.bits = 0
        self.time = 0.0

        self._noise = named_generator(noise_seed)
        self._jitter = named_generator(jitter_seed)
        self._noise_rows, self._jitter_rows, self._row = [], [], 0
        self._noise_rms, self._jitter_rms = NOISE_RMS, JITTER_RMS

        self._far = FarEnd(7)
        self._anchor = (0, far_end_delay)    # a far-end index and its source time, moved at each rate change
        self._rate_ppm = 0.0
        self._transmitting = True
        self._pattern = 7
        self._frontier = 0                   # first far-end bit that no sample has reached
        self._flips = 0

        self._chunk = 0
        self._data_delay = 0.0               # unwrapped, so a code wrap moves the clock by one step
        self._pi_codes = None
        self._pi_pending = None
        self._previous = [0, 0]              # decisions of the last two bits
        self._returned = (0, 0, 0)
        self._levels = None                  # threshold at the last change, target, change time, code
        self._decoded = {}
        self._matrices = {}
        self._prepare()
        self._count_from = self._cursors     # first far-end bit whose window is all sent

    # FAR-END CONTROLS

    @property
    def pattern(self):
        return self._pattern

    @pattern.setter
    def pattern(self, order):
        self._far.restart(order, self._frontier)
        self._pattern = order

    @property
    def transmitting(self):
        return self._transmitting

    @transmitting.setter
    def transmitting(self, value):
        if value and not self._transmitting:
            self._count_from = self._frontier + self._cursors
        self._far.set_transmitting(value, self._frontier)
        self._transmitting = bool(value)

    def flip_next_bits(self, count):
        """Invert count future far-end bits, FLIP_SPACING bits apart."""
        first = max(self._frontier + 64, self._flips)
        for index in range(count):
            self._far.flip(first + index * FLIP_SPACING)
        self._flips = first + count * FLIP_SPACING

    def clear_counts(self):
        self.errors = self.bits = 0

    @property
    def noise_rms(self):
        return self._noise_rms

    @noise_rms.setter
    def noise_rms(self, value):
        self._noise_rms = value
        self._noise_rows = []

    @property
    def jitter_rms(self):
        return self._jitter_rms

    @jitter_rms.setter
    def jitter_rms(self, value):
        self._jitter_rms = value
        self._noise_rows = []

    # TABLES

    def _prepare(self):
        parameters = self.parameters
        self._cursors = parameters.pulses.shape[1] // PHASES
        self._window = self._cursors + 2 * SPARE
        self._padded = [np.concatenate([signal, np.zeros((8, 1))], axis=1)
                        for signal in (parameters.pulses, parameters.residuals)]
        self._reference = parameters.peak_time(4)
        self._clock_tables = parameters.clock_tables.tolist()
        self._odd_skews = parameters.odd_skews.tolist()
        self._edge_odd_skews = parameters.edge_odd_skews.tolist()

    def _cursor_columns(self, cal, code, index, shift):
        """Cursors and their change per pulse sample at pulse sample index (within the first UI), oldest symbol first.

        The pulse's first cursor goes to the symbol shift places before the window's newest.
        """
        table = self._padded[cal][code]
        values = np.zeros(self._window)
        slopes = np.zeros(self._window)
        values[shift:shift + self._cursors] = table[index:index + self._cursors * PHASES:PHASES]
        slopes[shift:shift + self._cursors] = table[index + 1:index + 1 + self._cursors * PHASES:PHASES]
        return values[::-1], (slopes - values)[::-1]

    def _matrix(self, cal, code, indices, reference):
        key = (cal, code, indices, reference)
        found = self._matrices.get(key)
        if found is None:
            columns = []
            for index in indices:
                whole = index // PHASES
                if not 0 <= reference - whole <= 2 * SPARE:
                    raise RuntimeError(f"a sampling phase lies {whole - reference + SPARE} UI from the data phase")
                columns += self._cursor_columns(cal, code, index - whole * PHASES, reference - whole)
            found = np.array(columns).T.copy()
            if len(self._matrices) > 4096:
                self._matrices.clear()
            self._matrices[key] = found
        return found

    def _decode(self, key):
        """Control values to the model's terms, kept for the next time they come."""
        parameters = self.parameters
        (ctle, h2_code, *thresholds, fe_trim, pi_data, pi_edge, pi_mon, cal_en, cal_sign, sel_force) = \
            [int(value) for value in key]
        ctle &= 7
        h2_code &= 15
        cal_en &= 1
        cal_sign &= 1
        trim = sign_magnitude(fe_trim & 127)
        fe = [trim * float(step) for step in parameters.fe_step]
        if cal_en:
            bases = [float(parameters.cal_levels[half, h2_code, cal_sign]) + fe[half] for half in (0, 1)]
            taps = [0.0, 0.0]
        else:
            bases = [float(parameters.offsets[half, h2_code]) + fe[half] for half in (0, 1)]
            taps = [float(parameters.h2[half, h2_code]) for half in (0, 1)]
        codes = tuple(sign_magnitude(code & 127) for code in thresholds)
        targets = tuple(code * float(step) + float(offset)
                        for code, step, offset in zip(codes, parameters.slicer_steps, parameters.slicer_offsets))
        pi_codes = tuple(gray_to_binary(code & 63) for code in (pi_data, pi_edge, pi_mon))
        summers = bases + [parameters.edge_offset + fe[2]]
        bias_levels = [summers[half] for half in (0, 0, 1, 1, 2, 2, 0) for _ in range(4)]
        bias = [level - targets[index // 4] for index, level in enumerate(bias_levels)]
        decoded = (ctle, cal_en, sel_force & 3, bias, bias_levels, taps, codes, targets, pi_codes)
        if len(self._decoded) > 4096:
            self._decoded.clear()
        self._decoded[key] = decoded
        return decoded

    # FAR-END TIME

    def _far_time(self, index):
        """Source time of far-end bit index."""
        anchor_index, anchor_time = self._anchor
        time = anchor_time + (index - anchor_index) * UI / (1 + self._rate_ppm * 1e-6)
        if self.sj_amplitude_ui:
            time += 0.5 * self.sj_amplitude_ui * UI * math.sin(2 * math.pi * self.sj_frequency_hz * time)
        return time

    def _far_index(self, time):
        """Far-end bit whose pulse peak lies nearest to local time."""
        anchor_index, anchor_time = self._anchor
        source = time - self._reference
        if self.sj_amplitude_ui:
            source -= 0.5 * self.sj_amplitude_ui * UI * math.sin(2 * math.pi * self.sj_frequency_hz * source)
        return anchor_index + round((source - anchor_time) * (1 + self._rate_ppm * 1e-6) / UI)

    # STEP

    def step(self, controls):
        """One clk_2g cycle: sample a chunk with these controls and return the previous chunk."""
        try:
            key = tuple([controls[name] for name in CONTROLS])
        except KeyError as missing:
            raise KeyError(f"controls lack {missing}") from None
        decoded = self._decoded.get(key) or self._decode(key)
        ctle, cal_en, sel_force, bias, bias_levels, taps, codes, targets, pi_codes = decoded
        parameters = self.parameters
        step = UI / PHASES

        # interpolator codes pass two flops on the divided clock, one chunk in all
        data_table, edge_table, monitor_table = self._clock_tables
        if self._pi_codes is None:
            self._pi_codes = pi_codes
            self._data_delay = data_table[pi_codes[0]]
        elif self._pi_pending != self._pi_codes:
            change = data_table[self._pi_pending[0]] - data_table[self._pi_codes[0]]
            self._data_delay += change - PERIOD * math.floor(change / PERIOD + 0.5)
            self._pi_codes = self._pi_pending
        self._pi_pending = pi_codes
        data_code, edge_code, monitor_code = self._pi_codes
        data_path = data_table[data_code]
        edge_shift = edge_table[edge_code] - data_path
        edge_shift -= PERIOD * math.floor((edge_shift + UI / 2) / PERIOD)          # -0.5 to 1.5 UI
        monitor_shift = monitor_table[monitor_code] - data_path
        monitor_shift -= PERIOD * math.floor((monitor_shift + UI) / PERIOD)        # -1 to 1 UI
        start = self._chunk * 4 * PERIOD + self._data_delay

        # far-end bits against the local clock
        first = self._far_index(start)
        if self.frequency_offset_ppm != self._rate_ppm:
            self._anchor = (first, self._far_time(first))
            self._rate_ppm = self.frequency_offset_ppm
        far_first = self._far_time(first)
        slip = UI - (self._far_time(first + CHUNK) - far_first) / CHUNK
        phase = start - far_first - parameters.start
        odd = self._odd_skews[data_code]
        edge_odd = self._edge_odd_skews[edge_code]

        # summer inputs from the cursors at each clock group's phase
        shifts = (0.0, odd, edge_shift, edge_shift + edge_odd, monitor_shift)
        positions = [(phase + shift) / step for shift in shifts]
        indices = tuple(int(math.floor(position)) for position in positions)
        reference = indices[0] // PHASES + SPARE
        matrix = self._matrix(cal_en, ctle, indices, reference)
        far = self._far
        newest = first + CHUNK - 1 + reference
        far.ensure(newest + 64)
        row = first + reference - self._window + 1 - far.base
        products = far.windows(self._window)[row:row + CHUNK] @ matrix
        self._frontier = max(self._frontier, newest + 1)

        if self._row >= len(self._noise_rows):
            self._noise_rows = (self._noise.standard_normal((4096, 28)) * self._noise_rms).tolist()
            self._jitter_rows = (self._jitter.standard_normal((4096, 20)) * (self._jitter_rms / step)).tolist()
            self._row = 0
        noise, jitter = self._noise_rows[self._row], self._jitter_rows[self._row]
        self._row += 1

        # every slicer's input less its threshold, tap 2 aside
        products = products.tolist()
        drift = 2 * slip / step
        moved = [position - index + k * drift for position, index in zip(positions, indices) for k in range(4)]
        levels = self._threshold_levels(codes, targets, start - UI / 2)
        if levels is None:
            margins = [products[row][column] + (moved[sample] + jitter[sample]) * products[row][column + 1] + value + level
                       for (row, column, sample), value, level in zip(SLICER_SAMPLES, noise, bias)]
        else:
            margins = [products[row][column] + (moved[sample] + jitter[sample]) * products[row][column + 1] + value
                       + level - threshold for (row, column, sample), value, level, threshold
                       in zip(SLICER_SAMPLES, noise, bias_levels, levels)]

        # data decisions through the speculative pairs
        decisions = self._previous + [0] * CHUNK
        dout = 0
        for i in range(CHUNK):
            tap = taps[i & 1] if decisions[i] else -taps[i & 1]
            if sel_force >= 2:
                chosen = UPPER[i] if sel_force == 3 else LOWER[i]
            else:
                chosen = UPPER[i] if decisions[i + 1] else LOWER[i]
            if margins[chosen] > tap:
                decisions[i + 2] = 1
                dout |= 1 << i
        self._previous = decisions[-2:]

        # edge and monitor decisions
        eout = 0
        for i, margin in zip(EDGE_ORDER, margins[16:24]):
            if margin > 0:
                eout |= 1 << i
        mout = 0
        tap = taps[0]
        for k in range(4):
            if margins[24 + k] > (tap if decisions[2 * k] else -tap):
                mout |= 1 << k

        # mission-mode count
        if not cal_en and sel_force < 2 and self._transmitting and first >= self._count_from:
            self.errors += (dout ^ far.word(first)).bit_count()
            self.bits += CHUNK

        far.drop_before(first - 64)
        self._chunk += 1
        self.time = self._chunk * 4 * PERIOD + self._data_delay
        returned, self._returned = self._returned, (dout, eout, mout)
        return returned

    def _threshold_levels(self, codes, targets, change):
        """Each slicer's threshold at its four clocks while a DAC settles, or None when every one has.

        A new code starts to move the DAC half a UI before the chunk's first clock.
        """
        start = change + UI / 2
        state = self._levels
        if state is None:
            self._levels = [[target, target, change, code] for target, code in zip(targets, codes)]
            self._codes, self._moving = codes, False
            return None
        if codes == self._codes and not self._moving:
            return None
        tau = self.parameters.dac_tau
        for slicer, code in enumerate(codes):
            entry = state[slicer]
            if code != entry[3]:
                now = entry[1] + (entry[0] - entry[1]) * math.exp(-(change - entry[2]) / tau)
                state[slicer] = [now, targets[slicer], change, code]
        self._codes = codes
        levels = []
        self._moving = False
        for slicer, entry in enumerate(state):
            value, target, moment, _ = entry
            late = UI if slicer in (2, 3, 5) else 0.0
            for k in range(4):
                levels.append(target + (value - target) * math.exp(-(start + k * PERIOD + late - moment) / tau))
            if abs(levels[-1] - target) < 1e-7:
                entry[0] = target
            else:
                self._moving = True
        return levels
