# ============================================================================
# test_meas_model.py : model fits against known answers
# ============================================================================
import itertools
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import model
from meas.common import MeasError, average
from tests.test_meas_cli import post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
FREQUENCY = np.logspace(3, 9, 241)


# ---------------------------------------------------------------- tables

def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def closed_loop_sweep(gain, rf=20e3, cf=1.5e-12, cin=0.3e-12, cline=1e-12, rforce=0.0):
    """Nodes and currents of the TIA loop for a given OTA gain, 1 A drawn at the source.

    The pin sits behind the force switch, whose drop is left out of the loop (line at the end)."""
    s = 2j * np.pi * FREQUENCY
    feedback = 1 / rf + s * cf
    # out = -A inn; source current = (out - inn) Yf - inn s (cin + cline)
    inn = 1 / ((-gain - 1) * feedback - s * (cin + cline))
    out = -gain * inn
    pin = -(inn * s * cin + (inn - out) * feedback)
    source = pin - inn * s * cline
    return {"frequency": FREQUENCY, "out": out, "ref": 0 * out, "inn": inn, "end": inn,
            "iin": inn - rforce * pin, "pin": pin, "source": source}, feedback


def write_sweep(path, sweep):
    columns = {"frequency": sweep["frequency"]}
    for name in ("out", "ref", "inn", "end", "iin", "pin", "source"):
        columns[f"{name}re"] = sweep[name].real
        columns[f"{name}im"] = sweep[name].imag
    write(path, columns)


# ---------------------------------------------------------------- OTA gain

@pytest.mark.parametrize("fz", [-80e6, 80e6, np.inf])
def test_two_pole_fit_known_answer(fz):
    gain = model.two_pole(1200, 20e3, 110e6, fz, FREQUENCY)
    fitted = model.fit_gain([(FREQUENCY, gain)])
    assert fitted["a0"] == pytest.approx(1200, rel=1e-3)
    assert fitted["f1"] == pytest.approx(20e3, rel=1e-3)
    assert fitted["f2"] == pytest.approx(110e6, rel=1e-2)
    if np.isfinite(fz):
        assert np.sign(fitted["fz"]) == np.sign(fz)
        assert fitted["fz"] == pytest.approx(fz, rel=2e-2)
    else:
        assert abs(fitted["fz"]) > 1e9


def test_two_pole_fit_joins_sweeps():
    low = model.two_pole(1000, 20e3, 100e6, -80e6, FREQUENCY)
    high = model.two_pole(1100, 20e3, 100e6, -80e6, FREQUENCY)
    fitted = model.fit_gain([(FREQUENCY, low), (FREQUENCY, high)])
    assert 1000 < fitted["a0"] < 1100


def test_two_pole_fit_reports_a_third_pole():
    good = model.fit_gain([(FREQUENCY, model.two_pole(1000, 20e3, 30e6, np.inf, FREQUENCY))])
    gain = model.two_pole(1000, 20e3, 30e6, np.inf, FREQUENCY) / (1 + 1j * FREQUENCY / 3e6) ** 2
    assert good["miss"] < 1e-3
    assert model.fit_gain([(FREQUENCY, gain)])["miss"] > 0.05


def test_two_pole_fit_names_the_lower_pole_first():
    # poles near each other, as in a starved OTA, in both orders of the true answer
    for first, second in ((0.9e6, 1.0e6), (1.0e6, 0.9e6)):
        gain = model.two_pole(100, first, second, 1.5e6, FREQUENCY)
        fitted = model.fit_gain([(FREQUENCY, gain)])
        assert fitted["f1"] <= fitted["f2"]
        response = model.two_pole(fitted["a0"], fitted["f1"], fitted["f2"], fitted["fz"], FREQUENCY)
        assert np.allclose(response, gain, rtol=1e-3)


def test_two_pole_fit_needs_the_band():
    few = FREQUENCY[FREQUENCY > 30e6]
    with pytest.raises(MeasError, match="fewer than 20"):
        model.fit_gain([(few, model.two_pole(1000, 20e3, 1e8, np.inf, few))])


# ---------------------------------------------------------------- OTA at the second gain

