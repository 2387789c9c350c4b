# ======================================================================
# patched.py : a module of the tree with a deliberate bug, in a copy
# ======================================================================

import importlib.util
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def patched_module(tmp_path, folder, module, fault):
    """folder/module.py from a copy of folder with tests/faults/FAULT.patch
    applied, loaded under a name of its own."""
    shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                   cwd=tmp_path, check=True)
    spec = importlib.util.spec_from_file_location(f"patched_{fault}", tmp_path / folder / f"{module}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded
