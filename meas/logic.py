# ============================================================================
# logic.py : sequencer self-check on the model, and reset test
# ============================================================================
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.common import MeasError, average, check_scale, edges, folder_parser, run
from meas.readers import read_table

ROOT        = Path(__file__).resolve().parents[1]
DECK        = ROOT / "benches" / "logic.sp"
RTL         = ROOT / "rtl" / "lectia_seq.sv"
RESET_BENCH = ROOT / "sim" / "lectia_seq_reset_tb.sv"
COSIM       = ROOT / "build" / "seq" / "lectia_seq.vvp"
MODEL       = ROOT / "model" / "lectia.va"
OSDI        = ROOT / "build" / "model" / "lectia.osdi"

TABLE     = "logic.dat"
STIMULUS  = "logic_stimulus.inc"
COLUMNS   = ("time", "clk", "pd", "out", "ready", "vdd")
PARALLEL  = 2

# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------

WAKE_EDGES = 54         # rising clk edges from release to ready
EARLIEST   = 52         # periods from release
DEADLINE   = 1.2e-6     # s from release
TAIL       = 50e-9      # s, window for out's final value
BAND       = 0.01       # of |final|
GAP        = 1.5        # periods between rising edges that make a stopped clock

# The model's path from a pin crossing to ready's crossing is about 0.3 ns (20 ps
# receiver, 150 ps in Icarus, half the 150 ps driver ramp). 2 ns leaves room for a
# gate-level view and is a tenth of a period, so a missed or extra edge always shows.
DELAY      = 2e-9       # s

CHECKS = ("settle", "late", "early", "count", "stop", "hold", "fall", "sleep")


@dataclass
class Failure:
    check: str
    message: str


def stops(release, end, clock, period):
    """Windows in which the clock stood still, from the last edge (or release) to the next."""
    marks = np.concatenate(([release], clock, [end]))
    spacing = np.diff(marks)
    return [(marks[k], marks[k + 1]) for k in np.flatnonzero(spacing > GAP * period)]


