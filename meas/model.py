# ============================================================================
# model.py : block fits, model parameters and the model's bandwidth
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize

from meas.common import (MeasError, average, check_scale, edges, folder_parser, run,
                         signal_path_source)
from meas.ac import closed_loop
from meas.readers import read_table
from meas.wake import settling

ROOT = Path(__file__).resolve().parents[1]

# ngspice lines that void a run
FAULT = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|could not be simulated", re.I | re.M)


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

# The model's inner nodes cannot be probed, so its probes name the pin; no figure reads them.
PROBES = {"lectia":       {"inn": "xdut.inn", "x20": "xdut.x20", "x80": "xdut.x80"},
          "lectia_model": {"inn": "iin",      "x20": "iin",      "x80": "iin"}}


def compose(deck, dut, includes, sequencer=None, fields=None):
    """A run deck: the bench with its device under test, probes, sequencer view and any other
    fields named, after the given includes."""
    text = (ROOT / deck).read_text()
    title, _, body = text.partition("\n")
    sequencer = sequencer or ROOT / "build" / "seq" / "lectia_seq_gates.sp"
    body = body.replace("$ROOT", str(ROOT)).replace("{dut}", dut).replace("{sequencer}", str(sequencer))
    for name, value in {**PROBES[dut], **(fields or {})}.items():
        body = body.replace("{" + name + "}", value)
    lines = [title] + [f'.include "{path}"' for path in includes] + [body]
    return "\n".join(lines)


# A co-simulator that cannot open its .vvp leaves ngspice waiting with no error.
RUN_LIMIT = 1200    # s

# the RTL view's output bridge, and the select lines that it drives
DRIVER = re.compile(r"(?m)^(abridge_out\s+\[[^\]]*\]\s+)\[ready g20 g80 t20 t80\](\s+\S+)[ \t]*$")
SELECTS = ("g20", "g80", "t20", "t80")


