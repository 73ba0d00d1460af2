# Shared test settings

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# Hold OpenBLAS to one thread before numpy loads it. Its idle threads spin, and on the fit of the committed
# CI fixture they cost about 20 s of processor time for no gain in wall time.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")


# Tools and the kit

@pytest.fixture(scope="session")
def kit():
    from ixtrap import kit as kits
    root = os.environ.get("PDK_ROOT")
    where = Path(root) / "ihp-sg13g2" if root else "nowhere, PDK_ROOT is not set"
    try:
        return kits.find()
    except kits.KitError as error:
        problem = error
    pytest.fail(f"the ihp-sg13g2 kit is needed and was not found: {problem} (looked in {where})", pytrace=False)


def _tool(command, name):
    found = shutil.which(command)
    if not found:
        pytest.fail(f"{name} is needed and '{command}' is not on PATH (looked in {os.environ.get('PATH', '')})",
                    pytrace=False)
    return found


@pytest.fixture(scope="session")
def ngspice():
    return _tool("ngspice", "ngspice")


@pytest.fixture(scope="session")
def sta():
    return _tool("sta", "OpenSTA")
