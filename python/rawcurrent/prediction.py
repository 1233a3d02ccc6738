# ============================================================================
# prediction.py: predicted trim from stage-1 and back-end block simulations
# ============================================================================

import os
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from rawcurrent.calibration import BACKEND_CODES, CAL_STEPS, FORCED_DIGITS, TRIM_CODES, checked_residue, search_trim
from rawcurrent.converter_run import PERIOD, cpu_seconds, run_ngspice
from rawcurrent.linearity import MeasurementError, read_table, sample

ROOT   = Path(__file__).resolve().parents[2]
BLOCKS = ROOT / "benches" / "blocks"

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

# vbd charges every DAC unit gate from the 20 uA reference, then settles with
# a time constant of about 60 ns, so the clock waits until it is within uV
CLOCK_START     = 600e-9
# samples taken before the pipeline and the latches have run a few periods
FLUSH_PERIODS   = 4
# the back-end level moves while stage 2 holds, 10 ns after the clock edge
LEVEL_DELAY     = 10e-9
LEVEL_EDGE      = 1e-9
# The stage-2 switch kicks the pin current by 0.1 to 0.3 uA as it opens, so the
# input is read just before ph2 falls, where it has settled
SAMPLE_LEAD     = 2e-9
TAIL            = 10e-9
# a 1 ns step moved the first transition by 0.1 uA and blurred it; 0.5 ns
# agrees with 0.25 ns to 0.01 uA
TIME_STEP       = "0.5n"

PASSES          = ("backend_coarse", "backend_middle", "backend_fine")
COARSE_STEP     = 1.0
REFINE_POINTS   = 2
# a coarse step split in three twice leaves brackets of 0.11 uA
RESOLUTION      = 0.12
WINDOW_MARGIN   = 1.0
# ideally the first and last transitions lie at -60 and +60 uA; with mismatch
# the back end's offset moved them by up to 11.4 uA (ss seed 3: -71.35 uA,
# seed 2: -50.33 uA), so each window reaches 16.5 uA outward and 15.5 uA
# inward of the ideal transition
END_WINDOWS     = ((-76.5, -44.5), (44.5, 76.5))
# Only the first and last transitions of an end window give the span, so the
# end windows start at 4 uA steps and split the one step that holds each of
# them in seven twice: brackets of 0.082 uA. Steps of 2 uA split in five cost
# 10 more back-end periods a prediction for the same brackets.
END_STEP        = 4.0
END_REFINE      = 6
FIRST           = 1
LAST            = BACKEND_CODES - 1
# the 1 Mohm of each Norton source takes under 1 % of the level
LEVEL_SLACK     = 1.0
OVERLAP_LIMIT   = 0.1

# The table settles with no clock: one setting a dwell, read just before the next
TABLE_START     = 600e-9
TABLE_DWELL     = 40e-9
TABLE_LEAD      = 2
TABLE_READ      = 1e-9
TABLE_MAX_STEP  = 10e-9
TABLE_DRIFT     = 0.005
# digital settings change 1 ns after the clock edge, as the logic's do
CONTROL_DELAY   = 1e-9
CONTROL_EDGE    = 0.1e-9

# The clocked runs take each of these trims as the search does: the last
# three conversions at the trim held before it, then the sixteen forced
# conversions. A clocked period costs about 200 settled dwells, so the hold's
# shift is taken at three trims and interpolated between them.
CLOCKED_TRIMS   = (0, 16, 31)
CLOCKED_STEP    = "0.5n"
# Before the first trial the logic holds the first forced conversion through
# reset; before every other trial it has run three conversions past the sum.
FIRST_TRIAL     = TRIM_CODES // 2
FIRST_LEAD      = (0, 0, 0)
LATER_LEAD      = (0, 1, 2)
# A sample read one period off lies 30 uA or more from the settled value
CLOCKED_LIMIT   = 1.0

