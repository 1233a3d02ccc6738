# ============================================================================
# decomposition.py: the mismatch terms of each stage and of the flash, one draw
# ============================================================================
#
# Two block decks run four stages and the flash side by side, each from its
# own cells, each instance its own draw, all tracking throughout (phi high):
#
#   decomposition_static.sp       digits forced, one level every 30 ns: copy
#                                 gains, offsets, residue gains, DAC units
#   decomposition_comparators.sp  latch clocked as in the converter, one level
#                                 a period: a coarse pass at 2 uA and a fine
#                                 one at 0.125 uA around each threshold
#
# The fits turn the reads of one draw into the terms of the mismatch budget
# (architecture, section 11):
#
#   copy gains      cp, cn     held copy against its own side's input, from
#                              4 uA steps of one side at a time
#   S/H offset      Os         input at which the held difference is zero
#   residue gains   Gp, Gn     r = Gp hp - Gn hn + c over the same steps
#   residue line    r = G h + R0 - J+ [d = +1] + J- [d = -1]
#                   (h the held difference, r the residue difference)
#   DAC units       A/B = J+ / J-, and their part of R0, G (A - B) = (J+ - J-) / 2
#   mirror offset   R0 less the DAC part: Gp - Gn at the mirror's bias and the
#                   common-mode return, at the next stage's input
#   stage offset    Os + R0 / (G c), the whole stage referred to its input
#   comparators     held difference at which each decision changes, less its
#                   nominal +/-16 uA (stages) or -32, 0, +32 uA (flash)

import re
from dataclasses import dataclass

import numpy as np

from rawcurrent.linearity import MeasurementError, read_table, sample
from rawcurrent.model_fit import FLASH_BAND, STAGE_BAND, Residue, fit_residue, step_line, threshold
from rawcurrent.prediction import Setup, pwl, render, run_deck

STAGES        = (1, 2, 3, 4)
FLASH         = 5
STEP_UA       = 4.0
LINE_LEVELS   = (-12.0, -8.0, -4.0, 4.0, 8.0, 12.0)
JUMP_LEVELS   = (-2.0, 0.0, 2.0)
STAGE_NOMINAL = 16.0
FLASH_NOMINAL = (-32.0, 0.0, 32.0)
COARSE_STEP   = 2.0
STAGE_SWEEP   = 46.0
FLASH_SWEEP   = 62.0
FINE_STEP     = 0.125
FINE_HALF     = 1.25
LOGIC_HIGH    = 0.5
DIGIT_BAND    = (0.25, 0.75)
GAIN_RANGE    = (0.5, 1.5)

# static deck: the supply and bias settle for 1.5 us (the bias lines take about
# 0.5 us to start and drift by 1 uA for 0.5 us more), then one level every 30 ns,
# read 1 ns before the next
STATIC_START  = 1500e-9
DWELL         = 30e-9
STATIC_READ   = 29e-9
EDGE          = 1e-9
# comparator deck: periods of 50 ns from 100 ns, 16 of them to settle; a
# level is set 0.5 ns into its period, read at 24 ns, the latch rises at
# 25.5 ns and its decision is read at 48 ns
PERIOD        = 50e-9
FIRST_PERIOD  = 16
LEVEL_AT      = 0.5e-9
INPUT_AT      = 24e-9
DECISION_AT   = 48e-9


# ----------------------------------------------------------------------------
# Static deck: (p, n, digit, group) a level
# ----------------------------------------------------------------------------

def static_points():
    points = [(0.0, 0.0, 0, "settle"), (0.0, 0.0, 0, "zero")]
    points += [(STEP_UA, 0.0, 0, "p_plus"), (-STEP_UA, 0.0, 0, "p_minus"),
               (0.0, STEP_UA, 0, "n_plus"), (0.0, -STEP_UA, 0, "n_minus"), (0.0, 0.0, 0, "zero")]
    points += [(level / 2, -level / 2, 0, "line") for level in LINE_LEVELS]
    points += [(level / 2, -level / 2, digit, "line") for level in JUMP_LEVELS for digit in (0, 1, -1)]
    return points


def static_keys(group):
    """Record column of each value of one group in the static deck."""
    names = {"in_p": f"in{group}p", "in_n": f"in{group}n", "held_p": f"held{group}p", "held_n": f"held{group}n"}
    if group != FLASH:
        names.update({"res_p": f"res{group}p", "res_n": f"res{group}n"})
    return names


