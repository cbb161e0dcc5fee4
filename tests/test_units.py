# ============================================================================
# test_units.py    Tests of the unit transistor characteriser
# ============================================================================

import math

import pytest
from conftest import ROOT, load_script

CASES = ROOT / "tests" / "cases" / "units"

characterise = load_script("characterise", "units/characterise.py")

Size = characterise.Size
SpiceOutputError = characterise.SpiceOutputError

KNOWN_NAMES = characterise.vector_names("nfet", 2)
KNOWN_ROWS = 9


# ============================================================================
# Synthetic devices
# ============================================================================

WIDTHS = (0.42, 0.5, 0.6, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0,
          4.0, 5.0, 6.0, 7.0, 8.0)
COUNTS = (1, 2, 4, 8)


def synthetic(law, length=1.0, reference_width=5.0):
    sizes = [Size(width, count, length) for width in WIDTHS for count in COUNTS]
    densities = [law(size.finger_width, size.fingers) for size in sizes]
    return sizes, densities, law(reference_width, 8)


def test_density_falling_at_narrow_width():
    # d = d0 (1 - 0.5 / w) is within 5 % of w = 5 um from w = 3.45 um up
    sizes, densities, reference = synthetic(
        lambda width, count: 1e-7 * (1 - 0.5 / width))
    unit = characterise.choose_unit(sizes, densities, reference)
    assert unit.size == Size(4.0, 1, 1.0)
    assert unit.error == pytest.approx((1 - 0.5 / 4) / 0.9 - 1)


def test_density_rising_at_narrow_width():
    # d = d0 (1 + 0.2 / w^2) is within 5 % of w = 5 um from w = 1.85 um up
    sizes, densities, reference = synthetic(
        lambda width, count: 1e-7 * (1 + 0.2 / width ** 2))
    unit = characterise.choose_unit(sizes, densities, reference)
    assert unit.size == Size(2.0, 1, 1.0)


def test_finger_groups_must_match():
    # single fingers pass from 1 um, but 8 narrow fingers sag by 10 %
    def law(width, count):
        sag = 0.10 if (count == 8 and width < 2.5) else 0.0
        return 1e-7 * (1 + 0.01 / width) * (1 - sag)

    sizes, densities, reference = synthetic(law)
    unit = characterise.choose_unit(sizes, densities, reference)
    assert unit.size == Size(2.5, 1, 1.0)


def test_area_orders_lengths():
    sizes = [Size(2.0, 1, 2.0), Size(3.0, 1, 1.0)]
    sizes += [Size(size.finger_width, count, size.length)
              for size in list(sizes) for count in (2, 4, 8)]
    unit = characterise.choose_unit(sizes, [1.0] * len(sizes), 1.0)
    assert unit.size == Size(3.0, 1, 1.0)


def test_no_unit_raises():
    sizes, densities, reference = synthetic(
        lambda width, count: 1e-7 * (1 + 1.0 / width))
    with pytest.raises(characterise.UnitChoiceError, match="within 5%"):
        characterise.choose_unit(sizes, densities, reference * 3)


# ============================================================================
# Known answer from ngspice output
# ============================================================================

def test_known_density():
    # x0 is 4 um as 2 fingers, x1 is 2 um as 2 fingers, both L = 1 um.
    # 50 nA/um on x0 lies between its 0.50 V row (146.73 nA / 4 um) and
    # its 0.55 V row (465.31 nA / 4 um), so by log interpolation
    # vgs = 0.5134 V, where x1 gives 73.39 nA and 226.60 nA over 2 um,
    # that is 49.66 nA/um.
    data = characterise.read_wrdata(CASES / "known_nfet_l1.dat",
                                    KNOWN_NAMES, KNOWN_ROWS)
    sizes = [Size(2.0, 2, 1.0), Size(1.0, 2, 1.0)]
    vgs, reference, densities = characterise.densities_at_bias(
        data, sizes, 50e-9)
    assert vgs == pytest.approx(0.5134, abs=1e-3)
    assert reference == pytest.approx(50e-9, rel=0.01)
    assert densities[0] == pytest.approx(49.66e-9, rel=0.01)


def test_junction_geometry():
    geometry = characterise.junction_geometry(1.0, 2)
    assert geometry["ad"] == pytest.approx(0.29)
    assert geometry["as"] == pytest.approx(0.58)
    assert geometry["pd"] == pytest.approx(2.58)
    assert geometry["ps"] == pytest.approx(5.16)


# ============================================================================
# Faulty ngspice output
# ============================================================================

@pytest.mark.parametrize("name, message", [
    ("truncated_rows.dat", "5 data rows, expected 9"),
    ("truncated_line.dat", "last line is cut"),
    ("garbled_text.dat", "line 5: non-numeric field '1.1613#005e-08'"),
    ("garbled_nan.dat", "line 8: NaN"),
    ("garbled_columns.dat", "line 4: 6 columns, expected 7"),
])
def test_faulty_output_raises(name, message):
    with pytest.raises(SpiceOutputError) as error:
        characterise.read_wrdata(CASES / name, KNOWN_NAMES, KNOWN_ROWS)
    assert name in str(error.value)
    assert message in str(error.value)


def test_missing_output_raises():
    with pytest.raises(SpiceOutputError, match="cannot read"):
        characterise.read_wrdata(CASES / "absent.dat", KNOWN_NAMES, KNOWN_ROWS)


def test_wrong_header_raises():
    with pytest.raises(SpiceOutputError, match="header"):
        characterise.read_wrdata(CASES / "known_nfet_l1.dat",
                                 characterise.vector_names("pfet", 2),
                                 KNOWN_ROWS)


# ============================================================================
# Kit location
# ============================================================================

def test_known_deck_reproduces_its_output(tmp_path):
    # The known-answer deck names the kit through $PDK_ROOT, so running it
    # again on this machine must give the committed rows.
    deck = tmp_path / "known_nfet_l1.cir"
    deck.write_text((CASES / "known_nfet_l1.cir").read_text())
    characterise.run_ngspice(deck, tmp_path / "known.log")
    fresh = characterise.read_wrdata(tmp_path / "known_nfet_l1.dat",
                                     KNOWN_NAMES, KNOWN_ROWS)
    committed = characterise.read_wrdata(CASES / "known_nfet_l1.dat",
                                         KNOWN_NAMES, KNOWN_ROWS)
    assert fresh.keys() == committed.keys()
    for name in committed:
        assert fresh[name] == pytest.approx(committed[name], rel=1e-6)


def test_unset_kit_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        characterise.check_kit()


def test_wrong_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="no model library"):
        characterise.check_kit()
