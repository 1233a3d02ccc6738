# ============================================================================
# model_fit.py: model parameters from block simulations at one corner
# ============================================================================

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from rawcurrent.linearity import MeasurementError, read_table, sample
from rawcurrent.converter_run import run_ngspice
from rawcurrent.prediction import ROOT, Setup, pwl, render, run_deck, setup

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

PERIOD        = 50e-9
# the phases of the block decks start 100.5 ns into the run
PHASE_START   = 100e-9
# the bias lines settle for 7 periods before the first level
FIRST_PERIOD  = 7
# a level is set 30 ns into one period, tracked in the next and held from
# 23.5 ns; the held copies, digits and residue are read just before the DAC
# phase ends at 48 ns
LEVEL_OFFSET  = 30e-9
INPUT_OFFSET  = 20e-9
READ_OFFSET   = 47.5e-9
# trim and supply change just after a read, long before the next sample
CHANGE_OFFSET = 49e-9
EDGE          = 1e-9

SUPPLY_STEP   = 0.05
TRIMS         = (0, 16, 31)
MID_TRIM      = 16

TRANSFER      = tuple(float(level) for level in range(-60, 61, 8))
WINDOW_HIGH   = tuple(12.0 + 0.5 * step for step in range(17))
WINDOW_LOW    = tuple(-level for level in WINDOW_HIGH)
SUPPLY_LEVELS = (-40.0, -8.0, 0.0, 8.0, 40.0)
SETTLE_LEVELS = 3

FLASH_NOMINAL = (-32.0, 0.0, 32.0)
FLASH_WINDOW  = tuple(float(step) for step in range(-6, 7))

# model_supply.sp: step at 700 ns, record until 400 ns later
STEP_TIME     = 700e-9
STEP_RECORD   = 400e-9
SETTLED_SPAN  = 20e-9
# a change this small gives no time constant worth the name
STEP_FLOOR    = 0.01
SUPPLY_LEVEL  = 8.0

# widest range of mixed decisions taken as a threshold: 1/8 of a stage's
# redundancy, and 1/8 LSB at the input for the flash
STAGE_BAND    = 2.0
FLASH_BAND    = 4.0

LOGIC_HIGH    = 0.5
DIGIT_BAND    = (0.25, 0.75)


# ----------------------------------------------------------------------------
# Level schedules
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    level: float
    trim: int
    supply_high: bool
    group: str
    cal: int = -1


def stage_schedule(trimmed):
    """Points of a stage deck in order; groups name the fit that reads them."""
    points = [Point(0.0, MID_TRIM, False, "settle")] * 2
    points += [Point(level, MID_TRIM, False, "transfer") for level in TRANSFER]
    points += [Point(level, MID_TRIM, False, "high") for level in WINDOW_HIGH]
    points += [Point(level, MID_TRIM, False, "low") for level in WINDOW_LOW]
    if trimmed:
        points += [Point(0.0, MID_TRIM, False, "settle", 0)]
        points += [Point(0.0, MID_TRIM, False, f"cal{k}", k) for k in (0, 0, 7, 7)]
        points += [Point(0.0, MID_TRIM, False, "settle")]
        for trim in (TRIMS[0], TRIMS[2]):
            points += [Point(0.0, trim, False, "settle")]
            points += [Point(level, trim, False, f"trim{trim}") for level in TRANSFER]
    points += [Point(0.0, MID_TRIM, True, "settle")] * SETTLE_LEVELS
    points += [Point(level, MID_TRIM, True, "supply_transfer") for level in SUPPLY_LEVELS]
    points += [Point(level, MID_TRIM, True, "supply_high") for level in WINDOW_HIGH]
    points += [Point(level, MID_TRIM, True, "supply_low") for level in WINDOW_LOW]
    return points


def flash_schedule():
    points = [Point(0.0, MID_TRIM, False, "settle")] * 2
    for number, nominal in enumerate(FLASH_NOMINAL, start=1):
        points += [Point(nominal + step, MID_TRIM, False, f"flash{number}") for step in FLASH_WINDOW]
    points += [Point(0.0, MID_TRIM, True, "settle")] * SETTLE_LEVELS
    for number, nominal in enumerate(FLASH_NOMINAL, start=1):
        points += [Point(nominal + step, MID_TRIM, True, f"supply_flash{number}") for step in FLASH_WINDOW]
    return points


