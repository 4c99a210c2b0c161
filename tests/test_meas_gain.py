# ============================================================================
# test_meas_gain.py : settling and ready around gain changes
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import gain
from meas.common import MeasError

CASES   = ROOT / "tests" / "cases" / "meas"
VDD     = 1.2
TIME    = np.arange(0, 8001) * 0.5e-9       # 0 to 4 us
RELEASE = 0.5e-6
READY   = 1.3e-6
TAU     = 60e-9
IIN     = 5e-6
EDGE    = 2e-9

# out at iin = 5 uA for each level of the gain pin
LEVEL = {True: 0.3 + IIN * 80e3, False: 0.3 + IIN * 20e3}


def logic(time, moments, start_high):
    """Logic level that toggles at each moment, the middle of a 2 ns edge."""
    level = np.full_like(time, VDD if start_high else 0.0)
    sign = -1 if start_high else 1
    for moment in moments:
        level = level + sign * VDD * np.clip((time - moment) / EDGE + 0.5, 0, 1)
        sign = -sign
    return level


def exponentials(time, start, steps):
    """Out from start, heading for each (moment, target, tau) along an exponential."""
    out = np.full_like(time, start)
    value, previous = start, None
    for moment, target, tau in steps:
        if previous is not None:
            last_moment, last_target, last_tau = previous
            value = last_target + (value - last_target) * np.exp(-(moment - last_moment) / last_tau)
        after = time >= moment
        out[after] = target + (value - target) * np.exp(-(time[after] - moment) / tau)
        previous = (moment, target, tau)
    return out


def write_gain(folder, pd, pin, out, ready, iin=None, time=TIME, name="gain.dat"):
    iin = np.full_like(time, IIN) if iin is None else iin
    columns = [time, pd, pin, out, ready, np.full_like(time, VDD), iin]
    np.savetxt(folder / name, np.column_stack(columns), fmt="%.10e",
               header="time v(pd) v(gain) v(out) v(ready) v(vdd) iin", comments=" ")


class Change:
    """A change of the gain pin with its ready fall and rise and out's delay and time constant."""

    def __init__(self, moment, fall, rise, delay=40e-9, tau=TAU):
        self.moment, self.fall, self.rise, self.delay, self.tau = moment, fall, rise, delay, tau


def record(folder, changes, time=TIME, iin=None, extra=()):
    """Record of a release at 0.5 us with the pin high and the given changes, and their out levels."""
    pd = logic(time, [RELEASE], True)
    pin = logic(time, [change.moment for change in changes], True)
    ready_moments = [READY]
    steps = [(RELEASE, LEVEL[True], TAU)]
    levels = []
    high = True
    for change in changes:
        ready_moments += [change.fall, change.rise]
        levels.append((LEVEL[high], LEVEL[not high]))
        high = not high
        steps.append((change.moment + change.delay, LEVEL[high], change.tau))
    steps = sorted(steps + list(extra))
    out = exponentials(time, 0.0, steps)
    write_gain(folder, pd, pin, out, logic(time, ready_moments, False), iin=iin, time=time)
    return levels


def rewrite(folder, column, values):
    table = np.loadtxt(folder / "gain.dat", skiprows=1)
    table[:, column] = values
    np.savetxt(folder / "gain.dat", table, fmt="%.10e",
               header="time v(pd) v(gain) v(out) v(ready) v(vdd) iin", comments=" ")


# one change with ready and out on time
ONE = [Change(1.5e-6, 1.52e-6, 2.34e-6)]