def test_card_names_each_gain():
    fitted = {"a0": 2200, "f1": 22e3, "f2": 60e6, "fz": -330e6, "miss": 0.002}
    assert model.ota_card(fitted, "_high") == {"a0_high": 2200, "f1_high": 22e3, "f2_high": 60e6,
                                                "fz_high": -330e6}
    assert model.ota_card(fitted)["fz"] == -330e6


def test_second_gain_fit_known_answer():
    # half of Cc out: the gain-bandwidth product doubles and the zero moves out
    base = model.fit_gain([(FREQUENCY, model.two_pole(1100, 18e3, 110e6, -80e6, FREQUENCY))])
    second = model.fit_gain([(FREQUENCY, model.two_pole(2200, 18e3, 60e6, -320e6, FREQUENCY))])
    card = {**model.ota_card(base), **model.ota_card(second, "_high")}
    assert card["a0_high"] * card["f1_high"] == pytest.approx(2 * card["a0"] * card["f1"], rel=1e-2)
    assert card["f2_high"] == pytest.approx(60e6, rel=1e-2)
    assert card["fz_high"] == pytest.approx(-320e6, rel=5e-2)


@pytest.mark.parametrize("broken", [{"a0": 0}, {"f1": -20e3}, {"f2": np.nan}, {"fz": np.nan}])
def test_card_rejects_a_broken_fit(broken):
    good = {"a0": 1000, "f1": 20e3, "f2": 120e6, "fz": -80e6}
    with pytest.raises(MeasError, match="gain fit"):
        model.ota_card(dict(good, **broken), "_high")


# ---------------------------------------------------------------- feedback and input

def test_feedback_known_answer(tmp_path):
    omega = 2 * np.pi * FREQUENCY[FREQUENCY <= 1e8]
    write(tmp_path / "feedback.dat", {"frequency": omega / 2 / np.pi,
                                      "yre": np.full(omega.size, 1 / 20e3), "yim": omega * 1.5e-12})
    rf, cf, admittance = model.fit_feedback(tmp_path)
    assert rf == pytest.approx(20e3, rel=1e-6)
    assert cf == pytest.approx(1.5e-12, rel=1e-6)
    assert admittance(1e6) == pytest.approx(1 / 20e3 + 2j * np.pi * 1e6 * 1.5e-12, rel=1e-3)


def test_second_network_known_answer(tmp_path):
    omega = 2 * np.pi * FREQUENCY[FREQUENCY <= 1e8]
    write(tmp_path / "feedback_high.dat", {"frequency": omega / 2 / np.pi,
                                           "yre": np.full(omega.size, 1 / 80e3), "yim": omega * 0.44e-12})
    rf, cf, _ = model.fit_feedback(tmp_path, "feedback_high.dat")
    assert rf == pytest.approx(80e3, rel=1e-6)
    assert cf == pytest.approx(0.44e-12, rel=1e-6)
    with pytest.raises(MeasError, match="missing"):
        model.fit_feedback(tmp_path)


@pytest.mark.parametrize("name, message", [("feedback_garbled.dat", "not a number"),
                                           ("feedback_columns.dat", "columns"),
                                           ("absent.dat", "missing")])
def test_feedback_bad_tables_fail(name, message):
    with pytest.raises(MeasError, match=message):
        model.fit_feedback(CASES, name)


def test_input_capacitance_known_answer():
    sweep, feedback = closed_loop_sweep(model.two_pole(1000, 20e3, 100e6, np.inf, FREQUENCY))
    admittance = lambda f: np.interp(f, FREQUENCY, feedback.real) + 1j * np.interp(f, FREQUENCY, feedback.imag)
    assert model.fit_input(sweep, admittance) == pytest.approx(0.3e-12, rel=1e-3)


def test_force_switch_known_answer():
    sweep, _ = closed_loop_sweep(model.two_pole(2000, 20e3, 100e6, np.inf, FREQUENCY), rf=80e3,
                                 cf=0.44e-12, rforce=2.4e3)
    assert model.fit_force(sweep) == pytest.approx(2.4e3, rel=1e-6)
    # the pin above its end, as with the end and the pin swapped
    sweep["iin"] = 2 * sweep["end"] - sweep["iin"]
    with pytest.raises(MeasError, match="force switch"):
        model.fit_force(sweep)


