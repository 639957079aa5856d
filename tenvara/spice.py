"""ngspice runs at a corner of the locked corner table or of the crossings, outside the sign-off tool."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|error:)|Timestep too small|simulation\(s\) aborted|Unable to open input file|"
                    r"^Undefined parameter|no such vector")


class SimulationError(RuntimeError):
    pass


def corner(name):
    entries = []
    for table in ("signoff/tenvara.limits.toml", "benches/crossings.toml"):
        entries += tomllib.loads((ROOT / table).read_text())["corner"]
    for entry in entries:
        if entry["name"] == name:
            return entry
    raise SimulationError(f"no corner {name} in signoff/tenvara.limits.toml or benches/crossings.toml")


def header(entry, seed=None):
    end = "_mismatch" if seed else ""
    process = entry["process"]
    diode = process if process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{process}{end}"), ("MOShv", f"mos_{process}{end}"),
                ("RES", f"res_{entry.get('res', 'typ')}{end}"), ("CAP", f"cap_{entry.get('cap', 'typ')}{end}"),
                ("HBT", f"hbt_{entry.get('hbt', 'typ')}{end}"), ("DIO", f"dio_{diode}")]
    lines = [f".lib {MODELS}/models/corner{name}.lib {section}" for name, section in sections]
    lines += [f".option seed={seed or 1}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    return "\n".join(lines) + "\n"


def netlists(names=None):
    """The leaf netlists and the kit's standard cells, as one text."""
    folder = ROOT / "build/netlist"
    found = sorted(folder.glob("*.spice"))
    if names is not None:
        found = [folder / f"{name}.spice" for name in names]
    missing = [str(path) for path in found if not path.exists()]
    if missing or names is None and not found:
        raise SimulationError(f"no netlist {' '.join(missing) or 'in build/netlist'}; run make netlist first")
    return f".include {STDCELLS}\n" + "".join(path.read_text() for path in found)


def run(deck, folder, header_text, cells_text):
    """Write header.spice, cells.spice and deck.sp in folder, run ngspice there, and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    (folder / ".spiceinit").write_text(spiceinit())
    title, *body = deck.replace("$ROOT", str(ROOT)).split("\n")
    (folder / "deck.sp").write_text("\n".join([title, ".include header.spice", ".include cells.spice", *body]))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode or ERRORS.search(text):
        bad = ERRORS.search(text)
        raise SimulationError(f"ngspice failed in {folder}: {bad[0].strip() if bad else f'exit {done.returncode}'}")
    return text


def values(text):
    """Every 'name = number' line of a log, by name; a name printed twice keeps its last value."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", text):
        found[name.lower()] = float(number)
    return found


def extend(text, parameters=None, lines=(), name="the deck"):
    """Deck text with .param lines for the given values, and any further lines, ahead of .end."""
    text = text.rstrip()
    if not re.search(r"(?i)\n\.end$", text):
        raise SimulationError(f"{name} does not end with .end")
    added = [f".param {key}={value}" for key, value in (parameters or {}).items()] + list(lines)
    return text[:-len(".end")] + "".join(f"{line}\n" for line in added) + ".end\n"


def bench(name, parameters=None, lines=()):
    """A deck of benches/ with .param lines for the given values, and any further lines, ahead of .end."""
    return extend((ROOT / "benches" / name).read_text(), parameters, lines, f"benches/{name}")
