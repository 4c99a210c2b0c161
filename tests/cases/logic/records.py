# ============================================================================
# records.py : synthetic sequencer records for the logic checker
# ============================================================================
import numpy as np

from meas import logic

VDD        = 1.2
EDGE       = 200e-12    # s, clk, pd, gain and test
READY_EDGE = 150e-12    # s, ready and the switches
OUTPUT     = 0.3e-9     # s from a clk edge to an output's crossing
GRID       = 2e-9       # s between rows away from edges
SLEEP_TAU  = 20e-9      # s, out pulled down in sleep
REFERENCE  = 0.3        # V
RESISTORS  = (20e3, 80e3)       # Ohm, base and second gain
TEST       = (10e-6, 2.5e-6)    # A, test current at the base and the second gain


def final(current, select, test):
    """out at the plan's input current, the gain select and the test select."""
    return REFERENCE + (current + test * TEST[select]) * RESISTORS[select]


def pwl(rows, transitions, start, width):
    """Levels at rows for ordered level changes (time, level), each ramp centred on its time."""
    values = np.full_like(rows, float(start))
    level = start
    for moment, new in transitions:
        values += (new - level) * np.clip((rows - moment + width / 2) / width, 0, 1)
        level = new
    return values


def pin_level(changes, moment):
    level = 0
    for change, high in changes:
        if change < moment:
            level = high
    return level


def sequencer(item, edge, gain_edge, restart, timer, rise_delay, fall_delay, select_on_clear,
              clear_late, ignore_pin, keep_in_sleep, test_on_clear, ignore_test, test_in_sleep):
    """Ready, select and test select changes (time, level) as the sequencer drives them, edge by
    edge.

    Ready rises with the edge-th rising edge after a release, or the gain_edge-th after the edge
    that saw a change of either synchronised pin. The faults change single steps of that."""
    clock = np.array(item.clock)
    ends = [next((moment for moment in item.sleeps if moment > release), None)
            for release in item.releases]
    ready_changes, select_changes, test_changes = [], [], []
    select, tested = 0, 0
    carried = 0

    for index, (release, end) in enumerate(zip(item.releases, ends)):
        stop = item.end if end is None else end
        ticks = clock[(clock > release) & (clock < stop)]
        gains, tests, ready = [0, 0], [0, 0], False
        since = carried if not restart else 0
        target = edge.get(index, logic.RELEASE_EDGE) if isinstance(edge, dict) else edge
        timed = timer

        for k, moment in enumerate(ticks, 1):
            synced = k > logic.SYNC_EDGES
            gain_change = synced and gains[1] != select and not ignore_pin
            test_change = synced and tests[1] != tested and not ignore_test
            change = gain_change or test_change
            new_select, new_tested = select, tested
            if not synced:
                new_select, new_tested = gains[0], tests[0]
            else:
                if gain_change and (not ready or select_on_clear or clear_late):
                    new_select = gains[1]
                if test_change and (not ready or test_on_clear or clear_late):
                    new_tested = tests[1]

            if change:
                if ready and not clear_late:
                    ready = False
                    ready_changes.append((moment + OUTPUT, 0.0))
                elif ready and clear_late:
                    ready = False
                    ready_changes.append((moment + item.period + OUTPUT, 0.0))
                since, target, timed = 0, gain_edge, False
            else:
                since += 1
                rise = moment if not timed else ticks[0] + (target - 1) * item.period
                if not ready and since == target and rise < stop:
                    ready = True
                    ready_changes.append((rise + OUTPUT + rise_delay, VDD))

            if new_select != select:
                select_changes.append((moment + OUTPUT, new_select))
            if new_tested != tested:
                test_changes.append((moment + OUTPUT, new_tested))
            select, tested = new_select, new_tested
            gains = [pin_level(item.gains, moment), gains[0]]
            tests = [pin_level(item.tests, moment), tests[0]]

        carried = since if not ready else 0
        if end is not None:
            if ready:
                ready_changes.append((end + fall_delay, 0.0))
            if select and not keep_in_sleep:
                select_changes.append((end + OUTPUT, 0))
                select = 0
            if tested and not test_in_sleep:
                test_changes.append((end + OUTPUT, 0))
                tested = 0
    return sorted(ready_changes), sorted(select_changes), sorted(test_changes)


def states(selects, tests):
    """(time, select, test select) after each move of either, in order."""
    events = sorted([(moment, "select", level) for moment, level in selects] +
                    [(moment, "test", level) for moment, level in tests])
    select, tested, result = 0, 0, []
    for moment, kind, level in events:
        if kind == "select":
            select = level
        else:
            tested = level
        result.append((moment, select, tested))
    return result


