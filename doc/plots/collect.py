#!/usr/bin/env python3
# ============================================================================
# collect.py    Recorded runs behind the datasheet plots
# ============================================================================

import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT   = Path(__file__).resolve().parents[2]
CONFIG = "signoff/pharb.toml"
DATA   = ROOT / "doc/data"

CORNERS = ["tt", "ss_cold", "ff_hot"]

# Grids of the CSV files
CAL_ROWS    = 380
COMPLY_STEP = 0.01

STAMP = "command.txt"

JOBS = os.cpu_count() or 1


class CollectError(Exception):
    pass


# ============================================================================
# Runs
# ============================================================================

def signoff_sim(bench, corners, samples, out, reuse, at=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(JOBS), "--out", str(out.relative_to(ROOT))]
    for setting in at:
        command += ["--at", setting]
    stamp = out / STAMP
    if reuse and stamp.exists():
        return stamp.read_text().splitlines()

    date = subprocess.run(["date"], capture_output=True, text=True, check=True).stdout.strip()
    print("running:", shlex.join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise CollectError(f"signoff sim {bench} failed")
    lines = [f"command: {shlex.join(command)}", f"date: {date}"]
    stamp.write_text("\n".join(lines) + "\n")
    (out / "signoff.log").write_text(result.stdout + result.stderr)
    return lines


def run_folder(out, bench, where):
    folder = out / "spec" / bench / where
    if not (folder / "run.sp").exists():
        raise CollectError(f"no run.sp in {folder}")
    return folder


def netlist_note(folder):
    cells = (folder / "cells.spice").read_text()
    if "pharb_core, extracted by the project" not in cells:
        raise CollectError(f"pharb_core is not the extracted netlist in {folder}")
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    path = next(cell["extracted"] for cell in config["cell"] if cell["name"] == "pharb_core")
    return f"netlist: pharb_core extracted ({path}, extracted= key of {CONFIG}), other blocks schematic"


def printed(log_text, name):
    values = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE)
    if not values:
        raise CollectError(f"{name} is not printed")
    return [float(value) for value in values]


# ============================================================================
# Waveform reruns
# ============================================================================
# The deck that signoff leaves is copied, given a wrdata line after its
# analysis and run again on one thread, so the benches stay untouched.
# signoff's own start-up file is copied too, because without its
# ng_nomodcheck the kit's ss models stop on a fatal parameter check.

def start_up_file(folder):
    lines = (folder.parents[2] / "spice/.spiceinit").read_text().splitlines()
    for required in ("set num_threads=1", "set ngbehavior=hsa"):
        if required not in lines:
            lines.append(required)
    return "\n".join(lines) + "\n"


def rerun(folder, scratch, analysis, extra_lines, tail_lines=()):
    if scratch.exists():
        shutil.rmtree(scratch)
    scratch.mkdir(parents=True)
    shutil.copy(folder / "cells.spice", scratch / "cells.spice")
    (scratch / ".spiceinit").write_text(start_up_file(folder))

    lines = (folder / "run.sp").read_text().splitlines()
    marks = [index for index, line in enumerate(lines) if re.match(analysis, line.strip())]
    if len(marks) != 1:
        raise CollectError(f"analysis '{analysis}' found {len(marks)} times in {folder}/run.sp")
    header = ["set wr_singlescale", "set wr_vecnames"]
    if extra_lines:
        lines[marks[0] + 1:marks[0] + 1] = header + list(extra_lines)
    if tail_lines:
        end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
        lines[end:end] = header + list(tail_lines)
    (scratch / "run.sp").write_text("\n".join(lines) + "\n")

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, capture_output=True, text=True)
    (scratch / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", result.stdout, re.MULTILINE):
        raise CollectError(f"ngspice failed in {scratch}, see run.log")
    return result.stdout


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: table[:, index] for index, name in enumerate(names)}


def check_same(name, original, rerun_value, tolerance):
    if abs(original - rerun_value) > tolerance:
        raise CollectError(f"{name} of the rerun ({rerun_value}) differs from the signoff run ({original})")


def waveform(folder, scratch, analysis, extra_lines, figure, tolerance, wave_file, tail_lines=()):
    """The signoff run's log and the rerun's waveform, once the rerun has
    printed the same figure as the signoff run."""
    stdout = rerun(folder, scratch, analysis, extra_lines, tail_lines)
    log = (folder / "run.log").read_text()
    check_same(figure, max(printed(log, figure)), max(printed(stdout, figure)), tolerance)
    return log, read_wrdata(scratch / wave_file)


