# ============================================================================
#  test_model_params.py    model parameter fits on known answers
# ============================================================================
import math

import numpy as np
import pytest

import model_frames
import model_params
import waveform
from waveform import WaveformError

FREQUENCY = np.logspace(4, 8, 81)
S         = 2j * np.pi * FREQUENCY
STEP      = 0.5e-9
TIME      = np.arange(0.0, 4.5e-6, STEP)


def closed_loop(unity, pole2=math.inf, zero=math.inf):
    """Unity-gain response of the loop wu (1 + s / wz) / (s (1 + s / wp2)), frequencies in Hz."""
    wu, wz, wp2 = (2 * np.pi * value for value in (unity, zero, pole2))
    loop = wu * (1 + S / wz) / (S * (1 + S / wp2))
    return loop / (1 + loop)


def logistic(value):
    return 1 / (1 + np.exp(-value))


def ramp_steps(rise_rate, fall_rate, low=0.1, high=1.7, rising_first=True,
               first=0.5e-6, second=2.5e-6):
    """Pad steps and an output that follows each at a constant rate, then holds."""
    start, end = (low, high) if rising_first else (high, low)
    first_rate, second_rate = (rise_rate, fall_rate) if rising_first else (fall_rate, rise_rate)
    direction = 1 if rising_first else -1
    pad = np.where((TIME >= first) & (TIME < second), end, start)
    out = (start + direction * np.clip(first_rate * (TIME - first), 0, high - low)
           - direction * np.clip(second_rate * (TIME - second), 0, high - low))
    return pad, out


# ----------------------------------------------------------------------------
#  Closed-loop fit
# ----------------------------------------------------------------------------
def test_single_pole():
    # 20 ns time constant, 7.96 MHz
    tau = 20e-9
    unity, zero, pole2 = model_params.fit_closed_loop(FREQUENCY, 1 / (1 + S * tau))
    assert unity == pytest.approx(1 / (2 * np.pi * tau), rel=0.01)
    assert math.isinf(zero)
    assert pole2 > 20 * unity


@pytest.mark.parametrize("unity, pole2", [(5e6, 30e6), (10e6, 25e6), (4e6, 12e6)])
def test_two_poles(unity, pole2):
    found = model_params.fit_closed_loop(FREQUENCY, closed_loop(unity, pole2))
    assert found[0] == pytest.approx(unity, rel=0.01)
    assert math.isinf(found[1])
    assert found[2] == pytest.approx(pole2, rel=0.02)


def test_two_poles_and_zero():
    found = model_params.fit_closed_loop(FREQUENCY, closed_loop(9.5e6, 18e6, 11e6))
    assert found == pytest.approx((9.5e6, 11e6, 18e6), rel=0.02)


def test_zero_of_wrong_sign_is_dropped():
    found = model_params.fit_closed_loop(FREQUENCY, closed_loop(5e6, 30e6, -80e6))
    assert found[0] == pytest.approx(5e6, rel=0.05)
    assert math.isinf(found[1])


def test_flat_response_fails():
    with pytest.raises(WaveformError, match="dominant pole|passband"):
        model_params.fit_closed_loop(FREQUENCY, np.ones_like(S))


def test_sweep_starting_above_bandwidth_fails():
    with pytest.raises(WaveformError, match="does not start in the passband"):
        model_params.fit_closed_loop(FREQUENCY, closed_loop(1e3, 1e4))


# ----------------------------------------------------------------------------
#  Pair edges
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("nmos, pmos", [(4.8e6, 3.0e6), (3.0e6, 4.8e6)])
def test_pair_bandwidths(nmos, pmos):
    levels = np.arange(0.1, 1.75, 0.05)
    unity = (nmos * logistic((levels - 0.5) / 0.05)
             + pmos * logistic((1.4 - levels) / 0.07))
    found = model_params.pair_bandwidths(levels, unity)
    assert found["fun"] == pytest.approx(nmos, rel=0.02)
    assert found["fup"] == pytest.approx(pmos, rel=0.02)
    assert found["vonn"] == pytest.approx(0.5, abs=0.01)
    assert found["vonp"] == pytest.approx(1.4, abs=0.01)
    assert found["vwn"] == pytest.approx(0.05, rel=0.1)
    assert found["vwp"] == pytest.approx(0.07, rel=0.1)


