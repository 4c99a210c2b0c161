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
from meas.cosim import link_images, run_ngspice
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
COLUMNS   = ("time", "clk", "pd", "gain", "test", "out", "ready", "g20", "g80", "t20", "t80", "vdd")
PARALLEL  = 2


# ----------------------------------------------------------------------------
# counts, read from the RTL
# ----------------------------------------------------------------------------

def rtl_count(name, text=None):
    """Value of one of the RTL's integer localparams."""
    text = RTL.read_text() if text is None else text
    found = re.findall(rf"^\s*localparam\s+int\s+unsigned\s+{name}\s*=\s*(\d+)\s*;", text, re.M)
    if len(found) != 1:
        raise MeasError(f"{RTL} does not set the localparam {name} once")
    return int(found[0])


SYNC_EDGES   = 2                                    # rising edges through either synchroniser
RELEASE_EDGE = SYNC_EDGES + rtl_count("WAKE_EDGES")  # rising edge after release that raises ready
GAIN_EDGES   = rtl_count("GAIN_EDGES")              # rising edges from a clear or select to ready
CLEAR_EDGE   = SYNC_EDGES + 1                       # rising edge after a pin change that clears ready
SELECT_EDGES = (CLEAR_EDGE, CLEAR_EDGE + 1)         # edges after a pin change that may move its select
LOAD_EDGE    = SYNC_EDGES                           # rising edge after release that loads the select

# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------

EARLIEST   = RELEASE_EDGE - 2   # periods from release
DEADLINE   = 1.2e-6             # s from release or a change of either pin
TAIL       = 50e-9              # s, window for out's final value
BAND       = 0.01               # of |final|
GAP        = 1.5                # periods between rising edges that make a stopped clock

# The model's path from a pin crossing to ready's crossing is about 0.3 ns (20 ps
# receiver, 150 ps in Icarus, half the 150 ps driver ramp). 2 ns leaves room for a
# gate-level view and is a tenth of a period, so a missed or extra edge always shows.
DELAY      = 2e-9               # s

CHECKS = ("settle", "late", "early", "count", "stop", "hold", "fall", "sleep", "lead", "select",
          "test")


@dataclass
class Failure:
    check: str
    message: str


@dataclass
class Select:
    """One select register as the record shows it, with the check that judges it."""
    check: str
    pin: str            # the pin that loads it
    moving: str         # what moves with it, for the messages
    event: str
    pin_level: np.ndarray
    level: np.ndarray
    moves: np.ndarray
    changes: np.ndarray


def stops(release, end, clock, period):
    """Windows in which the clock stood still, from the last edge (or release) to the next."""
    marks = np.concatenate(([release], clock, [end]))
    spacing = np.diff(marks)
    return [(marks[k], marks[k + 1]) for k in np.flatnonzero(spacing > GAP * period)]


def crossings(time, signal):
    """Times at which signal passes through zero either way, in order."""
    return np.array(sorted(edges(time, signal, rising=True) + edges(time, signal, rising=False)))


def lasting(moves, width=DELAY):
    """Moves that are not an edge of a pulse shorter than width."""
    kept, index = [], 0
    while index < len(moves):
        if index + 1 < len(moves) and moves[index + 1] - moves[index] < width:
            index += 2
            continue
        kept.append(moves[index])
        index += 1
    return np.array(kept)


