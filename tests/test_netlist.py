import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from albsizer import FlowError
from albsizer.netlist import CELLS, compare, read_subckts, render_jinja, write_netlists
from albsizer.spec import read_sizes, read_spec

from conftest import need

CASES = Path(__file__).parent / "cases" / "netlist"
HAND = Path("tests/cases/sizes/fc_ota_hand.toml")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    write_netlists(HAND, out)
    return out


# Hdl21 against Jinja2

HIERARCHY = {
    "fc_ota_pair": {"fc_ota_pair"},
    "fc_ota_sense": {"fc_ota_sense"},
    "fc_ota_dac": {"fc_ota_dac"},
    "fc_ota_core": {"fc_ota_pair", "fc_ota_sense", "fc_ota_dac", "fc_ota_core"},
    "fc_ota": {"fc_ota_pair", "fc_ota_sense", "fc_ota_dac", "fc_ota_core", "fc_ota"},
}

CORE_DEVICES = [
    "xdac", "xm10", "xm11", "xm12", "xm5a", "xm5b", "xm6a", "xm6b", "xm7", "xm8", "xm9",
    "xmb0", "xmb1", "xmb2", "xmb4", "xmb5", "xmb6", "xmb7", "xmc0", "xmc1", "xmc2", "xmc3", "xmc4",
    "xmt", "xpair", "xsense",
]