def test_pair_bandwidths_without_overlap_fails():
    levels = np.arange(0.1, 1.75, 0.05)
    with pytest.raises(WaveformError, match="levels on the turn-on edge"):
        model_params.pair_bandwidths(levels, np.full_like(levels, 5e6))


PAIRS = {"vonn": 0.5, "vwn": 0.05, "vonp": 1.2, "vwp": 0.05}


def test_zero_and_poles_where_each_pair_is_alone():
    levels = [0.2, 0.3, 0.8, 1.4, 1.5, 1.6]
    zeros = [math.inf, math.inf, 20e6, 11e6, 12e6, 13e6]
    poles = [30e6, 32e6, 90e6, 18e6, 20e6, 22e6]
    zero, pole2_n, pole2_p = model_params.loop_zero_and_poles(levels, zeros, poles, PAIRS)
    assert zero == pytest.approx(12e6)
    assert pole2_n == pytest.approx(20e6)
    assert pole2_p == pytest.approx(31e6)


def test_zero_missing_at_most_levels():
    levels = [0.2, 1.4, 1.5, 1.6]
    zero, _, _ = model_params.loop_zero_and_poles(
        levels, [11e6, 11e6, math.inf, math.inf], [30e6, 18e6, 20e6, 22e6], PAIRS)
    assert math.isinf(zero)


def test_extreme_level_stands_in_for_a_pair_alone():
    # the PMOS pair still conducts at the highest level
    pairs = dict(PAIRS, vonp=1.9)
    levels = [0.2, 0.8, 1.4, 1.6]
    zero, pole2_n, _ = model_params.loop_zero_and_poles(
        levels, [math.inf, 20e6, 15e6, 9e6], [30e6, 40e6, 30e6, 11e6], pairs)
    assert zero == pytest.approx(9e6)
    assert pole2_n == pytest.approx(11e6)


# ----------------------------------------------------------------------------
#  Slew
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rise_rate, fall_rate", [(6e6, 3e6), (3e6, 6e6)])
@pytest.mark.parametrize("rising_first", [True, False])
def test_slew_rates(rise_rate, fall_rate, rising_first):
    pad, out = ramp_steps(rise_rate, fall_rate, rising_first=rising_first)
    rise, fall = model_params.slew_rates(TIME, pad, out)
    assert rise == pytest.approx(rise_rate, rel=0.01)
    assert fall == pytest.approx(fall_rate, rel=0.01)


def test_slew_of_stuck_output_fails():
    pad, _ = ramp_steps(6e6, 3e6)
    with pytest.raises(WaveformError, match="output moves"):
        model_params.slew_rates(TIME, pad, np.full_like(TIME, 0.9))


def test_slew_of_inverted_output_fails():
    pad, out = ramp_steps(6e6, 3e6)
    with pytest.raises(WaveformError, match="output moves"):
        model_params.slew_rates(TIME, pad, 1.8 - out)


def test_slew_needs_one_step_each_way():
    pad, out = ramp_steps(6e6, 3e6)
    with pytest.raises(WaveformError, match="exactly one of each"):
        model_params.slew_rates(TIME, np.where(TIME < 0.5e-6, 0.1, 1.7), out)


# ----------------------------------------------------------------------------
#  Pad and output range
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("scale_on, scale_off, state", [(3.0, 1.0, "on"), (1.0, 3.0, "off")])
def test_worst_leakage(scale_on, scale_off, state):
    pad = np.linspace(0, 1.8, 19)
    shape = 1e-9 * (pad - 0.9)
    leakage, found = model_params.worst_leakage(pad, scale_on * shape, scale_off * shape)
    assert leakage == pytest.approx(max(scale_on, scale_off) * 0.9e-9)
    assert found == state


