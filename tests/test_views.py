# ============================================================================
# test_views.py  Liberty view and Verilog stub of the lectia macro
# ============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "views"
CELLS = ROOT / "cells" / "lectia.sp"
STUB = ROOT / "rtl" / "lectia.v"
SCRIPT = ROOT / "flow" / "liberty.py"
TIMING = ROOT / "flow" / "liberty_timing.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
RESULTS = ROOT / "build" / "flow" / "work" / "results" / "ihp-sg13g2" / "lectia_seq" / "base"

sys.path.insert(0, str(ROOT / "flow"))
import liberty  # noqa: E402

PORTS = ["vdd", "vss", "pd", "gain", "test", "clk", "vref", "ibias", "iin", "out", "ready"]
DIRECTIONS = {"vdd": "inout", "vss": "inout", "pd": "input", "gain": "input", "test": "input",
              "clk": "input", "vref": "input", "ibias": "input", "iin": "inout", "out": "output",
              "ready": "output"}

# the SDC's own point on the grid
SLEW = 0.2
LOAD = 0.01


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def kit_lib(corner):
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set"
    path = Path(kit) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / liberty.CORNERS[corner]
    assert path.is_file(), f"no kit Liberty {path}"
    return path


def generate(corner, report, output, *extra, cells=CELLS, netlist=None, spef=None, kit=None):
    command = [sys.executable, str(SCRIPT), "--corner", corner, "--cells", str(cells),
               "--report", str(report),
               "--netlist", str(netlist or RESULTS / "6_final.v"),
               "--spef", str(spef or RESULTS / "6_final.spef"),
               "--kit-lib", str(kit or kit_lib(corner)), "--output", str(output), *extra]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def run_tcl(program, script, folder):
    path = folder / "script.tcl"
    path.write_text(script)
    result = subprocess.run([tool(program), "-no_init", "-no_splash", "-exit", str(path)],
                            capture_output=True, text=True, cwd=folder, timeout=120)
    return result, result.stdout + result.stderr


def sta_binary():
    return "sta" if shutil.which("sta") else "openroad"


