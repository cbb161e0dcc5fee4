#!/usr/bin/env python3
# ============================================================================
# pharb_model.py    Behavioural model of the PHARB calibration
# ============================================================================
"""Calibration of PHARB as equations, with parameters from block simulations.

A trial of code k charges the calibration capacitor with the replica current

    I_rep(k) = r_rep * I_dac(k),   I_dac(k) = I_0 + sum of the set bits' weights

for the window t_w, and the comparator reports the trial too high when

    I_rep(k) * t_w / C_eff > V_REF + V_os + v_n.

The search keeps the largest code whose trial is not too high and then adds
the half element, so output i delivers r_i * (I_dac(k) + I_h). The design
values are I_0 = 68 I_u, a weight of 2^b I_u for bit b and I_h = I_u / 2.

A search starts with one cycle in which the outputs' hold switches open and
the code stays as it was, so the master enters the first trial from the
reset code with the half element on. The master does not settle at once.
The code steps as a trial's reset begins, and the master's current I_m
relaxes towards I_dac(k) with time constant tau (tau_down towards a lower
current, tau_up towards a higher), so a trial reset for t_r and charged for
t_c carries on average

    I_dac(k) + (I_m - I_dac(k)) * (tau / t_c) * exp(-t_r / tau) * (1 - exp(-t_c / tau))

in place of I_dac(k), and I_m moves on through the compare cycle before the
next step.
"""

import argparse
import json
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

BASE = 68
BITS = 8
TOP = 2 ** BITS - 1
OUTPUTS = ("lna", "mix", "vco", "bb")

# Unit devices and their group sizes (spice/pharb_core.spice)
NFET_AVT = 3.356e-3 * 1e-6   # V m, kit threshold mismatch of nfet_01v8
PFET_AVT = 5.856e-3 * 1e-6   # V m, kit threshold mismatch of pfet_01v8
NFET_AREA = 4e-6 * 2e-6      # m2, DAC unit
PFET_AREA = 5e-6 * 2e-6      # m2, mirror unit
ELEMENT_UNITS = 8
MIRROR_UNITS = 48
DIODE_UNITS = 592
HALF_UNITS = 4

# Comparator pair (spice/pharb_comparator.spice)
PAIR_AREA = 32e-6 * 1e-6

# Cycles of the search
SYNC_EDGES = 2       # CAL_EN's first sampling edge to the start edge
PRE_CYCLES = 1       # code held while the hold switches open
CHARGE_CYCLES = 8
COMPARE_CYCLES = 1

TRIM_RTL = Path(__file__).resolve().parents[1] / "rtl" / "pharb_trim.sv"


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Search schedule from the RTL
# ----------------------------------------------------------------------------

RESET_CODE_PARAMETER = re.compile(r"\bparameter\b[^;)]*?\bRESET_CODE\s*=\s*([^,;)\s]+)")
COMBINATIONAL = re.compile(r"\balways_comb\s+begin\b(.*?)\bend\b", re.S)
CHARGE_CHOICE = re.compile(r"(?:\belse\s+)?(?:\bif\s*\(([^)]*)\)\s*)?\bfirst_charge\s*=\s*([^;\s]+)\s*;")
TRIAL_BIT = re.compile(r"\s*trial\s*\[\s*(\d+)\s*\]\s*")


def verilog_number(text):
    """Value of a plain or based Verilog literal (67, 8'd67, 8'h43); None if
    the text is neither."""
    match = re.fullmatch(r"(?:(\d+)?'([dDhHbBoO]))?([0-9a-fA-F_]+)", text.strip())
    if not match:
        return None
    radix = {"d": 10, "h": 16, "b": 2, "o": 8}[(match[2] or "d").lower()]
    try:
        value = int(match[3].replace("_", ""), radix)
    except ValueError:
        return None
    if match[1] and value >= 2 ** int(match[1]):
        return None
    return value


