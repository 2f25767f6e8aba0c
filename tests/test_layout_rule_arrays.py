import os
import subprocess
import sys

import pytest

from conftest import ROOT, need
from test_layout_rule import CASES, build, centroid_error, check, failures, refused

RULES = ROOT / "layout" / "rules"
ARRAY_CONFIG = CASES / "array.toml"
SENSE_CONFIG = RULES / "fc_ota_sense.toml"
PITCH_X, PITCH_Y = 2.5, 4.0


def device(kind, x, y, gate, source, drain, bulk, w=2.0, l=1.0):
    return {"type": kind, "x": x, "y": y, "w": w, "l": l, "gate": gate, "source": source, "drain": drain, "bulk": bulk}


# Unit array: a 4 x 2 core in a ring of dummies, every group centred on it
CORE = [["HN1", "HN0", "VBD", "HP1"], ["HP1", "VBD", "HP0", "HN1"]]


def array(shift=None, moved="HN0 HP0"):
    """The array with the units on the moved nets shifted by shift, its switches and the bias feed."""
    devices = []
    for row in range(4):
        for column in range(6):
            x, y = column * PITCH_X, row * PITCH_Y
            if 1 <= row <= 2 and 1 <= column <= 4:
                net = CORE[row - 1][column - 1]
                if shift and net in moved.split():
                    x, y = x + shift[0], y + shift[1]
                devices.append(device("pmos", x, y, "VBD", "VDD", net, "VDD"))
            else:
                devices.append(device("pmos", x, y, "VDD", "VDD", "VDD", "VDD"))

    # A switch-sized dummy within reach must not count as an array unit
    devices.append(device("pmos", -2.2, 4.0, "VDD", "VDD", "VDD", "VDD", l=0.5))
    devices.append(device("pmos", 2.5, -8.0, "TRIM0", "HN0", "FOLDN", "VDD", l=0.5))
    devices.append(device("pmos", 10.0, -8.0, "TRIM0", "HP0", "FOLDP", "VDD", l=0.5))
    devices.append(device("nmos", 20.0, 0.0, "VBN", "VSS", "VBD", "VSS", w=2.8))
    return {
        "cell": "fc_ota_dac",
        "devices": devices,
        "wells": [[-4.5, -11.0, 17.0, 17.5]],
        "rings": [
            {"tap": "n", "net": "VDD", "box": [-4.0, -10.5, 16.5, 17.0]},
            {"tap": "p", "net": "VSS", "box": [18.5, -1.5, 23.0, 4.5]},
        ],
    }


def run_case(spec, tmp_path, python_exe, config):
    gds, ext = build(spec, tmp_path / "case", python_exe)
    result = check(python_exe, gds, ext, tmp_path / "report.txt", config=config)
    return result, result.stdout.splitlines()


def group_line(lines, name):
    found = [line for line in lines if f"group {name} " in line]
    assert len(found) == 1, lines
    return found[0]


def test_clean_array_passes(tmp_path, python_exe):
    result, lines = run_case(array(), tmp_path, python_exe, ARRAY_CONFIG)
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1] == "LAYOUT RULE PASS"
    assert len([line for line in lines if " ring " in line]) == 28
    assert "centroid array trim: centre (6.750, 7.000) of 24 units, 16 of them dummies" in result.stdout
    for name, count in (("bit0", 2), ("bit1", 4), ("bias", 2)):
        line = group_line(lines, name)
        assert f"{count} units at (6.750, 7.000)" in line
        assert centroid_error(line)[0] == 0.0
    rows = [line for line in lines if "array trim row" in line]
    columns = [line for line in lines if "array trim column" in line]
    assert len(rows) == 2 and all("DUUUUD, dummies at both ends" in line for line in rows)
    assert len(columns) == 4 and all("DUUD, dummies at both ends" in line for line in columns)