def deck_vdd(folder):
    return float(re.search(r"\.param vdd=([0-9.]+)", (folder / "run.sp").read_text())[1])


# ============================================================================
# CSV files
# ============================================================================

def write_csv(name, comments, columns, rows, formats):
    DATA.mkdir(parents=True, exist_ok=True)
    path = DATA / name
    with open(path, "w") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join("" if value is None else fmt.format(value)
                                  for fmt, value in zip(formats, row)) + "\n")
    print(f"wrote {path.relative_to(ROOT)} ({len(rows)} rows)")


def rerun_comment(scratch):
    return (f"waveform: {scratch.relative_to(ROOT)}/run.sp, the run's deck with wrdata added, "
            "ngspice -b on one thread with signoff's start-up file")


# ============================================================================
# Calibration transient
# ============================================================================

CAL_VECTORS = ["v(xtop.xa.vcap)", "v(vref)", "v(calen)", "v(done)", "v(xtop.cap_rst)",
               "v(xtop.strobe)", "i(vlna)"] + [f"v(t{bit})" for bit in range(8)]


def transient_at_tt(runs, bench, vectors, figure, tolerance, reuse):
    """The bench's run at tt and its transient rerun with vectors saved."""
    out = runs / f"{bench}_tt"
    stamp = signoff_sim(bench, ["tt"], 0, out, reuse)
    folder = run_folder(out, bench, "tt")
    scratch = runs / "wave" / f"{bench}_tt"
    log, wave = waveform(folder, scratch, r"tran\s", [f"wrdata {bench}.txt {' '.join(vectors)}"],
                         figure, tolerance, f"{bench}.txt")
    return stamp, folder, scratch, log, wave


def thresholded(wave, grid, vdd):
    """Logic levels of saved vectors on the grid."""
    def level(name):
        return (np.interp(grid, wave["time"], wave[name]) > vdd / 2).astype(int)
    return level


def collect_cal(runs, reuse):
    stamp, folder, scratch, log, wave = transient_at_tt(runs, "cal", CAL_VECTORS, "error_pct", 1e-3, reuse)
    code = printed(log, "code")[0]
    error = max(printed(log, "error_pct"))
    target = printed(log, "target_ua")[0]

    time = wave["time"]
    vdd = deck_vdd(folder)
    enable = time[np.argmax(wave["v(calen)"] > vdd / 2)]
    done = time[np.argmax(wave["v(done)"] > vdd / 2)]
    grid = np.linspace(enable - 0.2e-6, done + 0.8e-6, CAL_ROWS)
    level = thresholded(wave, grid, vdd)

    trial = sum(level(f"v(t{bit})") << bit for bit in range(8))
    rows = zip(grid * 1e6,
               np.interp(grid, time, wave["v(xtop.xa.vcap)"]),
               np.interp(grid, time, wave["v(vref)"]),
               trial, level("v(xtop.cap_rst)"), level("v(done)"), level("v(calen)"),
               np.interp(grid, time, wave["i(vlna)"]) * 1e6)
    comments = ["calibration transient at tt (1.8 V, 27 C, VREF = 0.8 V), benches/cal.sp",
                *stamp, netlist_note(folder), rerun_comment(scratch),
                f"printed by the run: code = {code:.0f}, error_pct = {error:.5f} (worst output), "
                f"target_ua = {target:.4f}",
                "sampled on a uniform grid, levels thresholded at VDD/2"]
    write_csv("cal_transient.csv", comments,
              ["time_us", "vcap_v", "vref_v", "code", "cap_rst", "done", "cal_en", "i_lna_ua"],
              list(rows), ["{:.4f}", "{:.5f}", "{:.5f}", "{:d}", "{:d}", "{:d}", "{:d}", "{:.4f}"])


# ============================================================================
# DAC transfer
# ============================================================================

