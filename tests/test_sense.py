import dataclasses
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from albsizer import FlowError, kit
from albsizer.extraction import columns_um, mirrored, net_capacitance, off_pitch, read_ext, series_chain, size_um
from albsizer.netlist import design_tcl, read_subckts, render_jinja
from albsizer.spec import read_sizes

from conftest import ROOT, need

HAND = ROOT / "tests" / "cases" / "sizes" / "fc_ota_hand.toml"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
PITCH = 0.56
PITCH_TOLERANCE = 5e-4
LINES = {"OUTP": "xrsp", "OUTN": "xrsn"}

# Poly of every segment and the outline, from the GDS
GDS_PROBE = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20))).merged()
box = top.dbbox()
print(json.dumps({"poly": sorted(layout.dbu * shape.bbox().left for shape in poly.each()),
                  "box": [box.left, box.bottom, box.right, box.top]}))
"""


def sizes_with(l=None, segments=None, cap=None):
    """The hand sizes with another sense line or capacitor."""
    sizes = read_sizes(HAND)
    line = dataclasses.replace(sizes.sense_res, l=l or sizes.sense_res.l, segments=segments or sizes.sense_res.segments)
    bridge = dataclasses.replace(sizes.sense_cap, w=cap or sizes.sense_cap.w, l=cap or sizes.sense_cap.l)
    return dataclasses.replace(sizes, sense_res=line, sense_cap=bridge)


def draw(folder, sizes):
    """Runs layout/fc_ota_sense.tcl on the sizes in a copy of layout/; Magic's result and log."""
    magic = need("magic")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / "sky130A").is_dir():
        pytest.fail("PDK_ROOT is not set to a folder holding sky130A")
    shutil.copytree(ROOT / "layout", folder / "layout")
    design = folder / "build" / "fc_ota" / "design.tcl"
    design.parent.mkdir(parents=True)
    if sizes is not None:
        design.write_text(design_tcl(sizes, "tests/test_sense.py"))
    run = folder / "run"
    run.mkdir()
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(folder / "layout" / "fc_ota_sense.tcl")],
                          cwd=run, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    return done, run / "fc_ota_sense.gds", run / "flat" / "fc_ota_sense.ext"


def drawn(folder, sizes):
    done, gds, ext = draw(folder, sizes)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert gds.is_file() and ext.is_file(), "Magic wrote no GDS or extraction"
    return gds, read_ext(ext)


def schematic_resistance(sizes, output):
    device = read_subckts(render_jinja("fc_ota_sense", sizes))["fc_ota_sense"].devices[LINES[output]]
    return kit.xhigh_po_resistance(device.params["l"], device.params["w"])


def line_resistance(extraction, output):
    chain, _ = series_chain(extraction, output, "VCMS", RESISTOR)
    return len(chain), sum(kit.xhigh_po_resistance(l, w) for w, l in (size_um(extraction, device) for device in chain))


# The sizer's line of 1000 um in 20 segments with 20 um capacitors, and the hand sizes' 3500 um in 70
CASES = {"sized": dict(l=1000.0, segments=20, cap=20.0), "hand": {}}


@pytest.fixture(scope="module", params=sorted(CASES))
def case(request, tmp_path_factory):
    sizes = sizes_with(**CASES[request.param])
    gds, extraction = drawn(tmp_path_factory.mktemp(f"sense_{request.param}"), sizes)
    return sizes, gds, extraction


# Drawn geometry

def test_segments_are_drawn_at_the_tight_pitch(case, python_exe):
    sizes, gds, extraction = case
    count = 2 * sizes.sense_res.segments + 2
    assert len(columns_um(extraction, RESISTOR)) == count
    assert off_pitch(extraction, RESISTOR, PITCH, PITCH_TOLERANCE) == []

    probe = subprocess.run([python_exe, "-c", GDS_PROBE, str(gds)], capture_output=True, text=True, timeout=120)
    assert probe.returncode == 0, probe.stderr
    poly = json.loads(probe.stdout)["poly"]
    assert len(poly) == count
    assert all(abs(right - left - PITCH) < PITCH_TOLERANCE for left, right in zip(poly, poly[1:])), poly


