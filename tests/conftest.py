# ------------------------------------------------------------------------------
# conftest.py    puts the bench and mismatch scripts on the import path
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "mismatch"))