def current_lets(group, level):
    """Vectors of one group's inputs and held copies in uA, its level sources on nodes level p and n."""
    if group == FLASH:
        inputs, held = ("i5p", "i5n"), ("i(V5p)", "i(V5n)")
    else:
        inputs, held = (f"x{group}.inp", f"x{group}.inn"), (f"i(v.x{group}.vheldp)", f"i(v.x{group}.vheldn)")
    return [f"let in{group}p = v({level}p) - v({inputs[0]})", f"let in{group}n = v({level}n) - v({inputs[1]})",
            f"let held{group}p = 1e6 * {held[0]}", f"let held{group}n = 1e6 * {held[1]}"]


def static_lets(group):
    if group == FLASH:
        return current_lets(group, "l1")
    return current_lets(group, "l1") + [f"let res{group}p = 1e6 * i(v.x{group}.vresp)",
                                        f"let res{group}n = 1e6 * i(v.x{group}.vresn)"]


def static_saves(group):
    if group == FLASH:
        return ["v(i5p)", "v(i5n)", "i(V5p)", "i(V5n)"]
    x = f"x{group}"
    return [f"v({x}.inp)", f"v({x}.inn)", f"i(v.{x}.vheldp)", f"i(v.{x}.vheldn)",
            f"i(v.{x}.vresp)", f"i(v.{x}.vresn)"]


def static_deck(run: Setup, points, record):
    starts = [STATIC_START + index * DWELL for index in range(len(points))]
    digit_a = step_line([float(point[2] == 1) for point in points], starts, run.vdd)
    digit_b = step_line([float(point[2] != -1) for point in points], starts, run.vdd)
    groups = (*STAGES, FLASH)
    return render("decomposition_static.sp", header=run.header, netlist=run.netlist, record=record,
                  levels_p=pwl(step_line([point[0] for point in points], starts)),
                  levels_n=pwl(step_line([point[1] for point in points], starts)),
                  digit_a=pwl(digit_a), digit_b=pwl(digit_b),
                  saves=" ".join(["v(l1p)", "v(l1n)", *(name for group in groups for name in static_saves(group))]),
                  lets="\n".join(line for group in groups for line in static_lets(group)),
                  columns=" ".join(name for group in groups for name in static_keys(group).values()),
                  stop=f"{(starts[-1] + DWELL) * 1e9:.4f}n")


def read_static(path, points):
    """Each group's values at the end of every level, with the level's group and digit."""
    groups = (*STAGES, FLASH)
    table = read_table(path, ["time", *(name for group in groups for name in static_keys(group).values())])
    reads = np.array([STATIC_START + index * DWELL + STATIC_READ for index in range(len(points))])
    result = {}
    for group in groups:
        values = {"group": np.array([point[3] for point in points]),
                  "digit": np.array([point[2] for point in points])}
        for key, name in static_keys(group).items():
            values[key] = sample(table["time"], table[name], reads)
        result[group] = values
    return result


# ----------------------------------------------------------------------------
# Comparator deck: a list of (p, n) a period for each group
# ----------------------------------------------------------------------------

def span(centre, half, step):
    count = int(round(2 * half / step)) + 1
    return [float(value) for value in np.linspace(centre - half, centre + half, count)]


def differential(levels):
    return [(level / 2, -level / 2) for level in levels]


def coarse_levels():
    groups = {stage: differential(span(0.0, STAGE_SWEEP, COARSE_STEP)) for stage in STAGES}
    groups[FLASH] = differential(span(0.0, FLASH_SWEEP, COARSE_STEP))
    return groups


def fine_levels(centres):
    """Fine windows around the coarse crossing of each comparator (group -> list of input levels)."""
    return {group: differential([level for centre in values for level in span(centre, FINE_HALF, FINE_STEP)])
            for group, values in centres.items()}


def padded(groups):
    """Every group's levels, padded with zero input to one length."""
    length = max(len(levels) for levels in groups.values())
    return {group: levels + [(0.0, 0.0)] * (length - len(levels)) for group, levels in groups.items()}


def comparator_keys(group):
    names = {"in_p": f"in{group}p", "in_n": f"in{group}n", "held_p": f"held{group}p", "held_n": f"held{group}n"}
    if group == FLASH:
        names.update({"f1": "v(f1)", "f2": "v(f2)", "f3": "v(f3)"})
    else:
        names.update({"a": f"v(a{group})", "b": f"v(b{group})"})
    return names


def comparator_lets(group):
    return current_lets(group, f"l{group}")