def collect_dac(runs, reuse):
    out = runs / "dac"
    stamp = signoff_sim("dac", CORNERS, 0, out, reuse)
    columns = {}
    comments = ["DAC transfer with the half element on, LNA output into the bench load, benches/dac.sp",
                *stamp]
    for corner in CORNERS:
        folder = run_folder(out, "dac", corner)
        scratch = runs / "wave" / f"dac_{corner}"
        log, wave = waveform(folder, scratch, r"dc vcode\s", ["wrdata dac.txt i(vlna)"],
                             "dnl_max_lsb", 1e-3, "dac.txt")
        scale = next(name for name in wave if name != "i(vlna)")
        columns["code"] = np.rint(wave[scale]).astype(int)
        columns[f"i_{corner}_ua"] = wave["i(vlna)"] * 1e6
        if corner == CORNERS[0]:
            comments.append(netlist_note(folder))
        comments.append(f"{corner}: {rerun_comment(scratch)}")
        comments.append(f"{corner}: printed by the run: i_target_ua = {printed(log, 'i_target_ua')[0]:.4f}, "
                        f"code_target = {printed(log, 'code_target')[0]:.2f}, "
                        f"dnl_max_lsb = {printed(log, 'dnl_max_lsb')[0]:.4f}, "
                        f"dnl_min_lsb = {printed(log, 'dnl_min_lsb')[0]:.4f}")
    names = ["code"] + [f"i_{corner}_ua" for corner in CORNERS]
    write_csv("dac.csv", comments, names, list(zip(*(columns[name] for name in names))),
              ["{:d}"] + ["{:.6f}"] * len(CORNERS))


# ============================================================================
# Compliance
# ============================================================================
# The bench sweeps the LNA pin from 0.2 V to VDD - 0.6 V. The rerun adds one
# more sweep from 0 V to VDD at the same code, so the plot shows where the
# output leaves compliance.

def collect_comply(runs, reuse):
    corners = ["tt", "ss_cold"]
    out = runs / "comply"
    stamp = signoff_sim("comply", corners, 0, out, reuse)
    columns = {}
    comments = ["LNA output current against its pin voltage at the trimmed code, benches/comply.sp",
                *stamp]
    for corner in corners:
        folder = run_folder(out, "comply", corner)
        vdd = deck_vdd(folder)
        scratch = runs / "wave" / f"comply_{corner}"
        sweep = [f"dc vpin 0 {vdd} {COMPLY_STEP}", "wrdata comply.txt i(vpin)"]
        log, wave = waveform(folder, scratch, r"dc vpin\s", [], "delta_pct", 1e-4, "comply.txt",
                             tail_lines=sweep)
        scale = next(name for name in wave if name != "i(vpin)")
        columns[corner] = (wave[scale], wave["i(vpin)"] * 1e6)
        if corner == corners[0]:
            comments.append(netlist_note(folder))
        comments.append(f"{corner}: {rerun_comment(scratch)}, with a sweep from 0 V to VDD = {vdd} V added")
        comments.append(f"{corner}: printed by the run: code = {printed(log, 'code')[0]:.0f}, "
                        f"delta_pct = {printed(log, 'delta_pct')[0]:.4f} from 0.2 V to {vdd - 0.6:.2f} V")
    # ss_cold stops at its own VDD, so its column is blank above that
    length = max(len(voltage) for voltage, _ in columns.values())
    rows = []
    for index in range(length):
        row = [index * COMPLY_STEP]
        for corner in corners:
            voltage, current = columns[corner]
            if index < len(voltage):
                check_same("pin voltage", index * COMPLY_STEP, voltage[index], 1e-6)
                row.append(current[index])
            else:
                row.append(None)
        rows.append(row)
    write_csv("comply.csv", comments, ["v_pin_v"] + [f"i_{corner}_ua" for corner in corners],
              rows, ["{:.2f}"] + ["{:.5f}"] * len(corners))


# ============================================================================
# Trimmed error under mismatch
# ============================================================================

SIGNED = ["err_lna_pct", "err_mix_pct", "err_vco_pct", "err_bb_pct"]


