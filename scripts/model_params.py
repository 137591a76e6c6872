# ============================================================================
#  model_params.py    buffer model parameters from block runs
# ============================================================================
import math

import numpy as np

import waveform
from waveform import WaveformError

PASSBAND       = 0.6      # of the DC gain, upper end of the closed-loop fit
MINIMUM_POINTS = 5
ZERO_LIMIT     = 10       # a zero above this many unity-gain frequencies is dropped
EDGE_LOW       = 0.1      # share of a pair's bandwidth, ends of its turn-on edge
EDGE_HIGH      = 0.9
SLEW_LOW       = 0.3      # of the output swing, ends of the slew fit
SLEW_HIGH      = 0.7
STEP_FRACTION  = 0.5      # of the pad swing, least output move on a slew step
FIT_STEPS      = 60       # damped Gauss-Newton steps of the pair fit
ALONE_SHARE    = 0.1      # share of the other pair under which one pair counts as alone
LEAK_KELVIN    = 358.15   # K, 85 C, where the clamp leakage values are given
SATURATION     = np.geomspace(2e-3, 1.0, 120)   # V, trial saturation voltages of a clamp
CURRENT_FLOOR  = 1e-3     # of the largest current, least weight of a sweep point


# ----------------------------------------------------------------------------
#  Pad
# ----------------------------------------------------------------------------
def worst_leakage(pad, current_on, current_off):
    """Largest pad current magnitude in A over the sweep, and the buffer state where it occurs."""
    if pad.size < MINIMUM_POINTS:
        raise WaveformError(f"{pad.size} sweep points, at least {MINIMUM_POINTS} needed")
    worst_on = float(np.max(np.abs(current_on)))
    worst_off = float(np.max(np.abs(current_off)))
    if worst_off > worst_on:
        return worst_off, "off"
    return worst_on, "on"


def output_range(pad, out):
    """Lowest and highest output in V over a pad sweep from rail to rail."""
    if pad.size < MINIMUM_POINTS:
        raise WaveformError(f"{pad.size} sweep points, at least {MINIMUM_POINTS} needed")
    low, high = float(out.min()), float(out.max())
    span = pad.max() - pad.min()
    if not high - low > 0.5 * span:
        raise WaveformError(f"output spans {low:.3f} to {high:.3f} V over a pad sweep of "
                            f"{span:.3f} V, so the buffer is not following the pad")
    return low, high


