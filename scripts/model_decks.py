# ============================================================================
#  model_decks.py    ngspice decks of the model bench and frames
# ============================================================================
import subprocess
from pathlib import Path

from waveform import WaveformError

ROOT    = Path(__file__).resolve().parents[1]
PARENTS = ["spice/buffer.spice", "spice/gpb_core.spice"]
LOAD    = "5p"


# ----------------------------------------------------------------------------
#  Deck parts
# ----------------------------------------------------------------------------
def parent_subcircuits():
    """buffer_amp, buffer and gpb_core without their .include lines.

    signoff supplies the leaf cells, drawn ones as extracted, so the parents
    must not pull in the schematics of their children again.
    """
    lines = []
    for name in PARENTS:
        text = (ROOT / name).read_text()
        lines += [line for line in text.splitlines()
                  if not line.lstrip().lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def supplies():
    return """\
VDD    vdd    0      {vdd}
IBIAS  0      ibias  10u
RBIAS  ibias  0      10meg
VPD    pd_in  0      0
RPD    pd_in  pd     50
VFC    fc_in  0      0
RFC    fc_in  fc     50
"""


def pwl(points):
    """PWL source text from (time in s, level in V) pairs."""
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def step_points(levels, frame, edge=1e-9):
    """PWL points of a train that holds each level for one frame, with edge-long steps."""
    points = [(0.0, levels[0])]
    for number, level in enumerate(levels[1:], start=1):
        points += [(number * frame, levels[number - 1]), (number * frame + edge, level)]
    points.append((len(levels) * frame, levels[-1]))
    return points


def control(lines, data, columns):
    """Control block with one thread that writes columns to data."""
    return (".control\nset num_threads=1\n" + "\n".join(lines) + "\n"
            "set wr_singlescale\nset wr_vecnames\n"
            f"wrdata {data} {' '.join(columns)}\n.endc\n.end\n")


# ----------------------------------------------------------------------------
#  Running
# ----------------------------------------------------------------------------
def run(name, text, folder):
    """Write folder/name.sp, run it in batch mode there and return its log text."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveformError(f"{deck}: ngspice exit status {result.returncode}, see {log}")

    # ngspice can exit 0 after an error, so the log is read as well
    for line in (result.stdout + result.stderr).splitlines():
        if "error" in line.lower():
            raise WaveformError(f"{deck}: {line.strip()} (see {log})")
    return result.stdout