def check_record(name, table):
    """Failed checks of one record, one for each check and awake or sleep interval."""
    time = table["time"]
    check_scale(name, time, strict=False)
    half = table["vdd"] / 2
    clk, pd, ready = (table[key] - half for key in ("clk", "pd", "ready"))
    out = table["out"]
    if pd[0] <= 0:
        raise MeasError(f"{name}: the record must begin in sleep, with pd high")

    releases = edges(time, pd, rising=False)
    sleeps = edges(time, pd, rising=True)
    if not releases:
        raise MeasError(f"{name}: pd never falls through vdd/2")
    clock = np.array(edges(time, clk, rising=True))
    if clock.size < WAKE_EDGES:
        raise MeasError(f"{name}: clk rises only {clock.size} times")
    period = float(np.median(np.diff(clock)))
    rises = np.array(edges(time, ready, rising=True))
    falls = np.array(edges(time, ready, rising=False))

    failures = []

    def fail(check, moment, text, event="release"):
        where = f"{event} at {moment * 1e6:.4f} us"
        failures.append(Failure(check, f"{name}: {check}: {where}: {text}"))

    # ---------------------------------------------------------------- sleep

    if ready[0] > 0:
        fail("sleep", time[0], "ready is high", event="record start")
    for start in [time[0], *sleeps]:
        stop = next((moment for moment in releases if moment > start), time[-1])
        if ((rises > start) & (rises < stop)).any():
            fail("sleep", start, "ready rises while pd is high", event="sleep")

    for moment in sleeps:
        if np.interp(moment, time, ready) <= 0:
            continue
        later = falls[falls >= moment]
        if later.size == 0 or later[0] - moment > DELAY:
            fail("fall", moment, "ready does not fall within 2 ns", event="pd rise")

    # ---------------------------------------------------------------- awake

    for release in releases:
        end = next((moment for moment in sleeps if moment > release), time[-1])
        edges_in = clock[(clock > release) & (clock < end)]
        stopped = stops(release, end, edges_in, period)

        if np.interp(release, time, ready) > 0:
            fail("early", release, "ready is already high at release")
            continue

        inside = rises[(rises > release) & (rises < end)]
        if inside.size == 0:
            if edges_in.size >= WAKE_EDGES and end > edges_in[WAKE_EDGES - 1] + DELAY:
                fail("count", release, f"ready does not rise with clk edge {WAKE_EDGES}")
            if not stopped and end - release > DEADLINE:
                fail("late", release, "ready does not rise within 1.2 us")
            continue
        rise = inside[0]
        delay = rise - release

        if delay < EARLIEST * period:
            fail("early", release, f"ready rises after {delay * 1e6:.4f} us, "
                                   f"under {EARLIEST} periods ({EARLIEST * period * 1e6:.4f} us)")
        if not any(start < rise for start, _ in stopped) and delay > DEADLINE:
            fail("late", release, f"ready rises after {delay * 1e6:.4f} us")

        counted = edges_in[edges_in < rise]
        if counted.size != WAKE_EDGES or rise - counted[-1] > DELAY:
            behind = (rise - counted[-1]) * 1e9 if counted.size else math.nan
            fail("count", release, f"ready rises {behind:.3g} ns after clk edge {counted.size}, "
                                   f"not with edge {WAKE_EDGES}")
        if any(start + DELAY < rise < stop for start, stop in stopped):
            fail("stop", release, "ready rises while the clock is stopped")

        # out within 1% of the interval's final value from the rise on
        final = average(time, out, max(rise, end - TAIL), end)
        window = (time > rise) & (time < end)
        values = np.concatenate(([np.interp(rise, time, out)], out[window]))
        error = np.max(np.abs(values - final))
        if error > BAND * abs(final):
            fail("settle", release, f"out is {100 * error / abs(final):.3g}% from its final "
                                    f"{final:.4g} V after ready rose")

        if ((falls > rise) & (falls < end)).any():
            fail("hold", release, "ready falls while pd is low")

    return failures


# ----------------------------------------------------------------------------
# stimulus
# ----------------------------------------------------------------------------

FREQUENCIES = (50e6, 47.5e6, 52.5e6)    # Hz, nominal and +-5%
CURRENTS    = (1e-6, 24e-6)             # A
EDGE        = 200e-12                   # s, pd and clk
PULSE       = 100e-9                    # s, pd pulse in the count, crossing to crossing
STOP_AFTER  = 40                        # rising edges from the last release to the stop
STOP_EDGES  = 15                        # rising edges left out


@dataclass
class Plan:
    name: str
    period: float
    current: float
    hold_high: bool                     # clk level while stopped
    releases: list                      # pd falling crossings, s
    sleeps: list                        # pd rising crossings, s
    clock: list                         # clk rising crossings, s
    end: float


def plan(frequency, current, index):
    """Stimulus of one run: a release, a pd pulse in the count, and a clock stop in the count.

    Each pd crossing is placed at a set phase of the clock, with clk high or low.
    """
    period = 1 / frequency
    shift = 0.05 * (index % 2)

    def at(moment, phase):
        return (math.ceil(moment / period - phase - shift) + phase + shift) * period

    first = at(0.3e-6, 0.30)
    first_sleep = at(first + 1.7e-6, 0.20)
    second = at(first_sleep + 0.3e-6, 0.70)
    pulse = at(second + 0.5e-6, 0.15)
    third = pulse + PULSE
    third_sleep = at(third + 1.7e-6, 0.65)
    fourth = at(third_sleep + 0.3e-6, 0.85)
    end = math.ceil((fourth + 2.0e-6) * 1e9) * 1e-9

    # the clock stops after its 40th rising edge from the last release
    clock = [k * period for k in range(1, math.floor((end - EDGE) / period) + 1)]
    after = [k for k, moment in enumerate(clock) if moment > fourth]
    skipped = set(after[STOP_AFTER:STOP_AFTER + STOP_EDGES])
    clock = [moment for k, moment in enumerate(clock) if k not in skipped]

    name = f"{frequency / 1e6:g}mhz_{current * 1e6:g}ua".replace(".", "p")
    return Plan(name, period, current, index % 2 == 1, [first, second, third, fourth],
                [first_sleep, pulse, third_sleep], clock, end)


