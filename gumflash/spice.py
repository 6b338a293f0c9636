import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CORNERS = {
    "tt": {"process": "tt", "rescap": "nom", "vdd": 1.80, "temp": 27},
    "ss": {"process": "ss", "rescap": "high", "vdd": 1.71, "temp": -40},
    "ff": {"process": "ff", "rescap": "low", "vdd": 1.89, "temp": 85},
}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\nset numdgt=10\n"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open|Message: .*(failed|cannot)", re.I | re.M)


def header(corner, seed=None):
    """Models, supply and temperature of one corner as signoff's header writes them, with mismatch for a seed."""
    settings = CORNERS[corner]
    rescap = {"nom": "typical", "high": "high", "low": "low"}[settings["rescap"]]
    lines = [f"* {corner}", f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{settings['process']}.spice",
             f".include {KIT}/continuous/parameters_res_{settings['rescap']}.spice",
             f".include {KIT}/continuous/parameters_cap_{settings['rescap']}.spice"]
    lines += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{settings['process']}.spice",
              f".include {KIT}/corners/{settings['process']}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {KIT}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              f".option seed={seed or 1}", f".temp {settings['temp']}", f".param vdd={settings['vdd']}"]
    return lines


class SimulationError(RuntimeError):
    pass


def corner():
    """The signoff corner of this run, from its environment."""
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"], "folder": Path(os.environ["SIGNOFF_DIR"])}
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


def preamble(run, temp=None):
    """Model, cell and level lines shared by every deck.

    The levels above the leaf cells come from spice/, unless the run names its own
    files to include after the netlist. The array comes from the netlist when signoff
    gives it, extracted from its layout.
    """
    levels = [ROOT / "spice/gumflash.spice"]
    if not re.search(r"(?mi)^\.subckt cmp_array\b", Path(run["netlist"]).read_text()):
        levels.insert(0, ROOT / "spice/cmp_array.spice")
    includes = run.get("includes", levels)
    lines = [".option klu", f'.include "{run["header"]}"', f'.include "{run["netlist"]}"', f'.include "{KIT_CELLS}"']
    lines += [f'.include "{path}"' for path in includes]
    if temp is not None:
        lines.append(f".temp {temp}")
    return lines


def run(deck, folder, name, minutes=60):
    """Run one ngspice deck in folder; fail on any error line."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or (found := ERROR.search(log)):
        line = found.group(0) if done.returncode == 0 else f"exit {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({line}); see {folder / name}.log")
    return log


def echoed(log, label, shape, name):
    """The values that a deck echoed as 'label row column value', as an array of shape."""
    found = np.full(shape, np.nan)
    for row, column, value in re.findall(rf"(?m)^{label} (\d+) (\d+) (\S+)$", log):
        found[int(row), int(column)] = float(value)
    if np.isnan(found).any():
        raise SimulationError(f"{name}: the log lacks some values of {label}")
    return found


def table(path, columns):
    """Read a wrdata file: the sweep and each of the named columns."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(columns)}")
    return data[:, 0], {name: data[:, 2 * i + 1] for i, name in enumerate(columns)}