def test_output_range():
    pad = np.linspace(0, 1.8, 19)
    out = np.clip(pad, 0.01, 1.78)
    assert model_params.output_range(pad, out) == pytest.approx((0.01, 1.78))
    with pytest.raises(WaveformError, match="not following"):
        model_params.output_range(pad, np.full_like(pad, 0.9))


# ----------------------------------------------------------------------------
#  Clamp leakage over temperature
# ----------------------------------------------------------------------------
CLAMP_N = {"isn": 1.3e-10, "vsn": 0.05, "gn": 8e-11, "isn1": 6500.0, "isn2": -2e4,
           "gn1": 6500.0, "gn2": 3.7e6}
CLAMP_P = {"isp": 6.6e-13, "vsp": 0.035, "gp": 4.4e-12, "isp1": 10300.0, "isp2": 3.4e5,
           "gp1": 390.0, "gp2": 3.1e5}
CELSIUS = [0, 27, 55, 85]
SUPPLY  = 1.8
SWEEP   = np.linspace(0, SUPPLY, 181)


def clamp_files(tmp_path, write_wrdata, source_sign=-1):
    paths = []
    for temperature in CELSIUS:
        kelvin = temperature + 273.15
        sink = model_params.clamp_current(CLAMP_N, "n", SWEEP, kelvin)
        source = model_params.clamp_current(CLAMP_P, "p", SUPPLY - SWEEP, kelvin)
        paths.append(write_wrdata(tmp_path / f"clamps_{temperature}.dat",
                                  {"v(sweep)": SWEEP, "i(vclampn)": sink,
                                   "i(vclampp)": source_sign * source}))
    return paths


def test_clamp_shape_known_answer():
    current = 2e-10 * np.tanh(SWEEP / 0.05) + 1e-10 * SWEEP
    isat, saturation, conductance = model_params.clamp_shape(SWEEP, current)
    assert isat == pytest.approx(2e-10, rel=0.03)
    assert saturation == pytest.approx(0.05, rel=0.05)
    assert conductance == pytest.approx(1e-10, rel=0.03)


def test_clamp_shape_of_a_source_fails():
    current = 2e-10 * np.tanh(SWEEP / 0.05) + 1e-10 * SWEEP
    with pytest.raises(WaveformError, match="must be positive"):
        model_params.clamp_shape(SWEEP, -current)


def test_temperature_law_known_answer():
    kelvin = np.array(CELSIUS) + 273.15
    u = 1 / model_params.LEAK_KELVIN - 1 / kelvin
    values = 3e-10 * np.exp(6000 * u + 2e5 * u * u)
    assert model_params.temperature_law(kelvin, values) == pytest.approx((3e-10, 6000, 2e5),
                                                                         rel=1e-3)


def test_clamp_leakage_files_give_both_clamps(tmp_path, write_wrdata):
    values = model_params.clamp_leakage_files(clamp_files(tmp_path, write_wrdata), CELSIUS,
                                              SUPPLY)

    # each clamp's current at 85 C and at 70 C, outside the fit
    for kelvin in (358.15, 343.15):
        for side, truth, across in (("n", CLAMP_N, SWEEP), ("p", CLAMP_P, SUPPLY - SWEEP)):
            expected = model_params.clamp_current(truth, side, across, kelvin)
            found = model_params.clamp_current(values, side, across, kelvin)
            assert found[1:] == pytest.approx(expected[1:], rel=0.03)
    assert values["isn"] == pytest.approx(CLAMP_N["isn"], rel=0.03)
    assert values["isp"] == pytest.approx(CLAMP_P["isp"], rel=0.03)


def test_clamp_leakage_with_source_sign_swapped_fails(tmp_path, write_wrdata):
    with pytest.raises(WaveformError, match="must be positive"):
        model_params.clamp_leakage_files(clamp_files(tmp_path, write_wrdata, source_sign=1),
                                         CELSIUS, SUPPLY)


