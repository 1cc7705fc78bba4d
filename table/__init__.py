"""Code table of the phase shifter."""

import sys
from pathlib import Path

# Share the figure definitions and the run-file reader with the benches
SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
if str(SCRIPTS) not in sys.path:
    sys.path.insert(0, str(SCRIPTS))
