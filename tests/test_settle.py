# ============================================================================
#  test_settle.py    settling time measurement
# ============================================================================
import numpy as np
import pytest

import settle
from waveform import WaveformError

STEP     = 0.5e-9
EDGE     = 1e-9
RISE_AT  = 0.5e-6
FALL_AT  = 2.5e-6
DURATION = 4.5e-6
TIME     = np.arange(0.0, DURATION, STEP)


def edge(start):
    """Unit linear edge of EDGE starting at start."""
    return np.clip((TIME - start) / EDGE, 0.0, 1.0)


def rc_response(start, tau):
    """Single-pole response to edge(start)."""
    elapsed = TIME - start
    response = np.zeros_like(TIME)
    during = (elapsed > 0) & (elapsed < EDGE)
    after = elapsed >= EDGE
    response[during] = (elapsed[during] - tau * -np.expm1(-elapsed[during] / tau)) / EDGE
    response[after] = 1 - tau / EDGE * np.expm1(EDGE / tau) * np.exp(-elapsed[after] / tau)
    return response


def rc_answer(tau):
    # 1 mV of a 1 V step, counted from the 10 % point of the pad edge
    return tau * np.log(1000 * tau / EDGE * np.expm1(EDGE / tau)) - 0.1 * EDGE


def slew_response(start, delay, slew, tail, tau):
    """Unit step: flat for delay, a ramp at slew up to tail short of 1, then a decay."""
    elapsed = TIME - start - delay
    ramp_time = (1 - tail) / slew
    response = np.clip(slew * elapsed, 0.0, None)
    after = elapsed >= ramp_time
    response[after] = 1 - tail * np.exp(-(elapsed[after] - ramp_time) / tau)
    return response


def pad_steps(first=RISE_AT, second=FALL_AT, low=0.4, high=1.4):
    return low + (high - low) * (edge(first) - edge(second))


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("tau_rise, tau_fall", [(60e-9, 25e-9), (25e-9, 60e-9)])
def test_rc_steps(tau_rise, tau_fall):
    out = 0.4 + rc_response(RISE_AT, tau_rise) - rc_response(FALL_AT, tau_fall)
    rise, fall = settle.measure(TIME, pad_steps(), out)
    assert rise == pytest.approx(rc_answer(tau_rise), rel=0.01)
    assert fall == pytest.approx(rc_answer(tau_fall), rel=0.01)


def test_falling_step_first():
    pad = 1.4 - (edge(RISE_AT) - edge(FALL_AT))
    out = 1.4 - rc_response(RISE_AT, 25e-9) + rc_response(FALL_AT, 60e-9)
    rise, fall = settle.measure(TIME, pad, out)
    assert rise == pytest.approx(rc_answer(60e-9), rel=0.01)
    assert fall == pytest.approx(rc_answer(25e-9), rel=0.01)


def test_slew_then_rc():
    # rising: 5 ns delay, 90 ns at 10 V/us, then 10 ns from 100 mV to 1 mV
    # falling: 5 ns delay, 38 ns at 25 V/us, then 20 ns from 50 mV to 1 mV
    start_rise = RISE_AT + 0.1 * EDGE
    start_fall = FALL_AT + 0.1 * EDGE
    out = (0.4 + slew_response(start_rise, 5e-9, 1e7, 0.1, 10e-9)
           - slew_response(start_fall, 5e-9, 2.5e7, 0.05, 20e-9))
    rise, fall = settle.measure(TIME, pad_steps(), out)
    assert rise == pytest.approx(5e-9 + 90e-9 + 10e-9 * np.log(100), rel=0.01)
    assert fall == pytest.approx(5e-9 + 38e-9 + 20e-9 * np.log(50), rel=0.01)


def test_band_scales_with_step():
    # a 0.5 V step settles to 0.5 mV, so a fixed 1 mV band would read tau ln(2) early
    pad = 0.4 + 0.5 * (edge(RISE_AT) - edge(FALL_AT))
    out = 0.4 + 0.5 * (rc_response(RISE_AT, 40e-9) - rc_response(FALL_AT, 40e-9))
    rise, fall = settle.measure(TIME, pad, out)
    assert rise == pytest.approx(rc_answer(40e-9), rel=0.01)
    assert fall == pytest.approx(rc_answer(40e-9), rel=0.01)


def test_crossing_between_samples():
    # on a 10 ns grid the last sample outside 1 mV is 4.5 ns before the crossing
    time = np.arange(0.0, 1e-6, 10e-9)
    out = 1.4 - np.exp(-time / 60e-9)
    found = settle.settling_time(time, out, 0.0, time[-1], 1.4, 1e-3, "rising")
    assert found == pytest.approx(60e-9 * np.log(1000), rel=0.002)