def clamp_shape(voltage, current):
    """Saturated current in A, saturation voltage in V and conductance in S of one clamp.

    The clamp's current is isat * tanh(v / vsat) + g * v with v across it. For
    each trial vsat the other two follow by least squares on the relative
    error, and the vsat with the smallest error is kept.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < MINIMUM_POINTS:
        raise WaveformError(f"{voltage.size} sweep points, at least {MINIMUM_POINTS} needed")
    largest = np.abs(current).max()
    if not largest > 0:
        raise WaveformError("the clamp draws no current over the sweep")
    weight = 1 / np.maximum(np.abs(current), CURRENT_FLOOR * largest)

    best = None
    for saturation in SATURATION:
        basis = np.vstack([np.tanh(voltage / saturation), voltage]).T
        values = np.linalg.lstsq(basis * weight[:, None], current * weight, rcond=None)[0]
        error = np.sum(((basis @ values - current) * weight) ** 2)
        if best is None or error < best[0]:
            best = (error, float(values[0]), float(saturation), float(values[1]))
    _, isat, saturation, conductance = best
    if not (isat > 0 and conductance > 0):
        raise WaveformError(f"clamp fit gives isat = {isat:.3g} A and g = {conductance:.3g} S, "
                            "both must be positive for a leaking clamp")
    return isat, saturation, conductance


def temperature_law(kelvin, values):
    """Value at LEAK_KELVIN and the first and second order terms of its log in 1/T."""
    kelvin = np.asarray(kelvin, dtype=float)
    values = np.asarray(values, dtype=float)
    if kelvin.size < 3:
        raise WaveformError(f"{kelvin.size} temperatures, at least 3 needed")
    if np.any(values <= 0):
        raise WaveformError("a leakage value is not positive, so it has no temperature law")
    second, first, offset = np.polyfit(1 / LEAK_KELVIN - 1 / kelvin, np.log(values), 2)
    return float(np.exp(offset)), float(first), float(second)


def clamp_leakage(kelvin, voltages, currents, side):
    """Model parameters of one clamp (side "n" or "p") from one sweep a temperature.

    voltages holds the voltage across the clamp and currents the current
    through it, one array of each for every entry of kelvin.
    """
    if not len(kelvin) == len(voltages) == len(currents):
        raise WaveformError(f"{len(kelvin)} temperatures for {len(voltages)} sweeps "
                            f"and {len(currents)} currents")
    shapes = [clamp_shape(voltage, current) for voltage, current in zip(voltages, currents)]
    isat, first, second = temperature_law(kelvin, [shape[0] for shape in shapes])
    conductance, conductance_first, conductance_second = temperature_law(
        kelvin, [shape[2] for shape in shapes])
    saturation = float(np.median([shape[1] * LEAK_KELVIN / temperature
                                  for shape, temperature in zip(shapes, kelvin)]))
    if side not in ("n", "p"):
        raise ValueError(f"clamp side {side!r} is neither n nor p")
    return {f"is{side}": isat, f"vs{side}": saturation, f"g{side}": conductance,
            f"is{side}1": first, f"is{side}2": second,
            f"g{side}1": conductance_first, f"g{side}2": conductance_second}


def clamp_current(values, side, voltage, kelvin):
    """Current in A of one clamp with voltage across it, as model/gpb_core.va gives it."""
    u = 1 / LEAK_KELVIN - 1 / kelvin
    isat = values[f"is{side}"] * math.exp(values[f"is{side}1"] * u + values[f"is{side}2"] * u * u)
    conductance = values[f"g{side}"] * math.exp(values[f"g{side}1"] * u
                                                + values[f"g{side}2"] * u * u)
    saturation = values[f"vs{side}"] * kelvin / LEAK_KELVIN
    return isat * np.tanh(np.asarray(voltage) / saturation) + conductance * np.asarray(voltage)


def pad_current_error(levels, transistor, model):
    """Worst relative error in % of the model's pad current, and the level where it occurs."""
    levels, transistor, model = (np.asarray(values, dtype=float)
                                 for values in (levels, transistor, model))
    if not levels.size == transistor.size == model.size or levels.size == 0:
        raise WaveformError(f"{levels.size} levels, {transistor.size} transistor and "
                            f"{model.size} model currents")
    if np.any(transistor == 0):
        raise WaveformError("a transistor pad current is zero, so no relative error exists")
    errors = 100 * np.abs(model - transistor) / np.abs(transistor)
    worst = int(errors.argmax())
    return float(errors[worst]), float(levels[worst])


# ----------------------------------------------------------------------------
#  Closed-loop response
# ----------------------------------------------------------------------------
def least_squares(columns, target):
    """Real solution of a complex linear least-squares problem."""
    matrix = np.array([np.concatenate([column.real, column.imag]) for column in columns]).T
    vector = np.concatenate([target.real, target.imag])
    return np.linalg.lstsq(matrix, vector, rcond=None)[0]


def fit_closed_loop(frequency, response):
    """Unity-gain, zero and second-pole frequencies in Hz of a unity-gain loop.

    The closed loop (1 + s b1) / (1 + s a1 + s^2 a2) belongs to the loop gain
    wu (1 + s / wz) / (s (1 + s / wp2)). The fit covers the passband down to
    PASSBAND of the DC gain. A zero of the wrong sign, or far above the
    bandwidth, is dropped and the fit repeated with two poles alone. A second
    pole that the passband cannot resolve is returned as infinity.
    """
    if frequency.size < MINIMUM_POINTS:
        raise WaveformError(f"{frequency.size} frequencies, at least {MINIMUM_POINTS} needed")
    if np.any(frequency <= 0):
        raise WaveformError("frequencies must be positive")
    if not abs(response[0].imag) < 0.05 * abs(response[0]):
        raise WaveformError(f"phase at {frequency[0]:.4g} Hz is not near 0, so the sweep "
                            "does not start in the passband")
    gain = response / abs(response[0])
    passband = np.flatnonzero(np.abs(gain) < PASSBAND)
    end = passband[0] if passband.size else gain.size
    if end < MINIMUM_POINTS:
        raise WaveformError(f"{end} frequencies in the passband, at least "
                            f"{MINIMUM_POINTS} needed")
    s = 2j * np.pi * frequency[:end]
    gain = gain[:end]

    # H - 1 = -a1 s H - a2 s^2 H + b1 s
    a1, a2, b1 = least_squares([-s * gain, -s**2 * gain, s], gain - 1)
    if not (b1 > 0 and a1 - b1 > 0 and (a1 - b1) / b1 < ZERO_LIMIT):
        a1, a2 = least_squares([-s * gain, -s**2 * gain], gain - 1)
        b1 = 0.0
    if not a1 - b1 > 0:
        raise WaveformError("the closed-loop response has no dominant pole")
    unity = 1 / (a1 - b1)
    zero = 1 / b1 if b1 > 0 else math.inf
    pole2 = (a1 - b1) / a2 if a2 > 0 else math.inf
    to_hz = 1 / (2 * math.pi)
    return unity * to_hz, zero * to_hz, pole2 * to_hz


