"""Supply-induced jitter of the data clock's rising `clk` edges (the even half; `clkb` is not timed): the seeded
lane on its supply model against its clock path on an ideal supply."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from model import blocks, corners, cosim, measure, mismatch, raw  # noqa: E402

SUPPLY_MATCH = 0.2e-3  # the in-phase copy's mean supply against the lane's

# Copy <name> is instance x<name> on supply node vdd_<name> behind vmeter_<name>. The ideal copy
# has a source of {vdd}, and the others each have a supply model with these parameters.
COPIES = ("ideal", "off", "in_phase")
SUPPLY_COPIES = {"off": "aggressors=0", "in_phase": "in_phase=1"}

# The data clock path of rx_lane and its loads, under the lane's own instance and net names, so that
# every block takes the lane's mismatch draw and its clocked nodes start from the lane's values.
DRIVER = {"xpi_d": "cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 pi_d vdd vss rx_pi",
          "xbuf_d": "pi_d clk_d clkb_d vdd vss rx_clkbuf"}
LOADS = {"xdp0": "sump sumn clk_d low low low low low low low dp0 dp0b vss load vss rx_slicer cw={dfe_wire}",
         "xdn0": "sump sumn clk_d low low low low low low low dn0 dn0b vss load vss rx_slicer cw={dfe_wire}",
         "xdp1": "sump sumn clkb_d low low low low low low low dp1 dp1b vss load vss rx_slicer cw={dfe_wire}",
         "xdn1": "sump sumn clkb_d low low low low low low low dn1 dn1b vss load vss rx_slicer cw={dfe_wire}",
         "xsel": "dp0 dn0 dp1 dn1 clk_d clkb_d sel_force1 sel_force0 low mon_edge d_even d_evenb d_odd d_oddb "
                 "mon_rt load vss rx_dfe_select cw={dfe_wire}",
         "xdiv": "clk_d clkb_d rst_n ck4i ck4ib ck4q ck4qb clk_2g clk2gb load vss rx_div"}
DRIVER_NETS = ("pi_d", "clk_d", "clkb_d")
LOAD_NETS = ("dp0", "dp0b", "dn0", "dn0b", "dp1", "dp1b", "dn1", "dn1b", "d_even", "d_evenb", "d_odd", "d_oddb",
             "mon_rt", "ck4i", "ck4ib", "ck4q", "ck4qb", "clk2gb")
PATH = "psij_clock_path"
STUB = "psij_clock_stub"
CLOCK_PORTS = "cki ckib ckq ckqb c5 c4 c3 c2 c1 c0"
PATH_PORTS = f"{CLOCK_PORTS} rst_n sel_force1 sel_force0 mon_edge low sump sumn vdd load vss"
STAND_IN = "8f"    # the interpolator sweep's load a phase


class PsijError(RuntimeError):
    pass


# SETTINGS

def psij_setting(corner=None):
    """The lane's settings at a corner with the bench's own counted window."""
    setting = lane.settings(corner=corner)
    if "psij" not in setting or "counted_bits" not in setting["psij"]:
        raise PsijError("benches/lane.toml has no [psij] counted_bits")
    setting["timing"]["counted_bits"] = int(setting["psij"]["counted_bits"])
    return setting


# CLOCK PATH COPIES

def wire_lines(nets):
    """The lane's own wire capacitors on these nets."""
    text = (ROOT / "circuits" / "rx_lane.sp").read_text()
    found = {match[2]: match[0] for match in re.finditer(r"(?m)^cw_(\S+) (\S+) vss \S+$", text)}
    missing = [net for net in nets if net not in found]
    if missing:
        raise PsijError(f"rx_lane has no wire capacitor on {', '.join(missing)}")
    return [found[net] for net in nets]


