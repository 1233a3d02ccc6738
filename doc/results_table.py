#!/usr/bin/env python3
# ============================================================================
# results_table.py: specification rows against a sign-off run
# ============================================================================

import argparse
import csv
import fnmatch
import json
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
OUTPUT  = ROOT / "doc" / "results_table.rst"
PENDING = ROOT / "signoff" / "pending"
CONFIGURATIONS = [("adc", ROOT / "signoff" / "adc.limits.toml"), ("sh_core", ROOT / "signoff" / "sh_core.limits.toml")]

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE   = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
VERDICTS      = {"pass": "met", "fail": "missed", "error": "runs without a figure"}
LAYOUT_CHECKS = ["drc", "lvs", "pex"]

# rows whose limits file gives no about text
DESCRIPTIONS = {
    "logic.bench_failures":  "failures of the self-checking logic benches around the stand-in converter and the model",
    "logic.reset_unknowns":  "unknown outputs in the reset test",
    "flow.route_violations": "violations of the routed logic",
    "flow.setup_slack_ns":   "worst setup slack over the flow's slow and fast corners, 5 % derate",
    "flow.hold_slack_ns":    "worst hold slack over the flow's slow and fast corners, 5 % derate",
}
SOURCES = {"logic": "logic (Icarus)", "flow": "logic, OpenROAD flow"}

# wrap widths of the text columns
FIGURE_WIDTH = 36
SOURCE_WIDTH = 20
STATUS_WIDTH = 16
CELL_WIDTH   = 12


class TableError(Exception):
    """An input of the table is missing or unreadable."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None


def load_limits(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None


def read_values(folder):
    """Figures of values.csv by row and corner; every line must parse."""
    path = Path(folder) / "spec" / "values.csv"
    lines = read_text(path).splitlines()
    rows = list(csv.reader(lines))
    if not rows or rows[0] != VALUES_HEADER:
        raise TableError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        try:
            name, where, value, unit, _ = row
            values[name, where] = (float(value), unit)
        except ValueError:
            raise TableError(f"{path}, line {number}: cannot read {lines[number - 1]!r}") from None
    return values


def read_report(folder):
    """Verdict and text of each spec item from report.json, or None when the folder holds none."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        return None
    try:
        items = json.loads(read_text(path))["checks"]["spec"]["items"]
        return {item["name"]: (item["status"], item.get("text", "")) for item in items}
    except (ValueError, KeyError, TypeError):
        raise TableError(f"{path} holds no readable spec items") from None


def read_layout_checks(folder):
    """Layout checks and figures of a drawn cell's run from report.json."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(read_text(path))
        checks = [(name, item["name"], item["status"], item.get("text", ""))
                  for name in LAYOUT_CHECKS for item in report["checks"][name]["items"]]
        figures = {name: value for name, value in report["figures"].items() if not name.startswith("spec.")}
    except (ValueError, KeyError, TypeError):
        raise TableError(f"{path} holds no readable layout checks") from None
    return checks, figures


def read_pending():
    """Key and reason of every line of the pending list."""
    pending = []
    for line in read_text(PENDING).splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending.append((key, reason.strip()))
    return pending


def log_figures(path):
    """Every 'name = number' line of a bench log, failing on one whose number is unreadable."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise TableError(f"{path}: unreadable figure line {line.strip()!r}") from None
    return found


def bench_log(folder):
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    raise TableError(f"{folder} holds neither command.log nor run.log")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    folder: Path
    name: str
    mark: str
    values: dict
    report: dict = None


@dataclass
class Sample:
    corner: str
    number: int
    figures: dict
    reason: str


@dataclass
class Row:
    configuration: str
    spec: dict
    cells: dict = field(default_factory=dict)
    samples: list = field(default_factory=list)
    verdict: str = ""
    reason: str = ""
    pending: bool = False


def read_samples(run, bench, corner, count):
    """Per-sample figures of a bench at a corner, or none when the run holds no folder of it."""
    folders = [run.folder / "spec" / bench / f"{corner}_sample_{number}" for number in range(1, count + 1)]
    if not any(folder.is_dir() for folder in folders):
        return []
    samples = []
    for number, folder in enumerate(folders, start=1):
        if not folder.is_dir():
            raise TableError(f"{run.folder} holds no spec/{bench}/{folder.name}")
        log = bench_log(folder)
        lines = [line.strip() for line in read_text(log).splitlines() if line.strip()]
        reason = lines[-1].removeprefix(f"{bench}: ") if lines else "the log is empty"
        samples.append(Sample(corner, number, log_figures(log), reason))
    return samples