def check_record(name, table):
    """Failed checks of one record, one for each check and event."""
    time = table["time"]
    check_scale(name, time, strict=False)
    half = table["vdd"] / 2
    clk, pd, gain, test, ready, g20, g80, t20, t80 = (
        table[key] - half for key in ("clk", "pd", "gain", "test", "ready", "g20", "g80", "t20",
                                      "t80"))
    out = table["out"]
    if pd[0] <= 0:
        raise MeasError(f"{name}: the record must begin in sleep, with pd high")

    releases = edges(time, pd, rising=False)
    sleeps = edges(time, pd, rising=True)
    if not releases:
        raise MeasError(f"{name}: pd never falls through vdd/2")
    clock = np.array(edges(time, clk, rising=True))
    if clock.size < RELEASE_EDGE:
        raise MeasError(f"{name}: clk rises only {clock.size} times")
    period = float(np.median(np.diff(clock)))
    rises = np.array(edges(time, ready, rising=True))
    falls = np.array(edges(time, ready, rising=False))

    # The test select is on while either test line is high. When the gain select moves with the
    # test select on, the two lines swap on one edge, and a gap between them shorter than 2 ns is
    # no move of the test select.
    tested = table["t20"] + table["t80"] - half
    selects = [Select("select", "gain", "the switches move", "switch move", gain, g80,
                      crossings(time, g80), crossings(time, gain)),
               Select("test", "test", "the test current moves", "test move", test, tested,
                      lasting(crossings(time, tested)), crossings(time, test))]
    changes = sorted([(moment, select.pin) for select in selects for moment in select.changes])
    change_times = np.array([moment for moment, _ in changes])

    failures = []

    def fail(check, moment, text, event="release"):
        where = f"{event} at {moment * 1e6:.4f} us"
        failures.append(Failure(check, f"{name}: {check}: {where}: {text}"))

    def level(signal, moment):
        return np.interp(moment, time, signal) > 0

    # ---------------------------------------------------------------- sleep

    if ready[0] > 0:
        fail("sleep", time[0], "ready is high", event="record start")
    for start in [time[0], *sleeps]:
        stop = next((moment for moment in releases if moment > start), time[-1])
        if ((rises > start) & (rises < stop)).any():
            fail("sleep", start, "ready rises while pd is high", event="sleep")
        window = (time > start + DELAY) & (time < stop)
        if (g20[window] <= 0).any() or (g80[window] > 0).any():
            fail("sleep", start, "the switches leave the base gain while pd is high", event="sleep")
        if (t20[window] > 0).any() or (t80[window] > 0).any():
            fail("sleep", start, "the test current is on while pd is high", event="sleep")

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

        def nth(after, count):
            index = np.searchsorted(edges_in, after, side="right") + count - 1
            return edges_in[index] if index < edges_in.size else None

        def with_edge(moment, after, count):
            edge = nth(after, count)
            return edge is not None and edge <= moment <= edge + DELAY

        def inside(moments, start=release, stop=end):
            return moments[(moments > start) & (moments < stop)]

        if level(ready, release):
            fail("early", release, "ready is already high at release")
            continue

        def from_pin(moment, counts, moments=change_times):
            pin_changes = inside(moments)
            return any(with_edge(moment, change, count)
                       for change in pin_changes[pin_changes < moment] for count in counts)

        # A high ready may fall only on the clearing edge of a pin change, which restarts the count.
        anchors = [(release, RELEASE_EDGE, "release")]
        for fall in inside(falls):
            if from_pin(fall, [CLEAR_EDGE]):
                anchors.append((fall, GAIN_EDGES, "clear"))
            else:
                fail("hold", fall, f"ready falls while pd is low, not on clk edge {CLEAR_EDGE} "
                                   "after a gain or test change", event="ready fall")

        # A select moves at the release's load edge or on its own pin's select edges, and then
        # only with ready low for at least a period. A move after the load restarts the count.
        for select in selects:
            for move in inside(select.moves):
                if with_edge(move, release, LOAD_EDGE):
                    continue
                if not from_pin(move, SELECT_EDGES, select.changes):
                    fail(select.check, move, f"{select.moving}, not on clk edge {SELECT_EDGES[0]} "
                                             f"or {SELECT_EDGES[1]} after a {select.pin} change",
                         event=select.event)
                    continue
                anchors.append((move, GAIN_EDGES, "select"))
                risen = rises[(rises > release) & (rises <= move)]
                fallen = falls[(falls > release) & (falls <= move)]
                if risen.size and (fallen.size == 0 or risen[-1] >= fallen[-1]):
                    lead = 0.0
                else:
                    lead = move - (fallen[-1] if fallen.size else release)
                if lead < period - DELAY:
                    fail("lead", move, f"ready is low for {lead * 1e9:.3g} ns before "
                                       f"{select.moving}, under a clock period",
                         event=select.event)

        anchors.sort()
        for index, (anchor, count, kind) in enumerate(anchors):
            following = anchors[index + 1][0] if index + 1 < len(anchors) else end
            expected = nth(anchor, count)
            found = inside(rises, anchor, following)
            event = "release" if kind == "release" else kind
            if found.size == 0:
                if expected is not None and following > expected + DELAY:
                    fail("count", anchor, f"ready does not rise with clk edge {count}", event=event)
                continue
            rise = found[0]
            delay = rise - anchor

            earliest = EARLIEST if kind == "release" else count - 1
            if delay < earliest * period:
                fail("early", anchor, f"ready rises after {delay * 1e6:.4f} us, under {earliest} "
                                      f"periods ({earliest * period * 1e6:.4f} us)", event=event)

            counted = edges_in[(edges_in > anchor) & (edges_in < rise)]
            if counted.size != count or rise - counted[-1] > DELAY:
                behind = (rise - counted[-1]) * 1e9 if counted.size else math.nan
                fail("count", anchor, f"ready rises {behind:.3g} ns after clk edge "
                                      f"{counted.size}, not with edge {count}", event=event)
            if any(start + DELAY < rise < stop for start, stop in stopped):
                fail("stop", anchor, "ready rises while the clock is stopped", event=event)

        # ready high within 1.2 us of the release and of every pin change, unless a later change,
        # a stopped clock or sleep comes first
        deadlines = [(release, "release")] + [(moment, f"{pin} change") for moment, pin in changes
                                              if release < moment < end]
        for index, (moment, event) in enumerate(deadlines):
            due = moment + DEADLINE
            following = deadlines[index + 1][0] if index + 1 < len(deadlines) else math.inf
            if following <= due or due >= end or any(start < due and stop > moment
                                                     for start, stop in stopped):
                continue
            if not level(ready, due):
                fail("late", moment, "ready is not high 1.2 us later", event=event)

        # out within 1% of the final value of each high stretch of ready, at the gain and test
        # current that it selects
        for rise in inside(rises):
            later = inside(falls, rise)
            stop = later[0] if later.size else end
            final = average(time, out, max(rise, stop - TAIL), stop)
            window = (time > rise) & (time < stop)
            values = np.concatenate(([np.interp(rise, time, out)], out[window]))
            error = np.max(np.abs(values - final))
            if error > BAND * abs(final):
                fail("settle", rise, f"out is {100 * error / abs(final):.3g}% from its final "
                                     f"{final:.4g} V after ready rose", event="ready rise")

        # g20 and g80 complementary, each move of one within 2 ns of the other's
        pairs, others = inside(selects[0].moves), inside(crossings(time, g20))
        if (level(g20, release + DELAY) == level(g80, release + DELAY) or pairs.size != others.size
                or (np.abs(pairs - others) > DELAY).any()):
            fail("select", release, "g20 and g80 are not complementary")

        # t20 with the base gain and t80 with the second, never both, halfway between clk edges
        samples = edges_in + period / 2
        for sample in samples[samples < end - DELAY]:
            on20, on80, second = level(t20, sample), level(t80, sample), level(g80, sample)
            if (on20 and on80) or (on20 and second) or (on80 and not second):
                fail("test", sample, f"t20 is {'high' if on20 else 'low'} and t80 "
                                     f"{'high' if on80 else 'low'} with the "
                                     f"{'second' if second else 'base'} gain selected",
                     event="sample")
                break

        # each select at its pin's level after its load edge and after the select edges of every
        # change of its pin that the pin holds that long
        for select in selects:
            checks = [(release, LOAD_EDGE, "release")]
            checks += [(change, SELECT_EDGES[-1], f"{select.pin} change")
                       for change in inside(select.changes)]
            for index, (moment, count, event) in enumerate(checks):
                edge = nth(moment, count)
                following = checks[index + 1][0] if index + 1 < len(checks) else end
                if edge is None or edge + DELAY >= min(following, end):
                    continue
                if level(select.level, edge + DELAY) != level(select.pin_level, edge + DELAY):
                    fail(select.check, moment, f"the {select.pin} select is not at its pin's level "
                                               f"after clk edge {count}", event=event)

    return failures


