"""The core's layout on sizes other than the default design's."""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, need

SECOND = pytest.mark.xdist_group("second_target")


def draw_core(tmp_path, pdk_root, design):
    """Runs layout/fc_ota_core.tcl on a design.tcl in a run folder of its own; Magic's result."""
    magic = need("magic")
    run = tmp_path / "run"
    run.mkdir()
    rcfile = pdk_root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = {**os.environ, "ALBSIZER_DESIGN": str(design)}
    return subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout" / "fc_ota_core.tcl")],
                          cwd=run, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)


def with_count(text, group, count):
    changed, found = re.subn(rf"^set size\({group},m\) \d+$", f"set size({group},m) {count}", text, flags=re.MULTILINE)
    assert found == 1, group
    return changed


@pytest.mark.parametrize("group", ["bias_ref", "cmfb_tail"])
def test_an_odd_count_in_a_mirrored_row_is_refused(group, tmp_path, pdk_root, default_netlist):
    design = tmp_path / "design.tcl"
    design.write_text(with_count((default_netlist.parent / "design.tcl").read_text(), group, 3))
    done = draw_core(tmp_path, pdk_root, design)
    assert done.returncode == 1
    assert f"{group} has 3 units, and its row is a mirror image about the axis, which needs an even count" in done.stderr
    assert not list((tmp_path / "run").glob("*.gds"))


def test_a_missing_design_is_refused(tmp_path, pdk_root):
    done = draw_core(tmp_path, pdk_root, tmp_path / "absent.tcl")
    assert done.returncode == 1
    assert "absent.tcl is not a file" in done.stderr


@SECOND
def test_the_second_target_is_drawn_clean(second_design, python_exe):
    """Every unit count of the second target differs from the default design's."""
    need("signoff")
    folder = second_design.relative_to(ROOT).as_posix()
    made = subprocess.run(["make", "layout", "rules", f"DESIGN={folder}", f"PYTHON_EXE={python_exe}"], cwd=ROOT,
                          capture_output=True, text=True)
    assert made.returncode == 0, made.stdout[-3000:] + made.stderr[-3000:]
    for cell in ("fc_ota_pair", "fc_ota_sense", "fc_ota_dac", "fc_ota_core", "fc_ota"):
        report = (second_design / "rules" / f"{cell}.txt").read_text().splitlines()
        assert report[-1] == "LAYOUT RULE PASS", cell

    checked = subprocess.run(["signoff", "run", f"{folder}/target_second_target.toml", "--only", "drc,lvs"], cwd=ROOT,
                             capture_output=True, text=True)
    lines = checked.stdout.splitlines()
    assert any(re.match(r"PASS\s+drc\s+5 of 5 items passed", line) for line in lines), checked.stdout
    assert any(re.match(r"PASS\s+lvs\s+10 of 10 items passed", line) for line in lines), checked.stdout
    shutil.rmtree(ROOT / "build" / "signoff" / "target_second_target", ignore_errors=True)
