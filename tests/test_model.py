# ============================================================================
# test_model.py    Known answers and failure paths of the model
# ============================================================================

import sys
from dataclasses import replace

import numpy as np
import pytest

from conftest import ROOT, load_script

sys.path.insert(0, str(ROOT / "model"))
model = load_script("pharb_model", "model/pharb_model.py")
bench = load_script("model_bench", "model/model_bench.py")

UNIT = 100e-9


def ideal(**changes):
    """Exact DAC of 100 nA units, equal mirrors and C*V/T = 20 uA = 200 units."""
    corner = model.Corner(
        name="ideal", i_base=model.BASE * UNIT,
        bit_weights=tuple(UNIT * 2 ** bit for bit in range(model.BITS)), i_half=UNIT / 2,
        ratio_out=(1.0, 1.0, 1.0, 1.0), ratio_rep=1.0, c_eff=10e-12, t_window=400e-9,
        c_mim=10e-12, v_ref=0.8, t_nominal=400e-9)
    return replace(corner, **changes)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("target, code", [(168.5, 100), (168.25, 100), (167.75, 99),
                                          (68.25, 0), (67.0, 0), (323.5, 255), (400.0, 255)])
def test_search_keeps_the_largest_code_not_above_the_target(target, code):
    found = model.search(lambda trial, bit: model.BASE + trial > target, ())
    assert int(found) == code == model.ideal_code(target)


def test_calibration_delivers_half_a_step_above_the_kept_trial():
    code, currents = model.calibrate(ideal())
    assert int(code) == 132
    assert currents == pytest.approx([200.5 * UNIT] * 4, rel=1e-12)


@pytest.mark.parametrize("side, code", [(-0.01, 99), (0.01, 100)])
def test_either_side_of_the_rounding_point(side, code):
    # C*V/T just below and just above the trial current of code 100
    corner = ideal(v_ref=(model.BASE + 100 + side) * UNIT * 400e-9 / 10e-12)
    found, currents = model.calibrate(corner)
    assert int(found) == code
    assert abs(currents[0] / corner.target - 1) <= 0.5 * UNIT / corner.target + 1e-12


@pytest.mark.parametrize("parameter", ["c_eff", "t_window", "v_ref", "ratio_rep", "ratio_out"])
def test_a_factor_of_two_in_a_parameter_moves_the_calibration(parameter):
    corner = ideal()
    value = getattr(corner, parameter)
    doubled = replace(corner, **{parameter: tuple(2 * one for one in value) if isinstance(value, tuple) else 2 * value})
    _, reference = model.calibrate(corner)
    _, moved = model.calibrate(doubled)
    assert np.max(bench.agreement(moved, reference, corner.target)) > 2.5


@pytest.mark.parametrize("parameter", ["i_base", "bit_weights"])
def test_a_factor_of_two_in_the_dac_moves_the_code(parameter):
    # The search absorbs the DAC's scale, so the code carries the error
    corner = ideal()
    value = getattr(corner, parameter)
    doubled = replace(corner, **{parameter: tuple(2 * one for one in value) if isinstance(value, tuple) else 2 * value})
    assert abs(int(model.calibrate(doubled)[0]) - int(model.calibrate(corner)[0])) >= 60


def test_offset_raises_the_comparison_level():
    # One code is 4 mV of VCAP here, so 40 mV of offset is 10 codes
    code, _ = model.calibrate(ideal(), offset=0.04)
    assert int(code) == 142


# ----------------------------------------------------------------------------
# Master settling
# ----------------------------------------------------------------------------

def test_the_unsettled_share_is_the_mean_of_the_exponential_over_the_charge():
    tau, t_reset, t_charge = 120e-9, 50e-9, 400e-9
    time = np.linspace(t_reset, t_reset + t_charge, 200001)
    assert float(model.unsettled_share(tau, t_reset, t_charge)) == pytest.approx(
        np.mean(np.exp(-time / tau)), rel=1e-4)
    assert float(model.unsettled_share(0.0, t_reset, t_charge)) == 0.0


