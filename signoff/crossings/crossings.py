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

LIMITS = "signoff/lectia.limits.toml"
ITEM   = re.compile(r"^([a-z_][a-z0-9_]*)=(.*)$")
DRAWN  = re.compile(r"^\* (\S+), extracted by ")


class CrossingError(Exception):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    command: str
    status: int
    figures: dict = field(default_factory=dict)    # name: text as printed
    message: str = ""                              # why no figures were printed
    extracted: tuple = ()                          # cells simulated from their layout
    missed: list = field(default_factory=list)     # signoff's own lines on missed rows


@dataclass
class Limit:
    row: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    own: bool = False           # a row of the project's own, not of the specification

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


def limits(path, own=()):
    """Rows keyed by figure, BENCH.NAME: the specification's, then those of own files.

    Rows judged over mismatch samples are left out, as each crossing run is one nominal run.
    """
    rows = {}
    for source, is_own in [(path, False)] + [(name, True) for name in own]:
        found = 0
        for spec in read_toml(source).get("spec", []):
            if ("min" not in spec and "max" not in spec) or "samples" in spec:
                continue
            limit = Limit(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                          spec.get("unit", ""), is_own)
            rows.setdefault(limit.figure, []).append(limit)
            found += 1
        if not found and not is_own:
            raise CrossingError(f"{source} holds no [[spec]] row with a limit")
    return rows


# ----------------------------------------------------------------------------
# logs
# ----------------------------------------------------------------------------

def read_log(path, bench, corner):
    """One run's log: its command, exit status and figures or failure message."""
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
    run = Run(bench, corner, command, int(match.group(1)))
    run.missed = [line for line in lines[1:-1] if re.match(r"row \S+, missed", line)]

    # the bench's line, figures or the reason there are none
    head = f"{bench} {corner}: "
    found = [line[len(head):] for line in lines[1:-1] if line.startswith(head)]
    if len(found) != 1:
        raise CrossingError(f"{path}: {len(found)} lines begin '{head.strip()}', expected 1")
    items = [item.strip() for item in found[0].split(",")]
    matches = [ITEM.match(item) for item in items]
    if not any(matches):
        run.message = found[0]
        return run
    if not all(matches):
        raise CrossingError(f"{path}: a line mixes figures and text: {found[0]}")
    for item in matches:
        name, text = item.groups()
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"{path}: {name}={text} is not a number") from None
        if not math.isfinite(value) or name in run.figures:
            raise CrossingError(f"{path}: {name}={text} is not finite or printed twice")
        run.figures[name] = text
    return run


def read_cells(logs, run):
    """Cells that the run took extracted, from the cell file signoff wrote for it."""
    path = Path(logs) / run.bench / run.corner / "spec" / run.bench / run.corner / "cells.spice"
    if not path.is_file():
        if run.message:
            return
        raise CrossingError(f"{path} is missing, so the run's netlists are unknown")
    found = [DRAWN.match(line) for line in path.read_text(errors="replace").splitlines()]
    run.extracted = tuple(sorted(match.group(1) for match in found if match))


# ----------------------------------------------------------------------------
# judgement
# ----------------------------------------------------------------------------

def judge(runs, rows):
    """Failures as (own, sentence), and the failing cells as (bench, corner, figure)."""
    sentences, cells = [], set()
    for run in runs:
        where = f"{run.bench} bench at {run.corner}"
        if run.message:
            sentences.append((False, f"The {where} printed no figures: {run.message}"))
            continue
        if run.status and not run.missed:
            sentences.append((False, f"signoff sim of the {where} exited with {run.status} "
                                     "though it printed figures and missed no row."))
        for figure, row_list in rows.items():
            bench, _, name = figure.partition(".")
            if bench != run.bench:
                continue
            if name not in run.figures:
                sentences.append((all(limit.own for limit in row_list),
                                  f"The {where} did not print {name}, which row "
                                  f"{row_list[0].row} needs."))
                cells.add((run.bench, run.corner, name))
                continue
            value = float(run.figures[name])
            for limit in row_list:
                if not limit.holds(value):
                    unit = f" {limit.unit}" if limit.unit else ""
                    sentences.append((limit.own,
                                      f"The {where} gives {name} = {run.figures[name]}{unit}, "
                                      f"outside row {limit.row} ({limit.text()}{unit})."))
                    cells.add((run.bench, run.corner, name))
    return sentences, cells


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


