"""Fitting the model's parameters to the transistor runs."""

import numpy as np
from scipy.optimize import least_squares

from .common import MeasureError, paired

SOURCE_OHM = 50.0
SWING_SPAN = 1.2
LIMIT_SHARE = 0.9


def _check(frequency, response):
    frequency, response = paired(frequency, response, 10, "response", complex)
    if frequency.min() <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies are not positive and rising")
    if np.any(response == 0):
        raise MeasureError("a response is zero, so it has no logarithm")
    return frequency, response


def _fit_response(frequency, response, top_hz, shape, start, what):
    """Least squares on the complex logarithm of a response below top_hz.

    shape(x, s) gives the fitted response at s; the result is x and the worst log error.
    """
    frequency, response = _check(frequency, response)
    kept = frequency <= top_hz
    s = 2j * np.pi * frequency[kept]
    measured = response[kept]

    def residual(x):
        ratio = np.log(shape(x, s) / measured)
        return np.concatenate([ratio.real, ratio.imag])

    found = least_squares(residual, start(frequency[kept], measured), x_scale="jac")
    if not found.success:
        raise MeasureError(f"the {what} fit did not converge: {found.message}")
    return found.x, np.abs(residual(found.x)).max()


def open_loop(frequency, loop, beta, top_hz=3e8):
    """a0, t1, t2, t3, tz of A(s) = a0 (1 + s tz) / ((1 + s t1)(1 + s t2)(1 + s t3)).

    The loop gain T is fitted below top_hz, and A = T / beta, so the model with its own
    feedback factor beta has the transistors' loop gain.
    """
    def shape(x, s):
        t0, t1, t2, t3 = np.exp(x[:4])
        return t0 * (1 + s * x[4] * 1e-9) / ((1 + s * t1) * (1 + s * t2) * (1 + s * t3))

    def start(kept, measured):
        low = abs(measured[0])
        dominant = kept[np.argmax(np.abs(measured) < low / np.sqrt(2))]
        crossover = kept[np.argmax(np.abs(measured) < 1)]
        if dominant <= kept[0] or crossover <= kept[0]:
            raise MeasureError("the loop gain has no dominant pole or no crossover within the sweep")
        return np.array([np.log(low), -np.log(2 * np.pi * dominant), -np.log(2 * np.pi * 5 * crossover),
                         -np.log(2 * np.pi * 20 * crossover), 0.0])

    x, worst = _fit_response(frequency, loop, top_hz, shape, start, "loop-gain")
    t0, t1, t2, t3 = np.exp(x[:4])
    return {"a0": t0 / beta, "t1": t1, "t2": t2, "t3": t3, "tz": x[4] * 1e-9, "loop_fit_err": worst}


def common_mode(frequency, response, top_hz=5e7):
    """kcm, tcz, tcp, tc0, qcm, tc3 of the closed common-mode loop, fitted below top_hz."""
    def shape(x, s):
        tcz, tcp, tc0, tc3 = np.exp(x[1:5])
        quality = np.exp(x[5])
        return x[0] * (1 + s * tcz) / (1 + s * tcp) / (1 + s * tc0 / quality + (s * tc0) ** 2) / (1 + s * tc3)

    # The start is the shape seen at typical: a lead near 1.5 MHz and a second-order roll-off near 30 MHz.
    def start(kept, measured):
        return np.array([abs(measured[0]), -np.log(2 * np.pi * 1.5e6), -np.log(2 * np.pi * 1.8e6),
                         -np.log(2 * np.pi * 3e7), -np.log(2 * np.pi * 2e8), np.log(0.5)])

    x, worst = _fit_response(frequency, response, top_hz, shape, start, "common-mode")
    tcz, tcp, tc0, tc3 = np.exp(x[1:5])
    return {"kcm": x[0], "tcz": tcz, "tcp": tcp, "tc0": tc0, "qcm": np.exp(x[5]), "tc3": tc3, "cm_fit_err": worst}


def swing(vod, vd, span=SWING_SPAN):
    """vos and k2..k5 of a0 (vd - vos) = v + k2 v^2 + k3 v^3 + k4 v^4 + k5 v^5, over |v| <= span.

    The DC sweep's own small-signal gain normalises the polynomial, so only the gain's
    variation over the swing is taken from it. An output that limits below span is fitted
    up to 90 % of its limit, and the model's output limit takes over above that.
    """
    vod, vd = np.asarray(vod, float), np.asarray(vd, float)
    span = min(span, LIMIT_SHARE * output_limit(vod))
    inside = np.abs(vod) <= span
    if inside.sum() < 12 or vod[inside].min() > -0.9 * span or vod[inside].max() < 0.9 * span:
        raise MeasureError(f"the DC sweep does not cover +-{span} V of output")
    coefficients = np.polynomial.polynomial.polyfit(vod[inside], vd[inside], 5)
    vos, slope = coefficients[0], coefficients[1]
    if slope <= 0:
        raise MeasureError("the summing-node voltage does not rise with the output")
    k = coefficients[2:] / slope
    rest = vd[inside] - np.polynomial.polynomial.polyval(vod[inside], coefficients)
    return {"vos": vos, "vfit": span, "k2": k[0], "k3": k[1], "k4": k[2], "k5": k[3],
            "swing_fit_err": np.abs(rest).max() / (slope * span)}


def output_limit(vod):
    """The smaller of the two output extremes that the wide sweep reaches, as a magnitude."""
    vod = np.asarray(vod, float)
    if vod.size < 2 or vod.max() <= 0 or vod.min() >= 0:
        raise MeasureError("the DC sweep does not reach both output polarities")
    return min(vod.max(), -vod.min())


def folds(parameters):
    """Whether v + k2 v^2 + ... + k5 v^5 stops rising somewhere within the fitted span."""
    v = np.linspace(-parameters["vfit"], parameters["vfit"], 2001)
    slope = 1 + 2 * parameters["k2"] * v + 3 * parameters["k3"] * v**2 + 4 * parameters["k4"] * v**3 \
        + 5 * parameters["k5"] * v**4
    return bool(np.any(slope <= 0))


def resistors(rin, closed_gain, loop_gain, zpd):
    """rin, rf and rdet from the low-frequency closed-loop runs.

    rf follows from the closed-loop gain G = rf / (rin + rs) T / (1 + T), and rdet from the
    power-down output impedance per side, rdet / 2 in parallel with rf + rin + rs.
    """
    if min(rin, closed_gain, loop_gain, zpd) <= 0:
        raise MeasureError("a resistance, gain or impedance is not positive")
    source = rin + SOURCE_OHM
    rf = closed_gain * source * (1 + loop_gain) / loop_gain
    divider = 1 / zpd - 1 / (rf + source)
    if divider <= 0:
        raise MeasureError("the power-down output impedance exceeds the feedback path alone")
    return {"rin": rin, "rf": rf, "rdet": 2 / divider}
