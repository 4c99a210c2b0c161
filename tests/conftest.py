# ============================================================================
# conftest.py  ngspice raw samples for the measurement tests
# ============================================================================
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "tests" / "cases" / "meas" / "ngspice"
GARBLED = ROOT / "tests" / "cases" / "meas" / "garbled"


def pytest_sessionstart(session):
    # Raw files are built here rather than committed: samples.cir writes them in a scratch
    # folder, and a missing ngspice or a failed run stops the session.
    scratch = ROOT / "build" / "tests" / "samples"
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir(parents=True)
    shutil.copy(SAMPLES / "samples.cir", scratch)
    result = subprocess.run(["ngspice", "-b", "samples.cir"], cwd=scratch, capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on samples.cir:\n{result.stdout}\n{result.stderr}")
    for name in ("pd_nodes.raw", "loop_nodes.raw"):
        if not (scratch / name).is_file():
            raise RuntimeError(f"samples.cir did not write {name}")
        shutil.copy(scratch / name, SAMPLES / name)
    shutil.copy(GARBLED / "pd_nodes_truncated.txt", GARBLED / "pd_nodes.raw")
