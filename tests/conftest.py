# ----------------------------------------------------------------
# tests/conftest.py  shared fixtures for the measurement tests
# ----------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Binary and ASCII raw files written by ngspice from tests/cases/rc_ac.sp."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    work = tmp_path_factory.mktemp("raw")
    shutil.copy(ROOT / "tests" / "cases" / "rc_ac.sp", work)
    subprocess.run(["ngspice", "-b", "rc_ac.sp"], cwd=work, check=True, capture_output=True)
    return work / "rc_ac.raw", work / "rc_ac_ascii.raw"
