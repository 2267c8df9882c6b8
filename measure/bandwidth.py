"""Closed-loop -3 dB bandwidth from an AC sweep, and the model's error against the transistors."""

import sys

import numpy as np

from .common import MeasureError, main, paired, read_columns

HALF_POWER_DB = 20 * np.log10(np.sqrt(2))


def minus_3db_hz(frequency, magnitude):
    """First frequency where the magnitude is 3.0103 dB below its value at the lowest frequency.

    The crossing is interpolated linearly in log frequency and dB between the last point above
    and the first point at or below that level.
    """
    frequency, magnitude = paired(frequency, magnitude, 2, "sweep")
    if frequency.min() <= 0 or magnitude.min() <= 0:
        raise MeasureError("the sweep holds a frequency or magnitude that is not positive")
    if np.diff(frequency).min() <= 0:
        raise MeasureError("the frequencies are not strictly increasing")

    level = 20 * np.log10(magnitude / magnitude[0])
    below = np.flatnonzero(level <= -HALF_POWER_DB)
    if below.size == 0:
        raise MeasureError(f"the response falls only {-level.min():.3g} dB up to {frequency[-1]:.4g} Hz, "
                           "never 3 dB")
    k = below[0]
    log_frequency = np.log10(frequency[k - 1:k + 1])
    fraction = (-HALF_POWER_DB - level[k - 1]) / (level[k] - level[k - 1])
    return float(10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0])))


def error_pct(model_hz, reference_hz):
    if not (np.isfinite(model_hz) and np.isfinite(reference_hz)):
        raise MeasureError("a bandwidth is not a number")
    if reference_hz <= 0:
        raise MeasureError(f"the reference bandwidth {reference_hz} Hz is not positive")
    return 100 * abs(model_hz - reference_hz) / reference_hz


def measure_files(model_path, transistor_path):
    model = minus_3db_hz(*unpack(read_columns(model_path, 1)))
    transistor = minus_3db_hz(*unpack(read_columns(transistor_path, 1)))
    return [("bw_model_mhz", model / 1e6), ("bw_transistor_mhz", transistor / 1e6),
            ("bw_err_pct", error_pct(model, transistor))]


def unpack(columns):
    frequency, (magnitude,) = columns
    return frequency, magnitude


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m measure.bandwidth MODEL_FILE TRANSISTOR_FILE", file=sys.stderr)
        sys.exit(2)
    main(lambda: measure_files(*sys.argv[1:]))