# A shift s of both bit0 units moves the centre by s / 12 as well, so the error is 11 s / 12
@pytest.mark.parametrize("shift, passes", [(0.115, False), (0.105, True)])
def test_array_centroid_tolerance(tmp_path, python_exe, shift, passes):
    result, lines = run_case(array(shift=(shift, 0.0)), tmp_path, python_exe, ARRAY_CONFIG)
    error, axis, _, dy = centroid_error(group_line(lines, "bit0"))
    assert error == pytest.approx(shift * 11 / 12, abs=0.0005)
    assert (axis, dy) == ("x", 0.0)
    assert result.returncode == (0 if passes else 1), result.stdout + result.stderr
    assert lines[-1] == ("LAYOUT RULE PASS" if passes else "LAYOUT RULE FAIL")
    if not passes:
        assert failures(lines) == [group_line(lines, "bit0")]


@pytest.mark.parametrize("shift, axis", [((0.12, 0.06), "x"), ((0.06, 0.12), "y")])
def test_array_worst_axis_is_reported(tmp_path, python_exe, shift, axis):
    result, lines = run_case(array(shift=shift), tmp_path, python_exe, ARRAY_CONFIG)
    error, reported, dx, dy = centroid_error(group_line(lines, "bit0"))
    assert reported == axis
    assert error == pytest.approx(0.11, abs=0.0005)
    assert (dx, dy) == pytest.approx((shift[0] * 11 / 12, shift[1] * 11 / 12), abs=0.0005)
    assert result.returncode == 1


def test_one_sided_bit_fails(tmp_path, python_exe):
    # bit0 and bit1 trade one unit each, which leaves neither centred
    spec = array()
    for unit in spec["devices"]:
        if unit["drain"] == "HP1" and unit["x"] == 2.5:
            unit["drain"] = "HN0"
        elif unit["drain"] == "HN0":
            unit["drain"] = "HP1"
    result, lines = run_case(spec, tmp_path, python_exe, ARRAY_CONFIG)
    assert result.returncode == 1
    failed = failures(lines)
    assert group_line(lines, "bit0") in failed and group_line(lines, "bit1") in failed


def test_missing_array_dummy_fails(tmp_path, python_exe):
    spec = array()
    spec["devices"] = [unit for unit in spec["devices"] if (unit["x"], unit["y"]) != (12.5, 4.0)]
    result, lines = run_case(spec, tmp_path, python_exe, ARRAY_CONFIG)
    assert result.returncode == 1
    assert any(line.startswith("FAIL") and "row 1" in line and "DUUUU, no dummy at the right end" in line
               for line in lines)
    assert "of 23 units, 15 of them dummies" in result.stdout


def test_array_without_dummies_fails(tmp_path, python_exe):
    spec = array()
    spec["devices"] = [unit for unit in spec["devices"] if unit["gate"] != "VDD" or unit["l"] != 1.0]
    result, lines = run_case(spec, tmp_path, python_exe, ARRAY_CONFIG)
    assert result.returncode == 1
    assert any(line.startswith("FAIL") and "no dummy of the units' size with every terminal on VDD" in line
               for line in lines)


def test_unit_outside_every_group_fails(tmp_path, python_exe):
    spec = array()
    spec["devices"].append(device("pmos", 6.0, -8.0, "VBD", "VDD", "HN7", "VDD"))
    result, lines = run_case(spec, tmp_path, python_exe, ARRAY_CONFIG)
    assert result.returncode == 1
    failed = failures(lines)
    assert "unit at (6.500, -7.000) has its diffusions on VDD, HN7, which no group" in failed[0]
    # It still counts toward the centre, which it pulls away from every group, and stands in a row of its own
    assert "of 25 units, 16 of them dummies" in result.stdout
    assert failed[1:4] == [group_line(lines, name) for name in ("bit0", "bit1", "bias")]
    assert "row 1 at y -7.000 um: U, no dummy at the left and right end" in failed[4]
    assert "column 3 at x 6.500 um: U, no dummy at the bottom and top end" in failed[5]
    assert len(failed) == 6


def test_array_ring_with_gap_fails(tmp_path, python_exe):
    spec = array()
    spec["rings"][0]["gap"] = True
    result, lines = run_case(spec, tmp_path, python_exe, ARRAY_CONFIG)
    assert result.returncode == 1
    failed = failures(lines)
    assert len(failed) == 27
    assert all("n+ ring on VDD is open" in line for line in failed)


