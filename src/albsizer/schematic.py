"""Schematic figure of the OTA core, drawn from its netlist."""

import dataclasses
import io
from pathlib import Path

from . import FlowError
from .netlist import Device, read_subckts, write_atomic

FIGURE_INCHES = (14, 9)
WIDTH, HEIGHT = 30.0, 19.3
PIN_STUB = 0.22

WIRE = dict(color="black", linewidth=1.0, solid_capstyle="round")
BODY = dict(color="black", linewidth=1.3, solid_capstyle="round")
NET_COLOUR = "#1f4e9c"
CAPTION_COLOUR = "#555555"
DEVICE_FONT = 8.5
NET_FONT = 8.0
PIN_FONT = 6.0


@dataclasses.dataclass(frozen=True)
class Place:
    x: float
    y: float
    mirrored: bool = False
    inverted: bool = False
    label: tuple = None


@dataclasses.dataclass(frozen=True)
class Route:
    net: str
    pins: tuple
    y: float = None
    x: float = None
    port: tuple = None
    span: tuple = None
    note: tuple = None


@dataclasses.dataclass(frozen=True)
class Box:
    width: float
    height: float
    pins: dict
    upright: dict = dataclasses.field(default_factory=dict)


# Subcell outlines, with each pin's side and offset from the centre
BOXES = {
    "fc_ota_pair": Box(2.8, 2.0, {
        "INP": ("left", 0.0), "INN": ("right", 0.0), "TAIL": ("top", 0.0), "VSS": ("bottom", 0.0),
        "FOLDN": ("bottom", -0.8), "FOLDP": ("bottom", 0.8)}),
    "fc_ota_dac": Box(3.8, 2.4, {
        "FOLDN": ("top", -1.1), "FOLDP": ("top", 1.1), "VDD": ("left", 0.6), "VBN": ("left", -0.3),
        "VSS": ("bottom", -1.65), "TRIM6": ("bottom", -1.05), "TRIM5": ("bottom", -0.6), "TRIM4": ("bottom", -0.15),
        "TRIM3": ("bottom", 0.3), "TRIM2": ("bottom", 0.75), "TRIM1": ("bottom", 1.2), "TRIM0": ("bottom", 1.65)},
        upright={"bottom": True}),
}

# Subcells drawn device by device, each device named by its path
EXPANDED = ("fc_ota_sense",)

# Instance places in fc_ota_core (mirrored puts the gate on the right)
PLACEMENT = {
    # bias
    "xmb7": Place(2.4, 3.2, mirrored=True),
    "xmb6": Place(2.4, 16.2, mirrored=True),
    "xmb0": Place(4.0, 3.2, mirrored=True, label=(-0.45, -0.95)),
    "xmb1": Place(5.4, 3.2),
    "xmb2": Place(6.0, 16.2, mirrored=True),
    "xmb5": Place(7.6, 16.2),
    "xmb4": Place(7.6, 3.2),

    # left branch
    "xm11": Place(12.1, 16.2, mirrored=True),
    "xm9": Place(12.1, 14.0, mirrored=True, label=(-0.45, 0.45)),
    "xm7": Place(12.1, 11.2, mirrored=True, label=(-0.45, -0.45)),
    "xm5a": Place(12.1, 3.2, mirrored=True, label=(0.55, -0.55)),
    "xm5b": Place(11.5, 3.2, label=(-0.55, -0.55)),

    # input pair and trim DAC
    "xmt": Place(15.0, 16.2),
    "xpair": Place(15.3, 12.8),
    "xdac": Place(15.3, 6.6),

    # right branch
    "xm12": Place(18.5, 16.2),
    "xm10": Place(18.5, 14.0, label=(0.45, 0.45)),
    "xm8": Place(18.5, 11.2, label=(0.45, -0.45)),
    "xm6a": Place(18.5, 3.2, label=(-0.55, -0.55)),
    "xm6b": Place(19.1, 3.2, mirrored=True, label=(0.55, -0.55)),

    # common-mode sense
    "xsense.xcsp": Place(21.2, 11.4, inverted=True, label=(-0.35, 0.35)),
    "xsense.xrsp": Place(22.2, 11.4, label=(0.35, 0.42)),
    "xsense.xcsn": Place(21.2, 8.8, label=(-0.35, -0.35)),
    "xsense.xrsn": Place(22.2, 8.8, inverted=True, label=(0.35, -0.42)),

    # error amplifier
    "xmc0": Place(25.8, 14.0),
    "xmc1": Place(25.3, 10.1, label=(-0.55, -0.55)),
    "xmc2": Place(26.9, 10.1, mirrored=True, label=(0.55, -0.55)),
    "xmc3": Place(25.3, 5.6, label=(-0.55, -0.55)),
    "xmc4": Place(26.9, 5.6, mirrored=True, label=(0.55, -0.55)),
}

