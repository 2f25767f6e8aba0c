import os
import shutil
import subprocess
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


@pytest.fixture(scope="session")
def spec_tables():
    """The tables of the default target's corners, built with make when the build folder lacks any."""
    from albsizer.spec import read_spec
    from albsizer.tables import spec_jobs

    folder = ROOT / "build" / "tables"
    jobs = spec_jobs(read_spec(ROOT / "specs" / "fc_ota.toml", root=ROOT).limits)
    if any(not (folder / f"{job.name}.pkl").is_file() for job in jobs):
        need("ngspice")
        subprocess.run(["make", "spec-tables"], cwd=ROOT, check=True)
    return folder
