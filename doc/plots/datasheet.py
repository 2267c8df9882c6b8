"""Datasheet plots from a signoff output folder, written to doc/plots/ds_*.png."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.common import MeasureError, read_columns  # noqa: E402
from measure.linearity import FULL_SCALE, figures  # noqa: E402
from measure.settling import BAND, STEP_FINAL_SPAN, edge_starts, final_value, step_settling, wake_settling  # noqa: E402

SIZE_IN = (6.4, 4.0)
DPI = 100
MODEL_TOP_HZ = 100e3
MODEL_STEMS = 64
MODEL_LOWEST_DBC = -160
# the step plot shows the gain-4 run
GAIN = 4.0

plt.rcParams.update({
    "font.size": 9,
    "axes.titlesize": 10,
    "legend.fontsize": 8,
    "axes.grid": True,
    "grid.alpha": 0.4,
})


class Run:
    def __init__(self, folder, corner, label=None):
        self.folder = folder
        self.corner = corner
        self.label = label

    def file(self, bench, name, gain1=False):
        if not gain1:
            return self.folder / "spec" / bench / self.corner / name
        found = sorted((self.folder / "spec" / bench).glob(f"{self.corner}_gain1_1*"))
        if len(found) != 1:
            raise MeasureError(f"{len(found)} gain-1 run folders of {bench} at {self.corner}, not one")
        return found[0] / name

    def caption(self):
        return f"{self.corner} corner, {self.label or 'simulated in ' + shown(self.folder)}"


def shown(path):
    path = path.resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def new_figure(rows=1, columns=1, height=None, **options):
    size = (SIZE_IN[0], height or SIZE_IN[1])
    return plt.subplots(rows, columns, figsize=size, dpi=DPI, **options)


def save(figure, caption, path):
    figure.text(0.5, 0.012, caption, ha="center", va="bottom", fontsize=8, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # a 64-colour palette keeps the committed files small
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    return path


def loop_crossing(freq, gain_db, phase_deg):
    """Crossover frequency and phase margin, taken as the loop benches take them, or None.

    The crossing is the first fall through 0 dB, and the margin is 180 deg plus the phase there,
    brought into (-180, 180].
    """
    if gain_db[0] <= 0:
        return None
    below = np.flatnonzero(gain_db < 0)
    if below.size == 0:
        return None
    k = below[0]
    fraction = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    log_freq = np.log10(freq[k - 1]) + fraction * np.log10(freq[k] / freq[k - 1])
    phase = phase_deg[k - 1] + fraction * (phase_deg[k] - phase_deg[k - 1])
    margin = 180 + phase
    margin -= 360 * np.ceil((margin - 180) / 360)
    return 10**log_freq, margin


def draw_loops(run, out):
    loops = [("differential", "dm_loop", "tab:blue"), ("common mode", "cm_loop", "tab:orange")]
    figure, (gain_axes, phase_axes) = new_figure(2, 1, sharex=True, height=5.2)

    phases = []
    for (label, bench, color), (gain, gain1, style) in [(loop, mode) for mode in [(4, False, "-"), (1, True, "--")]
                                                         for loop in loops]:
        label = f"{label} at gain {gain}"
        freq, (gain_db, phase_deg) = read_columns(run.file(bench, f"{bench}.txt", gain1), 2)
        if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
            raise MeasureError(f"{bench}.txt does not have a rising, positive frequency scale")
        phases.append(phase_deg)

        crossing = loop_crossing(freq, gain_db, phase_deg)
        if crossing is None:
            legend = f"{label}, no 0 dB crossing"
        else:
            crossing_hz, margin = crossing
            legend = f"{label}, {crossing_hz / 1e6:.3g} MHz, margin {margin:.1f} deg"
            gain_axes.plot(crossing_hz, 0, "o", color=color, markersize=4)

        gain_axes.semilogx(freq, gain_db, color=color, linestyle=style, label=legend)
        phase_axes.semilogx(freq, phase_deg, color=color, linestyle=style)

    # reference lines for the margin
    gain_axes.axhline(0, color="0.3", linewidth=0.8)
    low = min(phase.min() for phase in phases)
    high = max(phase.max() for phase in phases)
    for reference in (-180, 180):
        if low - 20 < reference < high + 20:
            phase_axes.axhline(reference, color="0.3", linewidth=0.8, linestyle="--")
    phase_axes.yaxis.set_major_locator(ticker.MultipleLocator(180))

    gain_axes.set_title("Loop gain and phase")
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.legend(loc="lower left", fontsize=7)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_xlim(freq[0], freq[-1])
    return save(figure, run.caption(), out / "ds_loops.png")


def draw_step(run, out):
    time, (vod, vid) = read_columns(run.file("step", "step.txt"), 2)
    times = step_settling(time, vod, vid)
    starts = [start for start, _ in edge_starts(time, vid)]
    figure, (whole_axes, zoom_axes) = new_figure(1, 2)

    # whole sequence
    shown_from = starts[0] - 0.5e-6
    window = time >= shown_from
    whole_axes.plot(1e6 * time[window], vod[window], label="output")
    whole_axes.plot(1e6 * time[window], GAIN * vid[window], "--", linewidth=1, label=f"{GAIN:g} x input")
    whole_axes.set_xlabel("time (µs)")
    whole_axes.set_ylabel("differential voltage (V)")
    whole_axes.set_title("1 V differential steps")
    whole_axes.legend(loc="lower left")

    # The zoom shows the step that sets the figure, or the first that never settles.
    if any(settle is None for settle in times):
        number = next(index for index, settle in enumerate(times) if settle is None)
        note = "never settles within 1 mV"
    else:
        number = int(np.argmax(times))
        note = f"settles in {1e9 * times[number]:.1f} ns"
    start = starts[number]
    stop = starts[number + 1] if number + 1 < len(starts) else time[-1]
    final = final_value(time, vod, stop, STEP_FINAL_SPAN)
    window = (time >= start - 20e-9) & (time <= start + 300e-9)
    zoom_axes.plot(1e9 * (time[window] - start), 1e3 * (vod[window] - final))
    zoom_axes.axhspan(-1e3 * BAND, 1e3 * BAND, color="tab:green", alpha=0.2, label=f"±{1e3 * BAND:g} mV")
    if times[number] is not None:
        zoom_axes.axvline(1e9 * times[number], color="0.3", linestyle=":", linewidth=1)
    zoom_axes.set_ylim(-10, 10)
    zoom_axes.set_xlabel("time from input edge (ns)")
    zoom_axes.set_ylabel("error to final value (mV)")
    zoom_axes.set_title(f"step {number + 1}, {note}")
    zoom_axes.legend(loc="upper right")
    return save(figure, run.caption(), out / "ds_step.png")


def draw_wake(run, out):
    time, (vod, pd) = read_columns(run.file("wake", "wake.txt"), 2)
    settle = wake_settling(time, vod, pd)
    release = edge_starts(time, pd)[0][0]
    figure, axes = new_figure()

    axes.plot(1e6 * time, vod, label="differential output")
    axes.plot(1e6 * time, pd, "--", linewidth=1, label="pd")
    axes.axvline(1e6 * release, color="0.3", linestyle=":", linewidth=1)
    if settle is None:
        title = "Wake-up from power-down, never settles within 1 mV"
    else:
        axes.axvline(1e6 * (release + settle), color="tab:green", linestyle=":", linewidth=1)
        title = f"Wake-up from power-down, settled to 1 mV {1e6 * settle:.2f} µs after release"
    axes.set_title(title)
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(0, 1e6 * time[-1])
    axes.legend(loc="center right")
    return save(figure, run.caption(), out / "ds_wake.png")


def draw_dc(run, out):
    _, (vid, vod, vcm) = read_columns(run.file("dc", "dc.txt"), 3)
    found = dict(figures(vid, vod, vcm))
    if not found:
        raise MeasureError(f"dc.txt spans {vod.min():.4f} V to {vod.max():.4f} V, short of ±{FULL_SCALE:g} V")

    # same fit as measure.linearity
    inside = np.abs(vod) <= FULL_SCALE
    slope, offset = np.polyfit(vid[inside], vod[inside], 1)
    deviation = vod[inside] - (slope * vid[inside] + offset)

    figure, (transfer_axes, deviation_axes) = new_figure(2, 1, sharex=True)
    transfer_axes.plot(vid, vod, ".-", markersize=3)
    transfer_axes.axhspan(-FULL_SCALE, FULL_SCALE, color="tab:green", alpha=0.1, label="fitted span")
    transfer_axes.set_ylabel("output (V)")
    transfer_axes.set_title(f"DC transfer, gain {slope:.4f}")
    transfer_axes.legend(loc="upper left")
    deviation_axes.plot(vid[inside], 1e6 * deviation, ".-", markersize=3)
    deviation_axes.set_ylabel("deviation (µV)")
    deviation_axes.set_xlabel("differential input (V)")
    deviation_axes.set_title(f"deviation from the best-fit line, at most {1e3 * found['inl_mv']:.2f} µV")
    return save(figure, run.caption(), out / "ds_dc.png")


def draw_noise(run, out):
    freq, (density,) = read_columns(run.file("noise", "noise.txt"), 1)
    if np.any(freq <= 0) or np.any(density <= 0):
        raise MeasureError("noise.txt holds a frequency or a density that is not positive")
    figure, axes = new_figure()
    axes.loglog(freq, 1e9 * density)
    axes.set_title("Differential output noise density")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise (nV/√Hz)")
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 1.5, 2, 3, 5, 7)))
    axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.grid(True, which="minor", alpha=0.15)
    return save(figure, run.caption(), out / "ds_noise.png")


def read_spectrum(path):
    """Frequency and level from a two-column table, with an optional frequency_hz level_dbc header."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.replace(",", " ") for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if lines and lines[0].split() == ["frequency_hz", "level_dbc"]:
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    try:
        table = np.loadtxt(lines, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a numeric table: {error}") from None
    if table.shape[1] != 2:
        raise MeasureError(f"{path} has {table.shape[1]} columns, not 2")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not a number")
    freq, level = table.T
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path} does not list rising, non-negative frequencies")
    return freq, level