RAIL_TOP, RAIL_BOTTOM = 17.6, 1.4
BLOCKS = (("bias", 4.6), ("folded cascode and trim DAC", 15.3), ("common-mode sense", 21.7), ("error amplifier", 26.1))
ROUTES = (
    Route("VDD", ("xmb6.s", "xmb2.s", "xmb5.s", "xm11.s", "xmt.s", "xm12.s", "xmc0.s"),
          y=RAIL_TOP, span=(1.0, 28.4), port=(1.0, RAIL_TOP, "left")),
    Route("VSS", ("xmb7.s", "xmb0.s", "xmb1.s", "xmb4.s", "xm5b.s", "xm5a.s", "xdac.VSS", "xm6a.s", "xm6b.s",
                  "xmc3.s", "xmc4.s"),
          y=RAIL_BOTTOM, span=(1.0, 28.4), port=(1.0, RAIL_BOTTOM, "left")),

    # bias lines
    Route("IBIAS", ("xmb7.g", "xmb0.d", "xmb0.g", "xmb1.g"), y=4.3, port=(3.7, 5.3, "up")),
    Route("VBP", ("xmb1.d", "xmb2.d", "xmb2.g", "xmb5.g"), y=15.2, note=(5.8, 9.0)),
    Route("VCASN", ("xmb5.d", "xmb4.d", "xmb4.g"), y=4.3, note=(8.0, 9.0)),
    Route("VCASP", ("xmb7.d", "xmb6.d", "xmb6.g"), y=15.2, note=(2.2, 9.0)),

    # folded cascode
    Route("SRCN", ("xm11.d", "xm9.s"), x=11.8),
    Route("SRCP", ("xm12.d", "xm10.s"), x=18.8),
    Route("OUTN", ("xm9.d", "xm7.d"), x=11.8, port=(10.9, 12.6, "left")),
    Route("OUTP", ("xm10.d", "xm8.d", "xsense.xrsp.r0", "xsense.xcsp.c1"), y=12.6, port=(23.6, 12.6, "right")),
    Route("TAIL", ("xmt.d", "xpair.TAIL"), x=15.3, note=(15.4, 14.6)),
    Route("FOLDN", ("xm7.s", "xm5a.d", "xm5b.d", "xpair.FOLDN", "xdac.FOLDN"), y=9.8, note=(12.7, 9.85)),
    Route("FOLDP", ("xm8.s", "xm6a.d", "xm6b.d", "xpair.FOLDP", "xdac.FOLDP"), y=9.8, note=(17.3, 9.85)),

    # common-mode sense and error amplifier
    Route("VCMS", ("xsense.xrsp.r1", "xsense.xcsp.c0", "xsense.xrsn.r1", "xsense.xcsn.c0", "xmc1.g"), y=10.1,
          note=(23.3, 10.15)),
    Route("OUTN", ("xsense.xrsn.r0", "xsense.xcsn.c1"), y=7.6, port=(20.6, 7.6, "left")),
    Route("CTAIL", ("xmc0.d", "xmc1.s", "xmc2.s"), y=11.3, note=(26.2, 11.35)),
    Route("CDUMP", ("xmc1.d", "xmc3.d", "xmc3.g"), y=6.7, note=(24.3, 6.75)),
    Route("CMFB_OUT", ("xmc2.d", "xmc4.d", "xmc4.g"), y=6.7, port=(28.0, 6.7, "right")),
)


# Symbols

