# ============================================================================
# test_gates.py    XSPICE netlist of the synthesised trim logic
# ============================================================================

import pytest

from conftest import ROOT, load_script

gates = load_script("gates_to_spice", "rtl/gates_to_spice.py")
CASES = ROOT / "tests" / "cases" / "gates"


def test_flops_get_their_reset_edge_and_value():
    lines = gates.spice(gates.load(CASES / "small.json"))
    assert "ag0 [cal_en cmp] n50 pharb_and" in lines
    assert "an1 n50 n51 pharb_inv" in lines
    # Active-low reset inverted once, to reset for value 0 and to set for 1
    assert lines.count("ainv_rst_n rst_n rst_n_b pharb_inv") == 1
    assert "af2 n51 clk null rst_n_b code0 null pharb_dff" in lines
    assert "af3 n50 clk rst_n_b null half null pharb_dff" in lines
    # Falling-edge flop clocked from the inverted clock
    assert "af4 n50 clk_b null rst_n_b strobe null pharb_dff" in lines


def test_latches_get_their_enable_level():
    lines = gates.spice(gates.load(CASES / "small.json"))
    assert "ainv_n50 n50 n50_b pharb_inv" in lines
    assert "al5 en0 n50_b null null sub0 null pharb_lat" in lines
    assert "al9 ratio1 done null null sub1 null pharb_lat" in lines


def test_the_clock_gate_shares_the_inverted_clock():
    lines = gates.spice(gates.load(CASES / "small.json"))
    assert lines.count("ainv_clk clk clk_b pharb_inv") == 1
    assert "al6 ratio0 clk_b null null n52 null pharb_lat" in lines
    assert "ag7 [clk n52] n53 pharb_and" in lines
    assert "af8 n50 n53 null rst_n_b done null pharb_dff" in lines


def test_port_order_of_the_logic_subcircuit():
    inputs = ["clk", "rst_n", "cal_en", "cmp", "en0", "en1", "en2", "en3"] + [f"ratio{bit}" for bit in range(8)]
    outputs = [f"code{bit}" for bit in range(7, -1, -1)] + ["half", "cap_rst", "rep_en", "strobe", "done", "hold"]
    assert gates.PORTS == inputs + outputs + [f"sub{bit}" for bit in range(16)]


def test_a_cell_without_a_model_is_an_error():
    with pytest.raises(gates.NetlistError, match=r"type \$_MUX_ has no XSPICE model"):
        gates.spice(gates.load(CASES / "unknown_cell.json"))


def test_a_missing_port_is_an_error():
    with pytest.raises(gates.NetlistError, match="not those of pharb_trim_logic"):
        gates.spice(gates.load(CASES / "missing_port.json"))


def test_a_file_that_is_not_a_netlist_is_an_error(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"modules": {}}')
    with pytest.raises(gates.NetlistError, match="not a Yosys netlist"):
        gates.load(path)
