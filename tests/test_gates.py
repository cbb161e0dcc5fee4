# ============================================================================
# test_gates.py    XSPICE netlist of the synthesised trim logic
# ============================================================================

import pytest

from conftest import ROOT, load_script

gates = load_script("gates_to_spice", "rtl/gates_to_spice.py")
CASES = ROOT / "tests" / "cases" / "gates"


def test_flops_get_their_reset_edge_and_value():
    lines = gates.spice(gates.load(CASES / "small.json"))
    assert "ag0 [cal_en cmp] n20 pharb_and" in lines
    assert "an1 n20 n21 pharb_inv" in lines
    # Active-low reset inverted once, to reset for value 0 and to set for 1
    assert lines.count("ainv_rst_n rst_n rst_n_b pharb_inv") == 1
    assert "af2 n21 clk null rst_n_b code0 null pharb_dff" in lines
    assert "af3 n20 clk rst_n_b null half null pharb_dff" in lines
    # Falling-edge flop clocked from the inverted clock
    assert "af4 n20 clk_b null rst_n_b strobe null pharb_dff" in lines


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