def simulate(folder, name, text):
    """Run one deck in the run folder; any ngspice error fails the fit."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    # ngspice reads $ROOT in the benches' own includes from the environment
    environment = dict(os.environ, ROOT=str(ROOT))
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True, env=environment, timeout=RUN_LIMIT)
    except FileNotFoundError:
        raise MeasError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise MeasError(f"{name}: ngspice ran longer than {RUN_LIMIT} s, see {folder / name}.sp") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    faults = [line.strip() for line in log.splitlines() if FAULT.search(line)]
    if done.returncode != 0 or faults:
        detail = faults[0] if faults else f"exit {done.returncode}"
        raise MeasError(f"{name}: ngspice failed ({detail}), see {folder / name}.log")


def cosim_view(folder):
    """A copy of the RTL sequencer's ngspice view in the run folder, its paths filled in and its
    select outputs sensed.

    ngspice lowers the case of a path in sim_args, so the compiled sequencer is reached through a
    link with a lower-case name. The bridge sources its outputs from no supply, so a 0 V source
    (vsense_g20 to vsense_t80) carries each select line's load current, which the gates would
    draw from vdd while the line is high."""
    compiled = ROOT / "build" / "seq" / "lectia_seq.vvp"
    if not compiled.is_file():
        raise MeasError(f"{compiled} is missing (make seq)")
    link = Path(folder) / "lectia_seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(compiled)
    text = (ROOT / "sim" / "lectia_seq_cosim.sp").read_text()
    if "$ROOT/build/seq/lectia_seq.vvp" not in text:
        raise MeasError("sim/lectia_seq_cosim.sp no longer names $ROOT/build/seq/lectia_seq.vvp")
    outputs = " ".join(["ready"] + [f"{line}_bridge" for line in SELECTS])
    sensed = "\n".join(f"vsense_{line} {line}_bridge {line} 0" for line in SELECTS)
    text, found = DRIVER.subn(rf"\1[{outputs}]\2\n{sensed}", text)
    if found != 1:
        raise MeasError("sim/lectia_seq_cosim.sp no longer drives ready g20 g80 t20 t80 from one "
                        "abridge_out")
    view = Path(folder) / "lectia_seq_cosim.sp"
    view.write_text(text.replace("$ROOT/build/seq/lectia_seq.vvp", "./lectia_seq.vvp"))
    check_ports(view)
    return view


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------

def read_complex(folder, filename):
    """Node voltages and branch currents of one closed-loop sweep, as complex arrays: the OTA's
    input (inn), the selected network's end (end), the pin (iin), and the currents at the pin
    (pin) and the source."""
    names = ("out", "ref", "inn", "end", "iin", "pin", "source")
    columns = ["frequency"] + [f"{name}_{part}" for name in names for part in ("re", "im")]
    table = read_table(folder, filename, columns)
    check_scale(filename, table["frequency"])
    result = {"frequency": table["frequency"]}
    for name in names:
        result[name] = table[f"{name}_re"] + 1j * table[f"{name}_im"]
    return result


def deck_parameters(deck):
    """Values of the first .param line of a bench, in SI units."""
    text = (ROOT / deck).read_text()
    match = re.search(r"(?m)^\.param\s+(.*)$", text)
    if not match:
        raise MeasError(f"{deck} has no .param line")
    values = {}
    for name, word in re.findall(r"(\w+)\s*=\s*(\S+)", match[1]):
        values[name] = si_number(word, deck)
    return values


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def si_number(word, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise MeasError(f"{where}: '{word}' is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def read_wake(folder, filename="wake.dat"):
    table = read_table(folder, filename, ("time", "pd", "out", "ready", "supply", "input"))
    check_scale(filename, table["time"])
    return table


def read_logic(folder, filename="logic.dat"):
    table = read_table(folder, filename, ("time", "pd", "supply"))
    check_scale(filename, table["time"])
    return table


# ----------------------------------------------------------------------------
# fits
# ----------------------------------------------------------------------------

GAIN_BAND = (1e3, 20e6)     # Hz; above it Cf's feed-forward shapes out/(vref - iin)
CIN_BAND  = (1e5, 30e6)     # Hz
CF_BAND   = (1e5, 20e6)     # Hz


def two_pole(a0, f1, f2, fz, frequency):
    """A0 (1 + s/z) / ((1 + s/p1) (1 + s/p2)) at s = j f, poles and zero in Hz.

    A negative fz is a zero in the right half-plane."""
    s = 1j * np.asarray(frequency)
    return a0 * (1 + s / fz) / ((1 + s / f1) * (1 + s / f2))


def fit_gain(sweeps):
    """A0, p1, p2 and the zero of the OTA gain, fitted to every sweep at once.

    Each sweep is (frequency, complex gain). The sweeps share the gain-bandwidth product, p2 and
    the zero, and each keeps its own A0, since the output current moves the second stage's output
    resistance and with it A0 and p1 together. The model takes the geometric mean of the A0. The
    residual is the complex logarithm of the ratio, so magnitude and phase weigh alike."""
    chosen = []
    for frequency, gain in sweeps:
        band = (frequency >= GAIN_BAND[0]) & (frequency <= GAIN_BAND[1])
        if band.sum() < 20:
            raise MeasError("fewer than 20 points of the gain sweep lie in 1 kHz to 20 MHz")
        if not np.all(np.isfinite(gain[band])) or np.any(gain[band] == 0):
            raise MeasError("the gain sweep holds a zero or a value that is not finite")
        chosen.append((frequency[band], gain[band]))

    # starting point from the lowest frequency and the gain-bandwidth product at 1 MHz
    frequency, gain = chosen[0]
    gbw = abs(np.interp(1e6, frequency, np.abs(gain))) * 1e6
    start = [np.log(gbw), np.log(5 * gbw), 0.0] + [np.log(abs(gain[0])) for _, gain in chosen]

    def response(x, a0, frequency):
        product, f2 = np.exp(x[:2])
        s = 1j * frequency
        return a0 * (1 + s * x[2] / gbw) / ((1 + s * a0 / product) * (1 + s / f2))

    def residual(x):
        parts = []
        for (frequency, gain), log_a0 in zip(chosen, x[3:]):
            ratio = np.log(response(x, np.exp(log_a0), frequency) / gain)
            parts += [ratio.real, ratio.imag]
        return np.concatenate(parts)

    solution = least_squares(residual, start, max_nfev=400)
    miss = np.sqrt(np.mean(solution.fun ** 2))
    # The miss is printed and judged by a row, so that a circuit the two poles do not describe
    # still gives every other figure.
    if not solution.success:
        raise MeasError(f"the two-pole fit of the OTA gain did not converge: {solution.message}")
    product, f2 = np.exp(solution.x[:2])
    a0 = float(np.exp(np.mean(solution.x[3:])))
    inverse = solution.x[2] / gbw
    # The two poles are interchangeable in the response, so the lower one is named p1. A badly
    # biased OTA can put them within a factor of two, where the fit may return either order.
    f1, f2 = sorted((product / a0, f2))
    fz = 1 / inverse if inverse != 0 else np.inf
    return {"a0": a0, "f1": f1, "f2": f2, "fz": fz, "miss": miss}


def ota_card(fitted, suffix=""):
    """The card's A0, p1, p2 and zero from one gain's fit, named with the gain's suffix."""
    if not all(np.isfinite(fitted[name]) and fitted[name] > 0 for name in ("a0", "f1", "f2")):
        raise MeasError(f"the gain fit holds a value that is not positive: {fitted}")
    if fitted["fz"] == 0 or np.isnan(fitted["fz"]):
        raise MeasError(f"the gain fit holds no zero: {fitted}")
    return {f"{name}{suffix}": float(fitted[name]) for name in ("a0", "f1", "f2", "fz")}


