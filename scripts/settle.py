# ============================================================================
#  settle.py    output settling after the pad steps
# ============================================================================
import numpy as np

import waveform
from waveform import WaveformError

STEP_THRESHOLD = 0.1      # of the pad swing, from the old level
BAND           = 1e-3     # of the pad swing
FINAL_FRACTION = 0.05     # of the segment, for the final value
MINIMUM_FOLLOW = 0.5      # of the pad swing
SLEW_LOW       = 0.2      # of the output move, ends of the slew rate
SLEW_HIGH      = 0.8


def find_steps(time, pad):
    """List of (step time, +1 rising or -1 falling) for every pad step."""
    low, high = pad.min(), pad.max()
    lower = low + STEP_THRESHOLD * (high - low)
    upper = high - STEP_THRESHOLD * (high - low)

    # Step time: the pad crosses 10 % of its swing away from its old level.
    marks = np.flatnonzero((pad <= lower) | (pad >= upper))
    high_side = pad[marks] >= upper
    steps = []
    for change in np.flatnonzero(high_side[1:] != high_side[:-1]):
        index = marks[change]
        direction = 1 if high_side[change + 1] else -1
        level = lower if direction > 0 else upper
        steps.append((waveform.crossing_time(time, pad, index, level), direction))
    return steps


def settling_time(time, out, start, end, final, band, name):
    """Time from start to the last exit of out from final +- band before end."""
    tail = waveform.window(time, start, end, FINAL_FRACTION)
    if np.any(np.abs(out[tail] - final) > band):
        raise WaveformError(f"output does not settle after the {name} step: it is still "
                            f"outside {final:.4f} V +- {band * 1e3:.3g} mV in the last "
                            f"{FINAL_FRACTION:.0%} before {end * 1e9:.1f} ns")

    segment = np.flatnonzero((time >= start) & (time <= end))
    outside = segment[np.abs(out[segment] - final) > band]
    if outside.size == 0:
        raise WaveformError(f"output never leaves {final:.4f} V +- {band * 1e3:.3g} mV "
                            f"after the {name} step")
    last = outside[-1]
    edge = final + band if out[last] > final else final - band
    return waveform.crossing_time(time, out, last, edge) - start


def first_crossing(time, out, start, end, level, direction, name):
    """Time at which out first passes level in direction between start and end."""
    segment = np.flatnonzero((time >= start) & (time <= end))
    beyond = direction * (out[segment] - level) >= 0
    passes = np.flatnonzero(~beyond[:-1] & beyond[1:])
    if passes.size == 0:
        raise WaveformError(f"output never passes {level:.4f} V on the {name} step")
    return waveform.crossing_time(time, out, segment[passes[0]], level)


def slew_rate(time, out, start, end, initial, final, name):
    """Mean slope in V/s, as a magnitude, from 20 % to 80 % of the output move."""
    move = final - initial
    direction = 1 if move > 0 else -1
    low = first_crossing(time, out, start, end, initial + SLEW_LOW * move, direction, name)
    high = first_crossing(time, out, low, end, initial + SLEW_HIGH * move, direction, name)
    if not high > low:
        raise WaveformError(f"output jumps from 20 % to 80 % at once on the {name} step")
    return (SLEW_HIGH - SLEW_LOW) * abs(move) / (high - low)


def steps_with_levels(time, pad, out):
    """Pad steps with their segments and the output levels that settle before each."""
    swing = pad.max() - pad.min()
    if not swing > 0:
        raise WaveformError(f"pad is flat at {pad[0]:.4f} V")
    steps = find_steps(time, pad)
    rising = sum(direction > 0 for _, direction in steps)
    falling = len(steps) - rising
    if rising != 1 or falling != 1:
        raise WaveformError(f"pad has {rising} rising and {falling} falling steps, "
                            "exactly one of each is needed")

    # output levels at the end of each segment
    bounds = [time[0]] + [step_time for step_time, _ in steps] + [time[-1]]
    out_levels = [out[waveform.window(time, start, end, FINAL_FRACTION)].mean()
                  for start, end in zip(bounds, bounds[1:])]

    found = []
    for number, (step_time, direction) in enumerate(steps, start=1):
        name = "rising" if direction > 0 else "falling"

        # An output that follows less than half the step is not tracking the pad,
        # and a settling time measured on it would mean nothing.
        follow = direction * (out_levels[number] - out_levels[number - 1])
        if follow < MINIMUM_FOLLOW * swing:
            raise WaveformError(f"output moves {follow * 1e3:.1f} mV on the {name} pad "
                                f"step of {swing * 1e3:.1f} mV")
        found.append((name, step_time, bounds[number + 1],
                      out_levels[number - 1], out_levels[number]))
    return swing, found


def measure(time, pad, out):
    """Settling times in s of the rising and of the falling step, in that order."""
    swing, steps = steps_with_levels(time, pad, out)
    results = {name: settling_time(time, out, start, end, final, BAND * swing, name)
               for name, start, end, _, final in steps}
    return results["rising"], results["falling"]


def measure_slew(time, pad, out):
    """Slew rates in V/s of the rising and of the falling step, in that order."""
    _, steps = steps_with_levels(time, pad, out)
    results = {name: slew_rate(time, out, start, end, initial, final, name)
               for name, start, end, initial, final in steps}
    return results["rising"], results["falling"]


def main():
    time, pad, out = waveform.read_columns(waveform.data_path("settle.dat"),
                                           ["time", "v(pad)", "v(out)"])
    rise, fall = measure(time, pad, out)
    slew_rise, slew_fall = measure_slew(time, pad, out)
    waveform.print_figure("settle_ns", rise * 1e9)
    waveform.print_figure("settle_fall_ns", fall * 1e9)
    waveform.print_figure("slew_rise_V_per_us", slew_rise / 1e6)
    waveform.print_figure("slew_fall_V_per_us", slew_fall / 1e6)


if __name__ == "__main__":
    waveform.run(main)
