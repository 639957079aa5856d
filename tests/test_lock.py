import re
import subprocess
import sys
from pathlib import Path

import pytest

from tenvara import lock

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests/cases/model_tt.txt"


def edited(tmp_path, change):
    """The typical file with each line passed through change."""
    lines = [change(line) for line in TYPICAL.read_text().splitlines()]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(line for line in lines if line is not None) + "\n")
    return path


def run_cli(params, folder):
    command = [sys.executable, "-m", "tenvara.lock", "--params", str(params), "--out", str(folder)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def log_figure(folder, divider, name):
    text = (Path(folder) / f"lock_n{divider}.log").read_text()
    return float(re.search(rf"(?m)^{name} = (\S+)$", text).group(1))


def test_typical_locks_inside_the_sequence(tmp_path):
    done = run_cli(TYPICAL, tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["lock_us", "lock_us_n8", "lock_us_n16"]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values[0] == max(values[1:])

    # the lock flag needs the whole sequence of steps, about 22.5 us
    assert 20.0 < values[0] < 25.0
    for divider in (8, 16):
        assert log_figure(tmp_path, divider, "n") == divider


def test_weak_pump_lock_time_set_by_the_phase(tmp_path):
    # a tenth of the pump current leaves the phase error outside 1 % of the period after the flag
    def weaken(line):
        name = line.split(" ")[0]
        return f"{name} 0.2" if name in ("cp_up_unit_ua", "cp_dn_unit_ua") else line

    worst, times = lock.lock_time_us(edited(tmp_path, weaken), tmp_path)
    for divider, value in times.items():
        flag = log_figure(tmp_path, divider, "flag_us")
        phase = log_figure(tmp_path, divider, "phase_us")
        assert phase > flag
        assert value == pytest.approx(phase, abs=1e-3)
    assert worst == max(times.values())


def test_missing_file_fails(tmp_path):
    done = run_cli(tmp_path / "none.txt", tmp_path)
    assert done.returncode == 1
    assert "no parameter file" in done.stderr
    assert "lock_us" not in done.stdout


@pytest.mark.parametrize("change, message", [
    (lambda line: "lf_r_ohm eight" if line.startswith("lf_r_ohm ") else line, "is not 'name value'"),
    (lambda line: "lf_r_ohm 7998 ohm" if line.startswith("lf_r_ohm ") else line, "is not 'name value'"),
    (lambda line: "lf_r_ohm nan" if line.startswith("lf_r_ohm ") else line, "is not 'name value'"),
    (lambda line: line + "\nf_b3_50 1" if line.startswith("f_b3_50 ") else line, "names f_b3_50 twice"),
    (lambda line: None if line.startswith("f_b17_70 ") else line, "holds 0 lines for f_b17_70"),
])
def test_garbled_file_fails(tmp_path, change, message):
    done = run_cli(edited(tmp_path, change), tmp_path)
    assert done.returncode == 1
    assert message in done.stderr
    assert "lock_us" not in done.stdout


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# nothing\n\n")
    with pytest.raises(lock.LockError, match="holds no parameters"):
        lock.read_parameters(path)


def test_unreachable_bands_report_cal_fail(tmp_path):
    # every band at 0.3 times its frequency, so band 31 at 0.7 VDD stays below 400 MHz
    def slow(line):
        name = line.split(" ")[0]
        return f"{name} {float(line.split()[1]) * 0.3:.2f}" if name.startswith("f_b") else line

    done = run_cli(edited(tmp_path, slow), tmp_path)
    assert done.returncode == 1
    assert "cal_fail" in done.stderr
    assert "no lock" in done.stderr
    assert "lock_us" not in done.stdout


@pytest.mark.parametrize("first, second", [(21.5, 24.25), (24.25, 21.5)])
def test_worst_of_the_dividers(tmp_path, monkeypatch, first, second):
    texts = iter([f"lock_us = {first:.3f}\n", f"lock_us = {second:.3f}\n"])
    monkeypatch.setattr(lock.logic, "compile_image", lambda name, sources, folder: folder / "lock.vvp")
    monkeypatch.setattr(lock.logic, "simulate", lambda *args, **options: next(texts))
    worst, times = lock.lock_time_us(TYPICAL, tmp_path)
    assert times == {8: first, 16: second}
    assert worst == 24.25


def test_garbled_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lock.logic, "compile_image", lambda name, sources, folder: folder / "lock.vvp")
    monkeypatch.setattr(lock.logic, "simulate", lambda *args, **options: "lock_us = -3\n")
    with pytest.raises(lock.LockError, match="unreadable line"):
        lock.lock_time_us(TYPICAL, tmp_path)


@pytest.mark.parametrize("name, value, message", [
    ("vdd", "1.30", "supply 1.300 V outside 1.14 to 1.26 V"),
    ("div_fmax_mhz", "900", "div: input period"),
    ("ring_duty_pct", "38", "pwcl_core: input duty"),
])
def test_model_assertion_fails_the_run(tmp_path, name, value, message):
    done = run_cli(edited(tmp_path, lambda line: f"{name} {value}" if line.startswith(f"{name} ") else line),
                   tmp_path)
    assert done.returncode == 1
    assert "model assertions failed" in done.stderr
    logs = "".join(path.read_text() for path in tmp_path.glob("lock_n*.log"))
    assert message in logs


@pytest.mark.parametrize("value", ["10", "30"])
def test_split_tail_off_its_charge_fails_the_run(tmp_path, value):
    done = run_cli(edited(tmp_path, lambda line: f"bias_i_cs_ua {value}" if line.startswith("bias_i_cs_ua ") else line),
                   tmp_path)
    assert done.returncode == 1
    assert "model assertions failed" in done.stderr
    assert "pwcl_core: ib_cs" in (tmp_path / "lock_n8.log").read_text()


def top_with(tmp_path, monkeypatch, old, new):
    """The model sources with tenvara_top.sv replaced by a copy in which old is replaced by new."""
    top = tmp_path / "tenvara_top.sv"
    text = (ROOT / "model/tenvara_top.sv").read_text()
    assert text.count(old) == 1
    top.write_text(text.replace(old, new))
    sources = lock.model_sources()
    monkeypatch.setattr(lock, "model_sources", lambda: [top if path.name == top.name else path for path in sources])


def test_reach_bits_reversed_fail_at_n16(tmp_path, monkeypatch):
    # code 8 arrives as 1, so i_cs is 22.5 uA at 1 GHz
    wired = "".join(f"        .reach{bit}(reach[{bit}]),\n" for bit in (3, 2, 1, 0))
    reversed_bits = "".join(f"        .reach{bit}(reach[{3 - bit}]),\n" for bit in (3, 2, 1, 0))
    top_with(tmp_path, monkeypatch, wired, reversed_bits)
    with pytest.raises(lock.NoLock) as caught:
        lock.lock_time_us(TYPICAL, tmp_path)
    assert caught.value.divider == 16
    assert "pwcl_core: ib_cs 22.50 uA" in caught.value.log.read_text()


def test_reach_pin_left_open_fails(tmp_path, monkeypatch):
    top_with(tmp_path, monkeypatch, ".reach3(reach[3]),", ".reach3(),")
    with pytest.raises(lock.NoLock) as caught:
        lock.lock_time_us(TYPICAL, tmp_path)
    assert "bias: reach code z000 unknown while enabled" in caught.value.log.read_text()
