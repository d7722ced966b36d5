import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from model import channel, corners, front_end, measure, mismatch, raw, run
from model.constants import PERIOD, UI
from model.lane_model import CODES, PHASES, SLICERS, Parameters, binary_to_gray
from model.run import CharacterisationError, simulate

ROOT = corners.ROOT
LANE = ROOT / "circuits" / "rx_lane.sp"
CELLS = ["rx_term", "rx_bias", "rx_ctle", "rx_gain", "rx_summer", "rx_slicer", "rx_dfe_select",
         "rx_pi", "rx_clkbuf", "rx_div", "rx_demux"]
FRONT_END = ["xbias", "xterm", "xctle", "xgain", "xsum_e", "xsum_o", "xsum_x"]
SLICER_INSTANCES = [f"x{name}" for name in SLICERS]
BIT_RESISTOR = "10k"
SUMMER_COMMON = "{vdd-0.15}"
OFFSET_WINDOW = 0.128     # V either side of zero searched for a slicer offset, 5 sigma of the slicer alone
OFFSET_HALVINGS = 8
TRIM_VALUES = tuple(range(-63, 64, 3))
TRIM_SPAN = 6             # codes either side of a summer's null over which fe_step is fitted
FE_STEP_FLOOR = 0.5e-3    # V a code; below this the gain-stage DAC does not reach its range
AC_POINTS = 20            # per decade, 100 MHz to 100 GHz; the response is flat below
RESIDUAL_CODES = (0, 3, 7)  # CTLE codes at which the line left by the input short is read


# Block decks run side by side, each ngspice run on one thread. The lane's block simulations come
# before its lane-length run, so running them four at a time shortens the longest job of sign-off.
BLOCK_JOBS = 4


# NGSPICE

def figures(log, names, name="deck"):
    """The named figures that a deck echoed, each exactly once and finite."""
    found = {}
    for line in log.split("\n"):
        match = run.FIGURE.match(line)
        if match and match[1].lower() in names:
            if match[1].lower() in found:
                raise CharacterisationError(f"{name}: figure {match[1]} appears twice")
            found[match[1].lower()] = float(match[2])
    missing = [key for key in names if key not in found]
    if missing:
        raise CharacterisationError(f"{name}: no figure {', '.join(missing[:4])} in the log")
    if not all(np.isfinite(list(found.values()))):
        raise CharacterisationError(f"{name}: a figure is not finite")
    return found


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# LANE INSTANCES

def lane_body(path=LANE):
    """{instance name: line} and the wire capacitors of rx_lane, as the lane netlist has them."""
    definition = mismatch.subcircuits(Path(path).read_text()).get("rx_lane")
    if definition is None:
        raise CharacterisationError(f"{path} has no .subckt rx_lane")
    instances = {line.split()[0].lower(): line for line in definition.body if line[0].lower() == "x"}
    capacitors = [line for line in definition.body if line[0].lower() == "c"]
    return instances, capacitors


def nets(line):
    """Nets of an instance line, in port order."""
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1]


def rename(line, mapping):
    words = line.split()
    return " ".join([words[0]] + [mapping.get(word, word) for word in words[1:]])


def lane_deck(name, header, netlist, instances, bench, control, seed, renames=None, lane=LANE):
    """A deck of rx_lane's own instance lines, each device shifted by its lane path under seed.

    bench drives the lane nets that the instances leave open; renames maps nets per instance.
    """
    lines, capacitors = lane_body(lane)
    missing = [instance for instance in instances if instance not in lines]
    if missing:
        raise CharacterisationError(f"rx_lane has no instance {', '.join(missing)}")
    chosen = [rename(lines[instance], (renames or {}).get(instance, {})) for instance in instances]
    definitions, seeded, _ = mismatch.seed_instances(Path(netlist).read_text(),
                                                     [(line, f"xlane.{instance}") for line, instance
                                                      in zip(chosen, instances)], seed)
    used = {net for line in chosen for net in nets(line)}
    wires = [capacitor for capacitor in capacitors if capacitor.split()[1] in used]
    return "\n".join([f"{name}: lane instances under mismatch seed {seed}", header.rstrip(),
                      corners.dfe_wire_param(),
                      f'.include "{netlist}"', "", "* SEEDED CELLS", definitions, "* LANE INSTANCES",
                      *seeded, *wires, "", *bench, "", ".control", *control, f"echo {name}_finished", ".endc",
                      ".end", ""])


def register(port, value):
    """A register bit as the lane bench drives it: a source behind 10 kohm."""
    level = "{vdd}" if value else "0"
    return [f"vbit_{port} bit_{port} 0 dc {level}", f"rbit_{port} bit_{port} {port} {BIT_RESISTOR}"]


def set_bit(port, value):
    return f"alter vbit_{port} dc = {'$&supply' if value else '0'}"


def bus(name, value, width, signed=False):
    """{port: bit} of a bus, most significant first, binary or sign-magnitude."""
    if signed:
        magnitude = abs(value)
        bits = [int(value < 0)] + [(magnitude >> bit) & 1 for bit in range(width - 2, -1, -1)]
    else:
        bits = [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]
    return {f"{name}{width - 1 - position}": bit for position, bit in enumerate(bits)}


# FRONT END AT DC

# Newton does not converge on this front end from scratch, so every operating point takes gmin
# stepping, near 0.5 CPU s with noopiter. A DC sweep that starts each point from the last fails to
# converge at some codes at ss and ff, so each state is a fresh operating point. Bench sources turn
# swept levels into register bits. The input short moves no DC level, so the calibration levels are
# the mission levels with d2 = cal_sign, which the deck checks at one h2 code.
CAL_CHECK = 15               # h2 code at which the calibration levels are compared with mission
COMMON_STATE = "tap_c0_d1"   # mission, h2 and fe_trim 0, where the gain stage's output common mode is read
CAL_AGREEMENT = 0.5e-3


def bit_source(port, level, bit, signed=False):
    """A register bit of a swept integer level (sign-magnitude when signed, the sign in bit 6)."""
    if signed and bit == 6:
        value = f"u(-v({level}) - 0.5)"
    else:
        magnitude = f"(abs(v({level})) + 0.5)" if signed else f"(v({level}) + 0.5)"
        value = f"(floor({magnitude}/{2 ** bit}) - 2*floor({magnitude}/{2 ** (bit + 1)}))"
    return [f"bbit_{port} bit_{port} 0 v={{vdd}}*{value}", f"rbit_{port} bit_{port} {port} {BIT_RESISTOR}"]


