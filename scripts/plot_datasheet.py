# ============================================================================
#  plot_datasheet.py    datasheet plots from the signoff run folders
# ============================================================================
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import settle
import waveform
from waveform import WaveformError

DPI          = 80
CORNERS      = ["tt", "ss_cold", "ff_hot"]
COLOURS      = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
TEMP_COLOURS = {0.0: "tab:blue", 27.0: "tab:green", 85.0: "tab:red"}
MARGIN_MIN   = 55          # deg
LEAK_MAX     = 2.0         # nA
LEVEL_STEP   = 0.025       # V, as in the stability bench
BODE_LEVELS  = [0.1, 0.9]  # V, with the worst level and VDD - 0.1 V

RUN_HEADER = re.compile(r"\* run at (\w+), ([\d.]+) V, ([-\d.]+) C")
EXTRACTED  = re.compile(r"^\* (\w+), extracted by Magic", re.MULTILINE)


# ----------------------------------------------------------------------------
#  Run folders
# ----------------------------------------------------------------------------
def run_folders(run, bench):
    """Corner folders of one bench in a signoff --out folder, by name."""
    bench_folder = Path(run) / "spec" / bench
    if not bench_folder.is_dir():
        raise WaveformError(f"{bench_folder}: no such folder (run signoff sim with --out {run})")
    folders = {folder.name: folder for folder in sorted(bench_folder.iterdir()) if folder.is_dir()}
    if not folders:
        raise WaveformError(f"{bench_folder}: no corner folders")
    return folders


def corner_folders(run, bench):
    """The folders of CORNERS, in that order; every one must be there."""
    folders = run_folders(run, bench)
    missing = [corner for corner in CORNERS if corner not in folders]
    if missing:
        raise WaveformError(f"{Path(run) / 'spec' / bench}: no run at {', '.join(missing)}")
    return [(corner, folders[corner]) for corner in CORNERS]


def run_conditions(folder):
    """(process, supply in V, temperature in C) from the deck that was run."""
    deck = Path(folder) / "run.sp"
    try:
        first = deck.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise WaveformError(f"{deck}: missing or empty") from None
    match = RUN_HEADER.match(first)
    if not match:
        raise WaveformError(f"{deck}: first line '{first}' does not give the corner")
    return match.group(1), float(match.group(2)), float(match.group(3))


def run_label(folder):
    process, supply, temp = run_conditions(folder)
    return f"{process}, {supply:g} V, {temp:g} C"


def netlist_caption(folder):
    """Which cells were simulated as extracted, from the run's cell netlist."""
    cells = Path(folder) / "cells.spice"
    try:
        text = cells.read_text()
    except OSError:
        raise WaveformError(f"{cells}: missing, so the netlist source is unknown") from None
    extracted = EXTRACTED.findall(text)
    if not extracted:
        return "Schematic netlist, no cell extracted."
    return (f"Schematic with the drawn core extracted by Magic ({', '.join(extracted)}), "
            "other blocks schematic.")


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom")


def save(figure, target):
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
#  Settling
# ----------------------------------------------------------------------------
def settle_curves(folder):
    """Time, pad, out, and for each step (start, end, final level, settling time)."""
    time, pad, out = waveform.read_columns(folder / "settle.dat", ["time", "v(pad)", "v(out)"])
    rise, fall = settle.measure(time, pad, out)
    steps = settle.find_steps(time, pad)
    bounds = [time[0]] + [step_time for step_time, _ in steps] + [time[-1]]
    segments = []
    for number, (step_time, direction) in enumerate(steps, start=1):
        end = bounds[number + 1]
        final = out[waveform.window(time, step_time, end, settle.FINAL_FRACTION)].mean()
        segments.append((step_time, end, final, rise if direction > 0 else fall))
    return time, pad, out, segments