# Resistor rings

def sense(outside=None, **ring):
    """Four xhigh_po segments at the 0.56 um pitch with a dummy at each end, a p+ ring on VSS and a MIM capacitor."""
    nets = [("VSS", "VSS"), ("OUTP", "MP"), ("OUTN", "MN"), ("VSS", "VSS")]
    resistors = [{"x": index * 0.56, "y": 0.0, "w": 0.35, "l": 4.0, "a": a, "b": b, "bulk": "VSS"}
                 for index, (a, b) in enumerate(nets)]
    if outside is not None:
        resistors.append({"x": outside[0], "y": outside[1], "w": 0.35, "l": 4.0, "a": "VCMS", "b": "MP", "bulk": "VSS"})
    return {
        "cell": "fc_ota_sense",
        "resistors": resistors,
        "capacitors": [{"x": 6.0, "y": 0.0, "w": 4.0, "l": 4.0, "top": "OUTP", "bottom": "VCMS"}],
        "rings": [{"tap": "p", "net": "VSS", "box": [-1.5, -1.5, 3.5, 5.5], **ring}],
    }


def resistor_lines(lines):
    return [line for line in lines if "ring     resistor" in line]


def test_clean_sense_passes(tmp_path, python_exe):
    result, lines = run_case(sense(), tmp_path, python_exe, SENSE_CONFIG)
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1] == "LAYOUT RULE PASS"
    assert len(resistor_lines(lines)) == 4
    assert all("p+ ring on VSS closed" in line for line in resistor_lines(lines))
    assert any("sky130_fd_pr__cap_mim_m3_1 at (6.003, 0.003): needs no ring" in line for line in lines)


def test_sense_ring_with_gap_fails(tmp_path, python_exe):
    result, lines = run_case(sense(gap=True), tmp_path, python_exe, SENSE_CONFIG)
    assert result.returncode == 1
    failed = failures(lines)
    assert len(failed) == 4
    assert all("p+ ring on VSS is open (a gap in the tap)" in line for line in failed)


def test_sense_ring_on_wrong_net_fails(tmp_path, python_exe):
    result, lines = run_case(sense(net="VDD"), tmp_path, python_exe, SENSE_CONFIG)
    assert result.returncode == 1
    failed = failures(lines)
    assert len(failed) == 4
    assert all("p+ ring around it is on VDD, not VSS" in line for line in failed)


def test_resistor_outside_ring_fails(tmp_path, python_exe):
    result, lines = run_case(sense(outside=(5.0, 0.0)), tmp_path, python_exe, SENSE_CONFIG)
    assert result.returncode == 1
    failed = failures(lines)
    assert len(failed) == 1
    assert "VCMS to MP at (5.175, 2.000): no p+ ring on VSS around it" in failed[0]


# The ring's hole starts at y -1.0 and a segment's head reaches 0.5 um below its body
@pytest.mark.parametrize("bottom, passes", [(-1.005, False), (-0.995, True)])
def test_resistor_head_at_the_ring(tmp_path, python_exe, bottom, passes):
    result, lines = run_case(sense(outside=(2.24, bottom + 0.5)), tmp_path, python_exe, SENSE_CONFIG)
    assert result.returncode == (0 if passes else 1), result.stdout + result.stderr
    if not passes:
        failed = failures(lines)
        assert len(failed) == 1 and "VCMS to MP" in failed[0] and "it overlaps the p+ ring on VSS" in failed[0]


def test_cell_without_resistors_fails(tmp_path, python_exe):
    spec = sense()
    spec["resistors"] = []
    result, lines = run_case(spec, tmp_path, python_exe, SENSE_CONFIG)
    assert result.returncode == 1
    assert failures(lines) == ["FAIL  ring     resistor sense: the layout has no xhigh_po resistor to judge"]


