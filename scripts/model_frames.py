# ============================================================================
#  model_frames.py    model settling over a train of frames
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

import model_decks
import settle
import waveform
from waveform import WaveformError

LEVEL_STEP   = 0.1        # V, between frame levels
LEVEL_EDGE   = 0.1        # V, from each rail to the outer levels
FRAME        = 2e-6       # s, one level held
PIECE        = 40         # steps of the train in one ngspice run
OSDI         = model_decks.ROOT / "build" / "model" / "gpb_core.osdi"
RECORD_TITLE = "Model settling over the input range"
DEFAULT      = "signoff/gulpadbuffer.toml"
UNITS        = {"isn": "A", "vsn": "V", "gn": "S", "isn1": "K", "isn2": "K2", "gn1": "K",
                "gn2": "K2", "isp": "A", "vsp": "V", "gp": "S", "isp1": "K", "isp2": "K2",
                "gp1": "K", "gp2": "K2", "tleak": "K", "cpad": "F", "fun": "Hz", "fup": "Hz",
                "vonn": "V", "vonp": "V", "vwn": "V", "vwp": "V", "vonz": "V", "fz": "Hz",
                "fp2n": "Hz", "fp2p": "Hz", "srrise": "V/s", "srfall": "V/s",
                "vomin": "V", "vomax": "V"}


# ----------------------------------------------------------------------------
#  Train
# ----------------------------------------------------------------------------
def frame_levels(vdd):
    """0.1 V, 0.2 V and so on, and VDD minus 0.1 V at the top."""
    top = round(vdd - LEVEL_EDGE, 6)
    count = int(np.floor((top - LEVEL_EDGE) / LEVEL_STEP + 1e-6)) + 1
    levels = [round(LEVEL_EDGE + LEVEL_STEP * index, 6) for index in range(count)]
    if top - levels[-1] > 1e-6:
        levels.append(top)
    return levels


def train(count):
    """Level indices that pass every ordered pair of distinct levels exactly once.

    Every level of the complete directed graph has as many ways in as out, so
    an Eulerian circuit exists and Hierholzer's method finds it.
    """
    unused = {level: [other for other in reversed(range(count)) if other != level]
              for level in range(count)}
    stack, circuit = [0], []
    for _ in range(2 * count * (count - 1) + 1):
        if not stack:
            break
        level = stack[-1]
        if unused[level]:
            stack.append(unused[level].pop())
        else:
            circuit.append(stack.pop())
    if stack or len(circuit) != count * (count - 1) + 1:
        raise WaveformError(f"the train of {count} levels did not close")
    return circuit[::-1]


# ----------------------------------------------------------------------------
#  Corner inputs
# ----------------------------------------------------------------------------
def corner_inputs(frames, corner):
    """Supply, temperature and model card of the model bench run at corner."""
    run = frames / corner / "spec" / "model" / corner
    header = run / "header.spice"
    card = run / "gpb_model.spice"
    for path in (header, card):
        if not path.is_file():
            raise WaveformError(f"there is no file {path}, so the model bench did not "
                                f"finish at {corner}")
    text = header.read_text()
    supply = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    temperature = re.search(r"^\.temp\s+([0-9.eE+-]+)", text, re.MULTILINE)
    if not supply or not temperature:
        raise WaveformError(f"{header}: no .param vdd or .temp line")
    lines = [line for line in card.read_text().splitlines() if line.startswith(".model")]
    if len(lines) != 1:
        raise WaveformError(f"{card}: {len(lines)} .model lines, exactly one needed")
    return float(supply.group(1)), float(temperature.group(1)), lines[0]


def pieces(order):
    """The train cut into runs of PIECE steps, each starting where the last one ended.

    One run of several hundred microseconds lost its timestep to about 1 ps in
    a settled frame at ff_hot and ran for minutes, while the same steps in a
    short run did not, so the train is simulated in pieces.
    """
    return [order[start:start + PIECE + 1] for start in range(0, len(order) - 1, PIECE)]


def card_values(card):
    return dict(field.split("=") for field in card.split()[3:])


