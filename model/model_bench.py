#!/usr/bin/env python3
# ============================================================================
# model_bench.py    Model parameters from block runs, against transistors
# ============================================================================
"""Simulate the blocks at one corner, fit the model, run the transistor
calibration and print how far the two calibrated currents lie apart.

Run by signoff as the command of bench model, which sets SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and the corner's parameters.
"""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pharb_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
CELL_FILES = {f"pharb_{name}.spice" for name in
              ("bias", "core", "dac_switch", "outputs", "replica", "comparator")}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"^\s*\S+\s+failed!|unable to open", re.I | re.M)

# Input-referred noise is read in the thermal floor of the decision phase
NOISE_FREQUENCY = 1e8

# Every trial of the search follows one of two steps: after a bit judged too
# high the code steps down (bit k+1 off, bit k on), after a bit kept it steps
# up (bit k on). The master's settling is read from the bit-4 trial after
# each, as the two trials that the steered element's drain charge and the
# master's time constant move most near the codes that the corners select.
# With the outputs held, the master settles within the trial's own reset, so
# the trial is read with a one-cycle reset to leave a share that can be
# measured, and the model applies each trial's own reset to it.
SETTLE_BIT = 4
SETTLE_RESET_CYCLES = 1
BIT7_RESET_CYCLES = model.reset_cycles(7)

# The bias reference's error scales every DAC current alike. Its sigma is
# summed from each bias transistor's kit threshold mismatch times the DAC
# current's sensitivity to that threshold, read for a step of 1 mV. The
# resistors' mismatch is left out, as it adds less than 0.01% to the sum.
BIAS_CELL = "pharb_bias"
THRESHOLD_STEP = 1e-3
KIT_AVT = {"sky130_fd_pr__nfet_01v8": model.NFET_AVT, "sky130_fd_pr__pfet_01v8": model.PFET_AVT}

HEADER = os.environ.get("SIGNOFF_HEADER", "header.spice")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "cells.spice")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Running decks
# ----------------------------------------------------------------------------

def values(text, names):
    """The last value printed for each name; a name missing or not a number
    is an error."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1]] = match[2]
    result = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{name} was not printed")
        result[name] = number(name, found[name])
    return result


def number(name, text):
    """A printed value as a finite float."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} printed as {text!r}, not a number") from None
    if not np.isfinite(value):
        raise BenchError(f"{name} printed as {text}")
    return value


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / f"{name}.log").write_text(done.stdout)
    failure = FAILURE.search(done.stdout)
    if done.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit code {done.returncode}"
        raise BenchError(f"{name}.sp failed ({reason}); see {folder / (name + '.log')}")
    return done.stdout


def series(text, name):
    """Every value printed for name, in order."""
    return [number(name, match[1])
            for match in re.finditer(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)]


def template(name, **fields):
    text = (DECKS / f"{name}.sp").read_text()
    return Template(text).safe_substitute(root=ROOT, header=HEADER, netlist=NETLIST, **fields)


def adapted(bench, extra_lines=()):
    """A bench deck of the project with the corner's header and the cells
    of this run in place of its own includes."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            path = (ROOT / "benches" / match[1]).resolve()
            if path.name in CELL_FILES:
                continue
            line = f".include {path}"
        body.append(line)
    head = [lines[0], f".include {HEADER}", f".include {NETLIST}", *extra_lines]
    return "\n".join(head + body) + "\n"


def columns(path, count):
    """The scale and the value columns of a wrdata file (every second column)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise BenchError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected {2 * count} columns")
    return data[:, 0], data[:, 1::2]


# ----------------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------------

def fit_transfer(currents):
    """DAC base current and bit weights from the current of every code."""
    codes = np.arange(len(currents))
    if len(codes) != model.TOP + 1:
        raise BenchError(f"the DAC transfer has {len(codes)} codes, not {model.TOP + 1}")
    bits = (codes[:, None] >> np.arange(model.BITS)) & 1
    design = np.hstack([np.ones((len(codes), 1)), bits])
    solution, *_ = np.linalg.lstsq(design, currents, rcond=None)
    return float(solution[0]), tuple(float(weight) for weight in solution[1:])


