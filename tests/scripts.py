# ============================================================================
# scripts.py  the project's scripts loaded as modules for the tests
# ============================================================================
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(folder, name):
    """The script folder/name.py as a module named after both, its folder on the path."""
    path = ROOT / folder / f"{name}.py"
    sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location(f"{folder}_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
