# ============================================================================
#  model_bench.py    model parameters and agreement at one corner
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

import cpad
import model_decks
import model_params
import settle
import waveform
from waveform import WaveformError

LEVEL_STEP  = 0.05        # V, between closed-loop AC levels
LEVEL_EDGE  = 0.1         # V, from each rail to the first and last level
MODEL_CARD  = "gpb_model.spice"
MODEL_NAME  = "gpb_model"
LEAF_CELLS  = ["clamp_n", "clamp_p", "pair_n", "pair_p", "bias", "biasok", "summing",
               "classab"]
FIT_CELSIUS = [0, 27, 55, 85]   # C, clamp leakage fit over the specified range
PAD_CELSIUS = 85                # C, model against transistors, pad current row
SPARE_CELSIUS = 70              # C, the same comparison at a temperature outside the fit
PAD_EDGE    = 0.1               # V, from each rail to the outer pad levels
PAD_MIDDLE  = 0.9               # V
SWEEP_STEP  = 0.01              # V
CORE_STEP   = 0.05              # V, gpb_core pad sweep, a grid that holds every pad level


# ----------------------------------------------------------------------------
#  Environment
# ----------------------------------------------------------------------------
def environment():
    values = {}
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER"]:
        if not os.environ.get(name):
            raise WaveformError(f"{name} is not set, so this is not a signoff run")
        values[name] = os.environ[name]
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(values[name]).is_file():
            raise WaveformError(f"{name}: there is no file {values[name]}")

    # every leaf of gpb_core must come from signoff
    netlist = Path(values["SIGNOFF_NETLIST"]).read_text().lower()
    missing = [cell for cell in LEAF_CELLS if f".subckt {cell} " not in netlist]
    if missing:
        raise WaveformError(f"{values['SIGNOFF_NETLIST']} lacks {' '.join(missing)}")
    try:
        values["vdd"] = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise WaveformError(f"SIGNOFF_VDD is '{values['SIGNOFF_VDD']}', not a number") from None
    return values


def transistor_deck(title, env, body):
    return (f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            f".include parents.spice\n\n{body}")


def levels(vdd):
    count = int(round((vdd - 2 * LEVEL_EDGE) / LEVEL_STEP)) + 1
    return [round(LEVEL_EDGE + LEVEL_STEP * index, 6) for index in range(count)]


# ----------------------------------------------------------------------------
#  Block runs on the transistors
# ----------------------------------------------------------------------------
def run_leakage(env, folder):
    body = """\
VDD      vdd    0      {vdd}
VSCAN    scan   0      0
ESWEEP   sweep  0      scan 0 {vdd}
VPADON   sweep  padon  0
VPADOFF  sweep  padoff 0

* buffer on
IBON     0      ibon   10u
RBON     ibon   0      10meg
VPDON    pdson  0      0
RPDON    pdson  pdon   50
VFCON    fcson  0      0
RFCON    fcson  fcon   50
CLON     outon  0      5p
xon  padon  outon  ibon  pdon  pdon  fcon  biasokon  vdd 0 gpb_core

* buffer off, fast charge held as in reset, IBIAS from a kit current source
* because the macro takes none in power-down
XIBOFF   iboff  vdd    ibias_source
VPDOFF   pdsoff 0      {vdd}
RPDOFF   pdsoff pdoff  50
VFCOFF   fcsoff 0      {vdd}
RFCOFF   fcsoff fcoff  50
CLOFF    outoff 0      5p
xoff padoff outoff iboff pdoff pdoff fcoff biasokoff vdd 0 gpb_core

"""
    # 51 points: the worst current and the output range lie at the rails, and
    # each point of two gpb_cores costs a whole operating point in HSPICE mode
    body += model_decks.control(["dc VSCAN 0 1 0.02"], "leak.dat",
                                ["v(sweep)", "i(vpadon)", "i(vpadoff)", "v(outon)"])
    body = f".include {model_decks.ROOT / 'bench' / 'ibias_source.spice'}\n" + body
    model_decks.run("leak", transistor_deck("pad leakage and output range", env, body), folder)
    return model_params.leakage_file(folder / "leak.dat")


