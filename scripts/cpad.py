# ============================================================================
#  cpad.py    pad capacitance from a current-pulse ramp
# ============================================================================
import numpy as np

import waveform
from waveform import WaveformError

RAMP_LOW       = 0.6      # V
RAMP_HIGH      = 1.2      # V
MINIMUM_POINTS = 5


def ramp_span(pad):
    """Slice of the samples on the first rising pass of the pad from 0.6 to 1.2 V."""
    below = np.flatnonzero(pad < RAMP_LOW)
    if below.size == 0:
        raise WaveformError(f"pad never goes below {RAMP_LOW} V "
                            f"(minimum {pad.min():.3f} V), so the ramp does not cover "
                            f"{RAMP_LOW} to {RAMP_HIGH} V")
    above = np.flatnonzero(pad[below[0]:] >= RAMP_HIGH)
    if above.size == 0:
        raise WaveformError(f"pad never rises from {RAMP_LOW} to {RAMP_HIGH} V "
                            f"(maximum {pad[below[0]:].max():.3f} V after it was "
                            f"below {RAMP_LOW} V)")
    end = below[0] + above[0]
    start = below[below < end][-1] + 1
    if end - start < MINIMUM_POINTS:
        raise WaveformError(f"{end - start} samples between {RAMP_LOW} and {RAMP_HIGH} V, "
                            f"at least {MINIMUM_POINTS} needed")
    return slice(start, end)


def measure(time, pad, current):
    """Pad capacitance in F, from the pad ramp and the current injected into it."""
    span = ramp_span(pad)
    ramp_time = time[span] - time[span].mean()
    slope = np.polyfit(ramp_time, pad[span], 1)[0]
    mean_current = current[span].mean()

    if not slope > 0:
        raise WaveformError(f"pad slope {slope:.4g} V/s between {RAMP_LOW} and "
                            f"{RAMP_HIGH} V is not positive")
    if not mean_current > 0:
        raise WaveformError(f"injected current {mean_current:.4g} A between {RAMP_LOW} "
                            f"and {RAMP_HIGH} V is not positive")
    return mean_current / slope


def main():
    time, pad, current = waveform.read_columns(waveform.data_path("cpad.dat"),
                                               ["time", "v(pad)", "i(vinj)"])
    waveform.print_figure("cpad_fF", measure(time, pad, current) * 1e15)


if __name__ == "__main__":
    waveform.run(main)
