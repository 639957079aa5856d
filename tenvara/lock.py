"""Cold-start lock time of tenvara_ctrl with the real-number models of the analog top, in Icarus."""

import argparse
import importlib.util
import math
import sys
from importlib.machinery import SourceFileLoader
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DIVIDERS = (8, 16)
BENCH = ROOT / "tests/logic/tenvara_lock_tb.sv"
PACKAGE = ROOT / "model/tenvara_model_pkg.sv"


def _logic_runner():
    loader = SourceFileLoader("tenvara_logic_runner", str(ROOT / "tools/logic"))
    module = importlib.util.module_from_spec(importlib.util.spec_from_loader(loader.name, loader))
    loader.exec_module(module)
    return module


logic = _logic_runner()


class LockError(logic.RunError):
    pass


class NoLock(LockError):
    """The cold start ran and the loop did not lock: cal_fail, no lock flag or a failed assertion."""

    def __init__(self, message, divider, log):
        super().__init__(message)
        self.divider, self.log = divider, log


def read_parameters(path):
    """The parameter file as a dict; a missing file, a garbled line or a repeated name raises LockError."""
    path = Path(path)
    if not path.is_file():
        raise LockError(f"no parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1])
            if not math.isfinite(value):
                raise ValueError
        except ValueError:
            raise LockError(f"{path} line {number} is not 'name value': {line.strip()}") from None
        if fields[0] in values:
            raise LockError(f"{path} names {fields[0]} twice")
        values[fields[0]] = value
    if not values:
        raise LockError(f"{path} holds no parameters")
    return values


def model_sources():
    # the package must come first, since every model imports it
    models = sorted(path for path in (ROOT / "model").glob("*.sv") if path != PACKAGE)
    if not PACKAGE.is_file() or not models:
        raise LockError("model sources missing")
    return [PACKAGE, *models, BENCH]


def lock_time_us(params_path, folder):
    """Worst lock time in us over N = 8 and 16, and each N's own, from one cold start each."""
    params_path = Path(params_path).resolve()
    read_parameters(params_path)
    folder = Path(folder).resolve()
    image = logic.compile_image("lock", [str(source) for source in model_sources()], folder)
    times = {}
    for divider in DIVIDERS:
        try:
            text = logic.simulate("lock", image, folder, [f"+params={params_path}", f"+ndiv={divider}"],
                                  log=f"lock_n{divider}.log")
            times[divider] = logic.figures(text, ["lock_us"], r"\d+\.\d+", float)["lock_us"]
        except logic.RunError as error:
            raise NoLock(f"N = {divider}: {error}", divider, folder / f"lock_n{divider}.log") from None
    return max(times.values()), times


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True, help="parameter file of the real-number models")
    parser.add_argument("--out", default=str(ROOT / "build/lock"), help="run folder")
    args = parser.parse_args()
    try:
        worst, times = lock_time_us(args.params, args.out)
    except logic.RunError as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1
    print(f"lock_us = {worst:.3f}")
    for divider, value in times.items():
        print(f"lock_us_n{divider} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
