#!/usr/bin/env python3
# ============================================================================
# plot_results.py: datasheet plots from a sign-off run
# ============================================================================

import argparse
import importlib.util
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "doc"))

from rawcurrent.conversion import CODE_BITS, CODES, sndr_db  # noqa: E402
from rawcurrent.linearity import MeasurementError, read_table  # noqa: E402
from rawcurrent.model_run import SINE_CYCLES, ramp_levels, ramp_linearity, read_codes, sine_levels  # noqa: E402
from rawcurrent.ripple import codes_of_samples  # noqa: E402
from results_table import TableError, log_figures  # noqa: E402

LIMITS      = ROOT / "signoff" / "adc.limits.toml"
SIZE        = (6.4, 4.0)
DPI         = 100
RATE_HZ     = 20e6
# a full-scale sine spans all 64 codes, so its amplitude is 32 codes
FULL_SCALE_CODES = CODES / 2


class PlotError(Exception):
    """An input of a plot is missing or unreadable."""


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

class Runs:
    """The run folder and the further runs that fill what it lacks, each with its name."""

    def __init__(self, main, name, further):
        self.folders = [(Path(main), name)] + [(Path(folder), label) for folder, label in further]
        for folder, _ in self.folders:
            if not (folder / "spec").is_dir():
                raise PlotError(f"{folder} holds no spec folder, so it is no run folder of signoff")

    def bench(self, bench, corners):
        """Folder of a bench at each corner, and the name of the run that holds it."""
        found = []
        for corner in corners:
            for folder, name in self.folders:
                place = folder / "spec" / bench / corner
                if place.is_dir():
                    found.append((corner, place, name))
                    break
            else:
                raise PlotError(f"no run given holds spec/{bench}/{corner}")
        return Sources(found)


class Sources:
    """Bench folders of one plot, whose title names their runs."""

    def __init__(self, found):
        self.found = found
        self.names = list(dict.fromkeys(name for _, _, name in found))

    def __iter__(self):
        return iter(self.found)

    def label(self, corner, name):
        short = corner.split("_")[0]
        return short if len(self.names) == 1 else f"{short} ({name})"

    def title(self, text):
        return f"{text}\n{'; '.join(self.names)}"


def sign_off_corners():
    """Name and supply of each sign-off corner."""
    with LIMITS.open("rb") as file:
        return [(corner["name"], float(corner["vdd"])) for corner in tomllib.load(file)["corner"]]


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None


def bench_log(folder):
    """Log of a command bench, or the post-processing log of a deck bench."""
    for name in ("command.log", "post.log"):
        if (folder / name).is_file():
            return folder / name
    raise PlotError(f"{folder} holds neither command.log nor post.log")


def figures(path):
    """Every 'name = number' line of a bench log, failing on one whose number is unreadable."""
    try:
        return log_figures(path)
    except TableError as error:
        raise PlotError(str(error)) from None


def figure(path, name):
    found = figures(path)
    if name not in found:
        raise PlotError(f"{path} prints no {name}")
    return found[name]


def code_list(path, prefix, required=True):
    """Codes of the single line that starts with prefix, or None when it is absent and not required."""
    lines = [line for line in read_text(path).splitlines() if line.startswith(prefix)]
    if not lines:
        if required:
            raise PlotError(f"{path} holds no line '{prefix} ...'")
        return None
    if len(lines) > 1:
        raise PlotError(f"{path} holds {len(lines)} lines '{prefix} ...'")
    try:
        return np.array([int(word) for word in lines[0][len(prefix):].split(",")])
    except ValueError:
        raise PlotError(f"{path}: unreadable codes after '{prefix}'") from None


def save(figure_owner, path):
    figure_owner.tight_layout()
    figure_owner.savefig(path, dpi=DPI)
    plt.close(figure_owner)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Staircase
# ----------------------------------------------------------------------------

