#!/usr/bin/env python3
"""Project layout rule: tap rings, matched-pair centroids and row-end dummies."""

import argparse
import os
import sys
import tempfile
import tomllib

PASS_LINE = "LAYOUT RULE PASS"
FAIL_LINE = "LAYOUT RULE FAIL"

# SKY130 GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)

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

# Magic .ext keywords and the least number of tokens on their lines
EXT_KEYWORDS = {
    "abstract": 1, "adjust": 4, "attr": 8, "cap": 4, "connect": 7, "device": 11,
    "distance": 4, "equiv": 3, "fet": 12, "killnode": 2, "merge": 3, "node": 7,
    "parameters": 3, "port": 8, "primitive": 1, "resist": 4, "resistclasses": 1,
    "rnode": 5, "scale": 4, "subcap": 3, "substrate": 3, "tech": 2,
    "timestamp": 2, "use": 9, "version": 2, "style": 2,
}
MOS_CLASSES = {"mosfet", "asymmetric"}
SUBCKT_CLASSES = {"subckt", "msubckt", "rsubckt", "csubckt", "dsubckt"}

EPSILON = 1e-9


class InputError(Exception):
    def __init__(self, path, message):
        super().__init__(f"{path}: {message}")


# Config

def load_config(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise InputError(path, "config file not found")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(path, f"cannot read config: {error}")

    def fail(message):
        raise InputError(path, f"bad config: {message}")

    def check_keys(table, allowed, where):
        if not isinstance(table, dict):
            fail(f"{where} must be a table")
        unknown = sorted(set(table) - allowed)
        if unknown:
            fail(f"unknown key {unknown[0]!r} in {where}")

    def text(table, key, where, default=None):
        value = table.get(key, default)
        if not isinstance(value, str) or not value:
            fail(f"{where}.{key} must be a non-empty string")
        return value

    def names(table, key, where, required=True):
        if key not in table and not required:
            return None
        value = table.get(key)
        if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
            fail(f"{where}.{key} must be a list of net names")
        return value

    check_keys(data, {"cell", "substrate", "supplies", "pair", "group"}, "config")
    config = {
        "cell": text(data, "cell", "config"),
        "substrate": text(data, "substrate", "config"),
        "supplies": names(data, "supplies", "config"),
        "pairs": [],
        "groups": [],
    }
    if config["substrate"] not in config["supplies"]:
        fail("the substrate net must be one of the supplies")

    pairs = data.get("pair")
    if not isinstance(pairs, list) or not pairs:
        fail("at least one [[pair]] table is required")
    for index, table in enumerate(pairs):
        where = f"pair[{index}]"
        check_keys(table, {"name", "gates", "dummy", "tolerance"}, where)
        gates = names(table, "gates", where)
        if len(gates) != 2 or gates[0] == gates[1]:
            fail(f"{where}.gates must name two different nets")
        tolerance = table.get("tolerance")
        if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not tolerance > 0:
            fail(f"{where}.tolerance must be a positive number of um")
        config["pairs"].append({
            "name": text(table, "name", where, default="/".join(gates)),
            "gates": gates,
            "dummy": text(table, "dummy", where),
            "tolerance": float(tolerance),
        })

    groups = data.get("group")
    if not isinstance(groups, list) or not groups:
        fail("at least one [[group]] table is required")
    for index, table in enumerate(groups):
        where = f"group[{index}]"
        check_keys(table, {"name", "type", "gates", "bulk", "rings"}, where)
        kind = text(table, "type", where)
        if kind not in ("pmos", "nmos"):
            fail(f"{where}.type must be pmos or nmos")
        rings = table.get("rings")
        if not isinstance(rings, list) or not rings:
            fail(f"{where}.rings must list at least one ring")
        parsed = []
        for ring_index, ring in enumerate(rings):
            ring_where = f"{where}.rings[{ring_index}]"
            check_keys(ring, {"tap", "net"}, ring_where)
            tap = text(ring, "tap", ring_where)
            if tap not in ("n", "p"):
                fail(f"{ring_where}.tap must be n or p")
            parsed.append({"tap": tap, "net": text(ring, "net", ring_where)})
        config["groups"].append({
            "name": text(table, "name", where, default=kind),
            "type": kind,
            "gates": names(table, "gates", where, required=False),
            "bulk": names(table, "bulk", where, required=False),
            "rings": parsed,
        })
    return config


# Magic extraction

def split_ext_line(line):
    """Split one .ext line as Magic's efReadLine does (quotes group, backslash escapes)."""
    tokens = []
    index = 0
    while index < len(line):
        while index < len(line) and line[index].isspace():
            index += 1
        if index >= len(line):
            break
        token = []
        quoted = False
        while index < len(line):
            char = line[index]
            if quoted and char == '"':
                quoted = False
                index += 1
                continue
            if not quoted:
                if char.isspace():
                    break
                if char == '"':
                    quoted = True
                    index += 1
                    continue
            if char == "\\":
                index += 1
                if index >= len(line):
                    break
                char = line[index]
            token.append(char)
            index += 1
        if quoted:
            return None
        tokens.append("".join(token))
    return tokens


def ext_records(path):
    try:
        with open(path, encoding="utf-8") as handle:
            raw_lines = handle.read().splitlines()
    except FileNotFoundError:
        raise InputError(path, "extraction file not found")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, f"cannot read extraction: {error}")

    pending = ""
    start = 0
    for number, raw in enumerate(raw_lines, 1):
        if not pending:
            start = number
        if raw.endswith("\\"):
            pending += raw[:-1]
            continue
        line = pending + raw
        pending = ""
        if not line.strip() or line.startswith("#"):
            continue
        tokens = split_ext_line(line)
        if tokens is None:
            raise InputError(path, f"line {start}: unterminated quote")
        yield start, tokens
    if pending:
        raise InputError(path, f"line {start}: continuation at end of file")