def document(config, corner_list, benches, runs, rows, sentences, cells):
    lines = [".. Generated by signoff/crossings/crossings.py from the logs of make crossings",
             f"   (configuration {config}). Do not edit it by hand.", ""]
    lines += title("lectia crossing corners", "=", over=True)
    lines += [
        "The crossing corners pair slow transistors with fast resistors and capacitors and fast",
        "transistors with slow ones, at both ends of the supply and temperature ranges. Two more",
        "put fast transistors at the low supply and 125 C and slow transistors at the high supply",
        "and -40 C, with passives that follow the process. They lie outside the five corners of",
        "the specification, so they are run apart from sign-off and judged here against the",
        "specification's limits.", ""]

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
              "table. Rows of the project's own are judged too but reported apart. Rows held at",
              "fewer corners are judged at every crossing corner, and rows held over mismatch",
              "samples are left out. Figures without a row are given for information.", ""]
    body = [[limit.row, "own" if limit.own else "specification", f"``{limit.figure}``",
             limit.text(), limit.unit or "-"]
            for figure, row_list in rows.items() if figure.partition(".")[0] in benches
            for limit in row_list]
    lines += table(["Row", "Source", "Figure", "Limit", "Unit"], body) + [""]

    # results, a table a bench
    lines += title("3 Results", "=")
    lines += ["A figure outside its limits is marked FAIL. A run that printed no figures is",
              "marked with its failure, which is quoted in section 4.", ""]
    netlists = {}
    for run in runs:
        if not run.message:
            netlists.setdefault(run.extracted, []).append(f"{run.bench} at {run.corner}")
    if len(netlists) == 1:
        extracted = next(iter(netlists))
        lines += [f"Every run took {' and '.join(extracted) or 'no cell'} extracted and the "
                  "other cells as schematics.", ""]
    elif netlists:
        lines += ["The runs did not all take the same netlists, as listed below.", ""]
        lines += [f"- {' and '.join(extracted) or 'no cell'} extracted: {', '.join(where)}"
                  for extracted, where in netlists.items()] + [""]
    for number, bench in enumerate(benches, 1):
        bench_runs = [run for run in runs if run.bench == bench]
        names = []
        for run in bench_runs:
            names += [name for name in run.figures if name not in names]
        names += sorted({name for run_bench, _, name in cells if run_bench == bench} - set(names))
        lines += title(f"3.{number} {bench} bench", "-")
        lines += [f"The {bench} bench gave the figures in the following table.", ""]
        body = []
        for run in bench_runs:
            if run.message:
                body.append([run.corner, "run failed"] + [""] * (len(names) - 1 if names else 0))
                continue
            row = [run.corner]
            for name in names:
                text = run.figures.get(name, "missing")
                row.append(f"{text} FAIL" if (bench, run.corner, name) in cells else text)
            body.append(row)
        lines += table(["Corner"] + (names or ["figures"]), body) + [""]

    # failures, the specification's first
    lines += title("4 Failures", "=")
    for number, (own, heading) in enumerate([(False, "Specification"),
                                             (True, "Rows of the project's own")], 1):
        found = [sentence for is_own, sentence in sentences if is_own == own]
        lines += title(f"4.{number} {heading}", "-")
        if found:
            count = "1 failure was" if len(found) == 1 else f"{len(found)} failures were"
            lines += [f"{count} found, as listed below.", ""]
            lines += [f"- {sentence}" for sentence in found] + [""]
        else:
            lines += ["Every figure is within these limits at every crossing corner.", ""]

    # signoff's own verdicts, as a cross-check
    missed = [f"- {run.bench} at {run.corner}: {line}" for run in runs for line in run.missed]
    lines += title("4.3 Rows missed in signoff's own output", "-")
    if missed:
        lines += ["signoff sim reported the rows below as missed. They are quoted as a",
                  "cross-check of the judgement above.", ""] + missed + [""]
    else:
        lines += ["signoff sim reported no missed row.", ""]

    # commands
    lines += title("5 Commands", "=")
    lines += ["The document was written by ``make crossings``, which extracted the drawn cells",
              f"(``signoff extract {config} -j 2``) and then ran the commands below, two at a",
              "time, keeping each log in ``build/crossings/BENCH/CORNER.log``.", "", "::", ""]
    lines += [f"   {run.command}" for run in runs] + [""]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def write(config, logs, output, benches, limits_path=LIMITS, own=()):
    corner_list = corners(config)
    rows = limits(limits_path, own)
    runs = [read_log(Path(logs) / bench / f"{corner['name']}.log", bench, corner["name"])
            for bench in benches for corner in corner_list]
    for run in runs:
        read_cells(logs, run)
    sentences, cells = judge(runs, rows)
    text = document(config, corner_list, benches, runs, rows, sentences, cells)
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
