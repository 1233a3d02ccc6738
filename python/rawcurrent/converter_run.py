# ============================================================================
# converter_run.py: one run of the converter with the logic, for command benches
# ============================================================================
# A command bench gets the corner's models and the cells from signoff as two
# files ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and fills benches/converter_run.sp
# with them, the bench timing, the input and the signals to record.

import os
import re
import subprocess
from pathlib import Path
from string import Template

from rawcurrent.linearity import MeasurementError, read_table

ROOT        = Path(__file__).resolve().parents[2]
TEMPLATE    = ROOT / "benches" / "converter_run.sp"
LOGIC       = Path("build/cosim/adc_digital.vvp")
ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"]

# Bench timing shared by every converter run
# clock period, 20 MS/s (the Vclk pulse of include_logic.sp and blocks/backend.sp)
PERIOD      = 50e-9
# The clock starts 4 periods before reset release: the bias settles as well
# without it, and a clocked period before release costs as much as any other.
TSTART      = 600e-9
# reset is released 700 ns after the supply ramp, once the bias has settled:
# released 210 ns after it, the first forced conversions of the trim search read
# up to 8 back-end codes off (design failure 27)
TRELEASE    = 810e-9
SUPPLY_RAMP = 100e-9
QUIET       = "* supply ramp of include_logic.sp"

# Lines of an ngspice log that void the run. A d_cosim instance that finds no
# logic only warns, and the run goes on without it.
LOG_FAULTS = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid|undefined parameter|unable to open input file|cannot open|singular matrix|"
    r"message: .*(failed to|mismatched)|too (few|many) parameters for subcircuit|"
    r"^warning(?: from checkvalid|: (?:upper|lower) limit| : ic on non-existent node)",
    re.IGNORECASE | re.MULTILINE)


def environment():
    """Run folder and supply of this corner, after checking that signoff set everything."""
    unset = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if unset:
        raise MeasurementError(f"{', '.join(unset)} not set")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def setting(name):
    """One variable that signoff sets for a command bench, which must not be empty."""
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def corner_files():
    """Corner's models and cells, the kit's standard cells and the project root, for a converter deck."""
    return {
        "header":         os.environ["SIGNOFF_HEADER"],
        "netlist":        os.environ["SIGNOFF_NETLIST"],
        "standard_cells": f"{os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "root":           ROOT,
    }


def pwl_text(points):
    return " ".join(f"{time:.9e} {value:.9e}" for time, value in points)


def input_sources(points):
    """PWL text of both Norton sources for a differential current given in uA."""
    positive = [(time, 0.5e-6 * level) for time, level in points]
    negative = [(time, -0.5e-6 * level) for time, level in points]
    return pwl_text(positive), pwl_text(negative)


def link_logic(folder):
    """Serve the logic under the name that include_logic.sp gives it.

    include_logic.sp names the logic $ROOT/build/cosim/adc_digital.vvp, and only
    deck benches get $ROOT replaced. ngspice hands the name to Icarus in lower
    case and relative to the run folder, so a link of that name serves it.
    """
    logic = ROOT / LOGIC
    if not logic.is_file():
        raise MeasurementError(f"{LOGIC} is missing: run make cosim")
    place = folder / "$root" / LOGIC
    if place.is_symlink() and place.resolve() == logic.resolve():
        return
    place.parent.mkdir(parents=True, exist_ok=True)
    place.unlink(missing_ok=True)
    place.symlink_to(logic)


def trim_levels(trim):
    """The ti4 to ti0 parameters of a deck that loads trim through trim_in."""
    return {f"ti{bit}": (int(trim) >> bit) & 1 for bit in range(5)}


def simulate(folder, name, signals, stop, skip=0, trim=0, input_points=((0.0, 0.0),), supply=QUIET):
    """Fill the deck, run it in folder, and return its record and its analysis time in seconds.

    skip and trim set cal_skip and the trim_in code; input_points are (time,
    uA) corners of the differential input; supply holds control lines that
    replace the supply ramp, or the default comment.
    """
    link_logic(folder)
    positive, negative = input_sources(input_points)
    values = {
        **corner_files(),
        "tstart":         f"{TSTART:.6e}",
        "trelease":       f"{TRELEASE:.6e}",
        "skip":           int(skip),
        **trim_levels(trim),
        "input_positive": positive,
        "input_negative": negative,
        "supply":         supply,
        "signals":        " ".join(signals),
        "stop":           f"{stop:.6e}",
        "record":         f"{name}.data",
    }
    deck = folder / f"{name}.sp"
    deck.write_text(Template(TEMPLATE.read_text()).substitute(values))
    seconds = cpu_seconds(run_ngspice(deck))
    return read_table(folder / f"{name}.data", ["time", *signals]), seconds


def run_ngspice(deck, urgent=False):
    """Simulate one deck in its own folder and return the text of its checked log.

    An urgent run asks nice for a higher priority than the runs beside it.
    Only root gets it, and nice runs the simulation either way; the priority
    changes nothing that the run computes.
    """
    command = ["ngspice", "-b", deck.name]
    if urgent:
        command = ["nice", "-n", "-5", *command]
    log = deck.with_suffix(".log")
    with log.open("w") as output:
        done = subprocess.run(command, cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT, check=False)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode} on {deck}")
    return check_log(log)


# ----------------------------------------------------------------------------
# Simulation logs
# ----------------------------------------------------------------------------

def check_log(path):
    """Raise on a missing log or one holding a line that voids the run."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    fault = LOG_FAULTS.search(text)
    if fault:
        line = text[text.rfind("\n", 0, fault.start()) + 1:].split("\n", 1)[0].strip()
        raise MeasurementError(f"{path}: {line}")
    cpu_seconds(text)
    return text


def cpu_seconds(text):
    """Analysis time that rusage prints after the run; ngspice counts it on the clock, so a loaded machine lengthens it."""
    found = re.findall(r"(?im)^total analysis time \(seconds\) = (\S+)", text)
    if not found:
        raise MeasurementError("the log holds no resource usage, so the run did not finish")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasurementError(f"unreadable analysis time {found[-1]!r}") from None


def measured(text, name):
    """Value that one .meas statement of the deck printed in its log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise MeasurementError(f"the log holds {len(found)} values of {name}, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"unreadable {name} {found[0]!r}") from None
