# Shared test settings

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def kit_available():
    root = os.environ.get("PDK_ROOT")
    return bool(root) and (Path(root) / "ihp-sg13g2").is_dir()