def draw_model(run, out):
    freq, level = read_spectrum(run.file("model", "model_spectrum.txt"))
    kept = freq <= 1.05 * MODEL_TOP_HZ
    if kept.sum() < 2:
        raise MeasureError(f"model_spectrum.txt has fewer than two rows up to {MODEL_TOP_HZ / 1e3:g} kHz")
    freq, level = freq[kept], level[kept]

    figure, axes = new_figure()
    # bins between the harmonics hold only the numerical floor, far below anything of interest
    floor = max(10 * np.floor(level.min() / 10) - 10, MODEL_LOWEST_DBC)
    level = np.maximum(level, floor)
    if len(freq) <= MODEL_STEMS:
        above = level > floor
        axes.stem(freq[above] / 1e3, level[above], bottom=floor, basefmt=" ")
    else:
        axes.plot(freq / 1e3, level, linewidth=1)
    axes.set_ylim(floor, max(10.0, level.max() + 10))
    axes.set_xlim(0, 1.05 * MODEL_TOP_HZ / 1e3)
    axes.set_title("Model output spectrum, 10 kHz tone")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    return save(figure, run.caption(), out / "ds_model_spectrum.png")


PLOTS = {
    "loops": draw_loops,
    "step": draw_step,
    "wake": draw_wake,
    "dc": draw_dc,
    "noise": draw_noise,
    "model": draw_model,
}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff output folder.")
    parser.add_argument("output", type=Path, help="signoff output folder, for example build/signoff/kasadcdriver")
    parser.add_argument("--corner", default="tt", help="run folder under spec/BENCH/ (default tt)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, metavar="PLOT",
                        help=f"draw only these: {', '.join(PLOTS)}")
    parser.add_argument("--label", help="the run named in each caption (default: its folder)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots", help="folder for the PNGs (default doc/plots)")
    args = parser.parse_args()

    if not (args.output / "spec").is_dir():
        print(f"error: {args.output} has no spec folder, so it is not a signoff output folder", file=sys.stderr)
        sys.exit(1)
    run = Run(args.output, args.corner, args.label)

    failed = []
    for name in args.only or PLOTS:
        try:
            path = PLOTS[name](run, args.out)
        except MeasureError as error:
            plt.close("all")
            print(f"error: {name}: {error}", file=sys.stderr)
            failed.append(name)
        else:
            print(f"{name}: {shown(path)}")
    if failed:
        print(f"error: not drawn: {', '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