def ratio(numerator, denominator):
    """Least-squares ratio through the origin."""
    return float(np.dot(numerator, denominator) / np.dot(denominator, denominator))


def fit_tau(share, t_reset, t_charge):
    """The time constant whose unsettled share after t_reset, averaged over
    t_charge, is share. A share at or below that of 1 ns reads as settled,
    1 ns, since a trial that overshoots has no exponential to fit. A share
    above that of 10 us is an error."""
    low, high = 1e-9, 1e-5
    bounds = model.unsettled_share(np.array([low, high]), t_reset, t_charge)
    if share <= bounds[0]:
        return low
    if share >= bounds[1]:
        raise BenchError(f"an unsettled share of {share:.4g} lies above that of a time "
                         f"constant of 10 us ({bounds[1]:.3g})")
    for _ in range(60):
        middle = np.sqrt(low * high)
        if model.unsettled_share(middle, t_reset, t_charge) < share:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def master_settling(folder, corner, code, cvcap_extra):
    """Effective tau_down and tau_up of the master, from the bit-4 trial
    above the bits 7 and 6 of code, settled, after a step down from bit 5 and
    after a step up from bit 4 clear."""
    above = code >> (SETTLE_BIT + 2) << (SETTLE_BIT + 2)
    trial = above | (1 << SETTLE_BIT)
    strobe = {}
    for name, previous in (("settle_ref", trial), ("settle_down", above | (1 << (SETTLE_BIT + 1))),
                           ("settle_up", above)):
        text = run(folder, name, template("replica", code=trial, code_prev=previous,
                                          reset_cycles=SETTLE_RESET_CYCLES,
                                          cvcap_extra=cvcap_extra))
        strobe[name] = (previous, values(text, ["v_strobe"])["v_strobe"])
    t_clock = corner.t_nominal / model.CHARGE_CYCLES
    t_reset, t_charge = SETTLE_RESET_CYCLES * t_clock, model.CHARGE_CYCLES * t_clock
    settled = float(model.dac_current(corner, trial))
    reference = strobe["settle_ref"][1]
    taus, shares = [], []
    for name in ("settle_down", "settle_up"):
        previous, v_strobe = strobe[name]
        step = float(model.dac_current(corner, previous)) / settled - 1.0
        shares.append((v_strobe / reference - 1.0) / step)
        try:
            taus.append(fit_tau(shares[-1], t_reset, t_charge))
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from None
    return taus, shares, trial


