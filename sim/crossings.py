#!/usr/bin/env python3
# ============================================================================
# crossings.py : crossing-corner runs judged into doc/crossings.rst
# ============================================================================
import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

LIMITS    = "signoff/lectia.limits.toml"
ITEM      = re.compile(r"^([a-z_][a-z0-9_]*)=(.*)$")
DRAWN     = re.compile(r"^\* (\S+), extracted by ")
CONDITION = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class CrossingError(Exception):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    command: str
    status: int
    conditions: tuple = ()                         # (name, text) set beside the corner
    figures: dict = field(default_factory=dict)    # name: text as printed
    message: str = ""                              # why no figures were printed
    extracted: tuple = ()                          # cells simulated from their layout
    missed: list = field(default_factory=list)     # signoff's own lines on missed rows

    @property
    def at(self):
        return tuple(sorted((name.lower(), float(text)) for name, text in self.conditions))

    @property
    def label(self):
        return " ".join([self.corner] + [f"{name}={text}" for name, text in self.conditions])

    @property
    def folder(self):
        return re.sub(r"[^\w.+-]", "_", self.label)


@dataclass
class Limit:
    row: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    own: bool = False           # a row of the project's own, not of the specification
    at: tuple = ()              # (name, value) of the row's own runs, such as the second gain

    def margin(self, value):
        """Distance inside the nearer limit, negative outside."""
        sides = [value - self.low] if self.low is not None else []
        sides += [self.high - value] if self.high is not None else []
        return min(sides)

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        return f"at most {self.high:g}"


# ----------------------------------------------------------------------------
# configuration and limits
# ----------------------------------------------------------------------------

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None


def corners(config):
    """The configuration's own corners, in file order; included ones are left out."""
    found = read_toml(config).get("corner", [])
    if not found:
        raise CrossingError(f"{config} holds no [[corner]]")
    return found


def conditions_text(at):
    return " ".join(f"{name}={value:g}" for name, value in at)


def limits(path, own=()):
    """Rows keyed by figure, BENCH.NAME: the specification's, then those of own files.

    Rows judged over mismatch samples are left out, as each crossing run is one nominal run.
    A row with conditions (at) is judged only on the runs made with exactly those conditions.
    """
    rows = {}
    for source, is_own in [(path, False)] + [(name, True) for name in own]:
        found = 0
        for spec in read_toml(source).get("spec", []):
            if ("min" not in spec and "max" not in spec) or "samples" in spec:
                continue
            try:
                at = tuple(sorted((name.lower(), float(value)) for name, value in spec.get("at", {}).items()))
            except (TypeError, ValueError):
                raise CrossingError(f"{source}: row {spec['name']} sets a condition that is not "
                                    "one number") from None
            limit = Limit(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                          spec.get("unit", ""), is_own, at)
            rows.setdefault(limit.figure, []).append(limit)
            found += 1
        if not found and not is_own:
            raise CrossingError(f"{source} holds no [[spec]] row with a limit")
    return rows


# ----------------------------------------------------------------------------
# logs
# ----------------------------------------------------------------------------

def read_log(path, bench, corner):
    """One log's runs, one for each set of conditions: command, exit status, figures or failure."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    lines = [line.rstrip() for line in path.read_text(errors="replace").splitlines()]
    lines = [line for line in lines if line]
    if not lines or not lines[0].startswith("command: "):
        raise CrossingError(f"{path}: the first line is not 'command: ...'")
    command = lines[0][len("command: "):]
    if command.split()[:2] != ["signoff", "sim"] or f" {bench} " not in f" {command} " \
            or f" --corner {corner} " not in f" {command} ":
        raise CrossingError(f"{path}: the command is not signoff sim of {bench} at {corner}")
    match = re.fullmatch(r"exit: (\d+)", lines[-1])
    if not match:
        raise CrossingError(f"{path}: the last line is not 'exit: N', so the run was cut short")
    status = int(match.group(1))
    missed = [line for line in lines[1:-1] if re.match(r"row \S+, missed", line)]

    # the bench's lines, one for each set of conditions: figures or the reason there are none
    head = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}((?: [A-Za-z_]\w*=\S+)*): (.*)$")
    runs = []
    for line in lines[1:-1]:
        found = head.match(line)
        if not found:
            continue
        conditions = tuple(CONDITION.match(word).groups() for word in found[1].split())
        run = Run(bench, corner, command, status, conditions)
        if any(other.label == run.label for other in runs):
            raise CrossingError(f"{path}: two lines begin '{bench} {run.label}:'")
        try:
            run.at
        except ValueError:
            raise CrossingError(f"{path}: the conditions of '{bench} {run.label}' are not numbers") from None
        run.missed = [line for line in missed if missed_at(line) == run.label]
        read_figures(path, run, found[2])
        runs.append(run)
    if not runs:
        raise CrossingError(f"{path}: no line begins '{bench} {corner}', expected 1 or more")
    if unplaced := [line for line in missed if not any(line in run.missed for run in runs)]:
        raise CrossingError(f"{path}: '{unplaced[0]}' names no run of the log")
    return runs


def missed_at(line):
    """The corner and conditions that signoff names at the end of a missed row's line."""
    found = re.search(r" at (\S+(?: [A-Za-z_]\w*=\S+)*)(?:;.*)?$", line)
    return found[1] if found else None


