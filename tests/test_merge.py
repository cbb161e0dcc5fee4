# ============================================================================
# test_merge.py    Tests of the extraction merge by schematic group
# ============================================================================

import pytest
from conftest import ROOT, load_script

CASES = ROOT / "tests" / "cases" / "merge"

merge_extracted = load_script("merge_extracted", "layout/merge_extracted.py")

MergeError = merge_extracted.MergeError


def merged_lines(tmp_path, extracted="extracted.spice", cell="tiny", schematic=CASES / "schematic.spice"):
    out = tmp_path / "merged.spice"
    status = merge_extracted.main(["--cell", cell,
                                   "--schematic", str(schematic),
                                   "--extracted", str(CASES / extracted),
                                   "--out", str(out)])
    assert status == 0
    return out.read_text().splitlines()


def device(lines, name):
    found = [line.split() for line in lines if line.split()[0] == name]
    assert len(found) == 1
    words = found[0]
    return words[1:5], dict(word.split("=") for word in words[6:])


# ============================================================================
# Known answer
# ============================================================================

def test_groups_take_the_schematic_names_and_counts(tmp_path):
    lines = merged_lines(tmp_path)
    nodes, values = device(lines, "XA")
    assert nodes == ["DA", "VBN", "VSS", "VSS"]
    assert values["m"] == values["mult"] == "3"
    _, values = device(lines, "XB")
    assert values["m"] == "1"
    nodes, values = device(lines, "XPS")
    assert nodes == ["MP", "VBP", "VDD", "VDD"]
    assert values["m"] == "2"


def test_unit_geometry_is_averaged(tmp_path):
    # One unit of XA is written with drain and source exchanged, so its
    # junctions are exchanged too and every unit gives ad = 1.2, as = 1.1.
    _, values = device(merged_lines(tmp_path), "XA")
    assert float(values["ad"]) == pytest.approx(1.2)
    assert float(values["as"]) == pytest.approx(1.1)
    assert float(values["w"]) == pytest.approx(4)


def test_geometry_is_the_mean_of_unequal_units(tmp_path):
    text = (CASES / "extracted.spice").read_text().replace(
        "X3 DB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16",
        "X3 DB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.0")
    extracted = tmp_path / "unequal.spice"
    extracted.write_text(text.replace(
        "X2 DA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2\n+ ad=1.2",
        "X2 DA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2\n+ ad=1.5"))
    out = tmp_path / "merged.spice"
    assert merge_extracted.main(["--cell", "tiny",
                                 "--schematic", str(CASES / "schematic.spice"),
                                 "--extracted", str(extracted),
                                 "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert float(device(lines, "XA")[1]["ad"]) == pytest.approx((1.2 + 1.2 + 1.5) / 3, rel=1e-5)
    assert float(device(lines, "XB")[1]["ad"]) == pytest.approx(1.0)


def test_inner_net_is_renamed_in_the_wiring(tmp_path):
    lines = merged_lines(tmp_path)
    assert "Cw1 MP VSS 1.5f" in lines
    assert "Cw0 DA VSS 2f" in lines
    assert "Cw2 DB VBN 0.5f" in lines


def test_sub_groups_of_one_output_stay_apart(tmp_path):
    lines = merged_lines(tmp_path, "split_extracted.spice", "split", CASES / "split_schematic.spice")
    assert lines[1] == ".subckt split VDD VBP DM DQ0 DQ1"
    for name, drain, units in (("XMAST", "DM", "4"), ("XQ0", "DQ0", "2"), ("XQ1", "DQ1", "2")):
        nodes, values = device(lines, name)
        assert nodes == [drain, "VBP", "VDD", "VDD"]
        assert values["m"] == values["mult"] == units
    assert device(lines, "XDUMP")[1]["m"] == "2"
    assert "Cw0 DQ0 DQ1 0.8f" in lines


def test_core_schematic_merges_back_by_group(tmp_path):
    # Every group of the core, drawn as its units with every second one
    # written source first, must come back as the schematic's devices.
    schematic = ROOT / "spice" / "pharb_core.spice"
    core = merge_extracted.read_subcircuit(schematic, "pharb_core")
    lines = [f".subckt pharb_core {' '.join(core.ports)}"]
    for wanted in core.devices:
        drain, gate, source, body = wanted.nodes
        for unit in range(round(wanted.values["m"])):
            nodes = (drain, gate, source, body) if unit % 2 == 0 else (source, gate, drain, body)
            lines.append(f"X{len(lines)} {' '.join(nodes)} {wanted.model} w={wanted.values['w']:g} l={wanted.values['l']:g}")
    lines += [".ends pharb_core", ""]
    extracted = tmp_path / "core.spice"
    extracted.write_text("\n".join(lines))

    out = tmp_path / "merged.spice"
    assert merge_extracted.main(["--schematic", str(schematic), "--extracted", str(extracted), "--out", str(out)]) == 0
    merged = out.read_text().splitlines()
    ports = merged[1].split()[2:]
    assert ports == core.ports
    drains = [f"D{output}{part}" for output in ("LNA", "MIX", "VCO", "BB") for part in range(4)]
    assert set(drains) <= set(ports)
    for wanted in core.devices:
        nodes, values = device(merged, wanted.name)
        assert nodes == wanted.nodes
        assert float(values["m"]) == wanted.values["m"]
    assert [device(merged, f"X{drain[1:]}")[1]["m"] for drain in drains] == ["24"] * 16


def test_capacitance_is_summed_over_distinct_nets():
    lines = ["Cw0 A B 2f", "Cw1 A A 5f", "Cw2 B C 1p"]
    assert merge_extracted.capacitance(lines) == pytest.approx(1.002e-12)


# ============================================================================
# Faulty input
# ============================================================================

@pytest.mark.parametrize("case, message", [
    ("wrong_drain.spice", "XA has 4 drawn units, and the schematic 3"),
    ("garbled_value.spice", "'1.5q' is not a number"),
    ("swapped_ports.spice", "the ports differ"),
    ("truncated.spice", "ends inside .subckt tiny"),
    ("absent.spice", "cannot read"),
])
def test_faulty_extraction_fails(tmp_path, capsys, case, message):
    status = merge_extracted.main(["--cell", "tiny",
                                   "--schematic", str(CASES / "schematic.spice"),
                                   "--extracted", str(CASES / case),
                                   "--out", str(tmp_path / "merged.spice")])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "merged.spice").exists()


def test_unit_on_a_sibling_drain_fails(tmp_path, capsys):
    # One unit of XQ1 is wired to the drain of XQ0
    status = merge_extracted.main(["--cell", "split",
                                   "--schematic", str(CASES / "split_schematic.spice"),
                                   "--extracted", str(CASES / "split_crossed.spice"),
                                   "--out", str(tmp_path / "merged.spice")])
    assert status == 1
    assert "XQ0 has 3 drawn units, and the schematic 2" in capsys.readouterr().err
    assert not (tmp_path / "merged.spice").exists()