def front_end_dc_deck(header, netlist, seed):
    """Summer outputs with the line quiet: tap 2 both ways and under cal_en both signs at every h2 code, then fe_trim."""
    bench = ["* SUPPLY", "vsupply vdd 0 {vdd}", "vground vss 0 0", "",
             "* SWEPT LEVELS", "vcode code_level 0 dc 0", "vdecision decision_level 0 dc 1",
             "vcalibrate calibrate_level 0 dc 0", "vsign sign_level 0 dc 0", "vtrim trim_level 0 dc 0", "",
             "* REGISTER BITS"]
    for port, value in bus("ctle_code", 0, 3).items():
        bench += register(port, value)
    for bit in range(4):
        bench += bit_source(f"h2_code{bit}", "code_level", bit)
    for bit in range(7):
        bench += bit_source(f"fe_trim{bit}", "trim_level", bit, signed=True)
    bench += [f"bbit_cal_en bit_cal_en 0 v={{vdd}}*v(calibrate_level)", f"rbit_cal_en bit_cal_en cal_en {BIT_RESISTOR}",
              f"bbit_cal_sign bit_cal_sign 0 v={{vdd}}*v(sign_level)",
              f"rbit_cal_sign bit_cal_sign cal_sign {BIT_RESISTOR}", "",
              "* HELD DECISIONS", "bd_even d_even 0 v={vdd}*v(decision_level)",
              "bd_evenb d_evenb 0 v={vdd}*(1 - v(decision_level))", "bd_odd d_odd 0 v={vdd}*v(decision_level)",
              "bd_oddb d_oddb 0 v={vdd}*(1 - v(decision_level))"]
    bench += ["", ".options noopiter"]
    control = []
    for label, levels in front_end_states():
        control += [f"alter v{source} dc = {value}" for source, value in levels.items()]
        control.append("op")
        for summer in ("e", "o", "x"):
            control += [f"let out = v(sump_{summer}) - v(sumn_{summer})", f'echo "{label}_{summer} = $&out"']
        if label == COMMON_STATE:
            control += ["let common = (v(gainp) + v(gainn))/2", 'echo "gain_common = $&common"']
    return lane_deck("front_end_dc", header, netlist, FRONT_END, bench, control, seed)


def front_end_states():
    """(label, swept levels) of each state of the quiet front end: tap 2 both ways at every h2 code, cal_en
    both ways at CAL_CHECK, and fe_trim."""
    states = []
    for decision in (0, 1):
        for code in range(16):
            states.append((f"tap_c{code}_d{decision}", {"code": code, "decision": decision, "calibrate": 0, "sign": 0,
                                                        "trim": 0}))
    for sign in (0, 1):
        states.append((f"cal_s{sign}", {"code": CAL_CHECK, "decision": 1, "calibrate": 1, "sign": sign, "trim": 0}))
    for value in TRIM_VALUES:
        states.append((f"trim_{'m' if value < 0 else 'p'}{abs(value)}", {"code": 0, "decision": 1, "calibrate": 0,
                                                                          "sign": 0, "trim": value}))
    return states


def read_front_end_dc(log):
    labels = [label for label, _ in front_end_states()]
    found = figures(log, [f"{label}_{summer}" for label in labels for summer in ("e", "o", "x")] + ["gain_common"],
                    "front_end_dc")
    if not 0 < found["gain_common"] < 1:
        raise CharacterisationError(f"front_end_dc: the gain stage output sits at {found['gain_common']} V")
    table = {label: [found[f"{label}_{summer}"] for summer in ("e", "o", "x")] for label in labels}
    # decision, code, summer
    levels = np.array([[table[f"tap_c{code}_d{decision}"] for code in range(16)] for decision in (0, 1)])
    h2 = ((levels[0, :, :2] - levels[1, :, :2]) / 2).T
    offsets = ((levels[0, :, :2] + levels[1, :, :2]) / 2).T
    cal_levels = levels[:, :, :2].transpose(2, 1, 0)
    calibration = np.array([table[f"cal_s{sign}"][:2] for sign in (0, 1)]).T
    if np.max(np.abs(calibration - cal_levels[:, CAL_CHECK])) > CAL_AGREEMENT:
        raise CharacterisationError("front_end_dc: the summers under cal_en do not follow mission mode with d2 = cal_sign")
    trims = np.array([table[f"trim_{'m' if value < 0 else 'p'}{abs(value)}"] for value in TRIM_VALUES])
    fe_step = np.array([trim_step(TRIM_VALUES, trims[:, column]) for column in range(3)])
    if np.any(np.abs(fe_step) < FE_STEP_FLOOR):
        raise CharacterisationError(f"fe_trim moves the summer outputs by {fe_step} V a code, which is no trim")
    return dict(h2=h2, offsets=offsets, cal_levels=cal_levels, edge_offset=float(np.mean(levels[:, :, 2])),
                fe_step=fe_step, gain_common=found["gain_common"])


def trim_step(codes, levels):
    """fe_trim step in V a code: the slope of the line through the code 0 level that best fits
    the levels within TRIM_SPAN codes of the null.

    The summer output bends away from a line beyond about 20 codes from its null, where the gain
    stage leaves balance, so a fit over the whole range gives too small a step where the trim
    lands. The null is where the levels cross zero, or the end code nearest to it. A DAC wired
    the wrong way round gives a falling response and a negative step, which the model carries.
    """
    codes, levels = np.asarray(codes, dtype=float), np.asarray(levels, dtype=float)
    if 0 not in codes:
        raise CharacterisationError("the fe_trim codes read leave out code 0")
    falling = levels[-1] < levels[0]
    crossing = np.flatnonzero(np.sign(levels[:-1]) != np.sign(levels[1:]))
    if crossing.size:
        first = crossing[0]
        pair = slice(first, first + 2)
        null = np.interp(0, levels[pair][::-1], codes[pair][::-1]) if falling else np.interp(0, levels[pair], codes[pair])
    else:
        null = codes[0] if (levels[0] >= 0) != falling else codes[-1]
    near = (np.abs(codes - null) <= TRIM_SPAN) & (codes != 0)
    if not near.any():
        raise CharacterisationError(f"no fe_trim code read within {TRIM_SPAN} of the null at {null:.1f}")
    rise = levels[near] - levels[codes == 0][0]
    return float(np.sum(codes[near] * rise) / np.sum(codes[near] ** 2))


