# ------------------------------------------------------------------
# conftest.py  shared fixtures for the prelay tests
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from prelay import cells, kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def header():
    return kit.read_header(kit.liberty("sky130_fd_sc_hd", "tt_025C_1v80"))


@pytest.fixture(scope="session")
def calibration():
    return cells.read(ROOT / "cells" / "calibration.yaml")


@pytest.fixture(scope="session")
def models():
    return kit.models("sky130_fd_sc_hd")
