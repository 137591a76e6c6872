# ============================================================================
#  plot_frame.py    datasheet plot of the whole-circuit frame
# ============================================================================
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import waveform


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
    upper.set_title("Whole-circuit frame at tt, transistors with the extracted core")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_frame.py FRAME_DAT PNG")
    main(sys.argv[1], sys.argv[2])
