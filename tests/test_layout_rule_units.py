import subprocess

import pytest

from conftest import ROOT, build_lock, need
from test_layout_rule import CASES, check, failures, refused

DAC_CONFIG = ROOT / "layout" / "rules" / "fc_ota_dac.toml"
DAC_GDS = ROOT / "build" / "fc_ota" / "gds" / "fc_ota_dac.gds"
DAC_EXT = ROOT / "build" / "fc_ota" / "layout" / "fc_ota_dac" / "flat" / "fc_ota_dac.ext"
SWAPPED = CASES / "dac_bits_swapped.spice"
COUNTS = {"bit0": 2, "bit1": 4, "bit2": 8, "bit3": 16, "bit4": 32, "bit5": 64, "bias": 63}


@pytest.fixture(scope="session")
def built_dac(default_netlist):
    """The default design's DAC layout and netlist, the layout drawn with make when it is missing."""
    with build_lock():
        if not DAC_GDS.is_file() or not DAC_EXT.is_file():
            need("magic")
            subprocess.run(["make", "build/fc_ota/gds/fc_ota_dac.gds"], cwd=ROOT, check=True)
    return DAC_GDS, DAC_EXT, default_netlist.parent / "fc_ota_dac.spice"


def run_dac(built_dac, tmp_path, python_exe, netlist=None, config=DAC_CONFIG):
    gds, ext, built = built_dac
    result = check(python_exe, gds, ext, tmp_path / "report.txt", config=config, netlist=netlist or built)
    return result, result.stdout.splitlines()


def unit_line(name, layout, netlist):
    return f"units    array trim group {name}: {layout} units in the layout, {netlist} in the netlist (fc_ota_dac)"


def edited(source, tmp_path, old, new, name="fc_ota_dac.spice"):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def test_built_dac_counts_pass(built_dac, tmp_path, python_exe):
    result, lines = run_dac(built_dac, tmp_path, python_exe)
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1] == "LAYOUT RULE PASS"
    assert [line for line in lines if "units    " in line] == [
        "PASS  " + unit_line(name, count, count) for name, count in COUNTS.items()]


def test_swapped_bits_fail(built_dac, tmp_path, python_exe):
    result, lines = run_dac(built_dac, tmp_path, python_exe, netlist=SWAPPED)
    assert result.returncode == 1, result.stdout + result.stderr
    assert lines[-1] == "LAYOUT RULE FAIL"
    assert failures(lines) == ["FAIL  " + unit_line("bit0", 2, 16), "FAIL  " + unit_line("bit3", 16, 2)]


@pytest.mark.parametrize("units", [31, 33])
def test_one_unit_off_fails(built_dac, tmp_path, python_exe, units):
    netlist = edited(built_dac[2], tmp_path, "mult='32' m='32'", f"mult='{units}' m='{units}'")
    result, lines = run_dac(built_dac, tmp_path, python_exe, netlist=netlist)
    assert result.returncode == 1, result.stdout + result.stderr
    assert failures(lines) == ["FAIL  " + unit_line("bit5", 64, units + 32)]


def test_netlist_unit_on_no_group_fails(built_dac, tmp_path, python_exe):
    netlist = edited(built_dac[2], tmp_path, "xmn5\n+ HN5 VBD", "xmn5\n+ HX5 VBD")
    result, lines = run_dac(built_dac, tmp_path, python_exe, netlist=netlist)
    assert result.returncode == 1, result.stdout + result.stderr
    assert failures(lines) == [
        "FAIL  units    array trim: netlist device xmn5 of fc_ota_dac has its gate on VBD and its diffusions on "
        "HX5, VDD, which no group names",
        "FAIL  " + unit_line("bit5", 64, 32)]


@pytest.mark.parametrize("case, named, message", [
    ("no_netlist", "config", "array[0] names netlist_cell fc_ota_dac, but no --netlist was given"),
    ("missing_netlist", "netlist", "netlist file not found"),
    ("no_subckt", "netlist", "no subcircuit fc_ota_dac in the netlist"),
    ("garbled_m", "netlist", "has m='eight', not a positive whole number"),
    ("m_and_mult", "netlist", "has m=4 and mult=8"),
    ("no_ends", "netlist", "subcircuit fc_ota_dac has no .ends"),
    ("prefix_not_on_nets", "config", "names net VBD, which does not start with netlist_prefix 'dac.'"),
    ("prefix_without_cell", "config", "array[0].netlist_prefix needs a netlist_cell"),
])
def test_bad_netlist_input_is_refused(built_dac, tmp_path, python_exe, case, named, message):
    gds, ext, netlist = built_dac
    config = DAC_CONFIG
    if case == "no_netlist":
        netlist = None
    elif case == "missing_netlist":
        netlist = tmp_path / "absent.spice"
    elif case == "no_subckt":
        netlist = netlist.parent / "fc_ota_pair.spice"
    elif case == "garbled_m":
        netlist = edited(netlist, tmp_path, "mult='8' m='8'", "mult='8' m='eight'")
    elif case == "m_and_mult":
        netlist = edited(netlist, tmp_path, "mult='8' m='8'", "mult='8' m='4'")
    elif case == "no_ends":
        netlist = edited(netlist, tmp_path, ".ENDS", "")
    elif case == "prefix_not_on_nets":
        config = edited(DAC_CONFIG, tmp_path, 'netlist_prefix = ""', 'netlist_prefix = "dac."', "dac.toml")
    elif case == "prefix_without_cell":
        config = edited(DAC_CONFIG, tmp_path, 'netlist_cell = "fc_ota_dac"\n', "", "dac.toml")

    path = {"config": config, "netlist": netlist}[named]
    result = refused(python_exe, gds, ext, config, tmp_path, path, message, netlist=netlist)
    assert result.stdout.splitlines() == ["LAYOUT RULE FAIL"]
