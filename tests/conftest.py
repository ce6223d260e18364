import sys
from pathlib import Path

# make the runsar package importable when pytest is run without -m
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
