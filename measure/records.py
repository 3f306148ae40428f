#======================================================================
# records.py  tables and plots of the longer records
#======================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from measure import post
from measure.datasheet import grid
from measure.waveform import MeasureError, read_values
from model.regulator import ModelError, Regulator

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RANGES = {0: "1.2 V range", 1: "1.5 V range"}
COLOURS = {0: "tab:blue", 1: "tab:red"}
POINTS = (1e3, 10e3, 100e3)


class RecordError(Exception):
    pass


def runs(out, bench):
    """Every run folder of a bench under a record's output, by place."""
    base = ROOT / "build" / out / "spec" / bench
    if not base.is_dir():
        raise RecordError(f"{base} is missing: run make {out.replace('_', '-')} first")
    folders = {folder.name: folder for folder in sorted(base.iterdir()) if folder.is_dir()}
    if not folders:
        raise RecordError(f"no runs under {base}")
    return folders


def place(name):
    """Corner and parameters of a run folder's name, such as
    ss_hot_high_range_1.0_tone_100k."""
    for corner in CORNERS:
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner) + 1:].split("_")
            parameters, words = {}, []
            for word in rest:
                if words and not word[0].isalpha() and not word.startswith("-"):
                    parameters["_".join(words)] = word
                    words = []
                elif word:
                    words.append(word)
            return corner, parameters
    raise RecordError(f"no corner in run folder {name}")


def high_of(parameters):
    if "high_range" not in parameters:
        raise RecordError(f"run without high_range: {parameters}")
    return int(float(parameters["high_range"]))


def print_table(headings, lines):
    print("\n".join(grid(headings, lines)))


#----------------------------------------------------------------------
# Records
#----------------------------------------------------------------------

def psrr_curve(out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    held = {}
    for name, folder in runs("psrr_curve", "psrr_curve").items():
        corner, parameters = place(name)
        path = folder / "psrr_curve.csv"
        if not path.is_file():
            raise RecordError(f"{path} is missing")
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
        held[(corner, high_of(parameters))] = (data[:, 0], np.minimum(data[:, 1], data[:, 2]))
    models = {}
    for name, folder in runs("psrr_curve_model", "model").items():
        path = folder / "model_parameters.json"
        model = Regulator.from_file(path)
        models[(model.run["corner"], int(model.run["high_range"]))] = model
    running = {}
    for name, folder in runs("psrr_running", "psrr_transient").items():
        corner, parameters = place(name)
        tone = read_values(str(folder / "psrr_transient.txt"))["frequency"]
        figures = post.run_figures("psrr_transient", folder)
        if len(figures) != 1:
            raise RecordError(f"{folder}: expected one figure, got {figures}")
        running[(corner, high_of(parameters), tone)] = next(iter(figures.values()))
    missing = [key for key in ((c, h) for c in CORNERS for h in RANGES)
               if key not in held or key not in models]
    if missing:
        raise RecordError(f"no held-clock curve or model at {missing}")

    figure, axes = plt.subplots(2, 2, figsize=(8.0, 6.0), sharex=True, sharey=True)
    for panel, corner in zip(axes.ravel(), CORNERS):
        for high in RANGES:
            frequency, rejection = held[(corner, high)]
            model = models[(corner, high)]
            colour = COLOURS[high]
            panel.semilogx(frequency, rejection, color=colour,
                           label=f"{RANGES[high]}, transistors, clock held")
            panel.semilogx(frequency, model.psrr_db(frequency, "held"), color=colour,
                           linestyle="--", label=f"{RANGES[high]}, model, clock held")
            panel.semilogx(frequency, model.psrr_db(frequency, "running"), color=colour,
                           linestyle=":", label=f"{RANGES[high]}, model, clock running")
            points = sorted((tone, value) for (c, h, tone), value in running.items()
                            if c == corner and h == high)
            if points:
                panel.plot(*zip(*points), marker="o", color=colour, linestyle="none",
                           label=f"{RANGES[high]}, transistors, clock running")
        panel.set_title(corner, fontsize=9)
        panel.grid(True, which="both", linewidth=0.3)
    for panel in axes[1]:
        panel.set_xlabel("Frequency (Hz)")
    for panel in axes[:, 0]:
        panel.set_ylabel("PSRR (dB)")
    axes[0][0].legend(fontsize=5)
    figure.text(0.01, 0.01, "ngspice at 25 mA, held clock with the running pump's "
                "VPUMP/VIN; model from block simulations; make psrr-curve", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "psrr_curve.png", dpi=90, metadata={"Software": None})
    plt.close(figure)

    lines = []
    for corner in CORNERS:
        for high in RANGES:
            frequency, rejection = held[(corner, high)]
            model = models[(corner, high)]
            line = [corner, RANGES[high]]
            for point in POINTS:
                transistor = np.interp(np.log10(point), np.log10(frequency), rejection)
                value = running.get((corner, high, point))
                line += [f"{transistor:.1f}", f"{float(model.psrr_db(point, 'running')):.1f}",
                         "--" if value is None else f"{value:.1f}"]
            line.append(f"{float(np.min(rejection)):.1f}")
            lines.append(line)
    headings = ["Corner", "Range"]
    for point in POINTS:
        label = f"{point / 1e3:g} kHz"
        headings += [f"{label} held", f"{label} model running", f"{label} running"]
    headings.append("Least, 10 Hz to 10 MHz")
    print_table(headings, lines)


def loadsteps(out):
    lines = []
    for name, folder in runs("loadsteps", "loadstep").items():
        corner, parameters = place(name)
        figures = post.run_figures("loadstep", folder)
        lines.append([corner, RANGES[high_of(parameters)], f"{figures['undershoot_mv']:.1f}"])
    print_table(["Corner", "Range", "Undershoot (mV)"], lines)


def ripple(out):
    lines = []
    for name, folder in runs("ripple", "ripple").items():
        corner, parameters = place(name)
        figures = post.run_figures("ripple", folder)
        lines.append([corner, RANGES[high_of(parameters)], f"{figures['ripple_pp_mv']:.2f}",
                      f"{figures['ripple_20mhz_uv']:.0f}", f"{figures['ripple_40mhz_uv']:.0f}"])
    print_table(["Corner", "Range", "Peak to peak (mV)", "20 MHz (uV)", "40 MHz (uV)"], lines)


RECORDS = {"psrr-curve": psrr_curve, "loadsteps": loadsteps, "ripple": ripple}


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.records",
                                     description="Tables and plots of a record's runs.")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for plots")
    options = parser.parse_args(arguments)
    try:
        RECORDS[options.record](Path(options.out))
    except (RecordError, MeasureError, ModelError, OSError, KeyError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
