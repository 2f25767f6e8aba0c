import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, need

RULE = ROOT / "layout" / "rules" / "check_layout.py"
CONFIG = ROOT / "layout" / "rules" / "fc_ota_pair.toml"
CASES = Path(__file__).parent / "cases" / "layout_rule"
PITCH = 2.5


# Case drawing

def pmos(x, y, gate):
    drain = {"INP": "FOLDN", "INN": "FOLDP"}.get(gate, "TAIL")
    return {"type": "pmos", "x": x, "y": y, "w": 2.0, "l": 1.0,
            "gate": gate, "source": "TAIL", "drain": drain, "bulk": "TAIL"}


def nmos(x, y):
    return {"type": "nmos", "x": x, "y": y, "w": 2.0, "l": 1.0,
            "gate": "BIAS", "source": "VSS", "drain": "TAIL", "bulk": "VSS"}


def quad(shift=(0.0, 0.0)):
    """Rows D A B D over D B A D, with both INN fingers moved by shift."""
    devices = []
    for y, pattern in ((0.0, "DABD"), (4.0, "DBAD")):
        for index, kind in enumerate(pattern):
            x = index * PITCH
            if kind == "D":
                devices.append(pmos(x, y, "TAIL"))
            elif kind == "A":
                devices.append(pmos(x, y, "INP"))
            else:
                devices.append(pmos(x + shift[0], y + shift[1], "INN"))
    devices.append(nmos(16.0, 0.0))
    return {
        "cell": "fc_ota_pair",
        "devices": devices,
        "wells": [[-2.5, -2.0, 11.0, 8.0]],
        "rings": [
            {"tap": "n", "net": "TAIL", "box": [-2.0, -1.5, 10.5, 7.5]},
            {"tap": "p", "net": "VSS", "box": [-4.0, -3.5, 12.5, 9.5]},
            {"tap": "p", "net": "VSS", "box": [14.5, -1.5, 19.0, 3.5]},
        ],
    }


def build(spec, folder, python_exe):
    folder.mkdir(parents=True, exist_ok=True)
    spec_path = folder / "spec.json"
    spec_path.write_text(json.dumps(spec, indent=1))
    subprocess.run([python_exe, str(CASES / "make_case.py"), str(spec_path), str(folder)],
                   check=True, capture_output=True, text=True, timeout=120)
    cell = spec.get("cell", "fc_ota_pair")
    return folder / f"{cell}.gds", folder / f"{cell}.ext"


def check(python_exe, gds, ext, report, config=CONFIG, netlist=None):
    command = [python_exe, str(RULE), "--gds", str(gds), "--ext", str(ext), "--config", str(config), "--report", str(report)]
    if netlist is not None:
        command += ["--netlist", str(netlist)]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def refused(python_exe, gds, ext, config, tmp_path, path, message, netlist=None):
    """The rule on a bad input, over the report of an earlier pass: it must stop with exit 2, name the
    input and what is wrong with it, and leave no report."""
    report = tmp_path / "report.txt"
    report.write_text("LAYOUT RULE PASS\n")
    result = check(python_exe, gds, ext, report, config=config, netlist=netlist)
    assert result.returncode == 2, result.stdout + result.stderr
    assert str(path) in result.stderr and message in result.stderr
    assert not report.exists()
    return result


def run_case(spec, tmp_path, python_exe):
    gds, ext = build(spec, tmp_path / "case", python_exe)
    result = check(python_exe, gds, ext, tmp_path / "report.txt")
    return result, result.stdout.splitlines()


def failures(lines):
    return [line for line in lines if line.startswith("FAIL ")]


def centroid_error(stdout):
    match = re.search(r"error (\d+\.\d+) um on ([xy]) \(x (\d+\.\d+), y (\d+\.\d+)", stdout)
    assert match, stdout
    return float(match[1]), match[2], float(match[3]), float(match[4])


# Clean layouts

def test_clean_quad_passes(tmp_path, python_exe):
    result, lines = run_case(quad(), tmp_path, python_exe)
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1] == "LAYOUT RULE PASS"
    assert not failures(lines)
    assert len([line for line in lines if " ring " in line]) == 9
    assert any("nmos" in line and "p+ ring on VSS closed" in line for line in lines)
    assert any("DABD, dummies at both ends" in line for line in lines)
    assert any("DBAD, dummies at both ends" in line for line in lines)
    assert centroid_error(result.stdout)[0] == 0.0
    assert (tmp_path / "report.txt").read_text() == result.stdout


