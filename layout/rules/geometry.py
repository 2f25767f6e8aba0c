"""Reading the GDS with KLayout: gates, resistor bodies and tap rings with their net labels."""

import os
import sys

from common import InputError, format_point

# SKY130 GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
NSDM = (93, 44)
PSDM = (94, 20)
RPM = (86, 20)
URPM = (79, 20)

# Resistor bodies as the kit's KLayout LVS deck finds them (poly_res_2k):
# poly under the poly.res marker and p+ implant, with the kind's own implant
# and without the other's
RESISTOR_BODIES = {"xhigh_po": {"with": [POLY_RES, PSDM, URPM], "without": [RPM]}}

CONDUCTORS = [
    ("poly", (66, 20)),
    ("licon", (66, 44)),
    ("li", (67, 20)),
    ("mcon", (67, 44)),
    ("met1", (68, 20)),
    ("via", (68, 44)),
    ("met2", (69, 20)),
    ("via2", (69, 44)),
    ("met3", (70, 20)),
    ("via3", (70, 44)),
    ("met4", (71, 20)),
    ("via4", (71, 44)),
    ("met5", (72, 20)),
]

VIAS = [
    ("poly", "licon"),
    ("licon", "li"),
    ("li", "mcon"),
    ("mcon", "met1"),
    ("met1", "via"),
    ("via", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
    ("met3", "via3"),
    ("via3", "met4"),
    ("met4", "via4"),
    ("via4", "met5"),
]

# MIM top plates and the cuts that land on them, which must not join the
# plate's metal below
PLATES = [("capm", (89, 44), "via3", "met3"), ("cap2m", (97, 44), "via4", "met4")]

# Magic writes plain labels on datatype 5 and port labels on 16, and
# other writers put text on the drawing datatype, so all three are read.
LABEL_LAYERS = {
    "poly": [(66, 5), (66, 16), (66, 20)],
    "li": [(67, 5), (67, 16), (67, 20)],
    "met1": [(68, 5), (68, 16), (68, 20)],
    "met2": [(69, 5), (69, 16), (69, 20)],
    "met3": [(70, 5), (70, 16), (70, 20)],
    "met4": [(71, 5), (71, 16), (71, 20)],
    "met5": [(72, 5), (72, 16), (72, 20)],
}
TAP_LABEL_LAYERS = [(65, 5), (65, 16), (65, 44)]


def import_klayout():
    try:
        import klayout.db as db
    except ImportError:
        raise InputError(sys.executable, "this Python has no klayout module (set PYTHON_EXE to one that has)")
    return db


def polygon_centroid(points):
    area2 = 0
    cx = cy = 0
    count = len(points)
    for index in range(count):
        x0, y0 = points[index].x, points[index].y
        x1, y1 = points[(index + 1) % count].x, points[(index + 1) % count].y
        cross = x0 * y1 - x1 * y0
        area2 += cross
        cx += (x0 + x1) * cross
        cy += (y0 + y1) * cross
    return area2, cx, cy


def centroid_and_area(polygon):
    area2, cx, cy = polygon_centroid(list(polygon.each_point_hull()))
    sign = 1 if area2 > 0 else -1
    area2, cx, cy = abs(area2), sign * cx, sign * cy
    for hole in range(polygon.holes()):
        hole_area2, hole_cx, hole_cy = polygon_centroid(list(polygon.each_point_hole(hole)))
        hole_sign = 1 if hole_area2 > 0 else -1
        area2 -= abs(hole_area2)
        cx -= hole_sign * hole_cx
        cy -= hole_sign * hole_cy
    return cx / (3 * area2), cy / (3 * area2), area2 / 2


def containing(polygons, point):
    return [polygon for polygon in polygons if polygon.bbox().contains(point) and polygon.inside(point)]


class Layout:
    def __init__(self, path, cell_name):
        self.path = path
        self.db = db = import_klayout()
        if not os.path.isfile(path):
            raise InputError(path, "GDS file not found")
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise InputError(path, f"cannot read GDS: {error}")
        top = layout.cell(cell_name)
        if top is None:
            raise InputError(path, f"no cell {cell_name!r} in the GDS")
        self.layout = layout
        self.dbu = layout.dbu

        # Only the top cell's own labels name nets, so labels in subcells
        # are dropped before flattening.
        label_layers = [spec for specs in LABEL_LAYERS.values() for spec in specs] + TAP_LABEL_LAYERS
        for child in top.called_cells():
            cell = layout.cell(child)
            for spec in label_layers:
                index = layout.find_layer(*spec)
                if index is None:
                    continue
                texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
                for shape in texts:
                    cell.shapes(index).erase(shape)
        top.flatten(-1, True)
        self.top = top

        self.diff = self.region(DIFF)
        self.poly = self.region(POLY)
        self.nwell = self.region(NWELL)
        self.gates = list((self.poly & self.diff).each())
        self.diff_polygons = list(self.diff.each_merged())
        self.well_polygons = list(self.nwell.each_merged())
        self.poly_polygons = list(self.poly.each_merged())
        self.bodies = {kind: self.resistor_bodies(recipe) for kind, recipe in RESISTOR_BODIES.items()}
        self.rings = self.extract_rings()

    def region(self, spec):
        index = self.layout.layer(*spec)
        return self.db.Region(self.top.begin_shapes_rec(index))

    def resistor_bodies(self, recipe):
        body = self.poly.dup()
        for spec in recipe["with"]:
            body &= self.region(spec)
        for spec in recipe["without"]:
            body -= self.region(spec)
        return list(body.each_merged())

    def extract_rings(self):
        db = self.db
        layout = self.layout
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.top, []))
        tap = l2n.make_layer(layout.layer(*TAP), "tap")
        nsdm = l2n.make_layer(layout.layer(*NSDM), "nsdm")
        psdm = l2n.make_layer(layout.layer(*PSDM), "psdm")
        taps = {"n": tap & nsdm, "p": tap & psdm}
        l2n.register(taps["n"], "ntap")
        l2n.register(taps["p"], "ptap")

        conductors = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in CONDUCTORS}

        # A resistor body must not join its two ends
        conductors["poly"] = conductors["poly"] - l2n.make_layer(layout.layer(*POLY_RES), "poly_res")
        l2n.register(conductors["poly"], "poly_wire")

        vias = list(VIAS)
        for plate, spec, cut, below in PLATES:
            plate_layer = l2n.make_layer(layout.layer(*spec), plate)
            above = next(upper for lower, upper in VIAS if lower == cut)
            on_plate, off_plate = f"{cut}_on_{plate}", f"{cut}_off_{plate}"
            conductors[plate] = plate_layer
            conductors[on_plate] = conductors[cut] & plate_layer
            conductors[off_plate] = conductors.pop(cut) - plate_layer
            l2n.register(conductors[on_plate], on_plate)
            l2n.register(conductors[off_plate], off_plate)
            vias.remove((below, cut))
            vias.remove((cut, above))
            vias += [(below, off_plate), (off_plate, above), (plate, on_plate), (on_plate, above)]

        for region in list(conductors.values()) + list(taps.values()):
            l2n.connect(region)
        for lower, upper in vias:
            l2n.connect(conductors[lower], conductors[upper])
        for region in taps.values():
            l2n.connect(region, conductors["licon"])

        l2n.extract_netlist()
        circuit = l2n.netlist().circuit_by_name(self.top.name)
        if circuit is None:
            return []

        # KLayout names a net after one of its labels only, so every label is
        # probed to catch a ring that carries two net names.
        probes = [(conductors[name], spec) for name, specs in LABEL_LAYERS.items() for spec in specs]
        probes += [(region, spec) for region in taps.values() for spec in TAP_LABEL_LAYERS]
        labels = {}
        for region, spec in probes:
            index = layout.find_layer(*spec)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if not shape.is_text():
                    continue
                net = l2n.probe_net(region, db.Point(shape.text.x, shape.text.y))
                if net is not None:
                    labels.setdefault(net.cluster_id, set()).add(shape.text.string)

        rings = []
        for net in circuit.each_net():
            for kind, region in taps.items():
                shapes = l2n.shapes_of_net(net, region, True)
                for polygon in shapes.merged().each():
                    holes = [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]
                    rings.append({"tap": kind, "labels": labels.get(net.cluster_id, set()), "polygon": polygon,
                                  "region": db.Region(polygon), "holes": holes})
        return rings

    def point(self, ext, x, y):
        scale = ext["um_per_unit"] / self.dbu
        return self.db.Point(round(x * scale), round(y * scale))

    def device_point(self, ext, device):
        x0, y0, x1, y1 = device["box"]
        return self.point(ext, (x0 + x1) / 2, (y0 + y1) / 2)

    def mismatch(self, ext, device, center, what):
        where = format_point(center.x * self.dbu, center.y * self.dbu)
        return InputError(ext["path"], f"line {device['line']}: no single {what} of the GDS lies at the device position "
                          f"{where}, so the GDS and the extraction do not describe the same layout")

    def locate(self, ext, device):
        center = self.device_point(ext, device)
        found = containing(self.gates, center)
        if len(found) != 1:
            raise self.mismatch(ext, device, center, "gate")
        gate = found[0]
        cx, cy, area = centroid_and_area(gate)
        diffusion = next(iter(containing(self.diff_polygons, center)), gate)
        well = next(iter(containing(self.well_polygons, center)), None)
        box = gate.bbox()
        return {
            "x": cx * self.dbu,
            "y": cy * self.dbu,
            "area": area * self.dbu * self.dbu,
            "xmin": box.left * self.dbu,
            "xmax": box.right * self.dbu,
            "ymin": box.bottom * self.dbu,
            "ymax": box.top * self.dbu,
            "diffusion": diffusion,
            "well": well,
        }

    def locate_resistor(self, ext, device):
        """The body under a resistor of the extraction, and the poly segment (body and heads) that holds it."""
        center = self.device_point(ext, device)
        found = containing(self.bodies[device["resistor"]], center)
        if len(found) != 1:
            raise self.mismatch(ext, device, center, f"{device['resistor']} resistor body")
        body = found[0]
        segments = [polygon for polygon in self.poly_polygons if body.bbox().inside(polygon.bbox())
                    and (self.db.Region(body) - self.db.Region(polygon)).is_empty()]
        cx, cy, _ = centroid_and_area(body)
        return {"x": cx * self.dbu, "y": cy * self.dbu, "body": body, "segment": segments[0] if segments else body}

    def enclosing(self, shape, tap):
        """Rings of one tap type whose hole holds the whole shape, open rings around it, and rings it overlaps."""
        target = self.db.Region(shape)
        closed, open_rings, crossing = [], [], []
        for ring in self.rings:
            if ring["tap"] != tap or not shape.bbox().overlaps(ring["polygon"].bbox()):
                continue
            if not (target & ring["region"]).is_empty():
                crossing.append(ring)
            elif not shape.bbox().inside(ring["polygon"].bbox()):
                continue
            elif any((target - hole).is_empty() for hole in ring["holes"]):
                closed.append(ring)
            else:
                open_rings.append(ring)
        return closed, open_rings, crossing
