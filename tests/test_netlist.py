import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from albsizer import FlowError
from albsizer.netlist import compare, read_subckts, render_jinja, write_netlists
from albsizer.spec import read_pair, read_spec

from conftest import need

CASES = Path(__file__).parent / "cases" / "netlist"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    spec = read_spec("specs/fc_ota.toml")
    write_netlists(spec, out)
    return out


# Hdl21 against Jinja2

def test_backends_agree_on_default_target(built):
    hdl21 = (built / "fc_ota_pair.spice").read_text()
    jinja = (built / "jinja" / "fc_ota_pair.spice").read_text()
    assert "vlsirtools" in hdl21
    assert compare(hdl21, jinja) == []
    devices = read_subckts(hdl21)["fc_ota_pair"].devices
    assert sorted(devices) == ["xm1", "xm2", "xmd"]
    assert devices["xm1"].nets == ("FOLDN", "INP", "TAIL", "TAIL")
    assert devices["xm2"].nets == ("FOLDP", "INN", "TAIL", "TAIL")
    assert {key: devices["xm1"].params[key] for key in ("w", "l", "nf", "m", "mult")} == {
        "w": 40, "l": 1, "nf": 4, "m": 2, "mult": 2}
    assert devices["xmd"].params["m"] == devices["xmd"].params["mult"] == 4


def test_design_tcl_carries_the_sizes(built):
    text = (built / "design.tcl").read_text()
    assert "set pair(w) 40\n" in text and "set pair(nf) 4\n" in text


JINJA = render_jinja("fc_ota_pair", read_pair("specs/fc_ota_pair.toml"))


@pytest.mark.parametrize("old, new, expected", [
    ("w=40 l=1 nf=4", "w=40.0001 l=1 nf=4", "xm1: w="),
    ("w=40 l=1 nf=4", "w=40 l=1.0001 nf=4", "xm1: l="),
    ("w=40 l=1 nf=4", "w=40 l=1 nf=5", "xm1: nf="),
    ("mult=2 m=2", "mult=3 m=3", "xm1: m="),
    ("mult=2 m=2", "mult=2 m=3", "m and mult differ"),
    ("xm1 FOLDN INP", "xm1 FOLDP INP", "nets"),
    ("xm2 FOLDP INN TAIL TAIL", "xm2 FOLDP INN TAIL VSS", "nets"),
    ("xm1 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5", "xm1 FOLDN INP TAIL TAIL sky130_fd_pr__nfet_g5v0d10v5", "model"),
    ("xmd ", "xmdummy ", "only in"),
    ("INP INN FOLDN FOLDP TAIL VSS", "INN INP FOLDN FOLDP TAIL VSS", "ports"),
])
def test_compare_catches_each_difference(old, new, expected):
    changed = JINJA.replace(old, new, 1)
    assert changed != JINJA
    for first, second in ((JINJA, changed), (changed, JINJA)):
        problems = compare(first, second)
        assert any(expected in line for line in problems), problems


def test_compare_ignores_formatting():
    reformatted = JINJA.replace("w=40 l=1", "w='40.0' l=1.0").replace("nf=4", "nf={4}")
    assert compare(JINJA, reformatted) == []


def test_compare_catches_a_missing_device():
    without = "\n".join(line for line in JINJA.splitlines() if not line.startswith("xmd"))
    without = without.replace("+ w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 mult=4 m=4\n", "")
    assert any("xmd: only in" in line for line in compare(JINJA, without))


@pytest.mark.parametrize("text, message", [
    (".subckt a x y\nxm1 x y\n", "no .ends"),
    (".subckt a x y\nxm1 x y m=abc\n.ends\n", "not a number"),
    ("+ w=1\n", "continuation line"),
    (".subckt a x\nm1 x x x x model\n.ends\n", "cannot read"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(FlowError, match=message):
        read_subckts(text)


# Targets and sizes

@pytest.mark.parametrize("name, message", [
    ("garbled.toml", "not valid TOML"),
    ("unknown_key.toml", "unknown key gain_margin"),
    ("missing_value.toml", "missing value bench.vcmi_v"),
    ("absent.toml", "no such file"),
])
def test_bad_target_fails(name, message):
    with pytest.raises(FlowError, match=message):
        read_spec(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("wrong_device.toml", "nokit_pfet"),
    ("short_finger.toml", "under the device's minimum"),
])
def test_bad_sizes_fail(name, message):
    with pytest.raises(FlowError, match=message):
        read_pair(CASES / name)


def test_finger_at_the_minimum_passes(tmp_path):
    text = (CASES / "short_finger.toml").read_text().replace("w = 1.6", "w = 1.68")
    (tmp_path / "sizes.toml").write_text(text)
    assert read_pair(tmp_path / "sizes.toml").w == 1.68


# Failed runs leave nothing behind

def test_missing_hdl21_environment_fails_cleanly(tmp_path, monkeypatch):
    monkeypatch.setenv("ALBSIZER_HDL21_PYTHON", str(tmp_path / "none" / "python"))
    with pytest.raises(FlowError, match="no Hdl21 environment"):
        write_netlists(read_spec("specs/fc_ota.toml"), tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_failing_generator_leaves_no_netlist(tmp_path, monkeypatch):
    # The package's own Python has no hdl21, so the generator stops at its import.
    monkeypatch.setenv("ALBSIZER_HDL21_PYTHON", sys.executable)
    with pytest.raises(FlowError, match="Hdl21 generator of fc_ota_pair failed"):
        write_netlists(read_spec("specs/fc_ota.toml"), tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_netlist_command_fails_on_a_planted_template_bug(tmp_path, root):
    copy = tmp_path / "project"
    for folder in ("src", "hdl", "templates", "specs", "signoff", "tests/faults"):
        shutil.copytree(root / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    shutil.copy(root / "Makefile", copy)
    patch = copy / "tests" / "faults" / "template_wrong_width.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    hdl21 = root / ".venv-hdl21" / "bin" / "python"
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"), ALBSIZER_HDL21_PYTHON=os.environ.get("ALBSIZER_HDL21_PYTHON", str(hdl21)))
    done = subprocess.run([sys.executable, "-m", "albsizer.cli", "netlist"], cwd=copy, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "xm1: w=40 against w=20" in done.stderr
    assert not (copy / "build" / "fc_ota" / "fc_ota_pair.spice").exists()


# The netlist simulates with the kit's models

def test_hdl21_netlist_runs_in_ngspice(built, tmp_path, pdk_root):
    need("ngspice")
    deck = tmp_path / "pair.sp"
    deck.write_text(f"""fc_ota_pair operating point
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {built}/fc_ota_pair.spice
vtail tail 0 2.2
vinp inp 0 1.2
vinn inn 0 1.2
vfoldn foldn 0 0.5
vfoldp foldp 0 0.5
vvss vss 0 0
x1 inp inn foldn foldp tail vss fc_ota_pair
.option num_threads=1
.control
op
print i(vfoldn) i(vfoldp)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    currents = {}
    for line in done.stdout.splitlines():
        if line.startswith("i(vfold"):
            name, value = line.split("=")
            currents[name.strip()] = float(value)
    assert set(currents) == {"i(vfoldn)", "i(vfoldp)"}
    # Both sides conduct the same, from TAIL into the folding nodes
    assert currents["i(vfoldn)"] > 1e-6
    assert currents["i(vfoldn)"] == pytest.approx(currents["i(vfoldp)"], rel=1e-6)
