"""The sizer's footprints against the kit generator's device boxes and the drawn cells."""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import FlowError
from .footprint import CORE_GROUPS, cell_areas, device_box
from .netlist import _num

SCRIPT = Path("layout") / "footprints.tcl"
TOLERANCE = 0.01


def devices(sizes):
    """One (group, kind, w, l, nf) for every device size of the design."""
    rows = [(name, kind, getattr(sizes, name)) for name, (kind, _) in CORE_GROUPS.items()]
    rows.append(("pair", "pfet", sizes.pair))
    dac = sizes.dac
    found = [(name, kind, group.w, group.l, group.nf) for name, kind, group in rows]
    found += [("dac_unit", "pfet", dac.unit_w, dac.unit_l, 1), ("dac_feed", "nfet", dac.bias_w, dac.bias_l, 1),
              ("dac_switch", "pfet", dac.switch_w, dac.switch_l, 1), ("dac_inverter_n", "nfet", dac.switch_w, dac.switch_l, 1)]
    return found


def generator_boxes(sizes, root="."):
    """{group: (width, height)} of each device drawn alone by the kit's Magic generator."""
    if not shutil.which("magic"):
        raise FlowError("magic is not on the PATH")
    pdk = os.environ.get("PDK_ROOT")
    rcfile = Path(pdk or "") / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not pdk or not rcfile.is_file():
        raise FlowError("PDK_ROOT does not name a folder with sky130A's Magic setup")
    listed = devices(sizes)
    with tempfile.TemporaryDirectory(prefix="albsizer-footprints-") as folder:
        path = Path(folder) / "devices.txt"
        path.write_text("".join(f"{name} sky130_fd_pr__{kind}_g5v0d10v5 {_num(w)} {_num(l)} {nf}\n"
                                for name, kind, w, l, nf in listed))
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str((Path(root) / SCRIPT).resolve())],
                              cwd=folder, env={**os.environ, "FOOTPRINT_DEVICES": str(path)}, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=600)
    if done.returncode:
        raise FlowError(f"magic failed on the footprints (exit {done.returncode}): {done.stderr.strip()[-300:]}")
    boxes = {}
    for line in done.stdout.splitlines():
        parts = line.split()
        if parts[:1] == ["box"]:
            if len(parts) != 6:
                raise FlowError(f"magic printed a box line that can't be read: {line!r}")
            x1, y1, x2, y2 = map(float, parts[2:])
            boxes[parts[1]] = (x2 - x1, y2 - y1)
    missing = [name for name, *_ in listed if name not in boxes]
    if missing:
        raise FlowError(f"magic gave no box of {', '.join(missing)}")
    return {name: (boxes[name], device_box(kind, w, l, nf)) for name, kind, w, l, nf in listed}


def drawn_area(gds, cell, python=None):
    """Area (um2) of a drawn cell's bounding box, read with the klayout module of PYTHON_EXE."""
    gds = Path(gds)
    if not gds.is_file():
        raise FlowError(f"{gds}: no such GDS")
    python = python or os.environ.get("PYTHON_EXE", "python3")
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.read(sys.argv[1])\n"
              "cell = layout.cell(sys.argv[2])\n"
              "print(cell.dbbox().width() * cell.dbbox().height() if cell else 'none')\n")
    done = subprocess.run([python, "-c", script, str(gds), cell], capture_output=True, text=True, timeout=120)
    value = done.stdout.strip()
    if done.returncode or value in ("", "none"):
        raise FlowError(f"{gds}: no cell {cell} read ({done.stderr.strip()[-200:] or value})")
    return float(value)


def report(sizes, gds_folder="build/fc_ota/gds", cells=("fc_ota_pair", "fc_ota_sense", "fc_ota_dac"), root="."):
    boxes = generator_boxes(sizes, root)
    lines = ["| Device | Generator box (um) | Footprint model (um) | Difference |", "|---|---|---|---|"]
    worst = 0.0
    for name, ((gx, gy), (mx, my)) in boxes.items():
        difference = mx * my / (gx * gy) - 1
        worst = max(worst, abs(difference))
        lines.append(f"| {name} | {gx:.3f} x {gy:.3f} | {mx:.3f} x {my:.3f} | {difference:+.2%} |")
    estimates = cell_areas(sizes)
    lines += ["", "| Cell | Estimate (um2) | Drawn box (um2) | Ratio |", "|---|---|---|---|"]
    for cell in cells:
        drawn = drawn_area(Path(gds_folder) / f"{cell}.gds", cell)
        lines.append(f"| {cell} | {estimates[cell]:.0f} | {drawn:.0f} | {estimates[cell] / drawn:.3f} |")
    return "\n".join(lines) + "\n", worst
