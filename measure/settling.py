"""Settling times of the step, wake and mode_change benches, to 1 mV of the final value."""

import sys

import numpy as np

from .common import MeasureError, main, read_columns, run_folder

BAND = 1e-3
STEP_LEVEL = 1e-6
STEP_FINAL_SPAN = 10e-9
WAKE_FINAL_SPAN = 0.5e-6
WAKE_FINAL_AFTER = 6e-6


def edge_starts(time, signal, fraction=0.1):
    """Start time and sign of each edge of a piecewise-flat signal."""
    change = np.diff(signal)
    threshold = fraction * np.max(np.abs(change))
    moving = np.abs(change) > threshold
    if threshold == 0 or not moving.any():
        return []
    first = np.flatnonzero(moving & ~np.concatenate(([False], moving[:-1])))
    last = np.flatnonzero(moving & ~np.concatenate((moving[1:], [False])))
    return [(time[i], np.sign(signal[j + 1] - signal[i])) for i, j in zip(first, last)]


def final_value(time, value, stop, span):
    window = (time >= stop - span) & (time <= stop)
    if not window.any():
        raise MeasureError(f"no samples in the {span:g} s before {stop:g} s")
    return float(np.mean(value[window]))


def settling_time(time, value, start, stop, final, band=BAND, span=0.0):
    """Time from start until value last leaves final +- band, within [start, stop].

    None if value is still outside the band in the last span before stop, where
    the final value itself is taken.
    """
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    y = value[inside]
    outside = np.flatnonzero(np.abs(y - final) > band)
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(t) - 1 or t[k] >= stop - span:
        return None

    # interpolate onto the band edge between the last sample outside and the first inside
    edge = final + band * np.sign(y[k] - final)
    crossing = t[k] + (edge - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])
    return crossing - start


def step_settling(time, vod, vid, band=BAND, span=STEP_FINAL_SPAN):
    """Settling time of each of the four steps that the edges of vid start.

    Each step is judged against the mean of the last span of its own level.
    """
    edges = edge_starts(time, vid)
    if len(edges) != 4:
        raise MeasureError(f"found {len(edges)} input edges, not 4")
    return level_settling(time, vod, [edge for edge, _ in edges], band, span)


def level_settling(time, vod, starts, band, span):
    """Settling time from each start, against the mean of the last span before the next start or the end."""
    stops = starts[1:] + [time[-1]]
    if min(stop - start for start, stop in zip(starts, stops)) < 0.99 * STEP_LEVEL:
        raise MeasureError(f"a level is shorter than {STEP_LEVEL * 1e6:g} us")
    return [settling_time(time, vod, start, stop, final_value(time, vod, stop, span), band, span)
            for start, stop in zip(starts, stops)]


def mode_settling(time, vod, mode, band=BAND, span=STEP_FINAL_SPAN):
    """Settling time after each edge of gain1, rising first, then falling.

    Each is judged against the mean of the last span before the next edge or the end.
    """
    edges = edge_starts(time, mode)
    if [sign for _, sign in edges] != [1, -1]:
        raise MeasureError(f"expected a rising then a falling gain1 edge, found signs {[sign for _, sign in edges]}")
    return level_settling(time, vod, [edge for edge, _ in edges], band, span)


def worst(times):
    """The longest settling time, or None if any step never settled."""
    if any(time is None for time in times):
        return None
    return max(times)


def wake_settling(time, vod, pd, band=BAND, span=WAKE_FINAL_SPAN):
    """Settling time from the falling edge of pd, against the mean of the last span."""
    edges = edge_starts(time, pd)
    if len(edges) != 1 or edges[0][1] >= 0:
        raise MeasureError(f"expected one falling pd edge, found {len(edges)} edges")
    release = edges[0][0]
    stop = time[-1]
    if stop - span < release + WAKE_FINAL_AFTER:
        raise MeasureError(f"the final value starts {(stop - span - release) * 1e6:g} us after release, "
                           f"under {WAKE_FINAL_AFTER * 1e6:g} us")
    return settling_time(time, vod, release, stop, final_value(time, vod, stop, span), band, span)


def measure_step():
    time, (vod, vid) = read_columns(run_folder() / "step.txt", 2)
    times = step_settling(time, vod, vid)
    settle = worst(times)
    if settle is None:
        missed = [str(number) for number, settle_time in enumerate(times, 1) if settle_time is None]
        print(f"step: step {', '.join(missed)} never stays within {BAND * 1e3:g} mV, so no figure")
        return []
    return [("settle_ns", 1e9 * settle)]


def measure_wake():
    time, (vod, pd) = read_columns(run_folder() / "wake.txt", 2)
    settle = wake_settling(time, vod, pd)
    if settle is None:
        print(f"wake: the output never stays within {BAND * 1e3:g} mV, so no figure")
        return []
    return [("settle_us", 1e6 * settle)]


def measure_mode_change():
    time, (vod, mode) = read_columns(run_folder() / "mode_change.txt", 2)
    times = mode_settling(time, vod, mode)
    settle = worst(times)
    if settle is None:
        missed = [("to gain 1", "to gain 4")[number] for number, settle_time in enumerate(times) if settle_time is None]
        print(f"mode_change: the output never stays within {BAND * 1e3:g} mV after the change {', '.join(missed)}, so no figure")
        return []
    return [("settle_ns", 1e9 * settle)]


if __name__ == "__main__":
    modes = {"step": measure_step, "wake": measure_wake, "mode_change": measure_mode_change}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        print("usage: python3 -m measure.settling step|wake|mode_change", file=sys.stderr)
        sys.exit(2)
    main(modes[sys.argv[1]])