def fill(row, runs, corners):
    """Figures of a row, per sample from the first run whose logs hold them, or from the first values.csv that has them."""
    spec = row.spec
    bench, _, figure = spec["figure"].partition(".")

    for corner in spec.get("corners", corners):
        if "samples" in spec:
            samples, mark = [], ""
            for run in runs:
                samples = read_samples(run, bench, corner, int(spec["samples"]))
                if samples:
                    mark = run.mark
                    break
            row.samples += samples
            row.cells[corner] = (" / ".join(format(sample.figures[figure], "g") if figure in sample.figures
                                            else "none" for sample in samples), mark)
            continue
        row.cells[corner] = ("", "")
        for run in runs:
            if (spec["name"], corner) in run.values:
                row.cells[corner] = (format(run.values[spec["name"], corner][0], "g"), run.mark)
                break

    report = runs[0].report
    if report is None:
        row.reason = "the run folder holds no report.json"
    elif spec["name"] not in report and spec.get("stretch"):
        row.reason = "a stretch row, which the run's report does not list"
    elif spec["name"] not in report:
        row.reason = "the run's report holds no such row"
    else:
        status, text = report[spec["name"]]
        row.verdict = VERDICTS.get(status, status)
        row.reason = re.sub(r";? see \S+$", "", text.strip())


def measured(row):
    return any(text for text, _ in row.cells.values())


def status(row):
    words = []
    if not measured(row):
        words.append("not measured")
    elif all(mark or not text for text, mark in row.cells.values()):
        words.append("figures of another run, not judged here")
    elif row.verdict:
        words.append(row.verdict)
    elif row.spec.get("stretch"):
        words.append("printed only")
    if row.pending:
        words.append("pending")
    return ", ".join(words)


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def limit_text(spec):
    unit = spec.get("unit", "")
    if "max" in spec:
        text = f"≤ {spec['max']:g} {unit}"
    elif "min" in spec:
        text = f"≥ {spec['min']:g} {unit}"
    else:
        text = "none (printed)"
    return text + (", stretch" if spec.get("stretch") else "")


def figure_text(spec):
    about = spec.get("about")
    if about is None:
        return DESCRIPTIONS.get(spec["figure"], spec["figure"]), SOURCES.get(spec["figure"].split(".")[0], "")
    source, _, text = about.partition(": ")
    if not text:
        return about, ""
    source = source.replace("extracted core", "extracted sh_core")
    source = re.sub(r"\btransistors\b", "transistors (extracted sh_core)", source)
    return text, source


def grid(header, rows, widths):
    """A reStructuredText grid table; each cell wraps at its column's width."""
    def lines_of(cells):
        wrapped = [textwrap.wrap(str(cell), width) or [""] for cell, width in zip(cells, widths)]
        height = max(len(cell) for cell in wrapped)
        return ["| " + " | ".join((cell[index] if index < len(cell) else "").ljust(width)
                                  for cell, width in zip(wrapped, widths)) + " |"
                for index in range(height)]

    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    text = [rule, *lines_of(header), rule.replace("-", "=")]
    for row in rows:
        text += [*lines_of(row), rule]
    return text


def column_widths(header, rows, limits):
    widths = []
    for index, limit in enumerate(limits):
        longest = max(len(word) for row in [header, *rows] for word in str(row[index]).split() or [""])
        widths.append(max(longest, min(limit, max(len(str(row[index])) for row in [header, *rows]))))
    return widths


def cell_text(text, mark):
    if not text:
        return "none"
    return f"{text} ({mark})" if mark else text


def table_lines(rows, corners):
    short = [corner.split("_")[0] for corner in corners]
    header = ["Row", "Figure", "Limit", *short, "Source", "Status"]
    body = []
    for row in rows:
        text, source = figure_text(row.spec)
        cells = [cell_text(*row.cells[corner]) if corner in row.cells else "n/a" for corner in corners]
        body.append([row.spec["name"], text, limit_text(row.spec), *cells, source, status(row)])
    limits = [30, FIGURE_WIDTH, 16, *[CELL_WIDTH] * len(corners), SOURCE_WIDTH, STATUS_WIDTH]
    return grid(header, body, column_widths(header, body, limits))


def sample_lines(rows):
    body = []
    for row in rows:
        _, _, figure = row.spec["figure"].partition(".")
        for sample in row.samples:
            value = sample.figures.get(figure)
            body.append([row.spec["name"], sample.corner.split("_")[0], str(sample.number),
                         "none" if value is None else format(value, "g"),
                         "" if value is not None else sample.reason])
    header = ["Row", "Corner", "Sample", "Figure", "Reason for no figure"]
    return grid(header, body, column_widths(header, body, [30, 6, 6, 8, 60]))


