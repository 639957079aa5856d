import re
import shutil

import pytest

from tenvara import pins

CONTROLLER = """module tenvara_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fdiv,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic [1:0] band,
    output logic       lock
);
endmodule
"""

MODEL = """module tenvara_analog (
    input  real  vdd,
    input  real  vss,
    input  logic ref_clk,
    output logic clk_out,
    output logic fdiv,
    input  logic band1,
    input  logic band0
);
endmodule
"""

NETLIST = """* analog top
.subckt tenvara_analog vdd vss ref_clk clk_out
+ fdiv band1 band0
*.PININFO vdd:B vss:B ref_clk:I clk_out:O
*.PININFO fdiv:O band1:I band0:I
.ends tenvara_analog
"""


def write(folder, controller=CONTROLLER, model=MODEL, netlist=NETLIST):
    paths = {"controller": folder / "ctrl.sv", "model": folder / "analog.sv", "netlist": folder / "analog.spice"}
    for key, text in zip(paths, (controller, model, netlist)):
        paths[key].write_text(text)
    return paths


@pytest.fixture
def real(tmp_path):
    """Copies of the three real files, to be mutated."""
    paths = {"controller": tmp_path / "tenvara_ctrl.sv", "model": tmp_path / "tenvara_analog.sv",
             "netlist": tmp_path / "tenvara_analog.spice"}
    for key, source in (("controller", pins.CONTROLLER), ("model", pins.ANALOG_MODEL), ("netlist", pins.ANALOG_SPICE)):
        shutil.copy(source, paths[key])
    return paths


def mutate(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new))


def failure(paths):
    with pytest.raises(pins.PinError) as caught:
        pins.check(**paths)
    return str(caught.value)


def test_real_files_agree():
    pins.check()


def test_product_top_carries_the_external_pins():
    assert pins.product_problems() == []


def test_buses_split_into_bit_pins_msb_first(tmp_path):
    paths = write(tmp_path)
    ports = pins.sv_directions(paths["controller"], "tenvara_ctrl")
    assert [pin for pin in ports if pin.startswith("band")] == ["band1", "band0"]
    assert ports["rdata7"] == "O" and ports["addr0"] == "I"
    assert pins.sv_directions(paths["model"], "tenvara_analog")["vdd"] == "B"


def test_matching_lists_pass(tmp_path):
    assert pins.problems(**write(tmp_path)) == []


def test_spice_pins_follow_continuations_and_pininfo(tmp_path):
    paths = write(tmp_path)
    found = pins.spice_directions(paths["netlist"], "tenvara_analog")
    assert list(found) == ["vdd", "vss", "ref_clk", "clk_out", "fdiv", "band1", "band0"]
    assert found["fdiv"] == "O" and found["band0"] == "I"


def test_reach_code_runs_from_the_controller_to_both_analog_tops():
    names = ["reach3", "reach2", "reach1", "reach0"]
    ctrl = pins.sv_directions(pins.CONTROLLER, "tenvara_ctrl")
    analog = pins.sv_directions(pins.ANALOG_MODEL, "tenvara_analog")
    spice = pins.spice_directions(pins.ANALOG_SPICE, "tenvara_analog")
    assert [ctrl[name] for name in names] == ["O"] * 4
    assert [analog[name] for name in names] == ["I"] * 4
    assert [spice[name] for name in names] == ["I"] * 4
    assert [pin for pin in spice if pin.startswith("reach")] == names


# pin removed from one of the three

def test_pin_removed_from_controller_fails(real):
    mutate(real["controller"], "    input  logic       load_div2,\n", "")
    assert re.search(r"(?m)^load_div2: pin of tenvara_analog .* with no port on tenvara_ctrl", failure(real))


def test_pin_removed_from_model_fails(real):
    mutate(real["model"], "    output logic load_div2,\n", "")
    message = failure(real)
    assert re.search(r"(?m)^load_div2: input of tenvara_ctrl .* with no pin on tenvara_analog", message)
    assert re.search(r"(?m)^load_div2: pin of the \.subckt .* missing from tenvara_analog", message)


def test_pin_removed_from_subckt_line_alone_fails(real):
    mutate(real["netlist"], "fdiv load_div2 n4", "fdiv n4")
    assert "the .subckt pins and the *.PININFO names of tenvara_analog differ (.subckt alone: none; " \
           "*.PININFO alone: load_div2)" in failure(real)


def test_pin_removed_from_spice_fails(real):
    mutate(real["netlist"], "fdiv load_div2 n4", "fdiv n4")
    mutate(real["netlist"], " load_div2:O", "")
    assert re.search(r"(?m)^load_div2: pin of tenvara_analog .* missing from the \.subckt", failure(real))


