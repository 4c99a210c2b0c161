# ============================================================================
# test_cosim_path.py : d_cosim images from a folder with upper-case letters
# ============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import cosim, logic
from meas.common import MeasError

VIEW = """* d_cosim view
.model seq_rtl d_cosim (simulation="ivlng"
+                       sim_args=["{path}"]
+                       delay=150p)
"""


def deck(folder, path, name="run.sp"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "view.sp").write_text(VIEW.format(path=path))
    (folder / name).write_text("* deck\n.include view.sp\n.end\n")
    return folder / name


# ----------------------------------------------------------------------------
# the check before a run
# ----------------------------------------------------------------------------

def test_image_named_in_lower_case_passes(tmp_path):
    (tmp_path / "lectia_seq.vvp").write_text("image")
    cosim.check_images(deck(tmp_path, "./lectia_seq.vvp"))


def test_image_under_upper_case_folder_fails_clearly(tmp_path):
    image = tmp_path / "MixedCase" / "lectia_seq.vvp"
    image.parent.mkdir()
    image.write_text("image")
    with pytest.raises(MeasError, match="lower case, and it cannot be opened") as caught:
        cosim.check_images(deck(tmp_path / "run", str(image)))
    assert str(image).lower() in str(caught.value)
    assert "view.sp" in str(caught.value)


def test_missing_image_fails(tmp_path):
    with pytest.raises(MeasError, match="cannot be opened"):
        cosim.check_images(deck(tmp_path, "./absent.vvp"))


def test_missing_include_fails(tmp_path):
    path = deck(tmp_path, "./lectia_seq.vvp")
    (tmp_path / "view.sp").unlink()
    with pytest.raises(MeasError, match="view.sp is missing"):
        cosim.check_images(path)


def test_run_stops_before_ngspice_on_a_bad_image(tmp_path):
    path = deck(tmp_path, str(tmp_path / "Upper" / "lectia_seq.vvp"))
    with pytest.raises(MeasError, match="cannot be opened"):
        cosim.run_ngspice(tmp_path, path.name, timeout=30)
    assert not (tmp_path / "ngspice.log").exists()


def test_run_past_its_time_out_fails(tmp_path):
    (tmp_path / "slow.sp").write_text("* slow\nr1 a 0 1k\nc1 a 0 1n\ni1 0 a sin(0 1m 1meg)\n"
                                      ".control\ntran 1p 1\n.endc\n.end\n")
    with pytest.raises(MeasError, match="did not finish slow.sp within 2 s"):
        cosim.run_ngspice(tmp_path, "slow.sp", timeout=2)


# ----------------------------------------------------------------------------
# lower-case links
# ----------------------------------------------------------------------------

def test_link_rewrites_the_path_and_links_the_image(tmp_path):
    root = tmp_path / "Checkout"
    image = root / "build" / "seq" / "Lectia_Seq.vvp"
    image.parent.mkdir(parents=True)
    image.write_text("image")
    work = tmp_path / "Run"
    work.mkdir()
    text = cosim.link_images(VIEW.format(path="$ROOT/build/seq/Lectia_Seq.vvp"), work, root)
    assert 'sim_args=["./lectia_seq.vvp"]' in text
    assert (work / "lectia_seq.vvp").read_text() == "image"
    cosim.check_images(deck(work, "./lectia_seq.vvp", name="again.sp"))


def test_link_of_a_missing_image_fails(tmp_path):
    with pytest.raises(MeasError, match="build it with sim/build_seq.sh"):
        cosim.link_images(VIEW.format(path="$ROOT/build/seq/lectia_seq.vvp"), tmp_path, tmp_path)


# ----------------------------------------------------------------------------
# one logic run from a folder whose name holds upper-case letters
# ----------------------------------------------------------------------------

RUN = """
from pathlib import Path
from meas import logic
item = logic.plans()[0]
folder = Path("build/run").resolve()
logic.check_builds()
logic.run_benches(folder, [item])
print("failures =", len(logic.check_folder(folder, [item])))
"""


def test_logic_run_completes_from_mixed_case_folder():
    copy = ROOT / "build" / "tests" / "cosim" / "MixedCase"
    shutil.rmtree(copy.parent, ignore_errors=True)
    (copy / "meas").mkdir(parents=True)
    (copy / "build").mkdir()
    for source in (ROOT / "meas").glob("*.py"):
        shutil.copy(source, copy / "meas" / source.name)
    for name in ("benches", "model", "rtl", "sim"):
        (copy / name).symlink_to(ROOT / name)
    for name in ("seq", "model"):
        (copy / "build" / name).symlink_to(ROOT / "build" / name)

    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-c", RUN], cwd=copy, env=environment,
                            capture_output=True, text=True, timeout=logic.time_out(logic.plans()[0]))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\n"
    work = copy / "build" / "run" / logic.plans()[0].name
    assert 'sim_args=["./lectia_seq.vvp"]' in (work / "lectia_seq_cosim.sp").read_text()
    assert "MixedCase" in os.readlink(work / "lectia_seq.vvp")
