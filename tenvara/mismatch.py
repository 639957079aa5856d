"""Mismatch of one block of the PWCL at a time, set from the testbench through the kit's mismatch models."""

import argparse
import csv
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tenvara import duty, measure, spice

OFFSET_BLOCKS = ("xcp1", "xcp2", "pwcl_amp", "pwcl_ref", "pwcl_stage", "bias")
DUTY_BLOCKS = OFFSET_BLOCKS + ("div2", "chain", "mon")
OFFSET_CELLS = ["pwcl_stage", "pwcl_pump", "pwcl_amp", "pwcl_ref", "bias"]
CORE = spice.ROOT / "spice/pwcl_core.spice"
CORE_INCLUDE = ".include $ROOT/spice/pwcl_core.spice\n"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rsil", "rhigh", "rppd", "cap_cmim",
               "cap_rfcmim"}
EVERY = "all"
NONE = "none"
SEEDS = range(1, 9)
STARTS = 4

# a draw of the kit's mismatch models, whose sigma the instance's mm_ok switches
DRAW = re.compile(r"\b(a?gauss)\(([^,()]+),\s*([^,]+?),\s*\(mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\)\)")
DEFAULT = re.compile(r"\bmm_ok=1\b")


def scaled_draws(text):
    """Model text in which every draw is taken but its deviation is scaled by mm_ok, off by default.

    The kit skips the draw of an instance with mm_ok=0, which shifts the draws of every later instance, so
    a block would not see the values it has in the whole sample."""
    def scaled(match):
        function, nominal, spread = match[1], match[2].strip(), match[3].strip()
        return f"({nominal} + mm_ok*({function}({nominal}, {spread}, 1) - ({nominal})))"

    found = DRAW.subn(scaled, text)
    return DEFAULT.sub("mm_ok=0", found[0]), found[1]


def quiet_models(folder):
    """A copy of the kit's model folder in folder/models with the draws scaled.

    Every file is copied, because ngspice resolves the includes of a linked file in the link's target folder."""
    target = Path(folder).resolve() / "models"
    target.mkdir(parents=True, exist_ok=True)
    changed = 0
    for path in sorted((spice.MODELS / "models").iterdir()):
        text = path.read_text(encoding="latin-1")
        if path.name.endswith("_mod_mismatch.lib"):
            text, count = scaled_draws(text)
            changed += count
        (target / path.name).write_text(text, encoding="latin-1")
    if not changed:
        raise spice.SimulationError(f"no mismatch draw found in {spice.MODELS / 'models'}")
    return target


def header(entry, seed, folder, blocks):
    """The corner's header with the mismatch sections, from the scaled copy unless every block is asked for."""
    text = spice.header(entry, seed)
    if blocks == [EVERY]:
        return text
    models = str(spice.MODELS / "models")
    if models not in text:
        raise spice.SimulationError(f"the header does not load the kit's models from {models}")
    return text.replace(models, str(quiet_models(folder)))


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_model(line):
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    return nodes[-1].lower() if nodes else ""


def parse_block(block):
    """A block as (name, devices): a subcircuit or an instance of pwcl_core, optionally cut to some devices."""
    name, cut, devices = block.partition(":")
    chosen = {device.lower() for device in devices.split(",") if device}
    if not re.fullmatch(r"\w+", name) or cut and not chosen:
        raise spice.SimulationError(f"not a block: {block!r}")
    return name.lower(), chosen