def bias_devices(text):
    """Name, kit model and gate area (m2, times the multiplier) of every
    transistor of the bias cell in a netlist. Sizes are read in um, the
    kit's scale."""
    text = re.sub(r"\n\+", " ", text)
    cell = re.search(rf"^\.subckt\s+{BIAS_CELL}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not cell:
        raise BenchError(f"the netlist holds no {BIAS_CELL}")
    devices = []
    for line in cell[0].splitlines()[1:]:
        words = line.split()
        kits = [word for word in words if word.startswith("sky130_fd_pr__") and "fet" in word]
        if not words or words[0][0] not in "xX" or not kits:
            continue
        if kits[0] not in KIT_AVT:
            raise BenchError(f"{words[0]}: no threshold mismatch known for {kits[0]}")
        size = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            area = float(size["w"]) * float(size["l"]) * float(size.get("mult", size.get("m", 1))) * 1e-12
        except (KeyError, ValueError):
            raise BenchError(f"{words[0]}: w, l or mult is not a plain number") from None
        devices.append((words[0].lower(), kits[0], area))
    if not devices:
        raise BenchError(f"{BIAS_CELL} holds no transistor")
    return devices


def reference_spread(i_dac, shifted, devices):
    """Relative sigma of the DAC current from the bias devices, and each
    device's own signed term."""
    if len(shifted) != len(devices):
        raise BenchError(f"{len(shifted)} shifted currents for {len(devices)} bias devices")
    terms = {}
    for (name, kit, area), current in zip(devices, shifted):
        sensitivity = (current / i_dac - 1.0) / THRESHOLD_STEP
        terms[name] = float(sensitivity * KIT_AVT[kit] / np.sqrt(area))
    return float(np.sqrt(sum(term ** 2 for term in terms.values()))), terms


def bias_reference(folder):
    netlist = Path(NETLIST) if Path(NETLIST).is_absolute() else folder / NETLIST
    try:
        devices = bias_devices(netlist.read_text())
    except OSError as error:
        raise BenchError(f"{netlist}: {error}") from None
    names = " ".join(f"{name}.m{kit}" for name, kit, _ in devices)
    text = run(folder, "reference", template("reference", devices=names, step=THRESHOLD_STEP))
    found = values(text, ["i_dac", "i_restored"])

    # A device left shifted would pass its step on to every later one
    if abs(found["i_restored"] / found["i_dac"] - 1.0) > 1e-4:
        raise BenchError(f"the DAC current ends at {found['i_restored']:.6g} A after the steps, "
                         f"not at its {found['i_dac']:.6g} A")
    return reference_spread(found["i_dac"], series(text, "i_shifted"), devices)


def comparator_figures(folder):
    """Comparator offset and decision time, and its input noise density."""
    text = run(folder, "comparator", adapted("comparator.sp"))
    offset = values(text, ["offset_mv", "tdec_ns"])
    run(folder, "noise", template("noise"))
    frequency, spectrum = columns(folder / "inoise.txt", 1)
    density = float(np.interp(np.log10(NOISE_FREQUENCY), np.log10(frequency), spectrum[:, 0]))
    return offset, density


def corner_parameters(folder, environment, cvcap_extra, comparator):
    """Model parameters of the corner. comparator is the future of
    comparator_figures, run beside the block runs."""
    vdd = float(environment["SIGNOFF_VDD"])
    v_ref = float(environment["SIGNOFF_VREF"])
    fclk = float(environment["SIGNOFF_FCLK"])

    # DAC transfer, mirror ratios, supply
    text = run(folder, "blocks", template("blocks", vdd=vdd, vdd_high=vdd + 0.05))
    found = values(text, ["half_on_a", "mid_a", "mid_high_a", "gm_id_dac", "gm_id_mirror", "c_mim"])
    _, table = columns(folder / "transfer.txt", 6)
    dac, outputs, replica_dc = table[:, 0], table[:, 1:5], table[:, 5]
    i_base, weights = fit_transfer(dac)

    corner = model.Corner(
        name=environment.get("SIGNOFF_CORNER", "?"),
        i_base=i_base, bit_weights=weights, i_half=found["half_on_a"] - dac[0],
        ratio_out=tuple(ratio(outputs[:, index], dac) for index in range(4)),
        ratio_rep=ratio(replica_dc, dac),
        c_eff=found["c_mim"], t_window=8.0 / fclk, c_mim=found["c_mim"], v_ref=v_ref,
        t_nominal=8.0 / fclk,
        supply_slope=(found["mid_high_a"] / found["mid_a"] - 1.0) / 0.05,
        gm_id_dac=found["gm_id_dac"], gm_id_mirror=found["gm_id_mirror"])

    # Bias reference
    reference_sigma, reference_terms = bias_reference(folder)

    # Effective capacitance and window, at the code that the kit's capacitor
    # alone would give
    code = int(model.calibrate(corner)[0])
    text = run(folder, "replica", template("replica", code=code, code_prev=code,
                                           reset_cycles=BIT7_RESET_CYCLES, cvcap_extra=cvcap_extra))
    found = values(text, ["c_eff", "t_window", "i_rep", "c_mim"])
    ratio_rep = found["i_rep"] / float(model.dac_current(corner, code))
    (tau_down, tau_up), shares, settle_code = master_settling(folder, corner, code, cvcap_extra)

    offset, density = comparator.result()
    bandwidth = 1.0 / (2.0 * offset["tdec_ns"] * 1e-9)

    return replace(
        corner, ratio_rep=ratio_rep, c_eff=found["c_eff"], t_window=found["t_window"],
        c_mim=found["c_mim"], offset=offset["offset_mv"] * 1e-3,
        noise=density * np.sqrt(bandwidth), tau_down=tau_down, tau_up=tau_up,
        reference_sigma=reference_sigma,
        extra={"code_probe": code, "ratio_rep_dc": ratio(replica_dc, dac),
               "noise_density": density, "tdec_ns": offset["tdec_ns"],
               "cvcap_extra": cvcap_extra, "settle_code": settle_code,
               "share_down": shares[0], "share_up": shares[1], "reference_terms": reference_terms})


def transistor_calibration(folder, cvcap_extra):
    extra = [f".param cvcap_extra = {cvcap_extra}",
             "CXTRA xtop.xa.vcap 0 {cvcap_extra + 1e-18}"]
    text = run(folder, "cal", adapted("cal.sp", extra))
    names = [f"i1_{output}" for output in model.OUTPUTS]
    found = values(text, names + ["code", "c_pf", "target_ua"])
    return np.array([found[name] for name in names]), found


def agreement(model_currents, transistor_currents, nominal):
    """Distance of the model's calibrated currents from the transistors', in
    percent of nominal, one an output."""
    return 100.0 * np.abs(np.asarray(model_currents) - np.asarray(transistor_currents)) / nominal


def main():
    environment = os.environ
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                               "SIGNOFF_VREF", "SIGNOFF_FCLK") if key not in environment]
    if missing:
        sys.exit(f"model_bench: {', '.join(missing)} not set; run it as the command of a signoff bench")
    folder = Path(environment["SIGNOFF_DIR"])

    cvcap_extra = float(environment.get("SIGNOFF_CVCAP_EXTRA", "0"))
    # The transistor calibration and the comparator run beside the block
    # runs, each ngspice on one thread, so the bench takes three cores for
    # about its first 20 s.
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            calibration = pool.submit(transistor_calibration, folder, cvcap_extra)
            comparator = pool.submit(comparator_figures, folder)
            corner = corner_parameters(folder, environment, cvcap_extra, comparator)
            code, currents = model.calibrate(corner)
            measured, found = calibration.result()
    except BenchError as error:
        sys.exit(f"model_bench: {error}")

    nominal = corner.target
    record = dict(vars(corner))
    record["model_code"] = int(code)
    record["transistor_code"] = found["code"]
    (folder / "parameters.json").write_text(json.dumps(record, indent=1, default=float) + "\n")

    for value in agreement(currents, measured, nominal):
        print(f"agree_pct = {value:.4f}")
    print(f"code_model = {int(code)}")
    print(f"code_transistor = {found['code']:.0f}")
    print(f"target_ua = {nominal * 1e6:.4f}")
    print(f"c_eff_pf = {corner.c_eff * 1e12:.4f}")
    print(f"c_mim_pf = {corner.c_mim * 1e12:.4f}")
    print(f"t_window_ns = {corner.t_window * 1e9:.3f}")
    print(f"ratio_rep = {corner.ratio_rep:.5f}")
    print(f"rep_mismatch_pct = {100 * (corner.ratio_rep / np.mean(corner.ratio_out) - 1):.4f}")
    print(f"i_unit_na = {corner.i_unit * 1e9:.4f}")
    print(f"offset_mv = {corner.offset * 1e3:.4f}")
    print(f"noise_mv = {corner.noise * 1e3:.4f}")
    print(f"supply_pct_per_v = {100 * corner.supply_slope:.4f}")
    print(f"gm_id_dac = {corner.gm_id_dac:.3f}")
    print(f"gm_id_mirror = {corner.gm_id_mirror:.3f}")
    print(f"tau_down_ns = {corner.tau_down * 1e9:.2f}")
    print(f"tau_up_ns = {corner.tau_up * 1e9:.2f}")
    print(f"share_down = {corner.extra['share_down']:.5f}")
    print(f"share_up = {corner.extra['share_up']:.5f}")
    print(f"reference_sigma_pct = {100 * corner.reference_sigma:.4f}")


if __name__ == "__main__":
    main()