def test_bus_bit_removed_from_controller_fails(real):
    mutate(real["controller"], "output logic [4:0] band,", "output logic [3:0] band,")
    assert re.search(r"(?m)^band4: pin of tenvara_analog .* with no port on tenvara_ctrl", failure(real))


@pytest.mark.parametrize("where, old", [("controller", "    input  logic       we,\n"),
                                        ("model", "    output logic clk_out,\n")])
def test_external_pin_removed_fails(real, where, old):
    mutate(real[where], old, "")
    name = re.search(r"(\w+),\n$", old).group(1)
    assert re.search(rf"(?m)^{name}: external pin of tenvara_\w+ missing", failure(real))


# direction flipped

def test_direction_flipped_in_controller_fails(real):
    mutate(real["controller"], "input  logic       fdiv,", "output logic       fdiv,")
    assert re.search(r"(?m)^fdiv: output of tenvara_ctrl .* and output of tenvara_analog", failure(real))


def test_direction_flipped_in_model_fails(real):
    mutate(real["model"], "output logic pwcl_hi,", "input  logic pwcl_hi,")
    message = failure(real)
    assert re.search(r"(?m)^pwcl_hi: input of tenvara_ctrl .* and input of tenvara_analog", message)
    assert re.search(r"(?m)^pwcl_hi: input in .* and output in ", message)


def test_direction_flipped_in_pininfo_fails(real):
    mutate(real["netlist"], "cp_en:I", "cp_en:O")
    assert re.search(r"(?m)^cp_en: input in .* and output in ", failure(real))


def test_common_input_driven_by_controller_fails(real):
    mutate(real["controller"], "input  logic       ref_clk,", "output logic       ref_clk,")
    assert re.search(r"(?m)^ref_clk: output of tenvara_ctrl .* must be an input", failure(real))


def test_supply_as_signal_fails(real):
    mutate(real["model"], "input  real  vss,", "input  logic vss,")
    assert re.search(r"(?m)^vss: input in .* and inout in ", failure(real))


def test_order_differs_fails(tmp_path):
    paths = write(tmp_path, model=MODEL.replace("    input  logic band1,\n    input  logic band0\n",
                                                "    input  logic band0,\n    input  logic band1\n"))
    assert "another order" in failure(paths)


# missing or garbled files

@pytest.mark.parametrize("where", ["controller", "model", "netlist"])
def test_missing_file_fails(real, where):
    real[where].unlink()
    with pytest.raises(pins.PinError, match="no file .*" + real[where].name):
        pins.check(**real)


def test_controller_without_header_fails(real):
    mutate(real["controller"], "module tenvara_ctrl (", "module tenvara_ctrl;")
    with pytest.raises(pins.PinError, match="no module header of tenvara_ctrl"):
        pins.check(**real)


def test_model_with_unparsed_port_fails(real):
    mutate(real["model"], "output logic fdiv,", "output logic [N-1:0] fdiv,")
    with pytest.raises(pins.PinError, match=r"unparsed port 'output logic \[N-1:0\] fdiv'"):
        pins.check(**real)


def test_garbled_text_fails(real):
    real["model"].write_text("\x00\x01 module tenvara_analog (input logic\n")
    with pytest.raises(pins.PinError, match="no module header of tenvara_analog"):
        pins.check(**real)


def test_netlist_without_subckt_fails(real):
    mutate(real["netlist"], ".subckt tenvara_analog", ".subckt tenvara_other")
    with pytest.raises(pins.PinError, match=r"no \.subckt line of tenvara_analog"):
        pins.check(**real)


def test_netlist_without_pininfo_fails(real):
    text = real["netlist"].read_text()
    real["netlist"].write_text("\n".join(line for line in text.split("\n") if not line.startswith("*.PININFO")))
    with pytest.raises(pins.PinError, match=r"no \*\.PININFO line"):
        pins.check(**real)


def test_pininfo_entry_without_direction_fails(real):
    mutate(real["netlist"], "fdiv:O", "fdiv")
    with pytest.raises(pins.PinError, match="unparsed \\*\\.PININFO entry 'fdiv'"):
        pins.check(**real)


def test_product_top_without_a_pin_fails(tmp_path):
    top = tmp_path / "tenvara_top.sv"
    shutil.copy(pins.PRODUCT, top)
    mutate(top, "    output logic       lock\n", "")
    mutate(top, "output logic       clk_out,", "output logic       clk_out")
    assert pins.product_problems(top=top) == [f"lock: external pin missing from tenvara_top in {top}"]


def test_reach_bit_removed_from_spice_fails(real):
    mutate(real["netlist"], "reach1 reach0 pwcl_hi", "reach1 pwcl_hi")
    mutate(real["netlist"], " reach0:I", "")
    assert re.search(r"(?m)^reach0: pin of tenvara_analog .* missing from the \.subckt", failure(real))