def answer(change, old, new):
    """Settle (s), ready (s) and lead (s) of a change from out = old to out = new."""
    settle = change.delay + change.tau * np.log(abs(new - old) / (0.01 * abs(new)))
    leave = change.moment + change.delay - change.tau * np.log(1 - 0.01 * abs(old) / abs(new - old))
    return settle, change.rise - change.moment, leave - change.fall


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_one_change(tmp_path):
    change = Change(1.5e-6, fall=1.52e-6, rise=2.34e-6)
    levels = record(tmp_path, [change])
    settle, ready, lead = answer(change, *levels[0])
    figures = gain.figures(tmp_path)
    assert list(figures) == ["change1_settle_us", "change1_ready_us", "change1_lead_ns",
                             "change_settle_us", "change_ready_us", "change_ready_margin_us",
                             "change_ready_lead_ns"]
    assert settle == pytest.approx(40e-9 + 60e-9 * np.log(0.3 / 0.004))
    assert figures["change1_settle_us"] == pytest.approx(settle * 1e6, abs=1e-4)
    assert figures["change1_ready_us"] == pytest.approx(0.84, abs=1e-5)
    assert figures["change1_lead_ns"] == pytest.approx(lead * 1e9, abs=0.05)
    assert 21.3 < figures["change1_lead_ns"] < 21.5
    assert figures["change_settle_us"] == figures["change1_settle_us"]
    assert figures["change_ready_us"] == figures["change1_ready_us"]
    assert figures["change_ready_margin_us"] == pytest.approx((ready - settle) * 1e6, abs=1e-4)
    assert figures["change_ready_lead_ns"] == figures["change1_lead_ns"]


def test_both_directions(tmp_path):
    changes = [Change(1.5e-6, 1.52e-6, 2.34e-6), Change(2.8e-6, 2.82e-6, 3.6e-6, tau=45e-9)]
    levels = record(tmp_path, changes)
    assert levels == [(LEVEL[True], LEVEL[False]), (LEVEL[False], LEVEL[True])]
    figures = gain.figures(tmp_path)
    for number, (change, (old, new)) in enumerate(zip(changes, levels), 1):
        settle, ready, lead = answer(change, old, new)
        assert figures[f"change{number}_settle_us"] == pytest.approx(settle * 1e6, abs=1e-4)
        assert figures[f"change{number}_ready_us"] == pytest.approx(ready * 1e6, abs=1e-5)
        assert figures[f"change{number}_lead_ns"] == pytest.approx(lead * 1e9, abs=0.05)


def test_ready_falling_late_gives_negative_lead(tmp_path):
    # out leaves its old band 41.4 ns after the change, ready falls 10 ns later
    change = Change(1.5e-6, fall=1.5514e-6, rise=2.34e-6)
    levels = record(tmp_path, [change])
    lead = answer(change, *levels[0])[2]
    assert lead == pytest.approx(-10e-9, abs=0.1e-9)
    assert gain.figures(tmp_path)["change_ready_lead_ns"] == pytest.approx(lead * 1e9, abs=0.05)


def test_ready_before_settle_gives_negative_margin(tmp_path):
    change = Change(1.5e-6, fall=1.52e-6, rise=1.7e-6, tau=80e-9)
    levels = record(tmp_path, [change])
    settle, ready, _ = answer(change, *levels[0])
    figures = gain.figures(tmp_path)
    assert figures["change_ready_margin_us"] == pytest.approx((ready - settle) * 1e6, abs=1e-4)
    assert figures["change_ready_margin_us"] < -0.1


@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_of_each_change(tmp_path, order):
    # slow out and late ready against fast out, early ready and a late fall of ready
    slow = dict(delay=40e-9, tau=80e-9, fall_after=20e-9, rise_after=1.0e-6)
    fast = dict(delay=40e-9, tau=40e-9, fall_after=46e-9, rise_after=0.6e-6)
    kinds = [slow, fast] if order == "first" else [fast, slow]
    changes = [Change(moment, moment + kind["fall_after"], moment + kind["rise_after"],
                      kind["delay"], kind["tau"])
               for moment, kind in zip((1.5e-6, 2.7e-6), kinds)]
    levels = record(tmp_path, changes)
    answers = [answer(change, *pair) for change, pair in zip(changes, levels)]
    slow_index = 0 if order == "first" else 1

    # the worst settle and ready come from one change, the worst margin and lead from the other
    settles, readies, leads = zip(*answers)
    margins = [ready - settle for settle, ready in zip(settles, readies)]
    assert np.argmax(settles) == np.argmax(readies) == slow_index
    assert np.argmin(margins) == np.argmin(leads) == 1 - slow_index
    assert min(leads) < 0 < max(leads)

    figures = gain.figures(tmp_path)
    assert figures["change_settle_us"] == pytest.approx(max(settles) * 1e6, abs=1e-4)
    assert figures["change_ready_us"] == pytest.approx(max(readies) * 1e6, abs=1e-5)
    assert figures["change_ready_margin_us"] == pytest.approx(min(margins) * 1e6, abs=1e-4)
    assert figures["change_ready_lead_ns"] == pytest.approx(min(leads) * 1e9, abs=0.05)