# ---------------------------------------------------------------- views built once

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Timing reports and Liberty files of both corners from the routed sequencer."""
    folder = tmp_path_factory.mktemp("views")
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        assert (RESULTS / name).is_file(), f"no routed {name}, run make flow"
    views = {}
    for corner in liberty.CORNERS:
        report = folder / f"timing_{corner}.rpt"
        environment = dict(os.environ, LECTIA_CORNER=corner, LECTIA_RESULTS=str(RESULTS),
                           LECTIA_SDC=str(SDC))
        result = subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(TIMING)],
                                capture_output=True, text=True, env=environment, timeout=120)
        assert result.returncode == 0, result.stderr
        report.write_text(result.stdout)
        output = folder / f"lectia_{corner}.lib"
        result = generate(corner, report, output, "--area", "9640")
        assert result.returncode == 0, result.stderr
        views[corner] = {"report": report, "lib": output}
    return views


# ---------------------------------------------------------------- pin lists

def disagreements(views):
    """Names that some pin lists hold and others lack, from (label, names) pairs."""
    union = set().union(*(set(names) for _, names in views))
    problems = []
    for label, names in views:
        missing = sorted(union - set(names))
        if missing:
            problems.append(f"{label} lacks {' '.join(missing)}")
        if len(set(names)) != len(list(names)):
            problems.append(f"{label} repeats a pin")
    return problems


def liberty_pins(path):
    """Pin names and directions of cell lectia, pg pins as inout."""
    text = path.read_text()
    cell = re.search(r"^\s*cell\s*\(\s*lectia\s*\)\s*\{", text, re.M)
    assert cell, f"{path}: no cell lectia"
    body = liberty.block(text, cell.start(), str(path))
    pins = {}
    for match in re.finditer(r"^\s*(pg_pin|pin)\s*\(\s*(\w+)\s*\)\s*\{", body, re.M):
        group = liberty.block(body, match.start(), str(path))
        direction = re.search(r"^\s*direction\s*:\s*(\w+)\s*;", group, re.M)
        pins[match.group(2)] = "inout" if match.group(1) == "pg_pin" else direction.group(1)
    return pins


def lef_pins(path):
    """PIN names of MACRO lectia, in their order."""
    text = Path(path).read_text()
    macro = re.search(r"^MACRO lectia$(.*?)^END lectia$", text, re.M | re.S)
    assert macro, f"{path}: no MACRO lectia"
    pins = re.findall(r"^\s*PIN (\S+)$", macro.group(1), re.M)
    assert pins, f"{path}: MACRO lectia has no PIN"
    return pins


def test_lef_pins_are_read_and_a_garbled_lef_fails(tmp_path):
    good = "MACRO lectia\n  PIN clk\n  END clk\n  PIN pd\n  END pd\nEND lectia\n"
    (tmp_path / "good.lef").write_text(good)
    assert lef_pins(tmp_path / "good.lef") == ["clk", "pd"]
    (tmp_path / "bad.lef").write_text(good.replace("END lectia", "END other"))
    with pytest.raises(AssertionError):
        lef_pins(tmp_path / "bad.lef")
    with pytest.raises(FileNotFoundError):
        lef_pins(tmp_path / "absent.lef")


def yosys_ports(path, reader):
    folder = Path(path).parent
    output = folder / f"{Path(path).stem}_ports.json"
    result = subprocess.run([tool("yosys"), "-q", "-p",
                             f"{reader} {path}; hierarchy -top lectia; write_json {output}"],
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        return None, result.stdout + result.stderr
    ports = json.loads(output.read_text())["modules"]["lectia"]["ports"]
    return {name: port["direction"] for name, port in ports.items()}, ""


def test_disagreements_names_the_odd_pin():
    views = [("spice", PORTS), ("stub", PORTS), ("liberty", PORTS[:-1] + ["g20"])]
    assert disagreements(views) == ["spice lacks g20", "stub lacks g20", "liberty lacks ready"]
    assert disagreements([("spice", PORTS), ("stub", PORTS + ["pd"])]) == ["stub repeats a pin"]


def test_pin_lists_of_views_agree(built, tmp_path):
    spice = liberty.read_ports(CELLS)
    stub = shutil.copy(STUB, tmp_path / "lectia.v")
    stub_ports, log = yosys_ports(stub, "read_verilog")
    assert stub_ports is not None, log
    views = [("cells/lectia.sp", spice), ("rtl/lectia.v", list(stub_ports)),
             ("lectia.lef", lef_pins(ROOT / "build" / "layout" / "lectia.lef"))]
    for corner, view in built.items():
        views.append((f"lectia_{corner}.lib", list(liberty_pins(view["lib"]))))
    assert disagreements(views) == []


def test_stub_keeps_subcircuit_order_and_directions(tmp_path):
    assert liberty.read_ports(CELLS) == PORTS
    stub_ports, log = yosys_ports(shutil.copy(STUB, tmp_path / "lectia.v"), "read_verilog")
    assert stub_ports is not None, log
    assert list(stub_ports) == PORTS
    assert stub_ports == DIRECTIONS


def test_liberty_directions_match_the_stub(built):
    for view in built.values():
        assert liberty_pins(view["lib"]) == DIRECTIONS


def test_liberty_has_no_internal_select(built):
    for view in built.values():
        text = view["lib"].read_text()
        assert not re.search(r"\b(g20|g80|t20|t80)\b", text)


def test_liberty_gives_test_no_arc_or_check(built):
    for view in built.values():
        text = view["lib"].read_text()
        cell = re.search(r"^\s*cell\s*\(\s*lectia\s*\)\s*\{", text, re.M)
        body = liberty.block(text, cell.start(), str(view["lib"]))
        pin = re.search(r"^\s*pin\s*\(\s*test\s*\)\s*\{", body, re.M)
        assert pin, "no pin test"
        group = liberty.block(body, pin.start(), str(view["lib"]))
        assert "timing" not in group
        assert 0.0005 < float(re.search(r"capacitance : (\S+);", group).group(1)) < 0.01
        assert not re.search(r'related_pin : "(test|gain)"', text)
        assert not re.search(r"timing_type : (setup|hold)", text)


# ---------------------------------------------------------------- macro ports

def write_cells(folder, text):
    path = folder / "lectia.sp"
    path.write_text(text)
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt lectia", ".subckt lectia_top"), "no .subckt lectia"),
    (lambda text: text.replace(".ends lectia", ""), "has no .ends"),
    (lambda text: text.replace(" ready\n", " ready g80\n", 1), "unknown: g80"),
    (lambda text: text.replace(" ibias ", " ", 1), "missing: ibias"),
    (lambda text: text.replace(" clk ", " clk clk ", 1), "repeats a port"),
    (lambda text: text.replace(".ends lectia", ".ends lectia_ota"), "closed by"),
])
def test_garbled_subcircuit_is_refused(tmp_path, change, message):
    text = CELLS.read_text()
    changed = change(text)
    assert changed != text
    with pytest.raises(liberty.ViewError, match=message):
        liberty.read_ports(write_cells(tmp_path, changed))


def test_continued_port_line_is_read(tmp_path):
    text = CELLS.read_text().replace(" clk vref ", " clk\n+ vref ", 1)
    assert liberty.read_ports(write_cells(tmp_path, text)) == PORTS


def test_missing_subcircuit_file_is_refused(tmp_path):
    with pytest.raises(liberty.ViewError, match="cannot read subcircuit file"):
        liberty.read_ports(tmp_path / "absent.sp")


# ---------------------------------------------------------------- pin capacitance

def test_small_netlist_capacitance_known_answer():
    # pd: or2/B 2.5 fF + inv/A 2.0 fF + wire 1.5 fF; clk: or2/A 1.5 fF + wire 2.0 fF;
    # gain: dff/D 1.0 fF + wire 0.5 fF; test: dff/D 1.0 fF + wire 0.3 fF, the SPEF in fF
    _, totals, cells, wires = liberty.pin_capacitances(
        CASES / "small.v", CASES / "small.spef", CASES / "small.lib")
    assert totals == pytest.approx({"clk": 0.0035, "pd": 0.0060, "gain": 0.0015,
                                    "test": 0.0013}, rel=1e-6)
    assert cells["test"] == ["small_dff/D"]
    assert sorted(cells["pd"]) == ["small_inv/A", "small_or2/B"]
    assert wires["pd"] == pytest.approx(0.0015)


@pytest.mark.parametrize("name, change, message", [
    ("small.v", lambda text: text.replace("endmodule", ""), "no complete module"),
    ("small.v", lambda text: text.replace(".D(gain)", ".D(\\sync[0] )"), "gain reaches no cell"),
    ("small.v", lambda text: text.replace("small_inv", "small_buf"), "no cell small_buf"),
    ("small.v", lambda text: text.replace(" small_or2 gate (", " small_or2 gate ((", 1),
     "cannot read statement"),
    ("small.spef", lambda text: text.replace("*D_NET *3 1.5", "*D_NET *3 1,5"), "not a number"),
    ("small.spef", lambda text: text.replace("*C_UNIT 1 FF", "*C_UNIT 1 XF"), "capacitance unit"),
    ("small.spef", lambda text: text.replace("*D_NET *2 0.5", "*D_NOT *2 0.5"), "no \\*D_NET for gain"),
    ("small.spef", lambda text: text.replace("*D_NET *6 0.3", "*D_NOT *6 0.3"),
     "no \\*D_NET for test"),
    ("small.v", lambda text: text.replace(".D(test)", ".D(\\tsync[0] )"),
     "test reaches no cell"),
    ("small.spef", lambda text: text.replace("*SPEF", "SPEF"), "not a SPEF"),
    ("small.lib", lambda text: text.replace("capacitive_load_unit (1,pf)",
                                            "capacitive_load_unit (1,ff)"), "not 1 pf"),
    ("small.lib", lambda text: text.replace("capacitance : 0.0025;", ""), "small_or2/B"),
    ("small.lib", lambda text: text.replace("0.004;\n    }\n  }\n}", "0.004;\n"), "unbalanced"),
])
def test_garbled_capacitance_input_is_refused(tmp_path, name, change, message):
    for case in ("small.v", "small.spef", "small.lib"):
        shutil.copy(CASES / case, tmp_path / case)
    text = (tmp_path / name).read_text()
    changed = change(text)
    assert changed != text
    (tmp_path / name).write_text(changed)
    with pytest.raises(liberty.ViewError, match=message):
        liberty.pin_capacitances(tmp_path / "small.v", tmp_path / "small.spef",
                                 tmp_path / "small.lib")


def test_missing_capacitance_input_is_refused(tmp_path):
    with pytest.raises(liberty.ViewError, match="cannot read routed netlist"):
        liberty.pin_capacitances(tmp_path / "absent.v", CASES / "small.spef", CASES / "small.lib")


def test_routed_capacitance_agrees_with_opensta(tmp_path):
    # OpenSTA's own sum of pin and wire capacitance on the routed nets. It
    # gives a range from the rise and fall values, the script the kit's average.
    for corner in liberty.CORNERS:
        _, totals, _, _ = liberty.pin_capacitances(RESULTS / "6_final.v", RESULTS / "6_final.spef",
                                                   kit_lib(corner))
        script = (f"read_liberty {kit_lib(corner)}\n"
                  f"read_db {RESULTS / '6_final.odb'}\n"
                  f"read_spef {RESULTS / '6_final.spef'}\n"
                  "foreach net {clk pd gain test} { report_net -digits 6 $net }\n")
        result, log = run_tcl("openroad", script, tmp_path)
        assert result.returncode == 0, log
        found = dict(zip(re.findall(r"^Net (\w+)$", result.stdout, re.M),
                         re.findall(r"^\s*Total capacitance:\s*(\S+)", result.stdout, re.M)))
        assert set(found) == {"clk", "pd", "gain", "test"}, log
        for net, total in found.items():
            low, _, high = total.partition("-")
            low, high = float(low), float(high or low)
            assert 0.97 * low <= totals[net] <= 1.03 * high, (corner, net, total)


# ---------------------------------------------------------------- timing report

# timing_slow.rpt was written by flow/liberty_timing.tcl on the routed sequencer at the
# slow corner and is kept unedited, since its reader takes the report's first lines as
# they come from OpenSTA and leaves no room for a header.
def section(text, marker):
    """Start and end of one marker's section in a timing report."""
    start = text.index(marker + "\n")
    end = text.index("lectia-", start + len(marker))
    return start, end


