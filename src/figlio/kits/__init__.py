# ============================================================================
# kits/__init__.py   Process kit lookup by name
# ============================================================================

import importlib
import os
from pathlib import Path

from figlio import FiglioError

KNOWN = ("sky130", "sg13g2")


def load(name):
    """Return the kit module for a kit name, or stop with one clear line."""
    if name not in KNOWN:
        raise FiglioError(f"unknown kit '{name}' (known kits: {', '.join(KNOWN)})")
    return importlib.import_module(f"figlio.kits.{name}")


def pdk_root():
    """The folder that holds the process kits."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not root.is_dir():
        raise FiglioError(f"PDK_ROOT {root} is not a folder")
    return root