def plans():
    runs = [(frequency, current) for frequency in FREQUENCIES for current in CURRENTS]
    return [plan(frequency, current, index) for index, (frequency, current) in enumerate(runs)]


def pwl(transitions, start):
    """PWL points for level changes (time, level) centred on their crossings."""
    points = [(0.0, start)]
    level = start
    for moment, new in transitions:
        points += [(moment - EDGE / 2, level), (moment + EDGE / 2, new)]
        level = new
    return [f"{moment * 1e9:.4f}n {value}" for moment, value in points]


def clock_transitions(item):
    transitions = []
    for k, moment in enumerate(item.clock):
        following = item.clock[k + 1] if k + 1 < len(item.clock) else moment + item.period
        fall = moment + item.period / 2
        if item.hold_high and following - moment > GAP * item.period:
            fall = following - item.period / 2
        transitions += [(moment, "{vdd}"), (fall, 0)]
    return transitions


def stimulus(item):
    pd = sorted([(moment, 0) for moment in item.releases] +
                [(moment, "{vdd}") for moment in item.sleeps])
    lines = [f"* {STIMULUS}  {item.name}, written by meas.logic",
             f".param iin_prog={item.current:g}",
             f".csparam stop={item.end * 1e9:.0f}n",
             "vclks  clks   0      pwl("]
    lines += [f"+ {point}" for point in pwl(clock_transitions(item), 0)]
    lines += ["+ )", "vpds   pds    0      pwl("]
    lines += [f"+ {point}" for point in pwl(pd, "{vdd}")]
    lines += ["+ )", ""]
    return "\n".join(lines)


def verify(item, table):
    """Raise unless the record shows the run's planned pd and clock."""
    time = table["time"]
    check_scale(item.name, time, strict=False)
    half = table["vdd"] / 2
    if time[-1] < item.end - 1e-12:
        raise MeasError(f"{item.name}: the record ends at {time[-1] * 1e6:.4f} us, "
                        f"before {item.end * 1e6:.4f} us")
    for label, found, planned in (
            ("pd falls", edges(time, table["pd"] - half, rising=False), item.releases),
            ("pd rises", edges(time, table["pd"] - half, rising=True), item.sleeps),
            ("clk rises", edges(time, table["clk"] - half, rising=True), item.clock)):
        if len(found) != len(planned) or np.max(np.abs(np.subtract(found, planned))) > 1e-9:
            raise MeasError(f"{item.name}: {label} {len(found)} times, not as planned "
                            f"({len(planned)} times)")


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def newer(target, source, hint):
    if not target.is_file():
        raise MeasError(f"{target} is missing; {hint}")
    if target.stat().st_mtime < source.stat().st_mtime:
        raise MeasError(f"{target} is older than {source}; {hint}")


def check_builds():
    newer(COSIM, RTL, "build it with sim/build_seq.sh")
    newer(OSDI, MODEL, "build it with make model")
    text = COSIM.read_text(errors="replace")
    if not re.search(r'^\S+ \.scope module, "lectia_seq" "lectia_seq" \d+ \d+;$', text, re.M):
        raise MeasError(f"{COSIM} does not hold lectia_seq as its top module")


def resolved(text):
    return text.replace("$ROOT", str(ROOT))