def seeded_path(netlist, folder):
    """The clock path with its loads, and the clock path alone into the stand-in, both shifted as the lane's own.

    Every block is seeded under its lane path (xlane.xpi_d, xlane.xbuf_d, xlane.xdp0 and so on).
    Returns (file, {device path: shift}). Seeded copies are renamed so that they never meet
    the lane's own in one deck.
    """
    instances = [(f"{name} {ports}", f"xlane.{name}") for name, ports in {**DRIVER, **LOADS}.items()]
    definitions, lines, shifts = mismatch.seed_instances(Path(netlist).read_text(), instances, mismatch.LANE_SEED)
    definitions, *lines = [re.sub(r"\b(\w+)__m(\d+)\b", r"\1__psij\2", text) for text in (definitions, *lines)]
    driver = lines[:len(DRIVER)]
    text = [f"* data clock path with seed {mismatch.LANE_SEED}, {mismatch.SIGMA * 1e3:g} mV a device", definitions,
            f".subckt {PATH} {PATH_PORTS} dfe_wire=0.30f", *lines, *wire_lines(DRIVER_NETS + LOAD_NETS),
            "cw_clk_2g clk_2g vss {0.15f*cscale}", f".ends {PATH}", "",
            f".subckt {STUB} {CLOCK_PORTS} vdd vss", *driver, *wire_lines(DRIVER_NETS[:1]),
            f"cload clk_d vss {{{STAND_IN}*cscale}}", f"cloadb clkb_d vss {{{STAND_IN}*cscale}}", f".ends {STUB}", ""]
    path = Path(folder).resolve() / "path_seeded.spice"
    path.write_text("\n".join(text))
    return path, shifts


def copy_lines(setting):
    """The three clock path copies, their supplies and the currents that stand in for the rest of the lane."""
    clocks = "ckin_i ckin_ib ckin_q ckin_qb " + " ".join(f"pi_data{bit}" for bit in range(5, -1, -1))
    wire = f"dfe_wire={corners.dfe_wire()}"
    lines = [
        "* BENCH LEVELS OF THE CLOCK PATH COPIES",
        "* The slicers see 20 mV, so they resolve on every clock.",
        "vpsij_sump psij_sump 0 {vdd-0.14}",
        "vpsij_sumn psij_sumn 0 {vdd-0.16}",
        f"rpsij_low psij_low 0 {lane.BIT_RESISTOR}",
        "",
        "* IDEAL SUPPLY",
        "* vmeter_ideal carries the whole copy and vmeter_load its loads. A meter on the interpolator",
        "* and clock buffer alone, with the loads beside it, collapsed the time step after time 0.",
        "vpsij_ideal psij_ideal 0 {vdd}",
        "vmeter_ideal psij_ideal vdd_ideal 0",
        "vmeter_load vdd_ideal psij_load 0",
        f"xideal {clocks} rst_n sel_force1 sel_force0 mon_edge psij_low psij_sump psij_sumn vdd_ideal psij_load 0 "
        f"{PATH} {wire}",
        "",
        "* SUPPLY MODEL COPIES",
        "* Each copy's victim port also draws the lane's current less that of the ideal copy's",
        "* interpolator and clock buffer, which stands in for the rest of the lane. With its own",
        "* interpolator and clock buffer it then draws what the lane draws, and it sees the supply",
        "* that the lane would have with the aggressors off or in phase. These copies drive the",
        f"* interpolator sweep's {STAND_IN}F a phase instead of the slicers, rx_dfe_select and rx_div, which",
        "* keeps the run within its CPU budget.",
    ]
    for name, parameters in SUPPLY_COPIES.items():
        lines += [f"xsupply_{name} vdd_die_{name} 0 vdd_reg supply_model {supply_arguments(setting)} {parameters}",
                  f"fdraw_{name} vdd_die_{name} 0 vmeter 1",
                  f"freturn_{name} vdd_die_{name} 0 vmeter_ideal -1",
                  f"fload_{name} vdd_die_{name} 0 vmeter_load 1",
                  f"vmeter_{name} vdd_die_{name} vdd_{name} 0",
                  f"x{name} {clocks} vdd_{name} 0 {STUB}", ""]
    return lines


def supply_arguments(setting):
    timing, supply = setting["timing"], setting["supply"]
    return (f"prebias={supply['prebias_ma']}m prebias_start={timing['clock_start_ns'] * 1e-9:.4g} "
            f"prebias_ramp={supply['prebias_ramp_ps']}p")


def analog_start(folder, held):
    """.nodeset lines from the lane without shifts for every lane and supply node that is not held.

    With a clock path copy on a supply model copy, the operating point did not converge in
    9 CPU minutes of gmin stepping. From these values it converges directly, in the lane's own
    solution, and each supply copy starts from the lane's supply.
    """
    fixed = {line.split("(")[1].split(")")[0].lower() for line in held}
    plot = raw.plots(folder / "guess.raw")[0]
    lines = []
    for name, values in zip(plot.names, plot.data):
        node = name[2:-1].lower() if name.lower().startswith("v(") and name.endswith(")") else "#"
        if "#" in node or node in fixed or not np.isfinite(values[0]):
            continue
        copies = []
        if node.startswith("xsupply."):
            copies = [f"xsupply_{copy}.{node[len('xsupply.'):]}" for copy in SUPPLY_COPIES]
        elif node == "vdd_die":
            copies = [f"vdd_die_{copy}" for copy in SUPPLY_COPIES]
        elif node == "vdd_rx":
            copies = [f"vdd_{copy}" for copy in SUPPLY_COPIES]
        elif not node.startswith("xlane."):
            continue
        lines += [f".nodeset v({each})={values[0]:.6g}" for each in (node, *copies)]
    if len(lines) < 100:
        raise PsijError(f"the lane without shifts gave only {len(lines)} node voltages to start from")
    return lines


def saved_vectors():
    vectors = ["v(xlane.pi_d)"]
    for name in COPIES:
        vectors += [f"v(x{name}.clk_d)", f"v(x{name}.pi_d)", f"i(vmeter_{name})"]
    return vectors + [f"v(vdd_{name})" for name in SUPPLY_COPIES]


def path_start(held):
    """.ic lines that start every copy's clocked nodes from the lane's values, as the lane's own start."""
    driver = re.compile(r"(?:%s)\..+|%s" % ("|".join(DRIVER), "|".join(DRIVER_NETS)))
    loads = re.compile(r"(?:%s)\..+|%s|clk_2g" % ("|".join(LOADS), "|".join(LOAD_NETS)))
    lines, found = [], {"interpolator and clock buffer": 0, "load": 0}
    for line in held:
        match = re.fullmatch(r"\.ic v\((\S+)\)=(\S+)", line)
        if not match:
            raise PsijError(f"unexpected start line {line[:60]!r}")
        node, value = match[1].lower(), match[2]
        node = node[len("xlane."):] if node.startswith("xlane.") else "clk_2g" if node == "clk_2g" else "#"
        if driver.fullmatch(node):
            lines += [f".ic v(x{name}.{node})={value}" for name in COPIES]
            found["interpolator and clock buffer"] += 1
        elif loads.fullmatch(node):
            lines.append(f".ic v(xideal.{node})={value}")
            found["load"] += 1
    for part, count in found.items():
        if count < 100:
            raise PsijError(f"only {count} {part} nodes found in the lane's start")
    return lines


# MEASUREMENT

def edge_delays(edges, reference, start, stop):
    """Delay of each edge from its reference edge, over the reference edges from start to stop (measure.edge_delays)."""
    try:
        return measure.edge_delays(edges, reference, start, stop)
    except measure.WaveformError as error:
        raise PsijError(str(error)) from None


def jitter(delays):
    """Peak to peak, rms about the mean, and mean of a delay series, in ps."""
    delays = np.asarray(delays, dtype=float)
    return {"pp": float(np.ptp(delays)) * 1e12, "rms": float(np.std(delays)) * 1e12,
            "mean": float(np.mean(delays)) * 1e12}