def fit_feedback(folder, filename="feedback.dat"):
    """Rf from the conductance at the lowest frequency, Cf from the susceptance's slope."""
    table = read_table(folder, filename, ("frequency", "yre", "yim"))
    frequency = table["frequency"]
    check_scale(filename, frequency)
    if frequency[0] > 10e3:
        raise MeasError(f"{filename}: the sweep starts above 10 kHz")
    if table["yre"][0] <= 0:
        raise MeasError(f"{filename}: the feedback conductance is not positive")
    band = (frequency >= CF_BAND[0]) & (frequency <= CF_BAND[1])
    if band.sum() < 10:
        raise MeasError(f"{filename}: fewer than 10 points lie in 100 kHz to 20 MHz")
    omega = 2 * np.pi * frequency[band]
    cf = np.sum(omega * table["yim"][band]) / np.sum(omega ** 2)
    if cf <= 0:
        raise MeasError(f"{filename}: the feedback capacitance is not positive")
    admittance = lambda f: (np.interp(np.log(f), np.log(frequency), table["yre"])
                            + 1j * np.interp(np.log(f), np.log(frequency), table["yim"]))
    return 1 / table["yre"][0], cf, admittance


def fit_input(sweep, admittance):
    """Capacitance of the input node to vss, line excluded.

    The pin current less the current into the selected network leaves what the OTA's input, the
    switches, the wiring and the block's own parasitics draw. It is taken at the network's end,
    where the sense switch joins the OTA's input; the few tens of fF on the pin's side of the
    force switch are counted there as well."""
    frequency = sweep["frequency"]
    band = (frequency >= CIN_BAND[0]) & (frequency <= CIN_BAND[1])
    if band.sum() < 10:
        raise MeasError("fewer than 10 points of the closed-loop sweep lie in 100 kHz to 30 MHz")
    end, out, pin = sweep["end"][band], sweep["out"][band], sweep["pin"][band]
    other = -(pin + (end - out) * admittance(frequency[band])) / end
    cin = float(np.median(other.imag / (2 * np.pi * frequency[band])))
    if cin <= 0:
        raise MeasError("the input capacitance came out negative")
    return cin