def test_changes_in_sleep_are_ignored(tmp_path):
    # the pin toggles twice before release, so it is high again at release
    change = Change(1.5e-6, fall=1.52e-6, rise=2.34e-6)
    levels = record(tmp_path, [change])
    rewrite(tmp_path, 2, logic(TIME, [0.1e-6, 0.2e-6, change.moment], True))
    figures = gain.figures(tmp_path)
    assert "change2_settle_us" not in figures
    assert figures["change1_ready_us"] == pytest.approx(0.84, abs=1e-5)
    assert figures["change1_settle_us"] == pytest.approx(answer(change, *levels[0])[0] * 1e6, abs=1e-4)


def test_window_ends_where_iin_moves(tmp_path):
    # iin rises by 1.5 uA at 2.5 us and out follows, long after the change has settled
    change = Change(1.5e-6, fall=1.52e-6, rise=2.34e-6)
    iin = IIN + 1.5e-6 * np.clip((TIME - 2.5e-6) / EDGE + 0.5, 0, 1)
    levels = record(tmp_path, [change], iin=iin, extra=[(2.5e-6, LEVEL[False] + 1.5e-6 * 20e3, TAU)])
    settle = answer(change, *levels[0])[0]
    assert gain.figures(tmp_path)["change_settle_us"] == pytest.approx(settle * 1e6, abs=1e-4)


def test_window_holds_through_a_small_iin_move(tmp_path):
    # a move of 0.8 uA stays inside the window, so out's late step is part of the settle
    change = Change(1.5e-6, fall=1.52e-6, rise=2.34e-6)
    iin = IIN + 0.8e-6 * np.clip((TIME - 2.5e-6) / EDGE + 0.5, 0, 1)
    final = LEVEL[False] + 0.8e-6 * 20e3
    record(tmp_path, [change], iin=iin, extra=[(2.5e-6, final, TAU)])
    settle = 1.0e-6 + TAU * np.log((final - LEVEL[False]) / (0.01 * final))
    assert gain.figures(tmp_path)["change_settle_us"] == pytest.approx(settle * 1e6, abs=1e-4)


def test_window_ends_at_the_next_change(tmp_path):
    # The second change follows 0.95 us after the first, whose final value must come from
    # the 50 ns before the second and not from the record's end.
    changes = [Change(1.5e-6, 1.52e-6, 2.3e-6), Change(2.45e-6, 2.47e-6, 3.3e-6)]
    levels = record(tmp_path, changes)
    settle = answer(changes[0], *levels[0])[0]
    assert gain.figures(tmp_path)["change1_settle_us"] == pytest.approx(settle * 1e6, abs=1e-4)


# ----------------------------------------------------------------------------
# ngspice sample
# ----------------------------------------------------------------------------

def test_ngspice_sample():
    # out moves 40 ns after each change, with a time constant of 50 ns
    figures = gain.figures(CASES / "ngspice")
    first = Change(2.0e-6, 2.02e-6, 2.84e-6, tau=50e-9)
    second = Change(3.0e-6, 3.05e-6, 3.8e-6, tau=50e-9)
    expected = [answer(first, 0.7, 0.4), answer(second, 0.4, 0.7)]
    for number, (settle, ready, lead) in enumerate(expected, 1):
        assert figures[f"change{number}_settle_us"] == pytest.approx(settle * 1e6, abs=1e-3)
        assert figures[f"change{number}_ready_us"] == pytest.approx(ready * 1e6, abs=1e-4)
        assert figures[f"change{number}_lead_ns"] == pytest.approx(lead * 1e9, abs=0.3)
    assert figures["change_settle_us"] == figures["change1_settle_us"]
    assert figures["change_ready_us"] == figures["change1_ready_us"]
    assert figures["change_ready_margin_us"] == pytest.approx(
        figures["change2_ready_us"] - figures["change2_settle_us"])
    assert figures["change_ready_lead_ns"] == figures["change2_lead_ns"] < 0