def test_input_capacitance_is_taken_at_the_network_end():
    # the OTA's input behind its sense switch differs from the end, and must not enter
    sweep, feedback = closed_loop_sweep(model.two_pole(1000, 20e3, 100e6, np.inf, FREQUENCY), cin=0.4e-12)
    sweep["inn"] = 1.2 * sweep["end"]
    admittance = lambda f: np.interp(f, FREQUENCY, feedback.real) + 1j * np.interp(f, FREQUENCY, feedback.imag)
    assert model.fit_input(sweep, admittance) == pytest.approx(0.4e-12, rel=1e-3)


# ---------------------------------------------------------------- closed loop

def test_bandwidth_is_the_lower_in_both_orders(tmp_path):
    narrow, _ = closed_loop_sweep(model.two_pole(1000, 20e3, 100e6, np.inf, FREQUENCY), cf=2e-12)
    wide, _ = closed_loop_sweep(model.two_pole(1000, 20e3, 100e6, np.inf, FREQUENCY), cf=1e-12)
    widths = []
    for first, second in ((narrow, wide), (wide, narrow), (narrow, narrow), (wide, wide)):
        write_sweep(tmp_path / "ac_1ua.dat", first)
        write_sweep(tmp_path / "ac_24ua.dat", second)
        widths.append(model.bandwidth(tmp_path)[0])
    assert widths[0] == widths[1] == widths[2]
    assert widths[3] > 1.5 * widths[2]
    # Rf Cf of 40 ns sets 4 MHz, and the input capacitance with A0/(1 + s/p1) adds a little
    assert 3.9e6 < widths[2] < 4.6e6


def test_second_gain_bandwidth_is_the_lowest_in_every_order(tmp_path):
    gain = model.two_pole(1000, 40e3, 100e6, np.inf, FREQUENCY)
    sweeps = [closed_loop_sweep(gain, rf=80e3, cf=cf)[0] for cf in (0.4e-12, 0.5e-12, 0.6e-12)]
    widths = []
    for order in itertools.permutations(range(3)):
        for filename, index in zip(model.SECOND_SWEEPS, order):
            write_sweep(tmp_path / filename, sweeps[index])
        widths.append(model.bandwidth(tmp_path, model.SECOND_SWEEPS)[0])
    assert len(set(widths)) == 1
    for filename in model.SECOND_SWEEPS:
        write_sweep(tmp_path / filename, sweeps[0])
    assert model.bandwidth(tmp_path, model.SECOND_SWEEPS)[0] > 1.3 * widths[0]
    # 80 kOhm with 0.6 pF is 48 ns, 3.3 MHz, and the input capacitance adds a little
    assert 3.3e6 < widths[0] < 4.2e6


def test_selected_network_known_answer():
    gain = model.two_pole(2000, 20e3, 100e6, np.inf, FREQUENCY)
    base, _ = closed_loop_sweep(gain, rf=20e3, cf=1.5e-12)
    second, _ = closed_loop_sweep(gain, rf=80e3, cf=0.44e-12)
    model.check_selected([base], 20e3, "base")
    model.check_selected([second], 80e3, "second")
    # a register that kept the base gain, or a network a factor of 2 off
    with pytest.raises(MeasError, match="not the selected"):
        model.check_selected([second, base], 80e3, "second")
    with pytest.raises(MeasError, match="not the selected"):
        model.check_selected([base], 40e3, "base")


def test_second_gain_sweep_missing_fails(tmp_path):
    sweep, _ = closed_loop_sweep(model.two_pole(1000, 40e3, 100e6, np.inf, FREQUENCY), rf=80e3, cf=0.44e-12)
    for filename in model.SECOND_SWEEPS[:2]:
        write_sweep(tmp_path / filename, sweep)
    with pytest.raises(MeasError, match="missing"):
        model.bandwidth(tmp_path, model.SECOND_SWEEPS)


