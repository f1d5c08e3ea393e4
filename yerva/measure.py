import math
from pathlib import Path

import numpy as np

MIN_CYCLES = 3
SPUR_FLOOR_DBC = -120.0

# 7-term Blackman-Harris, sidelobes near -180 dB, main lobe 7.5 bins wide each side
BLACKMAN_HARRIS_7 = (
    0.27105140069342,
    0.43329793923448,
    0.21812299954311,
    0.06592544638803,
    0.01081174209837,
    0.00077658482522,
    0.00001388721735,
)


# FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with `set wr_vecnames`.

    Both layouts are accepted. With `set wr_singlescale` the first column is
    the scale (time or frequency) and each vector follows once. Without it
    every vector comes with its own copy of the scale, which must match the
    first one. A complex vector (from .ac) is written as two columns under the
    same name and is returned as a complex array.

    Names are matched without regard to case, as ngspice writes them in lower
    case. Returns (scale, {name: array}) for the requested names. Raises
    ValueError on a missing or empty file, a header without names, a row that
    is garbled, ragged or not finite, a missing name, fewer than two rows, or
    a scale that is not strictly increasing.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read: {error}") from error

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0].split()
    if _is_number(header[0]):
        raise ValueError(f"{path}: no vector names in the first line (set wr_vecnames)")
    columns, scale_columns = _layout(path, header)

    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")
    try:
        data = np.loadtxt(lines[1:], comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(header):
        _find_bad_row(path, lines, len(header))
    if not np.all(np.isfinite(data)):
        bad = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0]) + 2
        raise ValueError(f"{path}:{bad}: value is not finite")

    scale = data[:, 0]
    if not np.all(np.diff(scale) > 0):
        bad = int(np.flatnonzero(np.diff(scale) <= 0)[0]) + 3
        raise ValueError(f"{path}:{bad}: {header[0]} is not strictly increasing")
    for index in scale_columns:
        if not np.array_equal(data[:, index], scale):
            raise ValueError(f"{path}: column {index + 1} holds a different {header[0]} axis")

    vectors = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise ValueError(f"{path}: no vector {name!r} (found {', '.join(columns)})")
        found = columns[key]
        if len(found) == 2:
            vectors[name] = data[:, found[0]] + 1j * data[:, found[1]]
        else:
            vectors[name] = data[:, found[0]].copy()
    return scale.copy(), vectors


