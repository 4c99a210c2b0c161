# ============================================================================
# test_meas_sleep.py : floating node count in sleep
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import sleep
from meas.common import MeasError

CASES = ROOT / "tests" / "cases" / "meas"


def write_raw(folder, vectors, points, plotname="Transient Analysis", flags="real"):
    """ASCII raw file laid out as ngspice writes it; vectors are (name, type)."""
    lines = ["Title: sleep case", f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {len(vectors)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(vectors)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in point[1:]]
        lines.append("")
    (folder / "pd_nodes.raw").write_text("\n".join(lines) + "\n")


VECTORS = [("time", "time"), ("v(vdd)", "voltage"), ("v(out)", "voltage"),
           ("v(xdut.a)", "voltage"), ("XDUT.X1.B", "voltage"), ("v(xdut.c)", "voltage"),
           ("i(vdd)", "current")]


def test_ngspice_sample():
    assert sleep.figures(CASES / "ngspice")["floating_nodes"] == 2


def test_named_nodes_are_added():
    figures = sleep.figures(CASES / "ngspice", nodes=["out", "iin"])
    assert figures["floating_nodes"] == 3


def test_names_ignore_case_and_wrapper():
    figures = sleep.figures(CASES / "ngspice", nodes=["V(OUT)"], vdd="V(VDD)")
    assert figures["floating_nodes"] == 3


def test_limits_against_both_rails(tmp_path):
    # 49 mV from a rail is tied, 51 mV is floating; currents are never counted
    write_raw(tmp_path, VECTORS, [[0, 1.2, 0.6, 0.6, 0.6, 0.6, 0.3],
                                  [1e-9, 1.2, 0.6, 0.049, 1.151, 0.051, 0.6]])
    assert sleep.figures(tmp_path)["floating_nodes"] == 1
    assert sleep.figures(tmp_path, nodes=["out"])["floating_nodes"] == 2


def test_supply_value_is_read(tmp_path):
    write_raw(tmp_path, VECTORS, [[0, 1.08, 0, 1.08, 1.2, 0, 0]])
    assert sleep.figures(tmp_path)["floating_nodes"] == 1
    write_raw(tmp_path, VECTORS, [[0, 1.2, 0, 1.08, 1.2, 0, 0]])
    assert sleep.figures(tmp_path)["floating_nodes"] == 1


def test_last_point_is_used(tmp_path):
    write_raw(tmp_path, VECTORS, [[0, 1.2, 0.6, 0.6, 0.6, 0.6, 0],
                                  [1e-9, 1.2, 0, 0, 1.2, 0, 0]])
    assert sleep.figures(tmp_path)["floating_nodes"] == 0
    write_raw(tmp_path, VECTORS, [[0, 1.2, 0, 0, 1.2, 0, 0],
                                  [1e-9, 1.2, 0, 0.6, 0.6, 0.6, 0]])
    assert sleep.figures(tmp_path)["floating_nodes"] == 3


def test_verbose_lists_nodes(tmp_path, capsys):
    write_raw(tmp_path, VECTORS, [[0, 1.2, 0, 0.7, 1.2, 0, 0]])
    assert sleep.main([str(tmp_path), "-v"]) == 0
    captured = capsys.readouterr()
    assert captured.out == "floating_nodes = 1\n"
    assert "xdut.a = 0.7" in captured.err


def test_command_line_nodes(tmp_path, capsys):
    write_raw(tmp_path, VECTORS, [[0, 1.2, 0.6, 0, 1.2, 0, 0]])
    assert sleep.main([str(tmp_path), "--nodes", "out", "--vdd", "vdd"]) == 0
    assert capsys.readouterr().out == "floating_nodes = 1\n"


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        sleep.figures(tmp_path)


def test_missing_supply_fails(tmp_path):
    write_raw(tmp_path, VECTORS, [[0, 1.2, 0, 0, 1.2, 0, 0]])
    with pytest.raises(MeasError, match="no voltage 'vdda'"):
        sleep.figures(tmp_path, vdd="vdda")


def test_missing_named_node_fails(tmp_path):
    write_raw(tmp_path, VECTORS, [[0, 1.2, 0, 0, 1.2, 0, 0]])
    with pytest.raises(MeasError, match="ready"):
        sleep.figures(tmp_path, nodes=["out", "ready"])


def test_no_instance_nodes_fails(tmp_path):
    write_raw(tmp_path, VECTORS[:3], [[0, 1.2, 0]])
    with pytest.raises(MeasError, match="xdut"):
        sleep.figures(tmp_path, nodes=["out"])


def test_ac_plot_fails(tmp_path):
    text = (CASES / "ngspice" / "loop_nodes.raw").read_text()
    (tmp_path / "pd_nodes.raw").write_text(text)
    with pytest.raises(MeasError, match="not a transient"):
        sleep.figures(tmp_path)


def test_truncated_file_fails():
    with pytest.raises(MeasError, match="expected 59 points"):
        sleep.figures(CASES / "garbled")


def test_binary_file_fails(tmp_path):
    (tmp_path / "pd_nodes.raw").write_text("Title: x\nPlotname: Transient Analysis\n"
                                           "Flags: real\nNo. Variables: 1\nNo. Points: 1\n"
                                           "Binary:\n")
    with pytest.raises(MeasError, match="binary"):
        sleep.figures(tmp_path)


def test_non_numeric_value_fails(tmp_path):
    write_raw(tmp_path, VECTORS, [[0, 1.2, 0, 0, 1.2, 0, 0]])
    path = tmp_path / "pd_nodes.raw"
    path.write_text(path.read_text().replace("1.200000000000000e+00", "1.2e+0x", 1))
    with pytest.raises(MeasError, match="not a number"):
        sleep.figures(tmp_path)


CELL_VECTORS = [("time", "time"), ("v(vdd)", "voltage"), ("v(xdut.xseq.net)", "voltage"),
                ("v(xdut.xseq.x_1_.net1)", "voltage"), ("v(xdut.xota.n1)", "voltage"),
                ("v(xdut.xseq2.x_1_.net1)", "voltage")]


def test_cell_internal_nodes_are_counted_apart(tmp_path):
    # one net of the sequencer, one node inside a kit cell, one analog node, one look-alike path
    write_raw(tmp_path, CELL_VECTORS, [[0, 1.2, 0.6, 0.6, 0.6, 0.6]])
    assert sleep.figures(tmp_path)["floating_nodes"] == 4
    figures = sleep.figures(tmp_path, cells=["xdut.xseq"])
    assert figures == {"floating_nodes": 3, "cell_internal_nodes": 1}
    write_raw(tmp_path, CELL_VECTORS, [[0, 1.2, 0, 0.6, 0, 0]])
    assert sleep.figures(tmp_path, cells=["xdut.xseq"]) == {"floating_nodes": 0,
                                                          "cell_internal_nodes": 1}
    write_raw(tmp_path, CELL_VECTORS, [[0, 1.2, 0.6, 1.2, 0, 0]])
    assert sleep.figures(tmp_path, cells=["xdut.xseq"]) == {"floating_nodes": 1,
                                                          "cell_internal_nodes": 0}


def test_command_line_cells(tmp_path, capsys):
    write_raw(tmp_path, CELL_VECTORS, [[0, 1.2, 0, 0.6, 0, 0]])
    assert sleep.main([str(tmp_path), "--cells", "xdut.xseq", "-v"]) == 0
    captured = capsys.readouterr()
    assert captured.out == "floating_nodes = 0\ncell_internal_nodes = 1\n"
    assert "inside a kit cell: xdut.xseq.x_1_.net1" in captured.err
