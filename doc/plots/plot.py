#!/usr/bin/env python3
# ============================================================================
# plot.py    Datasheet plots from the recorded runs
# ============================================================================

import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]

CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CORNER_LABELS  = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss_cold, 1.62 V, -40 C", "ff_hot": "ff_hot, 1.98 V, 85 C"}

WIDTH  = 6.4
DPI    = 130

plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3,
                     "legend.fontsize": 8, "legend.frameon": False})


def read_csv(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    comments = [line[2:] for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    return comments, rows


def column(rows, name):
    return [float(row[name]) for row in rows if row[name] != ""]


def printed(comments, prefix, name):
    for comment in comments:
        if comment.startswith(prefix):
            match = re.search(rf"{name} = ([-+0-9.eE]+)", comment)
            if match:
                return float(match[1])
    raise ValueError(f"no {name} after '{prefix}' in the CSV comments")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


# ============================================================================
# Calibration transient
# ============================================================================

def plot_cal(data, out):
    comments, rows = read_csv(data / "cal_transient.csv")
    time = column(rows, "time_us")
    enable = next(t for t, level in zip(time, column(rows, "cal_en")) if level)
    done = next(t for t, level in zip(time, column(rows, "done")) if level)
    final = int(printed(comments, "printed by the run", "code"))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(time, column(rows, "vcap_v"), color="tab:blue", label="VCAP")
    upper.plot(time, column(rows, "vref_v"), color="black", linestyle="--", label="VREF")
    upper.set_ylabel("Voltage (V)")
    upper.legend(loc="upper left")

    lower.step(time, column(rows, "code"), where="post", color="tab:purple")
    lower.set_ylabel("Trial code")
    lower.set_xlabel("Time (us)")
    lower.set_ylim(0, 255)
    lower.set_yticks([0, 64, 128, 192, 255])
    lower.annotate(f"final code {final}", xy=(done, final), xytext=(done + 0.1, 170),
                   arrowprops={"arrowstyle": "->", "lw": 0.8})

    for axis in (upper, lower):
        axis.axvline(enable, color="grey", linewidth=0.8)
        axis.axvline(done, color="grey", linewidth=0.8)
    upper.text(enable, 1.02, " CAL_EN", transform=upper.get_xaxis_transform(), fontsize=8)
    upper.text(done, 1.02, " DONE", transform=upper.get_xaxis_transform(), fontsize=8)
    upper.set_title("Calibration at tt, 1.8 V, 27 C, VREF = 0.8 V", fontsize=9, pad=14)
    figure.tight_layout()
    save(figure, out / "pharb_cal_transient.png")


# ============================================================================
# DAC transfer and DNL
# ============================================================================

def plot_dac(data, out):
    comments, rows = read_csv(data / "dac.csv")
    code = column(rows, "code")
    corners = [name[2:-3] for name in rows[0] if name.startswith("i_")]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH, 4.6), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for corner in corners:
        current = column(rows, f"i_{corner}_ua")
        lsb = (current[-1] - current[0]) / (len(current) - 1)
        dnl = [(high - low) / lsb - 1 for low, high in zip(current, current[1:])]
        colour = CORNER_COLOURS[corner]
        target = printed(comments, f"{corner}: printed", "i_target_ua")
        upper.plot(code, current, color=colour, label=CORNER_LABELS[corner])
        upper.axhline(target, color=colour, linestyle=":", linewidth=0.9)
        lower.plot(code[1:], dnl, color=colour, linewidth=0.8)

    upper.set_ylabel("Output current (uA)")
    upper.legend(loc="upper left", title="dotted: C·VREF/T", title_fontsize=8)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("Trim code")
    lower.set_xlim(0, 255)
    lower.set_xticks([0, 32, 64, 96, 128, 160, 192, 224, 255])
    figure.tight_layout()
    save(figure, out / "pharb_dac.png")


# ============================================================================
# Compliance
# ============================================================================

def compliance_top(comments, corner):
    for comment in comments:
        match = re.match(rf"{corner}: printed .* from 0\.2 V to ([0-9.]+) V", comment)
        if match:
            return float(match[1])
    raise ValueError(f"no compliance range of {corner} in the CSV comments")


def plot_comply(data, out):
    comments, rows = read_csv(data / "comply.csv")
    corners = [name[2:-3] for name in rows[0] if name.startswith("i_")]
    window = (0.2, compliance_top(comments, "ss_cold"))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH, 4.4), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for corner in corners:
        kept = [row for row in rows if row[f"i_{corner}_ua"] != ""]
        voltage = column(kept, "v_pin_v")
        current = column(kept, f"i_{corner}_ua")
        reference = current[voltage.index(min(voltage, key=lambda value: abs(value - window[0])))]
        deviation = [100 * (value - reference) / reference for value in current]
        code = int(printed(comments, f"{corner}: printed", "code"))
        label = f"{CORNER_LABELS[corner]}, code {code}"
        upper.plot(voltage, current, color=CORNER_COLOURS[corner], label=label)
        lower.plot(voltage, deviation, color=CORNER_COLOURS[corner])

    for axis in (upper, lower):
        axis.axvspan(*window, color="grey", alpha=0.12, linewidth=0)
    upper.text(sum(window) / 2, 0.04, "0.2 V to VDD - 0.6 V at ss_cold", ha="center",
               transform=upper.get_xaxis_transform(), fontsize=8)
    upper.set_ylabel("Output current (uA)")
    upper.set_ylim(bottom=0)
    upper.legend(loc="lower right", bbox_to_anchor=(1, 0.12))
    lower.set_ylabel("Change from 0.2 V (%)")
    lower.set_ylim(-1, 1)
    lower.set_xlabel("Output pin voltage (V)")
    lower.set_xlim(0, 1.8)
    figure.tight_layout()
    save(figure, out / "pharb_comply.png")


