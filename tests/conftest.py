import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice with the sky130 models")


@pytest.fixture(scope="session")
def kit():
    from odring.kit import open_kit
    return open_kit()


@pytest.fixture
def run_root(tmp_path):
    return tmp_path / "runs"


@pytest.fixture(scope="session")
def shared_runs(tmp_path_factory):
    return tmp_path_factory.mktemp("runs")


def workers():
    return max(1, min(4, os.cpu_count() or 1))


@pytest.fixture(scope="session")
def thresholds(kit):
    from odring.kit import kit_header
    return kit_header(kit).thresholds
