"""ngspice runs at a corner of the locked corner table or of the crossings, outside the sign-off tool."""

import hashlib
import json
import os
import re
import shutil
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


def prepare(deck, folder, header_text, cells_text):
    """The run's folder with its header, cells, start file and deck."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    (folder / ".spiceinit").write_text(spiceinit())
    title, *body = deck.replace("$ROOT", str(ROOT)).split("\n")
    (folder / "deck.sp").write_text("\n".join([title, ".include header.spice", ".include cells.spice", *body]))


def run(deck, folder, header_text, cells_text, store=None):
    """Write header.spice, cells.spice and deck.sp in folder, run ngspice there, and return the log.

    With a store (a RunStore), a run whose inputs equal those of a run already in the store takes that run's
    files in place of running ngspice again."""
    folder = Path(folder)
    if store is not None:
        return store.run(deck, folder, header_text, cells_text)
    prepare(deck, folder, header_text, cells_text)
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


# runs whose every input is the same give the same files: ngspice is deterministic at a fixed seed and one thread

ROOT_FILE = re.compile(r"\$ROOT/([\w./-]+)")
STORE_FORMAT = "1"


def logical_lines(text):
    """The netlist's lines with continuation lines joined, comments and blank lines left out."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """({name: text of its .subckt block}, the lines outside any block) of a netlist."""
    blocks, outside, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if current is not None:
                raise SimulationError(f"nested .subckt {words[1]} inside {current}")
            current = words[1].lower()
            blocks[current] = [line]
        elif current is not None:
            # the sign-off tool's copies end a block with ".ends NAME", xschem's with ".ends"
            blocks[current].append(".ends" if words[0].lower() == ".ends" else line)
            if words[0].lower() == ".ends":
                current = None
        else:
            outside.append(line)
    if current is not None:
        raise SimulationError(f".subckt {current} has no .ends")
    return {name: "\n".join(lines) for name, lines in blocks.items()}, outside


def instances(lines):
    """Lower-case names of the subcircuits that the X lines among the given lines call."""
    called = set()
    for line in lines:
        words = line.split()
        if words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if names:
                called.add(names[-1].lower())
    return called


def run_inputs(deck, header_text, cells_text, root=ROOT):
    """Every text that a run reads, by what it is: the deck, each project file that it names through $ROOT, the
    header, the subcircuits reached from the deck and those files, the netlist's lines outside subcircuits, the
    simulator's start file and version."""
    inputs = {"format": STORE_FORMAT, "header": header_text, "spiceinit": spiceinit(), "ngspice": ngspice_version()}
    return inputs | circuit_inputs([deck], cells_text, root)


def circuit_inputs(texts, cells_text, root=ROOT):
    """The circuit that the given deck texts simulate: the texts, each project file that they name through
    $ROOT, every subcircuit of the netlist that they reach, and the netlist's lines outside subcircuits."""
    inputs = {f"text {index}": text for index, text in enumerate(texts)}
    waiting, texts = list(texts), list(texts)
    while waiting:
        for name in ROOT_FILE.findall(waiting.pop()):
            if f"file {name}" not in inputs:
                text = (root / name).read_text()
                inputs[f"file {name}"] = text
                waiting.append(text)
                texts.append(text)
    blocks, outside = subcircuits(cells_text)
    inputs["netlist outside subcircuits"] = "\n".join(outside)
    called, seen = set(), set()
    for text in texts:
        called |= instances(logical_lines(text))
    while called - seen:
        name = sorted(called - seen)[0]
        seen.add(name)
        if name in blocks:
            inputs[f"subcircuit {name}"] = blocks[name]
            called |= instances(blocks[name].splitlines()[1:])
    return inputs


_version = []


def ngspice_version():
    if not _version:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        _version.append(done.stdout.strip())
    return _version[0]


def digest(data):
    return hashlib.sha256(data).hexdigest()


class RunStore:
    """A folder of finished runs, each under the hash of its inputs, with the hash of each file it wrote.

    Only for decks that read nothing but their own text, the project files they name through $ROOT, the
    header and the cells: a file written into the run's folder ahead of the run is not part of the key."""

    WRITTEN_BY_RUN = ("header.spice", "cells.spice", "deck.sp", ".spiceinit", "taken_from_store.txt")

    def __init__(self, folder, root=ROOT):
        self.folder, self.root = Path(folder), Path(root)
        self.taken, self.made = [], []

    def key(self, deck, header_text, cells_text):
        inputs = run_inputs(deck, header_text, cells_text, self.root)
        return digest(json.dumps(inputs, sort_keys=True).encode())

    def run(self, deck, folder, header_text, cells_text):
        key = self.key(deck, header_text, cells_text)
        entry = self.folder / key
        if self.restore(entry, folder):
            prepare(deck, folder, header_text, cells_text)
            (folder / "taken_from_store.txt").write_text(f"{entry}\n")
            self.taken.append(folder.name)
            return (folder / "run.log").read_text(errors="replace")
        text = run(deck, folder, header_text, cells_text)
        shutil.rmtree(entry, ignore_errors=True)  # a damaged or partly copied entry
        self.save(entry, folder)
        self.made.append(folder.name)
        return text

    def restore(self, entry, folder):
        """Copy a stored run's files into folder; False if the entry is missing or any file differs from its hash."""
        try:
            manifest = json.loads((entry / "manifest.json").read_text())
            files = {name: (entry / "files" / name).read_bytes() for name in manifest}
        except (OSError, ValueError):
            return False
        if not manifest or any(digest(data) != manifest[name] for name, data in files.items()):
            return False
        folder.mkdir(parents=True, exist_ok=True)
        for name, data in files.items():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            (folder / name).write_bytes(data)
        return True

    def save(self, entry, folder):
        """Store the run's files (not its inputs, which are in the key) under a temporary name, then rename it."""
        temporary = self.folder / f".{entry.name}.{os.getpid()}"
        shutil.rmtree(temporary, ignore_errors=True)
        (temporary / "files").mkdir(parents=True)
        manifest = {}
        for path in sorted(folder.rglob("*")):
            name = str(path.relative_to(folder))
            if path.is_file() and name not in self.WRITTEN_BY_RUN:
                (temporary / "files" / name).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(path, temporary / "files" / name)
                manifest[name] = digest(path.read_bytes())
        (temporary / "manifest.json").write_text(json.dumps(manifest, indent=1, sort_keys=True))
        try:
            temporary.rename(entry)
        except OSError:
            shutil.rmtree(temporary, ignore_errors=True)

    def summary(self):
        return (f"ngspice runs: {len(self.made)} simulated, {len(self.taken)} taken from {self.folder} "
                f"(identical inputs)" + (f": {' '.join(sorted(self.taken))}" if self.taken else ""))