@pytest.mark.parametrize("rise_rate, fall_rate", [(10e6, 4e6), (4e6, 10e6)])
def test_slew_rates(rise_rate, fall_rate):
    # The ramps run to 90 % of the step, so 20 % to 80 % lies on them.
    start_rise = RISE_AT + 0.1 * EDGE
    start_fall = FALL_AT + 0.1 * EDGE
    out = (0.4 + slew_response(start_rise, 5e-9, rise_rate, 0.1, 10e-9)
           - slew_response(start_fall, 5e-9, fall_rate, 0.1, 10e-9))
    rise, fall = settle.measure_slew(TIME, pad_steps(), out)
    assert rise == pytest.approx(rise_rate, rel=0.01)
    assert fall == pytest.approx(fall_rate, rel=0.01)


def test_slew_falling_step_first():
    pad = 1.4 - (edge(RISE_AT) - edge(FALL_AT))
    out = (1.4 - slew_response(RISE_AT, 5e-9, 3e6, 0.1, 10e-9)
           + slew_response(FALL_AT, 5e-9, 8e6, 0.1, 10e-9))
    rise, fall = settle.measure_slew(TIME, pad, out)
    assert rise == pytest.approx(8e6, rel=0.01)
    assert fall == pytest.approx(3e6, rel=0.01)


def test_slew_of_rc_steps():
    # a single pole passes 20 % and 80 % of its move tau ln 4 apart
    out = 0.4 + rc_response(RISE_AT, 60e-9) - rc_response(FALL_AT, 25e-9)
    rise, fall = settle.measure_slew(TIME, pad_steps(), out)
    assert rise == pytest.approx(0.6 / (60e-9 * np.log(4)), rel=0.01)
    assert fall == pytest.approx(0.6 / (25e-9 * np.log(4)), rel=0.01)


def test_slew_over_full_range():
    # 0.1 to 1.7 V, the swing of the full-range bench at 1.8 V
    pad = 0.1 + 1.6 * (edge(RISE_AT) - edge(FALL_AT))
    out = 0.1 + 1.6 * (slew_response(RISE_AT, 5e-9, 6e6 / 1.6, 0.1, 10e-9)
                       - slew_response(FALL_AT, 5e-9, 3e6 / 1.6, 0.1, 10e-9))
    rise, fall = settle.measure_slew(TIME, pad, out)
    assert rise == pytest.approx(6e6, rel=0.01)
    assert fall == pytest.approx(3e6, rel=0.01)


# ----------------------------------------------------------------------------
#  Waveforms that must fail
# ----------------------------------------------------------------------------
def test_slow_output_fails():
    out = 0.4 + rc_response(RISE_AT, 1e-6) - rc_response(FALL_AT, 25e-9)
    with pytest.raises(WaveformError, match="does not settle after the rising step"):
        settle.measure(TIME, pad_steps(), out)


def test_ringing_output_fails():
    out = 0.4 + rc_response(RISE_AT, 25e-9) - rc_response(FALL_AT, 25e-9)
    out += np.where(TIME > FALL_AT, 3e-3 * np.sin(2 * np.pi * 1e7 * TIME), 0.0)
    with pytest.raises(WaveformError, match="does not settle after the falling step"):
        settle.measure(TIME, pad_steps(), out)


def test_inverted_output_fails():
    out = 1.8 - (0.4 + rc_response(RISE_AT, 25e-9) - rc_response(FALL_AT, 25e-9))
    with pytest.raises(WaveformError, match="output moves"):
        settle.measure(TIME, pad_steps(), out)


def test_stuck_output_fails():
    out = 0.9 + 0.1 * (rc_response(RISE_AT, 25e-9) - rc_response(FALL_AT, 25e-9))
    with pytest.raises(WaveformError, match="output moves"):
        settle.measure(TIME, pad_steps(), out)


def test_slew_of_stuck_output_fails():
    out = 0.9 + 0.1 * (rc_response(RISE_AT, 25e-9) - rc_response(FALL_AT, 25e-9))
    with pytest.raises(WaveformError, match="output moves"):
        settle.measure_slew(TIME, pad_steps(), out)


def test_slew_of_output_short_of_the_step_fails():
    # an output that stops at half its move never reaches the 80 % level
    time = np.arange(0.0, 1e-6, 1e-9)
    out = 0.4 + 0.5 * -np.expm1(-time / 50e-9)
    with pytest.raises(WaveformError, match="never passes 1.2000 V on the rising step"):
        settle.slew_rate(time, out, 0.0, time[-1], 0.4, 1.4, "rising")


@pytest.mark.parametrize("pad", [
    0.4 + edge(RISE_AT),
    0.4 + edge(RISE_AT) - edge(FALL_AT) + edge(3.5e-6),
    np.full_like(TIME, 0.9),
], ids=["rise only", "three steps", "flat"])
def test_wrong_step_count_fails(pad):
    with pytest.raises(WaveformError, match="pad"):
        settle.measure(TIME, pad, pad)