@pytest.mark.parametrize("shift, found", [(-0.0006, True), (0.0006, True), (0.0004, False)])
def test_a_moved_segment_is_off_pitch(case, tmp_path, shift, found):
    _, _, extraction = case
    device = sorted((device for device in extraction.devices if device.model == RESISTOR), key=lambda device: device.box[0])[5]
    x, y = (round(value / extraction.unit_um) for value in device.box[:2])
    # a fraction of the file's unit, to land either side of the tolerance
    moved = shift / extraction.unit_um
    text = extraction.path.read_text()
    line = first_line(text, f"device rsubckt {RESISTOR} {x} {y} ")
    words = line.split(" ")
    words[3], words[5] = f"{x + moved:g}", f"{x + 1 + moved:g}"
    path = tmp_path / "fc_ota_sense.ext"
    path.write_text(text.replace(line, " ".join(words)))
    errors = off_pitch(read_ext(path), RESISTOR, PITCH, PITCH_TOLERANCE)
    if found:
        # the moved segment's steps to both neighbours
        assert [round(step, 4) for _, step in errors] == [round(PITCH + shift, 4), round(PITCH - shift, 4)]
    else:
        assert errors == []


def test_dummies_at_both_ends_on_vss(case):
    _, _, extraction = case
    segments = sorted((device for device in extraction.devices if device.model == RESISTOR), key=lambda device: device.box[0])
    tied = [device for device in segments if {net for net, _ in device.terminals} == {"VSS"}]
    assert tied == [segments[0], segments[-1]]
    assert all(device.substrate == "VSS" for device in segments)


def test_capacitors_have_their_top_plate_on_vcms(case):
    sizes, _, extraction = case
    capacitors = [device for device in extraction.devices if device.model == CAPACITOR]
    assert sorted(device.terminals[0][0] for device in capacitors) == ["OUTN", "OUTP"]
    assert {device.body for device in capacitors} == {"VCMS"}
    width = sizes.sense_cap.w / extraction.unit_um
    assert all(device.params == pytest.approx({"w": width, "l": width}) for device in capacitors)


def test_pins_in_order_at_the_cell_edge(case, python_exe):
    _, gds, extraction = case
    assert extraction.ports == {"OUTP": 1, "OUTN": 2, "VCMS": 3, "VSS": 4}
    probe = subprocess.run([python_exe, "-c", GDS_PROBE, str(gds)], capture_output=True, text=True, timeout=120)
    left, bottom, right, top = json.loads(probe.stdout)["box"]
    # OUTP on the left edge, OUTN on the right, VCMS at the bottom and VSS at the top
    assert left == -right
    text = extraction.path.read_text()
    edges = {}
    for line in text.splitlines():
        if line.startswith("port "):
            name, _, *corners = line.split()[1:7]
            edges[name.strip('"')] = [int(value) * extraction.unit_um for value in corners]
    assert edges["OUTP"][0] == pytest.approx(left, abs=1e-3)
    assert edges["OUTN"][2] == pytest.approx(right, abs=1e-3)
    assert edges["VCMS"][1] == pytest.approx(bottom, abs=1e-3)
    assert edges["VSS"][3] == pytest.approx(top, abs=1e-3)


# Resistance

@pytest.mark.parametrize("output", sorted(LINES))
def test_drawn_line_matches_the_schematic_at_tt(case, output):
    sizes, _, extraction = case
    count, resistance = line_resistance(extraction, output)
    assert count == sizes.sense_res.segments
    schematic = schematic_resistance(sizes, output)
    error = resistance / schematic - 1
    assert abs(error) < 0.01, f"{output}: drawn {resistance / 1e6:.4f} MOhm, schematic {schematic / 1e6:.4f} MOhm"


@pytest.mark.parametrize("stretch, passes", [(1.012, False), (1.008, True)])
def test_resistance_error_resolves_one_percent(tmp_path, stretch, passes):
    # 200 um in 4 segments, drawn longer than the schematic by the stretch; the heads and the
    # segments' own shortening take about 0.05 % off it
    sizes = sizes_with(l=200.0, segments=4)
    _, extraction = drawn(tmp_path, sizes_with(l=200.0 * stretch, segments=4))
    _, resistance = line_resistance(extraction, "OUTP")
    error = resistance / schematic_resistance(sizes, "OUTP") - 1
    assert error == pytest.approx(stretch - 1, abs=0.001)
    assert (abs(error) < 0.01) == passes


# Wiring capacitance of the mirrored nets

def mirrored_pairs(extraction):
    """OUTP and OUTN, the joints next to the outputs, the joints next to VCMS."""
    _, joints_a = series_chain(extraction, "OUTP", "VCMS", RESISTOR)
    _, joints_b = series_chain(extraction, "OUTN", "VCMS", RESISTOR)
    return [("OUTP", "OUTN"), (joints_a[0], joints_b[0]), (joints_a[-1], joints_b[-1])], joints_a, joints_b


