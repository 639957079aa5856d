"""Draw an xschem schematic from a one-line-per-device description in tools/schematics/sheets/."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELLS = HERE.parent.parent / "cells"

SYMBOLS = {
    "nmos": ("sg13g2_pr/sg13_lv_nmos.sym", {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}),
    "pmos": ("sg13g2_pr/sg13_lv_pmos.sym", {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}),
    "rppd": ("sg13g2_pr/rppd.sym", {"p": (0, -30), "m": (0, 30)}),
    "cmim": ("sg13g2_pr/cap_cmim.sym", {"p": (0, -30), "m": (0, 30)}),
    "cpara": ("sg13g2_pr/cap_cpara.sym", {"p": (0, -30), "m": (0, 30)}),
}


def emit(cell, ports, devices, path):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = 0
    for index, (direction, net) in enumerate(ports):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[direction]
        out.append(f"C {{{symbol}}} -400 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")
    out.append(f"T {{drawn by tools/schematics/text_sheet.py from sheets/{cell}.txt; edit the sheet, not this file}} "
               f"-400 -700 0 0 0.2 0.2 {{}}")
    columns = 6
    for index, device in enumerate(devices):
        x = (index % columns) * 400
        y = (index // columns) * 300
        kind = device["kind"]
        symbol, pins = SYMBOLS[kind]
        name = device["name"]
        if kind in ("nmos", "pmos"):
            attributes = f"name={name} l={device['l']} w={device['w']} ng={device.get('ng', 1)} m=1 model=sg13_lv_{kind} spiceprefix=X"
        elif kind == "rppd":
            attributes = f"name={name} w={device['w']} l={device['l']} model=rppd body={device['body']} spiceprefix=X b=0 m=1"
        elif kind == "cmim":
            attributes = f"name={name} model=cap_cmim w={device['w']} l={device['l']} m=1 spiceprefix=X"
        else:
            attributes = f"name={name} model=cparasitic C={device['c']} spiceprefix=X"
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in device["pins"].items():
            px, py = pins[pin]
            label += 1
            out.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {0 if px < 0 else 1} {{name=l{label} lab={net}}}")
        if device.get("why"):
            out.append(f"T {{{device['why']}}} {x + 40} {y - 70} 0 0 0.2 0.2 {{}}")
    Path(path).write_text("\n".join(out) + "\n")


def parse(text):
    """Lines of: kind name pin=net ... parameter=value ... ; reason"""
    devices = []
    for line in text.strip().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        body, _, why = line.partition(";")
        words = body.split()
        device = {"kind": words[0], "name": words[1], "pins": {}, "why": why.strip()}
        for word in words[2:]:
            key, value = word.split("=", 1)
            if key in SYMBOLS[words[0]][1]:
                device["pins"][key] = value
            else:
                device[key] = value
        devices.append(device)
    return devices


def draw(cell, folder=CELLS):
    head, _, rest = (HERE / "sheets" / f"{cell}.txt").read_text().partition("\n")
    ports = [tuple(reversed(port.split(":"))) for port in head.split()[1:]]
    emit(cell, ports, parse(rest), Path(folder) / f"{cell}.sch")


if __name__ == "__main__":
    for name in sys.argv[1:] or sorted(path.stem for path in (HERE / "sheets").glob("*.txt")):
        draw(name)