# ----------------------------------------------------------------------------
#  Post script on files
# ----------------------------------------------------------------------------
def test_script_on_synthetic_file(tmp_path, write_wrdata, run_post, read_figures):
    out = 0.4 + rc_response(RISE_AT, 60e-9) - rc_response(FALL_AT, 25e-9)
    write_wrdata(tmp_path / "settle.dat", {"time": TIME, "v(pad)": pad_steps(), "v(out)": out})
    result = run_post("settle.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["settle_ns"] == pytest.approx(rc_answer(60e-9) * 1e9, rel=0.01)
    assert values["settle_fall_ns"] == pytest.approx(rc_answer(25e-9) * 1e9, rel=0.01)
    assert values["slew_rise_V_per_us"] == pytest.approx(0.6 / (60e-3 * np.log(4)), rel=0.01)
    assert values["slew_fall_V_per_us"] == pytest.approx(0.6 / (25e-3 * np.log(4)), rel=0.01)


@pytest.mark.parametrize("rise_rate, fall_rate", [(9e6, 4e6), (4e6, 9e6)])
def test_script_prints_slew_rates(tmp_path, write_wrdata, run_post, read_figures,
                                  rise_rate, fall_rate):
    out = (0.4 + slew_response(RISE_AT, 5e-9, rise_rate, 0.1, 10e-9)
           - slew_response(FALL_AT, 5e-9, fall_rate, 0.1, 10e-9))
    write_wrdata(tmp_path / "settle.dat", {"time": TIME, "v(pad)": pad_steps(), "v(out)": out})
    result = run_post("settle.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["slew_rise_V_per_us"] == pytest.approx(rise_rate / 1e6, rel=0.01)
    assert values["slew_fall_V_per_us"] == pytest.approx(fall_rate / 1e6, rel=0.01)


def test_script_finds_columns_by_name(tmp_path, write_wrdata, run_post, read_figures):
    out = 0.4 + rc_response(RISE_AT, 25e-9) - rc_response(FALL_AT, 60e-9)
    write_wrdata(tmp_path / "settle.dat", {"time": TIME, "v(out)": out, "v(pad)": pad_steps()})
    result = run_post("settle.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["settle_ns"] == pytest.approx(rc_answer(25e-9) * 1e9, rel=0.01)
    assert values["settle_fall_ns"] == pytest.approx(rc_answer(60e-9) * 1e9, rel=0.01)


def test_script_on_ngspice_output(tmp_path, cases, run_ngspice, run_post, read_figures):
    run_ngspice(cases / "settle_rc.sp", tmp_path)
    result = run_post("settle.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["settle_ns"] == pytest.approx(rc_answer(50e-9) * 1e9, rel=0.01)
    assert values["settle_fall_ns"] == pytest.approx(rc_answer(50e-9) * 1e9, rel=0.01)
    assert values["slew_rise_V_per_us"] == pytest.approx(0.6 / (50e-3 * np.log(4)), rel=0.01)
    assert values["slew_fall_V_per_us"] == pytest.approx(0.6 / (50e-3 * np.log(4)), rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("settle_garbled", "settle.dat:8: unreadable number"),
    ("settle_missing_column", "no column v(out)"),
])
def test_script_on_bad_case_fails(cases, run_post, case, message):
    result = run_post("settle.py", cases / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_script_without_file_fails(tmp_path, run_post):
    result = run_post("settle.py", tmp_path)
    assert result.returncode != 0
    assert "file not found" in result.stderr
    assert result.stdout == ""


def test_script_on_empty_file_fails(tmp_path, run_post):
    (tmp_path / "settle.dat").write_text("\n")
    result = run_post("settle.py", tmp_path)
    assert result.returncode != 0
    assert "empty" in result.stderr
    assert result.stdout == ""


def test_script_on_short_file_fails(tmp_path, write_wrdata, run_post):
    write_wrdata(tmp_path / "settle.dat",
                 {"time": TIME[:5], "v(pad)": pad_steps()[:5], "v(out)": TIME[:5]})
    result = run_post("settle.py", tmp_path)
    assert result.returncode != 0
    assert "5 data rows" in result.stderr


def test_script_on_reversed_time_fails(tmp_path, write_wrdata, run_post):
    out = 0.4 + rc_response(RISE_AT, 60e-9) - rc_response(FALL_AT, 25e-9)
    time = TIME.copy()
    time[100], time[101] = time[101], time[100]
    write_wrdata(tmp_path / "settle.dat", {"time": time, "v(pad)": pad_steps(), "v(out)": out})
    result = run_post("settle.py", tmp_path)
    assert result.returncode != 0
    assert "settle.dat:103: time runs backwards" in result.stderr


def test_script_on_unsettled_output_fails(tmp_path, write_wrdata, run_post):
    out = 0.4 + rc_response(RISE_AT, 25e-9) - rc_response(FALL_AT, 1e-6)
    write_wrdata(tmp_path / "settle.dat", {"time": TIME, "v(pad)": pad_steps(), "v(out)": out})
    result = run_post("settle.py", tmp_path)
    assert result.returncode != 0
    assert "does not settle after the falling step" in result.stderr
    assert result.stdout == ""


def test_script_without_run_folder_fails(run_post):
    result = run_post("settle.py", None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
