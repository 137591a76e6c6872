# ============================================================================
#  test_cpad.py    pad capacitance measurement
# ============================================================================
import numpy as np
import pytest

import cpad
from waveform import WaveformError

STEP = 1e-9


def charge_ramp(capacitance, current, start=0.0, clamp=1.8, delay=100e-9, duration=1.5e-6):
    """Pad charged from start by a current pulse at delay, held at clamp."""
    time = np.arange(0.0, duration, STEP)
    injected = np.where(time >= delay, current, 0.0)
    pad = start + np.maximum(time - delay, 0.0) * current / capacitance
    return time, np.minimum(pad, clamp), injected


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("capacitance, current", [
    (400e-15, 1e-6),
    (250e-15, 1e-6),
    (400e-15, 2e-6),
])
def test_linear_ramp(capacitance, current):
    time, pad, injected = charge_ramp(capacitance, current)
    assert cpad.measure(time, pad, injected) == pytest.approx(capacitance, rel=0.01)


def test_only_first_pass_counts():
    # 400 fF between 0.6 and 1.2 V, 800 fF outside it, then a fast discharge
    # back through the window and a second, slower pass
    time = np.arange(0.0, 3e-6, STEP)
    current = np.full_like(time, 1e-6)
    slope = np.where((time > 0.24e-6) & (time < 0.48e-6), 2.5e6, 1.25e6)
    slope[time > 1.0e-6] = -5e6
    slope[time > 1.3e-6] = 1e6
    current[(time > 1.0e-6) & (time <= 1.3e-6)] = -2e-6
    pad = 0.3 + np.concatenate(([0.0], np.cumsum(slope[1:] * STEP)))
    assert pad.max() > 1.2 and pad[time > 1.3e-6].min() < 0.6
    assert cpad.measure(time, pad, current) == pytest.approx(400e-15, rel=0.01)


# ----------------------------------------------------------------------------
#  Waveforms that must fail
# ----------------------------------------------------------------------------
def test_negative_current_fails():
    time, pad, injected = charge_ramp(400e-15, 1e-6)
    with pytest.raises(WaveformError, match="current"):
        cpad.measure(time, pad, -injected)


def test_falling_ramp_fails():
    time, pad, injected = charge_ramp(400e-15, 1e-6)
    with pytest.raises(WaveformError, match="never rises"):
        cpad.measure(time, 1.8 - pad, injected)


def test_ramp_stopping_at_1v_fails():
    time, pad, injected = charge_ramp(400e-15, 1e-6, clamp=1.0)
    with pytest.raises(WaveformError, match="never rises"):
        cpad.measure(time, pad, injected)


def test_ramp_starting_inside_window_fails():
    time, pad, injected = charge_ramp(400e-15, 1e-6, start=0.8)
    with pytest.raises(WaveformError, match="never goes below"):
        cpad.measure(time, pad, injected)


def test_sagging_window_fails():
    # jumps to 1.15 V, sags to 0.65 V inside the window, then jumps past 1.2 V
    time = np.arange(0.0, 1e-6, STEP)
    pad = np.where(time < 100e-9, 0.5, 1.15 - 0.5 * (time - 100e-9) / 500e-9)
    pad[time >= 600e-9] = 1.3
    with pytest.raises(WaveformError, match="slope"):
        cpad.measure(time, pad, np.full_like(time, 1e-6))


def test_too_few_samples_fails():
    time, pad, injected = charge_ramp(400e-15, 1e-6)
    coarse = slice(None, None, 60)
    with pytest.raises(WaveformError, match="samples between"):
        cpad.measure(time[coarse], pad[coarse], injected[coarse])


# ----------------------------------------------------------------------------
#  Post script on files
# ----------------------------------------------------------------------------
def test_script_on_synthetic_file(tmp_path, write_wrdata, run_post, read_figures):
    time, pad, injected = charge_ramp(400e-15, 1e-6)
    write_wrdata(tmp_path / "cpad.dat", {"time": time, "v(pad)": pad, "i(vinj)": injected})
    result = run_post("cpad.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["cpad_fF"] == pytest.approx(400, rel=0.01)


def test_script_finds_columns_by_name(tmp_path, write_wrdata, run_post, read_figures):
    time, pad, injected = charge_ramp(250e-15, 1e-6)
    write_wrdata(tmp_path / "cpad.dat",
                 {"time": time, "i(vinj)": injected, "v(out)": pad - 0.01, "v(pad)": pad})
    result = run_post("cpad.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["cpad_fF"] == pytest.approx(250, rel=0.01)


def test_script_on_written_case(cases, run_post, read_figures):
    result = run_post("cpad.py", cases / "cpad_coarse_ramp")
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["cpad_fF"] == pytest.approx(400, rel=0.01)


def test_script_on_ngspice_output(tmp_path, cases, run_ngspice, run_post, read_figures):
    run_ngspice(cases / "cpad_ramp.sp", tmp_path)
    result = run_post("cpad.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["cpad_fF"] == pytest.approx(400, rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("cpad_garbled", "cpad.dat:10: unreadable number"),
    ("cpad_short_row", "cpad.dat:13: 2 values for 3 columns"),
    ("cpad_missing_column", "no column i(vinj)"),
])
def test_script_on_bad_case_fails(cases, run_post, case, message):
    result = run_post("cpad.py", cases / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "cpad_fF" not in result.stdout


def test_script_without_file_fails(tmp_path, run_post):
    result = run_post("cpad.py", tmp_path)
    assert result.returncode != 0
    assert "file not found" in result.stderr
    assert result.stdout == ""


def test_script_on_empty_file_fails(tmp_path, run_post):
    (tmp_path / "cpad.dat").write_text("")
    result = run_post("cpad.py", tmp_path)
    assert result.returncode != 0
    assert "empty" in result.stderr
    assert result.stdout == ""


def test_script_without_header_fails(tmp_path, write_wrdata, run_post):
    time, pad, injected = charge_ramp(400e-15, 1e-6)
    write_wrdata(tmp_path / "cpad.dat", {"time": time, "v(pad)": pad, "i(vinj)": injected})
    text = (tmp_path / "cpad.dat").read_text()
    (tmp_path / "cpad.dat").write_text(text.split("\n", 1)[1])
    result = run_post("cpad.py", tmp_path)
    assert result.returncode != 0
    assert "wr_vecnames" in result.stderr


def test_script_on_header_only_fails(tmp_path, run_post):
    (tmp_path / "cpad.dat").write_text(" time            v(pad)          i(vinj)        \n")
    result = run_post("cpad.py", tmp_path)
    assert result.returncode != 0
    assert "0 data rows" in result.stderr


def test_script_on_failing_ramp_fails(tmp_path, write_wrdata, run_post):
    time, pad, injected = charge_ramp(400e-15, 1e-6, clamp=1.0)
    write_wrdata(tmp_path / "cpad.dat", {"time": time, "v(pad)": pad, "i(vinj)": injected})
    result = run_post("cpad.py", tmp_path)
    assert result.returncode != 0
    assert "never rises" in result.stderr
    assert result.stdout == ""


def test_script_without_run_folder_fails(run_post):
    result = run_post("cpad.py", None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