# ----------------------------------------------------------------------------
#  Simulation and measurement
# ----------------------------------------------------------------------------
def run_train(folder, supply, temperature, card, levels, order):
    points = model_decks.step_points([levels[index] for index in order], FRAME)
    source = model_decks.pwl(points)

    # long PWL as continuation lines
    fields = source.split(" ")
    source = "\n+ ".join(" ".join(fields[start:start + 16])
                         for start in range(0, len(fields), 16))
    body = f"""model frame train
.param vdd={supply}
.temp {temperature}
.options reltol=1e-5 method=gear
{card}

""" + model_decks.supplies() + f"""\
VIN    in     0      {source}
RIN    in     pad    50
NDUT pad out ibias pd fc biasok vdd 0 {card.split()[1]}
CLOAD  out    0      {model_decks.LOAD}

"""
    # The OSDI library is loaded here, since no signoff .spiceinit is in effect.
    end = len(order) * FRAME
    body += model_decks.control([f"pre_osdi {OSDI}", "save v(pad) v(out)",
                                 f"tran 1n {end:.6g} 0 1n"], "train.dat", ["v(pad)", "v(out)"])
    folder.mkdir(parents=True, exist_ok=True)
    model_decks.run("train", body, folder)
    return waveform.read_columns(folder / "train.dat", ["time", "v(pad)", "v(out)"])


def measure_train(time, pad, out, levels, order):
    """Settling time in s of every step, with its levels, and the failures."""
    results, failures = [], []
    for number in range(1, len(order)):
        start_level, end_level = levels[order[number - 1]], levels[order[number]]
        swing = end_level - start_level
        begin, end = number * FRAME, (number + 1) * FRAME
        name = f"{start_level:.2f} to {end_level:.2f} V"
        try:
            # step time as in the settle bench, 10 % of the pad swing
            after = np.flatnonzero((time >= begin) & ((pad - start_level) / swing >= 0.1))
            if after.size == 0 or after[0] == 0:
                raise WaveformError(f"pad never steps from {name}")
            index = after[0] - 1
            start = waveform.crossing_time(time, pad, index, start_level + 0.1 * swing)
            final = out[waveform.window(time, begin, end, settle.FINAL_FRACTION)].mean()
            found = settle.settling_time(time, out, start, end, final,
                                         settle.BAND * abs(swing), name)
            results.append((found, start_level, end_level))
        except WaveformError as error:
            failures.append(f"{name}: {error}")
    return results, failures