# ============================================================================
# Trimmed error under mismatch
# ============================================================================

def plot_trim(data, out):
    comments, rows = read_csv(data / "trim_error.csv")
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    bins = [step * 0.25 for step in range(17)]
    limit = 5

    figure, axes = plt.subplots(len(corners), 1, figsize=(WIDTH, 4.8), sharex=True, sharey=True)
    for axis, corner in zip(axes, corners):
        samples = [float(row["error_pct"]) for row in rows if row["corner"] == corner and row["sample"] != "-1"]
        nominal = next(float(row["error_pct"]) for row in rows if row["corner"] == corner and row["sample"] == "-1")
        colour = CORNER_COLOURS[corner]
        axis.hist(samples, bins=bins, color=colour, alpha=0.7, edgecolor="white")
        axis.axvline(nominal, color="black", linestyle="--", linewidth=1)
        axis.axvline(limit, color="black", linewidth=1.5)
        axis.text(0.88, 0.9, f"{CORNER_LABELS[corner]}\n30 samples, worst {max(samples):.2f}%",
                  transform=axis.transAxes, ha="right", va="top", fontsize=8)
        axis.text(nominal, 0.9, f" nominal {nominal:.2f}%", transform=axis.get_xaxis_transform(),
                  va="top", fontsize=8)
        axis.set_ylabel("Samples")
    axes[0].text(limit, 1.02, "limit", transform=axes[0].get_xaxis_transform(), ha="center", fontsize=8)
    axes[-1].set_xlabel("Trimmed error, worst of the four outputs (%)")
    axes[-1].set_xlim(0, 5.5)
    figure.tight_layout()
    save(figure, out / "pharb_trim_error.png")


# ============================================================================
# Outputs through a recalibration
# ============================================================================

def plot_hold(data, out):
    comments, rows = read_csv(data / "hold_transient.csv")
    time = column(rows, "time_us")
    hold = column(rows, "hold")
    edges = [t for t, before, after in zip(time[1:], hold, hold[1:]) if before != after]
    if len(edges) != 4:
        raise ValueError(f"expected two hold intervals in hold_transient.csv, found {len(edges) / 2}")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for name, label in (("lna", "I_LNA"), ("mix", "I_MIX"), ("vco", "I_VCO"), ("bb", "I_BB")):
        upper.plot(time, column(rows, f"i_{name}_ua"), label=label, linewidth=1)
    upper.set_ylabel("Output current (uA)")
    upper.legend(loc="lower right", ncol=4)

    lower.step(time, column(rows, "code"), where="post", color="tab:purple")
    lower.set_ylabel("Trim code")
    lower.set_xlabel("Time (us)")
    lower.set_ylim(0, 255)
    lower.set_yticks([0, 64, 128, 192, 255])

    for axis in (upper, lower):
        for start, end in zip(edges[::2], edges[1::2]):
            axis.axvspan(start, end, color="grey", alpha=0.15, linewidth=0)
    upper.text(edges[0], 1.02, " held, first calibration", transform=upper.get_xaxis_transform(), fontsize=8)
    upper.text(edges[2], 1.02, " held, recalibration", transform=upper.get_xaxis_transform(), fontsize=8)
    hold_pct = printed(comments, "printed by the run", "cal_hold_pct")
    upper.set_title(f"Recalibration at tt, 1.8 V, 27 C, VREF = 0.8 V (largest output change {hold_pct:.2f}%)",
                    fontsize=9, pad=14)
    figure.tight_layout()
    save(figure, out / "pharb_hold_transient.png")


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", type=Path, default=ROOT / "doc/data")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    for plot in (plot_cal, plot_dac, plot_comply, plot_trim, plot_hold):
        plot(args.data.resolve(), args.out.resolve())


if __name__ == "__main__":
    main()
