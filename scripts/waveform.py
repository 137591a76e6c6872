# ============================================================================
#  waveform.py    ngspice wrdata reader and waveform checks
# ============================================================================
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

MINIMUM_ROWS = 10

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class WaveformError(Exception):
    """A data file or waveform that cannot be measured."""


# ----------------------------------------------------------------------------
#  Data files
# ----------------------------------------------------------------------------
def data_path(file_name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder) / file_name


def read_columns(path, names):
    """Return the named columns of a wrdata file as float arrays, in the order asked."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    # header
    header = [name.lower() for name in lines[0][1]]
    if all(NUMBER.fullmatch(name) for name in header):
        raise WaveformError(f"{path}: no column names (the deck must set wr_vecnames)")
    positions = []
    for name in names:
        count = header.count(name.lower())
        if count == 0:
            raise WaveformError(f"{path}: no column {name} (columns are {' '.join(header)})")
        if count > 1:
            raise WaveformError(f"{path}: column {name} appears {count} times "
                                "(the deck must set wr_singlescale)")
        positions.append(header.index(name.lower()))

    # rows
    rows = lines[1:]
    if len(rows) < MINIMUM_ROWS:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least {MINIMUM_ROWS} needed")
    table = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} values "
                                f"for {len(header)} columns")
        for column, field in enumerate(fields):
            if not NUMBER.fullmatch(field):
                raise WaveformError(f"{path}:{number}: unreadable number '{field}'")
            table[row, column] = float(field)
        if not np.all(np.isfinite(table[row])):
            raise WaveformError(f"{path}:{number}: number out of range")

    # time axis
    if "time" in header:
        time = table[:, header.index("time")]
        backwards = np.flatnonzero(np.diff(time) < 0)
        if backwards.size:
            raise WaveformError(f"{path}:{rows[backwards[0] + 1][0]}: time runs backwards")
        if time[-1] <= time[0]:
            raise WaveformError(f"{path}: time does not advance")

    return [table[:, position] for position in positions]


# ----------------------------------------------------------------------------
#  Waveform helpers
# ----------------------------------------------------------------------------
def crossing_time(time, values, index, level):
    """Time at which values pass level between samples index and index + 1."""
    step = values[index + 1] - values[index]
    if step == 0:
        return float(time[index])
    fraction = (level - values[index]) / step
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def window(time, start, end, fraction=0.05, minimum=3):
    """Mask of the samples in the last fraction of the span from start to end."""
    mask = (time >= end - fraction * (end - start)) & (time <= end)
    if np.count_nonzero(mask) < minimum:
        raise WaveformError(f"fewer than {minimum} samples in the last {fraction:.0%} "
                            f"of {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    return mask


# ----------------------------------------------------------------------------
#  Output
# ----------------------------------------------------------------------------
def print_figure(name, value):
    if not math.isfinite(value):
        raise WaveformError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def run(measurement):
    """Call measurement and turn a WaveformError into a message and exit status 1."""
    try:
        measurement()
    except WaveformError as error:
        print(f"{Path(sys.argv[0]).name}: error: {error}", file=sys.stderr)
        sys.exit(1)