def to_int(path, number, token, what):
    try:
        return int(token)
    except ValueError:
        raise InputError(path, f"line {number}: {what} {token!r} is not an integer")


def parse_terminals(path, number, tokens):
    if len(tokens) % 3:
        raise InputError(path, f"line {number}: incomplete terminal list")
    terminals = []
    for index in range(0, len(tokens), 3):
        to_int(path, number, tokens[index + 1], "terminal length")
        terminals.append(tokens[index])
    return terminals


def parse_device(path, number, tokens):
    if tokens[0] == "fet":
        device_class, model = "fet", tokens[1]
        coordinates, rest = tokens[2:6], tokens[6:]
    else:
        device_class, model = tokens[1], tokens[2]
        coordinates, rest = tokens[3:7], tokens[7:]
    x0, y0, x1, y1 = (to_int(path, number, token, "coordinate") for token in coordinates)

    substrate = None
    if device_class in MOS_CLASSES | {"fet"}:
        if len(rest) < 3:
            raise InputError(path, f"line {number}: too few fields for a {device_class} device")
        to_int(path, number, rest[0], "size")
        to_int(path, number, rest[1], "size")
        substrate = rest[2]
        rest = rest[3:]
    while rest and "=" in rest[0]:
        rest = rest[1:]
    if device_class in SUBCKT_CLASSES and len(rest) % 3 == 1:
        substrate, rest = rest[0], rest[1:]
    if substrate == "None":
        substrate = None
    terminals = parse_terminals(path, number, rest)

    return {
        "line": number,
        "class": device_class,
        "model": model,
        "box": (x0, y0, x1, y1),
        "substrate": substrate,
        "terminals": terminals,
    }