def fit_force(sweep):
    """Resistance (Ohm) of the selected force switch, from the end to the pin, which carries the
    pin current."""
    frequency = sweep["frequency"]
    band = (frequency >= CIN_BAND[0]) & (frequency <= CIN_BAND[1])
    if band.sum() < 10:
        raise MeasError("fewer than 10 points of the closed-loop sweep lie in 100 kHz to 30 MHz")
    resistance = float(np.median(((sweep["end"] - sweep["iin"]) / sweep["pin"])[band].real))
    if not resistance > 0:
        raise MeasError(f"the force switch came out at {resistance:.4g} Ohm")
    return resistance


ACTIVE_END = 20e-9      # s from the active window's end to pd's rise


def release_time(table):
    """The first time pd falls through half the supply."""
    level = table["pd"] - table["pd"][0] / 2
    falls = edges(table["time"], level, rising=False)
    if table["pd"][0] <= 0 or not falls:
        raise MeasError("pd does not start high and fall")
    return falls[0]


def supply_currents(table, timing):
    """Sleep current before the bias comes up, and the active current at the end of the burst
    less the input current, which the output sources from vdd. A table with no input column
    (the sequencer alone) draws none. The burst ends in the count, where the counter's toggling
    adds about 1.6 % to the current after ready."""
    time, release = table["time"], release_time(table)
    bias_on = release - timing["t_lead"] - 100e-9
    isleep = average(time, table["supply"], bias_on - 40e-9, bias_on)
    end = release + timing["t_burst"] - ACTIVE_END
    drawn = table["supply"] - table["input"] if "input" in table else table["supply"]
    iactive = average(time, drawn, end - 400e-9, end)
    if isleep < 0 or iactive <= isleep:
        raise MeasError(f"supply currents out of order: sleep {isleep:.4g} A, active {iactive:.4g} A")
    return isleep, iactive


def supply_parts(analog, logic, timings):
    """Sleep and active currents (A) of the analog blocks and of the logic, and their sums, each
    table with its own deck's timing.

    Under d_cosim the sequencer draws nothing from vdd, so the macro's table holds the analog
    blocks and what their select inputs draw, and the routed sequencer's own table adds the
    logic."""
    parts = {}
    for name, table, timing in zip(("analog", "logic"), (analog, logic), timings):
        parts[f"{name}_sleep"], parts[f"{name}_active"] = supply_currents(table, timing)
    parts["isleep"] = parts["analog_sleep"] + parts["logic_sleep"]
    parts["iactive"] = parts["analog_active"] + parts["logic_active"]
    return parts


def burst_charge(table, timing):
    """Supply charge (C) from release to the end of the tail after pd rises again."""
    time, release = table["time"], release_time(table)
    stop = release + timing["t_burst"] + timing["t_tail"]
    return average(time, table["supply"], release, stop) * (stop - release)


def reference_charge(analog, logic, timings):
    """Supply charge (C) of the macro through the burst and tail, the analog blocks' and the
    logic's, each table with its own deck's timing."""
    return burst_charge(analog, timings[0]) + burst_charge(logic, timings[1])


def wake_settling(table, timing):
    """Time (s) from release until out stays within 1 % of its value at the end of the burst."""
    release = release_time(table)
    kept = table["time"] <= release + timing["t_burst"]
    return settling("wake", table["time"][kept], table["out"][kept], release, "release")


def output_miss(reference, trial, timing):
    """Rms difference (V) of out over time, from release to 0.5 us after it.

    The square is averaged over time rather than over the reference's time points, which crowd
    wherever the reference's own sequencer switches and would weigh those stretches more."""
    start = release_time(reference)
    time = reference["time"]
    window = (time >= start) & (time <= start + 0.5e-6)
    if window.sum() < 20:
        raise MeasError("fewer than 20 points of out lie within 0.5 us of release")
    shifted = np.interp(time - start + release_time(trial), trial["time"], trial["out"])
    return float(np.sqrt(average(time, (shifted - reference["out"]) ** 2, start, start + 0.5e-6)))


# ----------------------------------------------------------------------------
# model parameters
# ----------------------------------------------------------------------------

def ota_source(netlist):
    """How the netlist that the bench simulated holds the signal path, for the card's title."""
    return signal_path_source(netlist).replace(" signal path", "")