def comparator_saves(group):
    if group == FLASH:
        return ["v(l5p)", "v(l5n)", "v(i5p)", "v(i5n)", "i(V5p)", "i(V5n)", "v(f1)", "v(f2)", "v(f3)"]
    x = f"x{group}"
    return [f"v(l{group}p)", f"v(l{group}n)", f"v({x}.inp)", f"v({x}.inn)", f"i(v.{x}.vheldp)",
            f"i(v.{x}.vheldn)", f"v(a{group})", f"v(b{group})"]


def period_start(index):
    return 100e-9 + (FIRST_PERIOD + index) * PERIOD


def comparator_deck(run: Setup, groups, record):
    count = len(next(iter(groups.values())))
    starts = [period_start(index) + LEVEL_AT for index in range(count)]
    values = {"header": run.header, "netlist": run.netlist, "record": record,
              "stop": f"{(period_start(count - 1) + DECISION_AT + 1e-9) * 1e9:.4f}n"}
    order = sorted(groups)
    for group in order:
        values[f"levels_{group}p"] = pwl(step_line([level[0] for level in groups[group]], starts))
        values[f"levels_{group}n"] = pwl(step_line([level[1] for level in groups[group]], starts))
    values["saves"] = " ".join(name for group in order for name in comparator_saves(group))
    values["lets"] = "\n".join(line for group in order for line in comparator_lets(group))
    values["columns"] = " ".join(name for group in order for name in comparator_keys(group).values())
    return render("decomposition_comparators.sp", **values)


def read_comparators(path, groups, vdd):
    """Each group's inputs and held copies before the latch rises, and its decisions before it falls."""
    table = read_table(path, ["time", *(name for group in sorted(groups) for name in comparator_keys(group).values())])
    count = len(next(iter(groups.values())))
    before = np.array([period_start(index) + INPUT_AT for index in range(count)])
    decided = np.array([period_start(index) + DECISION_AT for index in range(count)])
    result = {}
    for group in groups:
        values = {}
        for key, name in comparator_keys(group).items():
            if not name.startswith("v("):
                values[key] = sample(table["time"], table[name], before)
                continue
            column = sample(table["time"], table[name], decided)
            low, high = DIGIT_BAND
            if np.any((column > low * vdd) & (column < high * vdd)):
                raise MeasurementError(f"{path}: {name} lies between the rails when it is read")
            values[key] = column > LOGIC_HIGH * vdd
        result[group] = values
    return result


def decisions(group):
    return ("f1", "f2", "f3") if group == FLASH else ("a", "b")


def crossings(values, group, band):
    """Input difference at which each comparator of a group changes its decision."""
    inputs = values["in_p"] - values["in_n"]
    return [threshold(inputs, values[name], f"group {group} comparator {name}", band) for name in decisions(group)]


def held_thresholds(values, group, band):
    """Held difference at which each comparator of a group changes its decision."""
    held = values["held_p"] - values["held_n"]
    return [threshold(held, values[name], f"group {group} comparator {name}", band) for name in decisions(group)]


def pick(values, group):
    keep = values["group"] == group
    if not keep.any():
        raise MeasurementError(f"no points in group {group}")
    return {name: column[keep] for name, column in values.items()}


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def copy_gains(values, name):
    """Held copy of each side against its own input, over the single-side steps."""
    gains = []
    for side in ("p", "n"):
        plus, minus = pick(values, f"{side}_plus"), pick(values, f"{side}_minus")
        step = float(np.mean(plus[f"in_{side}"]) - np.mean(minus[f"in_{side}"]))
        if abs(step) < STEP_UA:
            raise MeasurementError(f"{name}: the {side} input moves by {step:.3f} uA, not {2 * STEP_UA:g}")
        gain = float(np.mean(plus[f"held_{side}"]) - np.mean(minus[f"held_{side}"])) / step
        if not GAIN_RANGE[0] < gain < GAIN_RANGE[1]:
            raise MeasurementError(f"{name}: copy gain {side} {gain:.4f} is not near 1")
        gains.append(gain)
    return tuple(gains)


def sh_offset(values, gain):
    """Input difference at which the held difference is zero, with the sign of an added input."""
    zero = pick(values, "zero")
    held = np.mean(zero["held_p"] - zero["held_n"])
    inputs = np.mean(zero["in_p"] - zero["in_n"])
    return float(held / gain - inputs)