def read_figures(path, run, text):
    items = [item.strip() for item in text.split(",")]
    matches = [ITEM.match(item) for item in items]
    if not any(matches):
        run.message = text
        return
    if not all(matches):
        raise CrossingError(f"{path}: a line mixes figures and text: {text}")
    for item in matches:
        name, value_text = item.groups()
        try:
            value = float(value_text)
        except ValueError:
            raise CrossingError(f"{path}: {name}={value_text} is not a number") from None
        if not math.isfinite(value) or name in run.figures:
            raise CrossingError(f"{path}: {name}={value_text} is not finite or printed twice")
        run.figures[name] = value_text


def read_cells(logs, run):
    """Cells that the run took extracted, from the cell file signoff wrote for it."""
    path = Path(logs) / run.bench / run.corner / "spec" / run.bench / run.folder / "cells.spice"
    if not path.is_file():
        if run.message:
            return
        raise CrossingError(f"{path} is missing, so the run's netlists are unknown")
    found = [DRAWN.match(line) for line in path.read_text(errors="replace").splitlines()]
    run.extracted = tuple(sorted(match.group(1) for match in found if match))


# ----------------------------------------------------------------------------
# judgement
# ----------------------------------------------------------------------------

def rows_of(run, rows):
    """The rows that judge a run: its bench's, with exactly its conditions, by figure name."""
    found = {}
    for figure, row_list in rows.items():
        bench, _, name = figure.partition(".")
        chosen = [limit for limit in row_list if limit.at == run.at]
        if bench == run.bench and chosen:
            found[name] = chosen
    return found


def expected(runs, rows):
    """Fail unless each log holds a run for every set of conditions that its bench's rows name."""
    for bench, corner in dict.fromkeys((run.bench, run.corner) for run in runs):
        held = {run.at for run in runs if (run.bench, run.corner) == (bench, corner)}
        wanted = {limit.at for figure, row_list in rows.items() if figure.partition(".")[0] == bench
                  for limit in row_list}
        if lacking := sorted(wanted - held):
            at = conditions_text(lacking[0]) or "without conditions"
            raise CrossingError(f"the log of {bench} at {corner} holds no run {at}, which rows of "
                                "the configuration need")


def judge(runs, rows):
    """Failures as (own, sentence), and the failing cells as (bench, label, figure)."""
    sentences, cells = [], set()
    logs = {}
    for run in runs:
        logs.setdefault((run.bench, run.corner), []).append(run)
    for (bench, corner), found in logs.items():
        if found[0].status and not any(run.missed or run.message for run in found):
            sentences.append((False, f"signoff sim of the {bench} bench at {corner} exited with "
                                     f"{found[0].status} though it printed figures and missed no row."))

    for run in runs:
        where = f"{run.bench} bench at {run.label}"
        if run.message:
            sentences.append((False, f"The {where} printed no figures: {run.message}"))
            continue
        for name, row_list in rows_of(run, rows).items():
            if name not in run.figures:
                sentences.append((all(limit.own for limit in row_list),
                                  f"The {where} did not print {name}, which row "
                                  f"{row_list[0].row} needs."))
                cells.add((run.bench, run.label, name))
                continue
            value = float(run.figures[name])
            for limit in row_list:
                if not limit.holds(value):
                    unit = f" {limit.unit}" if limit.unit else ""
                    sentences.append((limit.own,
                                      f"The {where} gives {name} = {run.figures[name]}{unit}, "
                                      f"outside row {limit.row} ({limit.text()}{unit})."))
                    cells.add((run.bench, run.label, name))
    return sentences, cells