# FRONT END AC

def front_end_ac_deck(header, netlist, seed):
    """Pads to the even summer output at every CTLE code, in mission and under cal_en, with its slicers as load.

    The pads are driven through 50 ohm a side, and the response is taken against the pads of a
    bare rx_term on the same source, so the input loading of the CTLE is part of it.
    """
    ports = {**bus("ctle_code", 0, 3), **bus("h2_code", 0, 4), **bus("fe_trim", 0, 7, signed=True),
             "cal_en": 0, "cal_sign": 0}
    for name in ("dp0", "dn0", "mon"):
        ports.update(bus(f"thr_{name}_", 0, 7, signed=True))
    bench = ["* SUPPLY", "vsupply vdd 0 {vdd}", "vground vss 0 0", "", "* REGISTER BITS"]
    for port, value in ports.items():
        bench += register(port, value)
    bench += ["", "* HELD DECISIONS AND STOPPED CLOCKS", "vd_even d_even 0 dc {vdd}", "vd_evenb d_evenb 0 dc 0",
              "vd_odd d_odd 0 dc {vdd}", "vd_oddb d_oddb 0 dc 0", "vclk_d clk_d 0 dc 0", "vclk_m clk_m 0 dc 0",
              "", "* LINE",
              "* A 50 ohm source a side, AC coupled as on the board, drives the lane and a bare termination.",
              "vsourcep sourcep 0 dc 0 ac 0.5", "vsourcen sourcen 0 dc 0 ac -0.5",
              "rsourcep sourcep couplep 50", "rsourcen sourcen couplen 50",
              "ccouplep couplep padp 100n", "ccouplen couplen padn 100n",
              "rreferencep sourcep referencep_in 50", "rreferencen sourcen referencen_in 50",
              "creferencep referencep_in referencep 100n", "creferencen referencen_in referencen 100n",
              "xreference referencep referencen vcm_reference 0 rx_term", "vcm_reference vcm_reference 0 dc {vdd-0.14}"]
    bench += ["", ".options noopiter"]
    control = ["set wr_singlescale", "set wr_vecnames", "let supply = @vsupply[dc]"]
    state = dict(ports)
    for cal in (0, 1):
        for code in (range(8) if cal == 0 else RESIDUAL_CODES):
            for port, value in {**bus("ctle_code", code, 3), "cal_en": cal}.items():
                if state[port] != value:
                    control.append(set_bit(port, value))
                    state[port] = value
            # the residual through the input short is smooth, so it takes half the points
            control += [f"ac dec {AC_POINTS // (cal + 1)} 100meg 100g",
                        "let pads = v(referencep) - v(referencen)",
                        "let even = (v(sump_e) - v(sumn_e)) / pads",
                        f"wrdata front_c{code}_cal{cal}.dat even",
                        "destroy"]
    # the odd and replica summers load the gain stage alike whatever their slicers, so only the even one's are here
    return lane_deck("front_end_ac", header, netlist, FRONT_END + ["xdp0", "xdn0", "xmon"], bench, control, seed)


def read_transfers(folder):
    """Pad-to-summer transfer functions, (every CTLE code, each of RESIDUAL_CODES under cal_en)."""
    transfers = ([], [])
    for cal in (0, 1):
        for code in (range(8) if cal == 0 else RESIDUAL_CODES):
            path = Path(folder) / f"front_c{code}_cal{cal}.dat"
            if not path.is_file():
                raise CharacterisationError(f"front_end_ac wrote no {path.name}")
            frequencies, _ = front_end.read_table(path)
            if frequencies[0] > 110e6 or frequencies[-1] < 90e9:
                raise CharacterisationError(f"{path.name} covers {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz only")
            transfers[cal].append(front_end.table(path))
    return transfers


# SLICER THRESHOLDS

STEP_CODE = 16            # codes either side of 0 at which the step is read, about where the trims land
STEP_RANGE = (0.8, 1.4)   # input-referred step searched, against the DAC nodes' own
STEP_HALVINGS = 6
DECISION_EDGE = 5e-12
DECISION_READ = 57e-12    # 47 ps after the clock edge and before the clock falls


def cell_ports(netlist):
    """{cell: port names} of every .subckt in the netlist."""
    return {name: [word for word in definition.header.split()[2:] if "=" not in word]
            for name, definition in mismatch.subcircuits(Path(netlist).read_text()).items()}


def connections(line, ports):
    """{port: net} of an instance line, given cell_ports."""
    cell = line.split()[-1].lower()
    if cell not in ports:
        raise CharacterisationError(f"the netlist has no .subckt {cell}")
    if len(ports[cell]) != len(nets(line)):
        raise CharacterisationError(f"{line.split()[0]} has {len(nets(line))} nets for the {len(ports[cell])} ports of {cell}")
    return dict(zip(ports[cell], nets(line)))


def driver(instances, net, ports):
    """The summer instance whose output is net."""
    found = [name for name, line in instances.items() if line.split()[-1].lower() == "rx_summer"
             and net in [connections(line, ports)[port] for port in ("outp", "outn")]]
    if len(found) != 1:
        raise CharacterisationError(f"{len(found)} summers drive {net}")
    return found[0]