def _kind(device, cells):
    model = device.model.lower()
    if "__nfet_" in model:
        return "nmos"
    if "__pfet_" in model:
        return "pmos"
    if "__res_" in model:
        return "resistor"
    if "__cap_" in model:
        return "capacitor"
    if device.model in BOXES:
        return "box"
    raise FlowError(f"{device.name}: no schematic symbol for model {device.model}")


@dataclasses.dataclass
class Symbol:
    name: str
    kind: str
    place: Place
    pins: dict = dataclasses.field(default_factory=dict)
    lines: list = dataclasses.field(default_factory=list)
    bold: list = dataclasses.field(default_factory=list)
    arrows: list = dataclasses.field(default_factory=list)
    texts: list = dataclasses.field(default_factory=list)
    pin_names: dict = dataclasses.field(default_factory=dict)
    outline: tuple = None

    def point(self, u, v):
        x = self.place.x + (-u if self.place.mirrored else u)
        y = self.place.y + (-v if self.place.inverted else v)
        return (round(x, 3), round(y, 3))

    def direction(self, way):
        if self.place.mirrored:
            way = {"left": "right", "right": "left"}.get(way, way)
        if self.place.inverted:
            way = {"up": "down", "down": "up"}.get(way, way)
        return way

    def line(self, *points, bold=False):
        (self.bold if bold else self.lines).append([self.point(u, v) for u, v in points])

    def pin(self, name, u, v, way, net):
        self.pins[name] = (self.point(u, v), self.direction(way), net)


def _size(params):
    if "w" not in params or "l" not in params:
        return ""
    text = f"{params['w']:g}/{params['l']:g}"
    if params.get("m", 1) > 1:
        text += f" m={params['m']:g}"
    return text


def _label(symbol, params, default):
    lines = [symbol.name]
    if _size(params):
        lines.append(_size(params))
    dx, dy = symbol.place.label or default
    x, y = symbol.place.x + dx, symbol.place.y + dy
    align = "left" if dx > 0 else "right" if dx < 0 else "center"
    style = dict(ha=align, multialignment=align, va="center", fontsize=DEVICE_FONT, linespacing=1.15)
    symbol.texts.append((x, y, "\n".join(lines), style))


def _mos(symbol, device):
    drain, gate, source, bulk = device.nets
    top, bottom = (drain, source) if symbol.kind == "nmos" else (source, drain)
    symbol.line((0, -0.3), (0, 0.3), bold=True)
    symbol.line((-0.13, -0.24), (-0.13, 0.24), bold=True)
    symbol.line((-0.13, 0), (-0.5, 0))
    symbol.line((0, 0.22), (0.3, 0.22), (0.3, 0.6))
    symbol.line((0, -0.22), (0.3, -0.22), (0.3, -0.6))
    symbol.line((0, 0), (0.3, 0))
    if symbol.kind == "nmos":
        symbol.arrows.append([symbol.point(*corner) for corner in ((0.03, 0), (0.17, 0.065), (0.17, -0.065))])
    else:
        symbol.arrows.append([symbol.point(*corner) for corner in ((0.24, 0), (0.1, 0.065), (0.1, -0.065))])
    if bulk == source:
        symbol.line((0.3, 0), (0.3, -0.22 if symbol.kind == "nmos" else 0.22))
    else:
        symbol.pin("b", 0.3, 0, "right", bulk)
    symbol.pin("d" if symbol.kind == "nmos" else "s", 0.3, 0.6, "up", top)
    symbol.pin("s" if symbol.kind == "nmos" else "d", 0.3, -0.6, "down", bottom)
    symbol.pin("g", -0.5, 0, "left", gate)
    symbol.outline = (symbol.point(-0.15, -0.3), symbol.point(0.3, 0.3))
    _label(symbol, device.params, (-0.45 if symbol.place.mirrored else 0.45, 0))


