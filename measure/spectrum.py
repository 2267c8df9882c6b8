"""Harmonic distortion of a coherently sampled sine, such as the transient of the model bench."""

import sys
from typing import NamedTuple

import numpy as np

from .common import MeasureError, main, read_columns

GRID_TOLERANCE = 1e-3
PERIOD_TOLERANCE = 1e-6
LOWEST_LEVEL_DBC = -300.0


class Harmonics(NamedTuple):
    fundamental: float
    harmonics: np.ndarray
    thd_db: float
    floor_dbc: float


def last_periods(time, signal, fundamental_hz, periods, count=1):
    """The samples of the last `periods` whole periods, and the sampling step.

    Every time must lie within GRID_TOLERANCE of a step from the straight grid through the
    first and last samples, and a period must hold a whole number of samples to within
    PERIOD_TOLERANCE relative. Times are also allowed half a unit in their ninth digit, because
    wrdata prints nine significant digits unless numdgt is raised.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("time and signal are not two vectors of the same length")
    if time.size < 4:
        raise MeasureError(f"{time.size} samples are too few")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the record holds a value that is not a number")
    if not (np.isfinite(fundamental_hz) and fundamental_hz > 0):
        raise MeasureError(f"the fundamental {fundamental_hz} Hz is not a positive frequency")
    if not (np.isfinite(periods) and periods >= 1 and periods == int(periods)):
        raise MeasureError(f"{periods} is not a whole number of periods of at least one")
    periods = int(periods)

    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0:
        raise MeasureError("the time scale does not increase")
    drift = (np.abs(time - (time[0] + step * np.arange(time.size))) - 5e-9 * np.abs(time)).max()
    if drift > GRID_TOLERANCE * step:
        raise MeasureError(f"the sampling is not uniform: a sample lies {drift / step:.3g} steps off the grid")
    per_period = 1.0 / (fundamental_hz * step)
    whole = round(per_period)
    if abs(per_period - whole) > PERIOD_TOLERANCE * per_period:
        raise MeasureError(f"a period holds {per_period:.9g} samples, not a whole number")
    if 2 * count >= whole:
        raise MeasureError(f"harmonic {count} lies at or above Nyquist with {whole} samples a period")
    if whole * periods > time.size:
        raise MeasureError(f"the record holds {time.size / whole:.3g} periods, fewer than {periods}")
    return signal[-whole * periods:], step


def amplitudes(window, periods):
    """Peak amplitude of each bin from DC to Nyquist of a rectangular-window FFT, and of the fundamental."""
    amplitude = 2 * np.abs(np.fft.rfft(window)) / window.size
    amplitude[0] /= 2
    if window.size % 2 == 0:
        amplitude[-1] /= 2
    if amplitude[periods] <= 1e-9 * np.abs(window).max():
        raise MeasureError("the record holds no fundamental")
    return amplitude, amplitude[periods]


def harmonics(time, signal, fundamental_hz, periods, count=9):
    """Fundamental and harmonics 2..count of the last `periods` periods in peak volts, as a Harmonics.

    thd_db is 20 log10 of the root sum of squares of harmonics 2..count over the fundamental.
    floor_dbc is the median level, per bin, of the bins below Nyquist that are neither DC, the
    fundamental nor harmonics 2..count. Harmonics above count lie among those bins too, but
    only one bin in `periods` is a harmonic, so the median passes over them unless periods is small.
    """
    window, _ = last_periods(time, signal, fundamental_hz, periods, count)
    periods = int(periods)
    amplitude, fundamental = amplitudes(window, periods)
    bins = periods * np.arange(2, count + 1)
    found = amplitude[bins]

    others = np.ones(amplitude.size, bool)
    others[[0, periods, *bins]] = False
    if window.size % 2 == 0:
        others[-1] = False
    if not others.any():
        raise MeasureError("no bins are left for the floor")
    floor = np.median(amplitude[others])
    distortion = np.sqrt(np.sum(found**2))
    if distortion == 0 or floor == 0:
        raise MeasureError("the harmonics or the floor are exactly zero, so they have no level in dB")
    return Harmonics(float(fundamental), found, float(20 * np.log10(distortion / fundamental)),
                     float(20 * np.log10(floor / fundamental)))


def spectrum(time, signal, fundamental_hz, periods):
    """Frequency and level in dBc of each bin of the same FFT, from DC to Nyquist."""
    window, step = last_periods(time, signal, fundamental_hz, periods)
    amplitude, fundamental = amplitudes(window, int(periods))
    frequency = np.arange(amplitude.size) / (window.size * step)

    # empty bins are drawn at the lowest level so the plot has no -inf
    level = np.full(amplitude.size, LOWEST_LEVEL_DBC)
    nonzero = amplitude > 0
    level[nonzero] = np.maximum(20 * np.log10(amplitude[nonzero] / fundamental), LOWEST_LEVEL_DBC)
    return frequency, level


def write_spectrum(path, frequency, level):
    np.savetxt(path, np.column_stack([frequency, level]), fmt="%.9e",
               header="generated by measure.spectrum\nfrequency_hz level_dbc")


def measure_file(path, fundamental_hz, periods):
    try:
        fundamental_hz, periods = float(fundamental_hz), int(periods)
    except ValueError as error:
        raise MeasureError(f"bad argument: {error}") from None
    time, (signal,) = read_columns(path, 1)
    found = harmonics(time, signal, fundamental_hz, periods)
    return [("thd_db", found.thd_db), ("floor_dbc", found.floor_dbc), ("fundamental_v", found.fundamental)]


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: python3 -m measure.spectrum FILE FUNDAMENTAL_HZ PERIODS", file=sys.stderr)
        sys.exit(2)
    main(lambda: measure_file(*sys.argv[1:]))
