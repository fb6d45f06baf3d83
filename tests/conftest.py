import sys
from pathlib import Path

# The benches import each other by name, as they do when signoff runs them
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