def plot_settle(run, target):
    runs = [(corner, folder, settle_curves(folder)) for corner, folder in corner_folders(run, "settle")]

    figure = plt.figure(figsize=(8, 5.6))
    grid = figure.add_gridspec(2, 2, height_ratios=[1.2, 1])
    waves = figure.add_subplot(grid[0, :])
    zooms = [figure.add_subplot(grid[1, 0]), figure.add_subplot(grid[1, 1])]

    # waveforms
    for corner, folder, (time, pad, out, segments) in runs:
        colour = COLOURS[corner]
        waves.plot(time * 1e6, pad, color=colour, linewidth=0.8, linestyle=":")
        waves.plot(time * 1e6, out, color=colour, linewidth=1.0,
                   label=f"{corner} ({run_label(folder)})")
    waves.plot([], [], color="0.4", linestyle=":", linewidth=0.8, label="PAD (dotted)")
    waves.set_xlabel("time (us)")
    waves.set_ylabel("OUT, PAD (V)")
    waves.legend(loc="upper right", fontsize=7)
    waves.grid(alpha=0.3)
    waves.set_title("Settling of a 0.4 to 1.4 V step and back into 5 pF, tt, ss_cold and ff_hot",
                    fontsize=10)

    # error after each step
    swing = None
    for corner, folder, (time, pad, out, segments) in runs:
        swing = pad.max() - pad.min()
        for axis, (start, end, final, settled) in zip(zooms, segments):
            span = (time >= start) & (time <= end)
            axis.plot((time[span] - start) * 1e9, (out[span] - final) * 1e3,
                      color=COLOURS[corner], linewidth=1.0,
                      label=f"{corner}: {settled * 1e9:.0f} ns")
            axis.axvline(settled * 1e9, color=COLOURS[corner], linewidth=0.7, linestyle="--")
    band = settle.BAND * swing * 1e3
    for axis, name in zip(zooms, ["0.4 to 1.4 V", "1.4 to 0.4 V"]):
        axis.axhspan(-band, band, color="0.85", zorder=0)
        axis.set_ylim(-5 * band, 5 * band)
        axis.set_xlim(0, 1200)
        axis.set_xlabel("time after the pad step (ns)")
        axis.set_ylabel("OUT - final (mV)")
        axis.set_title(f"{name}, 0.1 % band shaded", fontsize=9)
        axis.legend(loc="upper right", fontsize=7)
        axis.grid(alpha=0.3)

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, netlist_caption(runs[0][1]) + " Settling times as measured in sign-off.")
    save(figure, target)


