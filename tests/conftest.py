import contextlib
import fcntl
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SECOND_TARGET = ROOT / "tests" / "cases" / "sizer" / "second_target.toml"


@pytest.fixture
def root():
    return ROOT


def need(tool):
    """A tool the test cannot run without; its absence fails the test."""
    path = shutil.which(tool)
    if not path:
        pytest.fail(f"{tool} is not on the PATH")
    return path


@pytest.fixture(scope="session")
def python_exe():
    """A Python with the klayout module, as the layout rule runs under."""
    for candidate in (os.environ.get("PYTHON_EXE"), "python3"):
        if candidate and shutil.which(candidate):
            probe = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True)
            if probe.returncode == 0:
                return candidate
    pytest.fail("no Python with the klayout module: set PYTHON_EXE (tried $PYTHON_EXE and python3)")


@pytest.fixture
def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value or not (Path(value) / "sky130A").is_dir():
        pytest.fail("PDK_ROOT is not set to a folder holding sky130A")
    return Path(value)


@contextlib.contextmanager
def build_lock():
    """One test worker at a time builds into build/; the others wait for its result."""
    lock = ROOT / "build" / ".tests.lock"
    lock.parent.mkdir(exist_ok=True)
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


@pytest.fixture(scope="session")
def spec_tables():
    """The tables of the default target's corners, built with make when the build folder lacks any."""
    from albsizer.spec import read_spec
    from albsizer.tables import spec_jobs

    folder = ROOT / "build" / "tables"
    jobs = spec_jobs(read_spec(ROOT / "specs" / "fc_ota.toml", root=ROOT).limits)
    with build_lock():
        if any(not (folder / f"{job.name}.pkl").is_file() for job in jobs):
            need("ngspice")
            subprocess.run(["make", "spec-tables"], cwd=ROOT, check=True)
    return folder


@pytest.fixture(scope="session")
def sized_design(spec_tables):
    """build/fc_ota/design.json of the default target, sized with make when it is missing."""
    design = ROOT / "build" / "fc_ota" / "design.json"
    with build_lock():
        if not design.is_file():
            subprocess.run(["make", "size"], cwd=ROOT, check=True)
    return design


@pytest.fixture(scope="session")
def default_netlist(sized_design):
    """build/fc_ota/fc_ota.spice of the default design, written with make when it is missing."""
    netlist = sized_design.parent / "fc_ota.spice"
    with build_lock():
        if not netlist.is_file():
            subprocess.run(["make", "netlist"], cwd=ROOT, check=True)
    return netlist


@pytest.fixture(scope="session")
def second_design(spec_tables):
    """build/second: the second target sized, with its signoff files and netlists, made again when a source is newer."""
    folder = ROOT / "build" / "second"
    made = [folder / name for name in ("sizes.toml", "design.json", "target_second_target.toml", "target_second_target.limits.toml", "fc_ota.spice")]
    sources = [SECOND_TARGET, ROOT / "signoff" / "fc_ota.toml", *(ROOT / "src" / "albsizer").glob("*.py"),
               *(ROOT / "hdl").glob("*.py"), *(ROOT / "templates").glob("*.j2")]
    albsizer = [sys.executable, "-m", "albsizer.cli"]
    with build_lock():
        newest = max(path.stat().st_mtime for path in sources)
        if any(not path.is_file() or path.stat().st_mtime < newest for path in made):
            subprocess.run([*albsizer, "size", str(SECOND_TARGET.relative_to(ROOT)), "--tables", str(spec_tables),
                            "--out", "build/second"], cwd=ROOT, check=True)
            subprocess.run([*albsizer, "netlist", "--sizes", "build/second/sizes.toml", "--out", "build/second"],
                           cwd=ROOT, check=True)
    return folder
