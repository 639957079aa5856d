"""Pins of tenvara_ctrl and of both forms of tenvara_analog, and the checks that make them one list."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl/tenvara_ctrl.sv"
ANALOG_MODEL = ROOT / "model/tenvara_analog.sv"
ANALOG_SPICE = ROOT / "spice/tenvara_analog.spice"
PRODUCT = ROOT / "model/tenvara_top.sv"

# pins that leave the product, by block; every other pin joins the controller to the analog top
EXTERNAL = {
    "tenvara_ctrl": ("rst_n", "addr", "wdata", "we", "rdata", "lock"),
    "tenvara_analog": ("vdd", "vss", "clk_out"),
}

# driven from outside and read by both blocks
COMMON_INPUTS = ("ref_clk",)

# supplies are inout (B) in the SPICE top and real inputs in the model
SUPPLIES = ("vdd", "vss")

DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}
OPPOSITE = {"I": "O", "O": "I"}
NAMES = {"I": "input", "O": "output", "B": "inout"}


class PinError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise PinError(f"no file {_shown(path)}")
    return path.read_text(errors="replace")


def _shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def sv_ports(path, module):
    """{pin: (direction, type)} of an ANSI module header, in order, with every bus split into bit pins (band[4]
    is band4, MSB first)."""
    text = _read(path)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    header = re.search(rf"\bmodule\s+{module}\b(?:\s+import\s+[\w:*\s,]+;)?\s*\((.*?)\)\s*;", text, flags=re.S)
    if header is None:
        raise PinError(f"{path}: no module header of {module}")
    ports, last = {}, None
    for item in header.group(1).split(","):
        item = " ".join(item.split())
        declared = re.fullmatch(r"(input|output|inout)\s+(?:(logic|wire|reg|bit|real)\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)", item)
        if declared:
            last = declared.group(1), declared.group(2) or "logic", declared.group(3), declared.group(4)
            name = declared.group(5)
        elif re.fullmatch(r"\w+", item) and last is not None:
            name = item
        else:
            raise PinError(f"{path}: unparsed port '{item}' in the header of {module}")
        direction, kind, high, low = last
        if high is None:
            bits = [name]
        else:
            step = -1 if int(high) >= int(low) else 1
            bits = [f"{name}{bit}" for bit in range(int(high), int(low) + step, step)]
        for bit in bits:
            if bit in ports:
                raise PinError(f"{path}: {module} declares {bit} twice")
            ports[bit] = (DIRECTIONS[direction], kind)
    if not ports:
        raise PinError(f"{path}: {module} has no ports")
    return ports


def sv_directions(path, module):
    """{pin: direction} of a module, with a supply declared as a real input taken as B."""
    return {name: "B" if name in SUPPLIES and (direction, kind) == ("I", "real") else direction
            for name, (direction, kind) in sv_ports(path, module).items()}


def spice_pins(text, subckt, where="netlist"):
    """{pin: direction} of a .subckt statement, in order, from its *.PININFO lines; None as the direction where
    the subcircuit has no *.PININFO line at all."""
    lines = text.split("\n")
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{subckt}(\s|$)", line, flags=re.I)), None)
    if start is None:
        raise PinError(f"{where}: no .subckt line of {subckt}")
    words, index = lines[start].split()[2:], start + 1
    while index < len(lines) and lines[index].startswith("+"):
        words += lines[index][1:].split()
        index += 1
    pins = [word for word in words if "=" not in word]
    if not pins:
        raise PinError(f"{where}: .subckt {subckt} has no pins")
    if len(set(pins)) != len(pins):
        raise PinError(f"{where}: .subckt {subckt} names a pin twice")

    info = {}
    while index < len(lines) and re.match(r"\*\.PININFO\b", lines[index], flags=re.I):
        for item in lines[index].split()[1:]:
            found = re.fullmatch(r"(\w+):([IOB])", item)
            if not found:
                raise PinError(f"{where}: unparsed *.PININFO entry '{item}' of {subckt}")
            if found.group(1) in info:
                raise PinError(f"{where}: *.PININFO of {subckt} names {found.group(1)} twice")
            info[found.group(1)] = found.group(2)
        index += 1
    if not info:
        return {pin: None for pin in pins}
    only_subckt = [pin for pin in pins if pin not in info]
    only_info = [pin for pin in info if pin not in pins]
    if only_subckt or only_info:
        raise PinError(f"{where}: the .subckt pins and the *.PININFO names of {subckt} differ "
                       f"(.subckt alone: {' '.join(only_subckt) or 'none'}; "
                       f"*.PININFO alone: {' '.join(only_info) or 'none'})")
    return {pin: info[pin] for pin in pins}


def spice_directions(path, subckt):
    pins = spice_pins(_read(path), subckt, str(path))
    if None in pins.values():
        raise PinError(f"{path}: no *.PININFO line under .subckt {subckt}")
    return pins


def _bits(names, ports):
    return [pin for pin in ports if any(re.fullmatch(rf"{name}\d*", pin) for name in names)]


def problems(controller=CONTROLLER, model=ANALOG_MODEL, netlist=ANALOG_SPICE):
    """Every difference between the three pin lists, as messages; a file that cannot be read raises PinError."""
    ctrl = sv_directions(controller, "tenvara_ctrl")
    analog = sv_directions(model, "tenvara_analog")
    spice = spice_directions(netlist, "tenvara_analog")
    controller, model, netlist = (_shown(path) for path in (controller, model, netlist))
    found = []

    # external pins where they are listed
    for block, pins, path in (("tenvara_ctrl", ctrl, controller), ("tenvara_analog", analog, model),
                              ("tenvara_analog", spice, netlist)):
        for name in EXTERNAL[block]:
            if not _bits([name], pins):
                found.append(f"{name}: external pin of {block} missing from {path}")

    # shared pins, opposite directions
    for name in COMMON_INPUTS:
        for block, pins, path in (("tenvara_ctrl", ctrl, controller), ("tenvara_analog", analog, model)):
            if name not in pins:
                found.append(f"{name}: missing from {block} in {path}")
            elif pins[name] != "I":
                found.append(f"{name}: {NAMES[pins[name]]} of {block} in {path}, must be an input")
    shared = [pin for pin in ctrl if pin not in _bits(EXTERNAL["tenvara_ctrl"], ctrl) and pin not in COMMON_INPUTS]
    for pin in shared:
        if pin not in analog:
            found.append(f"{pin}: {NAMES[ctrl[pin]]} of tenvara_ctrl in {controller} with no pin on tenvara_analog "
                         f"in {model}")
        elif ctrl[pin] not in OPPOSITE or analog[pin] != OPPOSITE[ctrl[pin]]:
            found.append(f"{pin}: {NAMES[ctrl[pin]]} of tenvara_ctrl in {controller} and {NAMES[analog[pin]]} of "
                         f"tenvara_analog in {model}")
    for pin in analog:
        if pin not in ctrl and pin not in EXTERNAL["tenvara_analog"]:
            found.append(f"{pin}: pin of tenvara_analog in {model} with no port on tenvara_ctrl in {controller}")

    # both forms of the analog top
    for pin in analog:
        if pin not in spice:
            found.append(f"{pin}: pin of tenvara_analog in {model} missing from the .subckt in {netlist}")
        elif spice[pin] != analog[pin]:
            found.append(f"{pin}: {NAMES[analog[pin]]} in {model} and {NAMES[spice[pin]]} in {netlist}")
    for pin in spice:
        if pin not in analog:
            found.append(f"{pin}: pin of the .subckt in {netlist} missing from tenvara_analog in {model}")
    if not found and list(analog) != list(spice):
        found.append(f"tenvara_analog lists its pins in another order in {model} than in {netlist}")
    return found


def product_problems(top=PRODUCT, controller=CONTROLLER, model=ANALOG_MODEL):
    """Differences between tenvara_top's ports and the external pins of its two blocks, with ref_clk."""
    product = sv_directions(top, "tenvara_top")
    ctrl = sv_directions(controller, "tenvara_ctrl")
    analog = sv_directions(model, "tenvara_analog")
    expected = {pin: ctrl[pin] for pin in _bits(EXTERNAL["tenvara_ctrl"], ctrl)}
    expected |= {pin: analog[pin] for pin in _bits(EXTERNAL["tenvara_analog"], analog)}
    expected |= {name: "I" for name in COMMON_INPUTS}
    top = _shown(top)
    found = [f"{pin}: external pin missing from tenvara_top in {top}" for pin in expected if pin not in product]
    found += [f"{pin}: port of tenvara_top in {top} that is no external pin" for pin in product if pin not in expected]
    found += [f"{pin}: {NAMES[product[pin]]} of tenvara_top in {top}, {NAMES[expected[pin]]} of its block"
              for pin in product if pin in expected and product[pin] != expected[pin]]
    return found


def check(**paths):
    found = problems(**paths)
    if found:
        raise PinError("pin lists differ:\n" + "\n".join(found))


def main():
    try:
        check()
    except PinError as error:
        print(error, file=sys.stderr)
        return 1
    print("pins agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