def test_magic_extraction_passes(tmp_path, python_exe, pdk_root):
    magic = need("magic")
    rcfile = pdk_root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(CASES / "magic_pair.tcl")],
                   cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, timeout=300)
    gds, ext = tmp_path / "fc_ota_pair.gds", tmp_path / "fc_ota_pair.ext"
    assert gds.is_file() and ext.is_file(), "Magic wrote no GDS or extraction"

    result = check(python_exe, gds, ext, tmp_path / "report.txt")
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1] == "LAYOUT RULE PASS"
    assert len([line for line in lines if " ring " in line]) == 6
    assert any("DABBAD, dummies at both ends" in line for line in lines)
    assert centroid_error(result.stdout)[0] == 0.0


# Rings

def test_ring_with_gap_fails(tmp_path, python_exe):
    spec = quad()
    spec["rings"][0]["gap"] = True
    result, lines = run_case(spec, tmp_path, python_exe)
    assert result.returncode == 1
    assert lines[-1] == "LAYOUT RULE FAIL"
    failed = failures(lines)
    assert len(failed) == 8
    assert all("n+ ring on TAIL is open" in line for line in failed)


def test_device_outside_any_ring_fails(tmp_path, python_exe):
    spec = quad()
    spec["devices"].append(nmos(22.0, 10.0))
    result, lines = run_case(spec, tmp_path, python_exe)
    assert result.returncode == 1
    failed = failures(lines)
    assert len(failed) == 1
    assert "(22.500, 11.000)" in failed[0] and "no p+ ring on VSS around it" in failed[0]


def test_ring_on_wrong_net_fails(tmp_path, python_exe):
    spec = quad()
    spec["rings"][0]["net"] = "VDD"
    result, lines = run_case(spec, tmp_path, python_exe)
    assert result.returncode == 1
    failed = failures(lines)
    assert len(failed) == 8
    assert all("n+ ring around it is on VDD, not TAIL" in line for line in failed)


def test_ring_with_two_net_labels_fails(tmp_path, python_exe):
    spec = quad()
    spec["labels"] = [{"net": "VSS", "at": [4.25, -1.25]}]
    result, lines = run_case(spec, tmp_path, python_exe)
    assert result.returncode == 1
    failed = failures(lines)
    assert len(failed) == 8
    assert all("n+ ring around it is on TAIL,VSS, not TAIL" in line for line in failed)


def test_tail_well_without_substrate_ring_fails(tmp_path, python_exe):
    spec = quad()
    del spec["rings"][1]
    result, lines = run_case(spec, tmp_path, python_exe)
    assert result.returncode == 1
    failed = failures(lines)
    assert len(failed) == 8
    assert all("n+ ring on TAIL closed" in line and "its TAIL well: no p+ ring on VSS" in line for line in failed)


# Centroids

@pytest.mark.parametrize("offset, passes", [(0.12, False), (0.08, True)])
def test_centroid_tolerance(tmp_path, python_exe, offset, passes):
    result, lines = run_case(quad(shift=(offset, 0.0)), tmp_path, python_exe)
    error, axis, _, _ = centroid_error(result.stdout)
    assert error == pytest.approx(offset, abs=0.0005)
    assert axis == "x"
    assert result.returncode == (0 if passes else 1)
    assert lines[-1] == ("LAYOUT RULE PASS" if passes else "LAYOUT RULE FAIL")
    if not passes:
        assert failures(lines) == [line for line in lines if "centroid" in line]


def test_hand_placed_offset_reads_0_20(tmp_path, python_exe):
    # Gates are 1 um long and 2 um wide, so a finger at (x, y) has its centre at (x + 0.5, y + 1).
    # INP: (3.0, 1.0) and (5.5, 5.0), centroid (4.25, 3.0).
    # INN: (5.5, 1.0) and (3.4, 5.0), centroid (4.45, 3.0), so the error is 0.20 um on x.
    spec = quad()
    spec["devices"] = [
        pmos(0.0, 0.0, "TAIL"), pmos(2.5, 0.0, "INP"), pmos(5.0, 0.0, "INN"), pmos(7.5, 0.0, "TAIL"),
        pmos(0.0, 4.0, "TAIL"), pmos(2.9, 4.0, "INN"), pmos(5.0, 4.0, "INP"), pmos(7.5, 4.0, "TAIL"),
    ]
    result, lines = run_case(spec, tmp_path, python_exe)
    error, axis, dx, dy = centroid_error(result.stdout)
    assert error == pytest.approx(0.20, abs=0.005)
    assert (axis, dy) == ("x", 0.0)
    assert "INP at (4.250, 3.000), INN at (4.450, 3.000)" in result.stdout
    assert result.returncode == 1


@pytest.mark.parametrize("shift, axis", [((0.15, 0.05), "x"), ((0.05, 0.15), "y")])
def test_worst_axis_is_reported(tmp_path, python_exe, shift, axis):
    result, lines = run_case(quad(shift=shift), tmp_path, python_exe)
    error, reported, dx, dy = centroid_error(result.stdout)
    assert reported == axis
    assert error == pytest.approx(0.15, abs=0.0005)
    assert (dx, dy) == pytest.approx(shift, abs=0.0005)
    assert result.returncode == 1