def side_gains(values, name):
    """Gp and Gn from r = Gp hp - Gn hn + c over the zero and single-side points."""
    rows = np.concatenate([np.nonzero(values["group"] == group)[0]
                           for group in ("zero", "p_plus", "p_minus", "n_plus", "n_minus")])
    design = np.column_stack([values["held_p"][rows], -values["held_n"][rows], np.ones(rows.size)])
    residue = values["res_p"][rows] - values["res_n"][rows]
    solution, _, rank, _ = np.linalg.lstsq(design, residue, rcond=None)
    if rank < 3:
        raise MeasurementError(f"{name}: the single-side steps do not separate Gp and Gn")
    return float(solution[0]), float(solution[1])


@dataclass(frozen=True)
class StageTerms:
    copy_gain_p: float
    copy_gain_n: float
    sh_offset_ua: float
    residue_gain_p: float
    residue_gain_n: float
    line: Residue
    comparator_high_ua: float
    comparator_low_ua: float

    @property
    def copy_gain(self):
        return 0.5 * (self.copy_gain_p + self.copy_gain_n)

    @property
    def residue_gain(self):
        return 0.5 * (self.residue_gain_p + self.residue_gain_n)

    @property
    def dac_ratio_pct(self):
        return 100.0 * (self.line.jump_high / self.line.jump_low - 1.0)

    @property
    def dac_offset_ua(self):
        return 0.5 * (self.line.jump_high - self.line.jump_low)

    @property
    def mirror_offset_ua(self):
        return self.line.offset - self.dac_offset_ua

    @property
    def stage_offset_ua(self):
        return self.sh_offset_ua + self.line.offset / (self.line.gain * self.copy_gain)

    def figures(self, stage):
        return {f"stage{stage}.copy_gain_p": self.copy_gain_p,
                f"stage{stage}.copy_gain_n": self.copy_gain_n,
                f"stage{stage}.sh_offset_ua": self.sh_offset_ua,
                f"stage{stage}.residue_gain_p": self.residue_gain_p,
                f"stage{stage}.residue_gain_n": self.residue_gain_n,
                f"stage{stage}.residue_gain": self.residue_gain,
                f"stage{stage}.residue_line_gain": self.line.gain,
                f"stage{stage}.residue_offset_ua": self.line.offset,
                f"stage{stage}.dac_offset_ua": self.dac_offset_ua,
                f"stage{stage}.mirror_offset_ua": self.mirror_offset_ua,
                f"stage{stage}.dac_ratio_pct": self.dac_ratio_pct,
                f"stage{stage}.stage_offset_ua": self.stage_offset_ua,
                f"stage{stage}.comparator_high_ua": self.comparator_high_ua,
                f"stage{stage}.comparator_low_ua": self.comparator_low_ua}


def fit_stage(static, fine, stage):
    """Terms of one stage from its static reads and its fine comparator reads."""
    name = f"stage {stage}"
    gain_p, gain_n = copy_gains(static, name)
    offset = sh_offset(static, 0.5 * (gain_p + gain_n))
    residue_p, residue_n = side_gains(static, name)
    line_points = pick(static, "line")
    line = fit_residue(line_points["held_p"] - line_points["held_n"], line_points["digit"],
                       line_points["res_p"] - line_points["res_n"], name)
    high, low = held_thresholds(fine, stage, STAGE_BAND)
    return StageTerms(gain_p, gain_n, offset, residue_p, residue_n, line, high - STAGE_NOMINAL, low + STAGE_NOMINAL)


@dataclass(frozen=True)
class FlashTerms:
    copy_gain_p: float
    copy_gain_n: float
    sh_offset_ua: float
    comparators_ua: tuple

    def figures(self):
        figures = {"flash.copy_gain_p": self.copy_gain_p, "flash.copy_gain_n": self.copy_gain_n,
                   "flash.sh_offset_ua": self.sh_offset_ua}
        for number, value in enumerate(self.comparators_ua, start=1):
            figures[f"flash.comparator{number}_ua"] = value
        return figures


def fit_flash(static, fine):
    gain_p, gain_n = copy_gains(static, "flash")
    offset = sh_offset(static, 0.5 * (gain_p + gain_n))
    held = held_thresholds(fine, FLASH, FLASH_BAND)
    return FlashTerms(gain_p, gain_n, offset, tuple(value - nominal for value, nominal in zip(held, FLASH_NOMINAL)))


