# ======================================================================
# patched.py : a module of the tree with a deliberate bug, in a copy
# ======================================================================

import importlib.util
import os
import re
import shutil
import subprocess
import sys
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


def failing_tests(tmp_path, test_file, names, folders, fault=None):
    """Names among the given tests of tests/TEST_FILE that fail in a copy
    of folders and tests/, with tests/faults/FAULT.patch applied if
    given.  Every named test must run, passed or failed."""
    for folder in (*folders, "tests"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if fault:
        subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                       cwd=tmp_path, check=True)
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rA", "-p", "no:cacheprovider",
                          *[f"tests/{test_file}::{name}" for name in names]],
                         cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})
    outcome = {result: set(re.findall(rf"^{result} tests/{re.escape(test_file)}::(\w+)", run.stdout, re.M))
               for result in ("FAILED", "PASSED")}
    missing = set(names) - outcome["FAILED"] - outcome["PASSED"]
    assert not missing, f"{sorted(missing)} did not run in the copy:\n{run.stdout[-2000:]}{run.stderr[-2000:]}"
    return outcome["FAILED"]