def supply_figures(times, wave, start, stop):
    """Peak to peak and time-weighted mean of a supply over the window, in V."""
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise PsijError(f"no samples between {start:.4g} and {stop:.4g} s")
    moments, values = times[inside], wave[inside]
    return float(np.ptp(values)), float(np.trapezoid(values, moments) / (moments[-1] - moments[0]))


def measure_psij(setting, raw_path, vdd):
    """Jitter of the lane's rising `clk` edges against the ideal copy's, and of both supply copies' against them."""
    times, vectors = raw.read(raw_path, ["v(xlane.clk_d)", "v(xlane.pi_d)", "v(vdd_rx)", *saved_vectors()])
    start, stop = lane.count_start(setting), lane.stop_time(setting) - lane.WORD
    level = vdd / 2

    def edges(name):
        return measure.crossings(times, vectors[f"v({name})"], level, "rising")

    reference = edges("xideal.clk_d")
    series, figures = {}, {}
    for name, instance in (("lane", "xlane"), *((copy, f"x{copy}") for copy in SUPPLY_COPIES)):
        counted, delays = edge_delays(edges(f"{instance}.clk_d"), reference, start, stop)
        series[name] = (counted, delays)
        result = jitter(delays)
        if name == "lane":
            figures["jitter_pp_ps"] = result["pp"]
            figures["jitter_rms_ps"] = result["rms"]
            figures["jitter_mean_ps"] = result["mean"]
            figures["edges"] = counted.size
        else:
            figures[f"jitter_pp_{name}_ps"] = result["pp"]
    _, delays = edge_delays(edges("xlane.pi_d"), edges("xideal.pi_d"), start, stop)
    figures["interpolator_jitter_pp_ps"] = jitter(delays)["pp"]

    supplies = {"lane": vectors["v(vdd_rx)"], **{copy: vectors[f"v(vdd_{copy})"] for copy in SUPPLY_COPIES}}
    means = {}
    for name, wave in supplies.items():
        ripple, means[name] = supply_figures(times, wave, start, stop)
        figures["supply_pp_mv" if name == "lane" else f"supply_pp_{name}_mv"] = ripple * 1e3
    figures["supply_mean_off_against_lane_mv"] = (means["off"] - means["lane"]) * 1e3
    figures["supply_mean_in_phase_against_lane_mv"] = (means["in_phase"] - means["lane"]) * 1e3

    # both supply copies drive the same stand-in, so their mean delays differ by the supply alone
    later = np.mean(series["in_phase"][1]) - np.mean(series["off"][1])
    figures["delay_per_supply_ps_per_mv"] = later * 1e12 / ((means["in_phase"] - means["off"]) * 1e3)

    # the copies' current stand-in has the right sign and size only if these hold
    if abs(means["in_phase"] - means["lane"]) > SUPPLY_MATCH or means["off"] <= means["lane"]:
        raise PsijError(f"the supply copies do not follow the lane: in phase {means['in_phase']:.5f} V, "
                        f"aggressors off {means['off']:.5f} V, lane {means['lane']:.5f} V")
    return figures, series, (times, supplies["lane"])