def pad_levels(vdd):
    return [PAD_EDGE, PAD_MIDDLE, round(vdd - PAD_EDGE, 6)]


def sweep_control(celsius, columns, prefix, start, top, step):
    """Control block of DC pad sweeps, one a temperature, each written to PREFIX_T.dat."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for temperature in celsius:
        lines += [f"option temp={temperature}", f"dc VSWEEP {start} {top} {step}",
                  f"wrdata {prefix}_{temperature}.dat {' '.join(columns)}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_clamp_leakage(env, folder):
    """Clamp parameters fitted over temperature, and gpb_core's pad current at the levels.

    The clamps and gpb_core run as two decks. signoff runs ngspice in its
    HSPICE mode, where a DC sweep finds every point's operating point from
    the start, and gpb_core's 300 devices then cost about 0.13 s a point: the
    clamps take the fine sweep at every fit temperature, and gpb_core only a
    CORE_STEP grid from PAD_EDGE to VDD - PAD_EDGE at the two temperatures of
    the row, on which every pad level lies.
    """
    body = f"""\
VSWEEP   sweep  0      0
VCLAMPN  sweep  padn   0
VCLAMPP  sweep  padp   0
VDD      vdd    0      {{vdd}}
xn padn 0 clamp_n
xp padp vdd clamp_p

"""
    celsius = sorted(set(FIT_CELSIUS + [SPARE_CELSIUS]))
    body += sweep_control(celsius, ["v(sweep)", "i(vclampn)", "i(vclampp)"], "clamps",
                          0, env["vdd"], SWEEP_STEP)
    model_decks.run("clamps", transistor_deck("clamp leakage over temperature", env, body), folder)
    clamps = model_params.clamp_leakage_files(
        [folder / f"clamps_{temperature}.dat" for temperature in FIT_CELSIUS], FIT_CELSIUS,
        env["vdd"])

    body = f"""\
VSWEEP   sweep  0      0
VCORE    sweep  pad    0
{model_decks.supplies()}CLOAD    out    0      {model_decks.LOAD}
XDUT pad out ibias pd pd fc biasok vdd 0 gpb_core

"""
    celsius = [PAD_CELSIUS, SPARE_CELSIUS]
    levels = pad_levels(env["vdd"])
    body += sweep_control(celsius, ["v(sweep)", "i(vcore)"], "core_pad",
                          levels[0], levels[-1], CORE_STEP)
    model_decks.run("core_pad", transistor_deck("gpb_core pad current at the levels", env, body),
                    folder)
    transistor = {temperature: model_params.pad_current_file(
                      folder / f"core_pad_{temperature}.dat", levels, "i(vcore)")
                  for temperature in celsius}
    return clamps, transistor


def run_model_leakage(env, folder):
    """The model's pad current at the levels, at PAD_CELSIUS and SPARE_CELSIUS."""
    body = f"""\
VSWEEP   sweep  0      0
VCORE    sweep  pad    0
{model_decks.supplies()}CLOAD    out    0      {model_decks.LOAD}
NDUT pad out ibias pd fc biasok vdd 0 {MODEL_NAME}

"""
    celsius = [PAD_CELSIUS, SPARE_CELSIUS]
    body += sweep_control(celsius, ["v(sweep)", "i(vcore)"], "model_pad",
                          0, env["vdd"], SWEEP_STEP)
    deck = (f"pad current, model\n.include {env['SIGNOFF_HEADER']}\n"
            f".include {MODEL_CARD}\n\n{body}")
    model_decks.run("model_pad", deck, folder)
    levels = pad_levels(env["vdd"])
    return {temperature: model_params.pad_current_file(
                folder / f"model_pad_{temperature}.dat", levels, "i(vcore)")
            for temperature in celsius}