def document(groups, runs, commit, corners, layout):
    """Text of the generated file."""
    main = runs[0]
    text = [
        ".. " + "=" * 76,
        ".. results_table.rst: specification rows against a sign-off run",
        ".. " + "=" * 76,
        f".. Generated by doc/results_table.py from the {main.name} of commit {commit}; do not edit.",
        "",
        f"The table below gives every row of the specification with its figure at each sign-off corner, "
        f"from the {main.name} of commit {commit}.",
    ]
    used = {mark for rows, _ in groups for row in rows for _, mark in row.cells.values() if mark}
    further = list(dict.fromkeys((run.mark, run.name) for run in runs[1:] if run.mark in used))
    if further:
        text[3] = text[3].replace("; do not edit.", " and further runs named below; do not edit.")
        text[-1] += " A figure marked with a letter in parentheses comes from another run, as listed:"
        text += ["", *[f"- Marked {mark}: {name}" for mark, name in further]]
    text += ["",
             "A corner marked n/a is not a corner of that row. A row marked pending stands in the pending list "
             "of the sign-off configuration. Met and missed are the verdicts of the run's own report.", ""]

    for (rows, _), (configuration, title) in zip(groups, [("adc", "converter"), ("sh_core", "core")]):
        text += [f"Rows of the {title} configuration (signoff/{configuration}.toml):", ""]
        text += table_lines(rows, corners) + [""]

    if layout is not None:
        checks, figures = layout
        text += ["The drawn core's own checks in the run of signoff/sh_core.toml:", ""]
        body = [[check.upper(), cell, status, re.sub(r" in \S+$", "", result)]
                for check, cell, status, result in checks]
        body += [[name.split(".")[-1], name.split(".")[0], "figure", format(value, "g")]
                 for name, value in figures.items()]
        header = ["Check", "Cell", "Status", "Result"]
        text += grid(header, body, column_widths(header, body, [12, 10, 8, 60])) + [""]

    sampled = [row for rows, _ in groups for row in rows if row.samples]
    if sampled:
        text += ["The rows run over fixed mismatch samples give one figure a sample, "
                 "in the order of the samples above and here:", ""]
        text += sample_lines(sampled) + [""]

    unmeasured = [row for rows, _ in groups for row in rows if not measured(row)]
    if unmeasured:
        text += ["Rows without a figure, with the reason that the run's report gives:", ""]
        text += [f"- {row.configuration}:{row.spec['name']}: {row.reason}" for row in unmeasured] + [""]
    return "\n".join(text)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="specification rows against a sign-off run")
    parser.add_argument("run", type=Path, help="run folder of signoff/adc.toml")
    parser.add_argument("--commit", required=True, help="commit of the run")
    parser.add_argument("--sh-core", type=Path, help="run folder of signoff/sh_core.toml")
    parser.add_argument("--name", default="sign-off run", help="name of the run in the text")
    parser.add_argument("--also", nargs=2, action="append", default=[], metavar=("FOLDER", "NAME"),
                        help="a further run folder, searched for figures the run lacks")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    try:
        marks = {}
        further = []
        for folder, name in arguments.also:
            marks.setdefault(name, "abcdefghijklmnopqrstuvwxyz"[len(marks)])
            further.append(Run(Path(folder), name, marks[name], read_values(folder)))
        main_run = Run(arguments.run, arguments.name, "", read_values(arguments.run), read_report(arguments.run))
        runs_of = {"adc": [main_run, *further]}
        if arguments.sh_core:
            runs_of["sh_core"] = [Run(arguments.sh_core, arguments.name, "", read_values(arguments.sh_core),
                                      read_report(arguments.sh_core))]
        else:
            runs_of["sh_core"] = []

        pending = read_pending()
        corners = None
        groups = []
        for configuration, path in CONFIGURATIONS:
            limits = load_limits(path)
            names = [corner["name"] for corner in limits["corner"]]
            corners = corners or names
            if names != corners:
                raise TableError(f"{path.name} has other corners than {CONFIGURATIONS[0][1].name}")
            rows = []
            for spec in limits.get("spec", []):
                row = Row(configuration, spec)
                if runs_of[configuration]:
                    fill(row, runs_of[configuration], corners)
                else:
                    row.cells = {corner: ("", "") for corner in spec.get("corners", corners)}
                    row.reason = "no run folder of signoff/sh_core.toml was given"
                row.pending = any(fnmatch.fnmatchcase(f"{configuration}:spec:{spec['name']}", key)
                                  for key, _ in pending)
                rows.append(row)
            groups.append((rows, runs_of[configuration]))

        layout = read_layout_checks(arguments.sh_core) if arguments.sh_core else None
        arguments.output.write_text(document(groups, runs_of["adc"], arguments.commit, corners, layout))
    except TableError as error:
        sys.exit(f"results_table: {error}")
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