def near_code_16(**changes):
    """C*V/T a quarter unit above the trial of code 16, reached after the
    bit-5 trial of code 32 is judged too high."""
    scale = (model.BASE + 16.25) / 200.0
    return ideal(c_eff=10e-12 * scale, c_mim=10e-12 * scale, **changes)


def test_a_slow_master_reads_high_after_a_step_down():
    assert int(model.calibrate(near_code_16())[0]) == 16
    # After the step from code 32 the bit-4 trial carries part of the 16
    # units that it left, far more than the quarter unit of margin
    assert int(model.calibrate(near_code_16(tau_down=100e-9))[0]) == 15
    assert int(model.calibrate(near_code_16(tau_up=100e-9))[0]) == 16


def test_the_first_trial_steps_from_the_reset_code(monkeypatch):
    # The pre-cycle keeps the reset code and the half element, so the bit-7
    # trial's step starts from there after the trial's own reset cycles
    currents = []
    voltage = model.trial_voltage
    monkeypatch.setattr(model, "trial_voltage",
                        lambda corner, current: currents.append(float(current)) or voltage(corner, current))
    corner = ideal(tau_up=100e-9)
    model.calibrate(corner)
    t_clock = corner.t_nominal / model.CHARGE_CYCLES
    start = model.dac_current(corner, model.RESET_CODE, half=True)
    trial = model.dac_current(corner, 128)
    share = model.unsettled_share(100e-9, model.reset_cycles(7) * t_clock, corner.t_nominal)
    assert len(currents) == model.BITS
    assert currents[0] == pytest.approx(trial + (start - trial) * share, rel=1e-12)


def test_the_fit_recovers_the_time_constant():
    share = float(model.unsettled_share(120e-9, 50e-9, 400e-9))
    assert bench.fit_tau(share, 50e-9, 400e-9) == pytest.approx(120e-9, rel=1e-6)


@pytest.mark.parametrize("share", [0.0, -0.1])
def test_a_settled_or_overshooting_trial_reads_as_settled(share):
    assert bench.fit_tau(share, 50e-9, 400e-9) == pytest.approx(1e-9)


def test_a_share_that_no_time_constant_gives_is_an_error():
    with pytest.raises(bench.BenchError, match="unsettled share"):
        bench.fit_tau(1.0, 50e-9, 400e-9)


# ----------------------------------------------------------------------------
# Bias reference
# ----------------------------------------------------------------------------

def test_the_reference_error_moves_the_code_and_not_the_current():
    # 3% of the 200-unit target is 6 codes, and the search must absorb it
    steady = model.draw_parts(ideal(), 2000, 5)
    spread = model.draw_parts(ideal(reference_sigma=0.03), 2000, 5)
    assert np.std(steady[0]) < 1.0
    assert np.std(spread[0]) > 5.0
    assert model.summary(100 * (spread[1] / ideal().target - 1))["worst_pct"] < 1.0


BIAS_NETLIST = """* two cells
.subckt pharb_core VDD VSS
XM1 A A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=8 mult=8
.ends pharb_core
.subckt pharb_bias VDD VSS VBN
XN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 m=36 mult=36
XP1 NG PG VDD VDD sky130_fd_pr__pfet_01v8
+ w=5 l=2 m=2 mult=2
XR1 NS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=18
CW1 NG VSS 20f
.ends pharb_bias
"""


def test_the_bias_transistors_are_read_from_the_netlist():
    devices = bench.bias_devices(BIAS_NETLIST)
    assert [(name, kit) for name, kit, _ in devices] == [("xn1", "sky130_fd_pr__nfet_01v8"),
                                                         ("xp1", "sky130_fd_pr__pfet_01v8")]
    assert [area for *_, area in devices] == pytest.approx([54e-12, 20e-12])


@pytest.mark.parametrize("old, new, message",
                         [("pfet_01v8\n", "pfet_01v8_hvt\n", "XP1: no threshold mismatch known"),
                          ("w=1.5", "w=1.5u", "XN1: w, l or mult is not a plain number"),
                          ("pharb_bias", "pharb_reference", "no pharb_bias")])