# rows of the jump block of the residue table
JUMP_POINTS     = 4
HIGH_D0, HIGH_D1, LOW_DM1, LOW_D0 = range(JUMP_POINTS)
TABLE_POINTS    = CAL_STEPS * FORCED_DIGITS + JUMP_POINTS

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# ----------------------------------------------------------------------------
# Simulation runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Setup:
    folder: Path
    header: Path
    netlist: Path
    vdd: float


def setup(folder, header, netlist) -> Setup:
    """Run folder and the corner's header and netlist, checked before any simulation."""
    folder, header, netlist = Path(folder), Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path} does not exist")
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"{header} sets no vdd parameter")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return Setup(folder.resolve(), header.resolve(), netlist.resolve(), float(match.group(1)))


def render(template, **values):
    """Deck text from a template in benches/blocks, with every placeholder filled."""
    path = BLOCKS / template
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    try:
        return Template(path.read_text()).substitute(values)
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: placeholder {error} is not filled") from None


def run_deck(run: Setup, name, text):
    """Simulate one deck in the run folder and return its analysis time; any fault in its log fails."""
    deck = run.folder / f"{name}.sp"
    deck.write_text(text)
    return cpu_seconds(run_ngspice(deck))


def pwl(points):
    return "\n+ ".join(f"{time * 1e9:.4f}n {value:.6g}" for time, value in points)


# ----------------------------------------------------------------------------
# Stage-1 residue table
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ResidueTable:
    residue: np.ndarray
    jumps: np.ndarray
    settled: np.ndarray = None

    def jump_high(self, trim):
        """Residue at +16 uA with d1 = 0 minus with d1 = +1."""
        return float(self.jumps[HIGH_D0, trim] - self.jumps[HIGH_D1, trim])

    def jump_low(self, trim):
        """Residue at -16 uA with d1 = -1 minus with d1 = 0."""
        return float(self.jumps[LOW_DM1, trim] - self.jumps[LOW_D0, trim])


def table_settings():
    """Digital settings and input level of each table point: the calibration points, then the jump points."""
    rows = []
    for point in range(CAL_STEPS * FORCED_DIGITS):
        rows.append(dict(cal_en=1, k0=(point >> 1) & 1, k1=(point >> 2) & 1, k2=(point >> 3) & 1, fen=1,
                         fhi=point & 1, a=0, b=1, level=0.0))
    for a, b, level in ((0, 1, 16.0), (1, 1, 16.0), (0, 0, -16.0), (0, 1, -16.0)):
        rows.append(dict(cal_en=0, k0=0, k1=0, k2=0, fen=0, fhi=0, a=a, b=b, level=level))
    return rows


def step_pwl(values, starts, scale):
    """PWL corners of a line that takes values[i] from starts[i] on, with CONTROL_EDGE edges."""
    points = [(0.0, values[0] * scale)]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points += [(starts[index], values[index - 1] * scale),
                       (starts[index] + CONTROL_EDGE, values[index] * scale)]
    return pwl(points)


def setting_lines(rows, starts, vdd):
    lines = {name: step_pwl([row[name] for row in rows], starts, vdd)
             for name in ("cal_en", "k0", "k1", "k2", "fen", "fhi", "a", "b")}
    lines["level"] = step_pwl([row["level"] for row in rows], starts, 1.0)
    return lines


def table_schedule():
    """Settings, trim and read flag of every dwell: point outer, trim inner.

    A new point starts with TABLE_LEAD unread dwells at trim 0, because the
    forced digit and the input level move the residue by up to 64 uA.
    """
    schedule = []
    for row in table_settings():
        schedule += [(row, 0, False)] * TABLE_LEAD
        schedule += [(row, trim, True) for trim in range(TRIM_CODES)]
    return schedule


