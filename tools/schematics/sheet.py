import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HEADER = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
ROW_HEIGHT = 260
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}


class Sheet:
    # the cells were first drawn with three slightly different placements; the layout keywords
    # keep each committed sheet where it was drawn, so that a rerun moves nothing
    def __init__(self, name, script, columns=6, pitch=420, ports=(-600, -400), top_down=False,
                 flip_gate=False, remark_first=False, remark_drop=50):
        self.name = name
        self.columns = columns
        self.pitch = pitch
        self.ports_at = ports
        self.top_down = top_down
        self.flip_gate = flip_gate
        self.remark_first = remark_first
        self.remark_drop = remark_drop
        self.column = 0
        self.row = 0
        self.ports = 0
        self.labels = 0
        script = Path(script).resolve().relative_to(ROOT)
        x, y = ports
        note = f"drawn by {script}; edit the script, not this file"
        self.lines = HEADER + [f"T {{{note}}} {x} {y - 100} 0 0 0.3 0.3 {{}}"]

    def port(self, kind, net):
        x, y = self.ports_at
        self.ports += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y + 20 * (self.ports - 1)} 0 0 {{name=p{self.ports} lab={net}}}")

    def next_row(self):
        if self.column:
            self.column = 0
            self.row += 1

    def place(self, symbol, attributes, pins, remark):
        x, y = self.column * self.pitch, self.row * ROW_HEIGHT
        self.column += 1
        if self.column == self.columns:
            self.next_row()
        self.lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}")
        if remark and self.remark_first:
            self.remark(x, y, remark)
        for (right, down), net in pins:
            self.labels += 1
            flip = 1 if self.flip_gate and right < 0 else 0
            self.lines.append(f"C {{lab_pin.sym}} {x + right} {y + down} 0 {flip} {{name=l{self.labels} lab={net}}}")
        if remark and not self.remark_first:
            self.remark(x, y, remark)

    def remark(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x - 60} {y + self.remark_drop} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, drain, gate, source, bulk, width, length, fingers=1, why=""):
        nets = dict(d=drain, g=gate, s=source, b=bulk)
        order = "sgdb" if self.top_down and kind == "pmos" else "dgsb"
        model = f"sg13_lv_{kind}"
        self.place(model, f"name={name} l={length} w={width} ng={fingers} m=1 model={model} spiceprefix=X",
                   [(PINS[kind][pin], nets[pin]) for pin in order], why)

    def nmos(self, *args, **keywords):
        self.mos("nmos", *args, **keywords)

    def pmos(self, *args, **keywords):
        self.mos("pmos", *args, **keywords)

    def rppd(self, name, plus, minus, width, length, why=""):
        self.place("rppd", f"name={name} w={width} l={length} model=rppd body=vss spiceprefix=X b=0 m=1",
                   [((0, -30), plus), ((0, 30), minus)], why)

    def cmim(self, name, top, bottom, width, length, why=""):
        self.place("cap_cmim", f"name={name} model=cap_cmim w={width} l={length} m=1 spiceprefix=X",
                   [((0, -30), top), ((0, 30), bottom)], why)

    def cpara(self, name, top, bottom, capacitance, why="wire estimate"):
        self.place("cap_cpara", f"name={name} model=cparasitic C={capacitance} spiceprefix=X",
                   [((0, -30), top), ((0, 30), bottom)], why)

    def write(self, folder=None):
        path = Path(folder or ROOT / "cells") / f"{self.name}.sch"
        path.write_text("\n".join(self.lines) + "\n")
        return path


def main(*sheets):
    folder = sys.argv[1] if len(sys.argv) > 1 else None
    for sheet in sheets:
        print(sheet.write(folder))
