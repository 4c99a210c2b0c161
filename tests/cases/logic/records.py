# ============================================================================
# records.py : synthetic sequencer records for the logic checker
# ============================================================================
import numpy as np

from meas import logic

VDD        = 1.2
EDGE       = 200e-12    # s, clk and pd
READY_EDGE = 150e-12    # s
GRID       = 2e-9       # s between rows away from edges
SLEEP_TAU  = 20e-9      # s, out pulled down in sleep


def pwl(rows, transitions, start, width):
    """Levels at rows for ordered level changes (time, level), each ramp centred on its time."""
    values = np.full_like(rows, float(start))
    level = start
    for moment, new in transitions:
        values += (new - level) * np.clip((rows - moment + width / 2) / width, 0, 1)
        level = new
    return values


def ready_transitions(item, edge, restart, timer, rise_delay, fall_delay):
    """Ready as a sequencer counting rising clk edges from each release would drive it."""
    clock = np.array(item.clock)
    ends = [next((moment for moment in item.sleeps if moment > release), None)
            for release in item.releases]
    transitions = []
    carried = np.array([])
    for index, (release, end) in enumerate(zip(item.releases, ends)):
        stop = item.end if end is None else end
        ticks = clock[(clock > release) & (clock < stop)]
        counted = ticks if restart else np.concatenate((carried, ticks))
        wanted = edge.get(index, logic.WAKE_EDGES) if isinstance(edge, dict) else edge
        if counted.size < wanted:
            carried = counted
            continue
        carried = np.array([])
        rise = counted[wanted - 1] + rise_delay
        if timer:
            rise = ticks[0] + (wanted - 1) * item.period + rise_delay
        if rise >= stop:
            continue
        transitions.append((rise, VDD))
        if end is not None:
            transitions.append((end + fall_delay, 0.0))
    return transitions


def out_wave(rows, item, tau, final):
    """out settling to final from each release, pulled down in sleep."""
    out = np.zeros_like(rows)
    events = sorted([(moment, True) for moment in item.releases] +
                    [(moment, False) for moment in item.sleeps])
    level = 0.0
    for k, (moment, awake) in enumerate(events):
        stop = events[k + 1][0] if k + 1 < len(events) else np.inf
        inside = (rows >= moment) & (rows < stop)
        elapsed = rows[inside] - moment
        if awake:
            out[inside] = final - (final - level) * np.exp(-elapsed / tau)
            level = final - (final - level) * np.exp(-(stop - moment) / tau)
        else:
            out[inside] = level * np.exp(-elapsed / SLEEP_TAU)
            level = level * np.exp(-(stop - moment) / SLEEP_TAU)
    return out


def record(item=None, edge=logic.WAKE_EDGES, restart=True, timer=False, rise_delay=0.3e-9,
           fall_delay=0.3e-9, tau=40e-9, final=0.5, extra=(), invert=False):
    """Columns of one record on the run's plan, with the sequencer's faults as options."""
    item = item or logic.plan(50e6, 1e-6, 0)
    clock_changes = []
    for moment in item.clock:
        clock_changes += [(moment, VDD), (moment + item.period / 2, 0.0)]
    pd_changes = sorted([(moment, 0.0) for moment in item.releases] +
                        [(moment, VDD) for moment in item.sleeps])
    ready_changes = sorted(ready_transitions(item, edge, restart, timer, rise_delay, fall_delay)
                           + list(extra))

    rows = np.arange(0, item.end, GRID)
    for changes, width in ((clock_changes, EDGE), (pd_changes, EDGE),
                           (ready_changes, READY_EDGE)):
        for moment, _ in changes:
            rows = np.append(rows, [moment - width / 2, moment + width / 2])
    rows = np.unique(np.append(rows[(rows >= 0) & (rows <= item.end)], item.end))

    ready = pwl(rows, ready_changes, 0.0, READY_EDGE)
    if invert:
        ready = VDD - ready
    return {
        "time":  rows,
        "clk":   pwl(rows, clock_changes, 0.0, EDGE),
        "pd":    pwl(rows, pd_changes, VDD, EDGE),
        "out":   out_wave(rows, item, tau, final),
        "ready": ready,
        "vdd":   np.full_like(rows, VDD),
    }


def write(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([columns[name] for name in logic.COLUMNS]), fmt="%.10e",
               header="time v(clk) v(pd) v(out) v(ready) v(vdd)", comments=" ")