def parse_residue_table(path, ends) -> ResidueTable:
    """Table and jumps from the settled record, read at the ends of the read dwells."""
    record = read_table(path, ["time", "residue_ua"])
    ends = np.asarray(ends, dtype=float)
    if ends.size != TABLE_POINTS * TRIM_CODES:
        raise MeasurementError(f"{ends.size} table reads, expected {TABLE_POINTS * TRIM_CODES}")
    settled = sample(record["time"], record["residue_ua"], ends - TABLE_READ)
    earlier = sample(record["time"], record["residue_ua"], ends - TABLE_DWELL / 2)
    drift = float(np.max(np.abs(settled - earlier)))
    if drift > TABLE_DRIFT:
        raise MeasurementError(f"{path}: the residue still moves by {drift:.4f} uA at the end of a dwell")

    grid = settled.reshape(TABLE_POINTS, TRIM_CODES)
    residue = grid[:CAL_STEPS * FORCED_DIGITS].reshape(CAL_STEPS, FORCED_DIGITS, TRIM_CODES)
    return ResidueTable(checked_residue(residue), grid[CAL_STEPS * FORCED_DIGITS:])


def simulate_residue_table(run: Setup):
    schedule = table_schedule()
    starts = TABLE_START + TABLE_DWELL * np.arange(len(schedule))
    lines = setting_lines([row for row, _, _ in schedule], starts, run.vdd)
    for bit in range(5):
        lines[f"t{bit}"] = step_pwl([(trim >> bit) & 1 for _, trim, _ in schedule], starts, run.vdd)
    stop = starts[-1] + TABLE_DWELL
    text = render("residue_table.sp", header=run.header, netlist=run.netlist, root=ROOT, step="1n",
                  stop=f"{stop * 1e9:.4f}n", max_step=f"{TABLE_MAX_STEP * 1e9:g}n", **lines)
    seconds = run_deck(run, "residue_table", text)
    ends = starts[[read for _, _, read in schedule]] + TABLE_DWELL
    return parse_residue_table(run.folder / "residue_table.data", ends), seconds


# ----------------------------------------------------------------------------
# Clocked residue table
# ----------------------------------------------------------------------------

def predecessor(trim):
    """Trim that the search holds just before it tries trim.

    A trial sets the bit below the one just decided, so the trim before it
    differs by its lowest set bit, up where the bit above was cleared and down
    where it was kept. The first trial, 16, follows reset at 16, and trim 0,
    never tried, follows 1.
    """
    if not 0 <= trim < TRIM_CODES:
        raise MeasurementError(f"trim {trim} lies outside 0..{TRIM_CODES - 1}")
    if trim == FIRST_TRIAL:
        return trim
    if trim == 0:
        return 1
    lowest = trim & -trim
    return trim - lowest if trim & (lowest << 1) else trim + lowest


def forced_point(point):
    """Settings of calibration point point = 2 k + forced digit."""
    return dict(cal_en=1, k0=(point >> 1) & 1, k1=(point >> 2) & 1, k2=(point >> 3) & 1, fen=1,
                fhi=point & 1, a=0, b=1, level=0.0)


def lead_points(trim):
    """Calibration points of the conversions just before the search tries trim."""
    return FIRST_LEAD if trim == FIRST_TRIAL else LATER_LEAD


def clocked_schedule():
    """Settings, trim and read flag of every clock period, trim outer, in the search's order within a trim."""
    schedule = []
    for trim in CLOCKED_TRIMS:
        schedule += [(forced_point(point), predecessor(trim), False) for point in lead_points(trim)]
        schedule += [(forced_point(point), trim, True) for point in range(CAL_STEPS * FORCED_DIGITS)]
    return schedule