def load_ext(path):
    scale = None
    tech = None
    style = ""
    devices = []
    aliases = {}

    def root(name):
        aliases.setdefault(name, name)
        while aliases[name] != name:
            aliases[name] = aliases[aliases[name]]
            name = aliases[name]
        return name

    for number, tokens in ext_records(path):
        keyword = tokens[0]
        if keyword not in EXT_KEYWORDS:
            raise InputError(path, f"line {number}: unknown keyword {keyword!r}")
        if len(tokens) < EXT_KEYWORDS[keyword]:
            raise InputError(path, f"line {number}: too few fields for a {keyword} line")
        if keyword == "scale":
            try:
                scale = float(tokens[3])
            except ValueError:
                raise InputError(path, f"line {number}: bad scale {tokens[3]!r}")
            if not scale > 0:
                raise InputError(path, f"line {number}: bad scale {tokens[3]!r}")
        elif keyword == "tech":
            tech = tokens[1]
        elif keyword == "style":
            style = tokens[1]
        elif keyword == "use":
            raise InputError(path, f"line {number}: the extraction has subcells, a flattened cell is needed")
        elif keyword == "equiv":
            aliases[root(tokens[1])] = root(tokens[2])
        elif keyword in ("node", "substrate"):
            root(tokens[1])
        elif keyword in ("device", "fet"):
            devices.append(parse_device(path, number, tokens))

    if scale is None:
        raise InputError(path, "no scale line")
    if tech != "sky130A":
        raise InputError(path, f"technology {tech!r} is not sky130A")

    # The sky130 extract styles set "lambda 1E6" so that SPICE sizes come out
    # in microns, which leaves the scale figure 1e6 times the centimicrons per
    # unit. Only the (si) style keeps true centimicrons.
    um_per_unit = scale / 100.0 if "(si)" in style else scale * 1e-8

    for device in devices:
        for name in device["terminals"] + [device["substrate"] or ""]:
            if name:
                root(name)
    groups = {}
    for name in list(aliases):
        groups.setdefault(root(name), set()).add(name)
    names = {name: groups[root(name)] for name in aliases}
    return {"devices": devices, "um_per_unit": um_per_unit, "names": names}


def net_names(ext, name):
    if not name:
        return set()
    return ext["names"].get(name, {name})


# Layout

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


class Layout:
    def __init__(self, path, cell_name):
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
        self.rings = self.extract_rings()

    def region(self, spec):
        index = self.layout.layer(*spec)
        return self.db.Region(self.top.begin_shapes_rec(index))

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
        for region in list(conductors.values()) + list(taps.values()):
            l2n.connect(region)
        for lower, upper in VIAS:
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

    def locate(self, ext, device, ext_path):
        x0, y0, x1, y1 = device["box"]
        center = self.point(ext, (x0 + x1) / 2, (y0 + y1) / 2)
        found = [gate for gate in self.gates if gate.bbox().contains(center) and gate.inside(center)]
        if len(found) != 1:
            where = format_point(center.x * self.dbu, center.y * self.dbu)
            raise InputError(ext_path, f"line {device['line']}: no single gate of the GDS lies at the device position "
                             f"{where}, so the GDS and the extraction do not describe the same layout")
        gate = found[0]
        cx, cy, area = centroid_and_area(gate)
        diffusion = next((poly for poly in self.diff_polygons if poly.bbox().contains(center) and poly.inside(center)), gate)
        well = next((poly for poly in self.well_polygons if poly.bbox().contains(center) and poly.inside(center)), None)
        box = gate.bbox()
        return {
            "x": cx * self.dbu,
            "y": cy * self.dbu,
            "area": area * self.dbu * self.dbu,
            "ymin": box.bottom * self.dbu,
            "ymax": box.top * self.dbu,
            "diffusion": diffusion,
            "well": well,
        }

    def enclosing(self, shape, tap):
        """Rings of one tap type whose hole contains the whole shape, and open rings around it."""
        target = self.db.Region(shape)
        closed, open_rings = [], []
        for ring in self.rings:
            if ring["tap"] != tap or not shape.bbox().inside(ring["polygon"].bbox()):
                continue
            if any((target - hole).is_empty() for hole in ring["holes"]):
                closed.append(ring)
            elif (target & ring["region"]).is_empty():
                open_rings.append(ring)
        return closed, open_rings


def format_point(x, y):
    # Adding zero turns a rounded -0.0 into 0.0
    return f"({round(x, 3) + 0.0:.3f}, {round(y, 3) + 0.0:.3f})"