def rtl_schedule(text, source=TRIM_RTL.name):
    """RESET_CODE and the reset cycles of the trials of bits 7 to 0, read
    from the trim RTL. Anything the parse does not recognise is an error."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    found = RESET_CODE_PARAMETER.findall(text)
    if len(found) != 1:
        raise ModelError(f"{source}: expected one parameter RESET_CODE, found {len(found)}")
    reset_code = verilog_number(found[0])
    if reset_code is None or reset_code > TOP:
        raise ModelError(f"{source}: RESET_CODE = {found[0]} is not a code from 0 to {TOP}")

    # The reset cycles sit in an if-else chain on first_charge, one trial bit
    # or several a branch, and a bit in no branch takes the final else. A
    # block holding anything else is refused rather than read in part.
    blocks = [body for body in COMBINATIONAL.findall(text) if re.search(r"\bfirst_charge\s*=", body)]
    if len(blocks) != 1:
        raise ModelError(f"{source}: expected one always_comb block setting first_charge, found {len(blocks)}")
    if CHARGE_CHOICE.sub("", blocks[0]).strip():
        raise ModelError(f"{source}: the always_comb block on first_charge is not a plain if-else chain")
    cycles = {}
    default = None
    for condition, value in CHARGE_CHOICE.findall(blocks[0]):
        number = verilog_number(value)
        if not number:
            raise ModelError(f"{source}: first_charge = {value} is not a count of cycles")
        if default is not None:
            raise ModelError(f"{source}: a branch on first_charge follows its final else")
        if not condition:
            default = number
            continue
        terms = condition.split("||")
        bits = [TRIAL_BIT.fullmatch(term) for term in terms]
        if not all(bits):
            raise ModelError(f"{source}: first_charge branch ({condition.strip()}) is not a test of trial bits")
        for bit in bits:
            cycles.setdefault(int(bit[1]), number)
    if default is None:
        raise ModelError(f"{source}: the branches on first_charge end without an else")
    if any(bit >= BITS for bit in cycles):
        raise ModelError(f"{source}: first_charge tests a trial bit above {BITS - 1}")
    return reset_code, tuple(cycles.get(bit, default) for bit in reversed(range(BITS)))


def read_schedule(path=TRIM_RTL):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    return rtl_schedule(text, path)


# The code held before a search and the reset cycles of bits 7 to 0
RESET_CODE, RESET_CYCLES = read_schedule()


def reset_cycles(bit):
    """Reset cycles of the trial of bit."""
    return RESET_CYCLES[BITS - 1 - bit]


def trial_cycles(bit):
    return reset_cycles(bit) + CHARGE_CYCLES + COMPARE_CYCLES


def done_edge():
    """Clock edge that raises DONE, counted from CAL_EN's first sampling
    edge as edge 0."""
    return SYNC_EDGES + PRE_CYCLES + sum(trial_cycles(bit) for bit in range(BITS))


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    i_base: float                   # A, I_dac at code 0, half element off
    bit_weights: tuple              # A, bit 0 first
    i_half: float                   # A
    ratio_out: tuple                # output / DAC, one per output
    ratio_rep: float                # replica / DAC while charging
    c_eff: float                    # F, VCAP slope with every load on it
    t_window: float                 # s, effective charging time to the strobe
    c_mim: float                    # F, the MIM capacitor alone
    v_ref: float                    # V
    t_nominal: float                # s, eight clock periods
    offset: float = 0.0             # V, comparator offset of the nominal netlist
    noise: float = 0.0              # V rms, comparator input noise
    supply_slope: float = 0.0       # fraction of I_dac per volt of VDD
    gm_id_dac: float = 0.0          # 1/V, DAC units
    gm_id_mirror: float = 0.0       # 1/V, mirror units
    tau_down: float = 0.0           # s, master settling towards a lower current
    tau_up: float = 0.0             # s, master settling towards a higher current
    reference_sigma: float = 0.0    # relative sigma of the DAC current from the bias
    extra: dict = field(default_factory=dict)

    @property
    def i_unit(self):
        return (self.i_base + sum(self.bit_weights)) / (BASE + TOP)

    @property
    def target(self):
        return self.c_mim * self.v_ref / self.t_nominal


def dac_current(corner, code, half=False, supply=0.0):
    """Parameters may carry one row a part, as draw_parts gives them."""
    code = np.asarray(code)
    weights = np.asarray(corner.bit_weights)
    bits = (code[..., None] >> np.arange(BITS)) & 1
    current = corner.i_base + np.sum(bits * weights, axis=-1) + (corner.i_half if half else 0.0)
    return current * (1.0 + corner.supply_slope * supply)


def trial_voltage(corner, current):
    """VCAP at the strobe of a trial whose DAC current is current."""
    return corner.ratio_rep * current * corner.t_window / corner.c_eff


def remaining(tau, time):
    """Share of a code step still unsettled after time; 0 for tau = 0, a
    master that settles at once."""
    tau = np.asarray(tau, dtype=float)
    safe = np.where(tau > 0, tau, 1.0)
    return np.where(tau > 0, np.exp(-time / safe), 0.0)


def unsettled_share(tau, t_reset, t_charge):
    """Share of a code step still unsettled, averaged over the charge that
    follows t_reset of settling."""
    tau = np.asarray(tau, dtype=float)
    return tau / t_charge * (remaining(tau, t_reset) - remaining(tau, t_reset + t_charge))


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def search(too_high, parts=()):
    """Successive approximation from bit 7 down: a trial judged too high
    clears its bit. too_high(code, bit) takes and returns arrays."""
    code = np.zeros(parts, dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        code = np.where(too_high(trial, bit), code, trial)
    return code


def calibrate(corner, offset=None, noise_draws=None):
    """Trimmed code and delivered output currents. offset and noise_draws
    (one column a bit, in volts) may carry one row a part."""
    offset = np.asarray(corner.offset if offset is None else offset)
    parts = offset.shape if noise_draws is None else np.shape(noise_draws)[:-1]

    t_clock = corner.t_nominal / CHARGE_CYCLES
    t_charge = CHARGE_CYCLES * t_clock
    master = np.broadcast_to(dac_current(corner, RESET_CODE, half=True), parts).astype(float)

    def too_high(code, bit):
        nonlocal master
        noise = 0.0 if noise_draws is None else noise_draws[..., bit]
        settled = dac_current(corner, code)
        step = master - settled
        tau = np.where(step > 0, corner.tau_down, corner.tau_up)
        t_reset = reset_cycles(bit) * t_clock
        current = settled + step * unsettled_share(tau, t_reset, t_charge)
        master = settled + step * remaining(tau, t_reset + t_charge + COMPARE_CYCLES * t_clock)
        return trial_voltage(corner, current) > corner.v_ref + offset + noise

    code = search(too_high, parts)
    delivered = dac_current(corner, code, half=True)
    return code, delivered[..., None] * np.asarray(corner.ratio_out)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def unit_sigma(gm_id, avt, area):
    """Relative current sigma of one unit from its threshold mismatch."""
    return gm_id * avt / np.sqrt(area)


def draw_parts(corner, parts, seed):
    """Calibrated output currents of parts drawn with unit mismatch,
    comparator offset and noise, and with the bias reference's error, which
    scales every DAC current alike. Each group's sigma falls with the square
    root of its unit count."""
    rng = np.random.default_rng(seed)
    dac = unit_sigma(corner.gm_id_dac, NFET_AVT, NFET_AREA)
    mirror = unit_sigma(corner.gm_id_mirror, PFET_AVT, PFET_AREA)

    def group(units):
        return 1.0 + rng.standard_normal(parts) * dac / np.sqrt(units)

    base = group(BASE * ELEMENT_UNITS)
    bits = np.stack([group(ELEMENT_UNITS << bit) for bit in range(BITS)], axis=1)
    half = group(HALF_UNITS)
    diode = group(DIODE_UNITS)
    master, replica = (1.0 + rng.standard_normal((2, parts)) * mirror / np.sqrt(MIRROR_UNITS))
    outputs = 1.0 + rng.standard_normal((parts, len(OUTPUTS))) * mirror / np.sqrt(MIRROR_UNITS)
    offset = corner.offset + rng.standard_normal(parts) * np.sqrt(2) * NFET_AVT / np.sqrt(PAIR_AREA)
    noise = rng.standard_normal((parts, BITS)) * corner.noise

    # Drawn last to keep the earlier draws of a seed
    reference = 1.0 + rng.standard_normal(parts) * corner.reference_sigma
    scale = reference / diode

    part = replace(corner,
                   i_base=corner.i_base * base * scale,
                   bit_weights=np.asarray(corner.bit_weights) * bits * scale[:, None],
                   i_half=corner.i_half * half * scale,
                   ratio_out=np.asarray(corner.ratio_out) * outputs / master[:, None],
                   ratio_rep=corner.ratio_rep * replica / master)
    return calibrate(part, offset=offset, noise_draws=noise)


def summary(error):
    """Statistics of output errors in percent, one row a part and one
    column an output. A part is within the limit only if every output is."""
    error = np.asarray(error, dtype=float)
    return {
        "parts": error.shape[0],
        "mean_pct": float(np.mean(error)),
        "sigma_pct": float(np.std(error)),
        "worst_pct": float(np.max(np.abs(error))),
        "within_5_pct": float(100.0 * np.mean(np.all(np.abs(error) <= 5.0, axis=1))),
    }


def yield_figures(corner, parts, seed):
    code, currents = draw_parts(corner, parts, seed)
    found = summary(100.0 * (currents / corner.target - 1.0))
    return found | {"code_min": int(code.min()), "code_max": int(code.max())}


def load_corner(path):
    try:
        record = json.loads(Path(path).read_text())
        fields = {name: record[name] for name in Corner.__dataclass_fields__}
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    except KeyError as error:
        raise ModelError(f"{path}: parameter {error.args[0]} is missing") from None
    fields["bit_weights"] = tuple(fields["bit_weights"])
    fields["ratio_out"] = tuple(fields["ratio_out"])
    if len(fields["bit_weights"]) != BITS or len(fields["ratio_out"]) != len(OUTPUTS):
        raise ModelError(f"{path}: {len(fields['bit_weights'])} bit weights and "
                         f"{len(fields['ratio_out'])} output ratios")
    return Corner(**fields)


# ----------------------------------------------------------------------------
# Logic vectors
# ----------------------------------------------------------------------------

def ideal_code(target_units):
    """The code that an exact comparator keeps for a target in units of I_u:
    the largest code whose trial, 68 + code units, does not exceed it."""
    return int(np.clip(np.floor(target_units) - BASE, 0, TOP))


def schedule_line():
    """The schedule that the logic testbench must hold, as the first line
    of the vector file."""
    cycles = " ".join(str(count) for count in RESET_CYCLES)
    return (f"# reset_code {RESET_CODE} pre_cycles {PRE_CYCLES} reset_cycles {cycles} "
            f"done_edge {done_edge()}")


def logic_vectors():
    """Targets either side of every trial current, and beyond both ends,
    with the code that the search must end on."""
    rows = []
    for code in range(TOP + 1):
        for target in (BASE + code - 0.25, BASE + code + 0.25):
            rows.append((target, ideal_code(target)))
    rows += [(BASE - 10.0, 0), (BASE + TOP + 10.0, TOP)]
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    vectors = commands.add_parser("vectors", help="targets and codes for the logic testbench")
    vectors.add_argument("--out", required=True)
    draws = commands.add_parser("yield", help="calibrated currents of parts drawn with mismatch")
    draws.add_argument("parameters", nargs="+", help="parameters.json of each corner's model run")
    draws.add_argument("--parts", type=int, default=10000)
    draws.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    if args.command == "yield":
        print(f"{'corner':<10} {'parts':>6} {'mean %':>8} {'sigma %':>8} {'worst %':>8} "
              f"{'within 5 %':>10} {'codes':>9}")
        for number, path in enumerate(args.parameters):
            corner = load_corner(path)
            found = yield_figures(corner, args.parts, args.seed + number)
            print(f"{corner.name:<10} {found['parts']:>6} {found['mean_pct']:>8.3f} "
                  f"{found['sigma_pct']:>8.3f} {found['worst_pct']:>8.3f} "
                  f"{found['within_5_pct']:>10.2f} {found['code_min']:>4}-{found['code_max']:<4}")

    if args.command == "vectors":
        lines = [f"{target:.3f} {code}" for target, code in logic_vectors()]
        Path(args.out).write_text("\n".join([schedule_line(), *lines]) + "\n")
        print(f"{len(lines)} vectors written to {args.out}, DONE at edge {done_edge()}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        sys.exit(f"pharb_model: {error}")