def parse_clocked_table(path, periods, vdd):
    """Residue [k, forced digit, clocked trim] that stage 2 holds at the end of each read period.

    periods are the start times of the read periods' clock edges. Stage 2
    samples when ph2 falls near the end of the period, and the current is read
    SAMPLE_LEAD before that, as the back end's record is.
    """
    record = read_table(path, ["time", "v(ph2)", "residue_ua"])
    periods = np.asarray(periods, dtype=float)
    expected = CAL_STEPS * FORCED_DIGITS * len(CLOCKED_TRIMS)
    if periods.size != expected:
        raise MeasurementError(f"{periods.size} clocked reads, expected {expected}")
    falls = crossings(record["time"], record["v(ph2)"], vdd / 2, False)
    reads = []
    for start in periods:
        held = falls[(falls > start + 0.75 * PERIOD) & (falls < start + 1.25 * PERIOD)]
        if held.size != 1:
            raise MeasurementError(f"{path}: {held.size} ph2 falls at the end of the period from {start * 1e9:.1f} ns")
        reads.append(held[0] - SAMPLE_LEAD)
    values = sample(record["time"], record["residue_ua"], np.array(reads))
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: a clocked residue is not a number")
    grid = values.reshape(len(CLOCKED_TRIMS), CAL_STEPS, FORCED_DIGITS)
    return np.transpose(grid, (1, 2, 0))


def simulate_clocked_table(run: Setup):
    """Clocked residue [k, forced digit, clocked trim] and the run's analysis time."""
    schedule = clocked_schedule()
    edges = CLOCK_START + PERIOD * np.arange(len(schedule))
    starts = edges + CONTROL_DELAY
    lines = setting_lines([row for row, _, _ in schedule], starts, run.vdd)
    for bit in range(5):
        lines[f"t{bit}"] = step_pwl([(trim >> bit) & 1 for _, trim, _ in schedule], starts, run.vdd)
    lines.pop("level")
    stop = edges[-1] + PERIOD + 0.5 * PERIOD
    text = render("residue_clocked.sp", header=run.header, netlist=run.netlist, root=ROOT,
                  clock_start=f"{CLOCK_START * 1e9:g}n", step=CLOCKED_STEP, stop=f"{stop * 1e9:.4f}n", **lines)
    seconds = run_deck(run, "residue_clocked", text)
    periods = edges[[read for _, _, read in schedule]]
    return parse_clocked_table(run.folder / "residue_clocked.data", periods, run.vdd), seconds


def held_residue(settled, clocked):
    """Settled table [k, forced digit, trim] moved by the hold's shift, interpolated over trim.

    clocked holds the residue at CLOCKED_TRIMS. The shift is the clocked less
    the settled value at those trims, linear in trim between them.
    """
    settled = checked_residue(settled)
    clocked = np.asarray(clocked, dtype=float)
    if clocked.shape != (CAL_STEPS, FORCED_DIGITS, len(CLOCKED_TRIMS)) or not np.all(np.isfinite(clocked)):
        raise MeasurementError(f"the clocked table has shape {clocked.shape} or a value that is not a number")
    shift = clocked - settled[:, :, list(CLOCKED_TRIMS)]
    worst = float(np.max(np.abs(shift)))
    if worst > CLOCKED_LIMIT:
        raise MeasurementError(f"the clocked table departs from the settled one by {worst:.3f} uA")
    trims = np.arange(TRIM_CODES)
    moved = np.empty_like(settled)
    for k in range(CAL_STEPS):
        for digit in range(FORCED_DIGITS):
            moved[k, digit] = settled[k, digit] + np.interp(trims, CLOCKED_TRIMS, shift[k, digit])
    return checked_residue(moved)


def residue_tables(run: Setup):
    """Residue of the forced points as stage 2 holds it, with the settled table's jumps and residues beside it."""
    settled, settled_seconds = simulate_residue_table(run)
    clocked, clocked_seconds = simulate_clocked_table(run)
    residue = held_residue(settled.residue, clocked)
    return ResidueTable(residue, settled.jumps, settled.residue), settled_seconds + clocked_seconds


# ----------------------------------------------------------------------------
# Back-end record
# ----------------------------------------------------------------------------