# ----------------------------------------------------------------------------
# stimulus
# ----------------------------------------------------------------------------

FREQUENCIES = (50e6, 47.5e6, 52.5e6)    # Hz, nominal and +-5%
CURRENTS    = (1e-6, 3.75e-6)           # A, with the test current inside either gain's range
EDGE        = 200e-12                   # s, pd, gain, test and clk
PULSE       = 100e-9                    # s, pd pulse in the count, crossing to crossing
STOP_AFTER  = 40                        # rising edges from the last release to the stop
STOP_EDGES  = 15                        # rising edges left out
SETTLED     = 1.2e-6                    # s between a change and the next event

# clock phases of the awake pin changes, one row a run
PHASES = ((0.15, 0.55, 0.35, 0.75),
          (0.40, 0.80, 0.60, 0.20),
          (0.65, 0.25, 0.85, 0.45),
          (0.90, 0.50, 0.10, 0.70),
          (0.30, 0.70, 0.50, 0.15),
          (0.55, 0.10, 0.80, 0.35))

# clock phases of the test pin's changes and of the changes of both pins, one row a run
TEST_PHASES = ((0.25, 0.65, 0.45, 0.85, 0.50, 0.15),
               (0.50, 0.90, 0.70, 0.10, 0.75, 0.40),
               (0.75, 0.15, 0.20, 0.35, 0.90, 0.65),
               (0.10, 0.40, 0.80, 0.60, 0.25, 0.85),
               (0.35, 0.85, 0.15, 0.55, 0.40, 0.70),
               (0.60, 0.30, 0.55, 0.80, 0.15, 0.25))