def logistic_edge(levels, share):
    """Level in V at which share crosses one half, and the logistic width in V."""
    inside = (share > EDGE_LOW) & (share < EDGE_HIGH)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"{np.count_nonzero(inside)} levels on the turn-on edge, "
                            "at least 2 needed (use a finer level step)")
    logit = np.log(share[inside] / (1 - share[inside]))
    slope, offset = np.polyfit(levels[inside], logit, 1)
    return -offset / slope, 1 / slope


def pair_curve(levels, values):
    """Unity-gain frequency in Hz of both pairs at each level, for the parameters values."""
    nmos, pmos, on_n, on_p, width_n, width_p = values
    return (nmos / (1 + np.exp(-(levels - on_n) / width_n))
            + pmos / (1 + np.exp(-(on_p - levels) / width_p)))


def pair_bandwidths(levels, unity):
    """NMOS and PMOS unity-gain frequencies with the levels and widths of their edges.

    The pairs' bandwidths add, each switched on by a logistic edge. A first
    guess takes the PMOS pair alone at the lowest level and the NMOS pair
    alone at the highest, and a damped Gauss-Newton fit of the whole curve
    follows, because at a high supply the PMOS pair still conducts at the
    highest level.
    """
    levels = np.asarray(levels, dtype=float)
    unity = np.asarray(unity, dtype=float)
    if levels.size < MINIMUM_POINTS:
        raise WaveformError(f"{levels.size} levels, at least {MINIMUM_POINTS} needed")
    order = np.argsort(levels)
    levels, unity = levels[order], unity[order]
    pmos, nmos = unity[0], unity[-1]
    middle = unity.argmax()

    # first guess, NMOS edge on the way up and PMOS edge on the way down
    on_n, width_n = logistic_edge(levels[:middle + 1], (unity[:middle + 1] - pmos) / nmos)
    on_p, width_p = logistic_edge(levels[middle:], (unity[middle:] - nmos) / pmos)
    values = np.array([nmos, pmos, on_n, on_p, width_n, -width_p])
    if not (values[4] > 0 and values[5] > 0 and on_n < on_p):
        raise WaveformError(f"pair edges at {on_n:.3f} and {on_p:.3f} V do not overlap "
                            "as complementary pairs do")

    # refinement in units of the guess, a fixed number of steps
    scale = np.abs(values)
    damping = 1e-3
    residual = pair_curve(levels, values) - unity
    for _ in range(FIT_STEPS):
        jacobian = np.empty((levels.size, values.size))
        for column in range(values.size):
            shifted = values.copy()
            shifted[column] += 1e-6 * scale[column]
            jacobian[:, column] = ((pair_curve(levels, shifted) - unity - residual)
                                   / (1e-6 * scale[column])) * scale[column]
        normal = jacobian.T @ jacobian
        change = np.linalg.solve(normal + damping * np.diag(np.diag(normal)),
                                 -jacobian.T @ residual) * scale
        trial = values + change
        if trial[4] > 0 and trial[5] > 0:
            trial_residual = pair_curve(levels, trial) - unity
            if np.sum(trial_residual**2) < np.sum(residual**2):
                values, residual = trial, trial_residual
                damping = max(damping / 3, 1e-9)
                continue
        damping *= 10

    nmos, pmos, on_n, on_p, width_n, width_p = (float(value) for value in values)
    if not (nmos > 0 and pmos > 0 and on_n < on_p):
        raise WaveformError(f"fitted pairs ({nmos / 1e6:.3g} and {pmos / 1e6:.3g} MHz, edges "
                            f"at {on_n:.3f} and {on_p:.3f} V) are not complementary pairs")
    return {"fun": nmos, "fup": pmos, "vonn": on_n, "vonp": on_p,
            "vwn": width_n, "vwp": width_p}


def alone(levels, pairs, pair):
    """Mask of the levels where one pair conducts alone, or of the nearest level to that.

    A pair counts as alone where the other is under ALONE_SHARE of its
    bandwidth. Where no level is, the extreme level on that side stands in.
    """
    levels = np.asarray(levels, dtype=float)
    margin = math.log(1 / ALONE_SHARE - 1)
    if pair == "nmos":
        mask = levels > pairs["vonp"] + margin * pairs["vwp"]
        extreme = levels == levels.max()
    else:
        mask = levels < pairs["vonn"] - margin * pairs["vwn"]
        extreme = levels == levels.min()
    return mask if mask.any() else extreme


