# ============================================================================
# test_schedule.py    Search schedule read from the trim RTL
# ============================================================================

import re
import subprocess
import sys

import pytest

from conftest import ROOT, load_script

model = load_script("pharb_model", "model/pharb_model.py")

RTL = (ROOT / "rtl" / "pharb_trim.sv").read_text()


def schedule(old=None, new=""):
    assert old is None or old in RTL, f"{old!r} is not in the RTL"
    return model.rtl_schedule(RTL if old is None else RTL.replace(old, new))


# ----------------------------------------------------------------------------
# Parse
# ----------------------------------------------------------------------------

def test_the_rtl_gives_the_current_schedule():
    assert model.read_schedule() == (67, (4, 4, 3, 2, 2, 2, 2, 2))
    assert (model.RESET_CODE, model.RESET_CYCLES) == model.read_schedule()
    assert [model.reset_cycles(bit) for bit in range(model.BITS)] == [2, 2, 2, 2, 2, 3, 4, 4]


def test_done_follows_the_pre_cycle_and_the_trials():
    # 2 synchroniser edges, 1 pre-cycle, 21 reset, 64 charge and 8 compare cycles
    assert model.done_edge() == 96


def test_a_longer_chain_is_read_branch_by_branch():
    chain = "else if (trial[4])        first_charge = 4'd2;\n    else                      first_charge = 4'd1;"
    assert schedule("else                      first_charge = 4'd2;", chain)[1] == (4, 4, 3, 2, 1, 1, 1, 1)


@pytest.mark.parametrize("literal, code", [("8'd67", 67), ("8'h43", 67), ("8'b0100_0011", 67), ("67", 67), ("8'd255", 255)])
def test_every_literal_form_of_the_reset_code(literal, code):
    assert schedule("8'd67", literal)[0] == code


def test_a_branch_moved_to_another_bit_moves_its_cycles():
    assert schedule("trial[5]", "trial[3]")[1] == (4, 4, 2, 2, 3, 2, 2, 2)


def test_a_comment_is_not_read():
    commented = "parameter logic [7:0] RESET_CODE = 8'd67 // was 8'd60"
    assert schedule("parameter logic [7:0] RESET_CODE = 8'd67", commented)[0] == 67


# ----------------------------------------------------------------------------
# Garbled or missing parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("parameter logic [7:0] RESET_CODE = 8'd67", "parameter logic [7:0] START_CODE = 8'd67", "expected one parameter RESET_CODE, found 0"),
    ("8'd67", "8'dx7", "is not a code"),
    ("8'd67", "8'd256", "is not a code"),
    ("8'd67", "4'd67", "is not a code"),
    ("first_charge = 4'd3", "first_charge = 4'dq", "is not a count of cycles"),
    ("first_charge = 4'd3", "first_charge = 4'd0", "is not a count of cycles"),
    ("trial[5]", "trial[5] && cmp", "is not a test of trial bits"),
    ("trial[5]", "trial[9]", "tests a trial bit above 7"),
    ("    else                      first_charge = 4'd2;\n", "", "end without an else"),
    ("if (trial[7] || trial[6]) first_charge = 4'd4;", "if (trial[7] || trial[6]) begin first_charge = 4'd4; end",
     "not a plain if-else chain"),
    ("else if (trial[5])        first_charge = 4'd3;", "else if (trial[5])        first_charge <= 4'd3;",
     "not a plain if-else chain"),
    ("always_comb begin\n    if (trial[7]", "always @* begin\n    if (trial[7]", "found 0"),
])
def test_a_garbled_or_missing_parameter_is_an_error(old, new, message):
    with pytest.raises(model.ModelError, match=message):
        schedule(old, new)


def test_a_missing_rtl_file_is_an_error(tmp_path):
    with pytest.raises(model.ModelError, match="No such file"):
        model.read_schedule(tmp_path / "pharb_trim.sv")


# ----------------------------------------------------------------------------
# Copies of the schedule elsewhere
# ----------------------------------------------------------------------------

def test_the_benches_typical_code_is_the_reset_code():
    found = re.findall(r"(?im)^\.param\s+code_typical\s*=\s*(\S+)", (ROOT / "benches" / "common.spice").read_text())
    assert found == [str(model.RESET_CODE)]


def test_the_logic_testbench_holds_the_rtl_schedule():
    text = (ROOT / "benches" / "logic" / "pharb_trim_tb.cpp").read_text()

    def constant(name):
        return re.findall(rf"constexpr\s+int\s+{name}\s*=\s*(\d+)\s*;", text)

    cycles = re.findall(r"constexpr\s+int\s+RESET_CYCLES\s*\[\s*\w+\s*\]\s*=\s*\{([^}]*)\}", text)
    assert constant("RESET_CODE") == [str(model.RESET_CODE)]
    assert constant("SYNC_EDGES") == [str(model.SYNC_EDGES)]
    assert constant("PRE_CYCLES") == [str(model.PRE_CYCLES)]
    assert constant("DONE_EDGE") == [str(model.done_edge())]
    assert len(cycles) == 1
    # Bit 0 first in the testbench
    assert tuple(int(word) for word in cycles[0].split(",")) == model.RESET_CYCLES[::-1]


def test_the_vector_file_begins_with_the_schedule(tmp_path):
    path = tmp_path / "vectors.txt"
    subprocess.run([sys.executable, str(ROOT / "model" / "pharb_model.py"), "vectors", "--out", str(path)],
                   check=True, capture_output=True)
    lines = path.read_text().splitlines()
    assert lines[0] == "# reset_code 67 pre_cycles 1 reset_cycles 4 4 3 2 2 2 2 2 done_edge 96"
    assert len(lines) == 1 + 2 * 256 + 2
