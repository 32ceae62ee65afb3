import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Tests name project files from the repository root.
os.chdir(ROOT)
