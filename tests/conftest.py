"""Test setup"""

import sys
from pathlib import Path

# Put the repository root first so the ladder package imports without installing.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