def slicer_deck(header, netlist, seed, name, gain_common, guess):
    """Thresholds of one lane slicer at code 0 and at +-STEP_CODE, as its own summer drives it.

    The summer takes the gain stage's common mode on both inputs, so it sits at its own offset
    and at the lane's output common mode, which sets the slicer's input pair against its
    threshold pair. A bench level in series with the summer outputs is bisected at each code.
    Each decision is the sign of the StrongARM outputs late in the first evaluation after the
    operating point, and each slicer runs alone, because slicers that regenerate at different
    times share one time step and cost several times their sum.
    """
    instance = f"x{name}"
    lines, _ = lane_body()
    inputs = nets(lines[instance])
    cells = cell_ports(netlist)
    summer = driver(lines, inputs[0], cells)
    ports = connections(lines[summer], cells)
    renames = {instance: {inputs[0]: "inp", inputs[1]: "inn", inputs[2]: "clock"}}
    bench = ["* SUPPLY", "vsupply vdd 0 {vdd}", "vground vss 0 0", "",
             "* GAIN STAGE OUTPUT", f"vgainp {ports['inp']} 0 dc {gain_common:.6g}",
             f"vgainn {ports['inn']} 0 dc {gain_common:.6g}", "",
             "* REGISTER BITS AND HELD DECISION"]
    for port in ("d2", "d2b", "h2c3", "h2c2", "h2c1", "h2c0", "cal_en", "cal_sign"):
        if ports[port] not in ("vdd", "vss"):
            bench += register(ports[port], port == "d2b")
    for port, value in bus(f"thr_{name}_", 0, 7, signed=True).items():
        bench += register(port, value)
    bench += ["", "* LEVEL", f"vinp inp {inputs[0]} dc 0", f"vinn {inputs[1]} inn dc 0", "",
              "* CLOCK", f"vclock clock 0 pulse(0 {{vdd}} {DECISION_EDGE * 1e12:g}p 10p 10p 52.5p 125p)", "",
              "* DFE SELECT INPUT LOAD", f"Nloadp load {name} vdd vdd pmos_lvt l=20n nfin=2",
              f"Nloadn load {name} vss vss nmos_lvt l=20n nfin=2", "",
              "* Newton fails from scratch and gmin stepping costs three times source stepping here.",
              ".options klu gminsteps=0"]

    decision = f"v({instance}.op)[length(time) - 1] - v({instance}.on)[length(time) - 1]"
    # every vector is made before the first analysis, so it outlives the plots that are destroyed
    control = ["let supply = @vsupply[dc]", "let summer = 0", "let centre = 0", "let low = 0", "let high = 0",
               "op", f"let summer = v({inputs[0]}) - v({inputs[1]})", "destroy"]
    # the offset takes the time step that keeps it within 1 mV of 0.1 ps; the step is the same at 1 ps
    searches = [(0, "0", 0.0, OFFSET_WINDOW, OFFSET_HALVINGS, "0.5p")]
    window = STEP_CODE * guess * (STEP_RANGE[1] - STEP_RANGE[0]) / 2
    for code in (STEP_CODE, -STEP_CODE):
        searches.append((code, "threshold_0", code * guess * sum(STEP_RANGE) / 2, window, STEP_HALVINGS, "1p"))
    for code, base, shift, window, halvings, step in searches:
        label = step_label(code)
        for port, value in bus(f"thr_{name}_", code, 7, signed=True).items():
            control.append(set_bit(port, value))
        # ngspice takes no unary minus here
        control += [f"let centre = {base} - summer {'-' if shift < 0 else '+'} {abs(shift):.6g}",
                    f"let low = centre - {window:.6g}", f"let high = centre + {window:.6g}",
                    f"repeat {halvings}", "  let middle = (low + high)/2", "  let half = middle/2",
                    "  alter vinp dc = half", "  alter vinn dc = half",
                    f"  tran 0.25p {DECISION_READ * 1e12:g}p 0 {step}", f"  let decision = {decision}",
                    "  if decision < 0", "    let high = middle", "  else", "    let low = middle", "  end",
                    "  destroy", "end", f"let threshold_{label} = (low + high)/2 + summer",
                    f'echo "threshold_{name}_{label} = $&threshold_{label}"']
    return lane_deck(f"slicer_{name}", header, netlist, ["xbias", summer, instance], bench, control, seed, renames)


def step_label(code):
    return f"{'m' if code < 0 else 'p'}{abs(code)}" if code else "0"


def read_slicer(log, name, guess):
    """(offset, step) of one slicer: its threshold at code 0 and the slope through +-STEP_CODE."""
    codes = (0, STEP_CODE, -STEP_CODE)
    found = figures(log, [f"threshold_{name}_{step_label(code)}" for code in codes], f"slicer_{name}")
    thresholds = {code: found[f"threshold_{name}_{step_label(code)}"] for code in codes}
    offset = thresholds[0]
    if abs(offset) > OFFSET_WINDOW - 4 * OFFSET_WINDOW / 2 ** OFFSET_HALVINGS:
        raise CharacterisationError(f"the {name} offset lies at the edge of the +-{OFFSET_WINDOW * 1e3:.0f} mV search")
    for code in (STEP_CODE, -STEP_CODE):
        ends = sorted(offset + code * guess * ratio for ratio in STEP_RANGE)
        margin = (ends[1] - ends[0]) / 2 ** STEP_HALVINGS
        if not ends[0] + margin < thresholds[code] < ends[1] - margin:
            raise CharacterisationError(f"the {name} threshold at code {code:+d} lies at the edge of its search, "
                                        f"{ends[0] * 1e3:.1f} to {ends[1] * 1e3:.1f} mV")
    return offset, (thresholds[STEP_CODE] - thresholds[-STEP_CODE]) / (2 * STEP_CODE)


# THRESHOLD DAC

DAC_CHANGE = 200e-12
DAC_SPAN = 3e-9


def slicer_dac_deck(header, netlist, seed):
    """Threshold of xdp0 (auxn - auxp) while its code steps from -63 to +63, with the clock stopped."""
    renames = {"xdp0": {"sump_e": "common", "sumn_e": "common", "clk_d": "clock"}}
    bench = ["* SUPPLY", "vsupply vdd 0 {vdd}", "vground vss 0 0", f"vcommon common 0 dc {SUMMER_COMMON}",
             "vclock clock 0 dc 0", "", "* CODE",
             "* t6 falls at 200 ps, which swaps the sign of a full-scale code.",
             f"vbit_thr_dp0_6 bit_thr_dp0_6 0 pwl(0 {{vdd}} {DAC_CHANGE * 1e12:g}p {{vdd}} "
             f"{DAC_CHANGE * 1e12 + 10:g}p 0)", f"rbit_thr_dp0_6 bit_thr_dp0_6 thr_dp0_6 {BIT_RESISTOR}"]
    for port, value in bus("thr_dp0_", 63, 7, signed=True).items():
        if not port.endswith("_6"):
            bench += register(port, value)
    control = [f"tran 1p {DAC_SPAN * 1e12:g}p 0 2p", "wrdata dac.txt v(xdp0.auxn) - v(xdp0.auxp)"]
    return lane_deck("slicer_dac", header, netlist, ["xdp0"], bench, control, seed, renames)