RECORD_COLUMNS = ["time", "v(clkl)", "v(ph2)", "input_ua", "v(s2a)", "v(s2b)", "v(s3a)", "v(s3b)", "v(s4a)",
                  "v(s4b)", "v(f1)", "v(f2)", "v(f3)"]


def crossings(time, signal, threshold, rising):
    above = signal > threshold
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def levels_at(time, signal, instants, vdd):
    values = sample(time, signal, instants)
    if np.any((values > 0.25 * vdd) & (values < 0.75 * vdd)):
        raise MeasurementError("a comparator output lies between the rails when the logic would read it")
    return values > vdd / 2


def digit(above_high, above_low):
    """The logic's digit plus one: 2 above the upper threshold, 1 between, 0 below."""
    return np.where(above_high, 2, np.where(above_low, 1, 0))


def decode_backend(table, vdd):
    """Stage-2 input current and back-end code of every complete sample.

    Stage 2 samples when ph2 falls, just after a rising edge of the logic
    clock. Its digits are read as the logic reads them: stage 2 on the next
    falling edge, stage 3 on the rising edge after, stage 4 on the falling edge
    after that and the flash one rising edge later.
    """
    time = table["time"]
    rising = crossings(time, table["v(clkl)"], vdd / 2, True)
    falling = crossings(time, table["v(clkl)"], vdd / 2, False)
    samples = crossings(time, table["v(ph2)"], vdd / 2, False)

    currents, codes = [], []
    for edge in rising:
        after = falling[falling > edge]
        later = rising[rising > edge]
        held = samples[(samples > edge - 0.25 * PERIOD) & (samples < edge + 0.25 * PERIOD)]
        if after.size < 2 or later.size < 2 or held.size != 1:
            continue
        at = lambda name, instant: levels_at(time, table[name], [instant], vdd)[0]
        d2 = digit(at("v(s2a)", after[0]), at("v(s2b)", after[0]))
        d3 = digit(at("v(s3a)", later[0]), at("v(s3b)", later[0]))
        d4 = digit(at("v(s4a)", after[1]), at("v(s4b)", after[1]))
        flash = sum(int(at(name, later[1])) for name in ("v(f1)", "v(f2)", "v(f3)"))
        currents.append(sample(time, table["input_ua"], held - SAMPLE_LEAD)[0])
        codes.append(int(8 * d2 + 4 * d3 + 2 * d4 + flash))

    return np.array(currents), np.array(codes, dtype=int)


def staircase(levels):
    """Level of the back-end input, as (time, uA) corners, and the stop time."""
    levels = list(levels)
    if not levels:
        raise MeasurementError("no back-end levels to simulate")
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        change = CLOCK_START + (FLUSH_PERIODS + index - 1) * PERIOD + LEVEL_DELAY
        points += [(change, levels[index - 1]), (change + LEVEL_EDGE, levels[index])]
    stop = CLOCK_START + (FLUSH_PERIODS + len(levels) + 1) * PERIOD + 0.5 * PERIOD + TAIL
    return points, stop


def simulate_backend(run: Setup, name, levels):
    """Stage-2 input current and back-end code at each level, in order."""
    points, stop = staircase(levels)
    text = render("backend.sp", header=run.header, netlist=run.netlist, root=ROOT,
                  clock_start=f"{CLOCK_START * 1e9:g}n", levels=pwl(points), step=TIME_STEP,
                  stop=f"{stop * 1e9:.4f}n", record=f"{name}.data")
    seconds = run_deck(run, name, text)
    table = read_table(run.folder / f"{name}.data", RECORD_COLUMNS)
    currents, codes = decode_backend(table, run.vdd)
    if currents.size != FLUSH_PERIODS + len(levels):
        raise MeasurementError(f"{name}: {currents.size} complete samples, expected {FLUSH_PERIODS + len(levels)}")
    currents, codes = currents[FLUSH_PERIODS:], codes[FLUSH_PERIODS:]
    if np.max(np.abs(currents - np.asarray(levels))) > LEVEL_SLACK:
        raise MeasurementError(f"{name}: the stage-2 input does not follow the staircase")
    return currents, codes, seconds


