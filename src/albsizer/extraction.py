"""Magic's extraction of a flattened cell (.ext): nets, their capacitance, and the devices between them."""

import dataclasses
import re
import shlex
from pathlib import Path

from . import FlowError

# The sky130A deck's default variant (lambda 1E6) gives lengths in units of the scale line's
# third figure times 1e-8 um and capacitances in aF times its second figure.
STYLE = "ngspice()"
LENGTH_UM = 1e-8
CAPACITANCE_F = 1e-18


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str
    model: str
    box: tuple          # x1 y1 x2 y2 in um
    params: dict        # as written, in the file's units
    substrate: str
    body: str
    terminals: tuple    # (net, length in um) for each terminal


@dataclasses.dataclass
class Extraction:
    path: Path
    unit_um: float
    capacitance_f: float
    offsets: dict       # {model: {param: offset in the file's units}}
    ground: dict        # {net: capacitance to the substrate in F}
    coupling: dict      # {frozenset of two nets: capacitance in F}
    devices: list
    ports: dict         # {name: index}


@dataclasses.dataclass(frozen=True)
class NetCapacitance:
    net: str
    ground: float
    coupling: dict

    @property
    def total(self):
        return self.ground + sum(self.coupling.values())


def _float(text, where):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None


def _device(words, where, unit_um):
    # device KIND MODEL x1 y1 x2 y2 [key=value ...] "substrate" "body" length attributes {"net" length attributes}
    if len(words) < 9:
        raise FlowError(f"{where}: too few fields for a device line")
    kind, model = words[1], words[2]
    box = tuple(_float(value, where) * unit_um for value in words[3:7])
    rest = words[7:]
    params = {}
    while rest and "=" in rest[0]:
        key, value = rest.pop(0).split("=", 1)
        params[key] = _float(value, f"{where}: {key}")
    if len(rest) < 4 or (len(rest) - 4) % 3:
        raise FlowError(f"{where}: the terminals of {model} are garbled")
    substrate, body = rest[0], rest[1]
    terminals = tuple((rest[index], _float(rest[index + 1], where) * unit_um) for index in range(4, len(rest), 3))
    return Device(kind, model, box, params, substrate, body, terminals)


