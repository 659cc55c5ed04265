# ----------------------------------------------------------------------------
# test_netlist_to_spice.py    Gate-level netlist to SPICE conversion
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import netlist_to_spice as convert  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netlist"


def lines_of(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


@pytest.fixture
def verilog():
    return (CASES / "two_cells.v").read_text()


@pytest.fixture
def library():
    return (CASES / "cells.spice").read_text()


def test_pins_follow_the_library_order(verilog, library):
    lines = lines_of(convert.to_spice(verilog, library))
    assert lines[0] == ".subckt pair a b_1 b_0 y q VDD VSS"
    assert "xg1 n1 a b_1 VDD VSS sg13g2_nand2_1" in lines
    assert "xf1 q a n1 b_0 VDD VSS sg13g2_dfrbpq_1" in lines
    assert lines[-1] == ".ends pair"


def test_output_alias_is_tied(verilog, library):
    assert "rtie_y y n1 1" in convert.to_spice(verilog, library)


def test_bus_order_is_kept_highest_first(verilog, library):
    header = lines_of(convert.to_spice(verilog.replace("[1:0] b", "[0:1] b"), library))[0]
    assert header.split()[3:5] == ["b_0", "b_1"]


def test_swapped_library_order_moves_nets(verilog, library):
    swapped = library.replace("Y A B VDD VSS", "Y B A VDD VSS")
    assert "xg1 n1 b_1 a VDD VSS sg13g2_nand2_1" in convert.to_spice(verilog, swapped)


def test_wire_load_on_driven_nets_only(verilog, library):
    lines = lines_of(convert.to_spice(verilog, library, wire_load="5f"))
    loads = [line for line in lines if line.startswith("cwire_")]
    assert loads == ["cwire_n1 n1 VSS 5f", "cwire_q q VSS 5f"]
    assert lines[-1] == ".ends pair"


def test_no_wire_load_by_default(verilog, library):
    assert "cwire_" not in convert.to_spice(verilog, library)


def test_cell_load_on_nodes_inside_cells(verilog):
    library = (".subckt sg13g2_nand2_1 Y A B VDD VSS\n"
               "XN0 Y A stack VSS sg13_lv_nmos w=1u l=0.13u\n"
               "XN1 stack B VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
               "XP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
               ".ends\n"
               ".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n"
               ".ends\n")
    lines = lines_of(convert.to_spice(verilog, library, cell_load="1f"))
    assert [line for line in lines if line.startswith("ccell_")] == ["ccell_g1_stack xg1.stack VSS 1f"]


def test_command_line_rejects_a_bad_wire_load(tmp_path, library):
    (tmp_path / "cells.spice").write_text(library)
    (tmp_path / "pair.v").write_text((CASES / "two_cells.v").read_text())
    status = convert.main(["--wire-load", "5 fF", str(tmp_path / "pair.v"), str(tmp_path / "cells.spice"),
                           str(tmp_path / "out.spice")])
    assert status == 1
    assert not (tmp_path / "out.spice").exists()


def test_unknown_cell_fails(verilog, library):
    with pytest.raises(convert.NetlistError, match="not in the library"):
        convert.to_spice(verilog.replace("sg13g2_nand2_1", "sg13g2_nand9_1"), library)


def test_missing_pin_fails(verilog, library):
    with pytest.raises(convert.NetlistError, match="not connected"):
        convert.to_spice(verilog.replace("    .B(b[1]),\n", ""), library)


def test_constant_fails(verilog, library):
    with pytest.raises(convert.NetlistError, match="tie cells"):
        convert.to_spice(verilog.replace(".D(n1)", ".D(1'b0)"), library)


def test_garbled_module_fails(library):
    with pytest.raises(convert.NetlistError, match="one flat module"):
        convert.to_spice("module broken(a; endmodule", library)


def test_empty_library_fails(verilog):
    with pytest.raises(convert.NetlistError, match="no .subckt"):
        convert.to_spice(verilog, "* nothing here\n")


def test_command_line_reports_missing_file(tmp_path, library):
    (tmp_path / "cells.spice").write_text(library)
    status = convert.main([str(tmp_path / "absent.v"), str(tmp_path / "cells.spice"), str(tmp_path / "out.spice")])
    assert status == 1
    assert not (tmp_path / "out.spice").exists()
