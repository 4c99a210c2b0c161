# ============================================================================
# test_bench_inputs.py : twins, select preset and feedback copy for the benches
# ============================================================================
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sim"))

import bench_inputs

CASES  = ROOT / "tests" / "cases" / "bench_inputs"
CELL   = CASES / "ota_cell.sp"
GATES  = CASES / "seq_gates.sp"
FEEDBACK = CASES / "feedback_cell.sp"
SCRIPT = ROOT / "sim" / "bench_inputs.py"

M6 = "xm6   nc   n1   vss  vss  sg13_lv_nmos w=40u  l=0.5u ng=8  as=8.4p ad=7.6p"
SELECT = "x_6_ g80 gated_clock _2_ _3_ vdd vss sg13g2_dfrbpq_1"
TEST_SELECT = "x_8_ test_select gated_clock _4_ _3_ vdd vss sg13g2_dfrbpq_1"
OUTPUTS = ["lectia_feedback_schematic.inc", "m6_twin.inc", "select_preset.inc",
           "select_preset_macro.inc"]


def ngspice(folder, deck):
    """Values that the deck prints, by name. ngspice exits 0 on most errors, so none is assumed."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in
            re.findall(r"^(\S+) = (\S+)$", result.stdout, flags=re.MULTILINE)}


def lines(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


# ----------------------------------------------------------------------------
# twin
# ----------------------------------------------------------------------------

def test_twin_copies_the_m6_line():
    assert M6 in CELL.read_text()
    assert lines(bench_inputs.twin(CELL.read_text())) == [
        ".subckt m6_twin d g s b",
        "xm6   d g s b sg13_lv_nmos w=40u l=0.5u ng=8 as=8.4p ad=7.6p",
        ".ends m6_twin",
    ]


def test_twin_reads_an_upper_case_name():
    text = CELL.read_text().replace(M6, M6.replace("xm6", "XM6", 1))
    assert "w=40u l=0.5u ng=8 as=8.4p ad=7.6p" in bench_inputs.twin(text)


def test_twin_in_ngspice(tmp_path):
    # a stand-in device of 1 MOhm l ng / w draws 10 uA at 1 V only with every parameter passed
    (tmp_path / "m6_twin.inc").write_text(bench_inputs.twin(CELL.read_text()))
    shutil.copy(CASES / "twin.cir", tmp_path)
    assert ngspice(tmp_path, "twin.cir")["-i(vd)"] == pytest.approx(10e-6, rel=1e-6)


def test_twin_without_m6_fails():
    text = CELL.read_text().replace(M6 + "\n", "")
    with pytest.raises(ValueError, match="holds 0 lines of xm6"):
        bench_inputs.twin(text)


def test_twin_with_two_m6_fails():
    text = CELL.read_text().replace(M6, M6 + "\n" + M6.replace("w=40u", "w=20u"))
    with pytest.raises(ValueError, match="holds 2 lines of xm6"):
        bench_inputs.twin(text)


@pytest.mark.parametrize("line", [
    "xm6   nc   n1   vss  vss  sg13_lv_nmos",
    "xm6   nc   n1   vss  vss  sg13_lv_nmos w = 40u l=0.5u",
    "xm6   nc   n1   vss  sg13_lv_nmos w=40u l=0.5u ng=8",
])
def test_twin_of_unreadable_line_fails(line):
    # no parameters (continued on a + line), spaced parameters, a node short
    text = CELL.read_text().replace(M6, line)
    with pytest.raises(ValueError, match="cannot read the line of xm6"):
        bench_inputs.twin(text)


# ----------------------------------------------------------------------------
# Miller twin
# ----------------------------------------------------------------------------

HALF = "xcc1  nz   out  cap_cmim w=12u l=12u"


def test_miller_twin_copies_both_halves():
    assert HALF in CELL.read_text()
    assert lines(bench_inputs.miller_twin(CELL.read_text())) == [
        ".subckt miller_twin t1 t2 b",
        "xcc1 t1 b cap_cmim w=12u l=12u",
        "xcc2 t2 b cap_cmim w=15u l=15u",
        ".ends miller_twin",
    ]


def test_miller_twin_in_ngspice(tmp_path):
    # 12 um and 15 um squares at 1 fF/um2: shares 144 and 225 of 369
    (tmp_path / "m6_twin.inc").write_text(bench_inputs.miller_twin(CELL.read_text()))
    shutil.copy(CASES / "miller.cir", tmp_path)
    printed = ngspice(tmp_path, "miller.cir")
    assert printed["share_cc1"] == pytest.approx(144 / 369, rel=1e-6)
    assert printed["cc2_ff"] == pytest.approx(225, rel=1e-6)


def test_miller_twin_without_a_half_fails():
    text = CELL.read_text().replace(HALF + "\n", "")
    with pytest.raises(ValueError, match="holds 0 lines of xcc1"):
        bench_inputs.miller_twin(text)


@pytest.mark.parametrize("line", [
    "xcc1  nz   out  cap_rfcmim w=12u l=12u",
    "xcc1  nz   out  cap_cmim w = 12u l=12u",
    "xcc1  nz   cap_cmim w=12u l=12u",
])
def test_miller_twin_of_unreadable_line_fails(line):
    # another device, spaced parameters, a node short
    with pytest.raises(ValueError, match="cannot read the line of xcc1"):
        bench_inputs.miller_twin(CELL.read_text().replace(HALF, line))


# ----------------------------------------------------------------------------
# select preset
# ----------------------------------------------------------------------------

def test_preset_pulls_each_select_latch():
    assert SELECT in GATES.read_text() and TEST_SELECT in GATES.read_text()
    assert lines(bench_inputs.select_preset(GATES.read_text())) == [
        "vpreset      preset      0      {gain_high*vdd}",
        "rpreset      preset      xdut.xseq.x_6_.net5 1k",
        "vpreset_test preset_test 0      {test_high*vdd}",
        "rpreset_test preset_test xdut.xseq.x_8_.net5 1k",
    ]


def test_preset_in_ngspice(tmp_path):
    # Each pull meets 1 kOhm in its stand-in latch, so a select's latch sits at vdd/2 with its
    # pin's parameter at 1. The deck moves the parameters with alterparam and reset.
    (tmp_path / "select_preset.inc").write_text(bench_inputs.select_preset(GATES.read_text()))
    shutil.copy(CASES / "preset.cir", tmp_path)
    shutil.copy(GATES, tmp_path)
    values = ngspice(tmp_path, "preset.cir")
    assert values["gain_alone_select"] == pytest.approx(0.6, rel=1e-6)
    assert values["gain_alone_test"] == 0.0
    assert values["both_select"] == pytest.approx(0.6, rel=1e-6)
    assert values["both_test"] == pytest.approx(0.6, rel=1e-6)
    assert values["test_alone_select"] == 0.0
    assert values["test_alone_test"] == pytest.approx(0.6, rel=1e-6)
    for register in ("x_4_", "x_5_", "x_10_"):
        assert values[f"v(xdut.xseq.{register}.net5)"] == 0.0


@pytest.mark.parametrize("line, output", [(SELECT, "g80"), (TEST_SELECT, "test_select")])
def test_preset_without_a_select_fails(line, output):
    text = GATES.read_text().replace(line + "\n", "")
    with pytest.raises(ValueError, match=f"holds 0 sg13g2_dfrbpq_1 driving {output},"):
        bench_inputs.select_preset(text)


@pytest.mark.parametrize("line, output", [(SELECT, "g80"), (TEST_SELECT, "test_select")])
def test_preset_with_two_selects_fails(line, output):
    other = line.replace(line.split()[0], "x_99_", 1)
    text = GATES.read_text().replace(line, line + "\n" + other)
    with pytest.raises(ValueError, match=f"holds 2 sg13g2_dfrbpq_1 driving {output},"):
        bench_inputs.select_preset(text)


def test_preset_of_another_cell_fails():
    text = GATES.read_text().replace(SELECT, SELECT.replace("dfrbpq_1", "dfrbpq_2"))
    with pytest.raises(ValueError, match="holds 0"):
        bench_inputs.select_preset(text)


# ----------------------------------------------------------------------------
# renamed schematic copy of the feedback block
# ----------------------------------------------------------------------------

def test_renamed_copy_keeps_every_line():
    text = FEEDBACK.read_text()
    copy = bench_inputs.renamed_subcircuit(text)
    original = text.splitlines()
    start = original.index(".subckt lectia_feedback out x20 x80 vss")
    end = original.index(".ends lectia_feedback")
    assert copy.splitlines()[1:] == [".subckt lectia_feedback_schematic out x20 x80 vss",
                                     *original[start + 1:end],
                                     ".ends lectia_feedback_schematic"]
    assert copy.startswith("* lectia_feedback_schematic  copy of")


def test_renamed_copy_in_ngspice(tmp_path):
    # stand-in rppd and cap_cmim: the copy carries the same admittances as the original
    (tmp_path / "lectia_feedback_schematic.inc").write_text(
        bench_inputs.renamed_subcircuit(FEEDBACK.read_text()))
    shutil.copy(CASES / "feedback.cir", tmp_path)
    shutil.copy(FEEDBACK, tmp_path)
    values = ngspice(tmp_path, "feedback.cir")
    assert values["y20_copy"] == pytest.approx(values["y20_original"], rel=1e-9)
    assert values["y80_copy"] == pytest.approx(values["y80_original"], rel=1e-9)
    # 20 kOhm with 1.5 pF, and 80 kOhm with 0.46 pF, at 5 MHz
    assert values["y20_copy"] == pytest.approx(abs(1 / 20.085e3 + 2j * math.pi * 5e6 * 1.4978e-12),
                                               rel=1e-3)
    assert values["y80_copy"] == pytest.approx(abs(1 / 80.34e3 + 2j * math.pi * 5e6 * 0.459375e-12),
                                               rel=1e-3)


def test_renamed_copy_of_an_upper_case_cell():
    text = FEEDBACK.read_text().replace(".subckt lectia_feedback", ".SUBCKT LECTIA_FEEDBACK")
    copy = bench_inputs.renamed_subcircuit(text)
    assert ".SUBCKT lectia_feedback_schematic out x20 x80 vss" in copy


@pytest.mark.parametrize("old, new, message", [
    (".subckt lectia_feedback out", ".subckt lectia_feedbackx out", "holds 0 subcircuits lectia_feedback"),
    (".ends lectia_feedback", ".ends lectia_feedback\n.subckt lectia_feedback a b\nr1 a b 1\n.ends",
     "holds 2 subcircuits lectia_feedback"),
    (".ends lectia_feedback", "", "has no .ends"),
    (".ends lectia_feedback", ".subckt other a b\nr1 a b 1\n.ends other", "has no .ends"),
    (".ends lectia_feedback", ".ends lectia_gainsw", "ends as .ends lectia_gainsw"),
])
def test_renamed_copy_of_unreadable_cell_fails(old, new, message):
    text = FEEDBACK.read_text().replace(old, new)
    with pytest.raises(ValueError, match=message):
        bench_inputs.renamed_subcircuit(text)


def test_renamed_copy_of_empty_cell_fails():
    text = ".subckt lectia_feedback out x20 x80 vss\n* nothing\n.ends lectia_feedback\n"
    with pytest.raises(ValueError, match="holds no device"):
        bench_inputs.renamed_subcircuit(text)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def test_main_writes_all(tmp_path):
    folder = tmp_path / "Build" / "bench"
    bench_inputs.main(["bench_inputs.py", str(CELL), str(GATES), str(FEEDBACK), str(GATES), str(folder)])
    assert sorted(path.name for path in folder.iterdir()) == OUTPUTS
    assert (folder / "m6_twin.inc").read_text() == \
        bench_inputs.twin(CELL.read_text()) + bench_inputs.miller_twin(CELL.read_text())
    assert (folder / "select_preset.inc").read_text() == \
        bench_inputs.select_preset(GATES.read_text())
    assert (folder / "lectia_feedback_schematic.inc").read_text() == \
        bench_inputs.renamed_subcircuit(FEEDBACK.read_text())


def test_main_usage_fails():
    with pytest.raises(SystemExit, match="usage"):
        # the call of the Makefile before the routed netlist's preset
        bench_inputs.main(["bench_inputs.py", str(CELL), str(GATES), str(FEEDBACK), "build/bench"])


def test_main_missing_cell_fails(tmp_path):
    folder = tmp_path / "bench"
    with pytest.raises(SystemExit, match="bench_inputs: .*nocell.sp"):
        bench_inputs.main(["bench_inputs.py", str(tmp_path / "nocell.sp"), str(GATES), str(FEEDBACK),
                           str(GATES), str(folder)])
    assert not folder.exists()


def test_main_bad_netlist_writes_nothing(tmp_path):
    gates = tmp_path / "gates.sp"
    gates.write_text(GATES.read_text().replace(SELECT + "\n", ""))
    folder = tmp_path / "bench"
    with pytest.raises(SystemExit, match="bench_inputs: the netlist holds 0"):
        bench_inputs.main(["bench_inputs.py", str(CELL), str(gates), str(FEEDBACK), str(GATES), str(folder)])
    assert not folder.exists()


def test_main_bad_feedback_cell_writes_nothing(tmp_path):
    feedback = tmp_path / "feedback.sp"
    feedback.write_text(FEEDBACK.read_text().replace(".ends lectia_feedback", ""))
    folder = tmp_path / "bench"
    with pytest.raises(SystemExit, match="bench_inputs: subcircuit lectia_feedback has no .ends"):
        bench_inputs.main(["bench_inputs.py", str(CELL), str(GATES), str(feedback), str(GATES), str(folder)])
    assert not folder.exists()


def test_command_line_from_another_folder(tmp_path):
    work = tmp_path / "Other Work"
    work.mkdir()
    result = subprocess.run([sys.executable, str(SCRIPT), str(CELL), str(GATES), str(FEEDBACK), str(GATES), "Out"],
                            cwd=work,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert (work / "Out" / "m6_twin.inc").is_file()
    assert (work / "Out" / "select_preset.inc").is_file()


def test_command_line_error(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(CELL.read_text().replace(M6 + "\n", ""))
    result = subprocess.run([sys.executable, str(SCRIPT), str(cell), str(GATES), str(FEEDBACK),
                             str(GATES), str(tmp_path / "Out")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "bench_inputs: the cell holds 0 lines of xm6" in result.stderr


def test_select_preset_in_the_flat_extraction():
    text = bench_inputs.select_preset(GATES.read_text().replace("x_8_", "X_8_"), flat=True)
    assert lines(text) == [
        "vpreset      preset      0      {gain_high*vdd}",
        "rpreset      preset      xdut.xseq_x_6__net5 1k",
        "vpreset_test preset_test 0      {test_high*vdd}",
        "rpreset_test preset_test xdut.xseq_x_8__net5 1k",
    ]