def run_cpad(env, folder):
    # as the cpad bench: 40 nA holds PAD near 0.4 V, then 1 uA charges it
    body = model_decks.supplies() + """\
IINJ   0      inj    pwl(0 40n 100n 40n 101n 1.04u)
RINJ   inj    0      10meg
VINJ   inj    pad    0
CLOAD  out    0      5p
XDUT pad out ibias pd pd fc biasok vdd 0 gpb_core

"""
    body += model_decks.control(["save v(pad) i(VINJ)", "tran 1n 800n 0 1n"], "cpad.dat",
                                ["v(pad)", "i(vinj)"])
    model_decks.run("cpad", transistor_deck("pad capacitance", env, body), folder)
    time, pad, current = waveform.read_columns(folder / "cpad.dat",
                                               ["time", "v(pad)", "i(vinj)"])
    return cpad.measure(time, pad, current)


def run_closed_loop(env, folder):
    body = model_decks.supplies().replace("VPD    pd_in  0      0\nRPD    pd_in  pd     50\n",
                                          "VPD    pd     0      0\n")
    body = body.replace("VFC    fc_in  0      0\nRFC    fc_in  fc     50\n",
                        "VFC    fc     0      0\n")
    body += f"""\
VIN    in     0      dc {LEVEL_EDGE} ac 1
RIN    in     pad    50
XDUT pad out ibias pd pd fc biasok vdd 0 gpb_core
CLOAD  out    0      {model_decks.LOAD}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""
    steps = levels(env["vdd"])
    for index, level in enumerate(steps):
        body += (f"alter VIN dc = {level}\nac dec 20 10k 100meg\n"
                 "let out_re = real(v(out))\nlet out_im = imag(v(out))\n"
                 f"wrdata ac_{index:02d}.dat out_re out_im\n")
    body += ".endc\n.end\n"
    model_decks.run("ac", transistor_deck("closed-loop response into 5 pF", env, body), folder)
    paths = [folder / f"ac_{index:02d}.dat" for index in range(len(steps))]
    return model_params.closed_loop_files(paths, steps)


def run_slew(env, folder):
    low, high = LEVEL_EDGE, env["vdd"] - LEVEL_EDGE
    source = model_decks.pwl([(0, low), (0.5e-6, low), (0.501e-6, high), (2.5e-6, high),
                              (2.501e-6, low), (4.5e-6, low)])
    body = model_decks.supplies() + f"""\
VIN    in     0      {source}
RIN    in     pad    50
XDUT pad out ibias pd pd fc biasok vdd 0 gpb_core
CLOAD  out    0      {model_decks.LOAD}

"""
    body += model_decks.control(["save v(pad) v(out)", "tran 0.5n 4.5u 0 1n"], "slew.dat",
                                ["v(pad)", "v(out)"])
    model_decks.run("slew", transistor_deck("slew over the whole range", env, body), folder)
    return model_params.slew_file(folder / "slew.dat")


# ----------------------------------------------------------------------------
#  Settling, transistors and model
# ----------------------------------------------------------------------------
SETTLE_SOURCE = "pwl(0 0.4 1u 0.4 1.001u 1.4 3u 1.4 3.001u 0.4 5u 0.4)"


def settle_body(device):
    body = model_decks.supplies() + f"""\
VIN    in     0      {SETTLE_SOURCE}
RIN    in     pad    50
{device}
CLOAD  out    0      {model_decks.LOAD}