def _resistor(symbol, device):
    top, bottom, body = device.nets
    zigzag = [(0, 0.36)] + [((-0.1 if step % 2 else 0.1), 0.3 - 0.1 * step) for step in range(7)] + [(0, -0.36)]
    symbol.line((0, 0.6), (0, 0.36))
    symbol.line(*zigzag, bold=True)
    symbol.line((0, -0.36), (0, -0.6))
    symbol.line((0.13, 0), (0.3, 0))
    symbol.pin("r0", 0, 0.6, "up", top)
    symbol.pin("r1", 0, -0.6, "down", bottom)
    symbol.pin("b", 0.3, 0, "right", body)
    symbol.outline = (symbol.point(-0.12, -0.36), symbol.point(0.12, 0.36))
    _label(symbol, device.params, (0.25 if symbol.place.mirrored else -0.25, 0))


def _capacitor(symbol, device):
    top, bottom = device.nets
    symbol.line((0, 0.6), (0, 0.07))
    symbol.line((-0.22, 0.07), (0.22, 0.07), bold=True)
    symbol.line((-0.22, -0.07), (0.22, -0.07), bold=True)
    symbol.line((0, -0.07), (0, -0.6))
    symbol.pin("c0", 0, 0.6, "up", top)
    symbol.pin("c1", 0, -0.6, "down", bottom)
    symbol.outline = (symbol.point(-0.22, -0.07), symbol.point(0.22, 0.07))
    _label(symbol, device.params, (-0.35 if symbol.place.mirrored else 0.35, 0))


def _inner_sizes(subckt):
    """Sizes inside a subcell as lines, by group of equal size, or the common W/L of many groups."""
    groups = {}
    for device in subckt.devices.values():
        if _size(device.params):
            groups.setdefault(_size(device.params), []).append(device.name)
    if len(groups) <= 2:
        return [f"{' '.join(names)} {size}" for size, names in groups.items()]
    dimensions = {size.split()[0] for size in groups}
    return [f"devices {dimensions.pop()}"] if len(dimensions) == 1 else []


def _box(symbol, device, cells):
    box = BOXES[device.model]
    ports = cells[device.model].ports if device.model in cells else tuple(box.pins)
    if len(ports) != len(device.nets) or set(ports) != set(box.pins):
        raise FlowError(f"{device.name}: the pins of {device.model} ({' '.join(ports)}) "
                        f"differ from its schematic outline ({' '.join(box.pins)})")
    half_width, half_height = box.width / 2, box.height / 2
    corners = [(-half_width, -half_height), (half_width, -half_height), (half_width, half_height),
               (-half_width, half_height)]
    symbol.line(*corners, corners[0], bold=True)
    for port, net in zip(ports, device.nets):
        side, offset = box.pins[port]
        sign = -1 if side in ("left", "bottom") else 1
        if side in ("left", "right"):
            edge, tip, inner = [(sign * (half_width + step), offset) for step in (0, PIN_STUB, -0.1)]
            style = dict(ha="left" if side == "left" else "right", va="center")
        else:
            edge, tip, inner = [(offset, sign * (half_height + step)) for step in (0, PIN_STUB, -0.1)]
            style = dict(ha="center", va="top" if side == "top" else "bottom",
                         rotation=90 if box.upright.get(side) else 0)
        symbol.line(edge, tip)
        symbol.pin(port, *tip, {"top": "up", "bottom": "down"}.get(side, side), net)
        symbol.pin_names[port] = (*symbol.point(*inner), port, dict(fontsize=PIN_FONT, **style))
    symbol.outline = (symbol.point(*corners[0]), symbol.point(*corners[2]))
    lines = [symbol.name, device.model] + (_inner_sizes(cells[device.model]) if device.model in cells else [])
    symbol.texts.append((symbol.place.x, symbol.place.y + 0.1, "\n".join(lines),
                         dict(ha="center", va="center", fontsize=DEVICE_FONT, linespacing=1.15)))


PIN_COUNTS = {"nmos": 4, "pmos": 4, "resistor": 3, "capacitor": 2}


def _symbol(device, place, cells):
    symbol = Symbol(device.name, _kind(device, cells), place)
    if len(device.nets) != PIN_COUNTS.get(symbol.kind, len(device.nets)):
        raise FlowError(f"{device.name}: a {symbol.kind} takes {PIN_COUNTS[symbol.kind]} nets, "
                        f"not {len(device.nets)}")
    if symbol.kind in ("nmos", "pmos"):
        _mos(symbol, device)
    elif symbol.kind == "resistor":
        _resistor(symbol, device)
    elif symbol.kind == "capacitor":
        _capacitor(symbol, device)
    else:
        _box(symbol, device, cells)
    return symbol