def read_ext(path):
    """The nets, capacitances and devices of a flattened .ext file."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: extraction file not found")
    unit_um = capacitance_f = None
    offsets, ground, coupling, devices, ports = {}, {}, {}, [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}: line {number}"
        try:
            words = shlex.split(line)
        except ValueError:
            raise FlowError(f"{where}: unbalanced quotes") from None
        if not words:
            continue
        keyword = words[0]
        if keyword in ("timestamp", "version", "resistclasses"):
            continue
        if keyword == "tech":
            if words[1:] != ["sky130A"]:
                raise FlowError(f"{where}: technology {' '.join(words[1:])!r} is not sky130A")
        elif keyword == "style":
            if words[1:] != [STYLE]:
                raise FlowError(f"{where}: extract style {' '.join(words[1:])!r} is not {STYLE}")
        elif keyword == "scale":
            if len(words) != 4:
                raise FlowError(f"{where}: a scale line takes three figures")
            capacitance_f = _float(words[2], where) * CAPACITANCE_F
            unit_um = _float(words[3], where) * LENGTH_UM
        elif keyword == "parameters":
            for term in words[2:]:
                match = re.fullmatch(r"(\w+)=(\w+)([-+]\d+)?", term)
                if not match:
                    raise FlowError(f"{where}: cannot read the parameter {term!r}")
                offsets.setdefault(words[1], {})[match[1]] = int(match[3] or 0)
        elif keyword in ("node", "substrate"):
            if len(words) < 7:
                raise FlowError(f"{where}: too few fields for a {keyword} line")
            if capacitance_f is None:
                raise FlowError(f"{where}: {keyword} before the scale line")
            ground[words[1]] = ground.get(words[1], 0.0) + _float(words[3], where) * capacitance_f
        elif keyword == "cap":
            if len(words) != 4:
                raise FlowError(f"{where}: a cap line takes two nets and a value")
            if capacitance_f is None:
                raise FlowError(f"{where}: cap before the scale line")
            pair = frozenset(words[1:3])
            coupling[pair] = coupling.get(pair, 0.0) + _float(words[3], where) * capacitance_f
        elif keyword == "device":
            if unit_um is None:
                raise FlowError(f"{where}: device before the scale line")
            devices.append(_device(words, where, unit_um))
        elif keyword == "port":
            ports[words[1]] = int(_float(words[2], where))
        elif keyword in ("use", "merge", "equiv", "killnode", "attr", "fet", "distance", "subcap"):
            raise FlowError(f"{where}: {keyword!r} lines belong to a hierarchical extraction; "
                            "the file must be flattened")
        else:
            raise FlowError(f"{where}: unknown keyword {keyword!r}")
    if unit_um is None:
        raise FlowError(f"{path}: no scale line")
    return Extraction(path, unit_um, capacitance_f, offsets, ground, coupling, devices, ports)


def net_capacitance(extraction, net):
    """The wiring capacitance of a net: to the substrate, and to each other net."""
    if net not in extraction.ground:
        raise FlowError(f"{extraction.path}: no net {net}")
    coupling = {}
    for pair, value in extraction.coupling.items():
        if net in pair and len(pair) == 2:
            (other,) = pair - {net}
            coupling[other] = coupling.get(other, 0.0) + value
    return NetCapacitance(net, extraction.ground[net], coupling)


def size_um(extraction, device):
    """w and l of a resistor in um: w from its terminals, l with the deck's offset added."""
    if "l" not in device.params:
        raise FlowError(f"{extraction.path}: {device.model} at {device.box[:2]} has no l")
    offset = extraction.offsets.get(device.model, {}).get("l", 0)
    widths = {round(length, 6) for _, length in device.terminals}
    if len(widths) != 1:
        raise FlowError(f"{extraction.path}: {device.model} at {device.box[:2]} has terminals "
                        f"{' and '.join(f'{width:g}' for width in sorted(widths))} um wide")
    return widths.pop(), (device.params["l"] + offset) * extraction.unit_um


def series_chain(extraction, start, end, model):
    """The devices of model in series from net start to net end, and the joints between them.

    Every joint must join exactly two such devices and nothing else of that model.
    """
    ends = {}
    for device in extraction.devices:
        if device.model == model:
            nets = [net for net, _ in device.terminals]
            if len(nets) != 2:
                raise FlowError(f"{extraction.path}: {model} at {device.box[:2]} has {len(nets)} terminals")
            for net in set(nets):
                ends.setdefault(net, []).append(device)
    chain, joints, net, previous = [], [], start, None
    while net != end:
        onward = [device for device in ends.get(net, []) if device is not previous]
        if len(onward) != 1:
            where = "its start" if net == start else f"joint {net}"
            raise FlowError(f"{extraction.path}: the chain from {start} meets {len(onward)} "
                            f"further {model} devices at {where}")
        previous = onward[0]
        first, second = (terminal for terminal, _ in previous.terminals)
        net = second if first == net else first
        if net in joints or net == start:
            raise FlowError(f"{extraction.path}: the chain from {start} runs in a loop at {net}")
        chain.append(previous)
        if net != end:
            joints.append(net)
    return chain, joints


def columns_um(extraction, model):
    """The x of each device of model from the left, in um."""
    return sorted(device.box[0] for device in extraction.devices if device.model == model)


def mirrored(extraction, pairs):
    """(first, second, total of first, total of second, relative difference) of each pair of nets,
    the worst pair first."""
    rows = []
    for first, second in pairs:
        one, two = net_capacitance(extraction, first).total, net_capacitance(extraction, second).total
        difference = abs(one - two) / max(one, two) if max(one, two) > 0 else 0.0
        rows.append((first, second, one, two, difference))
    return sorted(rows, key=lambda row: -row[4])


def off_pitch(extraction, model, pitch, tolerance):
    """(left x, step) of each neighbouring pair of model's devices whose step differs from pitch
    by more than tolerance, in um."""
    columns = columns_um(extraction, model)
    return [(left, right - left) for left, right in zip(columns, columns[1:]) if abs(right - left - pitch) > tolerance]