def test_clamp_leakage_needs_three_temperatures(tmp_path, write_wrdata):
    paths = clamp_files(tmp_path, write_wrdata)
    with pytest.raises(WaveformError, match="at least 3"):
        model_params.clamp_leakage_files(paths[:2], CELSIUS[:2], SUPPLY)


def test_clamp_file_without_clamp_p_fails(tmp_path, write_wrdata):
    paths = clamp_files(tmp_path, write_wrdata)
    columns = waveform.read_columns(paths[0], ["v(sweep)", "i(vclampn)"])
    write_wrdata(paths[0], {"v(sweep)": columns[0], "i(vclampn)": columns[1]})
    with pytest.raises(WaveformError, match=r"no column i\(vclampp\)"):
        model_params.clamp_leakage_files(paths, CELSIUS, SUPPLY)


def test_garbled_clamp_file_fails(tmp_path, write_wrdata):
    paths = clamp_files(tmp_path, write_wrdata)
    lines = paths[2].read_text().splitlines()
    lines[5] = lines[5].replace("e-", ".e-0", 1)
    paths[2].write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="clamps_55.dat:6: unreadable number"):
        model_params.clamp_leakage_files(paths, CELSIUS, SUPPLY)


@pytest.mark.parametrize("model, error, level", [
    ([130e-12, 200e-12, 250e-12], 30.0, 0.1),
    ([100e-12, 200e-12, 325e-12], 30.0, 1.7),
])
def test_pad_current_error_picks_worst_level(model, error, level):
    transistor = [100e-12, 190e-12, 250e-12]
    assert model_params.pad_current_error([0.1, 0.9, 1.7], transistor, model) == (
        pytest.approx(error), pytest.approx(level))


def test_pad_current_error_counts_a_wrong_sign():
    found, _ = model_params.pad_current_error([0.1], [100e-12], [-100e-12])
    assert found == pytest.approx(200.0)


def test_pad_current_error_needs_a_current():
    with pytest.raises(WaveformError, match="zero"):
        model_params.pad_current_error([0.1, 0.9], [0.0, 1e-10], [1e-10, 1e-10])


def test_pad_current_file(tmp_path, write_wrdata):
    path = write_wrdata(tmp_path / "pad.dat", {"v(sweep)": SWEEP, "i(vcore)": 1e-10 * SWEEP})
    found = model_params.pad_current_file(path, [0.1, 0.9, 1.7], "i(vcore)")
    assert found == pytest.approx([1e-11, 9e-11, 1.7e-10])
    with pytest.raises(WaveformError, match="outside the sweep"):
        model_params.pad_current_file(path, [1.9], "i(vcore)")


# ----------------------------------------------------------------------------
#  Agreement
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("model, error, worst", [
    ({"rise": 330e-9, "fall": 410e-9}, 10.0, "rise"),
    ({"rise": 310e-9, "fall": 480e-9}, 20.0, "fall"),
])
def test_agreement_picks_worse_step(model, error, worst):
    transistor = {"rise": 300e-9, "fall": 400e-9}
    assert model_params.agreement(transistor, model) == (pytest.approx(error), worst)


def test_agreement_counts_a_fast_model():
    found = model_params.agreement({"rise": 300e-9}, {"rise": 150e-9})
    assert found == (pytest.approx(50.0), "rise")


def test_agreement_needs_the_same_steps():
    with pytest.raises(WaveformError, match="differ"):
        model_params.agreement({"rise": 300e-9, "fall": 400e-9}, {"rise": 300e-9})