def prepare(folder, item):
    """Run folder holding the deck, its includes that name $ROOT, and the stimulus."""
    work = folder / item.name
    work.mkdir(parents=True, exist_ok=True)
    for stale in (TABLE, "ngspice.log"):
        (work / stale).unlink(missing_ok=True)

    # Includes that name $ROOT themselves are copied in with the path filled in.
    lines = []
    for line in resolved(DECK.read_text()).splitlines():
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        if match and Path(match.group(1)).is_absolute():
            source = Path(match.group(1))
            if not source.is_file():
                raise MeasError(f"{DECK}: include {source} is missing")
            text = source.read_text()
            if "$ROOT" in text:
                (work / source.name).write_text(resolved(text))
                line = f".include {source.name}"
        lines.append(line)
    (work / DECK.name).write_text("\n".join(lines) + "\n")
    (work / STIMULUS).write_text(stimulus(item))
    return work


def simulate(work):
    log = work / "ngspice.log"
    try:
        with log.open("w") as handle:
            status = subprocess.run(["ngspice", "-b", DECK.name], cwd=work, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise MeasError("ngspice not found") from None
    return status


def run_benches(folder, items):
    works = [prepare(folder, item) for item in items]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        statuses = list(pool.map(simulate, works))
    for work, status in zip(works, statuses):
        log = work / "ngspice.log"
        if status != 0:
            raise MeasError(f"ngspice failed in {work} (exit {status}), see {log}")
        # Icarus reports a .vvp that it cannot open on one line, and ngspice can still exit 0.
        errors = [line for line in log.read_text(errors="replace").splitlines()
                  if re.search(r"^\s*error|unable to open", line, re.I)]
        if errors:
            raise MeasError(f"ngspice reported an error in {work}: {errors[0].strip()}")


def check_folder(folder, items):
    failures = []
    for item in items:
        table = read_table(folder / item.name, TABLE, COLUMNS)
        verify(item, table)
        failures += check_record(f"{item.name}/{TABLE}", table)
    return failures


# ----------------------------------------------------------------------------
# reset test
# ----------------------------------------------------------------------------

END_LINE = "reset_test_end"


def reset_count(text, status):
    """reset_unknowns from the testbench's output, which must reach its last line."""
    if status != 0:
        raise MeasError(f"the reset test exited with status {status}")
    lines = [line.strip() for line in text.splitlines()]
    if END_LINE not in lines:
        raise MeasError("the reset test did not reach its end")
    counts = [re.fullmatch(r"reset_unknowns = (\d+)", line) for line in lines]
    counts = [match for match in counts if match]
    if len(counts) != 1:
        raise MeasError(f"the reset test printed {len(counts)} reset_unknowns lines, expected 1")
    return int(counts[0].group(1))


def reset_test(folder):
    work = folder / "reset"
    work.mkdir(parents=True, exist_ok=True)
    image = work / "lectia_seq_reset_tb.vvp"
    image.unlink(missing_ok=True)
    try:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL),
                                str(RESET_BENCH)], capture_output=True, text=True)
        (work / "iverilog.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0 or not image.is_file():
            raise MeasError(f"iverilog failed on the reset test, see {work / 'iverilog.log'}")
        result = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True,
                                text=True)
    except FileNotFoundError as error:
        raise MeasError(f"{error.filename} not found") from None
    (work / "vvp.log").write_text(result.stdout + result.stderr)
    return reset_count(result.stdout, result.returncode)


# ----------------------------------------------------------------------------
# command
# ----------------------------------------------------------------------------

def figures(folder, tables_only=False):
    folder = folder.resolve()
    items = plans()
    if not tables_only:
        check_builds()
        run_benches(folder, items)
    failures = check_folder(folder, items)
    for failure in failures:
        print(failure.message, file=sys.stderr)
    result = {"failures": len(failures)}
    if not tables_only:
        result["reset_unknowns"] = reset_test(folder)
    return result


def main(argv=None):
    parser = folder_parser("meas.logic")
    parser.add_argument("--tables", action="store_true",
                        help="check the tables already in the folder, without simulating")
    return run(parser, lambda folder, args: figures(folder, args.tables), argv)


if __name__ == "__main__":
    sys.exit(main())
