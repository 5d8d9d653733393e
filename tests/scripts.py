import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    """A bench script under testbenches/ as a module, by its name without .py."""
    spec = importlib.util.spec_from_file_location(name, ROOT / f"testbenches/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