def out_wave(rows, item, moves, tau, finals):
    """out settling to the final of the selected gain and test current from each release and
    select move, pulled down in sleep."""
    out = np.zeros_like(rows)
    events = sorted([(moment, "awake", None) for moment in item.releases] +
                    [(moment, "sleep", None) for moment in item.sleeps] +
                    [(moment, "state", (select, tested)) for moment, select, tested in moves])
    level, awake, state = 0.0, False, (0, 0)
    for k, (moment, kind, value) in enumerate(events):
        stop = events[k + 1][0] if k + 1 < len(events) else np.inf
        if kind == "awake":
            awake = True
        elif kind == "sleep":
            awake = False
        else:
            state = value
        inside = (rows >= moment) & (rows < stop)
        elapsed = rows[inside] - moment
        if awake:
            target = finals(*state)
            out[inside] = target - (target - level) * np.exp(-elapsed / tau)
            level = target - (target - level) * np.exp(-(stop - moment) / tau)
        else:
            out[inside] = level * np.exp(-elapsed / SLEEP_TAU)
            level = level * np.exp(-(stop - moment) / SLEEP_TAU)
    return out


def record(item=None, edge=None, gain_edge=None, restart=True, timer=False, rise_delay=0.0,
           fall_delay=0.3e-9, tau=40e-9, finals=None, extra=(), extra_select=(), extra_test=(),
           invert=False, select_on_clear=False, clear_late=False, ignore_pin=False,
           keep_in_sleep=False, g20_delay=0.0, spikes=(), test_on_clear=False, ignore_test=False,
           test_in_sleep=False, swap_tests=False, test_delay=0.0):
    """Columns of one record on the run's plan, with the sequencer's faults as options."""
    item = item or logic.plans()[0]
    edge = logic.RELEASE_EDGE if edge is None else edge
    gain_edge = logic.GAIN_EDGES if gain_edge is None else gain_edge
    finals = finals or (lambda select, tested: final(item.current, select, tested))
    clock_changes = []
    for moment in item.clock:
        clock_changes += [(moment, VDD), (moment + item.period / 2, 0.0)]
    pd_changes = sorted([(moment, 0.0) for moment in item.releases] +
                        [(moment, VDD) for moment in item.sleeps])
    gain_changes = [(moment, VDD * high) for moment, high in item.gains]
    test_pin_changes = [(moment, VDD * high) for moment, high in item.tests]
    ready_changes, selects, tests = sequencer(item, edge, gain_edge, restart, timer, rise_delay,
                                              fall_delay, select_on_clear, clear_late,
                                              ignore_pin, keep_in_sleep, test_on_clear,
                                              ignore_test, test_in_sleep)
    ready_changes = sorted(ready_changes + list(extra))
    selects = sorted(selects + list(extra_select))
    tests = sorted(tests + list(extra_test))
    g80_changes = [(moment, VDD * high) for moment, high in selects]
    g20_changes = [(moment + g20_delay, VDD * (1 - high)) for moment, high in selects]

    # t20 and t80 from the two selects, t80 with the second gain
    moves = states(selects, tests)
    t20_changes, t80_changes, t20, t80 = [], [], 0, 0
    for moment, select, tested in moves:
        new20, new80 = tested * (1 - select), tested * select
        if swap_tests:
            new20, new80 = new80, new20
        if new20 != t20:
            t20_changes.append((moment + test_delay, VDD * new20))
        if new80 != t80:
            t80_changes.append((moment, VDD * new80))
        t20, t80 = new20, new80

    rows = np.arange(0, item.end, GRID)
    for changes, width in ((clock_changes, EDGE), (pd_changes, EDGE), (gain_changes, EDGE),
                           (test_pin_changes, EDGE), (ready_changes, READY_EDGE),
                           (g80_changes, READY_EDGE), (g20_changes, READY_EDGE),
                           (t20_changes, READY_EDGE), (t80_changes, READY_EDGE)):
        for moment, _ in changes:
            rows = np.append(rows, [moment - width / 2, moment + width / 2])
    rows = np.unique(np.append(rows[(rows >= 0) & (rows <= item.end)], item.end))

    ready = pwl(rows, ready_changes, 0.0, READY_EDGE)
    if invert:
        ready = VDD - ready
    out = out_wave(rows, item, moves, tau, finals)
    for moment, size in spikes:
        out += size * np.exp(-((rows - moment) / 10e-9) ** 2)
    return {
        "time":  rows,
        "clk":   pwl(rows, clock_changes, 0.0, EDGE),
        "pd":    pwl(rows, pd_changes, VDD, EDGE),
        "gain":  pwl(rows, gain_changes, 0.0, EDGE),
        "test":  pwl(rows, test_pin_changes, 0.0, EDGE),
        "out":   out,
        "ready": ready,
        "g20":   pwl(rows, g20_changes, VDD, READY_EDGE),
        "g80":   pwl(rows, g80_changes, 0.0, READY_EDGE),
        "t20":   pwl(rows, t20_changes, 0.0, READY_EDGE),
        "t80":   pwl(rows, t80_changes, 0.0, READY_EDGE),
        "vdd":   np.full_like(rows, VDD),
    }


def write(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([columns[name] for name in logic.COLUMNS]), fmt="%.10e",
               header="time v(clk) v(pd) v(gain) v(test) v(out) v(ready) v(xdut.g20) v(xdut.g80) "
                      "v(xdut.t20) v(xdut.t80) v(vdd)",
               comments=" ")