TRIMS = ("TRIM6", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")


@pytest.mark.parametrize("cell", CELLS)
def test_backends_agree_on_default_target(built, cell):
    hdl21 = (built / f"{cell}.spice").read_text()
    jinja = (built / "jinja" / f"{cell}.spice").read_text()
    assert "vlsirtools" in hdl21
    assert compare(hdl21, jinja) == []
    assert set(read_subckts(hdl21)) == set(read_subckts(jinja)) == HIERARCHY[cell]


def test_pair_devices(built):
    devices = read_subckts((built / "fc_ota_pair.spice").read_text())["fc_ota_pair"].devices
    assert sorted(devices) == ["xm1", "xm2", "xmd"]
    assert devices["xm1"].nets == ("FOLDN", "INP", "TAIL", "TAIL")
    assert devices["xm2"].nets == ("FOLDP", "INN", "TAIL", "TAIL")
    assert {key: devices["xm1"].params[key] for key in ("w", "l", "nf", "m", "mult")} == {
        "w": 40, "l": 1, "nf": 4, "m": 2, "mult": 2}
    assert devices["xmd"].params["m"] == devices["xmd"].params["mult"] == 4


def test_core_devices_and_nets(built):
    cells = read_subckts((built / "fc_ota_core.spice").read_text())
    core = cells["fc_ota_core"]
    assert core.ports == ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VOCM", "IBIAS") + TRIMS + ("CMFB_OUT", "CMFB_IN")
    devices = core.devices
    assert sorted(devices) == CORE_DEVICES
    assert devices["xpair"].nets == ("INP", "INN", "FOLDN", "FOLDP", "TAIL", "VSS")
    assert devices["xpair"].model == "fc_ota_pair"
    assert devices["xm5a"].nets == ("FOLDN", "IBIAS", "VSS", "VSS")
    assert devices["xm6b"].nets == ("FOLDP", "CMFB_IN", "VSS", "VSS")
    assert devices["xmb0"].nets == ("IBIAS", "IBIAS", "VSS", "VSS")
    assert devices["xm9"].nets == ("OUTN", "VCASP", "SRCN", "VDD")
    assert devices["xmc2"].nets == ("CMFB_OUT", "VOCM", "CTAIL", "CTAIL")
    assert devices["xsense"].nets == ("OUTP", "OUTN", "VCMS", "VSS")
    assert devices["xsense"].model == "fc_ota_sense"
    assert devices["xdac"].nets == ("VDD", "VSS", "IBIAS", "FOLDN", "FOLDP") + TRIMS
    assert "VBN" not in {net for device in devices.values() for net in device.nets}

    dac = cells["fc_ota_dac"].devices
    halves = [f"x{kind}{half}{bit}" for kind in ("m", "s", "c") for half in "np" for bit in range(6)]
    inverters = [f"xmi{kind}{bit}" for kind in "np" for bit in range(7)]
    assert sorted(dac) == sorted(["xmbn", "xmbp", "xgn", "xgp"] + halves + inverters)
    assert dac["xmn5"].nets == ("HN5", "VBD", "VDD", "VDD")
    assert dac["xmp5"].nets == ("HP5", "VBD", "VDD", "VDD")
    assert dac["xmn5"].params["m"] == dac["xmn5"].params["mult"] == 32
    # a low bit sends each half to its own side, a high bit both to COMMON, which TRIM6 steers
    assert dac["xsn5"].nets == ("FOLDN", "TRIM5", "HN5", "VDD")
    assert dac["xsp5"].nets == ("FOLDP", "TRIM5", "HP5", "VDD")
    assert dac["xcn5"].nets == ("COMMON", "TRIM5B", "HN5", "VDD")
    assert dac["xcp5"].nets == ("COMMON", "TRIM5B", "HP5", "VDD")
    assert dac["xgn"].nets == ("FOLDN", "TRIM6B", "COMMON", "VDD")
    assert dac["xgp"].nets == ("FOLDP", "TRIM6", "COMMON", "VDD")
    assert dac["xmin6"].nets == ("TRIM6B", "TRIM6", "VSS", "VSS")
    switches = [device for device in dac.values() if device.nets[1].startswith("TRIM") and device.nets[3] == "VDD"]
    assert {device.model for device in switches} == {"sky130_fd_pr__pfet_g5v0d10v5"}
    assert dac["xmbp"].params["m"] == 32


def test_sense_devices(built):
    sense = read_subckts((built / "fc_ota_sense.spice").read_text())["fc_ota_sense"]
    assert sense.ports == ("OUTP", "OUTN", "VCMS", "VSS")
    devices = sense.devices
    assert sorted(devices) == ["xcsn", "xcsp", "xrsn", "xrsp"]
    assert devices["xrsp"].nets == ("OUTP", "VCMS", "VSS")
    assert devices["xrsn"].nets == ("OUTN", "VCMS", "VSS")
    assert devices["xrsp"].model == "sky130_fd_pr__res_xhigh_po_0p35"
    assert {key: devices["xrsp"].params[key] for key in ("w", "l", "m")} == {"w": 0.35, "l": 3500, "m": 1}
    # top plate (c0) on VCMS, bottom plate on the output
    assert devices["xcsp"].nets == ("VCMS", "OUTP")
    assert devices["xcsn"].nets == ("VCMS", "OUTN")
    assert devices["xcsn"].model == "sky130_fd_pr__cap_mim_m3_1"
    assert {key: devices["xcsn"].params[key] for key in ("w", "l", "m")} == {"w": 15, "l": 15, "m": 1}


def test_ota_straps_the_common_mode_loop(built):
    ota = read_subckts((built / "fc_ota.spice").read_text())["fc_ota"]
    assert ota.ports == ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VOCM", "IBIAS") + TRIMS
    assert list(ota.devices) == ["xcore"]
    assert ota.devices["xcore"].nets[-2:] == ("CMFB", "CMFB")
    assert ota.devices["xcore"].model == "fc_ota_core"


def test_design_tcl_carries_the_sizes(built):
    text = (built / "design.tcl").read_text()
    assert "set pair(w) 40\n" in text and "set pair(nf) 4\n" in text


SIZES = read_sizes(HAND)
JINJA = render_jinja("fc_ota_pair", SIZES)
CORE = render_jinja("fc_ota_core", SIZES)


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


@pytest.mark.parametrize("old, new, expected", [
    ("w=0.35 l=3500", "w=0.35 l=3400", "fc_ota_sense.xrsp: l="),
    ("w=15 l=15 mf=1 m=1", "w=14 l=15 mf=1 m=1", "fc_ota_sense.xcsp: w="),
    ("w=15 l=15 mf=1 m=1", "w=15 l=15 mf=1 m=2", "fc_ota_sense.xcsp: m and mf differ"),
    ("l=3500 mult=1 m=1", "l=3500 mult=1", "fc_ota_sense.xrsp: m missing"),
    ("xcsp VCMS OUTP", "xcsp OUTP VCMS", "fc_ota_sense.xcsp: nets"),
    ("xsense OUTP OUTN VCMS VSS", "xsense OUTN OUTP VCMS VSS", "fc_ota_core.xsense: nets"),
    ("xpair INP INN FOLDN FOLDP", "xpair INN INP FOLDN FOLDP", "fc_ota_core.xpair: nets"),
    ("TRIM0 fc_ota_dac", "TRIM0 fc_ota_pair", "fc_ota_core.xdac: model"),
    ("xdac VDD VSS IBIAS", "xdac VDD VSS VBN", "fc_ota_core.xdac: nets"),
])
def test_compare_catches_each_difference_in_the_core(old, new, expected):
    changed = CORE.replace(old, new, 1)
    assert changed != CORE
    for first, second in ((CORE, changed), (changed, CORE)):
        problems = compare(first, second)
        assert any(expected in line for line in problems), problems


def test_compare_asks_no_fingers_of_resistors_and_capacitors():
    assert compare(CORE, CORE) == []
    devices = read_subckts(CORE)["fc_ota_sense"].devices
    assert "nf" not in devices["xrsp"].params and "nf" not in devices["xcsp"].params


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


# Failed runs leave nothing behind

def test_missing_hdl21_environment_fails_cleanly(tmp_path, monkeypatch):
    monkeypatch.setenv("ALBSIZER_HDL21_PYTHON", str(tmp_path / "none" / "python"))
    with pytest.raises(FlowError, match="no Hdl21 environment"):
        write_netlists(HAND, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_failing_generator_leaves_no_netlist(tmp_path, monkeypatch):
    # The package's own Python has no hdl21, so the generator stops at its import.
    monkeypatch.setenv("ALBSIZER_HDL21_PYTHON", sys.executable)
    with pytest.raises(FlowError, match="Hdl21 generator of fc_ota_pair failed"):
        write_netlists(HAND, tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("patch, expected", [
    ("template_wrong_width.patch", "fc_ota_pair.xm1: w=40 against w=20"),
    ("core_template_wrong_width.patch", "fc_ota_core.xm5a: w=32 against w=16"),
])
def test_netlist_command_fails_on_a_planted_template_bug(patch, expected, tmp_path, root):
    need("patch")
    copy = tmp_path / "project"
    for folder in ("src", "hdl", "templates", "specs", "signoff", "tests/faults", "tests/cases/sizes"):
        shutil.copytree(root / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    shutil.copy(root / "Makefile", copy)
    subprocess.run(["patch", "-p1", "-i", str(copy / "tests" / "faults" / patch)], cwd=copy, check=True, capture_output=True)
    hdl21 = root / ".venv-hdl21" / "bin" / "python"
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"), ALBSIZER_HDL21_PYTHON=os.environ.get("ALBSIZER_HDL21_PYTHON", str(hdl21)))
    done = subprocess.run([sys.executable, "-m", "albsizer.cli", "netlist", "--sizes", str(HAND)], cwd=copy, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert expected in done.stderr
    assert not (copy / "build").exists()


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


def test_ota_settles_at_the_common_mode_target(tmp_path, pdk_root):
    need("ngspice")
    (tmp_path / "fc_ota.spice").write_text(render_jinja("fc_ota", SIZES))
    deck = tmp_path / "ota.sp"
    deck.write_text(f"""fc_ota operating point
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {tmp_path}/fc_ota.spice
vvdd vdd 0 3.3
vvocm vocm 0 1.65
iref vdd ibias 10u
vinp inp 0 1.2
vinn inn 0 1.2
x1 vdd 0 inp inn outp outn vocm ibias 0 0 0 0 0 0 0 fc_ota
.option num_threads=1
.control
op
print v(outp) v(outn)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    voltages = {}
    for line in done.stdout.splitlines():
        if line.startswith("v(out"):
            name, value = line.split("=")
            voltages[name.strip()] = float(value)
    assert set(voltages) == {"v(outp)", "v(outn)"}
    for value in voltages.values():
        assert value == pytest.approx(1.65, abs=0.1)