def plot_jitter(path, corner, series, supply, window):
    """Edge difference against time for the three supply settings, with the lane's supply behind."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = {"lane": "seven aggressors, staggered (the lane)", "in_phase": "seven aggressors, in phase",
              "off": "aggressors off"}
    figure, axes = plt.subplots(figsize=(6, 4.6))
    for name, colour in (("lane", "tab:blue"), ("in_phase", "tab:red"), ("off", "tab:green")):
        counted, delays = series[name]
        mean = np.mean(delays)
        axes.plot(counted * 1e9, (delays - mean) * 1e12, marker=".", linewidth=1, color=colour,
                  label=f"{labels[name]}, mean {mean * 1e12:.2f} ps")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("data clock edge against the ideal supply,\nless its mean (ps)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=2, fontsize=7)

    times, voltage = supply
    inside = (times >= window[0]) & (times <= window[1])
    second = axes.twinx()
    second.plot(times[inside] * 1e9, voltage[inside] * 1e3, color="grey", linewidth=0.6)
    second.set_ylabel("lane supply vdd_rx (mV)", color="grey")
    axes.set_zorder(second.get_zorder() + 1)
    axes.patch.set_visible(False)
    axes.set_title(f"Supply-induced jitter of the data clock, transistor lane, seed {mismatch.LANE_SEED}, {corner}",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)

    # a palette of 32 colours keeps the committed plot small
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--minutes", type=float, default=45, help="time limit of each ngspice run")
    parser.add_argument("--bits", type=int, help="counted bits, instead of the [psij] table's")
    parser.add_argument("--block-jobs", type=int, default=blocks.BLOCK_JOBS,
                        help="block simulations run side by side before training")
    parser.add_argument("--measure-only", action="store_true", help="measure the raw file of the last run again")
    parser.add_argument("--reuse", action="store_true", help="run on the block figures and training in the folder")
    parser.add_argument("--plot", metavar="PNG", help="also draw the edge differences into this file")
    args = parser.parse_args()
    setting = psij_setting(args.corner)
    if args.bits is not None:
        setting["timing"]["counted_bits"] = args.bits
    started = lane.cpu_seconds()

    header, netlist, folder, vdd = corners.bench_run("psij", args.corner, blocks.cells_netlist)

    if args.measure_only or args.reuse:
        from model.lane_model import Parameters
        parameters = Parameters.load(folder / "parameters.json")
        result = json.loads((folder / "training.json").read_text())
    else:
        blocks.BLOCK_JOBS = args.block_jobs
        parameters, _, result, _ = lane.train_on_model(args.corner, header, netlist, folder, setting, tolerance=False)
    codes = lane.lane_codes(result)
    (folder / "codes.json").write_text(json.dumps(codes, indent=1))
    setting["channel"] = lane.channel_windows(parameters, codes["ctle_code"])

    if not args.measure_only:
        lane_path, lane_subcircuit = lane.seeded_lane(netlist, folder)
        path, _ = seeded_path(netlist, folder)
        held = lane.clocked_start(folder, setting, header, codes, netlist, args.minutes)
        held += path_start(held)
        held += analog_start(folder, held)
        # KLU left the time step collapsing at the victim's supply site 70 ps after rst_n rose at ss,
        # at 2, 1.5 and 1 ps largest steps, with Gear and with damped trapezoids; the default solver runs
        # through (psij solver failure note).
        text = lane.deck(setting, header, codes, [lane_path, path], lane_subcircuit, held,
                         extra=copy_lines(setting), saved=saved_vectors(), klu=False)
        lane_cpu = lane.run_ngspice(folder, text, args.minutes, careful_step_ps=setting["timing"]["careful_step_ps"])

    figures, series, supply = measure_psij(setting, folder / "lane.raw", vdd)
    lane_figures, _ = lane.measure_lane(setting, folder / "lane.raw", vdd, codes, parameters)
    figures["bits"], figures["errors"] = lane_figures["bits"], lane_figures["errors"]
    figures["code_pi_data"] = cosim.gray_to_binary(codes["pi_data"])
    if not args.measure_only:
        figures["lane_cpu_seconds"] = lane_cpu
        figures["cpu_seconds"] = lane.cpu_seconds() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot_jitter(args.plot, args.corner, series, supply,
                    (lane.count_start(setting), lane.stop_time(setting) - lane.WORD))


if __name__ == "__main__":
    try:
        main()
    except (PsijError, lane.LaneError, raw.RawError, measure.WaveformError, ValueError,
            blocks.CharacterisationError, cosim.HarnessError, mismatch.NetlistError) as error:
        print(f"psij: {error}", file=sys.stderr)
        sys.exit(1)
