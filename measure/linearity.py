"""DC transfer figures of the dc bench: integral nonlinearity, output common-mode error and gain error."""

import os

import numpy as np

from .common import MeasureError, main, read_columns, run_folder

FULL_SCALE = 1.0
VOCM = 0.9


def nominal_gain():
    """4, or 1 where the run sets gain1 (the deck's own default is gain 4)."""
    setting = os.environ.get("SIGNOFF_GAIN1", "0")
    try:
        gain1 = float(setting)
    except ValueError:
        raise MeasureError(f"gain1 = {setting!r} is not a number") from None
    if gain1 not in (0.0, 1.0):
        raise MeasureError(f"gain1 = {setting!r} is neither 0 nor 1")
    return 1.0 if gain1 else 4.0


def figures(vid, vod, vcm, gain=4.0):
    """inl_mv, vcm_err_mv and gain_err_pct over the points with |vod| up to 1.0 V.

    Returns an empty list where the sweep stops short of 1.0 V at either end, so the rows fail.
    """
    vid, vod, vcm = (np.asarray(vector, float) for vector in (vid, vod, vcm))
    steps = np.diff(vid)
    if steps.size == 0 or steps.min() <= 0 or steps.max() > 1.01 * steps.min():
        raise MeasureError("the sweep is not evenly stepped, so a point was dropped or repeated")
    if vod.min() > -FULL_SCALE or vod.max() < FULL_SCALE:
        return []
    inside = np.abs(vod) <= FULL_SCALE
    if inside.sum() < 3:
        raise MeasureError("fewer than three points lie within the full scale")
    slope, offset = np.polyfit(vid[inside], vod[inside], 1)
    deviation = vod[inside] - (slope * vid[inside] + offset)
    return [
        ("inl_mv", 1e3 * np.abs(deviation).max()),
        ("vcm_err_mv", 1e3 * np.abs(vcm[inside] - VOCM).max()),
        ("gain_err_pct", 100 * abs(slope / gain - 1)),
    ]


def measure():
    _, (vid, vod, vcm) = read_columns(run_folder() / "dc.txt", 3)
    found = figures(vid, vod, vcm, nominal_gain())
    if not found:
        print(f"dc: the output spans {vod.min():.4f} V to {vod.max():.4f} V, short of +-{FULL_SCALE} V, so no figure")
    return found


if __name__ == "__main__":
    main(measure)
