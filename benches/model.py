"""kasadcdriver model bench: fits the Verilog-A model to transistor runs at one corner, then runs it."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bandwidth, fit, spectrum  # noqa: E402
from measure.common import MeasureError, main, read_columns, read_operating_point, read_table  # noqa: E402

TEMPLATES = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "kasadcdriver.osdi"
SOURCE = ROOT / "model" / "kasadcdriver.va"

FREQUENCY = 10e3
FULL_SCALE = 1.0
SETTLING_PERIODS = 2
PERIODS = 5
SAMPLES_PER_PERIOD = 2000
STEP = 1 / (FREQUENCY * SAMPLES_PER_PERIOD)
BIAS_AMPS = 10e-6
FLOOR_MARGIN_DB = 20
STEP_AGREEMENT_DB = 0.5
# The loop gain is fitted up to about four times its crossover, the band that sets the
# closed-loop bandwidth. Above it the nulling resistor's zero and the poles past it take more
# terms than the model's three poles and one zero, and a fit to 300 MHz missed the
# closed-loop bandwidth by 11 % at typical.
LOOP_FIT_TOP_HZ = 5e7

# the transistor DC sweep in 5 mV steps from -0.6 V to 0.6 V, as four parts
DC_PARTS = [("-0.6", "-0.305"), ("-0.3", "-0.005"), ("0", "0.295"), ("0.3", "0.6")]

# ngspice reports these and still exits with 0
FAILURES = re.compile(r"^\s*Error|Timestep too small|simulation\(s\) aborted|singular matrix", re.IGNORECASE)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return {name: os.environ[name] for name in names}


def start(template, folder, values, deck_name=None):
    """Writes the deck from its template and starts ngspice on it, one thread, in the background."""
    text = (TEMPLATES / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z]+@", text)))
    if left:
        raise MeasureError(f"{template} keeps {', '.join(left)} unfilled")
    deck = folder / (deck_name or template)
    deck.write_text(text)
    log = folder / (deck.stem + ".log")
    with log.open("w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    return template, log, process


def finish(job):
    """Waits for a run and fails on its exit status or on an error that ngspice only prints."""
    template, log, process = job
    status = process.wait()
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURES.search(line)]
    if status != 0 or failures:
        reason = failures[0] if failures else f"exit status {status}"
        raise MeasureError(f"{template} failed ({reason}); see {log}")


def finish_all(jobs):
    """Waits for every run before failing on the first that failed, so none is left running."""
    errors = []
    for job in jobs:
        try:
            finish(job)
        except MeasureError as error:
            errors.append(error)
    if errors:
        raise errors[0]


def simulate(template, folder, values, deck_name=None):
    finish(start(template, folder, values, deck_name))


def read_supply(path):
    """The power-down and active currents of the vdd source, as ngspice signs them."""
    currents = read_table(path, ndmin=1)
    if currents.shape != (2,):
        raise MeasureError(f"{path} does not hold two currents")
    return currents


def transistor_values(env):
    return {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT}


def transistor_runs(env, folder):
    # The three decks are independent, and the DC sweep, the longest by far, runs in parts
    # (each from its own operating point); all run side by side.
    values = transistor_values(env)
    jobs = [start(template, folder, values) for template in ["transistor_ac.sp", "transistor_supply.sp"]]
    parts = [folder / f"transistor_dc_{index}.txt" for index in range(len(DC_PARTS))]
    for index, (low, high) in enumerate(DC_PARTS):
        part = values | {"FROM": low, "TO": high, "OUTPUT": parts[index].name}
        jobs.append(start("transistor_dc.sp", folder, part, f"transistor_dc_{index}.sp"))
    finish_all(jobs)
    (folder / "transistor_dc.txt").write_text("".join(part.read_text() for part in parts))

    common_p, common_n, bias_pin = read_operating_point(folder / "transistor_op.txt", 3)
    frequency, columns = read_columns(folder / "transistor_ac.txt", 9)
    loop = columns[0] + 1j * columns[1]
    closed = columns[2] + 1j * columns[3]
    common = columns[4] + 1j * columns[5]
    rin, zpd, zbias = columns[6], columns[7], columns[8]
    _, (vod, vd) = read_columns(folder / "transistor_dc.txt", 2)
    supply = read_supply(folder / "transistor_supply.txt")
    return {
        "frequency": frequency, "loop": loop, "closed": closed, "common": common,
        "rin": rin[0], "zpd": zpd[0], "zbias": zbias[0], "vbias_pin": bias_pin,
        "vcm_common": (common_p + common_n) / 2,
        "vod": vod, "vd": vd, "ipd": -supply[0], "idd": -supply[1],
    }


def parameters(runs):
    network = fit.resistors(runs["rin"], abs(runs["closed"][0]), abs(runs["loop"][0]), runs["zpd"])
    beta = (network["rin"] + fit.SOURCE_OHM) / (network["rin"] + fit.SOURCE_OHM + network["rf"])
    found = dict(network)
    # gain 1 takes the tap halfway along the same string
    found["rin_gain1"] = found["rf_gain1"] = (network["rin"] + network["rf"]) / 2
    found.update(fit.open_loop(runs["frequency"], runs["loop"], beta, LOOP_FIT_TOP_HZ))
    found.update(fit.swing(runs["vod"], runs["vd"]))
    found["vlim"] = fit.output_limit(runs["vod"])
    if fit.folds(found):
        raise MeasureError("the gain-over-swing polynomial stops rising within its fitted span")
    found.update(fit.common_mode(runs["frequency"], runs["common"]))
    found["vcm0"] = runs["vcm_common"] - found["kcm"] * 0.9
    found["idd"] = runs["idd"]
    found["ipd"] = max(runs["ipd"], 0.0)
    found["rbias"] = runs["zbias"]
    found["vbias"] = runs["vbias_pin"] - BIAS_AMPS * runs["zbias"]
    return found


MODEL_KEYS = ["rin", "rf", "rin_gain1", "rf_gain1", "rdet", "a0", "t1", "t2", "t3", "tz", "vos", "vfit", "k2", "k3", "k4", "k5", "vlim",
              "kcm", "vcm0", "tcz", "tcp", "tc0", "qcm", "tc3", "idd", "ipd", "vbias", "rbias"]


def write_model_card(found, path):
    lines = ["* kasadcdriver model parameters, generated by benches/model.py from the transistor runs",
             ".model kasadcdriver_fitted kasadcdriver"]
    lines += [f"+ {key}={found[key]:.12g}" for key in MODEL_KEYS]
    path.write_text("\n".join(lines) + "\n")


def sine(closed_gain, step=STEP):
    return {"AMPLITUDE": f"{FULL_SCALE / closed_gain:.9g}", "FREQUENCY": f"{FREQUENCY:g}",
            "STEP": f"{step:.9g}", "STOP": f"{(SETTLING_PERIODS + PERIODS) / FREQUENCY:.9g}"}


def model_runs(env, folder, found, closed_gain):
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing; run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise MeasureError(f"{OSDI} is older than {SOURCE}; run make model")
    card = folder / "model_parameters.spice"
    write_model_card(found, card)
    values = {"PARAMETERS": card, "OSDI": OSDI, "VDD": env["SIGNOFF_VDD"]}
    simulate("model_ac.sp", folder, values)
    simulate("model_tran.sp", folder, values | sine(closed_gain) | {"OUTPUT": "model_tran.txt"})
    coarse = values | sine(closed_gain, 2 * STEP) | {"OUTPUT": "model_tran_coarse.txt"}
    simulate("model_tran.sp", folder, coarse, "model_tran_coarse.sp")


def resolved_harmonics(path):
    """The record and its harmonics, refused where the THD is not clear of the numerical floor."""
    time, (vod,) = read_columns(path, 1)
    tones = spectrum.harmonics(time, vod, FREQUENCY, PERIODS)
    if tones.thd_db - tones.floor_dbc < FLOOR_MARGIN_DB:
        raise MeasureError(f"{path.name}: THD {tones.thd_db:.1f} dB is within {FLOOR_MARGIN_DB} dB of the numerical "
                           f"floor {tones.floor_dbc:.1f} dBc, so it is not resolved")
    return time, vod, tones


def measure():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    runs = transistor_runs(env, folder)
    found = parameters(runs)
    closed_gain = abs(runs["closed"][0])
    tran = start("transistor_tran.sp", folder, transistor_values(env) | sine(closed_gain))
    try:
        model_runs(env, folder, found, closed_gain)
    except BaseException:
        tran[2].kill()
        raise
    finish(tran)

    frequency, (model_closed,) = read_columns(folder / "model_ac.txt", 1)
    bw_model = bandwidth.minus_3db_hz(frequency, model_closed)
    bw_transistor = bandwidth.minus_3db_hz(runs["frequency"], np.abs(runs["closed"]))

    time, vod, tones = resolved_harmonics(folder / "model_tran.txt")
    _, _, coarse = resolved_harmonics(folder / "model_tran_coarse.txt")
    if abs(coarse.thd_db - tones.thd_db) > STEP_AGREEMENT_DB:
        raise MeasureError(f"THD moves from {coarse.thd_db:.2f} to {tones.thd_db:.2f} dB when the step is halved, "
                           "so it is not resolved")
    spectrum.write_spectrum(folder / "model_spectrum.txt", *spectrum.spectrum(time, vod, FREQUENCY, PERIODS))

    # the transistors' own THD, for the datasheet; no row judges it
    _, _, transistor = resolved_harmonics(folder / "transistor_tran.txt")

    loop_10k = np.interp(np.log(FREQUENCY), np.log(runs["frequency"]), np.abs(runs["loop"]))
    return [
        ("thd_db", tones.thd_db),
        ("bw_err_pct", bandwidth.error_pct(bw_model, bw_transistor)),
        ("thd_transistor_db", transistor.thd_db),
        ("thd_floor_db", tones.floor_dbc),
        ("thd_step_change_db", abs(coarse.thd_db - tones.thd_db)),
        ("vod_peak_v", tones.fundamental),
        ("bw_model_mhz", bw_model / 1e6),
        ("bw_transistor_mhz", bw_transistor / 1e6),
        ("loop_10k_db", 20 * np.log10(loop_10k)),
        ("a0_db", 20 * np.log10(found["a0"])),
        ("vlim_v", found["vlim"]),
        ("k3", found["k3"]),
        ("loop_fit_err_pct", 100 * found["loop_fit_err"]),
        ("cm_fit_err_pct", 100 * found["cm_fit_err"]),
    ]


if __name__ == "__main__":
    main(measure)