# ----------------------------------------------------------------------------
# Back-end transfer
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    low: float
    high: float
    code: int
    transitions: tuple

    def holds(self, x2):
        return self.low <= x2 <= self.high

    def code_at(self, x2):
        # a current exactly on a transition gives the lower code, as in the replay
        return self.code + sum(1 for _, current in self.transitions if current < x2)


@dataclass(frozen=True)
class Backend:
    windows: tuple

    @property
    def transitions(self):
        return dict(pair for window in self.windows for pair in window.transitions)

    def transition(self, index):
        found = self.transitions
        if index not in found:
            raise MeasurementError(f"back-end transition {index} was not measured")
        return found[index]

    @property
    def first(self):
        return self.transition(FIRST)

    @property
    def last(self):
        return self.transition(LAST)

    @property
    def span(self):
        """Full scale seen from the stage-2 input: last minus first transition, times 32/30."""
        return (self.last - self.first) * BACKEND_CODES / (LAST - FIRST)

    def code(self, x2):
        """Back-end code at a stage-2 input current, only inside a measured window."""
        for window in self.windows:
            if window.holds(x2):
                return window.code_at(x2)
        raise MeasurementError(f"{x2:.3f} uA lies outside every measured back-end window")


def window_from_points(currents, codes, resolution):
    """Window and its transitions from the (current, code) points of one region."""
    currents = np.asarray(currents, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if currents.size < 2:
        raise MeasurementError("a back-end window needs at least two points")
    order = np.argsort(currents, kind="stable")
    currents, codes = currents[order], codes[order]
    low_code, high_code = int(codes[0]), int(codes[-1])
    if np.any(codes < low_code) or np.any(codes > high_code):
        raise MeasurementError(f"back-end codes from {currents[0]:.2f} to {currents[-1]:.2f} uA are not monotonic")

    transitions = []
    for index in range(low_code + 1, high_code + 1):
        below = currents[codes < index].max()
        above = currents[codes >= index].min()
        if above - below > resolution:
            raise MeasurementError(f"back-end transition {index} is bracketed only to {above - below:.3f} uA")
        if below - above > OVERLAP_LIMIT:
            raise MeasurementError(f"back-end transition {index} is blurred over {below - above:.3f} uA")
        transitions.append((index, float(0.5 * (below + above))))
    return Window(float(currents[0]), float(currents[-1]), low_code, tuple(transitions))


def coarse_levels(low, high):
    """Levels every COARSE_STEP, half a step off the integers, covering low to high with margin."""
    start = np.floor(low - WINDOW_MARGIN - 0.5) + 0.5
    count = int(np.ceil((high + WINDOW_MARGIN - start) / COARSE_STEP)) + 1
    return list(start + COARSE_STEP * np.arange(count))


def refined_levels(levels, codes, count):
    """count levels spread evenly inside each step between neighbours of different code."""
    order = np.argsort(levels, kind="stable")
    levels, codes = np.asarray(levels, dtype=float)[order], np.asarray(codes)[order]
    refined = []
    for index in range(levels.size - 1):
        if codes[index] != codes[index + 1]:
            step = (levels[index + 1] - levels[index]) / (count + 1)
            refined += [levels[index] + step * (point + 1) for point in range(count)]
    return refined


def bracket_span(levels, currents, low, high):
    """Levels of the points nearest low from below and nearest high from above, by measured current.

    A forced window needs its transitions resolved only between the lowest and
    highest residue that the replay looks up; beyond the points that bracket
    those residues a transition changes no code that is read.
    """
    levels, currents = np.asarray(levels, dtype=float), np.asarray(currents, dtype=float)
    below, above = currents <= low, currents >= high
    if not below.any() or not above.any():
        raise MeasurementError(f"the levels do not reach from {low:.3f} to {high:.3f} uA")
    return float(levels[below][np.argmax(currents[below])]), float(levels[above][np.argmin(currents[above])])


def transition_span(levels, currents, codes, index):
    """Levels of the points on either side of back-end transition index, by measured current."""
    levels, currents, codes = (np.asarray(levels, dtype=float), np.asarray(currents, dtype=float),
                               np.asarray(codes, dtype=int))
    under, over = codes < index, codes >= index
    if not under.any() or not over.any():
        raise MeasurementError(f"back-end transition {index} lies outside the levels from "
                               f"{levels.min():.1f} to {levels.max():.1f} uA")
    low = float(levels[under][np.argmax(currents[under])])
    high = float(levels[over][np.argmin(currents[over])])
    return min(low, high), max(low, high)


def inside(region, span):
    """The (levels, currents, codes) of a region whose level lies inside span."""
    keep = [number for number, level in enumerate(region[0]) if span[0] <= level <= span[1]]
    return tuple([values[number] for number in keep] for values in region)


def interleave(first, second):
    """Alternate two lists, repeating the shorter one, so that the input swings as in calibration."""
    if not first or not second:
        return list(first) + list(second)
    length = max(len(first), len(second))
    merged = []
    for index in range(length):
        merged += [first[index % len(first)], second[index % len(second)]]
    return merged


def measure_backend(run: Setup, residue, ends=True):
    """Back-end windows around the forced calibration points and, with ends, at both ends of the range.

    A coarse pass finds the step of each window that holds a transition, and
    each later pass splits every such step again. Points alternate between
    the windows below and above zero, as the calibration's forced conversions
    do. The replay reads only the windows around the forced points, and only
    their part between the points that bracket the forced residues is refined;
    of the end windows, which give the span, only the steps that hold the
    first and the last transition are.
    """
    table = checked_residue(residue)
    regions = [(float(table[:, 1, :].min()), float(table[:, 1, :].max())),
               (float(table[:, 0, :].min()), float(table[:, 0, :].max()))]
    levels = [coarse_levels(*region) for region in regions]
    refine = [REFINE_POINTS, REFINE_POINTS]
    if ends:
        levels += [list(np.arange(low, high + 0.5 * END_STEP, END_STEP)) for low, high in END_WINDOWS]
        refine += [END_REFINE, END_REFINE]
    found = [([], [], []) for _ in levels]
    spans = None
    seconds = 0.0

    for number, name in enumerate(PASSES):
        if number:
            if spans is None:
                spans = [bracket_span(*found[0][:2], *regions[0]), bracket_span(*found[1][:2], *regions[1])]
                if ends:
                    spans += [transition_span(*found[2], FIRST), transition_span(*found[3], LAST)]
            levels = [refined_levels(*inside(region, span)[::2], count)
                      for region, span, count in zip(found, spans, refine)]
        pairs = [[(region, level) for level in region_levels] for region, region_levels in enumerate(levels)]
        sequence = interleave(pairs[0], pairs[1])
        if ends:
            sequence += interleave(pairs[2], pairs[3])
        currents, codes, pass_seconds = simulate_backend(run, name, [level for _, level in sequence])
        seconds += pass_seconds
        for (region, level), current, code in zip(sequence, currents, codes):
            found[region][0].append(level)
            found[region][1].append(current)
            found[region][2].append(code)

    windows = tuple(window_from_points(*inside(region, span)[1:], RESOLUTION) for region, span in zip(found, spans))
    if not ends:
        return Backend(windows), seconds
    low_end, high_end = windows[2], windows[3]
    if low_end.code != 0 or not low_end.transitions:
        raise MeasurementError(f"the first back-end transition lies outside {END_WINDOWS[0]} uA")
    if high_end.code_at(high_end.high) != LAST or not high_end.transitions:
        raise MeasurementError(f"the last back-end transition lies outside {END_WINDOWS[1]} uA")
    return Backend(windows), seconds


# ----------------------------------------------------------------------------
# Search replayed on the back end
# ----------------------------------------------------------------------------

def search_levels(residue, trial):
    """Back-end levels of one bit, in the converter's order: its lead at the trim before, then the 16 forced points."""
    table = checked_residue(residue)
    before = predecessor(trial)
    lead = [table[point >> 1, point & 1, before] for point in lead_points(trial)]
    return lead + [table[point >> 1, point & 1, trial] for point in range(CAL_STEPS * FORCED_DIGITS)]


def bit_sum(codes):
    """Sum over k of the d1 = 0 code less the d1 = +1 code, from the 16 codes of one bit in conversion order."""
    codes = np.asarray(codes, dtype=int)
    if codes.shape != (CAL_STEPS * FORCED_DIGITS,):
        raise MeasurementError(f"{codes.size} forced codes for a bit, expected {CAL_STEPS * FORCED_DIGITS}")
    return int(codes[0::2].sum() - codes[1::2].sum())


def replay_search(run: Setup, residue):
    """Trim search replayed bit by bit, each bit's forced residues run through the back end in order.

    The back end's transitions move by up to about 0.1 uA with the levels
    simulated before them, so each bit is a run of its own that presents the
    forced residues in the order and after the lead that the converter gives
    them. Returns the prediction, each bit's 16 codes and the analysis time.
    """
    forced, seconds = [], []

    def run_bit(trial):
        levels = search_levels(residue, trial)
        bit = (trial & -trial).bit_length() - 1
        _, codes, run_seconds = simulate_backend(run, f"search_bit{bit}", levels)
        codes = np.asarray(codes[len(levels) - CAL_STEPS * FORCED_DIGITS:], dtype=int)
        forced.append(codes)
        seconds.append(run_seconds)
        return bit_sum(codes)

    return search_trim(run_bit), tuple(forced), float(sum(seconds))


# ----------------------------------------------------------------------------
# Predicted trim
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Prediction:
    trim: int
    trials: tuple
    sums: tuple
    forced: tuple
    table: ResidueTable
    backend: Backend
    cpu_seconds: float


def predict(folder, header, netlist, ends=True) -> Prediction:
    """Trim code that the start-up calibration settles to, from block simulations at one corner.

    folder is the corner's run folder, and header and netlist are the files that
    signoff gives a command bench (models, seed, temperature, vdd; the cells).
    The back end's windows give its transitions, and its span with ends; the
    trim comes from the search replayed on the back end.
    """
    run = setup(folder, header, netlist)
    table, table_seconds = residue_tables(run)
    backend, backend_seconds = measure_backend(run, table.residue, ends)
    replay, forced, search_seconds = replay_search(run, table.residue)
    return Prediction(replay.trim, replay.trials, replay.sums, forced, table, backend,
                      table_seconds + backend_seconds + search_seconds)


def predict_in_run(folder, ends=True) -> Prediction:
    """predict() in folder/prediction with the header and cells that signoff gives a command bench."""
    unset = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if unset:
        raise MeasurementError(f"{' and '.join(unset)} not set, so the trim can't be predicted")
    return predict(Path(folder) / "prediction", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ends)


def jump_error_pct(jumps, half_span):
    """Worst stage-1 jump error against half the back-end span, in percent."""
    jumps = np.asarray(jumps, dtype=float)
    if jumps.size == 0 or not np.all(np.isfinite(jumps)):
        raise MeasurementError("no finite stage-1 jumps to judge")
    if not np.isfinite(half_span) or half_span <= 0:
        raise MeasurementError(f"half the back-end span, {half_span} uA, is not a positive current")
    return float(np.max(100 * np.abs(jumps - half_span) / half_span))