def test_capacitor_without_exemption_fails(tmp_path, python_exe):
    config = tmp_path / "sense.toml"
    config.write_text(SENSE_CONFIG.read_text().replace("no_ring", "# no_ring"))
    result, lines = run_case(sense(), tmp_path, python_exe, config)
    assert result.returncode == 1
    failed = failures(lines)
    assert len(failed) == 1 and "cap_mim_m3_1" in failed[0] and "no ring rule in the config covers this model" in failed[0]


def test_resistor_in_a_cell_without_resistor_rules_fails(tmp_path, python_exe):
    spec = array()
    spec["resistors"] = [{"x": 30.0, "y": 0.0, "w": 0.35, "l": 4.0, "a": "VDD", "b": "VDD", "bulk": "VSS"}]
    result, lines = run_case(spec, tmp_path, python_exe, ARRAY_CONFIG)
    assert result.returncode == 1
    failed = failures(lines)
    assert len(failed) == 1 and "no [[resistor]] table of kind xhigh_po in the config" in failed[0]


def run_magic_sense(tmp_path, pdk_root, python_exe, outside):
    magic = need("magic")
    rcfile = pdk_root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = dict(os.environ)
    if outside:
        environment["SENSE_SEGMENT_OUTSIDE"] = "1"
    subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(CASES / "magic_sense.tcl")],
                   cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, timeout=300, env=environment)
    gds, ext = tmp_path / "fc_ota_sense.gds", tmp_path / "flat" / "fc_ota_sense.ext"
    assert gds.is_file() and ext.is_file(), "Magic wrote no GDS or extraction"
    result = check(python_exe, gds, ext, tmp_path / "report.txt", config=SENSE_CONFIG)
    return result, result.stdout.splitlines()


def test_magic_sense_passes(tmp_path, python_exe, pdk_root):
    result, lines = run_magic_sense(tmp_path, pdk_root, python_exe, outside=False)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(resistor_lines(lines)) == 4
    assert any("cap_mim_m3_1" in line and "needs no ring" in line for line in lines)


def test_magic_sense_segment_outside_fails(tmp_path, python_exe, pdk_root):
    result, lines = run_magic_sense(tmp_path, pdk_root, python_exe, outside=True)
    assert result.returncode == 1, result.stdout + result.stderr
    failed = failures(lines)
    assert len(failed) == 1 and "at (5.000, 0.000): no p+ ring on VSS around it" in failed[0]


# Bad input

def drop_resistor_line(ext):
    text = ext.read_text()
    ext.write_text("\n".join(line for line in text.splitlines() if "r1_body" not in line) + "\n")


def move_resistor(ext):
    text = ext.read_text()
    line = next(line for line in text.splitlines() if "r1_body" in line)
    fields = line.split(" ")
    fields[3], fields[5] = str(int(fields[3]) + 2000), str(int(fields[5]) + 2000)
    ext.write_text(text.replace(line, " ".join(fields)))


def write_array_config(tmp_path, old, new):
    config = tmp_path / "array.toml"
    text = ARRAY_CONFIG.read_text()
    assert old in text
    config.write_text(text.replace(old, new))
    return config