"""
    return body


def settle_times(name, folder):
    time, pad, out = waveform.read_columns(folder / f"{name}.dat", ["time", "v(pad)", "v(out)"])
    rise, fall = settle.measure(time, pad, out)
    return {"rise": rise, "fall": fall}


def run_settle(env, folder):
    body = settle_body("XDUT pad out ibias pd pd fc biasok vdd 0 gpb_core")
    body += model_decks.control(["save v(pad) v(out)", "tran 0.5n 5u 0 1n"], "settle.dat",
                                ["v(pad)", "v(out)"])
    model_decks.run("settle", transistor_deck("0.4 to 1.4 V step, transistors", env, body),
                    folder)
    return settle_times("settle", folder)


def run_model_settle(env, folder):
    # The OSDI library is loaded by the .spiceinit that signoff writes from [spice] osdi.
    body = settle_body(f"NDUT pad out ibias pd fc biasok vdd 0 {MODEL_NAME}")
    body += model_decks.control(["save v(pad) v(out)", "tran 0.5n 5u 0 1n"],
                                "model_settle.dat", ["v(pad)", "v(out)"])
    deck = (f"0.4 to 1.4 V step, model\n.include {env['SIGNOFF_HEADER']}\n"
            f".include {MODEL_CARD}\n\n{body}")
    model_decks.run("model_settle", deck, folder)
    return settle_times("model_settle", folder)


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------
def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    (folder / "parents.spice").write_text(model_decks.parent_subcircuits())
    figure = waveform.print_figure

    # block runs
    leakage, state, out_low, out_high = run_leakage(env, folder)
    figure("leak_nA", leakage * 1e9)
    print(f"# worst leakage with the buffer {state}", file=sys.stderr)
    figure("out_min_mV", out_low * 1e3)
    figure("out_max_mV", out_high * 1e3)

    clamps, pad_transistor = run_clamp_leakage(env, folder)

    capacitance = run_cpad(env, folder)
    figure("cpad_fF", capacitance * 1e15)

    pairs, zero, pole2_n, pole2_p, widest = run_closed_loop(env, folder)
    figure("bandwidth_MHz", widest / 1e6)
    figure("bandwidth_nmos_MHz", pairs["fun"] / 1e6)
    figure("bandwidth_pmos_MHz", pairs["fup"] / 1e6)
    figure("pair_n_on_V", pairs["vonn"])
    figure("pair_p_on_V", pairs["vonp"])
    figure("pair_n_width_mV", pairs["vwn"] * 1e3)
    figure("pair_p_width_mV", pairs["vwp"] * 1e3)
    figure("pole2_MHz", min(pole2_n, pole2_p) / 1e6)
    figure("pole2_nmos_MHz", pole2_n / 1e6)
    figure("pole2_pmos_MHz", pole2_p / 1e6)
    if np.isfinite(zero):
        figure("zero_MHz", zero / 1e6)
    else:
        print("# no loop zero where the NMOS pair conducts", file=sys.stderr)

    slew_rise, slew_fall = run_slew(env, folder)
    figure("slew_rise_V_per_us", slew_rise / 1e6)
    figure("slew_fall_V_per_us", slew_fall / 1e6)

    # model parameters
    values = model_params.model_parameters(clamps, capacitance, pairs, zero,
                                           (pole2_n, pole2_p), slew_rise, slew_fall,
                                           out_low, out_high)
    (folder / MODEL_CARD).write_text(
        f"* generated by scripts/model_bench.py at {env['SIGNOFF_CORNER']}\n"
        + model_params.model_card(MODEL_NAME, values))

    # pad current against the transistors, buffer on
    pad_model = run_model_leakage(env, folder)
    levels = pad_levels(env["vdd"])
    for temperature, name in [(PAD_CELSIUS, "pad_current_error_pct"),
                              (SPARE_CELSIUS, f"pad_current_error_{SPARE_CELSIUS}C_pct")]:
        for level, transistor, model in zip(levels, pad_transistor[temperature],
                                            pad_model[temperature]):
            label = f"{temperature}C_{level * 1e3:.0f}mV"
            figure(f"pad_transistor_{label}_pA", transistor * 1e12)
            figure(f"pad_model_{label}_pA", model * 1e12)
        error, level = model_params.pad_current_error(levels, pad_transistor[temperature],
                                                      pad_model[temperature])
        figure(name, error)
        print(f"# worst pad current error at {temperature} C with the pad at {level:.2f} V",
              file=sys.stderr)

    # agreement on the 0.4 to 1.4 V step
    transistor = run_settle(env, folder)
    model = run_model_settle(env, folder)
    for name in ["rise", "fall"]:
        figure(f"settle_transistor_{name}_ns", transistor[name] * 1e9)
        figure(f"settle_model_{name}_ns", model[name] * 1e9)
    error, worst = model_params.agreement(transistor, model)
    figure("settle_transistor_ns", transistor[worst] * 1e9)
    figure("settle_model_ns", model[worst] * 1e9)
    figure("settle_error_pct", error)


if __name__ == "__main__":
    waveform.run(main)
