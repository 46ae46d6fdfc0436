"""Test set-up"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# Import the loop model's package first, because test files that put benches/ ahead on the path
# would otherwise let `model` resolve to the model bench's script.
import model  # noqa: E402,F401

# Benches run by hand inside the tests take the drawn divider's schematic, so the tests need no
# extracted netlist.
os.environ["SCHEMATIC"] = "1"