def _find_bad_row(path, lines, width):
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {width}")
        try:
            [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from error
    raise ValueError(f"{path}: rows cannot be read as numbers")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _layout(path, header):
    scale = header[0].lower()
    columns = {}
    scale_columns = []
    index = 1
    while index < len(header):
        name = header[index].lower()
        if name == scale:
            scale_columns.append(index)
            index += 1
            continue
        if name in columns:
            raise ValueError(f"{path}: vector {name!r} appears twice in the header")
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = (index, index + 1)
            index += 2
        else:
            columns[name] = (index,)
            index += 1
    if not columns:
        raise ValueError(f"{path}: header names no vector besides {header[0]!r}")
    return columns, scale_columns


def require_span(t, t_end, tolerance):
    """Raise ValueError unless the record reaches t_end, less tolerance."""
    t = np.asarray(t, dtype=float)
    if t.size == 0:
        raise ValueError("empty waveform")
    if t[-1] < t_end - tolerance:
        raise ValueError(f"waveform is truncated: it ends at {t[-1]:.6g} s, before {t_end:.6g} s")


# WAVEFORMS

def resample(t, v, step, cubic=False):
    """Resample onto t[0], t[0] + step, ... up to the last time point.

    Linear by default. With cubic=True it uses cubic Hermite segments with
    three-point slopes, whose error falls fast enough with the step that
    resampling a clean sine adds no tone above -120 dBc. Returns
    (grid, values).
    """
    t, v = _checked(t, v)
    if not step > 0:
        raise ValueError(f"resampling step must be positive, not {step}")
    count = int(math.floor((t[-1] - t[0]) / step * (1 + 1e-12))) + 1
    grid = np.minimum(t[0] + step * np.arange(count), t[-1])
    if not cubic or t.size < 3:
        return grid, np.interp(grid, t, v)

    widths = np.diff(t)
    slopes = np.diff(v) / widths
    tangents = np.empty_like(v)
    tangents[0], tangents[-1] = slopes[0], slopes[-1]
    tangents[1:-1] = (widths[:-1] * slopes[1:] + widths[1:] * slopes[:-1]) / (widths[:-1] + widths[1:])

    k = np.clip(np.searchsorted(t, grid, side="right") - 1, 0, t.size - 2)
    h = widths[k]
    s = (grid - t[k]) / h
    values = ((2 * s ** 3 - 3 * s ** 2 + 1) * v[k] + (s ** 3 - 2 * s ** 2 + s) * h * tangents[k]
              + (3 * s ** 2 - 2 * s ** 3) * v[k + 1] + (s ** 3 - s ** 2) * h * tangents[k + 1])
    return grid, values


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value arrays must be one-dimensional and of equal length")
    if t.size < 2:
        raise ValueError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds values that are not finite")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _window(t, v, t0, t1):
    t, v = _checked(t, v)
    if not t1 > t0:
        raise ValueError(f"empty window {t0:.6g} to {t1:.6g} s")
    slack = 1e-6 * (t1 - t0)
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(
            f"window {t0:.6g} to {t1:.6g} s is not inside the record "
            f"({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t >= t0 - slack) & (t <= t1 + slack)
    if np.count_nonzero(inside) < 2:
        raise ValueError("window holds fewer than two points")
    return t[inside], v[inside]


def mean(t, v, t0, t1):
    """Time average of v from t0 to t1, trapezoidal on the record's own points."""
    t, v = _window(t, v, t0, t1)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def _rising_crossings(t, v):
    # Crossings of the window mean, with a hysteresis of a tenth of the swing so that ripple
    # near the level is not counted as an extra cycle.
    level = float(np.mean(v))
    swing = float(np.max(v) - np.min(v)) / 2
    if swing <= 0:
        return np.empty(0)
    hysteresis = 0.1 * swing
    state = np.zeros(v.size, dtype=int)
    state[v > level + hysteresis] = 1
    state[v < level - hysteresis] = -1
    marked = np.flatnonzero(state != 0)
    if marked.size < 2:
        return np.empty(0)
    rises = np.flatnonzero((state[marked[:-1]] == -1) & (state[marked[1:]] == 1))

    above = v >= level
    steps = np.flatnonzero(~above[:-1] & above[1:])
    times = []
    for rise in rises:
        end = marked[rise + 1]
        position = np.searchsorted(steps, end) - 1
        k = steps[position]
        fraction = (level - v[k]) / (v[k + 1] - v[k])
        times.append(t[k] + fraction * (t[k + 1] - t[k]))
    return np.array(times)


def frequency(t, v, t0, t1):
    """Carrier frequency in Hz from rising crossings of the window mean.

    Crossing times are interpolated linearly. Raises ValueError with fewer
    than MIN_CYCLES whole cycles in the window.
    """
    tw, vw = _window(t, v, t0, t1)
    crossings = _rising_crossings(tw, vw)
    if crossings.size < MIN_CYCLES + 1:
        raise ValueError(f"fewer than {MIN_CYCLES} whole cycles between {t0:.6g} and {t1:.6g} s")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def amplitude(t, v, t0, t1):
    """Peak amplitude, the mean over whole cycles of (max - min) / 2.

    Cycles run between rising crossings of the window mean. The peaks are the
    sampled ones, so the value reads low by about 1 - cos(pi * step / period).
    Raises ValueError with fewer than MIN_CYCLES whole cycles in the window.
    """
    tw, vw = _window(t, v, t0, t1)
    crossings = _rising_crossings(tw, vw)
    if crossings.size < MIN_CYCLES + 1:
        raise ValueError(f"fewer than {MIN_CYCLES} whole cycles between {t0:.6g} and {t1:.6g} s")
    edges = np.searchsorted(tw, crossings)
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        cycle = vw[start:stop]
        swings.append((cycle.max() - cycle.min()) / 2)
    return float(np.mean(swings))


def envelope(t, v, period):
    """Peak amplitude of each whole period from the first time point.

    Returns (centres, amplitudes), where each amplitude is (max - min) / 2 of
    the samples in one period and is placed at the middle of that period.
    Raises ValueError if the record is shorter than one period or a period
    holds fewer than four samples.
    """
    t, v = _checked(t, v)
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    count = int(math.floor((t[-1] - t[0]) / period))
    if count < 1:
        raise ValueError("record is shorter than one period")
    bounds = t[0] + period * np.arange(count + 1)
    edges = np.searchsorted(t, bounds)
    edges[-1] = np.searchsorted(t, bounds[-1], side="right")
    if np.min(np.diff(edges)) < 4:
        raise ValueError("sampling is too coarse for a per-period envelope")
    highs = np.maximum.reduceat(v[:edges[-1]], edges[:-1])
    lows = np.minimum.reduceat(v[:edges[-1]], edges[:-1])
    centres = bounds[:-1] + period / 2
    return centres, (highs - lows) / 2


def settle_time(t, v, t_enable, target, tolerance, period=None):
    """Time from t_enable after which the envelope stays in target * (1 +/- tolerance).

    The envelope is taken per period from t_enable to the end of the record.
    The instant is where the envelope last enters the band, interpolated
    between period centres. Returns 0.0 if the envelope is in the band from
    the start, and math.inf if it is outside the band at the end of the
    record (the waveform never settled).

    When period is None it is measured from the last quarter of the record,
    which raises ValueError if the oscillation has died there. Pass the
    nominal period to get math.inf in that case instead.
    """
    t, v = _checked(t, v)
    if not t[0] <= t_enable < t[-1]:
        raise ValueError(f"enable time {t_enable:.6g} s is outside the record")
    if period is None:
        start = t[-1] - (t[-1] - t_enable) / 4
        period = 1.0 / frequency(t, v, start, t[-1])

    after = t > t_enable
    tail_t = np.concatenate(([t_enable], t[after]))
    tail_v = np.concatenate(([np.interp(t_enable, t, v)], v[after]))
    centres, amplitudes = envelope(tail_t, tail_v, period)

    low = target * (1 - tolerance)
    high = target * (1 + tolerance)
    inside = (amplitudes >= low) & (amplitudes <= high)
    if not inside[-1]:
        return math.inf
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return 0.0

    k = outside[-1]
    edge = high if amplitudes[k] > high else low
    fraction = (edge - amplitudes[k]) / (amplitudes[k + 1] - amplitudes[k])
    return float(centres[k] + fraction * (centres[k + 1] - centres[k]) - t_enable)


# SPECTRUM

def largest_spur_dbc(t, v, t0, t1, f0=None, step=None, guard_bins=8, floor_dbc=SPUR_FLOOR_DBC):
    """Largest non-harmonic tone over a window, in dBc, and its frequency.

    The window is resampled uniformly, by default at 32 points per carrier
    period so that harmonics above half the sampling rate alias onto
    harmonics. It is weighted by a 7-term Blackman-Harris window and
    zero-padded eightfold, so a tone between bins is read within about
    0.01 dB. The carrier is the largest bin. Tones within guard_bins
    resolution bins (1 / record length) of DC or of a harmonic k * f0 are
    ignored, with f0 interpolated from the carrier peak unless given.
    Returns (level_dbc, frequency_hz), or (floor_dbc, nan) when nothing is
    above the floor.
    """
    tw, vw = _window(t, v, t0, t1)
    if step is None:
        step = 1 / (32 * (f0 if f0 is not None else frequency(tw, vw, tw[0], tw[-1])))
    grid, samples = resample(tw, vw, step, cubic=True)
    count = grid.size
    if count < 64:
        raise ValueError("window holds too few points for a spectrum")

    phase = 2 * np.pi * np.arange(count) / count
    weights = sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS_7))
    length = 1 << int(math.ceil(math.log2(8 * count)))
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * weights, length))
    freqs = np.fft.rfftfreq(length, step)
    resolution = 1 / (count * step)

    carrier = int(np.argmax(spectrum[1:])) + 1
    carrier_level = spectrum[carrier]
    if f0 is None:
        f0 = _peak_frequency(spectrum, freqs, carrier)

    nearest = np.abs(freqs - np.round(freqs / f0) * f0)
    candidates = np.where(nearest > guard_bins * resolution, spectrum, 0.0)
    spur = int(np.argmax(candidates))
    if candidates[spur] <= 0:
        return floor_dbc, math.nan
    level = 20 * math.log10(candidates[spur] / carrier_level)
    if level < floor_dbc:
        return floor_dbc, math.nan
    return level, float(freqs[spur])


def _peak_frequency(spectrum, freqs, index):
    if index <= 0 or index >= spectrum.size - 1:
        return float(freqs[index])
    left, centre, right = np.log(spectrum[index - 1:index + 2] + 1e-300)
    offset = 0.5 * (left - right) / (left - 2 * centre + right)
    return float(freqs[index] + offset * (freqs[1] - freqs[0]))


def worst(values, sense):
    """Worst of values: the largest for sense "max", the smallest for "min"."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to choose from")
    if any(math.isnan(value) for value in values):
        raise ValueError("a value is not a number")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
