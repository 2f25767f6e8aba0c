"""Draw a layout-rule test case (GDS and flat Magic-style .ext) from a JSON spec. Runs under a Python with klayout."""

import json
import sys
from pathlib import Path

import klayout.db as db

UNIT = 0.005  # um per .ext unit, as Magic writes sky130A
HEADER = [
    "# written by tests/cases/layout_rule/make_case.py",
    "timestamp 0",
    "version 8.3",
    "tech sky130A",
    "style ngspice()",
    "scale 1000 1 500000",
]
MODELS = {"pmos": "sky130_fd_pr__pfet_g5v0d10v5", "nmos": "sky130_fd_pr__nfet_g5v0d10v5"}
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
HEAD = 0.5


def units(value):
    return round(value / UNIT)


class Drawing:
    def __init__(self, cell_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell_name)

    def box(self, spec, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))

    def text(self, spec, name, x, y):
        self.cell.shapes(self.layout.layer(*spec)).insert(db.DText(name, x, y))

    def device(self, device):
        x, y, w, l = device["x"], device["y"], device["w"], device["l"]
        self.box((65, 20), x - 0.5, y, x + l + 0.5, y + w)
        self.box((66, 20), x, y - 0.3, x + l, y + w + 0.3)
        self.box((94, 20) if device["type"] == "pmos" else (93, 44), x - 0.625, y - 0.125, x + l + 0.625, y + w + 0.125)
        self.box((75, 20), x - 1.0, y - 0.5, x + l + 1.0, y + w + 0.5)

    def resistor(self, resistor):
        """A vertical xhigh_po segment: body from y to y + l, heads of poly beyond it."""
        x, y, w, l = resistor["x"], resistor["y"], resistor["w"], resistor["l"]
        self.box((66, 20), x, y - HEAD, x + w, y + l + HEAD)
        self.box((66, 13), x, y, x + w, y + l)
        self.box((94, 20), x - 0.11, y - HEAD - 0.11, x + w + 0.11, y + l + HEAD + 0.11)
        self.box((79, 20), x - 0.2, y - HEAD - 0.2, x + w + 0.2, y + l + HEAD + 0.2)
        self.box((95, 20), x - 0.095, y - HEAD - 0.095, x + w + 0.095, y + l + HEAD + 0.095)
        for head in (y - HEAD + 0.1, y + l + 0.1):
            self.box((66, 44), x + w / 2 - 0.095, head, x + w / 2 + 0.095, head + 0.3)

    def capacitor(self, capacitor):
        x, y, w, l = capacitor["x"], capacitor["y"], capacitor["w"], capacitor["l"]
        self.box((70, 20), x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
        self.box((89, 44), x, y, x + w, y + l)

    def ring(self, ring):
        x0, y0, x1, y1 = ring["box"]
        width = ring.get("width", 0.5)
        implant = (93, 44) if ring["tap"] == "n" else (94, 20)
        bars = [
            (x0, y0, x1, y0 + width),
            (x0, y1 - width, x1, y1),
            (x0, y0, x0 + width, y1),
            (x1 - width, y0, x1, y1),
        ]
        middle = (y0 + y1) / 2
        for bar in bars:
            self.box((67, 20), *bar)
        if ring.get("gap"):
            # Cut the left bar's tap and implant, keep the li so the ring stays on one net
            bars[2:3] = [(x0, y0, x0 + width, middle - 0.3), (x0, middle + 0.3, x0 + width, y1)]
        for bar in bars:
            self.box((65, 44), *bar)
            self.box(implant, bar[0] - 0.125, bar[1] - 0.125, bar[2] + 0.125, bar[3] + 0.125)
            cx, cy = (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2
            self.box((66, 44), cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        self.text((67, 5), ring["net"], (x0 + x1) / 2, y1 - width / 2)


def ext_line(device):
    x, y = units(device["x"]), units(device["y"])
    w, l = units(device["w"]), units(device["l"])
    return (f'device msubckt {MODELS[device["type"]]} {x} {y} {x + 1} {y + 1} l={l} w={w} '
            f'"{device["bulk"]}" "{device["gate"]}" {2 * l} 0 "{device["source"]}" {w} 0 "{device["drain"]}" {w} 0')


def resistor_line(index, resistor):
    x, y = units(resistor["x"]), units(resistor["y"])
    return (f'device rsubckt {RESISTOR} {x} {y} {x + 1} {y + 1} l={units(resistor["l"])} '
            f'"{resistor["bulk"]}" "r{index}_body" 0 0 "{resistor["a"]}" 70 0 "{resistor["b"]}" 70 0')


def capacitor_line(capacitor):
    x, y = units(capacitor["x"]), units(capacitor["y"])
    return (f'device csubckt {CAPACITOR} {x} {y} {x + 1} {y + 1} w={units(capacitor["w"])} l={units(capacitor["l"])} '
            f'"None" "{capacitor["top"]}" 0 0 "{capacitor["bottom"]}" 0 0')


def main():
    spec = json.loads(Path(sys.argv[1]).read_text())
    folder = Path(sys.argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    cell = spec.get("cell", "fc_ota_pair")

    drawing = Drawing(cell)
    for well in spec.get("wells", []):
        drawing.box((64, 20), *well)
    for ring in spec.get("rings", []):
        drawing.ring(ring)
    for device in spec.get("devices", []):
        drawing.device(device)
    for resistor in spec.get("resistors", []):
        drawing.resistor(resistor)
    for capacitor in spec.get("capacitors", []):
        drawing.capacitor(capacitor)
    for label in spec.get("labels", []):
        drawing.text((67, 5), label["net"], *label["at"])
    drawing.layout.write(str(folder / f"{cell}.gds"))

    lines = HEADER + [ext_line(device) for device in spec.get("devices", [])]
    lines += [resistor_line(index, resistor) for index, resistor in enumerate(spec.get("resistors", []))]
    lines += [capacitor_line(capacitor) for capacitor in spec.get("capacitors", [])]
    (folder / f"{cell}.ext").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