def test_sweep_without_the_pin_voltage_fails(tmp_path):
    sweep, _ = closed_loop_sweep(model.two_pole(1000, 20e3, 100e6, np.inf, FREQUENCY))
    write_sweep(tmp_path / "ac_1ua.dat", sweep)
    text = (tmp_path / "ac_1ua.dat").read_text().splitlines()
    # drop the two columns of the pin's voltage
    rows = [" ".join(word for index, word in enumerate(line.split()) if index not in (9, 10)) for line in text]
    (tmp_path / "ac_1ua.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasError, match="columns"):
        model.read_complex(tmp_path, "ac_1ua.dat")


# ---------------------------------------------------------------- decks

def test_decks_probe_each_view():
    transistors = model.compose("benches/model_ac.sp", "lectia", [])
    behaviour = model.compose("benches/model_ac.sp", "lectia_model", [])
    for text in (transistors, behaviour):
        assert "{" + "inn}" not in text and "{x20}" not in text and "{x80}" not in text
    assert "v(xdut.x20)" in transistors and "v(xdut.x80)" in transistors and "v(xdut.inn)" in transistors
    assert "xdut.inn" not in behaviour and "xdut.x80" not in behaviour and "v(iin)" in behaviour


def test_wake_deck_takes_its_stop():
    text = model.compose(model.WAKE_DECK, "lectia_model", [], None, {"stop": "1.902e-06"})
    assert "tran 0.2n 1.902e-06 0 1n" in text
    assert "{" not in text.partition(".control")[2]


def test_decks_write_every_table():
    sweeps = (ROOT / "benches" / "model_ac.sp").read_text()
    for filename in (*model.BASE_SWEEPS, *model.SECOND_SWEEPS):
        assert f"wrdata {filename}" in sweeps
    assert "wrdata feedback_high.dat" in (ROOT / "benches" / "model_feedback.sp").read_text()


def test_sequencer_ports_in_order(tmp_path):
    view = tmp_path / "seq.sp"
    view.write_text(".subckt lectia_seq clk pd gain test ready g20 g80 t20 t80 vdd vss\n.ends\n")
    model.check_ports(view)
    # the test lines swapped, the ports before the test pin, and the flow's alphabetical order
    for ports in ("clk pd gain test ready g20 g80 t80 t20 vdd vss",
                  "clk pd gain ready g20 g80 vdd vss",
                  "clk g20 g80 gain pd ready t20 t80 test vdd vss"):
        view.write_text(f".subckt lectia_seq {ports}\n.ends\n")
        with pytest.raises(MeasError, match="wires"):
            model.check_ports(view)
    view.write_text(".subckt other clk pd gain test ready g20 g80 t20 t80 vdd vss\n.ends\n")
    with pytest.raises(MeasError, match="no lectia_seq"):
        model.check_ports(view)
    with pytest.raises(MeasError, match="missing"):
        model.check_ports(tmp_path / "absent.sp")


def test_cosim_view_senses_the_selects(tmp_path):
    view = model.cosim_view(tmp_path).read_text()
    assert "[ready g20_bridge g80_bridge t20_bridge t80_bridge]" in view
    for line in model.SELECTS:
        assert f"vsense_{line} {line}_bridge {line} 0" in view
        # the wake deck reads the same sources
        assert f"i(v.xdut.xseq.vsense_{line})" in (ROOT / model.WAKE_DECK).read_text()
    assert "./lectia_seq.vvp" in view and (tmp_path / "lectia_seq.vvp").is_symlink()


def test_cosim_view_with_split_bridges_fails(tmp_path, monkeypatch):
    root = tmp_path / "root"
    shutil.copytree(CASES / "split", root)
    (root / "build" / "seq").mkdir(parents=True)
    (root / "build" / "seq" / "lectia_seq.vvp").write_text("")
    monkeypatch.setattr(model, "ROOT", root)
    with pytest.raises(MeasError, match="abridge_out"):
        model.cosim_view(tmp_path)


# ---------------------------------------------------------------- the model's select

SELECT_DECK = """* model select
.include card.inc
vdd    vdd    0      1.2
vpd    pd     0      0
vref   vref   0      0.3
vsel   g80    0      {select}
vt20   t20    0      {test20}
vt80   t80    0      {test80}
iin    iin    0      3.1u
cline  iin    0      1p
nmacro vdd 0 pd vref iin out g80 t20 t80 lectia_fit
cload  out    0      2p
.control
pre_osdi {osdi}
op
print v(out)
.endc
.end
"""


def model_output(folder, card, select, test20=0, test80=0):
    osdi = ROOT / "build" / "model" / "lectia.osdi"
    assert osdi.is_file(), f"{osdi} is missing (make model)"
    (folder / "card.inc").write_text(card)
    (folder / "select.sp").write_text(SELECT_DECK.format(select=select, test20=test20,
                                                         test80=test80, osdi=osdi))
    done = subprocess.run(["ngspice", "-b", "select.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return float(next(line for line in done.stdout.splitlines() if line.startswith("v(out)")).split()[-1])


@pytest.mark.parametrize("select, resistor", [(0, 20e3), (1.2, 80e3)])
def test_model_select_picks_the_network(tmp_path, select, resistor):
    card = (".model lectia_fit lectia_va (\n+ a0 = 1000\n+ f1 = 20e3\n+ rf = 20e3\n"
            "+ rf_high = 80e3\n+ f1_high = 40e3\n+ cf_high = 0.44e-12\n+ )\n")
    # out = vref + iin R, less the loop's error of R / A0
    assert model_output(tmp_path, card, select) == pytest.approx(0.3 + 3.1e-6 * resistor, rel=2e-3)


def test_model_loads_a_card_of_the_base_gain_alone(tmp_path):
    assert model_output(tmp_path, ".model lectia_fit lectia_va (\n+ a0 = 1000\n+ )\n", 1.2) == \
        pytest.approx(0.3 + 3.1e-6 * 80e3, rel=2e-3)


# ---------------------------------------------------------------- the model's test current

CARD = (".model lectia_fit lectia_va (\n+ a0 = 1000\n+ f1 = 20e3\n+ rf = 20e3\n"
        "+ rf_high = 80e3\n+ f1_high = 40e3\n+ cf_high = 0.44e-12\n+ )\n")


@pytest.mark.parametrize("select, test20, test80, current, resistor", [
    (0,   1.2, 0,   10e-6,  20e3),
    (1.2, 0,   1.2, 2.5e-6, 80e3),
    # each line draws its own current whatever the gain select
    (0,   0,   1.2, 2.5e-6, 20e3),
], ids=["t20_base", "t80_second", "t80_base"])
def test_model_test_current_known_answer(tmp_path, select, test20, test80, current, resistor):
    # drawn out of the pin like the input, so out rises by the current times the network
    assert model_output(tmp_path, CARD, select, test20, test80) == \
        pytest.approx(0.3 + (3.1e-6 + current) * resistor, rel=2e-3)


def test_model_test_current_from_the_card(tmp_path):
    # a card that sets the base current alone takes a quarter of it at the second gain
    card = CARD.replace("+ )", "+ itest = 8e-6\n+ )")
    assert model_output(tmp_path, card, 0, 1.2, 0) == pytest.approx(0.3 + 11.1e-6 * 20e3, rel=2e-3)
    assert model_output(tmp_path, card, 1.2, 0, 1.2) == pytest.approx(0.3 + 5.1e-6 * 80e3, rel=2e-3)
    card = CARD.replace("+ )", "+ itest = 8e-6\n+ itest_high = 3e-6\n+ )")
    assert model_output(tmp_path, card, 1.2, 0, 1.2) == pytest.approx(0.3 + 6.1e-6 * 80e3, rel=2e-3)


def test_model_test_current_off_in_sleep(tmp_path):
    # In sleep the hold keeps out near vss, and 3.1 uA drawn through the base network and the
    # 1 kOhm hold pulls it 3.1 mV under. The test current would take it 12.5 mV further.
    osdi = ROOT / "build" / "model" / "lectia.osdi"
    assert osdi.is_file(), f"{osdi} is missing (make model)"
    (tmp_path / "card.inc").write_text(CARD)
    outputs = []
    for test in (0, 1.2):
        deck = SELECT_DECK.replace("vpd    pd     0      0", "vpd    pd     0      1.2")
        (tmp_path / "sleep.sp").write_text(deck.format(select=0, test20=test, test80=test, osdi=osdi))
        done = subprocess.run(["ngspice", "-b", "sleep.sp"], cwd=tmp_path, capture_output=True,
                              text=True, timeout=60)
        assert done.returncode == 0, done.stdout + done.stderr
        outputs.append(float(next(line for line in done.stdout.splitlines()
                                  if line.startswith("v(out)")).split()[-1]))
    assert outputs[0] == pytest.approx(-3.1e-3, rel=0.05)
    assert outputs[1] == pytest.approx(outputs[0], abs=1e-5)


CHANGE_DECK = """* model gain change
.include card.inc
vdd    vdd    0      1.2
vpd    pd     0      0
vref   vref   0      0.3
vsel   g80    0      pwl(0 0 1u 0 1.0002u 1.2)
vt20   t20    0      0
vt80   t80    0      0
iin    iin    0      3.1u
cline  iin    0      1p
nmacro vdd 0 pd vref iin out g80 t20 t80 lectia_fit
cload  out    0      2p
.control
pre_osdi {osdi}
tran 1n 3u
meas tran early find v(out) at=0.99u
meas tran late find v(out) at=2u
meas tran top max v(out) from=1u to=3u
print early late top
.endc
.end
"""


def test_model_gain_change_settles(tmp_path):
    # the change must neither stall the time step nor kick out past its new value
    osdi = ROOT / "build" / "model" / "lectia.osdi"
    assert osdi.is_file(), f"{osdi} is missing (make model)"
    (tmp_path / "card.inc").write_text(".model lectia_fit lectia_va (\n+ a0 = 1100\n+ f1 = 19e3\n"
                                       "+ fz = -85e6\n+ a0_high = 2200\n+ f1_high = 22e3\n+ )\n")
    (tmp_path / "change.sp").write_text(CHANGE_DECK.format(osdi=osdi))
    done = subprocess.run(["ngspice", "-b", "change.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(line.replace("=", " ").split()[:2] for line in done.stdout.splitlines()
                  if line.split() and line.split()[0] in ("early", "late", "top"))
    assert float(values["early"]) == pytest.approx(0.3 + 3.1e-6 * 20e3, rel=2e-3)
    assert float(values["late"]) == pytest.approx(0.3 + 3.1e-6 * 80e3, rel=2e-3)
    assert float(values["top"]) < 0.3 + 3.1e-6 * 80e3 + 0.05


# ---------------------------------------------------------------- wake-up and currents

def wake_table(pd_rises=False):
    time = np.linspace(0, 4.1e-6, 4101)
    release = 1.5e-6
    awake = (time > release) & (time < release + 2e-6)
    pd = np.where(awake, 0.0, 1.2)
    if pd_rises:
        pd = 1.2 - pd
    out = np.where(awake, 0.54 * (1 - np.exp(-(time - release) / 20e-9)), 0.0)
    supply = np.where(awake, 312e-6, 1e-6)
    input_current = np.where(awake, 12e-6, 0.0)
    return {"time": time, "pd": pd, "out": out, "ready": 0 * time, "supply": supply,
            "input": input_current}


TIMING = {"t_lead": 0.5e-6, "t_burst": 2e-6, "t_tail": 0.5e-6}


def test_supply_currents_known_answer():
    isleep, iactive = model.supply_currents(wake_table(), TIMING)
    assert isleep == pytest.approx(1e-6)
    assert iactive == pytest.approx(300e-6)


def test_release_on_a_rising_pd_fails():
    with pytest.raises(MeasError, match="pd"):
        model.supply_currents(wake_table(pd_rises=True), TIMING)


def test_burst_charge_known_answer():
    # 2 us at 312 uA and 0.5 us at 1 uA
    assert model.burst_charge(wake_table(), TIMING) == pytest.approx(624.5e-12, rel=2e-3)


def test_settling_known_answer():
    # 20 ns to 1 %: ln(100) time constants
    assert model.wake_settling(wake_table(), TIMING) == pytest.approx(20e-9 * np.log(100), rel=2e-2)


def test_output_miss():
    table = wake_table()
    assert model.output_miss(table, table, TIMING) == 0
    shifted = dict(table, out=table["out"] + 0.01)
    assert model.output_miss(table, shifted, TIMING) == pytest.approx(0.01)


def test_output_miss_weighs_time_not_points():
    # 20 mV off for the first 100 ns of the 500 ns window: 20 mV times the root of 1/5
    trial = wake_table()
    release = 1.5e-6
    for crowded in (False, True):
        time = np.linspace(0, 4.1e-6, 4101)
        if crowded:
            time = np.union1d(time, np.linspace(release + 100e-9, release + 500e-9, 40001))
        pd = np.where((time > release) & (time < release + 2e-6), 0.0, 1.2)
        out = np.interp(time, trial["time"], trial["out"])
        out = out + np.where((time > release) & (time < release + 100e-9), 0.02, 0.0)
        reference = {"time": time, "pd": pd, "out": out}
        assert model.output_miss(reference, trial, TIMING) == pytest.approx(0.02 / np.sqrt(5), rel=2e-2)


# ---------------------------------------------------------------- model card

def test_card_names_the_source_of_the_signal_path(tmp_path):
    netlist = tmp_path / "cells.spice"
    blocks = ("lectia_ota", "lectia_feedback", "lectia_gainsw")
    netlist.write_text("* The cells of bench model\n" + "".join(
        f"* {block}, extracted by Magic\n.subckt {block}\n" for block in blocks))
    assert model.ota_source(netlist) == "extracted"
    netlist.write_text("* The cells of bench model\n" + "".join(
        f"* {block}\n.subckt {block}\n" for block in blocks))
    assert model.ota_source(netlist) == "schematic"
    netlist.write_text("* The cells of bench model\n* lectia_ota, extracted by Magic\n"
                       "* lectia_feedback\n* lectia_gainsw\n")
    with pytest.raises(MeasError, match="only lectia_ota of the signal path extracted"):
        model.ota_source(netlist)
    model.write_parameters(tmp_path / "card.inc", {"a0": 1133.7, "rforce_high": 2969.17}, "typ", "extracted")
    text = (tmp_path / "card.inc").read_text()
    assert "(the signal path extracted)" in text and "+ rforce_high = 2969.17" in text
    with pytest.raises(MeasError, match="missing"):
        model.ota_source(tmp_path / "absent.spice")


# ---------------------------------------------------------------- numbers and command line

@pytest.mark.parametrize("word, value", [("2u", 2e-6), ("10meg", 1e7), ("0.5", 0.5), ("1.5e-12", 1.5e-12)])
def test_si_number(word, value):
    assert model.si_number(word, "test") == pytest.approx(value)


def test_si_number_garbled():
    with pytest.raises(MeasError):
        model.si_number("2uu", "test")


def test_fit_only_with_garbled_tables_fails(tmp_path):
    for name in ("header.spice", "cells.spice"):
        shutil.copy(CASES / name, tmp_path)
    shutil.copy(CASES / "feedback_garbled.dat", tmp_path / "feedback.dat")
    result = post("model", str(tmp_path), "--fit-only")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "feedback.dat" in result.stderr


def test_no_folder_fails():
    result = post("model")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# ---------------------------------------------------------------- shared average

def test_average_known_answer_and_window():
    time = np.linspace(0, 1e-6, 101)
    # a ramp from 0 to 1 V averages 0.25 V over its first half, with ends between points
    assert average(time, time / 1e-6, 0.0, 0.5e-6) == pytest.approx(0.25)
    assert average(time, time / 1e-6, 0.105e-6, 0.205e-6) == pytest.approx(0.155)
    with pytest.raises(MeasError, match="outside"):
        average(time, time, 0.5e-6, 1.1e-6)
    with pytest.raises(MeasError, match="outside"):
        average(time, time, 0.5e-6, 0.4e-6)
