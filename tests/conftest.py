import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def root():
    return ROOT


def need(tool):
    """A tool the test cannot run without; its absence fails the test."""
    path = shutil.which(tool)
    if not path:
        pytest.fail(f"{tool} is not on the PATH")
    return path


@pytest.fixture
def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value or not (Path(value) / "sky130A").is_dir():
        pytest.fail("PDK_ROOT is not set to a folder holding sky130A")
    return Path(value)
