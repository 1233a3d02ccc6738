# ============================================================================
# model_run.py: the real-number model and the logic in Icarus
# ============================================================================

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rawcurrent.conversion import CODES, FULL_SCALE_UA
from rawcurrent.linearity import MeasurementError
from rawcurrent.model_fit import ModelFit, write_parameters

ROOT       = Path(__file__).resolve().parents[2]
SOURCES    = [ROOT / "model" / "adc_model.sv", ROOT / "model" / "tb_adc_model.sv", ROOT / "rtl" / "adc_digital.sv"]
NOISE_SEED = 1

# ramp: 4096 conversions over 2 uA past each end, about 60 a code
RAMP_POINTS    = 4096
RAMP_OVERDRIVE = 2.0
MIN_HITS       = 16

# sine: 197 cycles in 4096 conversions at 20 MS/s is 0.962 MHz
SINE_POINTS    = 4096
SINE_CYCLES    = 197
SINE_AMPLITUDE = 62.0


@dataclass(frozen=True)
class ModelCodes:
    levels: np.ndarray
    codes: np.ndarray
    trim: int
    cycles: int


def build(folder, fit: ModelFit, source):
    """Parameter file and compiled testbench in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(fit, folder / "model_parameters.svh", source)
    binary = folder / "tb_adc_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "tb_adc_model", "-o", str(binary),
                           *map(str, SOURCES)], capture_output=True, text=True, check=False)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.is_file():
        raise MeasurementError(f"iverilog failed on the model: {(done.stdout + done.stderr).strip()[:400]}")
    return binary


def convert(binary, name, levels, *arguments):
    """Codes of the model and the logic for one level a conversion, after the start-up calibration."""
    folder = Path(binary).parent
    stimulus, record = folder / f"{name}_levels.txt", folder / f"{name}_codes.txt"
    stimulus.write_text("".join(f"{level:.6f}\n" for level in levels))
    record.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+codes={record}",
                           f"+seed={NOISE_SEED}", *arguments], capture_output=True, text=True, check=False)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "$finish called" not in log or re.search(r"(?i)fatal|error", log):
        raise MeasurementError(f"the model run {name} failed: {log.strip()[-400:]}")
    return read_codes(record, levels, log)


def read_codes(path, levels, log):
    trim = re.findall(r"(?m)^trim_code = (\d+)$", log)
    cycles = re.findall(r"(?m)^cal_cycles = (\d+)$", log)
    if len(trim) != 1 or len(cycles) != 1:
        raise MeasurementError("the model run printed no single trim code and calibration time")
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        written = np.array([float(row[0]) for row in rows])
        codes = np.array([int(row[1]) for row in rows])
    except (ValueError, IndexError):
        raise MeasurementError(f"{path} holds an unreadable line") from None
    if any(len(row) != 2 for row in rows) or written.size != len(levels):
        raise MeasurementError(f"{path} holds {written.size} codes for {len(levels)} levels")
    if np.max(np.abs(written - np.asarray(levels))) > 1e-5:
        raise MeasurementError(f"{path} pairs codes with other levels than the stimulus")
    if np.any((codes < 0) | (codes >= CODES)):
        raise MeasurementError(f"{path} holds a code outside 0 to {CODES - 1}")
    return ModelCodes(written, codes, int(trim[0]), int(cycles[0]))


def ramp_levels():
    low, high = -FULL_SCALE_UA - RAMP_OVERDRIVE, FULL_SCALE_UA + RAMP_OVERDRIVE
    return low + (high - low) * (np.arange(RAMP_POINTS) + 0.5) / RAMP_POINTS


def sine_levels():
    """Coherent sine about zero input."""
    phase = 2 * np.pi * SINE_CYCLES * np.arange(SINE_POINTS) / SINE_POINTS
    return SINE_AMPLITUDE * np.sin(phase)


# ----------------------------------------------------------------------------
# Linearity from a ramp
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class RampLinearity:
    missing: int
    dnl: np.ndarray
    inl: np.ndarray
    hits: np.ndarray


def ramp_linearity(levels, codes):
    """Missing codes and best-fit DNL and INL in LSB from a uniform ramp by code density.

    The end codes take the overdrive, so only codes 1 to 62 have a width; a
    transition lies where the count of codes below it puts it on the ramp.
    """
    levels, codes = np.asarray(levels, dtype=float), np.asarray(codes, dtype=int)
    if levels.size != codes.size or levels.size < 2 * CODES * MIN_HITS:
        raise MeasurementError("the ramp is too short for the code density")
    steps = np.diff(levels)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * np.mean(steps):
        raise MeasurementError("the levels are not a uniform rising ramp")
    if levels[0] > -FULL_SCALE_UA or levels[-1] < FULL_SCALE_UA:
        raise MeasurementError("the ramp does not cover the full scale")
    hits = np.bincount(codes, minlength=CODES)
    missing = int(np.count_nonzero(hits[1:CODES - 1] == 0)) + int(hits[0] == 0) + int(hits[-1] == 0)
    interior = hits[1:CODES - 1]
    if np.median(interior) < MIN_HITS:
        raise MeasurementError(f"the median code holds {np.median(interior):.0f} hits, fewer than {MIN_HITS}")
    step = np.mean(steps)
    start = levels[0] - 0.5 * step
    transitions = start + step * np.cumsum(hits)[:-1]
    index = np.arange(1, CODES)
    slope, intercept = np.polyfit(index, transitions, 1)
    inl = (transitions - (slope * index + intercept)) / slope
    dnl = np.diff(transitions) / slope - 1
    return RampLinearity(missing, dnl, inl, hits)