def read_slicer_dac(folder):
    """(DAC step, settling time constant) from the full-scale sign swap."""
    path = Path(folder) / "dac.txt"
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"slicer_dac: {error}") from None
    if table.ndim != 2 or table.shape[1] < 2 or table.shape[0] < 100:
        raise CharacterisationError(f"{path} does not hold a threshold waveform")
    time, threshold = table[:, 0], table[:, 1]
    before = threshold[(time > 0.5 * DAC_CHANGE) & (time < DAC_CHANGE)]
    after = threshold[time > DAC_SPAN - 300e-12]
    if before.size < 5 or after.size < 5:
        raise CharacterisationError(f"{path} does not span the code change")
    low, high = float(np.mean(before)), float(np.mean(after))
    step = (high - low) / 126
    if not 1e-3 < step < 20e-3:
        raise CharacterisationError(f"slicer_dac: a threshold step of {step * 1e3:.3g} mV")
    if np.ptp(after) > 0.002 * (high - low):
        raise CharacterisationError("slicer_dac: the threshold has not settled by the end of the run")
    times = [measure.crossings(time, threshold, low + share * (high - low), "rising")[0] for share in (0.1, 0.9)]
    guess = (times[1] - times[0]) / np.log(9)

    # an exponential with its own final value, from the 10 % crossing on, so a last few mV of
    # settling does not bias the time constant
    after = time >= times[0]

    def decay(moment, final, size, tau):
        return final - size * np.exp(-(moment - times[0]) / tau)

    try:
        (_, _, tau), _ = curve_fit(decay, time[after], threshold[after], p0=(high, 0.9 * (high - low), guess))
    except RuntimeError as error:
        raise CharacterisationError(f"slicer_dac: {error}") from None
    if not 0.5 * guess < tau < 2 * guess:
        raise CharacterisationError(f"slicer_dac: the settling is not one exponential ({tau:.3g} s against {guess:.3g} s)")
    return step, float(tau)


# CLOCK PATHS

CLOCK_START = 200e-12
SWEEP_CODES = (0, 8, 16, 24, 32)   # read codes of the first half period; see sweep_table
SKEW_CODES = SWEEP_CODES + (40, 48, 56)   # the sweep goes on through the second half period for odd_skew_table
SWEEP_LEAD = 1.0e-9         # the clocks start and the code path loads code 0, read after a further segment
SWEEP_PERIODS = 12          # clock periods a code holds: 2.7 periods of code path at tt and 4 at ss, then settling
# The complement's skew settles about five periods after a code change shows (the rising edge of
# clkb moved by 1 ps between periods 5 and 9 at tt), so a code holds twelve periods, read in periods 9 and 10.
PATHS_SPAN = 1.45e-9        # the interpolator creeps by 0.2 ps a period 1 ns after the clock start, 0.1 ps later
SETTLED = 1e-12             # largest change between the last two read edges; the creep left is near 0.2 ps
# The sweep takes a largest step of 3 ps and the path decks 1 ps: at ff and 0 C the interpolator's code
# flops stopped a path deck at 2 ps and the sweep at 5 ps with "timestep too small". Gear integration
# moves a delay by 0.3 ps against the trapezoidal rule.
PATH_TRANSIENT = "0.5p {stop} 0 1p"
SWEEP_TRANSIENT = "1p {stop} 0 3p"
# The data clock drives rx_div and rx_dfe_select as well as its slicers. Standing as 1 fF and 1.5 fF
# a phase, they left the model's data clock 1.3 ps late and its complement 2.5 ps late against the
# seeded lane at ss, so they are simulated, with the divider released from reset as in the lane.
CLOCK_LOADS = {"data": ["xdp0", "xdn0", "xdp1", "xdn1", "xsel", "xdiv"], "edge": ["xe0", "xe1"]}
RESET_RELEASE = 600e-12     # after the clocks start
OTHER_LOADS = {"data": [*register("sel_force1", 0), *register("sel_force0", 0), *register("mon_edge", 0),
                        *register("mon", 0),
                        f"vbit_rst_n bit_rst_n 0 pwl(0 0 {(CLOCK_START + RESET_RELEASE) * 1e12:g}p 0 "
                        f"{(CLOCK_START + RESET_RELEASE) * 1e12 + 20:g}p {{vdd}})",
                        f"rbit_rst_n bit_rst_n rst_n {BIT_RESISTOR}"], "edge": []}
CLOCKS = {"data": ("xpi_d", "xbuf_d", "clk_d", "clkb_d", "pi_data"), "edge": ("xpi_e", "xbuf_e", "clk_e", "clkb_e", "pi_edge")}


def clock_bench(note):
    return ["* SUPPLY", "vsupply vdd 0 {vdd}", "vground vss 0 0", "vbench bench_hi 0 {vdd}", "",
            "* CLOCKS", note, f'.include "{ROOT / "benches" / "clock_source.sp"}"',
            f"xclock ckin_i ckin_ib ckin_q ckin_qb bench_hi 0 clock_source start={CLOCK_START * 1e12:g}p",
            "", "* The trapezoidal rule lost the edge copy under seed heron at ff (time step too small at 0.6 ns).",
            ".options klu method=gear"]


def clock_path_deck(header, netlist, seed, copy):
    """One interpolator at code 0 into its own lane load (the data clock into four slicers, rx_dfe_select and rx_div).

    Each copy runs alone, because copies whose edges drift apart under mismatch share one
    time step and cost several times their sum.
    """
    interpolator, buffer, clock, inverse, code = CLOCKS[copy]
    # a clear input keeps every slicer out of metastability, which would cost many small time steps
    renames = {instance: {**{net: "inputp" for net in ("sump_e", "sump_o", "sump_x")},
                          **{net: "inputn" for net in ("sumn_e", "sumn_o", "sumn_x")}} for instance in CLOCK_LOADS[copy]}
    ports = bus(code, 0, 6)
    for instance in CLOCK_LOADS[copy]:
        if instance in SLICER_INSTANCES:
            ports.update(bus(f"thr_{instance[1:]}_", 0, 7, signed=True))
    bench = clock_bench("* The clocks start 200 ps in, and the edges after 1.1 ns are read.")
    bench += ["vinputp inputp 0 dc {vdd-0.14}", "vinputn inputn 0 dc {vdd-0.16}", *OTHER_LOADS[copy], "",
              "* REGISTER BITS"]
    for port, value in ports.items():
        bench += register(port, value)
    name = f"clock_{copy}"
    control = ["set filetype=binary", "tran " + PATH_TRANSIENT.format(stop=f"{PATHS_SPAN * 1e12:g}p"),
               f"write {name}.raw v(ckin_i) v({clock}) v({inverse})"]
    return lane_deck(name, header, netlist, [interpolator, buffer, *CLOCK_LOADS[copy]], bench, control, seed, renames)