@pytest.mark.parametrize("case, named, message", [
    ("missing_gds", "gds", "GDS file not found"),
    ("missing_ext", "ext", "extraction file not found"),
    ("missing_config", "config", "config file not found"),
    ("garbled_config", "config", "cannot read config"),
    ("absent_net", "config", "array[0] group bit1 names net 'HP9', which the extraction"),
    ("absent_gate", "config", "array[0].gate names net 'VBX'"),
    ("net_in_two_groups", "config", "names HN0, which group bit0 already has"),
    ("no_reach", "config", "array[0].reach must be a positive number of um"),
    ("wrong_cell", "gds", "no cell 'fc_ota_dax' in the GDS"),
])
def test_bad_array_input_is_refused(tmp_path, python_exe, case, named, message):
    gds, ext = build(array(), tmp_path / "case", python_exe)
    config = ARRAY_CONFIG
    if case == "missing_gds":
        gds = tmp_path / "absent.gds"
    elif case == "missing_ext":
        ext = tmp_path / "absent.ext"
    elif case == "missing_config":
        config = tmp_path / "absent.toml"
    elif case == "garbled_config":
        config = write_array_config(tmp_path, 'reach = 5.0', 'reach = 5.0 um')
    elif case == "absent_net":
        config = write_array_config(tmp_path, '"HN1", "HP1"', '"HN1", "HP9"')
    elif case == "absent_gate":
        config = write_array_config(tmp_path, 'gate = "VBD"', 'gate = "VBX"')
    elif case == "net_in_two_groups":
        config = write_array_config(tmp_path, '"HN1", "HP1"', '"HN1", "HN0"')
    elif case == "no_reach":
        config = write_array_config(tmp_path, 'reach = 5.0', 'reach = 0')
    elif case == "wrong_cell":
        config = write_array_config(tmp_path, 'cell = "fc_ota_dac"', 'cell = "fc_ota_dax"')

    path = {"gds": gds, "ext": ext, "config": config}[named]
    result = refused(python_exe, gds, ext, config, tmp_path, path, message)
    assert result.stdout.splitlines() == ["LAYOUT RULE FAIL"]


@pytest.mark.parametrize("case, named, message", [
    ("resistor_not_extracted", "gds", "resistor body at (0.735, 2.000) is not a device of the extraction"),
    ("resistor_moved", "ext", "no single xhigh_po resistor body of the GDS lies at the device position"),
    ("resistor_twice", "gds", "resistor body at (0.735, 2.000) is 2 devices of the extraction"),
    ("garbled_resistor_line", "ext", "line 8: terminal length 'r1_body' is not an integer"),
    ("garbled_gds", "gds", "cannot read GDS"),
])
def test_bad_sense_input_is_refused(tmp_path, python_exe, case, named, message):
    gds, ext = build(sense(), tmp_path / "case", python_exe)
    if case == "resistor_not_extracted":
        drop_resistor_line(ext)
    elif case == "resistor_moved":
        move_resistor(ext)
    elif case == "resistor_twice":
        line = next(line for line in ext.read_text().splitlines() if "r1_body" in line)
        ext.write_text(ext.read_text() + line + "\n")
    elif case == "garbled_resistor_line":
        ext.write_text(ext.read_text().replace(' "MP" 70 0', ' "MP" 70', 1))
    elif case == "garbled_gds":
        gds.write_bytes(gds.read_bytes()[:200])

    refused(python_exe, gds, ext, SENSE_CONFIG, tmp_path, {"gds": gds, "ext": ext}[named], message)


# The cells' own settings

def test_cell_configs_name_the_checks():
    sys.path.insert(0, str(RULES))
    try:
        from settings import load_config
    finally:
        sys.path.remove(str(RULES))
    dac = load_config(RULES / "fc_ota_dac.toml")
    (trim,) = dac["arrays"]
    assert [group["nets"] for group in trim["groups"]] == [[f"HN{bit}", f"HP{bit}"] for bit in range(6)] + [["VBD"]]
    assert (trim["gate"], trim["dummy"], trim["tolerance"]) == ("VBD", "VDD", 0.1)
    assert (trim["netlist_cell"], trim["netlist_prefix"]) == ("fc_ota_dac", "")
    for name, prefix in (("fc_ota_core", "dac."), ("fc_ota", "core.dac.")):
        (inner,) = load_config(RULES / f"{name}.toml")["arrays"]
        assert (inner["netlist_cell"], inner["netlist_prefix"]) == ("fc_ota_dac", prefix)
    assert [(group["type"], group["rings"]) for group in dac["groups"]] == [
        ("pmos", [{"tap": "n", "net": "VDD"}]), ("nmos", [{"tap": "p", "net": "VSS"}])]
    sense_config = load_config(SENSE_CONFIG)
    assert sense_config["resistors"] == [{"name": "sense", "kind": "xhigh_po", "rings": [{"tap": "p", "net": "VSS"}]}]
    assert sense_config["no_ring"] == ["sky130_fd_pr__cap_mim_m3_1"]
    assert not sense_config["groups"]