# ----------------------------------------------------------------------------
# failures
# ----------------------------------------------------------------------------

def test_no_release_fails(tmp_path):
    record(tmp_path, ONE)
    rewrite(tmp_path, 1, np.full_like(TIME, VDD))
    with pytest.raises(MeasError, match="pd falls 0 times"):
        gain.figures(tmp_path)


def test_two_releases_fail(tmp_path):
    record(tmp_path, ONE)
    rewrite(tmp_path, 1, logic(TIME, [0.2e-6, 0.3e-6, RELEASE], True))
    with pytest.raises(MeasError, match="pd falls 2 times"):
        gain.figures(tmp_path)


def test_no_change_fails(tmp_path):
    record(tmp_path, [])
    with pytest.raises(MeasError, match="never changes after release"):
        gain.figures(tmp_path)


def test_change_in_sleep_only_fails(tmp_path):
    record(tmp_path, [])
    rewrite(tmp_path, 2, logic(TIME, [0.2e-6], True))
    with pytest.raises(MeasError, match="never changes after release"):
        gain.figures(tmp_path)


def test_ready_low_at_change_fails(tmp_path):
    # the change comes before ready has risen from release
    record(tmp_path, [Change(1.2e-6, 1.35e-6, 2.0e-6)])
    with pytest.raises(MeasError, match="ready is low at the change at 1.2000 us"):
        gain.figures(tmp_path)


def test_ready_never_falling_fails(tmp_path):
    record(tmp_path, ONE)
    rewrite(tmp_path, 4, logic(TIME, [READY], False))
    with pytest.raises(MeasError, match="ready does not fall after the change at 1.5000 us"):
        gain.figures(tmp_path)


def test_ready_never_rising_again_fails(tmp_path):
    record(tmp_path, ONE)
    rewrite(tmp_path, 4, logic(TIME, [READY, 1.52e-6], False))
    with pytest.raises(MeasError, match="ready does not rise again after the change at 1.5000 us"):
        gain.figures(tmp_path)


def test_ready_rising_only_after_the_next_change_fails(tmp_path):
    # ready stays low from the first change until after the second
    changes = [Change(1.5e-6, 1.52e-6, 2.34e-6), Change(2.8e-6, 2.82e-6, 3.6e-6)]
    record(tmp_path, changes)
    rewrite(tmp_path, 4, logic(TIME, [READY, 1.52e-6, 3.6e-6], False))
    with pytest.raises(MeasError, match="ready does not rise again after the change at 1.5000 us"):
        gain.figures(tmp_path)


def test_ready_falling_twice_fails(tmp_path):
    record(tmp_path, ONE)
    rewrite(tmp_path, 4, logic(TIME, [READY, 1.52e-6, 2.34e-6, 2.5e-6, 3.0e-6], False))
    with pytest.raises(MeasError, match="ready falls twice"):
        gain.figures(tmp_path)


def test_ready_falling_again_for_good_fails(tmp_path):
    record(tmp_path, ONE)
    rewrite(tmp_path, 4, logic(TIME, [READY, 1.52e-6, 2.34e-6, 3.0e-6], False))
    with pytest.raises(MeasError, match="ready falls"):
        gain.figures(tmp_path)


def test_out_never_leaving_old_band_fails(tmp_path):
    record(tmp_path, ONE)
    out = np.loadtxt(tmp_path / "gain.dat", skiprows=1)[:, 3]
    rewrite(tmp_path, 3, np.where(TIME > 1.5e-6, LEVEL[True], out))
    with pytest.raises(MeasError, match="out never leaves its old band"):
        gain.figures(tmp_path)


