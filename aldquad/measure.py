# ==========================================================================
# measure.py  filter figures from ngspice tables
# ==========================================================================

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# --------------------------------------------------------------------------
# Tables written by ngspice wrdata (wr_singlescale, wr_vecnames)
# --------------------------------------------------------------------------

def read_table(path, columns, complex_data=False, min_rows=8):
    """Return the scale and one array per named vector of a wrdata table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty table")
    header, rows = [name.lower() for name in lines[0]], lines[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields where the header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: not a number table ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")

    scale, found = data[:, 0], {}
    for name in columns:
        places = [index for index, title in enumerate(header) if title == name.lower()]
        if not places or places[0] == 0:
            raise MeasureError(f"{path}: no vector {name}")
        if complex_data:
            if len(places) != 2:
                raise MeasureError(f"{path}: {name} is not complex data")
            found[name] = data[:, places[0]] + 1j * data[:, places[1]]
        else:
            found[name] = data[:, places[0]]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale does not rise")
    return scale, found


# --------------------------------------------------------------------------
# Operating point listings written by ngspice print ... > file
# --------------------------------------------------------------------------

def read_levels(path, names):
    """Return the named node voltages of a print listing, one 'v(node) = value' a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such listing")
    levels = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            level = float(value)
        except ValueError:
            level = math.nan
        if not equals or not math.isfinite(level):
            raise MeasureError(f"{path}:{number}: not a 'v(node) = value' line")
        levels[name.strip().lower()] = level
    missing = [name for name in names if name.lower() not in levels]
    if missing:
        raise MeasureError(f"{path}: no level of {', '.join(missing)}")
    return {name: levels[name.lower()] for name in names}


def check_operating_point(levels, reference, limit=0.25):
    """Raise unless every level lies within limit (V) of the reference level."""
    base = levels[reference]
    stray = {name: level - base for name, level in levels.items()
             if name != reference and abs(level - base) > limit}
    if stray:
        worst = max(stray, key=lambda name: abs(stray[name]))
        raise MeasureError(f"operating point not reached: {worst} lies {stray[worst]:+.3f} V from "
                           f"{reference} (limit {limit} V), a clipped solution of the DC equations")


# --------------------------------------------------------------------------
# Band-pass fit: H(s) = K (w0/Q) s / (s^2 + (w0/Q) s + w0^2)
# --------------------------------------------------------------------------

def fit_bandpass(freq, response, iterations=6):
    """Fit f0 (Hz), Q and centre gain K to complex band-pass data by weighted linear least squares."""
    freq, response = np.asarray(freq, float), np.asarray(response, complex)
    if freq.size < 8 or freq.size != response.size:
        raise MeasureError("band-pass fit needs at least 8 points of frequency and response")
    peak = np.max(np.abs(response))
    if not peak > 0:
        raise MeasureError("band-pass response is zero")

    # Points within 14 dB of the peak carry the pole pair; far skirts carry parasitic poles.
    keep = np.abs(response) >= peak / 5
    if np.count_nonzero(keep) < 5:
        raise MeasureError("too few points near the band-pass peak")
    reference = 2 * math.pi * freq[np.argmax(np.abs(response))]
    s = 2j * math.pi * freq[keep] / reference
    h = response[keep]

    # Sanathanan-Koerner iterations, with unknowns a = w0/Q, b = w0^2, c = K w0/Q
    weight = np.ones(s.size)
    for _ in range(iterations):
        rows = np.column_stack([h * s, h, -s]) * weight[:, None]
        target = -h * s**2 * weight
        matrix = np.vstack([rows.real, rows.imag])
        vector = np.concatenate([target.real, target.imag])
        (a, b, c), *_ = np.linalg.lstsq(matrix, vector, rcond=None)
        weight = 1 / np.maximum(np.abs(s**2 + a * s + b), 1e-12)

    if b <= 0:
        raise MeasureError("band-pass fit gives no resonance (w0^2 <= 0)")
    if a <= 0 or c <= 0:
        raise MeasureError("band-pass fit gives a negative damping or gain: is the phase sign swapped?")
    w0 = math.sqrt(b) * reference
    return w0 / (2 * math.pi), math.sqrt(b) / a, c / a


# --------------------------------------------------------------------------
# Ideal responses of the DDCC+ biquad, vin to each output
# --------------------------------------------------------------------------