def label_text(labels):
    return ",".join(sorted(labels)) if labels else "an unlabeled net"


# Checks

def polarity(device):
    model = device["model"].lower()
    if device["class"] not in MOS_CLASSES | SUBCKT_CLASSES | {"fet"}:
        return None
    if "pfet" in model or "pmos" in model:
        return "pmos"
    if "nfet" in model or "nmos" in model:
        return "nmos"
    return None


def describe(device):
    gate = device["terminals"][0]
    where = format_point(device["geometry"]["x"], device["geometry"]["y"])
    return f"{device['polarity']} {device['model']} gate {gate} at {where}"


def ring_requirement(layout, shape, tap, net, names):
    tap_name = "n+" if tap == "n" else "p+"
    closed, open_rings = layout.enclosing(shape, tap)
    good = [ring for ring in closed if ring["labels"] and ring["labels"] <= names]
    if good:
        return True, f"{tap_name} ring on {net} closed"
    if closed:
        found = ", ".join(label_text(ring["labels"]) for ring in closed)
        return False, f"{tap_name} ring around it is on {found}, not {net}"
    if any(ring["labels"] & names for ring in open_rings):
        return False, f"{tap_name} ring on {net} is open (a gap in the tap)"
    if open_rings:
        return False, f"no closed {tap_name} ring, only an open one"
    return False, f"no {tap_name} ring on {net} around it"


def check_rings(config, ext, layout, devices):
    results = []
    for device in devices:
        terminals = device["terminals"]
        gate_names = net_names(ext, terminals[0])
        bulk = device["substrate"] or ""
        bulk_names = net_names(ext, bulk)
        group = None
        for candidate in config["groups"]:
            if candidate["type"] != device["polarity"]:
                continue
            if candidate["gates"] and not gate_names & set(candidate["gates"]):
                continue
            if candidate["bulk"] and not bulk_names & set(candidate["bulk"]):
                continue
            group = candidate
            break
        if group is None:
            results.append((False, f"ring     {describe(device)}: no ring group in the config matches it"))
            continue

        geometry = device["geometry"]
        verdicts = []
        for ring in group["rings"]:
            if ring["net"] == "bulk":
                if not bulk:
                    verdicts.append((False, "the extraction gives no bulk net"))
                    continue
                net, names = bulk, bulk_names
            else:
                net, names = ring["net"], {ring["net"]}
            verdicts.append(ring_requirement(layout, geometry["diffusion"], ring["tap"], net, names))

        # An n-well away from the supplies needs a substrate ring around it
        if device["polarity"] == "pmos" and bulk and not bulk_names & set(config["supplies"]):
            substrate = config["substrate"]
            if geometry["well"] is None:
                verdicts.append((False, "no n-well under it"))
            else:
                ok, text = ring_requirement(layout, geometry["well"], "p", substrate, {substrate})
                verdicts.append((ok, f"{text} around its {bulk} well" if ok else f"its {bulk} well: {text}"))

        ok = all(verdict for verdict, _ in verdicts)
        notes = "; ".join(text for _, text in verdicts)
        results.append((ok, f"ring     {describe(device)}: {notes}"))
    return results


