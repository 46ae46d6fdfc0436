"""Test set-up"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# Benches run by hand inside the tests take the drawn divider's schematic, so the tests need no
# extracted netlist.
os.environ["SCHEMATIC"] = "1"