def loop_zero_and_poles(levels, zeros, poles, pairs):
    """Zero of the NMOS pair and second poles with each pair alone, in Hz.

    Each is the median over the levels where its pair conducts alone. The zero
    is infinite when fewer than half of those levels show one.
    """
    levels, zeros, poles = (np.asarray(values, dtype=float) for values in (levels, zeros, poles))
    results = []
    nmos = alone(levels, pairs, "nmos")
    found = zeros[nmos][np.isfinite(zeros[nmos])]
    results.append(float(np.median(found)) if 2 * found.size >= np.count_nonzero(nmos)
                   else math.inf)
    for pair in ["nmos", "pmos"]:
        region = poles[alone(levels, pairs, pair)]
        region = region[np.isfinite(region)]
        if region.size == 0:
            raise WaveformError(f"no level where the {pair.upper()} pair conducts alone "
                                "resolves a second pole")
        results.append(float(np.median(region)))
    return tuple(results)


def zero_onset(levels, zeros):
    """Level in V from which the top run of levels all show a loop zero."""
    levels, zeros = (np.asarray(values, dtype=float) for values in (levels, zeros))
    order = np.argsort(levels)
    levels, zeros = levels[order], zeros[order]
    missing = np.flatnonzero(~np.isfinite(zeros))
    if missing.size == 0:
        return float(levels[0])
    if missing[-1] == levels.size - 1:
        return math.inf
    return float(0.5 * (levels[missing[-1]] + levels[missing[-1] + 1]))


# ----------------------------------------------------------------------------
#  Large steps
# ----------------------------------------------------------------------------
def slope_between(time, out, start, end, low, high):
    """Slope in V/s of out between the levels low and high after start."""
    segment = np.flatnonzero((time >= start) & (time <= end))
    band = segment[(out[segment] - low) * (out[segment] - high) <= 0]
    if band.size < MINIMUM_POINTS:
        raise WaveformError(f"{band.size} samples between {low:.3f} and {high:.3f} V, "
                            f"at least {MINIMUM_POINTS} needed")
    band = np.arange(band[0], band[-1] + 1)
    return np.polyfit(time[band] - time[band].mean(), out[band], 1)[0]


def slew_rates(time, pad, out):
    """Rising and falling slew rates in V/s, as magnitudes, from one step each way."""
    swing = pad.max() - pad.min()
    if not swing > 0:
        raise WaveformError(f"pad is flat at {pad[0]:.4f} V")
    middle = pad.min() + 0.5 * swing
    above = pad > middle
    changes = np.flatnonzero(above[1:] != above[:-1])
    rising = [index for index in changes if above[index + 1]]
    falling = [index for index in changes if not above[index + 1]]
    if len(rising) != 1 or len(falling) != 1:
        raise WaveformError(f"pad has {len(rising)} rising and {len(falling)} falling "
                            "steps, exactly one of each is needed")

    bounds = sorted([rising[0], falling[0]]) + [time.size - 1]
    rates = {}
    for first, last in zip(bounds, bounds[1:]):
        direction = 1 if above[first + 1] else -1
        name = "rising" if direction > 0 else "falling"
        start_level = out[first]
        final = out[waveform.window(time, time[first], time[last])].mean()
        move = final - start_level
        if direction * move < STEP_FRACTION * swing:
            raise WaveformError(f"output moves {move * 1e3:.1f} mV on the {name} pad "
                                f"step of {swing * 1e3:.1f} mV")
        low = start_level + SLEW_LOW * move
        high = start_level + SLEW_HIGH * move
        slope = slope_between(time, out, time[first], time[last], low, high)
        if not direction * slope > 0:
            raise WaveformError(f"output slope {slope:.4g} V/s on the {name} step "
                                "has the wrong sign")
        rates[name] = abs(slope)
    return rates["rising"], rates["falling"]


# ----------------------------------------------------------------------------
#  Parameter set
# ----------------------------------------------------------------------------
def model_parameters(clamps, cpad, pairs, zero, poles, slew_rise, slew_fall, out_low,
                     out_high):
    """Parameters of model/gpb_core.va, by name, in SI units."""
    values = {**clamps, "tleak": LEAK_KELVIN, "cpad": cpad, **pairs,
              "fz": 0.0 if math.isinf(zero) else zero, "fp2n": poles[0], "fp2p": poles[1],
              "srrise": slew_rise, "srfall": slew_fall,
              "vomin": out_low, "vomax": out_high}
    for name, value in values.items():
        if not math.isfinite(value):
            raise WaveformError(f"model parameter {name} is not a finite number")
    return values