def collect_trim(runs, reuse):
    out = runs / "trim_mismatch"
    # VREF = 0.8 V alone: the cal bench's other VREF points belong to rows
    # with other corners, which the plot does not show
    stamp = signoff_sim("cal", CORNERS, 30, out, reuse, at=["vref=0.8"])
    rows = []
    nominal = {}
    for folder in sorted((out / "spec" / "cal").iterdir()):
        if not (folder / "run.log").exists():
            continue
        match = re.fullmatch(rf"({'|'.join(CORNERS)})(?:_vref_0\.8)?(?:_sample_?(\d+))?", folder.name)
        if not match:
            continue
        log = (folder / "run.log").read_text()
        signed = [printed(log, name)[0] for name in SIGNED]
        worst = max(printed(log, "error_pct"))
        code = printed(log, "code")[0]
        if match[2] is None:
            nominal[match[1]] = (worst, code, folder.name)
        else:
            rows.append([match[1], int(match[2]), int(code), *signed, worst])
    for corner in CORNERS:
        count = sum(1 for row in rows if row[0] == corner)
        if count != 30 or corner not in nominal:
            raise CollectError(f"{corner}: {count} samples and nominal {'found' if corner in nominal else 'missing'}")
    rows.sort(key=lambda row: (CORNERS.index(row[0]), row[1]))
    rows += [[corner, -1, int(nominal[corner][1]), None, None, None, None, nominal[corner][0]] for corner in CORNERS]
    comments = ["trimmed error of the four outputs from C*V/T, 30 fixed-seed mismatch samples a corner, "
                "benches/cal.sp at VREF = 0.8 V", *stamp, netlist_note(run_folder(out, "cal", nominal["tt"][2])),
                "error_pct is cal.error_pct, the worst output; sample -1 is the nominal run without mismatch"]
    write_csv("trim_error.csv", comments,
              ["corner", "sample", "code"] + SIGNED + ["error_pct"], rows,
              ["{}", "{:d}", "{:d}"] + ["{:.5f}"] * 5)


# ============================================================================
# Outputs through a recalibration
# ============================================================================

HOLD_ROWS    = 600
HOLD_OUTPUTS = ["lna", "mix", "vco", "bb"]
HOLD_VECTORS = ["v(calen)", "v(done)", "v(xtop.hold)"] + [f"i(v{out})" for out in HOLD_OUTPUTS] \
               + [f"v(t{bit})" for bit in range(8)]


def collect_hold(runs, reuse):
    stamp, folder, scratch, log, wave = transient_at_tt(runs, "hold", HOLD_VECTORS, "cal_hold_pct", 1e-4, reuse)
    time = wave["time"]
    grid = np.linspace(time[0], time[-1], HOLD_ROWS)
    level = thresholded(wave, grid, deck_vdd(folder))

    trial = sum(level(f"v(t{bit})") << bit for bit in range(8))
    currents = [np.interp(grid, time, wave[f"i(v{out})"]) * 1e6 for out in HOLD_OUTPUTS]
    rows = zip(grid * 1e6, *currents, trial, level("v(xtop.hold)"), level("v(done)"), level("v(calen)"))
    comments = ["calibration after reset, then a recalibration with the same VREF, at tt (1.8 V, 27 C, "
                "VREF = 0.8 V), benches/hold.sp", *stamp, netlist_note(folder), rerun_comment(scratch),
                f"printed by the run: cal_hold_pct = {printed(log, 'cal_hold_pct')[0]:.5f}, "
                f"done_settling_pct = {printed(log, 'done_settling_pct')[0]:.5f}, "
                f"code = {printed(log, 'code')[0]:.0f}, recal_code = {printed(log, 'recal_code')[0]:.0f}",
                "sampled on a uniform grid, levels thresholded at VDD/2"]
    write_csv("hold_transient.csv", comments,
              ["time_us"] + [f"i_{out}_ua" for out in HOLD_OUTPUTS] + ["code", "hold", "done", "cal_en"],
              list(rows), ["{:.4f}"] + ["{:.5f}"] * 4 + ["{:d}"] * 4)


# ============================================================================
# Main
# ============================================================================

STAGES = {"cal": collect_cal, "dac": collect_dac, "comply": collect_comply, "trim": collect_trim,
          "hold": collect_hold}


def main():
    global JOBS
    parser = argparse.ArgumentParser()
    parser.add_argument("stages", nargs="*", help=f"some of {', '.join(STAGES)}; all by default")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/plots")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs at once; every core by default")
    parser.add_argument("--reuse", action="store_true",
                        help="read a stage's earlier signoff run instead of running it again")
    args = parser.parse_args()
    unknown = set(args.stages) - set(STAGES)
    if unknown:
        parser.error(f"unknown stage {', '.join(sorted(unknown))}")
    JOBS = args.jobs
    runs = args.runs.resolve()
    runs.mkdir(parents=True, exist_ok=True)
    try:
        for stage in args.stages or STAGES:
            STAGES[stage](runs, args.reuse)
    except CollectError as error:
        sys.exit(f"collect: {error}")


if __name__ == "__main__":
    main()