def worst(runs, rows, benches):
    """Each judged row's worst figure over the corners: (limit, text, corner, runs without it).

    The worst is the figure nearest to the row's limits or farthest outside them."""
    found = []
    for figure, row_list in rows.items():
        bench, _, name = figure.partition(".")
        if bench not in benches:
            continue
        for limit in row_list:
            judged = [run for run in runs if run.bench == bench and run.at == limit.at]
            printed = [run for run in judged if name in run.figures]
            short = len(judged) - len(printed)
            if not printed:
                found.append((limit, None, None, short))
                continue
            chosen = min(printed, key=lambda run: limit.margin(float(run.figures[name])))
            found.append((limit, chosen.figures[name], chosen.corner, short))
    return found


# ----------------------------------------------------------------------------
# document
# ----------------------------------------------------------------------------

def table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths))
    return [rule, line(header), rule, *[line(cells) for cells in body], rule]


def title(text, mark, over=False):
    rule = mark * len(text)
    return ([rule] if over else []) + [text, rule, ""]


def document(config, logs, corner_list, benches, runs, rows, sentences, cells):
    lines = [".. Generated by sim/crossings.py from the logs of make crossings",
             f"   (configuration {config}). Do not edit it by hand.", ""]
    lines += title("lectia crossing corners", "=", over=True)
    lines += [
        "The crossing corners pair slow transistors with fast resistors and capacitors and fast",
        "transistors with slow ones, at both ends of the supply and temperature ranges. Two more",
        "put fast transistors at the low supply and 125 C and slow transistors at the high supply",
        "and -40 C, with passives that follow the process. They lie outside the five corners of",
        "the specification, so they are run apart from sign-off and judged here against the",
        "specification's limits and the project's own rows.", ""]

    # corners
    lines += title("1 Corners", "=")
    lines += ["The corners are defined in the following table. The HBT corner follows the MOS",
              "process, since the macro holds no HBT.", ""]
    body = [[corner["name"], corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
             corner.get("hbt", "typ"), f"{corner['vdd']:.2f}", str(corner["temp"])]
            for corner in corner_list]
    lines += table(["Corner", "MOS", "res", "cap", "hbt", "vdd (V)", "temp (C)"], body) + [""]

    # limits
    lines += title("2 Limits", "=")
    lines += ["Each figure is judged against every row that names it, as listed in the following",
              "table. Rows of the project's own are judged too but reported apart. A row with",
              "conditions (column At, such as gain_high=1 for the second gain) judges only the runs",
              "made with them, and a row without judges only the runs made without any. Rows held",
              "at fewer corners are judged at every crossing corner, and rows held over mismatch",
              "samples are left out. Figures without a row are given for information.", ""]
    body = [[limit.row, "own" if limit.own else "specification", f"``{limit.figure}``",
             conditions_text(limit.at) or "-", limit.text(), limit.unit or "-"]
            for figure, row_list in rows.items() if figure.partition(".")[0] in benches
            for limit in row_list]
    lines += table(["Row", "Source", "Figure", "At", "Limit", "Unit"], body) + [""]

    # results, a table for each bench and set of conditions
    lines += title("3 Results", "=")
    lines += ["A bench whose rows name conditions ran once for each set at every corner, so the",
              "dc bench, for example, ran at the base gain and with gain_high=1. A figure outside",
              "its limits is marked FAIL. A run that printed no figures is marked with its failure,",
              "which is quoted in section 5.", ""]
    netlists = {}
    for run in runs:
        if not run.message:
            netlists.setdefault(run.extracted, []).append(f"{run.bench} at {run.label}")
    if len(netlists) == 1:
        extracted = next(iter(netlists))
        lines += [f"Every run took {' and '.join(extracted) or 'no cell'} extracted and the "
                  "other cells as schematics.", ""]
    elif netlists:
        lines += ["The runs did not all take the same netlists, as listed below.", ""]
        lines += [f"- {' and '.join(extracted) or 'no cell'} extracted: {', '.join(where)}"
                  for extracted, where in netlists.items()] + [""]
    number = 0
    for bench in benches:
        for at in dict.fromkeys(sorted((run.at for run in runs if run.bench == bench), key=len)):
            number += 1
            chosen = [run for run in runs if run.bench == bench and run.at == at]
            names = []
            for run in chosen:
                names += [name for name in run.figures if name not in names]
            names += sorted({name for run_bench, label, name in cells
                             if run_bench == bench and label in {run.label for run in chosen}}
                            - set(names))
            heading = f"{bench} bench" + (f" at {conditions_text(at)}" if at else "")
            lines += title(f"3.{number} {heading}", "-")
            lines += [f"The {heading} gave the figures in the following table.", ""]
            body = []
            for run in chosen:
                if run.message:
                    body.append([run.corner, "run failed"] + [""] * (len(names) - 1 if names else 0))
                    continue
                row = [run.corner]
                for name in names:
                    text = run.figures.get(name, "missing")
                    row.append(f"{text} FAIL" if (bench, run.label, name) in cells else text)
                body.append(row)
            lines += table(["Corner"] + (names or ["figures"]), body) + [""]

    # worst figure of each row
    lines += title("4 Worst figures", "=")
    lines += ["The worst figure of each row over the crossing corners, the one nearest to its",
              "limits or farthest outside them, is listed in the following table.", ""]
    body = []
    for limit, text, corner, short in worst(runs, rows, benches):
        state = "met" if text is not None and limit.holds(float(text)) and not short else "FAIL"
        if short:
            state += f", {short} run{'s' * (short > 1)} without it"
        body.append([limit.row, conditions_text(limit.at) or "-", limit.text(),
                     text or "none", limit.unit or "-", corner or "-", state])
    lines += table(["Row", "At", "Limit", "Worst", "Unit", "Corner", "Status"], body) + [""]

    # failures, the specification's first
    lines += title("5 Failures", "=")
    for number, (own, heading) in enumerate([(False, "Specification"),
                                             (True, "Rows of the project's own")], 1):
        found = [sentence for is_own, sentence in sentences if is_own == own]
        lines += title(f"5.{number} {heading}", "-")
        if found:
            count = "1 failure was" if len(found) == 1 else f"{len(found)} failures were"
            lines += [f"{count} found, as listed below.", ""]
            lines += [f"- {sentence}" for sentence in found] + [""]
        else:
            lines += ["Every figure is within these limits at every crossing corner.", ""]

    # signoff's own verdicts, as a cross-check
    missed = [f"- {run.bench} at {run.corner}: {line}" for run in runs for line in run.missed]
    lines += title("5.3 Rows missed in signoff's own output", "-")
    if missed:
        lines += ["signoff sim reported the rows below as missed. They are quoted as a",
                  "cross-check of the judgement above.", ""] + missed + [""]
    else:
        lines += ["signoff sim reported no missed row.", ""]

    # commands, and the benches left out
    lines += title("6 Commands", "=")
    lines += [f"The document was written by ``make crossings`` with the benches {' '.join(benches)},",
              f"which extracted the drawn cells (``signoff extract {config} -j 2``) and then ran",
              f"the commands below, two at a time, keeping each log in ``{logs}/BENCH/CORNER.log``.",
              "", "::", ""]
    lines += [f"   {command}" for command in dict.fromkeys(run.command for run in runs)] + [""]
    left = sorted({figure.partition(".")[0] for figure in rows} - set(benches))
    if left:
        lines += ["The benches below hold rows of the configuration but were not run at the",
                  "crossing corners, so those rows are not judged here:",
                  f"{', '.join(left)}.", ""]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def write(config, logs, output, benches, limits_path=LIMITS, own=()):
    corner_list = corners(config)
    rows = limits(limits_path, own)
    runs = [run for bench in benches for corner in corner_list
            for run in read_log(Path(logs) / bench / f"{corner['name']}.log", bench, corner["name"])]
    expected(runs, rows)
    for run in runs:
        read_cells(logs, run)
    sentences, cells = judge(runs, rows)
    text = document(config, logs, corner_list, benches, runs, rows, sentences, cells)
    Path(output).write_text(text)
    return sentences


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("corners", help="print the configuration's own corners")
    listing.add_argument("config")
    writing = commands.add_parser("table", help="judge the logs and write the document")
    writing.add_argument("config")
    writing.add_argument("logs", help="folder holding BENCH/CORNER.log")
    writing.add_argument("output")
    writing.add_argument("benches", nargs="+")
    writing.add_argument("--limits", default=LIMITS, help=f"specification (default {LIMITS})")
    writing.add_argument("--own", nargs="+", default=[], metavar="CONFIG",
                         help="configurations whose own [[spec]] rows are judged apart")
    args = parser.parse_args(argv)

    try:
        if args.command == "corners":
            print(" ".join(corner["name"] for corner in corners(args.config)))
            return 0
        sentences = write(args.config, args.logs, args.output, args.benches, args.limits,
                          args.own)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    if sentences:
        specification = sum(not own for own, _ in sentences)
        print(f"crossings: {specification} failures against the specification and "
              f"{len(sentences) - specification} against own rows, listed in {args.output}",
              file=sys.stderr)
        return 1
    print(f"crossings: every figure within its limits, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