# ----------------------------------------------------------------------------
#  Files
# ----------------------------------------------------------------------------
def test_closed_loop_files(tmp_path, write_wrdata):
    levels = np.arange(0.1, 1.75, 0.05)
    unity = 4.8e6 * logistic((levels - 0.5) / 0.05) + 4.6e6 * logistic((1.4 - levels) / 0.07)
    paths = []
    for index, (level, value) in enumerate(zip(levels, unity)):
        if level > 0.7:
            response = closed_loop(value, 25e6, 11e6)
        else:
            response = closed_loop(value, 30e6)
        paths.append(write_wrdata(tmp_path / f"ac_{index:02d}.dat",
                                  {"frequency": FREQUENCY, "out_re": response.real,
                                   "out_im": response.imag}))
    pairs, zero, pole2_n, pole2_p, widest = model_params.closed_loop_files(paths, levels)
    assert pairs["fun"] == pytest.approx(4.8e6, rel=0.02)
    assert pairs["fup"] == pytest.approx(4.6e6, rel=0.02)
    assert zero == pytest.approx(11e6, rel=0.02)
    assert pole2_n == pytest.approx(25e6, rel=0.02)
    assert pole2_p == pytest.approx(30e6, rel=0.02)
    assert widest == pytest.approx(unity.max(), rel=0.01)


def test_rc_from_ngspice(tmp_path, cases, run_ngspice):
    # 1 kohm and 20 pF, 20 ns
    run_ngspice(cases / "model_rc_ac.sp", tmp_path)
    frequency, real, imaginary = waveform.read_columns(tmp_path / "ac_rc.dat",
                                                       ["frequency", "out_re", "out_im"])
    unity, zero, _ = model_params.fit_closed_loop(frequency, real + 1j * imaginary)
    assert unity == pytest.approx(1 / (2 * np.pi * 20e-9), rel=0.01)
    assert math.isinf(zero)


def test_slew_file(tmp_path, write_wrdata):
    pad, out = ramp_steps(6e6, 3e6)
    path = write_wrdata(tmp_path / "slew.dat", {"time": TIME, "v(pad)": pad, "v(out)": out})
    assert model_params.slew_file(path) == pytest.approx((6e6, 3e6), rel=0.01)


@pytest.mark.parametrize("reader, case, message", [
    (model_params.slew_file, "model_garbled/slew.dat", "slew.dat:9: unreadable number"),
    (model_params.slew_file, "model_missing_column/slew.dat", "no column v(out)"),
    (model_params.leakage_file, "model_missing_column/leak.dat", "no column i(vpadoff)"),
])
def test_bad_file_fails(cases, reader, case, message):
    with pytest.raises(WaveformError, match=message.replace("(", r"\(").replace(")", r"\)")):
        reader(cases / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="file not found"):
        model_params.closed_loop_files([tmp_path / "ac_00.dat"], [0.9])


def test_model_card():
    card = model_params.model_card("gpb_model", {"fun": 4.8e6, "srfall": 2.9e6})
    assert card == ".model gpb_model gpb_core fun=4.8e+06 srfall=2.9e+06\n"


# ----------------------------------------------------------------------------
#  Frame train
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("supply, top", [(1.8, 1.7), (1.95, 1.85)])
def test_frame_levels(supply, top):
    levels = model_frames.frame_levels(supply)
    assert levels[0] == pytest.approx(0.1)
    assert levels[-1] == pytest.approx(top)
    assert np.all(np.diff(levels) > 0.04)


def test_train_takes_every_ordered_pair_once():
    order = model_frames.train(17)
    steps = list(zip(order, order[1:]))
    assert len(steps) == 17 * 16
    assert set(steps) == {(a, b) for a in range(17) for b in range(17) if a != b}
    pieces = model_frames.pieces(order)
    assert [step for piece in pieces for step in zip(piece, piece[1:])] == steps


# ----------------------------------------------------------------------------
#  Onset of the loop zero
# ----------------------------------------------------------------------------
def test_zero_onset_between_levels():
    levels = [0.3, 0.4, 0.5, 0.6, 0.7]
    zeros = [math.inf, 11e6, math.inf, 12e6, 11e6]
    assert model_params.zero_onset(levels, zeros) == pytest.approx(0.55)
    assert model_params.zero_onset(levels[::-1], zeros[::-1]) == pytest.approx(0.55)


def test_zero_onset_everywhere_and_nowhere():
    levels = [0.3, 0.4, 0.5]
    assert model_params.zero_onset(levels, [9e6, 10e6, 11e6]) == pytest.approx(0.3)
    assert math.isinf(model_params.zero_onset(levels, [9e6, 10e6, math.inf]))
