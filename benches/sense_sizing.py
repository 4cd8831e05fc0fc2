# ============================================================================
# sense_sizing.py   post script of the sense_sizing bench
# ============================================================================

import sys

from post import main
from udtally.studies.sense_sizing import figures

if __name__ == "__main__":
    sys.exit(main(figures))
