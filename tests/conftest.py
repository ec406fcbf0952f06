import sys
from pathlib import Path

# The checkout's own package comes first, so a patched copy tests its own code.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