def plot_staircase(runs, corners, path):
    sources = runs.bench("staircase", [corner for corner, _ in corners])
    figure_owner, axes = plt.subplots(figsize=SIZE)
    steps = np.arange(CODES)
    markers = iter(["o", "s", "^", "D", "v"])
    sizes = iter([6, 4, 2.5, 2, 2])

    for corner, folder, name in sources:
        log = bench_log(folder)
        codes = code_list(log, "codes: ")
        if codes.size != CODES:
            raise PlotError(f"{log} holds {codes.size} staircase codes, not {CODES}")
        marker, size = next(markers), next(sizes)
        line, = axes.plot(steps, codes - steps, marker=marker, markersize=size, linewidth=0.8,
                          label=f"{sources.label(corner, name)}, transistors")

        model = code_list(log, "model codes: ", required=False)
        if model is None:
            print(f"note: {log} holds no model codes, so the staircase plot shows none at {corner}", file=sys.stderr)
            continue
        if model.size != CODES:
            raise PlotError(f"{log} holds {model.size} model codes, not {CODES}")
        axes.plot(steps, model - steps, marker=marker, markersize=size + 2, linewidth=0.8, linestyle="--",
                  markerfacecolor="none", color=line.get_color(), label=f"{sources.label(corner, name)}, model")

    axes.axhspan(-1, 1, color="0.9", zorder=0)
    axes.set_xlim(-1, CODES)
    axes.set_ylim(-2.5, 2.5)
    axes.set_xlabel("staircase step (ideal code)")
    axes.set_ylabel("returned minus ideal code (LSB)")
    axes.set_title(sources.title("64-step staircase at ideal code centres, calibrated trim"), fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(figure_owner, path)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def model_codes(folder, name, levels):
    """Codes the model bench wrote for its stimulus, checked against the stimulus and its log."""
    record = folder / "model" / f"{name}_codes.txt"
    log = folder / "model" / f"{name}.log"
    try:
        return read_codes(record, levels, read_text(log))
    except MeasurementError as error:
        raise PlotError(str(error)) from None


def check_figure(log, name, value, decimals):
    """The bench printed the same figure as the one plotted here."""
    printed = figure(log, name)
    if round(value, decimals) != round(printed, decimals):
        raise PlotError(f"{log} prints {name} = {printed:g}, but its codes give {value:.{decimals}f}")


def plot_model_linearity(runs, corners, path):
    sources = runs.bench("model", [corner for corner, _ in corners])
    figure_owner, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    levels = ramp_levels()

    for corner, folder, name in sources:
        ramp = model_codes(folder, "ramp", levels)
        try:
            linearity = ramp_linearity(ramp.levels, ramp.codes)
        except MeasurementError as error:
            raise PlotError(f"{folder}: {error}") from None
        log = bench_log(folder)
        check_figure(log, "dnl_lsb", np.max(np.abs(linearity.dnl)), 4)
        check_figure(log, "inl_lsb", np.max(np.abs(linearity.inl)), 4)

        label = f"{sources.label(corner, name)}, trim {ramp.trim}"
        dnl_axes.step(np.arange(1, CODES - 1), linearity.dnl, where="mid", linewidth=1, label=label)
        inl_axes.plot(np.arange(1, CODES), linearity.inl, linewidth=1, label=label)

    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    for axes in (dnl_axes, inl_axes):
        axes.grid(True, linewidth=0.3)
        axes.set_xlim(0, CODES - 1)
        axes.set_ylim(-0.5, 0.5)
    dnl_axes.set_title(sources.title("Model, full-scale ramp after calibration, code density"), fontsize=9)
    dnl_axes.legend(fontsize=7, ncol=3, loc="upper right")
    save(figure_owner, path)


def plot_model_spectrum(runs, corner, path):
    sources = runs.bench("model", [corner])
    _, folder, name = sources.found[0]
    sine = model_codes(folder, "sine", sine_levels())
    try:
        sndr = sndr_db(sine.codes, SINE_CYCLES)
    except MeasurementError as error:
        raise PlotError(f"{folder}: {error}") from None
    check_figure(bench_log(folder), "sndr_db", sndr, 3)

    codes = sine.codes.astype(float)
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean())) / codes.size
    power_dbfs = 20 * np.log10(np.maximum(amplitude, 1e-12) / FULL_SCALE_CODES)
    frequency_mhz = np.arange(amplitude.size) * RATE_HZ / codes.size / 1e6

    figure_owner, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency_mhz[1:], power_dbfs[1:], linewidth=0.8,
              label=f"{sources.label(corner, name)}, SNDR {sndr:.2f} dB, trim {sine.trim}")
    axes.set_xlim(0, RATE_HZ / 2e6)
    axes.set_ylim(-110, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(sources.title(f"Model output spectrum, {SINE_CYCLES} cycles in {codes.size} conversions "
                                 f"at 20 MS/s"), fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    save(figure_owner, path)


# ----------------------------------------------------------------------------
# Ripple
# ----------------------------------------------------------------------------

def ripple_bench():
    """The ripple bench as a module, for its timing of the rippled run."""
    spec = importlib.util.spec_from_file_location("ripple_bench", ROOT / "benches" / "ripple.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rippled_codes(bench, folder, vdd):
    """The 64 codes of the rippled run, read from its record as the bench reads them."""
    try:
        table = read_table(folder / "ripple_square.data", ["time", "v(clkl)", "v(valid)", *CODE_BITS])
        codes, valid = codes_of_samples(table, vdd, bench.hold_instants(bench.RECORD_PERIOD, bench.CONVERSIONS))
    except MeasurementError as error:
        raise PlotError(str(error)) from None
    if not valid.all():
        raise PlotError(f"{folder / 'ripple_square.data'}: a rippled code is not valid")
    return codes


def plot_ripple(runs, corners, path):
    sources = runs.bench("ripple", [corner for corner, _ in corners])
    supply = dict(corners)
    bench = ripple_bench()
    figure_owner, axes = plt.subplots(figsize=SIZE)
    markers = iter(["o", "s", "^", "D", "v"])
    sizes = iter([7, 5, 3, 2, 2])
    quiet_codes = set()

    for corner, folder, name in sources:
        log = bench_log(folder)
        codes = rippled_codes(bench, folder, supply[corner])
        printed = code_list(log, "rippled codes: ")
        if not np.array_equal(codes, printed):
            raise PlotError(f"{log}: the printed rippled codes differ from those of ripple_square.data")
        quiet = int(figure(log, "quiet_code"))
        quiet_codes.add(quiet)
        axes.plot(np.arange(codes.size), codes, linestyle="none", marker=next(markers), markersize=next(sizes),
                  markerfacecolor="none",
                  label=f"{sources.label(corner, name)}, quiet code {quiet}, trim {int(figure(log, 'trim_code'))}")

    for quiet in sorted(quiet_codes):
        axes.axhspan(quiet - 1, quiet + 1, color="0.9", zorder=0)
    axes.set_ylim(min(quiet_codes) - 3, max(quiet_codes) + 3)
    axes.set_xlabel("conversion")
    axes.set_ylabel("code")
    axes.set_title(sources.title("Codes under a 50 mV p-p 3.7 MHz square on the supply"), fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure_owner, path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("run", type=Path, help="run folder of signoff/adc.toml")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--name", default="sign-off run", help="name of the run in the plots")
    parser.add_argument("--also", nargs=2, action="append", default=[], metavar=("FOLDER", "NAME"),
                        help="a further run folder, searched for what the run lacks")
    arguments = parser.parse_args()

    try:
        runs = Runs(arguments.run, arguments.name, arguments.also)
        corners = sign_off_corners()
        arguments.out.mkdir(parents=True, exist_ok=True)
        plot_staircase(runs, corners, arguments.out / "staircase.png")
        plot_model_linearity(runs, corners, arguments.out / "model_linearity.png")
        typical = next((name for name, _ in corners if name.startswith("tt")), None)
        if typical is None:
            raise PlotError(f"{LIMITS.name} names no typical corner")
        plot_model_spectrum(runs, typical, arguments.out / "model_spectrum.png")
        plot_ripple(runs, corners, arguments.out / "ripple_codes.png")
    except PlotError as error:
        sys.exit(f"plot_results: {error}")


if __name__ == "__main__":
    main()