def simulate(run: Setup):
    """One draw: the static deck, the coarse and fine comparator decks, and every term, with the analysis time."""
    points = static_points()
    seconds = run_deck(run, "decomposition_static", static_deck(run, points, "static.data"))
    static = read_static(run.folder / "static.data", points)

    coarse_groups = padded(coarse_levels())
    seconds += run_deck(run, "decomposition_coarse", comparator_deck(run, coarse_groups, "coarse.data"))
    coarse = read_comparators(run.folder / "coarse.data", coarse_groups, run.vdd)
    centres = {group: crossings(values, group, FLASH_BAND if group == FLASH else STAGE_BAND)
               for group, values in coarse.items()}

    fine_groups = padded(fine_levels(centres))
    seconds += run_deck(run, "decomposition_fine", comparator_deck(run, fine_groups, "fine.data"))
    fine = read_comparators(run.folder / "fine.data", fine_groups, run.vdd)

    figures = {}
    for stage in STAGES:
        figures.update(fit_stage(static[stage], fine[stage], stage).figures(stage))
    figures.update(fit_flash(static[FLASH], fine[FLASH]).figures())
    return figures, seconds


# ----------------------------------------------------------------------------
# Over the draws: each term's spread against the budget of the mismatch section
# ----------------------------------------------------------------------------

FIGURE_LINE = r"^\s*([a-z0-9_]+\.[a-z0-9_]+)\s*=\s*(\S+)\s*$"


@dataclass(frozen=True)
class Budget:
    """A term's budgeted standard deviation, relative to its mean (percent) or absolute (uA or %)."""
    sigma: float
    relative: bool


def budgets():
    """Budgets of architecture section 11, by figure name."""
    table = {}
    for stage in STAGES:
        table[f"stage{stage}.dac_ratio_pct"] = Budget(0.15, False)
        table[f"stage{stage}.comparator_high_ua"] = Budget(3.0, False)
        table[f"stage{stage}.comparator_low_ua"] = Budget(3.0, False)
        table[f"stage{stage}.stage_offset_ua"] = Budget(1.0, False)
        if stage > 1:
            for name in ("copy_gain_p", "copy_gain_n", "residue_gain"):
                table[f"stage{stage}.{name}"] = Budget(0.15, True)
    for name in ("copy_gain_p", "copy_gain_n"):
        table[f"flash.{name}"] = Budget(0.15, True)
    for number in (1, 2, 3):
        table[f"flash.comparator{number}_ua"] = Budget(1.0, False)
    return table


def parse_figures(text, source):
    """Figures of one draw's log; a figure line that does not read as a number fails."""
    figures = {}
    for name, word in re.findall(FIGURE_LINE, text, re.MULTILINE):
        try:
            value = float(word)
        except ValueError:
            raise MeasurementError(f"{source}: {name} reads {word!r}") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{source}: {name} is {value}")
        if name in figures:
            raise MeasurementError(f"{source}: {name} is printed twice")
        figures[name] = value
    return figures


def expected_names():
    names = []
    for stage in STAGES:
        names += list(fit_names_stage(stage))
    names += ["flash.copy_gain_p", "flash.copy_gain_n", "flash.sh_offset_ua",
              "flash.comparator1_ua", "flash.comparator2_ua", "flash.comparator3_ua"]
    return names


def fit_names_stage(stage):
    return tuple(f"stage{stage}.{name}" for name in (
        "copy_gain_p", "copy_gain_n", "sh_offset_ua", "residue_gain_p", "residue_gain_n", "residue_gain",
        "residue_line_gain", "residue_offset_ua", "dac_offset_ua", "mirror_offset_ua", "dac_ratio_pct",
        "stage_offset_ua", "comparator_high_ua", "comparator_low_ua"))


@dataclass(frozen=True)
class Spread:
    name: str
    mean: float
    sigma: float
    low: float
    high: float
    low_draw: str
    high_draw: str
    budget: Budget = None

    @property
    def sigma_shown(self):
        """The standard deviation in the budget's terms: percent of the mean where the budget is relative."""
        if self.budget is not None and self.budget.relative:
            return 100.0 * self.sigma / abs(self.mean)
        return self.sigma

    @property
    def over(self):
        return self.budget is not None and self.sigma_shown > self.budget.sigma


def spreads(draws):
    """Mean, sample standard deviation and extremes of every figure over the draws (name -> figures)."""
    if len(draws) < 2:
        raise MeasurementError("a standard deviation needs at least two draws")
    names = expected_names()
    for draw, figures in draws.items():
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasurementError(f"{draw} lacks {', '.join(missing[:3])}" + (" and more" if len(missing) > 3 else ""))
    table = budgets()
    result = []
    labels = list(draws)
    for name in names:
        values = np.array([draws[label][name] for label in labels])
        result.append(Spread(name, float(values.mean()), float(values.std(ddof=1)), float(values.min()),
                             float(values.max()), labels[int(values.argmin())], labels[int(values.argmax())],
                             table.get(name)))
    return result
