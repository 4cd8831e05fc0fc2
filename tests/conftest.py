# ============================================================================
# conftest.py   shared pytest set-up
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
