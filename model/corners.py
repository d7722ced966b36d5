"""Corner conditions and ngspice set-up for runs outside signoff."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rx.limits.toml"
CONFIG = ROOT / "signoff" / "rx.toml"


# CROSSED CORNERS
# Crossings of the specification's ranges (0.70 V +-5 %, 0 to 100 C, passives +-20 %) that the locked
# three do not cover. They run outside signoff, so they are kept here and not in the locked limits.
CROSSED = [
    {"name": "ss_cold", "process": "ss", "vdd": 0.665, "temp": 0, "params": {"rscale": 1.2, "cscale": 1.2}},
    {"name": "ff_hot_low", "process": "ff", "vdd": 0.665, "temp": 100, "params": {"rscale": 0.8, "cscale": 0.8}},
    {"name": "ss_rc_low", "process": "ss", "vdd": 0.665, "temp": 100, "params": {"rscale": 0.8, "cscale": 0.8}},
    {"name": "ff_rc_high", "process": "ff", "vdd": 0.735, "temp": 0, "params": {"rscale": 1.2, "cscale": 1.2}},
]


# WIRE-LOAD VIEW
# Nothing analog is drawn on this kit, so the layout stage doubles the wire load of every net inside
# and between the four data slicers and rx_dfe_select (the DFE slicer block), and sign-off simulates
# that doubled view. RX_WIRE_VIEW=1x runs the same benches with the estimated load of the schematic.
WIRE_VIEWS = {"doubled": "0.30f", "1x": "0.15f"}
WIRE_VIEW_VARIABLE = "RX_WIRE_VIEW"


def wire_view():
    """Name of the wire-load view that the benches simulate: doubled unless RX_WIRE_VIEW says 1x."""
    view = os.environ.get(WIRE_VIEW_VARIABLE, "doubled")
    if view not in WIRE_VIEWS:
        raise SystemExit(f"{WIRE_VIEW_VARIABLE}={view!r} is not a view; there are {', '.join(WIRE_VIEWS)}")
    return view


def dfe_wire():
    """Wire load of each net of the DFE slicer block in the chosen view, as an ngspice value."""
    return WIRE_VIEWS[wire_view()]


def dfe_wire_param():
    """The .param line that sets the DFE slicer block's wire load in a deck."""
    return f".param dfe_wire={dfe_wire()}"


def corners():
    """{name: corner table} from the locked limits."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def crossed():
    return {entry["name"]: entry for entry in CROSSED}


def find(name):
    """One corner table, locked or crossed."""
    locked = corners()
    clash = set(locked) & set(crossed())
    if clash:
        raise SystemExit(f"crossed corners {sorted(clash)} shadow locked ones")
    try:
        return {**locked, **crossed()}[name]
    except KeyError:
        raise SystemExit(f"no corner {name!r}; there are {', '.join([*locked, *crossed()])}") from None


def spice_options():
    table = tomllib.loads(CONFIG.read_text())
    return table.get("spice", {}).get("options", "")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        raise SystemExit("PDK_ROOT does not hold asap7")
    return root


def header(name):
    """Model, temperature and parameter lines of one corner, as signoff writes them."""
    corner = find(name)
    lines = [f".include {pdk_root()}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".option seed=1 {spice_options()}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def parameters(name):
    corner = find(name)
    return {"vdd": corner["vdd"], "temp": corner["temp"], **corner.get("params", {})}


def spiceinit(folder):
    """Write the start-up file that loads the BSIM-CMG model, and return the environment that finds it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
             f"osdi {pdk_root()}/asap7/models/osdi/bsimcmg.osdi"]
    # runs side by side share the file, so it is replaced whole and never rewritten in place
    path, text = folder / ".spiceinit", "\n".join(lines) + "\n"
    if not path.exists() or path.read_text() != text:
        spare = folder / f".spiceinit.{os.getpid()}"
        spare.write_text(text)
        os.replace(spare, path)
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}


# BENCH SET-UP

def bench_run(folder_name, corner, netlist):
    """(header, cell netlist, run folder, vdd) of a command bench.

    Under sign-off they come from its environment. Outside it the header is the corner's, the
    folder is build/<folder_name>/<corner>, and netlist(folder) writes the cells' netlist there.
    """
    if "SIGNOFF_HEADER" in os.environ:
        return (Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    folder = ROOT / "build" / folder_name / corner
    folder.mkdir(parents=True, exist_ok=True)
    return header(corner), netlist(folder), folder, parameters(corner)["vdd"]


# PRIORITY
# Sign-off runs eight benches at a time, and its wall time is that of the lane-length runs. The
# block benches run at a lower priority, so that they take only the processors the lanes leave.
BLOCK_BENCH_NICENESS = 10


def yield_to_lanes():
    """Lower this process's priority, and that of every simulation it starts."""
    os.nice(BLOCK_BENCH_NICENESS)