# ----------------------------------------------------------------------------
#  Stability
# ----------------------------------------------------------------------------
def read_margins(folder):
    """Levels, margins and crossovers (nan where the gain stays under 0 dB)."""
    path = folder / "margins.dat"
    try:
        lines = path.read_text().split("\n")
    except OSError:
        raise WaveformError(f"{path}: missing") from None
    lines = [line.split() for line in lines if line.strip()]
    if not lines or lines[0] != ["level_v", "peak_db", "margin_deg", "crossover_hz"]:
        raise WaveformError(f"{path}: header is not 'level_v peak_db margin_deg crossover_hz'")
    table = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 4:
            raise WaveformError(f"{path}:{number}: {len(fields)} values for 4 columns")
        try:
            table.append([np.nan if field == "none" else float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: unreadable number in '{' '.join(fields)}'") from None
    table = np.array(table)
    if len(table) < waveform.MINIMUM_ROWS:
        raise WaveformError(f"{path}: {len(table)} levels, at least {waveform.MINIMUM_ROWS} needed")
    if np.any(np.isnan(table[:, :2])):
        raise WaveformError(f"{path}: a level or peak gain is missing")
    if not np.allclose(np.diff(table[:, 0]), LEVEL_STEP, atol=1e-6):
        raise WaveformError(f"{path}: levels are not in steps of {LEVEL_STEP} V")
    return table[:, 0], table[:, 2], table[:, 3]


def read_loop(folder, index):
    frequency, gain_db, phase = waveform.read_columns(folder / f"loop_{index}",
                                                      ["frequency", "gain_db", "phase"])
    return frequency, gain_db, phase


def plot_stability(run, target):
    runs = []
    for corner, folder in corner_folders(run, "stability"):
        levels, margins, crossovers = read_margins(folder)
        if np.all(np.isnan(margins)):
            raise WaveformError(f"{folder}: no level reaches 0 dB of loop gain")
        runs.append((corner, folder, levels, margins))

    figure = plt.figure(figsize=(8.5, 4.6))
    grid = figure.add_gridspec(2, 2, width_ratios=[1.1, 1])
    margin_axis = figure.add_subplot(grid[:, 0])
    gain_axis = figure.add_subplot(grid[0, 1])
    phase_axis = figure.add_subplot(grid[1, 1], sharex=gain_axis)

    # margin over the input level
    worst = None
    for corner, folder, levels, margins in runs:
        colour = COLOURS[corner]
        margin_axis.plot(levels, margins, color=colour, linewidth=1.0, marker=".", markersize=3,
                         label=f"{corner} ({run_label(folder)})")
        flat = np.isnan(margins)
        if np.any(flat):
            margin_axis.plot(levels[flat], np.full(np.count_nonzero(flat), MARGIN_MIN + 2),
                             color=colour, linestyle="none", marker="x", markersize=5)
        index = int(np.nanargmin(margins))
        if worst is None or margins[index] < worst[2]:
            worst = (corner, levels[index], margins[index], folder, index)
    margin_axis.axhline(MARGIN_MIN, color="k", linewidth=0.8, linestyle="--")
    margin_axis.plot([], [], color="0.4", linestyle="none", marker="x",
                     label="loop gain under 0 dB")
    corner, level, margin, worst_folder, worst_index = worst
    margin_axis.annotate(f"worst {margin:.1f} deg at {level:g} V, {corner}", (level, margin),
                         xytext=(level + 0.25, MARGIN_MIN + 3), fontsize=8,
                         arrowprops={"arrowstyle": "->", "linewidth": 0.7})
    highest = max(np.nanmax(margins) for _, _, _, margins in runs)
    margin_axis.set_ylim(MARGIN_MIN - 5, highest + 20)
    margin_axis.set_xlabel("input level (V)")
    margin_axis.set_ylabel("phase margin (deg)")
    margin_axis.set_title("Phase margin into 5 pF, tt, ss_cold and ff_hot", fontsize=10)
    margin_axis.legend(loc="upper right", fontsize=7, ncol=2)
    margin_axis.grid(alpha=0.3)

    # loop gain at a few levels of the worst corner
    _, supply, _ = run_conditions(worst_folder)
    picks = sorted({round(value / LEVEL_STEP) for value in BODE_LEVELS + [supply - 0.1]}
                   | {worst_index})
    for index in picks:
        frequency, gain_db, phase = read_loop(worst_folder, index)
        line, = gain_axis.semilogx(frequency, gain_db, linewidth=1.0,
                                   label=f"{index * LEVEL_STEP:g} V")
        phase_axis.semilogx(frequency, phase, linewidth=1.0, color=line.get_color())
    gain_axis.axhline(0, color="k", linewidth=0.6)
    phase_axis.axhline(-180 + MARGIN_MIN, color="k", linewidth=0.8, linestyle="--")
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_title(f"Loop gain at {corner}", fontsize=10)
    gain_axis.legend(loc="lower left", fontsize=7, title="input level", title_fontsize=7)
    gain_axis.grid(alpha=0.3)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.grid(alpha=0.3)
    plt.setp(gain_axis.get_xticklabels(), visible=False)

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, netlist_caption(runs[0][1]) + " Buffer alone, input through 50 ohm.")
    save(figure, target)


# ----------------------------------------------------------------------------
#  Pad leakage
# ----------------------------------------------------------------------------
def plot_leak(run, target):
    groups = {}
    for name, folder in run_folders(run, "leak").items():
        corner = name.split("_temp_")[0]
        process, supply, temp = run_conditions(folder)
        pad, current_on, current_off = waveform.read_columns(
            folder / "leak.dat", ["v(sweep)", "i(vpadon)", "i(vpadoff)"])
        groups.setdefault(corner, []).append((temp, process, supply, pad, current_on, current_off))
    order = [corner for corner in CORNERS if corner in groups] + \
            sorted(corner for corner in groups if corner not in CORNERS)

    figure, axes = plt.subplots(1, len(order), figsize=(4 * len(order) + 0.5, 4), sharey=True,
                                squeeze=False)
    for axis, corner in zip(axes[0], order):
        curves = sorted(groups[corner], key=lambda curve: curve[0])
        process, supply = curves[0][1], curves[0][2]
        for temp, _, _, pad, current_on, current_off in curves:
            colour = TEMP_COLOURS.get(temp)
            line, = axis.semilogy(pad, np.abs(current_on) * 1e9, color=colour, linewidth=1.0,
                                  label=f"{temp:g} C, on")
            axis.semilogy(pad, np.abs(current_off) * 1e9, color=line.get_color(),
                          linestyle="none", marker="o", markersize=3.5, fillstyle="none",
                          markeredgewidth=0.7, label=f"{temp:g} C, off")
        axis.axhline(LEAK_MAX, color="k", linewidth=0.8, linestyle="--")
        axis.set_xlabel("pad voltage (V)")
        axis.set_title(f"{process} process, {supply:g} V", fontsize=10)
        axis.grid(alpha=0.3)
        axis.set_ylim(top=100)
        axis.legend(loc="upper center", fontsize=7, ncol=3)
    axes[0][0].set_ylabel("|I(PAD)| (nA)")

    temps = sorted({curve[0] for curves in groups.values() for curve in curves})
    figure.suptitle(f"Pad leakage, buffer on and off, {' and '.join(order)} corners with the "
                    f"temperature set to {', '.join(f'{temp:g}' for temp in temps)} C",
                    fontsize=10)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    first = next(iter(run_folders(run, "leak").values()))
    caption(figure, netlist_caption(first) + f" Dashed line at {LEAK_MAX:g} nA. A dip marks a "
            "change of sign.")
    save(figure, target)


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------
PLOTS = {"settle": plot_settle, "stability": plot_stability, "leak": plot_leak}


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        sys.exit(f"usage: plot_datasheet.py {'|'.join(PLOTS)} RUN_FOLDER PNG")
    PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])


if __name__ == "__main__":
    waveform.run(main)