def clock_sweep_deck(header, netlist, seed, copy="data"):
    """A copy's interpolator and buffer through SKEW_CODES, Gray-coded, one every SWEEP_PERIODS periods.

    Each copy carries its own mismatch, so its own sweep gives its own table.
    """
    interpolator, buffer, clock, inverse, code_port = CLOCKS[copy]
    segment = SWEEP_PERIODS * PERIOD
    bench = clock_bench("* Read code k is held from the lead plus k segments.")
    bench += ["", "* CODE"]
    for bit in range(6):
        levels = [(binary_to_gray(code) >> bit) & 1 for code in SKEW_CODES]
        points = ["0 0"]
        for index, level in enumerate(levels):
            moment = CLOCK_START + SWEEP_LEAD + index * segment
            before = levels[index - 1] if index else 0
            if level != before:
                points += [f"{(moment - 10e-12) * 1e12:.4g}p {'{vdd}' if before else '0'}",
                           f"{(moment + 10e-12) * 1e12:.4g}p {'{vdd}' if level else '0'}"]
        bench += [f"vbit_{code_port}{bit} bit_{code_port}{bit} 0 pwl({' '.join(points)})",
                  f"rbit_{code_port}{bit} bit_{code_port}{bit} {code_port}{bit} {BIT_RESISTOR}"]
    bench += ["", "* LOAD", "* The copy's slicer clock inputs and the rest of its load, as capacitance.",
              f"cload {clock} 0 {{8f*cscale}}", f"cloadb {inverse} 0 {{8f*cscale}}"]
    stop = CLOCK_START + SWEEP_LEAD + len(SKEW_CODES) * segment + PERIOD
    name = "clock_sweep" if copy == "data" else f"clock_sweep_{copy}"
    control = ["set filetype=binary", "tran " + SWEEP_TRANSIENT.format(stop=f"{stop * 1e12:g}p"),
               f"write {name}.raw v(ckin_i) v({clock}) v({inverse})"]
    return lane_deck(name, header, netlist, [interpolator, buffer], bench, control, seed)


def edge_delays(times, reference, clock, level, moments):
    """Delay from the last reference rising edge before each moment to the next clock rising edge, modulo a period."""
    references = measure.crossings(times, reference, level, "rising")
    clocks = measure.crossings(times, clock, level, "rising")
    delays = []
    for moment in moments:
        before = references[references <= moment]
        if before.size == 0:
            raise CharacterisationError(f"no reference edge before {moment:.4g} s")
        after = clocks[clocks > before[-1]]
        if after.size == 0:
            raise CharacterisationError(f"no clock edge after {before[-1]:.4g} s")
        delays.append(after[0] - before[-1])
    return np.array(delays)


def settled_delay(times, reference, clock, level, moments, what):
    """Delays at the moments, which must agree within SETTLED, taken modulo a period around the first."""
    delays = edge_delays(times, reference, clock, level, moments)
    delays = delays[0] + (delays - delays[0] + PERIOD / 2) % PERIOD - PERIOD / 2
    if np.ptp(delays) > SETTLED:
        raise CharacterisationError(f"{what} has not settled: its read edges spread {np.ptp(delays) * 1e12:.2f} ps")
    return float(np.mean(delays))


def read_clock_path(folder, copy, vdd):
    _, _, clock, inverse, _ = CLOCKS[copy]
    times, vectors = raw.read(Path(folder) / f"clock_{copy}.raw", ["ckin_i", clock, inverse])
    return clock_path(times, vectors["ckin_i"], vectors[clock], vectors[inverse], vdd, copy)


def clock_path(times, reference, clock, inverse, vdd, copy="data"):
    """Delay from cki to a copy's clock at code 0, and clkb's rising edge after clk's less half a period."""
    moments = CLOCK_START + np.arange(8, 10) * PERIOD - PERIOD / 4
    delay = settled_delay(times, reference, clock, vdd / 2, moments, f"the {copy} clock")
    rises = measure.crossings(times, clock, vdd / 2, "rising")
    inverse_rises = measure.crossings(times, inverse, vdd / 2, "rising")
    skews = [inverse_rises[inverse_rises > rise][0] - rise - PERIOD / 2
             for rise in rises[(rises > moments[0]) & (rises < moments[-1])]]
    if not skews:
        raise CharacterisationError(f"no {copy} clock edge to take the skew of its complement from")
    return delay, float(np.mean(skews))


def source_lag(times, reference, vdd):
    """Rising crossings of the bench clock source's cki after the source's own edges start."""
    crossings = measure.crossings(times, reference, vdd / 2, "rising")
    return float(np.mean((crossings - CLOCK_START) % PERIOD))


def read_clock_sweep(folder, vdd, copy="data"):
    """(sweep_table, odd_skew_table) of a copy's clock sweep deck."""
    _, _, clock, inverse, _ = CLOCKS[copy]
    name = "clock_sweep" if copy == "data" else f"clock_sweep_{copy}"
    times, vectors = raw.read(Path(folder) / f"{name}.raw", ["ckin_i", clock, inverse])
    return (sweep_table(times, vectors["ckin_i"], vectors[clock], vdd),
            odd_skew_table(times, vectors[clock], vectors[inverse], vdd))


def odd_skew_table(times, clock, inverse, vdd):
    """clkb's rising edge after clk's less half a period at every binary code.

    The skew is read over the two periods before the last of each of SKEW_CODES and taken linearly
    between them, around the wrap from code 56 to code 0.
    """
    segment = SWEEP_PERIODS * PERIOD
    try:
        rises = measure.crossings(times, clock, vdd / 2, "rising")
        inverse_rises = measure.crossings(times, inverse, vdd / 2, "rising")
    except measure.WaveformError as error:
        raise CharacterisationError(f"the data clock and its complement have too few edges: {error}") from None
    skews = []
    for index, code in enumerate(SKEW_CODES):
        end = CLOCK_START + SWEEP_LEAD + (index + 1) * segment
        read = rises[(rises > end - 3 * PERIOD) & (rises < end - PERIOD)]
        values = []
        for rise in read:
            after = inverse_rises[inverse_rises > rise]
            if after.size == 0:
                break
            values.append(after[0] - rise - PERIOD / 2)
        if len(values) < 2:
            raise CharacterisationError(f"the data clock and its complement have too few edges at code {code}")
        if np.ptp(values) > SETTLED or abs(np.mean(values)) > PERIOD / 4:
            raise CharacterisationError(f"the complement's skew at code {code} reads {np.round(np.array(values) * 1e12, 2)}"
                                        " ps: unsettled, or not the complement")
        skews.append(float(np.mean(values)))
    codes = np.append(SKEW_CODES, CODES)
    return np.interp(np.arange(CODES), codes, np.append(skews, skews[0]))