def edited(tmp_path, change):
    text = (CASES / "timing_slow.rpt").read_text()
    changed = change(text)
    assert changed != text
    path = tmp_path / "timing_slow.rpt"
    path.write_text(changed)
    return path


def swap_edge(text):
    start, end = section(text, "lectia-path pd ready fall slew 0.20 load 0.010")
    return text[:start] + text[start:end].replace("v ready (out)", "^ ready (out)") + text[end:]


def no_path(text):
    start, end = section(text, "lectia-path clk ready rise slew 0.05 load 0.002")
    return text[:start] + "lectia-path clk ready rise slew 0.05 load 0.002\nNo paths found.\n\n" \
        + text[end:]


def drop_point(text):
    start, end = section(text, "lectia-path clk ready fall slew 0.80 load 0.050")
    return text[:start] + text[end:]


def start_at_pd(text):
    start, end = section(text, "lectia-path clk ready fall slew 0.20 load 0.010")
    body = re.sub(r"Startpoint: .*", "Startpoint: pd (input port clocked by clk)",
                  text[start:end], count=1)
    return text[:start] + body + text[end:]


def test_timing_report_known_answer():
    slews, loads, arcs = liberty.read_timing(CASES / "timing_slow.rpt", "slow",
                                             liberty.CORNERS["slow"])
    assert slews == [0.05, 0.2, 0.8]
    assert loads == [0.002, 0.01, 0.05]
    assert arcs[("clk", "ready", "rise")][(SLEW, LOAD)] == pytest.approx((0.8294, 0.1512), rel=1e-6)
    assert arcs[("clk", "ready", "fall")][(SLEW, LOAD)] == pytest.approx((0.8184, 0.1246), rel=1e-6)
    assert arcs[("pd", "ready", "fall")][(SLEW, LOAD)] == pytest.approx((1.0494, 0.1246), rel=1e-6)
    assert arcs[("pd", "ready", "fall")][(0.05, 0.002)] == pytest.approx((0.9336, 0.0952), rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:text.index("lectia-end")], "cut short"),
    (lambda text: text.replace("corner slow", "corner fast", 1), "not of corner slow"),
    (lambda text: text.replace(" time 1ns", " time 1ps"), "time 1ns"),
    (swap_edge, "ready rises"),
    (no_path, "found no path"),
    (drop_point, "full grid"),
    (start_at_pd, "starts at 'pd"),
    (lambda text: text.replace("1.0494 v ready (out)", "1.0494 v ready (out)\n"
                               "   0.1246    0.0000    1.0494 v ready (out)", 1), "single"),
])
def test_garbled_timing_report_is_refused(tmp_path, change, message):
    with pytest.raises(liberty.ViewError, match=message):
        liberty.read_timing(edited(tmp_path, change), "slow", liberty.CORNERS["slow"])