# Dummies

def test_missing_row_end_dummy_fails(tmp_path, python_exe):
    spec = quad()
    spec["devices"] = [device for device in spec["devices"] if (device["x"], device["y"]) != (7.5, 0.0)]
    result, lines = run_case(spec, tmp_path, python_exe)
    assert result.returncode == 1
    failed = failures(lines)
    assert len(failed) == 1
    assert "DAB, no dummy at the right end" in failed[0]


# Bad input

def garble_device_line(ext):
    text = ext.read_text()
    line = next(line for line in text.splitlines() if line.startswith("device"))
    fields = line.split(" ")
    ext.write_text(text.replace(line, " ".join(fields[:len(fields) // 2])))


def garble_coordinate(ext):
    text = ext.read_text()
    line = next(line for line in text.splitlines() if line.startswith("device"))
    fields = line.split(" ")
    fields[3] = fields[3] + "x"
    ext.write_text(text.replace(line, " ".join(fields)))


def move_device(ext):
    text = ext.read_text()
    line = next(line for line in text.splitlines() if line.startswith("device"))
    fields = line.split(" ")
    fields[3], fields[5] = str(int(fields[3]) + 40000), str(int(fields[5]) + 40000)
    ext.write_text(text.replace(line, " ".join(fields)))


@pytest.mark.parametrize("case, named, message", [
    ("missing_gds", "gds", "GDS file not found"),
    ("missing_ext", "ext", "extraction file not found"),
    ("garbled_device_line", "ext", "line 7: too few fields for a device line"),
    ("garbled_coordinate", "ext", "line 7: coordinate"),
    ("unknown_keyword", "ext", "unknown keyword 'devise'"),
    ("moved_device", "ext", "do not describe the same layout"),
    ("wrong_kit", "ext", "technology 'nokit' is not sky130A"),
    ("garbled_config", "config", "cannot read config"),
    ("bad_tolerance", "config", "tolerance must be a positive number"),
])
def test_bad_input_is_refused(tmp_path, python_exe, case, named, message):
    gds, ext = build(quad(), tmp_path / "case", python_exe)
    config = CONFIG
    if case == "missing_gds":
        gds = tmp_path / "absent.gds"
    elif case == "missing_ext":
        ext = tmp_path / "absent.ext"
    elif case == "garbled_device_line":
        garble_device_line(ext)
    elif case == "garbled_coordinate":
        garble_coordinate(ext)
    elif case == "unknown_keyword":
        ext.write_text(ext.read_text().replace("device msubckt", "devise msubckt", 1))
    elif case == "moved_device":
        move_device(ext)
    elif case == "wrong_kit":
        ext.write_text(ext.read_text().replace("tech sky130A", "tech nokit", 1))
    else:
        config = CASES / f"{case}.toml"

    path = {"gds": gds, "ext": ext, "config": config}[named]
    result = refused(python_exe, gds, ext, config, tmp_path, path, message)
    assert "LAYOUT RULE PASS" not in result.stdout


# The pair layout over the sizes that the sizer may choose

PAIR_NETS = {"INP", "INN", "FOLDN", "FOLDP", "TAIL"}


@pytest.mark.parametrize("w, l, nf", [(40.0, 1.0, 4), (29.4, 0.5, 4), (44.1, 0.75, 6)])
def test_pair_layout_connects_every_terminal(w, l, nf, tmp_path, pdk_root):
    magic = need("magic")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    design = tmp_path / "build" / "fc_ota" / "design.tcl"
    design.parent.mkdir(parents=True)
    design.write_text(f"set pair(w) {w}\nset pair(l) {l}\nset pair(nf) {nf}\nset pair(units) 2\nset pair(dummies) 4\n")
    run = tmp_path / "run"
    run.mkdir()
    rcfile = pdk_root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tmp_path / "layout" / "fc_ota_pair.tcl")],
                   cwd=run, stdin=subprocess.DEVNULL, capture_output=True, timeout=300)
    ext = run / "flat" / "fc_ota_pair.ext"
    assert ext.is_file(), "Magic wrote no extraction"
    devices = [line for line in ext.read_text().splitlines() if line.startswith("device ")]
    assert len(devices) == 8 * nf
    for line in devices:
        nets = set(re.findall(r'"([^"]+)"', line))
        # A drain or source left unconnected extracts under a made-up node name
        assert nets <= PAIR_NETS, line
        if "INP" in nets:
            assert "FOLDN" in nets, line
        if "INN" in nets:
            assert "FOLDP" in nets, line