def period_start(index):
    """Start of the period in which level index is set."""
    return PHASE_START + (FIRST_PERIOD + index) * PERIOD


def step_line(values, changes, scale=1.0):
    """PWL corners of a line that takes values[i] from changes[i] on."""
    corners = [(0.0, values[0] * scale)]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            corners += [(changes[index], values[index - 1] * scale), (changes[index] + EDGE, values[index] * scale)]
    return corners


def schedule_lines(points, vdd):
    """PWL text of the levels, the supply and the trim bits, and the stop time."""
    count = len(points)
    levels = step_line([point.level for point in points], [period_start(i) + LEVEL_OFFSET for i in range(count)])
    changes = [period_start(i) + CHANGE_OFFSET for i in range(count)]
    supply = [(0.0, 0.0), (100e-9, vdd)]
    for corner in step_line([vdd + (SUPPLY_STEP if p.supply_high else 0.0) for p in points], changes)[1:]:
        supply.append(corner)
    lines = {"levels": pwl(levels), "supply": pwl(supply)}
    for bit in range(5):
        lines[f"t{bit}"] = pwl(step_line([(p.trim >> bit) & 1 for p in points], changes, vdd))
    lines["cal_en"] = pwl(step_line([int(p.cal >= 0) for p in points], changes, vdd))
    for bit in range(3):
        lines[f"k{bit}"] = pwl(step_line([(max(p.cal, 0) >> bit) & 1 for p in points], changes, vdd))
    lines["stop"] = f"{(period_start(count) + READ_OFFSET + 2e-9) * 1e9:.4f}n"
    return lines


def read_points(path, points, columns, vdd):
    """Input at each sample and the other columns at each read, as arrays in point order."""
    table = read_table(path, ["time", "input_ua", *columns])
    count = len(points)
    samples = np.array([period_start(i) + PERIOD + INPUT_OFFSET for i in range(count)])
    reads = np.array([period_start(i) + PERIOD + READ_OFFSET for i in range(count)])
    values = {"input_ua": sample(table["time"], table["input_ua"], samples)}
    for name in columns:
        values[name] = sample(table["time"], table[name], reads)
        if name.startswith("v("):
            low, high = DIGIT_BAND
            if np.any((values[name] > low * vdd) & (values[name] < high * vdd)):
                raise MeasurementError(f"{path}: {name} lies between the rails when it is read")
            values[name] = values[name] > LOGIC_HIGH * vdd
    return values


def select(values, points, group):
    keep = np.array([point.group == group for point in points])
    if not keep.any():
        raise MeasurementError(f"no points in group {group}")
    return {name: column[keep] for name, column in values.items()}


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def threshold(x, decision, name, band):
    """Middle of the range in which the decision changes.

    Without overlap that is the midpoint between the highest x that reads 0
    and the lowest that reads 1. Near the threshold a latch may decide either
    way, and a mixed range up to band wide is taken whole.
    """
    x, decision = np.asarray(x, dtype=float), np.asarray(decision, dtype=bool)
    if decision.all() or not decision.any():
        raise MeasurementError(f"{name}: the decision does not change inside its window")
    below, above = x[~decision].max(), x[decision].min()
    if below - above > band:
        raise MeasurementError(f"{name}: decisions are mixed from {above:.3f} to {below:.3f} uA")
    return float(0.5 * (below + above))


def digits(high, low, name):
    high, low = np.asarray(high, dtype=bool), np.asarray(low, dtype=bool)
    if np.any(high & ~low):
        raise MeasurementError(f"{name}: the upper comparator is high while the lower one is low")
    return np.where(high, 1, np.where(low, 0, -1))


@dataclass(frozen=True)
class Residue:
    gain: float
    offset: float
    jump_high: float
    jump_low: float