def test_missing_timing_report_is_refused(tmp_path):
    with pytest.raises(liberty.ViewError, match="cannot read timing report"):
        liberty.read_timing(tmp_path / "absent.rpt", "slow", liberty.CORNERS["slow"])


# ---------------------------------------------------------------- generator

def test_area_from_lef_known_answer(built, tmp_path):
    output = tmp_path / "lectia_slow.lib"
    result = generate("slow", built["slow"]["report"], output, "--lef", str(CASES / "lectia.lef"))
    assert result.returncode == 0, result.stderr
    assert re.search(r"^\s*area : 9640\.0000;", output.read_text(), re.M)


@pytest.mark.parametrize("extra, message", [
    ([], "no macro area"),
    (["--area", "0"], "not positive"),
    (["--lef", "absent.lef"], "cannot read LEF"),
])
def test_missing_area_is_refused(built, tmp_path, extra, message):
    output = tmp_path / "lectia_slow.lib"
    result = generate("slow", built["slow"]["report"], output, *extra)
    assert result.returncode == 1
    assert message in result.stderr
    assert not output.exists()


def test_wrong_kit_is_refused(built, tmp_path):
    kit = tmp_path / "nokit.lib"
    shutil.copy(kit_lib("slow"), kit)
    result = generate("slow", built["slow"]["report"], tmp_path / "lectia_slow.lib", "--area", "1",
                      kit=kit)
    assert result.returncode == 1
    assert "nokit.lib" in result.stderr


