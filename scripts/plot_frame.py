# ============================================================================
#  plot_frame.py    datasheet plot of the whole-circuit frame
# ============================================================================
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import waveform
from plot_datasheet import caption, netlist_caption, run_label


def main(source, target):
    time, pad, out, ready = waveform.read_columns(source, ["time", "v(pad)", "v(out)", "v(ready)"])
    time = time * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, pad, label="PAD", linewidth=1.0)
    upper.plot(time, out, label="OUT", linewidth=1.0, linestyle="--")
    upper.set_ylabel("V")
    upper.legend(loc="upper left")
    upper.grid(alpha=0.3)
    lower.plot(time, ready, color="tab:green", linewidth=1.0)
    lower.set_ylabel("READY (V)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    folder = Path(source).parent
    upper.set_title(f"Whole-circuit frame at {folder.name} ({run_label(folder)})", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, netlist_caption(folder))
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_frame.py FRAME_DAT PNG")
    waveform.run(lambda: main(sys.argv[1], sys.argv[2]))
