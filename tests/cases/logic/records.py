# ============================================================================
# records.py : synthetic sequencer records for the logic checker
# ============================================================================
import numpy as np

from meas import logic

VDD        = 1.2
EDGE       = 200e-12    # s, clk, pd and gain
READY_EDGE = 150e-12    # s, ready and the switches
OUTPUT     = 0.3e-9     # s from a clk edge to an output's crossing
GRID       = 2e-9       # s between rows away from edges
SLEEP_TAU  = 20e-9      # s, out pulled down in sleep
FINALS     = (0.42, 0.78)   # V, out at 6 uA at the base and the second gain


def pwl(rows, transitions, start, width):
    """Levels at rows for ordered level changes (time, level), each ramp centred on its time."""
    values = np.full_like(rows, float(start))
    level = start
    for moment, new in transitions:
        values += (new - level) * np.clip((rows - moment + width / 2) / width, 0, 1)
        level = new
    return values


def pin_level(item, moment):
    level = 0
    for change, high in item.gains:
        if change < moment:
            level = high
    return level


def sequencer(item, edge, gain_edge, restart, timer, rise_delay, fall_delay, select_on_clear,
              clear_late, ignore_pin, keep_in_sleep):
    """Ready and select changes (time, level) as the sequencer drives them, edge by edge.

    Ready rises with the edge-th rising edge after a release, or the gain_edge-th after the edge
    that saw a change of the synchronised pin. The faults change single steps of that."""
    clock = np.array(item.clock)
    ends = [next((moment for moment in item.sleeps if moment > release), None)
            for release in item.releases]
    ready_changes, select_changes = [], []
    select = 0
    carried = 0

    for index, (release, end) in enumerate(zip(item.releases, ends)):
        stop = item.end if end is None else end
        ticks = clock[(clock > release) & (clock < stop)]
        first, second, ready = 0, 0, False
        since = carried if not restart else 0
        target = edge.get(index, logic.RELEASE_EDGE) if isinstance(edge, dict) else edge
        timed = timer

        for k, moment in enumerate(ticks, 1):
            synced = k > logic.SYNC_EDGES
            change = synced and second != select and not ignore_pin
            new_select = select
            if not synced:
                new_select = first
            elif change and (not ready or select_on_clear or clear_late):
                new_select = second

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
            select = new_select
            first, second = pin_level(item, moment), first

        carried = since if not ready else 0
        if end is not None:
            if ready:
                ready_changes.append((end + fall_delay, 0.0))
            if select and not keep_in_sleep:
                select_changes.append((end + OUTPUT, 0))
                select = 0
    return sorted(ready_changes), sorted(select_changes)


def out_wave(rows, item, selects, tau, finals):
    """out settling to the selected gain's final from each release and switch move, pulled down
    in sleep."""
    out = np.zeros_like(rows)
    events = sorted([(moment, "awake") for moment in item.releases] +
                    [(moment, "sleep") for moment in item.sleeps] +
                    [(moment, "select") for moment, _ in selects])
    level, awake, select = 0.0, False, 0
    for k, (moment, kind) in enumerate(events):
        stop = events[k + 1][0] if k + 1 < len(events) else np.inf
        if kind == "awake":
            awake = True
        elif kind == "sleep":
            awake = False
        else:
            select = next(new for when, new in selects if when == moment)
        inside = (rows >= moment) & (rows < stop)
        elapsed = rows[inside] - moment
        if awake:
            final = finals[select]
            out[inside] = final - (final - level) * np.exp(-elapsed / tau)
            level = final - (final - level) * np.exp(-(stop - moment) / tau)
        else:
            out[inside] = level * np.exp(-elapsed / SLEEP_TAU)
            level = level * np.exp(-(stop - moment) / SLEEP_TAU)
    return out


def record(item=None, edge=None, gain_edge=None, restart=True, timer=False, rise_delay=0.0,
           fall_delay=0.3e-9, tau=40e-9, finals=FINALS, extra=(), extra_select=(),
           invert=False, select_on_clear=False, clear_late=False, ignore_pin=False,
           keep_in_sleep=False, g20_delay=0.0, spikes=()):
    """Columns of one record on the run's plan, with the sequencer's faults as options."""
    item = item or logic.plans()[0]
    edge = logic.RELEASE_EDGE if edge is None else edge
    gain_edge = logic.GAIN_EDGES if gain_edge is None else gain_edge
    clock_changes = []
    for moment in item.clock:
        clock_changes += [(moment, VDD), (moment + item.period / 2, 0.0)]
    pd_changes = sorted([(moment, 0.0) for moment in item.releases] +
                        [(moment, VDD) for moment in item.sleeps])
    gain_changes = [(moment, VDD * high) for moment, high in item.gains]
    ready_changes, selects = sequencer(item, edge, gain_edge, restart, timer, rise_delay,
                                       fall_delay, select_on_clear, clear_late, ignore_pin,
                                       keep_in_sleep)
    ready_changes = sorted(ready_changes + list(extra))
    selects = sorted(selects + list(extra_select))
    g80_changes = [(moment, VDD * high) for moment, high in selects]
    g20_changes = [(moment + g20_delay, VDD * (1 - high)) for moment, high in selects]

    rows = np.arange(0, item.end, GRID)
    for changes, width in ((clock_changes, EDGE), (pd_changes, EDGE), (gain_changes, EDGE),
                           (ready_changes, READY_EDGE), (g80_changes, READY_EDGE),
                           (g20_changes, READY_EDGE)):
        for moment, _ in changes:
            rows = np.append(rows, [moment - width / 2, moment + width / 2])
    rows = np.unique(np.append(rows[(rows >= 0) & (rows <= item.end)], item.end))

    ready = pwl(rows, ready_changes, 0.0, READY_EDGE)
    if invert:
        ready = VDD - ready
    out = out_wave(rows, item, selects, tau, finals)
    for moment, size in spikes:
        out += size * np.exp(-((rows - moment) / 10e-9) ** 2)
    return {
        "time":  rows,
        "clk":   pwl(rows, clock_changes, 0.0, EDGE),
        "pd":    pwl(rows, pd_changes, VDD, EDGE),
        "gain":  pwl(rows, gain_changes, 0.0, EDGE),
        "out":   out,
        "ready": ready,
        "g20":   pwl(rows, g20_changes, VDD, READY_EDGE),
        "g80":   pwl(rows, g80_changes, 0.0, READY_EDGE),
        "vdd":   np.full_like(rows, VDD),
    }


def write(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([columns[name] for name in logic.COLUMNS]), fmt="%.10e",
               header="time v(clk) v(pd) v(gain) v(out) v(ready) v(xdut.g20) v(xdut.g80) v(vdd)",
               comments=" ")