@dataclass
class Plan:
    name: str
    period: float
    current: float
    hold_high: bool                     # clk level while stopped
    releases: list                      # pd falling crossings, s
    sleeps: list                        # pd rising crossings, s
    clock: list                         # clk rising crossings, s
    gains: list                         # gain crossings (s, level 0 or 1)
    tests: list                         # test crossings (s, level 0 or 1)
    end: float


def plan(frequency, current, index):
    """Stimulus of one run: releases at each pair of gain and test levels, changes of either pin
    awake and asleep, alone, together and on successive edges, a pd pulse in a count, and a clock
    stop in the count after it.

    Each pd, gain and test crossing is placed at a set phase of the clock. The short gain pulse
    holds a rising clk edge in even runs and none in odd ones."""
    period = 1 / frequency
    shift = 0.05 * (index % 2)
    up, down, again, back = PHASES[index % len(PHASES)]
    test_on, with_test, test_off, together, successive, test_back = \
        TEST_PHASES[index % len(TEST_PHASES)]

    def at(moment, phase):
        return (math.ceil(moment / period - phase - shift) + phase + shift) * period

    # awake at the base gain: up, down and a pulse shorter than a period
    first = at(0.3e-6, 0.30)
    rise = at(first + 1.3e-6, up)
    fall = at(rise + SETTLED, down)
    blip = at(fall + SETTLED, 0.70 if index % 2 == 0 else 0.20)
    blip_end = blip + period / 2

    # the test current on alone, the gain up under it, the test current off alone, both pins at
    # once, and the test pin then the gain pin a period apart
    test_up = at(blip + SETTLED, test_on)
    gain_under_test = at(test_up + SETTLED, with_test)
    test_down = at(gain_under_test + SETTLED, test_off)
    both = at(test_down + SETTLED, together)
    test_first = at(both + SETTLED, successive)
    gain_next = test_first + period

    # test up in sleep and released at the second gain with the test current on, then a gain
    # change that the pin takes back during its count, and a test change in the same count
    first_sleep = at(test_first + SETTLED, 0.20)
    asleep = first_sleep + 0.1e-6
    second = at(first_sleep + 0.3e-6, 0.70)
    restart = at(second + 1.3e-6, again)
    restart_back = at(restart + 0.3e-6, back)
    test_in_count = at(restart_back + 0.3e-6, test_back)

    # gain down and test up in sleep, then gain up and test down during a pd pulse in the next
    # count
    second_sleep = at(test_in_count + SETTLED, 0.65)
    asleep_gain = second_sleep + 0.1e-6
    asleep_test = second_sleep + 0.2e-6
    third = at(second_sleep + 0.3e-6, 0.85)
    pulse = at(third + 0.5e-6, 0.15)
    gain_in_pulse = pulse + PULSE / 3
    test_in_pulse = pulse + 2 * PULSE / 3
    fourth = pulse + PULSE
    end = math.ceil((fourth + 2.0e-6) * 1e9) * 1e-9

    # the clock stops after its 40th rising edge from the last release
    clock = [k * period for k in range(1, math.floor((end - EDGE) / period) + 1)]
    after = [k for k, moment in enumerate(clock) if moment > fourth]
    skipped = set(after[STOP_AFTER:STOP_AFTER + STOP_EDGES])
    clock = [moment for k, moment in enumerate(clock) if k not in skipped]

    gains = [(rise, 1), (fall, 0), (blip, 1), (blip_end, 0), (gain_under_test, 1), (both, 0),
             (gain_next, 1), (restart, 0), (restart_back, 1), (asleep_gain, 0),
             (gain_in_pulse, 1)]
    tests = [(test_up, 1), (test_down, 0), (both, 1), (test_first, 0), (asleep, 1),
             (test_in_count, 0), (asleep_test, 1), (test_in_pulse, 0)]
    name = f"{frequency / 1e6:g}mhz_{current * 1e6:g}ua".replace(".", "p")
    return Plan(name, period, current, index % 2 == 1, [first, second, third, fourth],
                [first_sleep, second_sleep, pulse], clock, gains, tests, end)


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
    gain = [(moment, "{vdd}" if high else 0) for moment, high in item.gains]
    test = [(moment, "{vdd}" if high else 0) for moment, high in item.tests]
    lines = [f"* {STIMULUS}  {item.name}, written by meas.logic",
             f".param iin_prog={item.current:g}",
             f".csparam stop={item.end * 1e9:.0f}n",
             "vclks  clks   0      pwl("]
    lines += [f"+ {point}" for point in pwl(clock_transitions(item), 0)]
    lines += ["+ )", "vpds   pds    0      pwl("]
    lines += [f"+ {point}" for point in pwl(pd, "{vdd}")]
    lines += ["+ )", "vgains gains  0      pwl("]
    lines += [f"+ {point}" for point in pwl(gain, 0)]
    lines += ["+ )", "vtests tests  0      pwl("]
    lines += [f"+ {point}" for point in pwl(test, 0)]
    lines += ["+ )", ""]
    return "\n".join(lines)