def test_report_of_other_corner_is_refused(built, tmp_path):
    result = generate("slow", built["fast"]["report"], tmp_path / "lectia_slow.lib", "--area", "1")
    assert result.returncode == 1
    assert "not of corner slow" in result.stderr


def test_slow_corner_is_slower(built):
    slow = liberty.read_timing(built["slow"]["report"], "slow", liberty.CORNERS["slow"])[2]
    fast = liberty.read_timing(built["fast"]["report"], "fast", liberty.CORNERS["fast"])[2]
    for arc in liberty.ARCS:
        ratio = slow[arc][(SLEW, LOAD)][0] / fast[arc][(SLEW, LOAD)][0]
        assert 1.5 < ratio < 4, arc


# ---------------------------------------------------------------- tools read the views

def sta_reads(lib, folder):
    result, log = run_tcl(sta_binary(), f"read_liberty {lib}\nputs lectia-read\n", folder)
    ok = result.returncode == 0 and "lectia-read" in result.stdout and \
        not re.search(r"^(Error|Warning)", log, re.M)
    return ok, log


def yosys_reads_liberty(lib):
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {lib}"],
                            capture_output=True, text=True, timeout=60)
    return result.returncode == 0, result.stdout + result.stderr


def iverilog_reads(source, folder):
    result = subprocess.run([tool("iverilog"), "-o", str(folder / "stub.vvp"), str(source)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode == 0, result.stdout + result.stderr


def garbled_lib(lib, folder):
    path = folder / "garbled.lib"
    text = lib.read_text()
    path.write_text(text[:text.index("timing ()")])
    return path


def test_opensta_reads_liberty(built, tmp_path):
    for view in built.values():
        ok, log = sta_reads(view["lib"], tmp_path)
        assert ok, log
    assert not sta_reads(garbled_lib(built["slow"]["lib"], tmp_path), tmp_path)[0]
    assert not sta_reads(tmp_path / "absent.lib", tmp_path)[0]


def test_yosys_reads_liberty(built, tmp_path):
    for view in built.values():
        ok, log = yosys_reads_liberty(view["lib"])
        assert ok, log
        ports, log = yosys_ports(view["lib"], "read_liberty -lib")
        assert ports == {name: way for name, way in DIRECTIONS.items() if name not in ("vdd", "vss")}
    assert not yosys_reads_liberty(garbled_lib(built["slow"]["lib"], tmp_path))[0]
    assert not yosys_reads_liberty(tmp_path / "absent.lib")[0]


def test_icarus_reads_stub(tmp_path):
    ok, log = iverilog_reads(STUB, tmp_path)
    assert ok, log
    assert not iverilog_reads(CASES / "garbled.v", tmp_path)[0]
    assert not iverilog_reads(tmp_path / "absent.v", tmp_path)[0]


def test_yosys_reads_stub(tmp_path):
    ports, log = yosys_ports(shutil.copy(STUB, tmp_path / "lectia.v"), "read_verilog")
    assert ports is not None, log
    garbled, _ = yosys_ports(shutil.copy(CASES / "garbled.v", tmp_path / "garbled.v"),
                             "read_verilog")
    assert garbled is None
    absent, _ = yosys_ports(tmp_path / "absent.v", "read_verilog")
    assert absent is None


# ---------------------------------------------------------------- arcs through the macro

TOP = """module top (clk, pd, gain, test, ready, vref, ibias, iin, out);
  input clk, pd, gain, test, vref, ibias;
  inout iin;
  output ready, out;
  lectia macro (.vdd(), .vss(), .pd(pd), .gain(gain), .test(test), .clk(clk), .vref(vref),
                .ibias(ibias), .iin(iin), .out(out), .ready(ready));
endmodule
"""

ARC_SCRIPT = """read_liberty {lib}
read_verilog top.v
link_design top
create_clock -name clk -period 18 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition {slew} [get_ports {{clk pd gain test}}]
set_load {load} [get_ports ready]
set sta_preset_clear_arcs_enabled 1
foreach edge {{rise fall}} {{
    puts "lectia-check clk $edge"
    report_checks -unconstrained -from [get_clocks clk] -${{edge}}_to [get_ports ready] -fields {{slew}} -digits 4
    puts "lectia-check pd $edge"
    report_checks -unconstrained -rise_from [get_ports pd] -${{edge}}_to [get_ports ready] -fields {{slew}} -digits 4
    puts "lectia-check test $edge"
    report_checks -unconstrained -from [get_ports test] -${{edge}}_to [get_ports ready] -fields {{slew}} -digits 4
}}
puts "lectia-check end"
"""


def macro_arcs(text):
    """Arrival and transition at ready of each check, None where no path."""
    found = {}
    for key, body in re.findall(r"^lectia-check (\w+ \w+)\n(.*?)(?=^lectia-check)", text,
                                re.M | re.S):
        ending = re.search(r"^\s*(\d+\.\d+)\s+\S+\s+(\d+\.\d+)\s+([\^v])\s+ready \(out\)",
                           body, re.M)
        found[key] = None if "No paths found" in body or not ending else \
            (float(ending.group(2)), float(ending.group(1)), ending.group(3))
    return found


# The SDC's point is the middle of the grid, so two corners of the grid are
# timed as well to catch a transposed table.
@pytest.mark.parametrize("slew, load", [(SLEW, LOAD), (0.05, 0.05), (0.8, 0.002)])
@pytest.mark.parametrize("corner", sorted(liberty.CORNERS))
def test_opensta_times_both_arcs_through_the_macro(built, tmp_path, corner, slew, load):
    (tmp_path / "top.v").write_text(TOP)
    script = ARC_SCRIPT.format(lib=built[corner]["lib"], slew=slew, load=load)
    result, log = run_tcl(sta_binary(), script, tmp_path)
    assert result.returncode == 0, log
    found = macro_arcs(result.stdout)
    assert set(found) == {"clk rise", "clk fall", "pd rise", "pd fall", "test rise",
                          "test fall"}, log

    # the routed sequencer's own paths, taken straight from its report
    _, _, direct = liberty.read_timing(built[corner]["report"], corner, liberty.CORNERS[corner])
    for key, arc in (("clk rise", ("clk", "ready", "rise")), ("clk fall", ("clk", "ready", "fall")),
                     ("pd fall", ("pd", "ready", "fall"))):
        assert found[key] is not None, f"{corner}: no path {key}\n{log}"
        delay, transition, symbol = found[key]
        assert symbol == ("^" if arc[2] == "rise" else "v")
        assert delay == pytest.approx(direct[arc][(slew, load)][0], rel=0.01), key
        assert transition == pytest.approx(direct[arc][(slew, load)][1], rel=0.01), key

    # ready only falls on the rise of pd, and test reaches it through no arc
    assert found["pd rise"] is None, log
    assert found["test rise"] is None and found["test fall"] is None, log