def write_parameters(path, parameters, corner, source="schematic"):
    """The model card lectia_fit, one parameter a line."""
    lines = [f"* lectia model parameters at {corner}, written by meas/model.py from that corner's",
             f"* transistor runs (the signal path {source})",
             ".model lectia_fit lectia_va ("]
    for name, value in parameters.items():
        lines.append(f"+ {name:<11} = {value:.6g}")
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------

WAKE_DECK  = "benches/model_wake.sp"
LOGIC_DECK = "benches/duty_logic.sp"
DUTY_DECK  = "benches/model_duty.sp"
WAKE_STEPS = 30                     # evaluations of the model in the wake-up search
SHARED     = ("t_burst", "t_tail")  # timing that the logic deck takes from the wake deck
STOP_AFTER = 2e-9                   # s past the last window, which pd's edge delays


ROUTED = ROOT / "build" / "flow" / "lectia_seq_routed.sp"
SEQUENCER_PORTS = ["clk", "pd", "gain", "test", "ready", "g20", "g80", "t20", "t80", "vdd", "vss"]


def check_ports(view, ports=SEQUENCER_PORTS):
    """Fail unless the view's lectia_seq takes its ports in the order that the macro wires them."""
    if not Path(view).is_file():
        raise MeasError(f"{view} is missing")
    for line in Path(view).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "lectia_seq":
            if words[2:] != ports:
                raise MeasError(f"{view}: lectia_seq takes {' '.join(words[2:])}, "
                                f"but the macro wires {' '.join(ports)}")
            return
    raise MeasError(f"{view} holds no lectia_seq")


def deck_timings():
    """Timing of the wake deck and of the logic deck, which must share the burst and tail."""
    wake, logic = deck_parameters(WAKE_DECK), deck_parameters(LOGIC_DECK)
    for name in SHARED:
        if name not in wake or wake[name] != logic.get(name):
            raise MeasError(f"{LOGIC_DECK} and {WAKE_DECK} differ in {name}")
    return wake, logic


def stop_time(timing, tail):
    """The stop field of a run: the end of the tail, where the burst's charge is taken, or else
    the end of the active window."""
    end = timing["t_release"] + timing["t_burst"] + (timing["t_tail"] if tail else -ACTIVE_END)
    return {"stop": f"{end + STOP_AFTER:.6g}"}


def current_runs(folder, includes, tail):
    """The macro with its RTL sequencer, then the routed sequencer alone in transistors."""
    if not ROUTED.is_file():
        raise MeasError(f"{ROUTED} is missing (make flow-netlist)")
    # a view with its ports in another order would still link, wired wrong
    check_ports(ROUTED)
    wake, logic = deck_timings()
    simulate(folder, "wake", compose(WAKE_DECK, "lectia", includes, cosim_view(folder),
                                     stop_time(wake, tail)))
    simulate(folder, "logic", compose(LOGIC_DECK, "lectia", includes, ROUTED, stop_time(logic, tail)))


def transistor_runs(folder, includes):
    simulate(folder, "feedback", compose("benches/model_feedback.sp", "lectia", includes))
    simulate(folder, "ac", compose("benches/model_ac.sp", "lectia", includes))
    current_runs(folder, includes, tail=True)


def model_run(folder, deck, name, includes, parameters, corner, sequencer=None, fields=None):
    """One run of the model with the given parameters; its tables land in folder/name/."""
    place = Path(folder) / name
    place.mkdir(exist_ok=True)
    card = place / "model_parameters.inc"
    write_parameters(card, parameters, corner)
    view = cosim_view(place) if sequencer == "rtl" else None
    simulate(place, name, compose(deck, "lectia_model", [*includes, card], view, fields))
    return place


def duty_run(folder, includes, parameters, corner):
    """The model through one telemetry period: average_ua and burst_ua."""
    place = model_run(folder, DUTY_DECK, "duty_model", includes, parameters, corner)
    return printed(place / "duty_model.log", ("average_ua", "burst_ua"))