def model_card(name, values):
    """ngspice .model line for the OSDI model gpb_core."""
    fields = " ".join(f"{key}={value:.6g}" for key, value in values.items())
    return f".model {name} gpb_core {fields}\n"


# ----------------------------------------------------------------------------
#  Waveform files
# ----------------------------------------------------------------------------
def leakage_file(path):
    """Worst leakage in A, buffer state, lowest and highest output in V, from leak.dat."""
    pad, current_on, current_off, out = waveform.read_columns(
        path, ["v(sweep)", "i(vpadon)", "i(vpadoff)", "v(outon)"])
    leakage, state = worst_leakage(pad, current_on, current_off)
    return (leakage, state) + output_range(pad, out)


def clamp_leakage_files(paths, celsius, supply):
    """Parameters of both clamps from one sweep file a temperature.

    Each file holds the pad sweep v(sweep) with the current into clamp_n
    alone, i(vclampn), and into clamp_p alone, i(vclampp).
    """
    if len(paths) != len(celsius):
        raise WaveformError(f"{len(paths)} leakage files for {len(celsius)} temperatures")
    kelvin = [temperature + 273.15 for temperature in celsius]
    pads, sinks, sources = [], [], []
    for path in paths:
        pad, sink, source = waveform.read_columns(path, ["v(sweep)", "i(vclampn)", "i(vclampp)"])
        pads.append(pad)
        sinks.append(sink)
        sources.append(-source)
    clamp_n = clamp_leakage(kelvin, pads, sinks, "n")
    clamp_p = clamp_leakage(kelvin, [supply - pad for pad in pads], sources, "p")
    return {**clamp_n, **clamp_p}


def pad_current_file(path, levels, column):
    """Current in A of one column of a pad sweep file at each of levels, in V."""
    pad, current = waveform.read_columns(path, ["v(sweep)", column])
    if pad.size < MINIMUM_POINTS:
        raise WaveformError(f"{path}: {pad.size} sweep points, at least {MINIMUM_POINTS} needed")
    for level in levels:
        if not pad.min() - 1e-9 <= level <= pad.max() + 1e-9:
            raise WaveformError(f"{path}: level {level:.3f} V lies outside the sweep")
    return np.interp(levels, pad, current)


def closed_loop_files(paths, levels):
    """Pair bandwidths, zero, second poles and widest bandwidth from one AC file a level."""
    if len(paths) != len(levels):
        raise WaveformError(f"{len(paths)} AC files for {len(levels)} levels")
    unity, zeros, poles = [], [], []
    for path in paths:
        frequency, real, imaginary = waveform.read_columns(
            path, ["frequency", "out_re", "out_im"])
        try:
            fitted = fit_closed_loop(frequency, real + 1j * imaginary)
        except WaveformError as error:
            raise WaveformError(f"{path}: {error}") from None
        for values, value in zip((unity, zeros, poles), fitted):
            values.append(value)
    pairs = pair_bandwidths(levels, unity)
    zero, pole2_n, pole2_p = loop_zero_and_poles(levels, zeros, poles, pairs)
    onset = zero_onset(levels, zeros)
    pairs["vonz"] = onset if math.isfinite(onset) else float(max(levels))
    return pairs, zero, pole2_n, pole2_p, max(unity)


def slew_file(path):
    """Rising and falling slew rates in V/s from a wrdata file of one step each way."""
    time, pad, out = waveform.read_columns(path, ["time", "v(pad)", "v(out)"])
    return slew_rates(time, pad, out)


# ----------------------------------------------------------------------------
#  Agreement
# ----------------------------------------------------------------------------
def agreement(transistor, model):
    """Worst relative settling error in % over the steps, and the step where it occurs.

    Both arguments map a step name to its settling time in s.
    """
    if set(transistor) != set(model) or not transistor:
        raise WaveformError(f"steps {sorted(transistor)} of the transistors and "
                            f"{sorted(model)} of the model differ")
    worst, where = -1.0, None
    for name in transistor:
        if not transistor[name] > 0:
            raise WaveformError(f"transistor settling time {transistor[name]:.4g} s on the "
                                f"{name} step is not positive")
        error = 100 * abs(model[name] - transistor[name]) / transistor[name]
        if error > worst:
            worst, where = error, name
    return worst, where