def fit_residue(held, digit, residue, name):
    """Least squares of r = G h + R0 - J+ [d = +1] + J- [d = -1]."""
    held, digit, residue = (np.asarray(held, dtype=float), np.asarray(digit), np.asarray(residue, dtype=float))
    for value in (-1, 0, 1):
        if np.count_nonzero(digit == value) < 2:
            raise MeasurementError(f"{name}: fewer than two points with digit {value:+d}")
    design = np.column_stack([held, np.ones_like(held), -(digit == 1).astype(float), (digit == -1).astype(float)])
    solution, _, rank, _ = np.linalg.lstsq(design, residue, rcond=None)
    if rank < 4:
        raise MeasurementError(f"{name}: the residue fit is singular")
    return Residue(*(float(value) for value in solution))


def residue_line(fit: Residue, held, digit):
    digit = np.asarray(digit)
    return (fit.gain * np.asarray(held, dtype=float) + fit.offset - fit.jump_high * (digit == 1)
            + fit.jump_low * (digit == -1))


def fit_stage(values, points, trimmed):
    """Parameters of one stage from its deck's reads."""
    a, b = "v(a)", "v(b)"
    nominal = {name: np.concatenate([select(values, points, group)[name] for group in ("transfer", "high", "low")])
               for name in values}
    sh_gain, sh_pedestal = np.polyfit(nominal["input_ua"], nominal["held_ua"], 1)
    if not 0.5 < sh_gain < 1.5:
        raise MeasurementError(f"S/H gain {sh_gain:.4f} is not near 1")

    high = select(values, points, "high")
    low = select(values, points, "low")
    parameters = {
        "sh_gain":        float(sh_gain),
        "sh_pedestal":    float(sh_pedestal),
        "threshold_high": threshold(high["held_ua"], high[a], "upper comparator", STAGE_BAND),
        "threshold_low":  threshold(low["held_ua"], low[b], "lower comparator", STAGE_BAND),
    }

    fits = {}
    for trim in (TRIMS if trimmed else (MID_TRIM,)):
        group = nominal if trim == MID_TRIM else select(values, points, f"trim{trim}")
        digit = digits(group[a], group[b], f"trim {trim}")
        fits[trim] = fit_residue(group["held_ua"], digit, group["residue_ua"], f"trim {trim}")

    if trimmed:
        shifts = {k: select(values, points, f"cal{k}") for k in (0, 7)}
        currents = {k: np.mean((group["held_ua"] - (sh_gain * group["input_ua"] + sh_pedestal)) / sh_gain)
                    for k, group in shifts.items()}
        parameters["cal_base"] = float(currents[0])
        parameters["cal_step"] = float((currents[7] - currents[0]) / 7)

    supply = select(values, points, "supply_transfer")
    supply_high = select(values, points, "supply_high")
    supply_low = select(values, points, "supply_low")
    pedestal_shift = supply["held_ua"] - (sh_gain * supply["input_ua"] + sh_pedestal)
    residue_shift = supply["residue_ua"] - residue_line(fits[MID_TRIM], supply["held_ua"],
                                                        digits(supply[a], supply[b], "supply step"))
    parameters.update({
        "sh_supply":             float(np.mean(pedestal_shift) / SUPPLY_STEP),
        "threshold_high_supply": (threshold(supply_high["held_ua"], supply_high[a], "upper comparator, supply step", STAGE_BAND)
                                  - parameters["threshold_high"]) / SUPPLY_STEP,
        "threshold_low_supply":  (threshold(supply_low["held_ua"], supply_low[b], "lower comparator, supply step", STAGE_BAND)
                                  - parameters["threshold_low"]) / SUPPLY_STEP,
        "residue_supply":        float(np.mean(residue_shift) / SUPPLY_STEP),
    })
    return parameters, fits


def fit_flash(values, points):
    """Thresholds of the three flash comparators at the flash input, and their supply sensitivity."""
    parameters = {}
    for number in (1, 2, 3):
        name = f"v(f{number})"
        window = select(values, points, f"flash{number}")
        nominal = threshold(window["input_ua"], window[name], f"flash comparator {number}", FLASH_BAND)
        stepped = select(values, points, f"supply_flash{number}")
        shifted = threshold(stepped["input_ua"], stepped[name], f"flash comparator {number}, supply step", FLASH_BAND)
        parameters[number] = (nominal, (shifted - nominal) / SUPPLY_STEP)
    return parameters


