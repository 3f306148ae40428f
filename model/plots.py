#======================================================================
# plots.py  writes the generated model plots in doc/
#======================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.waveform import MeasureError, need, read_values
from model.bench import PARAMETER_FILE, ROOT
from model.regulator import LOAD_RANGE, VIN_RANGE, ModelError, Regulator

RANGES = {0: "1.2 V range", 1: "1.5 V range"}
COLOURS = {0: "tab:blue", 1: "tab:red"}
NOMINAL = {0: 1.2, 1: 1.5}


def runs(places):
    """The model of each range, and the transistors' figure, from one
    corner's bench runs."""
    files = []
    for place in map(Path, places):
        files += sorted(place.rglob(PARAMETER_FILE)) if place.is_dir() else [place]
    if not files:
        raise ModelError(f"no {PARAMETER_FILE} under " + ", ".join(places))
    found, corners = {}, set()
    for path in files:
        model = Regulator.from_file(path)
        transistor = read_values(str(path.parent / "transistor_psrr.txt"))
        high = int(model.run["high_range"])
        if high in found:
            raise ModelError(f"two runs of the {RANGES[high]}: give one corner's runs")
        found[high] = (model, need(transistor, "psrr_10k_db")[0])
        corners.add(model.run["corner"])
    if len(corners) != 1 or set(found) != {0, 1}:
        raise ModelError("give the runs of both ranges at one corner")
    return corners.pop(), found


def caption(corner):
    return (f"Python model from the block simulations of the model bench at {corner}, "
            f"schematic netlists")


def psrr_plot(corner, found, path):
    frequency = np.logspace(1, 7, 241)
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for high, (model, transistor) in sorted(found.items()):
        colour = COLOURS[high]
        axes.semilogx(frequency, model.psrr_db(frequency, "held"), color=colour,
                      label=f"{RANGES[high]}, clock held")
        axes.semilogx(frequency, model.psrr_db(frequency, "running"), color=colour,
                      linestyle="--", label=f"{RANGES[high]}, clock running")
        axes.plot([1e4], [transistor], marker="o", color=colour, linestyle="none",
                  label=f"{RANGES[high]}, transistors, clock held")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title(f"dill-boost PSRR at 25 mA, model, {corner}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, caption(corner), fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def dc_plot(corner, found, path):
    loads = np.linspace(*LOAD_RANGE, 51)
    vins = np.linspace(*VIN_RANGE, 34)
    figure, (by_load, by_vin) = plt.subplots(1, 2, figsize=(7.2, 3.8), sharey=True)
    styles = ("-", "--", ":")
    for high, (model, _) in sorted(found.items()):
        colour, level = COLOURS[high], NOMINAL[high]
        for style, vin in zip(styles, (VIN_RANGE[0], 1.80, VIN_RANGE[1])):
            error = 100 * (model.dc_vout(loads, vin) - level) / level
            by_load.plot(loads * 1e3, error, color=colour, linestyle=style,
                         label=f"{RANGES[high]}, VIN {vin:.2f} V")
        for style, load in zip(styles, (LOAD_RANGE[0], 25e-3, LOAD_RANGE[1])):
            error = 100 * (model.dc_vout(load, vins) - level) / level
            by_vin.plot(vins, error, color=colour, linestyle=style,
                        label=f"{RANGES[high]}, {load * 1e3:.0f} mA")
    by_load.set_xlabel("Load (mA)")
    by_vin.set_xlabel("VIN (V)")
    by_load.set_ylabel("Output error (%)")
    for axes in (by_load, by_vin):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6)
    figure.suptitle(f"dill-boost DC output error, model, {corner}", fontsize=10)
    figure.text(0.01, 0.01, caption(corner), fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model.plots",
                                     description="Model plots from one corner's model bench runs.")
    parser.add_argument("runs", nargs="+", help="parameter files, or folders holding them")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    options = parser.parse_args(arguments)
    try:
        corner, found = runs(options.runs)
        out = Path(options.out)
        psrr_plot(corner, found, out / "model_psrr.png")
        dc_plot(corner, found, out / "model_dc_error.png")
    except (ModelError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