# closed-loop sweeps of the ac deck at each gain
BASE_SWEEPS   = ("ac_1ua.dat", "ac_24ua.dat")
SECOND_SWEEPS = ("ac_high_0p25ua.dat", "ac_high_3p1ua.dat", "ac_high_6ua.dat")


def bandwidth(folder, filenames=BASE_SWEEPS):
    """The lowest of the closed-loop bandwidths (Hz) of the given sweeps, and the sweeps."""
    sweeps = [read_complex(folder, filename) for filename in filenames]
    widths = [closed_loop(name, sweep["frequency"], np.abs(sweep["out"] / sweep["source"]))[0]
              for name, sweep in zip(filenames, sweeps)]
    return min(widths), sweeps


def check_selected(sweeps, resistor, gain):
    """Fail unless every sweep's transimpedance at its lowest frequency is the selected network's.

    A select register that the static deck did not load leaves the other network in the loop."""
    for sweep in sweeps:
        level = abs(sweep["out"][0] / sweep["source"][0])
        if not 0.9 * resistor < level < 1.1 * resistor:
            raise MeasError(f"the {gain} sweeps run at {level / 1e3:.4g} kOhm, not the selected "
                            f"network's {resistor / 1e3:.4g} kOhm")


def ota_gain(sweeps):
    return fit_gain([(sweep["frequency"], sweep["out"] / (sweep["ref"] - sweep["inn"])) for sweep in sweeps])