# Wires

@dataclasses.dataclass
class Connections:
    segments: dict
    dots: list
    flags: list
    notes: list
    pin_names: list


def _inside(point, segment):
    (x1, y1), (x2, y2) = segment
    x, y = point
    if x1 == x2 == x:
        return min(y1, y2) < y < max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) < x < max(x1, x2)
    return False


def _junctions(segments, pins):
    ends = [point for segment in segments for point in segment] + list(pins)
    return sorted(point for point in set(ends)
                  if ends.count(point) + 2 * sum(_inside(point, segment) for segment in segments) >= 3)


def _route(route, points):
    """The route's trunk and one straight wire from each point onto it."""
    if route.y is not None:
        taps = [(x, route.y) for x, _ in points]
        along = [x for x, _ in taps] + list(route.span or ())
        trunk = ((min(along), route.y), (max(along), route.y))
    else:
        taps = [(route.x, y) for _, y in points]
        along = [y for _, y in taps] + list(route.span or ())
        trunk = ((route.x, min(along)), (route.x, max(along)))
    segments = {trunk} if trunk[0] != trunk[1] else set()
    return segments | {(point, tap) for point, tap in zip(points, taps) if point != tap}


def _connect(symbols, ports):
    pins = {f"{symbol.name}.{pin}": value for symbol in symbols for pin, value in symbol.pins.items()}

    # A pin that this netlist puts on another net leaves its route and is named instead
    segments, tips, wired, flags, notes = {}, {}, set(), [], []
    for route in ROUTES:
        members = [name for name in route.pins if name in pins and pins[name][2] == route.net]
        points = [pins[name][0] for name in members] + ([route.port[:2]] if route.port else [])
        if len(points) < 2:
            continue
        wired.update(members)
        segments.setdefault(route.net, set()).update(_route(route, points))
        tips.setdefault(route.net, []).extend(pins[name][0] for name in members)
        if route.port:
            flags.append((route.port[:2], route.port[2], route.net, True))
        if route.note:
            notes.append((*route.note, route.net))
    dots = [dot for net, lines in segments.items() for dot in _junctions(lines, tips[net])]

    # Names at unwired pins, never boxed for a body terminal
    for name, (point, way, net) in pins.items():
        if name not in wired:
            flags.append((point, way, net, net in ports and not name.endswith(".b")))

    # Flag for a port wired at every pin
    flagged = {net for _, _, net, port in flags if port}
    for net in sorted(set(segments) & ports - flagged):
        (x0, y0), (x1, y1) = max(segments[net], key=max)
        flags.append((max((x0, y0), (x1, y1)), "right" if y0 == y1 else "up", net, True))

    # Pin names inside a box, except where the same name is flagged right outside
    pin_names = [(x, y, text, style) for symbol in symbols for pin, (x, y, text, style) in symbol.pin_names.items()
                 if f"{symbol.name}.{pin}" in wired or symbol.pins[pin][2] != text]
    return Connections(segments, dots, flags, notes, pin_names)


# Drawing

STEPS = {"left": (-1, 0), "right": (1, 0), "up": (0, 1), "down": (0, -1)}
ALIGNS = {"left": ("right", "center"), "right": ("left", "center"), "up": ("center", "bottom"),
          "down": ("center", "top")}


def _flag(axes, point, way, net, port):
    (x, y), (dx, dy) = point, STEPS[way]
    end = (x + dx * PIN_STUB, y + dy * PIN_STUB)
    axes.plot([x, end[0]], [y, end[1]], **WIRE)
    style = dict(ha=ALIGNS[way][0], va=ALIGNS[way][1], fontsize=NET_FONT, rotation=90 if dy else 0)
    if port:
        axes.text(*end, net, fontweight="bold", **style,
                  bbox=dict(boxstyle="square,pad=0.2", facecolor="#eef2fa", edgecolor=NET_COLOUR, linewidth=0.8))
    else:
        axes.text(end[0] + dx * 0.05, end[1] + dy * 0.05, net, color=NET_COLOUR, **style)


