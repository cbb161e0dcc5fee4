# ============================================================================
# conftest.py    Loading of the project's scripts under test
# ============================================================================

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_script(name, path):
    """A script of the project imported as a module, from its path under the root."""
    specification = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