# ----------------------------------------------------------------------------
#  Record
# ----------------------------------------------------------------------------
def table(rows, header):
    widths = [max(len(str(row[column])) for row in rows + [header])
              for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    title = " ".join(str(cell).ljust(width) for cell, width in zip(header, widths))
    lines = [rule, title.rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    return "\n".join(lines + [rule])


def write_record(path, config, corners, outcome):
    lines = [f".. Generated by scripts/model_frames.py through `make frames`. Do not edit.",
             "", "=" * len(RECORD_TITLE), RECORD_TITLE, "=" * len(RECORD_TITLE), ""]
    lines += [
        "The Verilog-A model of gpb_core (model/gpb_core.va) is run at each corner with the",
        "parameters that the model bench took from the transistors at that corner. The",
        "pad is driven through 50 ohm with 1 ns edges and OUT is loaded with 5 pF. The",
        "levels run from 0.1 V in steps of 0.1 V up to VDD minus 0.1 V, and the train",
        "passes every ordered pair of distinct levels once, so every step in both",
        f"directions is taken. Each level is held for {FRAME * 1e6:g} us. The settling",
        "time is counted from the pad's crossing of 10 % of its step to the last exit of",
        "OUT from a band of 0.1 % of the step around its final value, as in the settle",
        "bench. The model runs with reltol=1e-5 because the band of a 0.1 V step is",
        "0.1 mV, and with Gear integration. The train is simulated in pieces of",
        f"{PIECE} steps, each starting from the operating point at its first level,",
        "because a single run lost its timestep in a settled frame at ff_hot.", "",
        "The record was written by these commands, from the project's root.", "",
        "::", "",
        f"    make frames MODEL_CONFIG={config}",
    ]
    for corner in corners:
        lines.append(f"    signoff sim {config} model --corner {corner} -j 1 "
                     f"--out build/frames/{corner}")
    lines += [""]
    if config != DEFAULT:
        lines += [f"The configuration {config} includes {DEFAULT} and adds the model bench",
                  "to it, because that bench is not in the sign-off configuration yet.", ""]

    # results
    section = "1. Worst settling time"
    lines += [section, "=" * len(section), ""]
    rows = []
    for corner in corners:
        result = outcome[corner]
        if "results" not in result or not result["results"]:
            rows.append((corner, "none", "", "", "", "failed"))
            continue
        for direction, sign in (("rising", 1), ("falling", -1)):
            steps = [item for item in result["results"] if sign * (item[2] - item[1]) > 0]
            if not steps:
                rows.append((corner, direction, "", "", "", "0"))
                continue
            worst = max(steps)
            rows.append((corner, direction, f"{worst[1]:.2f}", f"{worst[2]:.2f}",
                         f"{worst[0] * 1e9:.1f}", str(len(steps))))
    measured = [(item[0], corner, item[1], item[2]) for corner in corners
                for item in outcome[corner].get("results", [])]
    if measured:
        worst = max(measured)
        lines += [f"The worst step of the whole train is {worst[2]:.2f} to {worst[3]:.2f} V "
                  f"at {worst[1]}, which settles in {worst[0] * 1e9:.1f} ns.", ""]
    lines += ["The table below gives the slowest step of each direction at each corner.",
              "", table(rows, ("Corner", "Direction", "From (V)", "To (V)", "Settling (ns)",
                               "Steps")), ""]

    # parameters
    section = "2. Model parameters"
    lines += [section, "=" * len(section), ""]
    lines += ["The parameters below are those of the model card that the model bench wrote",
              "at each corner.", ""]
    names = []
    for corner in corners:
        for name in outcome[corner].get("values", {}):
            if name not in names:
                names.append(name)
    if names:
        rows = [(name, UNITS.get(name, ""))
                + tuple(outcome[corner].get("values", {}).get(name, "") for corner in corners)
                for name in names]
        lines += [table(rows, ("Parameter", "Unit") + tuple(corners)), ""]

    # failures
    section = "3. Failures"
    lines += [section, "=" * len(section), ""]
    failures = [(corner, message) for corner in corners
                for message in outcome[corner].get("failures", [])]
    if failures:
        lines += ["These steps or corners could not be measured.", ""]
        lines += [f"- {corner}: {message}" for corner, message in failures]
    else:
        lines += ["Every step at every corner settled and was measured."]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--frames", type=Path, required=True)
    parser.add_argument("--config", required=True)
    parser.add_argument("--record", type=Path, required=True)
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args()

    outcome = {}
    for corner in arguments.corners:
        result = outcome.setdefault(corner, {"failures": []})
        status = arguments.frames / f"{corner}.status"
        if status.is_file() and status.read_text().strip() != "exit 0":
            result["failures"].append(f"signoff sim of the model bench: "
                                      f"{status.read_text().strip()} "
                                      f"(see build/frames/{corner}.log)")
        try:
            supply, temperature, card = corner_inputs(arguments.frames, corner)
            result["values"] = card_values(card)
            levels = frame_levels(supply)
            result["results"] = []
            for number, piece in enumerate(pieces(train(len(levels)))):
                folder = arguments.frames / f"train_{corner}" / f"piece_{number:02d}"
                time, pad, out = run_train(folder, supply, temperature, card, levels, piece)
                results, failures = measure_train(time, pad, out, levels, piece)
                result["results"] += results
                result["failures"] += failures
        except WaveformError as error:
            result["failures"].append(str(error))
        worst = max(result.get("results", []), default=None)
        if worst:
            print(f"{corner}: worst {worst[0] * 1e9:.1f} ns, {worst[1]:.2f} to "
                  f"{worst[2]:.2f} V, {len(result['failures'])} failures")
        else:
            print(f"{corner}: no step measured", file=sys.stderr)

    write_record(arguments.record, arguments.config, arguments.corners, outcome)
    if any(result["failures"] for result in outcome.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()