def split_instance(text, instance):
    """Netlist text in which one instance of pwcl_core uses its own copy of its cell, named cell_instance."""
    lines = logical_lines(text)
    core = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt pwcl_core ")]
    if len(core) != 1:
        raise spice.SimulationError("the netlist holds no single pwcl_core")
    found = None
    for index in range(core[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            break
        if words and words[0].lower() == instance:
            found = index
    if found is None:
        raise spice.SimulationError(f"no instance {instance} in pwcl_core")
    cell = instance_model(lines[found])
    copy = f"{cell}_{instance}"
    words = lines[found].split()
    position = max(index for index, word in enumerate(words) if word.lower() == cell)
    words[position] = copy
    lines[found] = " ".join(words)

    start = [index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {cell} ")]
    if len(start) != 1:
        raise spice.SimulationError(f"no single subcircuit {cell} in the netlist")
    end = next(index for index in range(start[0], len(lines)) if lines[index].lower().startswith(".ends"))
    body = lines[start[0]:end + 1]
    body[0] = re.sub(rf"(?i)^\.subckt\s+{cell}\b", f".subckt {copy}", body[0])
    return "\n".join(lines + body) + "\n", copy


def confine(text, blocks):
    """Netlist text with mm_ok=1 on the kit devices of the named blocks and of every subcircuit below them.

    A block is a subcircuit (every instance of it) or an instance of pwcl_core such as xcp1, which gets its own
    copy of its cell; name:xm1,xm2 takes only those devices of the block's own cell."""
    copies = set()
    if blocks == [NONE]:
        return text
    if blocks != [EVERY]:
        parsed = []
        for block in blocks:
            name, devices = parse_block(block)
            if re.fullmatch(r"x\w+", name):
                text, name = split_instance(text, name)
                copies.add(name)
            parsed.append((name, devices))
    lines = logical_lines(text)
    children, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            children[current] = set()
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            children[current].add(instance_model(line))
    if blocks == [EVERY]:
        parsed = [(name, set()) for name in children]
    unknown = {name for name, _ in parsed} - set(children)
    if unknown:
        raise spice.SimulationError(f"no subcircuit {', '.join(sorted(unknown))} in the netlist")
    for copy in copies:
        shared = children[copy] & set(children)
        if shared:
            raise spice.SimulationError(f"{copy} holds {', '.join(sorted(shared))}, which its copy would share with "
                                        "the other instances")
    wanted = {name: devices for name, devices in parsed}
    pending = [name for name, devices in parsed if not devices]
    while pending:
        for child in children.get(pending.pop(), ()):
            if child in children and child not in wanted:
                wanted[child] = set()
                pending.append(child)

    result, current, marked = [], None, set()
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
        elif keyword == ".ends":
            current = None
        elif (current in wanted and keyword.startswith("x") and instance_model(line) in KIT_DEVICES
              and (not wanted[current] or keyword in wanted[current])):
            line = re.sub(r"\s+mm_ok=\S+", "", line) + " mm_ok=1"
            marked.add((current, keyword))
        result.append(line)
    for name, devices in parsed:
        missing = {device for device in devices if (name, device) not in marked}
        if missing:
            raise spice.SimulationError(f"no kit device {', '.join(sorted(missing))} in {name}")
    return "\n".join(result) + "\n"


def cells_text(names):
    """The leaf netlists and pwcl_core with the standard cells inline, so that a block's own cells can be chosen."""
    text = spice.netlists(names)
    include = f".include {spice.STDCELLS}\n"
    if not text.startswith(include):
        raise spice.SimulationError("the netlists do not start with the standard cells")
    return spice.STDCELLS.read_text() + "\n" + text[len(include):] + CORE.read_text()


def without_core(deck):
    """The testbench text without its include of pwcl_core, which cells_text carries instead."""
    if deck.count(CORE_INCLUDE) != 1:
        raise spice.SimulationError("the testbench does not include pwcl_core exactly once")
    return deck.replace(CORE_INCLUDE, "")


def offset_figures(text):
    """gain_v and offset_pct of a pwcl_offset log; a missing or non-finite figure fails."""
    found = spice.values(text)
    figures = {}
    for name in ("gain_v", "offset_pct"):
        if name not in found or not math.isfinite(found[name]):
            raise measure.MeasureError(f"pwcl_offset printed no {name}")
        figures[name] = found[name]
    if figures["gain_v"] <= 0:
        raise measure.MeasureError(f"pump gain {figures['gain_v']:g} V is not positive")
    return figures


def run_offset(block, seed, folder):
    entry = spice.corner("tt")
    blocks = [block]
    cells = cells_text(OFFSET_CELLS)
    text = spice.run(without_core(spice.bench("pwcl_offset.sp")), folder, header(entry, seed, folder, blocks),
                     cells if block == EVERY else confine(cells, blocks))
    return offset_figures(text)


def run_duty(block, seed, din, folder, starts=STARTS):
    """Duty at the load at tt and 1000 MHz, settled by the duty testbench's own rule from the nominal state."""
    entry = spice.corner("tt")
    case = duty.Case("tt", 1000, din, seed, folder)
    case.deck = without_core(case.deck)
    cells = cells_text(duty.CELLS)
    case.header = header(entry, seed, folder, [block])
    case.cells = cells if block == EVERY else confine(cells, [block])
    table = duty.read_presets()
    nominal = table.get(case.key(seed=False))
    if nominal is None:
        raise measure.MeasureError(f"no stored state for {case.key(seed=False)}; run make pwcl-preset")
    figures, _, settled = duty.settle(case, {case.key(seed=False): nominal}, starts)
    return {"duty_pct": figures["duty_pct"], "din_pct": figures["din_pct"], "z_step_mv": figures["z_step_mv"],
            "starts": figures["starts"], "settled": int(settled)}


def spread(values):
    """Mean, sample standard deviation, least and greatest of at least two figures."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"a spread needs two or more finite figures, got {values}")
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values), "least": min(values),
            "greatest": max(values)}


def parse_seeds(text):
    """Seeds as 2, 1-8 or 1,3,5."""
    seeds = []
    for part in text.split(","):
        match = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not match:
            raise ValueError(f"not a seed list: {text!r}")
        first, last = int(match[1]), int(match[2] or match[1])
        if first < 1 or last < first:
            raise ValueError(f"not a seed list: {text!r}")
        seeds += range(first, last + 1)
    return seeds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenvara.mismatch")
    parser.add_argument("what", choices=("offset", "duty"))
    parser.add_argument("--block", nargs="+", help=f"subcircuits or instances of pwcl_core such as xcp1, "
                        f"name:xm1,xm2 for some of their devices, {EVERY} for the whole sample or {NONE} for none")
    parser.add_argument("--seed", default="2", help="such as 2 or 1-8")
    parser.add_argument("--din", type=float, default=40)
    parser.add_argument("--starts", type=int, default=STARTS)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(spice.ROOT / "build/mismatch"))
    args = parser.parse_args(argv)
    try:
        seeds = parse_seeds(args.seed)
    except ValueError as error:
        parser.error(str(error))
    out = Path(args.out)
    if not args.block:
        args.block = [EVERY, *(OFFSET_BLOCKS if args.what == "offset" else DUTY_BLOCKS)]
    runs = [(block, seed) for block in args.block for seed in seeds]

    def one(run):
        block, seed = run
        label = re.sub(r"\W+", "_", block)
        folder = out / f"{args.what}-{label}-s{seed}"
        try:
            if args.what == "offset":
                figures = run_offset(block, seed, folder)
            else:
                figures = run_duty(block, seed, args.din, folder, args.starts)
        except (spice.SimulationError, measure.MeasureError, OSError) as error:
            print(f"{block} seed {seed}: {error}", flush=True)
            return None
        print(f"{block} seed {seed}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()), flush=True)
        return figures

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(one, runs))

    out.mkdir(parents=True, exist_ok=True)
    figure = "offset_pct" if args.what == "offset" else "duty_pct"
    with open(out / f"{args.what}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        names = sorted({name for figures in results if figures for name in figures})
        writer.writerow(["block", "seed", *names])
        for (block, seed), figures in zip(runs, results):
            writer.writerow([block, seed, *(f"{figures[name]:.6g}" if figures else "failed" for name in names)])

    status = 0 if all(results) else 1
    if args.what == "duty" and not all(figures["settled"] for figures in results if figures):
        status = 1
    for block in args.block:
        values = [figures[figure] for (name, _), figures in zip(runs, results) if name == block and figures]
        if len(values) >= 2:
            found = spread(values)
            print(f"{block}: {figure} mean {found['mean']:.3f}, sigma {found['sigma']:.3f}, "
                  f"{found['least']:.3f} to {found['greatest']:.3f} over {len(values)} seeds")
    return status


if __name__ == "__main__":
    sys.exit(main())