def sweep_table(times, reference, clock, vdd):
    """Delay of the data clock at every binary code less that at code 0.

    The read codes lie 8 apart over the first half period, and a quadratic through each
    quadrant's three gives the codes between, since the step falls steadily across a
    quadrant. The second half period mixes the same banks from the inverted inputs, so it
    takes the first half's shape, scaled to end at a whole period.
    """
    segment = SWEEP_PERIODS * PERIOD
    delays = []
    for index, code in enumerate(SWEEP_CODES):
        end = CLOCK_START + SWEEP_LEAD + (index + 1) * segment
        delays.append(settled_delay(times, reference, clock, vdd / 2,
                                    end - np.array([1.25, 0.25]) * PERIOD, f"the data clock at code {code}"))
    delays = np.array(delays) % PERIOD
    steps = np.diff(delays)
    steps -= PERIOD * np.round(steps / PERIOD)
    read = np.concatenate([[0.0], np.cumsum(steps)])
    if np.any(steps <= 0):
        raise CharacterisationError(f"the interpolator steps backwards between read codes: {np.round(steps * 1e12, 2)} ps")
    half = np.empty(CODES // 2)
    for quadrant in range(2):
        chosen = slice(2 * quadrant, 2 * quadrant + 3)
        inside = np.arange(16 * quadrant, 16 * quadrant + 16)
        half[inside] = np.polyval(np.polyfit(SWEEP_CODES[chosen], read[chosen], 2), inside)
    if not 0.4 * PERIOD < read[-1] < 0.6 * PERIOD:
        raise CharacterisationError(f"the interpolator moves {read[-1] * 1e12:.1f} ps over half its codes")
    table = np.concatenate([half, read[-1] + half * (PERIOD - read[-1]) / read[-1]])
    if np.any(np.diff(table) <= 0):
        raise CharacterisationError("the interpolated phase table steps backwards")
    return table


# PULSES AT THE SUMMER

PULSE_FLOOR = 5e-4        # share of the peak below which the leading and trailing tails are dropped, above the FFT wrap
TAIL_LIMIT = 0.01         # share of the peak that the pulse may still have where the pad pulse ends


def summer_pulses(time, pads, transfers, residual_transfers):
    """Pad pulse through each code's transfer (and under cal_en each of RESIDUAL_CODES), on the model's grid.

    Returns (start, pulses, residuals), the arrays cut to the span where any code's pulse
    exceeds PULSE_FLOOR of the largest peak, with two UI either side.
    """
    time, pads = np.asarray(time, dtype=float), np.asarray(pads, dtype=float)
    if time.ndim != 1 or time.shape != pads.shape or time.size < 1000 or not np.all(np.isfinite(pads)):
        raise CharacterisationError("the pad pulse is not a finite waveform")
    step = float(np.median(np.diff(time)))
    keep = time >= 0
    pulse = np.interp(np.arange(0, time[-1], step), time[keep], pads[keep])
    grid = np.arange(0, time[-1], UI / PHASES)
    source_time = np.arange(pulse.size + int(1e-9 / step)) * step
    shaped = [[np.interp(grid, source_time, front_end.filtered_pulse(pulse, step, transfer)) for transfer in group]
              for group in (transfers, residual_transfers)]
    pulses = np.array(shaped[0])
    if len(shaped[1]) != len(RESIDUAL_CODES):
        raise CharacterisationError(f"{len(shaped[1])} residual transfers for {len(RESIDUAL_CODES)} codes")
    # codes between the read ones take a residual interpolated between their neighbours
    residuals = []
    for code in range(8):
        upper = min(int(np.searchsorted(RESIDUAL_CODES, code)), len(RESIDUAL_CODES) - 1)
        lower = max(upper - 1, 0)
        share = 0.0 if upper == lower else (code - RESIDUAL_CODES[lower]) / (RESIDUAL_CODES[upper] - RESIDUAL_CODES[lower])
        residuals.append((1 - share) * shaped[1][lower] + share * shaped[1][upper])
    residuals = np.array(residuals)
    strong = np.flatnonzero(np.max(np.abs(pulses), axis=0) > PULSE_FLOOR * np.max(np.abs(pulses)))
    if strong.size == 0:
        raise CharacterisationError("the summer pulse is zero")
    first = max(strong[0] - 2 * PHASES, 0)
    # the channel's last echo reaches the pads just before the pad pulse ends, so the pulse may run to its end
    cursors = min(int(np.ceil((strong[-1] + 2 * PHASES - first) / PHASES)), (grid.size - first) // PHASES)
    if np.max(np.abs(pulses[:, first + cursors * PHASES - PHASES:first + cursors * PHASES])) > TAIL_LIMIT * np.max(pulses):
        raise CharacterisationError("the summer pulse has not died out by the end of the pad pulse")
    window = slice(first, first + cursors * PHASES)
    return first * UI / PHASES, pulses[:, window], residuals[:, window]


# CHARACTERISATION

def characterise(corner, header, netlist, folder, seed=mismatch.LANE_SEED):
    """Parameters of the lane at this corner from block simulations in folder.

    header is the corner's model, temperature and parameter text, netlist a file holding
    every cell's .subckt. Each block runs on rx_lane's own instance lines, with every device
    shifted by its lane path under seed.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist).resolve()
    vdd = supply(header)
    started = cpu_seconds()

    # Every deck but the slicers' is independent; the slicers take the gain stage's common mode
    # and the DAC nodes' step. The longest decks go first.
    with ThreadPoolExecutor(BLOCK_JOBS) as pool:
        sweeps = {copy: pool.submit(simulate, clock_sweep_deck(header, netlist, seed, copy),
                                    folder / ("clock_sweep" if copy == "data" else f"clock_sweep_{copy}"),
                                    "clock_sweep" if copy == "data" else f"clock_sweep_{copy}", 15)
                  for copy in CLOCKS}
        front_dc = pool.submit(simulate, front_end_dc_deck(header, netlist, seed), folder / "front_end_dc",
                               "front_end_dc")
        dac = pool.submit(simulate, slicer_dac_deck(header, netlist, seed), folder / "slicer_dac", "slicer_dac")
        front_ac = pool.submit(simulate, front_end_ac_deck(header, netlist, seed), folder / "front_end_ac",
                               "front_end_ac")
        pad = pool.submit(channel.pulse_response, folder / "pad_pulse", corner, header, netlist)
        clocks = {copy: pool.submit(simulate, clock_path_deck(header, netlist, seed, copy), folder / f"clock_{copy}",
                                    f"clock_{copy}") for copy in CLOCKS}

        # slicers, each searched around the step of the DAC nodes
        dc = read_front_end_dc(front_dc.result())
        dac.result()
        node_step, dac_tau = read_slicer_dac(folder / "slicer_dac")
        slicers = [pool.submit(simulate, slicer_deck(header, netlist, seed, name, dc["gain_common"], node_step),
                               folder / f"slicer_{name}", f"slicer_{name}") for name in SLICERS]

        # front end
        time, pads = pad.result()
        front_ac.result()
        start, pulses, residuals = summer_pulses(time, pads, *read_transfers(folder / "front_end_ac"))

        offsets, steps = [], []
        for name, job in zip(SLICERS, slicers):
            offset, step = read_slicer(job.result(), name, node_step)
            offsets.append(offset)
            steps.append(step)
        dac_step = float(np.mean(steps))

        # clocks
        delays, skews = {}, {}
        for copy in CLOCKS:
            name = f"clock_{copy}"
            clocks[copy].result()
            delays[copy], skews[copy] = read_clock_path(folder / name, copy, vdd)
            if copy == "data":
                times, vectors = raw.read(folder / name / f"{name}.raw", ["ckin_i"])
                lag = source_lag(times, vectors["ckin_i"], vdd)
        for job in sweeps.values():
            job.result()

    # each copy's code-0 delay and skew into its own load, and the change with code from its own sweep
    tables, odd_skews = {}, {}
    for copy in CLOCKS:
        table, skew_table = read_clock_sweep(folder / ("clock_sweep" if copy == "data" else f"clock_sweep_{copy}"),
                                             vdd, copy)
        tables[copy] = delays[copy] + table
        odd_skews[copy] = skews[copy] + skew_table - skew_table[0]
    # the monitor clock drives one slicer, as each edge clock does, so it takes the edge copy's delay and table
    clock_tables = np.array([tables["data"], tables["edge"], tables["edge"]])

    return Parameters(corner=corner, seed=seed, start=start, pulses=pulses, residuals=residuals, h2=dc["h2"],
                      offsets=dc["offsets"], edge_offset=dc["edge_offset"], cal_levels=dc["cal_levels"],
                      fe_step=dc["fe_step"], slicer_offsets=offsets, dac_step=dac_step, dac_tau=dac_tau,
                      slicer_step_ratios=np.array(steps) / dac_step,
                      clock_tables=clock_tables, odd_skew=skews["data"], clock_source_lag=lag,
                      odd_skews=odd_skews["data"], edge_odd_skews=odd_skews["edge"],
                      cpu_seconds=cpu_seconds() - started)


def supply(header):
    match = re.search(r"(?im)^\.param\b.*?\bvdd\s*=\s*([0-9.eE+-]+)", header)
    if not match:
        raise CharacterisationError("the corner header sets no .param vdd")
    return float(match[1])


def cells_netlist(folder):
    """Every cell's .subckt in one file, as signoff gives them, for runs outside signoff."""
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
    return path


def summary(parameters):
    """Figures of the characterisation, in mV, ps and ns."""
    figures = {}
    for code in range(8):
        pulse = parameters.pulses[code]
        peak = int(np.argmax(pulse))
        for name, shift in (("pre", -1), ("main", 0), ("h1", 1), ("h2", 2)):
            index = peak + shift * PHASES
            figures[f"ctle{code}_{name}_mv"] = 1e3 * float(pulse[index]) if 0 <= index < pulse.size else 0.0
    residual = parameters.residuals
    figures["cal_residual_main_mv"] = 1e3 * float(np.max(np.abs(residual)))
    figures["h2_step_mv"] = 1e3 * float(np.mean(parameters.h2[:, 15]) / 15)
    figures["h2_full_scale_mv"] = 1e3 * float(np.mean(parameters.h2[:, 15]))
    for index, summer in enumerate(("even", "odd")):
        figures[f"fe_offset_{summer}_mv"] = 1e3 * float(np.mean(parameters.offsets[index]))
    figures["fe_offset_edge_mv"] = 1e3 * parameters.edge_offset
    figures["fe_step_mv"] = 1e3 * float(np.mean(parameters.fe_step))
    for name, value in zip(SLICERS, parameters.slicer_offsets):
        figures[f"slicer_offset_{name}_mv"] = 1e3 * float(value)
    figures["dac_step_mv"] = 1e3 * parameters.dac_step
    for name, value in zip(SLICERS, parameters.slicer_steps):
        figures[f"dac_step_{name}_mv"] = 1e3 * float(value)
    figures["dac_tau_ns"] = 1e9 * parameters.dac_tau
    for index, name in enumerate(("data", "edge", "monitor")):
        figures[f"clock_delay_{name}_ps"] = 1e12 * float(parameters.clock_tables[index, 0])
    span = parameters.clock_tables[0] - parameters.clock_tables[0, 0]
    figures["pi_span_ps"] = 1e12 * float(span[-1])
    figures["pi_step_max_ps"] = 1e12 * float(np.max(np.diff(span)))
    figures["pi_step_min_ps"] = 1e12 * float(np.min(np.diff(span)))
    figures["odd_skew_ps"] = 1e12 * parameters.odd_skew
    figures["odd_skew_min_ps"] = 1e12 * float(np.min(parameters.odd_skews))
    figures["odd_skew_max_ps"] = 1e12 * float(np.max(parameters.odd_skews))
    figures["edge_odd_skew_min_ps"] = 1e12 * float(np.min(parameters.edge_odd_skews))
    figures["edge_odd_skew_max_ps"] = 1e12 * float(np.max(parameters.edge_odd_skews))
    figures["clock_source_lag_ps"] = 1e12 * parameters.clock_source_lag
    figures["characterisation_cpu_s"] = parameters.cpu_seconds
    return figures