def ideal_outputs(freq, f0, q):
    s = 1j * np.asarray(freq, float) / f0
    denominator = s**2 + s / q + 1
    return {
        "lowpass":  1 / denominator,
        "bandpass": (s / q) / denominator,
        "highpass": s**2 / denominator,
        "notch":    (s**2 + 1) / denominator,
        "allpass":  -(s**2 - s / q + 1) / denominator,
    }


# Passband points of each output, in units of f0
PASSBAND = {
    "lowpass":  (0.2,),
    "bandpass": (1.0,),
    "highpass": (5.0,),
    "notch":    (0.2, 5.0),
    "allpass":  (0.2, 1.0, 5.0),
}


def gain_errors_db(freq, outputs, f0, q):
    """Gain error in dB of each output at each of its passband points, against the ideal biquad."""
    freq = np.asarray(freq, float)
    errors = {}
    for name, points in PASSBAND.items():
        if name not in outputs:
            raise MeasureError(f"no {name} output")
        measured = np.abs(np.asarray(outputs[name], complex))
        for point in points:
            where = point * f0
            if not freq[0] <= where <= freq[-1]:
                raise MeasureError(f"{name}: {where:.4g} Hz lies outside the sweep")
            gain = np.interp(math.log(where), np.log(freq), measured)
            ideal = abs(ideal_outputs([where], f0, q)[name][0])
            if not gain > 0:
                raise MeasureError(f"{name}: zero gain at {where:.4g} Hz")
            errors[f"{name}@{point:g}"] = 20 * math.log10(gain / ideal)
    return errors


def worst_gain_error_db(freq, outputs, f0, q):
    """Largest absolute gain error in dB over the five outputs."""
    return max(abs(error) for error in gain_errors_db(freq, outputs, f0, q).values())


# --------------------------------------------------------------------------
# Notch depth
# --------------------------------------------------------------------------

def notch_depth_db(freq, response):
    """Depth of the notch below the lower of the two passband ends, in dB."""
    freq, magnitude = np.asarray(freq, float), np.abs(np.asarray(response, complex))
    if freq.size < 8:
        raise MeasureError("notch depth needs at least 8 points")
    passband = min(magnitude[0], magnitude[-1])
    bottom = int(np.argmin(magnitude))
    if bottom in (0, freq.size - 1):
        raise MeasureError("the notch minimum lies at the edge of the sweep")
    if not magnitude[bottom] > 0:
        raise MeasureError("zero response at the notch")
    return 20 * math.log10(passband / magnitude[bottom])


# --------------------------------------------------------------------------
# Distortion and supply current
# --------------------------------------------------------------------------

def thd_pct(time, signal, frequency, cycles=10, harmonics=9, points_per_cycle=256):
    """THD in % of the last whole cycles of a transient, resampled uniformly."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    span = cycles / frequency
    if time.size < 16 or time[-1] - time[0] < span * 0.999:
        raise MeasureError(f"transient shorter than {cycles} cycles at {frequency:.4g} Hz")
    count = cycles * points_per_cycle
    grid = time[-1] - span + np.arange(count) * span / count
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal))) / count
    fundamental = spectrum[cycles]
    if not fundamental > 0:
        raise MeasureError("no fundamental in the transient")
    bins = [cycles * order for order in range(2, harmonics + 2) if cycles * order < spectrum.size]
    return 100 * math.sqrt(sum(spectrum[index] ** 2 for index in bins)) / fundamental


def average(time, values, start, stop):
    """Time average of a waveform between start and stop (trapezoidal)."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return np.trapezoid(np.interp(grid, time, values), grid) / (stop - start)


def tone_frequency(time, signal, cycles=10):
    """Frequency of a tone from its last rising zero crossings (signal taken about its mean)."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    centred = signal - np.mean(signal[time >= time[-1] - (time[-1] - time[0]) / 2])
    rising = np.nonzero((centred[:-1] < 0) & (centred[1:] >= 0))[0]
    if rising.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} rising zero crossings in the transient")
    crossings = time[rising] - centred[rising] * (time[rising + 1] - time[rising]) / (centred[rising + 1] - centred[rising])
    last = crossings[-(cycles + 1):]
    return cycles / (last[-1] - last[0])