def test_unsettled_window_end_fails(tmp_path):
    # out still moves by 11 mV over the 50 ns before the next change
    changes = [Change(1.5e-6, 1.52e-6, 1.9e-6, tau=200e-9), Change(1.95e-6, 1.97e-6, 2.8e-6)]
    record(tmp_path, changes)
    with pytest.raises(MeasError, match="outside final \\+-1% within the last 50 ns"):
        gain.figures(tmp_path)


def test_record_ending_soon_after_change_fails(tmp_path):
    change = Change(3.97e-6, 3.99e-6, 3.995e-6)
    record(tmp_path, [change])
    with pytest.raises(MeasError, match="ends less than 50 ns after the change"):
        gain.figures(tmp_path)


def test_iin_moving_soon_after_change_fails(tmp_path):
    iin = IIN + 2e-6 * np.clip((TIME - 1.53e-6) / EDGE + 0.5, 0, 1)
    record(tmp_path, ONE, iin=iin)
    with pytest.raises(MeasError, match="ends less than 50 ns after the change"):
        gain.figures(tmp_path)


def test_record_starting_late_fails(tmp_path):
    # the record opens 20 ns before the change, short of the 50 ns for out's old value
    time = TIME[TIME >= 1.48e-6] - 1.0e-6
    change = Change(0.5e-6, 0.52e-6, 1.34e-6)
    pd = logic(time, [0.49e-6], True)
    pin = logic(time, [change.moment], True)
    ready = logic(time, [0.495e-6, change.fall, change.rise], False)
    out = exponentials(time, LEVEL[True], [(0.54e-6, LEVEL[False], TAU)])
    write_gain(tmp_path, pd, pin, out, ready, time=time)
    with pytest.raises(MeasError, match="less than 50 ns of record before the change"):
        gain.figures(tmp_path)


def test_backward_time_fails(tmp_path):
    time = TIME.copy()
    time[4000] = time[3990]
    record(tmp_path, ONE, time=time)
    with pytest.raises(MeasError, match="does not increase"):
        gain.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    record(tmp_path, ONE)
    (tmp_path / "gain.dat").rename(tmp_path / "gain_high.dat")
    with pytest.raises(MeasError, match="gain.dat is missing"):
        gain.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    record(tmp_path, ONE)
    table = np.loadtxt(tmp_path / "gain.dat", skiprows=1)
    np.savetxt(tmp_path / "gain.dat", table[:, :6], fmt="%.10e",
               header="time v(pd) v(gain) v(out) v(ready) v(vdd)", comments=" ")
    with pytest.raises(MeasError, match="has 6 columns"):
        gain.figures(tmp_path)


def test_nan_fails(tmp_path):
    record(tmp_path, ONE)
    out = np.loadtxt(tmp_path / "gain.dat", skiprows=1)[:, 3]
    out[3500] = np.nan
    rewrite(tmp_path, 3, out)
    with pytest.raises(MeasError, match="not finite"):
        gain.figures(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(MeasError, match="gain.dat:42: 4 values, expected 7"):
        gain.figures(CASES / "garbled")


# ----------------------------------------------------------------------------
# a record of the test pin under its own name
# ----------------------------------------------------------------------------

def test_named_table_from_the_command_line(tmp_path, capsys):
    change = Change(1.5e-6, fall=1.52e-6, rise=2.34e-6)
    levels = record(tmp_path, [change])
    (tmp_path / "gain.dat").rename(tmp_path / "test_change.dat")
    settle, ready, _ = answer(change, *levels[0])
    assert gain.main([str(tmp_path), "--table", "test_change.dat"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["change_settle_us"]) == pytest.approx(settle * 1e6, abs=1e-4)
    assert float(printed["change_ready_us"]) == pytest.approx(ready * 1e6, abs=1e-5)


def test_named_table_missing_fails(tmp_path, capsys):
    record(tmp_path, ONE)
    assert gain.main([str(tmp_path), "--table", "test_change.dat"]) == 1
    assert "test_change.dat is missing" in capsys.readouterr().err