def test_mirrored_nets_have_equal_wiring_capacitance(case):
    sizes, _, extraction = case
    pairs, joints_a, joints_b = mirrored_pairs(extraction)
    rows = mirrored(extraction, pairs)
    lines = [sum(net_capacitance(extraction, joint).total for joint in joints) for joints in (joints_a, joints_b)]
    report = "\n".join([f"{first} {one * 1e15:.3f} fF, {second} {two * 1e15:.3f} fF, {difference:.2%} apart"
                        for first, second, one, two, difference in rows]
                       + [f"joints of line A {lines[0] * 1e15:.3f} fF, of line B {lines[1] * 1e15:.3f} fF"])
    assert rows[0][4] < 0.01, report
    # the pair of joints on the axis is the one that can't be mirrored
    assert abs(lines[0] - lines[1]) / max(lines) < 0.01, report


@pytest.mark.parametrize("net", ["OUTP", "OUTN"])
@pytest.mark.parametrize("added, found", [(0.011, True), (0.009, False)])
def test_unequal_outputs_are_found_either_way(case, tmp_path, net, added, found):
    # The other output gains capacitance to the substrate, in parts of the outputs' own total
    _, _, extraction = case
    total = net_capacitance(extraction, net).total
    text = extraction.path.read_text()
    edited = tmp_path / "fc_ota_sense.ext"
    extra = added / (1 - added) * total / extraction.capacitance_f
    edited.write_text(text + f'cap "{net}" "VSS" {extra:.6f}\n')
    worst = mirrored(read_ext(edited), [("OUTP", "OUTN")])[0]
    assert worst[4] == pytest.approx(added, abs=2e-4)
    assert (worst[2] > worst[3]) == (net == "OUTP")
    assert (worst[4] > 0.01) == found


# Bad input

def first_line(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


@pytest.mark.parametrize("change, message", [
    ("missing", "extraction file not found"),
    ("device_cut", "too few fields for a device line"),
    ("terminals_cut", "terminals of sky130_fd_pr__res_xhigh_po_0p35 are garbled"),
    ("capacitance", "is not a number"),
    ("keyword", "unknown keyword 'devise'"),
    ("kit", "technology 'nokit' is not sky130A"),
    ("hierarchy", "the file must be flattened"),
    ("quotes", "unbalanced quotes"),
])
def test_garbled_extraction_is_refused(case, tmp_path, change, message):
    _, _, extraction = case
    text = extraction.path.read_text()
    device = first_line(text, f"device rsubckt {RESISTOR}")
    edited = {
        "device_cut": lambda: text.replace(device, " ".join(device.split()[:8])),
        "terminals_cut": lambda: text.replace(device, device.rsplit(" ", 1)[0]),
        "capacitance": lambda: text.replace(first_line(text, "cap "), first_line(text, "cap ") + "x"),
        "keyword": lambda: text.replace("device rsubckt", "devise rsubckt", 1),
        "kit": lambda: text.replace("tech sky130A", "tech nokit", 1),
        "hierarchy": lambda: text + "use sky130_fd_pr__cap_mim_m3_1 c1 1 0 0 0 1 0\n",
        "quotes": lambda: text.replace(device, device.replace('"VSS"', '"VSS', 1)),
    }
    path = tmp_path / "fc_ota_sense.ext"
    if change != "missing":
        path.write_text(edited[change]())
    with pytest.raises(FlowError, match=message):
        read_ext(path)


def test_broken_line_is_refused(case, tmp_path):
    _, _, extraction = case
    chain, _ = series_chain(extraction, "OUTP", "VCMS", RESISTOR)
    x, y = (round(value / extraction.unit_um) for value in chain[1].box[:2])
    text = extraction.path.read_text()
    path = tmp_path / "fc_ota_sense.ext"
    path.write_text("\n".join(line for line in text.splitlines()
                              if not line.startswith(f"device rsubckt {RESISTOR} {x} {y} ")) + "\n")
    with pytest.raises(FlowError, match="the chain from OUTP meets 0 further"):
        series_chain(read_ext(path), "OUTP", "VCMS", RESISTOR)
    with pytest.raises(FlowError, match="no net NOWHERE"):
        net_capacitance(extraction, "NOWHERE")


@pytest.mark.parametrize("sizes, message", [
    (sizes_with(l=1050.0, segments=21), "each line needs an even number of segments, not 21"),
    (None, "design.tcl"),
])
def test_layout_script_stops_on_bad_sizes(tmp_path, sizes, message):
    done, gds, ext = draw(tmp_path, sizes)
    assert done.returncode == 1
    assert message in done.stderr
    assert not gds.exists() and not ext.exists()