def test_a_bias_cell_that_cannot_be_read_is_an_error(old, new, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.bias_devices(BIAS_NETLIST.replace(old, new))


def test_the_reference_sigma_sums_every_device():
    # 10 and -20 per volt of threshold, over kit sigmas of AVT / 2 um and AVT / 4 um
    devices = [("xa", "sky130_fd_pr__nfet_01v8", 4e-12), ("xb", "sky130_fd_pr__pfet_01v8", 16e-12)]
    sigma, terms = bench.reference_spread(1e-6, [1.01e-6, 0.98e-6], devices)
    assert terms["xa"] == pytest.approx(10 * model.NFET_AVT / 2e-6)
    assert terms["xb"] == pytest.approx(-20 * model.PFET_AVT / 4e-6)
    assert sigma == pytest.approx(np.hypot(terms["xa"], terms["xb"]))


def test_a_missing_shifted_current_is_an_error():
    with pytest.raises(bench.BenchError, match="1 shifted currents for 2"):
        bench.reference_spread(1e-6, [1.01e-6], [("xa", "sky130_fd_pr__nfet_01v8", 4e-12)] * 2)


# ----------------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rows", [[[1.0, -6.0], [2.0, 0.0]], [[2.0, 0.0], [-6.0, 1.0]]])
def test_summary_takes_the_worst_in_either_order(rows):
    found = model.summary(rows)
    assert found["worst_pct"] == 6.0
    assert found["within_5_pct"] == 50.0


@pytest.mark.parametrize("model_currents, transistor_currents",
                         [([20.1e-6, 19.9e-6], [20.0e-6, 20.0e-6]),
                          ([20.0e-6, 20.0e-6], [20.1e-6, 19.9e-6])])
def test_agreement_counts_both_signs(model_currents, transistor_currents):
    assert bench.agreement(model_currents, transistor_currents, 20e-6) == pytest.approx([0.5, 0.5])


def test_parts_drawn_with_fixed_seed_repeat():
    corner = ideal(gm_id_dac=25.0, gm_id_mirror=15.0, noise=0.5e-3)
    first = model.yield_figures(corner, 500, 7)
    assert first == model.yield_figures(corner, 500, 7)
    assert 0 < first["sigma_pct"] < 2


# ----------------------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------------------

def test_a_missing_figure_is_an_error():
    with pytest.raises(bench.BenchError, match="c_eff was not printed"):
        bench.values("t_window = 4e-07\n", ["c_eff", "t_window"])


@pytest.mark.parametrize("text", ["c_eff = nan\n", "c_eff = failed\n", "c_eff = 1.2.3\n"])
def test_a_garbled_figure_is_an_error(text):
    with pytest.raises(bench.BenchError, match="c_eff printed as"):
        bench.values(text, ["c_eff"])


def test_a_series_keeps_every_value_in_order():
    text = "i_shifted = 1e-06\nother = 2\ni_shifted = 1.5e-06\n"
    assert bench.series(text, "i_shifted") == [1e-06, 1.5e-06]
    with pytest.raises(bench.BenchError, match="i_shifted printed as"):
        bench.series(text + "i_shifted = nan\n", "i_shifted")


def test_a_short_transfer_is_an_error(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("0 1e-5 0 1e-5\n1 1.01e-5 1 1.01e-5\n")
    with pytest.raises(bench.BenchError, match="expected 12 columns"):
        bench.columns(path, 6)


def test_a_transfer_without_every_code_is_an_error():
    with pytest.raises(bench.BenchError, match="has 100 codes"):
        bench.fit_transfer(np.linspace(1e-5, 2e-5, 100))


def test_the_fit_recovers_the_bit_weights():
    corner = ideal()
    currents = model.dac_current(corner, np.arange(256))
    base, weights = bench.fit_transfer(currents)
    assert base == pytest.approx(corner.i_base)
    assert weights == pytest.approx(corner.bit_weights)


def test_a_parameter_file_without_a_field_is_an_error(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"name": "tt"}')
    with pytest.raises(model.ModelError, match="is missing"):
        model.load_corner(path)