def verify(item, table):
    """Raise unless the record shows the run's planned pd, gain and clock."""
    time = table["time"]
    check_scale(item.name, time, strict=False)
    half = table["vdd"] / 2
    if time[-1] < item.end - 1e-12:
        raise MeasError(f"{item.name}: the record ends at {time[-1] * 1e6:.4f} us, "
                        f"before {item.end * 1e6:.4f} us")
    for label, found, planned in (
            ("pd falls", edges(time, table["pd"] - half, rising=False), item.releases),
            ("pd rises", edges(time, table["pd"] - half, rising=True), item.sleeps),
            ("gain changes", crossings(time, table["gain"] - half),
             [moment for moment, _ in item.gains]),
            ("test changes", crossings(time, table["test"] - half),
             [moment for moment, _ in item.tests]),
            ("clk rises", edges(time, table["clk"] - half, rising=True), item.clock)):
        if len(found) != len(planned) or np.max(np.abs(np.subtract(found, planned))) > 1e-9:
            raise MeasError(f"{item.name}: {label} {len(found)} times, not as planned "
                            f"({len(planned)} times)")


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

# A run takes about 0.5 ms of wall time for each nanosecond simulated, and a stalled co-simulation
# never ends, so each run is bounded by its length in largest time steps, at 20 ms a step.
MAX_STEP      = 1e-9     # s, the deck's largest time step
STEP_TIME_OUT = 20e-3    # s of wall time for each largest step
BASE_TIME_OUT = 60.0     # s


def time_out(item):
    return BASE_TIME_OUT + STEP_TIME_OUT * item.end / MAX_STEP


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
    """Run folder holding the deck, its includes that name $ROOT, and the stimulus.

    Each d_cosim image is reached through a lower-case link in the folder."""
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
                (work / source.name).write_text(resolved(link_images(text, work, ROOT)))
                line = f".include {source.name}"
        lines.append(line)
    (work / DECK.name).write_text("\n".join(lines) + "\n")
    (work / STIMULUS).write_text(stimulus(item))
    return work


def run_benches(folder, items):
    works = [prepare(folder, item) for item in items]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        statuses = list(pool.map(lambda pair: run_ngspice(pair[0], DECK.name, time_out(pair[1])),
                                 zip(works, items)))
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

END_LINE        = "reset_test_end"
RESET_TIME_OUT  = 120.0     # s, for iverilog and for vvp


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
                                str(RESET_BENCH)], capture_output=True, text=True,
                               timeout=RESET_TIME_OUT)
        (work / "iverilog.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0 or not image.is_file():
            raise MeasError(f"iverilog failed on the reset test, see {work / 'iverilog.log'}")
        result = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True,
                                text=True, timeout=RESET_TIME_OUT)
    except FileNotFoundError as error:
        raise MeasError(f"{error.filename} not found") from None
    except subprocess.TimeoutExpired as error:
        raise MeasError(f"{error.cmd[0]} did not finish the reset test within "
                        f"{RESET_TIME_OUT:.0f} s") from None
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