def fit(folder, includes, corner):
    folder = Path(folder)
    source = ota_source(includes[1])
    timings = deck_timings()
    timing = timings[0]

    # base gain
    rf, cf, admittance = fit_feedback(folder)
    width, sweeps = bandwidth(folder)
    check_selected(sweeps, rf, "base gain's")
    gain = ota_gain(sweeps)
    cin = float(np.mean([fit_input(sweep, admittance) for sweep in sweeps]))
    rforce = float(np.mean([fit_force(sweep) for sweep in sweeps]))

    # second gain
    rf_high, cf_high, admittance_high = fit_feedback(folder, "feedback_high.dat")
    width_high, sweeps_high = bandwidth(folder, SECOND_SWEEPS)
    check_selected(sweeps_high, rf_high, "second gain's")
    gain_high = ota_gain(sweeps_high)
    cin_high = float(np.mean([fit_input(sweep, admittance_high) for sweep in sweeps_high]))
    rforce_high = float(np.mean([fit_force(sweep) for sweep in sweeps_high]))

    reference, logic = read_wake(folder), read_logic(folder)
    currents = supply_parts(reference, logic, timings)
    isleep, iactive = currents["isleep"], currents["iactive"]
    parameters = {**ota_card(gain), **ota_card(gain_high, "_high"),
                  "rf": rf, "cf": cf, "cin": cin,
                  "rf_high": rf_high, "cf_high": cf_high, "cin_high": cin_high,
                  "rforce": rforce, "rforce_high": rforce_high,
                  "twake": 50e-9, "isleep": isleep, "iactive": iactive}

    # wake constant and input range: the model's out against the transistors' after release
    whole = stop_time(timing, tail=True)
    def miss(point):
        trial = dict(parameters, twake=float(np.exp(point[0])), vlin=float(np.exp(point[1])))
        place = model_run(folder, WAKE_DECK, "wake_model", includes, trial, corner, "rtl", whole)
        return output_miss(reference, read_wake(place), timing)

    search = minimize(miss, [np.log(10e-9), np.log(0.1)], method="Nelder-Mead",
                      options={"maxfev": WAKE_STEPS, "xatol": 0.02, "fatol": 1e-5,
                               "initial_simplex": [[np.log(10e-9), np.log(0.1)],
                                                   [np.log(30e-9), np.log(0.1)],
                                                   [np.log(10e-9), np.log(0.2)]]})
    parameters["twake"] = float(np.exp(search.x[0]))
    parameters["vlin"] = float(np.exp(search.x[1]))
    place = model_run(folder, WAKE_DECK, "wake_model", includes, parameters, corner, "rtl", whole)
    model_wake = read_wake(place)
    write_parameters(folder / "model_parameters.inc", parameters, corner, source)

    # the model in the closed-loop deck, and through one telemetry period
    place = model_run(folder, "benches/model_ac.sp", "ac_model", includes, parameters, corner)
    model_width, model_sweeps = bandwidth(place)
    check_selected(model_sweeps, rf, "model's base gain")
    model_width_high, model_sweeps = bandwidth(place, SECOND_SWEEPS)
    check_selected(model_sweeps, rf_high, "model's second gain")
    duty = duty_run(folder, includes, parameters, corner)

    charge = reference_charge(reference, logic, timings)
    model_charge = burst_charge(model_wake, timing)
    window = timing["t_burst"] + timing["t_tail"]
    settle, model_settle = (wake_settling(table, timing) for table in (reference, model_wake))
    return {
        "bw_error_pct":    100 * (model_width - width) / width,
        "bw_mhz":          width / 1e6,
        "bw_model_mhz":    model_width / 1e6,
        "a0_db":           20 * np.log10(gain["a0"]),
        "p1_khz":          gain["f1"] / 1e3,
        "p2_mhz":          gain["f2"] / 1e6,
        "zero_mhz":        gain["fz"] / 1e6,
        "gain_fit_miss":   gain["miss"],
        "rf_kohm":         rf / 1e3,
        "cf_pf":           cf * 1e12,
        "cin_pf":          cin * 1e12,
        "rforce_ohm":      rforce,
        "bw_error_high_gain_pct": 100 * (model_width_high - width_high) / width_high,
        "bw_high_gain_mhz":       width_high / 1e6,
        "bw_model_high_gain_mhz": model_width_high / 1e6,
        "a0_high_gain_db":        20 * np.log10(gain_high["a0"]),
        "p1_high_gain_khz":       gain_high["f1"] / 1e3,
        "p2_high_gain_mhz":       gain_high["f2"] / 1e6,
        "zero_high_gain_mhz":     gain_high["fz"] / 1e6,
        "gain_fit_miss_high_gain": gain_high["miss"],
        "rf_high_gain_kohm":      rf_high / 1e3,
        "cf_high_gain_pf":        cf_high * 1e12,
        "cin_high_gain_pf":       cin_high * 1e12,
        "rforce_high_gain_ohm":   rforce_high,
        "twake_ns":        parameters["twake"] * 1e9,
        "vlin_mv":         parameters["vlin"] * 1e3,
        "wake_fit_mv":     search.fun * 1e3,
        "settle_us":       settle * 1e6,
        "settle_model_us": model_settle * 1e6,
        "isleep_ua":       isleep * 1e6,
        "iactive_ua":      iactive * 1e6,
        "short_burst_ua":  charge / window * 1e6,
        "short_burst_model_ua": model_charge / window * 1e6,
        "charge_error_pct": 100 * (model_charge - charge) / charge,
        "duty_average_ua": duty["average_ua"],
        "duty_burst_ua":   duty["burst_ua"],
    }


def printed(path, names):
    """Values that a deck or a command printed as 'name = number'."""
    if not Path(path).is_file():
        raise MeasError(f"{path} is missing")
    text = Path(path).read_text()
    values = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not match:
            raise MeasError(f"{path} does not print {name}")
        values[name] = si_number(match[1], path)
    return values


def signoff_includes(folder):
    """The header and the cells' netlist that signoff hands a command bench."""
    includes = []
    for name, default in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        path = os.environ.get(name) or str(Path(folder) / default)
        if not Path(path).is_file():
            raise MeasError(f"{path} is missing (${name})")
        includes.append(path)
    return includes


def bench(folder, args):
    includes = signoff_includes(folder)
    if not args.fit_only:
        transistor_runs(folder, includes)
    return fit(folder, includes, os.environ.get("SIGNOFF_CORNER", "unnamed corner"))


def main(argv=None):
    parser = folder_parser("meas.model")
    parser.add_argument("--fit-only", action="store_true",
                        help="fit from transistor tables already in the folder")
    return run(parser, bench, argv)


if __name__ == "__main__":
    sys.exit(main())
