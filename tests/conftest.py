# ============================================================================
# conftest.py : shared pytest setup
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs the real simulator with the kit")