def supply_time_constant(time, current, step_time):
    """Time from the supply step until the current stays within 1/e of its change from its final value.

    The copies jump at the step through their capacitance and then settle
    with the bias lines, so the last excursion is taken rather than the first
    crossing.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    before = sample(time, current, [step_time - EDGE])[0]
    settled = current[time >= time[-1] - SETTLED_SPAN]
    if time[-1] - SETTLED_SPAN <= step_time or settled.size == 0:
        raise MeasurementError("the supply record ends before the current settles")
    final = float(np.mean(settled))
    change = final - before
    if abs(change) < STEP_FLOOR:
        raise MeasurementError(f"the supply step moves the current by only {change:.4f} uA")
    outside = np.nonzero((time >= step_time) & (np.abs(current - final) > abs(change) * np.exp(-1)))[0]
    if outside.size == 0:
        return float(time[np.searchsorted(time, step_time)] - step_time)
    if time[outside[-1]] >= time[-1] - SETTLED_SPAN:
        raise MeasurementError("the current has not settled by the end of the supply record")
    return float(time[outside[-1]] - step_time)


NOISE_LINES = ("gain_held", "gain_gate", "gain_comparator", "gate_noise", "comparator_noise")


def parse_noise(text):
    """Held and comparator noise in uA at the held level, from the log of model_noise.sp.

    The memory gates hold their noise voltage at the end of tracking, and the
    comparator's load nodes carry that and the comparator's own; each is
    referred to the held current by its gain against the held copies.
    """
    found = {}
    for name in NOISE_LINES:
        match = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", text)
        if len(match) != 1:
            raise MeasurementError(f"the noise log holds {len(match)} lines of {name}")
        try:
            found[name] = float(match[0])
        except ValueError:
            raise MeasurementError(f"unreadable {name} {match[0]!r}") from None
        if not np.isfinite(found[name]) or found[name] <= 0:
            raise MeasurementError(f"{name} = {found[name]} is not a positive number")
    held = 1e6 * found["gate_noise"] * found["gain_held"] / found["gain_gate"]
    comparator = 1e6 * found["comparator_noise"] * found["gain_held"] / found["gain_comparator"]
    return held, comparator


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

GAIN_BLOCKS = {
    True:  "Xtrim   vdd 0 ip in vcpl outp outn t0 t1 t2 t3 t4               trim_dac\n"
           "Xcal    vdd 0 inp vbp cal_en k0 k1 k2                             cal_dac",
    False: "Xgain   vdd 0 ip in vcpl outp outn                              trim_fixed",
}


def simulate_stage(run: Setup, trimmed):
    name = "model_stage1" if trimmed else "model_stage2"
    points = stage_schedule(trimmed)
    text = render("model_stage.sp", header=run.header, netlist=run.netlist, gain_block=GAIN_BLOCKS[trimmed],
                  record=f"{name}.data", **schedule_lines(points, run.vdd))
    seconds = run_deck(run, name, text)
    values = read_points(run.folder / f"{name}.data", points, ["held_ua", "residue_ua", "v(a)", "v(b)"], run.vdd)
    return fit_stage(values, points, trimmed), seconds


def simulate_flash(run: Setup):
    points = flash_schedule()
    lines = schedule_lines(points, run.vdd)
    text = render("model_flash.sp", header=run.header, netlist=run.netlist, root=ROOT, record="model_flash.data",
                  levels=lines["levels"], supply=lines["supply"], stop=lines["stop"])
    seconds = run_deck(run, "model_flash", text)
    values = read_points(run.folder / "model_flash.data", points, ["v(f1)", "v(f2)", "v(f3)"], run.vdd)
    return fit_flash(values, points), seconds


def simulate_supply(run: Setup):
    stop = STEP_TIME + STEP_RECORD
    text = render("model_supply.sp", header=run.header, netlist=run.netlist, record="model_supply.data",
                  step_time=f"{STEP_TIME * 1e9:g}n", step_end=f"{(STEP_TIME + EDGE) * 1e9:g}n",
                  level_half=f"{0.5e-6 * SUPPLY_LEVEL:g}", stop=f"{stop * 1e9:g}n")
    seconds = run_deck(run, "model_supply", text)
    table = read_table(run.folder / "model_supply.data", ["time", "held_p_ua"])
    return supply_time_constant(table["time"], table["held_p_ua"], STEP_TIME), seconds


def simulate_noise(run: Setup):
    deck = run.folder / "model_noise.sp"
    deck.write_text(render("model_noise.sp", header=run.header, netlist=run.netlist))
    return parse_noise(run_ngspice(deck))


def fit_corner(folder, header, netlist) -> "ModelFit":
    """Every block run of one corner in folder, and the parameters fitted from them."""
    run = setup(folder, header, netlist)

    # stage 1 is the longest run, so the others share a second thread beside it
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(simulate_stage, run, True)
        jobs = [pool.submit(simulate_stage, run, False), pool.submit(simulate_flash, run),
                pool.submit(simulate_supply, run), pool.submit(simulate_noise, run)]
        (stage1, trims), seconds1 = first.result()
        ((stage2, residues), seconds2), (flash, seconds3), (tau, seconds4), (held, comparator) = \
            [job.result() for job in jobs]
    return ModelFit(stage1, trims, stage2, residues[MID_TRIM], flash, tau * 1e9, held, comparator,
                    stage1["cal_base"], stage1["cal_step"], run.vdd, seconds1 + seconds2 + seconds3 + seconds4)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ModelFit:
    stage1: dict
    trims: dict
    stage2: dict
    residue2: Residue
    flash: dict
    supply_tau_ns: float
    noise_held: float
    noise_comparator: float
    cal_base: float
    cal_step: float
    vdd: float
    cpu_seconds: float


def parameter_lines(fit: ModelFit):
    """Assignments of model_parameters.svh, in the names of adc_model.sv."""
    lines = [f"vdd_nominal = {fit.vdd:.6g};", f"supply_tau = {fit.supply_tau_ns:.6g};",
             f"cal_base = {fit.cal_base:.6g};", f"cal_step = {fit.cal_step:.6g};",
             f"noise_flash = {np.hypot(fit.noise_held, fit.noise_comparator):.6g};"]
    for stage in range(1, 5):
        values = fit.stage1 if stage == 1 else fit.stage2
        for name in ("sh_gain", "sh_pedestal", "sh_supply", "threshold_high", "threshold_low",
                     "threshold_high_supply", "threshold_low_supply", "residue_supply"):
            lines.append(f"{name}[{stage}] = {values[name]:.6g};")
        lines.append(f"noise_sh[{stage}] = {fit.noise_held:.6g};")
        lines.append(f"noise_comparator[{stage}] = {fit.noise_comparator:.6g};")
        if stage > 1:
            lines += [f"residue_gain[{stage}] = {fit.residue2.gain:.6g};",
                      f"residue_offset[{stage}] = {fit.residue2.offset:.6g};",
                      f"jump_high[{stage}] = {fit.residue2.jump_high:.6g};",
                      f"jump_low[{stage}] = {fit.residue2.jump_low:.6g};"]
    for index, trim in enumerate(TRIMS):
        residue = fit.trims[trim]
        lines += [f"trim_gain[{index}] = {residue.gain:.6g};", f"trim_offset[{index}] = {residue.offset:.6g};",
                  f"trim_high[{index}] = {residue.jump_high:.6g};", f"trim_low[{index}] = {residue.jump_low:.6g};"]
    for number, (value, supply) in sorted(fit.flash.items()):
        lines += [f"flash_threshold[{number}] = {value:.6g};", f"flash_threshold_supply[{number}] = {supply:.6g};"]
    return lines


def write_parameters(fit: ModelFit, path, source):
    text = "// model_parameters.svh: generated by python/rawcurrent/model_fit.py\n"
    text += f"// from the {source}\n"
    text += "\n".join(parameter_lines(fit)) + "\n"
    path.write_text(text)
