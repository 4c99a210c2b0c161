# ============================================================================
# test_meas_noise.py : the feedback block's share of the input noise
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import noise
from meas.common import MeasError
from test_meas_cli import post

ZT = 20e3


def write_raw(folder, vectors, name="noise.raw"):
    """An ASCII raw file of one noise point holding the given (name, value) vectors."""
    lines = ["Title: * noise sample", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", "No. Points: 1", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{vector}\tvoltage-density"
              for index, (vector, _) in enumerate(vectors, 1)]
    lines += ["Values:", " 0\t1.0e+05"] + [f"\t{value:.15e}" for _, value in vectors]
    (folder / name).write_text("\n".join(lines) + "\n")
    return folder


def spectrum(parts, input_noise=1.8e-12):
    """Spectra of a 20 kOhm transimpedance, the block's device totals and each device's own
    parts under the total's name with a suffix."""
    vectors = [("inoise_spectrum", input_noise), ("onoise_spectrum", input_noise * ZT),
               ("onoise_n.xdut.xota.xm1.nsg13_lv_pmos", 5e-9),
               ("onoise_n.xcopy.x3.nr1", 7e-8)]
    for device, value in parts:
        vectors.append((f"onoise_n.xdut.xfb.{device}", value))
        vectors.append((f"onoise_n.xdut.xfb.{device}_body thermal noise", 0.9 * value))
        vectors.append((f"onoise_n.xdut.xfb.{device}_end 1 resistance thermal noise", 0.3 * value))
    return vectors


def test_one_resistor_known_answer(tmp_path):
    # 20 kOhm at 300 K: 0.91 pA/rtHz, 18.2 nV/rtHz at out
    found = noise.figures(write_raw(tmp_path, spectrum([("xr20.nr1", 18.2e-9)])))
    assert found["rf_input_pa"] == pytest.approx(0.91, rel=1e-6)
    assert found["rf_sources"] == 1


def test_devices_add_in_power(tmp_path):
    parts = [("x2.nr1", 3e-9), ("x5.nr1", 4e-9), ("x6.nr1", 0.0)]
    found = noise.figures(write_raw(tmp_path, spectrum(parts)))
    assert found["rf_input_pa"] == pytest.approx(5e-9 / ZT * 1e12, rel=1e-6)
    assert found["rf_sources"] == 3


def test_parts_and_other_blocks_are_not_counted():
    names = [name for name, _ in spectrum([("x2.nr1", 1e-9), ("x2_b.nr1", 1e-9)])]
    assert noise.device_totals(names) == ["onoise_n.xdut.xfb.x2.nr1", "onoise_n.xdut.xfb.x2_b.nr1"]


def test_transimpedance_scales_the_share(tmp_path):
    vectors = spectrum([("xr80a.nr1", 36.4e-9)])
    vectors[1] = ("onoise_spectrum", 1.8e-12 * 80e3)
    assert noise.figures(write_raw(tmp_path, vectors))["rf_input_pa"] == pytest.approx(0.455)


@pytest.mark.parametrize("vectors, message", [
    (spectrum([]), "no noise source of the feedback block"),
    (spectrum([("x2.nr1", 0.0)]), "make no noise"),
    ([name_value for name_value in spectrum([("x2.nr1", 1e-9)])
      if name_value[0] != "onoise_spectrum"], "no onoise_spectrum"),
    ([name_value for name_value in spectrum([("x2.nr1", 1e-9)])
      if name_value[0] != "inoise_spectrum"], "no noise spectrum plot"),
])
def test_incomplete_spectrum_fails(tmp_path, vectors, message):
    with pytest.raises(MeasError, match=message):
        noise.figures(write_raw(tmp_path, vectors))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        noise.figures(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_raw(tmp_path, spectrum([("x2.nr1", 1e-9)]))
    path = tmp_path / "noise.raw"
    path.write_text(path.read_text().replace("1.000000000000000e-09", "1.0x-09", 1))
    with pytest.raises(MeasError, match="not a number"):
        noise.figures(tmp_path)


def test_command_line(tmp_path):
    result = post("noise", folder=write_raw(tmp_path, spectrum([("xr20.nr1", 18.2e-9)])))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "rf_input_pa = 0.91\nrf_sources = 1\n"