def _figure(symbols, connections, caption):
    from matplotlib.figure import Figure

    drawing = Figure(figsize=FIGURE_INCHES)
    axes = drawing.add_axes((0, 0, 1, 1))
    axes.set_xlim(0, WIDTH)
    axes.set_ylim(0, HEIGHT)
    axes.set_aspect("equal")
    axes.axis("off")

    for symbol in symbols:
        for points in symbol.lines:
            axes.plot(*zip(*points), **WIRE)
        for points in symbol.bold:
            axes.plot(*zip(*points), **BODY)
        for points in symbol.arrows:
            axes.fill(*zip(*points), color="black", linewidth=0)
        for x, y, text, style in symbol.texts:
            axes.text(x, y, text, **style)

    for net in sorted(connections.segments):
        for segment in sorted(connections.segments[net]):
            axes.plot(*zip(*segment), **WIRE)
    for x, y in connections.dots:
        axes.plot([x], [y], marker="o", markersize=3.2, color="black")
    for flag in connections.flags:
        _flag(axes, *flag)
    for x, y, net in connections.notes:
        axes.text(x, y, net, fontsize=NET_FONT, color=NET_COLOUR, style="italic")
    for x, y, text, style in connections.pin_names:
        axes.text(x, y, text, **style)

    for title, x in BLOCKS:
        axes.text(x, RAIL_TOP + 0.45, title, fontsize=DEVICE_FONT, color=CAPTION_COLOUR, ha="center", va="bottom")
    axes.text(0.3, 0.35, caption, fontsize=7, color=CAPTION_COLOUR, ha="left", va="bottom")
    return drawing


def _expanded(subckt, cells):
    """The devices of subckt, with those of each EXPANDED subcell in place of its instance."""
    devices = []
    for device in subckt.devices.values():
        if device.model not in EXPANDED or device.model not in cells:
            devices.append(device)
            continue
        inner = cells[device.model]
        if len(inner.ports) != len(device.nets):
            raise FlowError(f"{device.name}: {device.model} has {len(inner.ports)} ports, "
                            f"the instance {len(device.nets)} nets")
        outer = dict(zip(inner.ports, device.nets))
        for part in inner.devices.values():
            nets = tuple(outer.get(net, f"{device.name}.{net}") for net in part.nets)
            devices.append(Device(f"{device.name}.{part.name}", nets, part.model, part.params))
    return devices


def _symbols(netlist_path, cell):
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise FlowError(f"no netlist at {netlist_path}: run 'albsizer netlist' first")
    cells = read_subckts(netlist_path.read_text(), str(netlist_path))
    if cell not in cells:
        raise FlowError(f"{netlist_path} has no .subckt {cell}")
    devices = _expanded(cells[cell], cells)
    unknown = sorted({device.name for device in devices} - set(PLACEMENT))
    if unknown:
        raise FlowError(f"{cell} in {netlist_path} has instances without a place in the schematic: "
                        f"{', '.join(unknown)} (add them to PLACEMENT in schematic.py)")
    return [_symbol(device, PLACEMENT[device.name], cells) for device in devices], set(cells[cell].ports)


def figure(netlist_path, cell="fc_ota_core"):
    """The schematic of cell as a matplotlib figure."""
    symbols, ports = _symbols(netlist_path, cell)
    caption = (f"{cell}, generated by 'albsizer schematic' from {netlist_path}. "
               "Sizes are W/L in um, m is the number of devices in parallel.")
    return _figure(symbols, _connect(symbols, ports), caption)


def draw(netlist_path, out_path, cell="fc_ota_core"):
    """Draw cell from the netlist into an SVG at out_path."""
    import matplotlib

    drawing = figure(netlist_path, cell)
    image = io.BytesIO()

    # Text stays text in the SVG, and the file is the same on every run
    with matplotlib.rc_context({"svg.fonttype": "none", "svg.hashsalt": cell}):
        drawing.savefig(image, format="svg", metadata={"Date": None})
    write_atomic(out_path, image.getvalue())
    return Path(out_path)