def check_pair(pair, ext, devices):
    results = []
    gate_a, gate_b = pair["gates"]
    dummy = pair["dummy"]
    sides = {gate_a: [], gate_b: []}
    members = []
    for device in devices:
        names = [net_names(ext, terminal) for terminal in device["terminals"]]
        if all(dummy in name for name in names):
            members.append((device, "D"))
            continue
        for side, label in ((gate_a, "A"), (gate_b, "B")):
            if side in names[0]:
                sides[side].append(device)
                members.append((device, label))

    label = f"pair {pair['name']}"
    centroids = {}
    for side, units in sides.items():
        if not units:
            results.append((False, f"centroid {label}: no device has its gate on {side}"))
            continue
        area = sum(unit["geometry"]["area"] for unit in units)
        x = sum(unit["geometry"]["x"] * unit["geometry"]["area"] for unit in units) / area
        y = sum(unit["geometry"]["y"] * unit["geometry"]["area"] for unit in units) / area
        centroids[side] = (x, y)
    if len(centroids) == 2:
        (xa, ya), (xb, yb) = centroids[gate_a], centroids[gate_b]
        dx, dy = abs(xa - xb), abs(ya - yb)
        axis, error = ("x", dx) if dx >= dy else ("y", dy)
        ok = error <= pair["tolerance"] + EPSILON
        results.append((ok, f"centroid {label}: {gate_a} at {format_point(xa, ya)}, {gate_b} at {format_point(xb, yb)}, "
                            f"error {error:.3f} um on {axis} (x {dx:.3f}, y {dy:.3f}, tolerance {pair['tolerance']:.3f} um)"))

    # Rows by overlapping gate spans in y
    members.sort(key=lambda item: item[0]["geometry"]["ymin"])
    rows = []
    for device, kind in members:
        geometry = device["geometry"]
        if rows and geometry["ymin"] < rows[-1]["ymax"] - EPSILON:
            rows[-1]["units"].append((device, kind))
            rows[-1]["ymax"] = max(rows[-1]["ymax"], geometry["ymax"])
        else:
            rows.append({"ymin": geometry["ymin"], "ymax": geometry["ymax"], "units": [(device, kind)]})
    matched = [row for row in rows if any(kind != "D" for _, kind in row["units"])]
    for number, row in enumerate(matched, 1):
        units = sorted(row["units"], key=lambda item: item[0]["geometry"]["x"])
        pattern = "".join(kind for _, kind in units)
        ends = []
        if units[0][1] != "D":
            ends.append("left")
        if units[-1][1] != "D":
            ends.append("right")
        middle = (row["ymin"] + row["ymax"]) / 2
        verdict = "dummies at both ends" if not ends else f"no dummy at the {' and '.join(ends)} end"
        results.append((not ends, f"dummies  {label} row {number} at y {middle:.3f} um: {pattern}, {verdict}"))
    return results


def run(arguments):
    config = load_config(arguments.config)
    ext = load_ext(arguments.ext)
    layout = Layout(arguments.gds, config["cell"])

    transistors = []
    results = []
    for device in ext["devices"]:
        kind = polarity(device)
        if kind is None:
            continue
        if len(device["terminals"]) < 2:
            raise InputError(arguments.ext, f"line {device['line']}: a transistor needs a gate and a diffusion terminal")
        device["polarity"] = kind
        device["geometry"] = layout.locate(ext, device, arguments.ext)
        transistors.append(device)
    if not transistors:
        results.append((False, "ring     the extraction has no transistors to judge"))

    transistors.sort(key=lambda device: (device["geometry"]["y"], device["geometry"]["x"]))
    results += check_rings(config, ext, layout, transistors)
    for pair in config["pairs"]:
        results += check_pair(pair, ext, transistors)
    return results


def write_report(path, lines):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".check_layout.")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write("\n".join(lines) + "\n")
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main():
    parser = argparse.ArgumentParser(
        description="Check tap rings, pair centroids and row-end dummies of one cell.",
        epilog="Exit status: 0 pass, 1 rule failure, 2 unreadable or inconsistent input, 3 internal error.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--ext", required=True)
    parser.add_argument("--config", required=True)
    parser.add_argument("--report", required=True)
    arguments = parser.parse_args()

    try:
        results = run(arguments)
    except InputError as error:
        # A stale report must not outlive a run that could not judge
        if os.path.exists(arguments.report):
            os.unlink(arguments.report)
        print(f"error: {error}", file=sys.stderr)
        print(FAIL_LINE)
        return 2
    except Exception as error:
        if os.path.exists(arguments.report):
            os.unlink(arguments.report)
        print(f"internal error: {type(error).__name__}: {error}", file=sys.stderr)
        print(FAIL_LINE)
        return 3

    passed = all(ok for ok, _ in results) and bool(results)
    lines = [f"{'PASS' if ok else 'FAIL'}  {text}" for ok, text in results]
    lines.append(PASS_LINE if passed else FAIL_LINE)
    write_report(arguments.report, lines)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
