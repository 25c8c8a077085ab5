# ------------------------------------------------------------------------------
# conftest.py    fixtures shared by the brosize tests
# ------------------------------------------------------------------------------

from pathlib import Path
import json
import os
import subprocess
import sys

import pytest

SCRIPT = Path(sys.executable).parent / "brosize"


@pytest.fixture
def run_brosize():
    """Runner of the brosize console script, or of python -m brosize, in a process of its own."""
    def run(*arguments, module=False, cwd=None, timeout=120):
        program = [sys.executable, "-m", "brosize"] if module else [str(SCRIPT)]
        environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")
        return subprocess.run([*program, *arguments], cwd=cwd, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    return run


@pytest.fixture
def devices_file(tmp_path):
    """Writer of an edited device table into the test's folder."""
    def write(data):
        path = tmp_path / "devices.json"
        path.write_text(json.dumps(data))
        return path
    return write
