"""Reading transistors from a SPICE netlist's subcircuits, and an array's unit counts against them."""

import re

from common import InputError, read_lines

MOS_MODELS = ("pfet", "nfet", "pmos", "nmos")


def statements(path):
    """Logical lines with the number of the line each starts on, continuations joined and comments dropped."""
    raw_lines = read_lines(path, "netlist")

    found = []
    for number, raw in enumerate(raw_lines, 1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise InputError(path, f"line {number}: continuation before any statement")
            found[-1][1] += " " + line[1:].strip()
        else:
            found.append([number, line])
    return found


def count(path, number, name, params):
    """The device's m, which mult must equal when both are given."""
    values = {}
    for key in ("m", "mult"):
        if key in params:
            text = params[key].strip("'\"{}")
            if not re.fullmatch(r"\d+", text) or int(text) < 1:
                raise InputError(path, f"line {number}: {name} has {key}={params[key]}, not a positive whole number")
            values[key] = int(text)
    if len(set(values.values())) > 1:
        raise InputError(path, f"line {number}: {name} has m={values['m']} and mult={values['mult']}")
    return next(iter(values.values()), 1)


def transistor(path, number, text):
    """A MOS device line, M or an X instance of a kit transistor, as {name, d, g, s, b, model, m}; None for others."""
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    name = tokens[0]
    if name[0].lower() not in "mx":
        return None
    positional, params = [], {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            if not key or not value:
                raise InputError(path, f"line {number}: {name} has the garbled parameter {token!r}")
            params[key.lower()] = value
        elif params:
            raise InputError(path, f"line {number}: {name} has {token!r} after its parameters")
        else:
            positional.append(token)
    if not positional:
        raise InputError(path, f"line {number}: {name} names no nets and no model")
    model = positional[-1]
    if not any(kind in model.lower() for kind in MOS_MODELS):
        return None
    nets = positional[:-1]
    if len(nets) != 4:
        raise InputError(path, f"line {number}: transistor {name} has {len(nets)} nets, not drain, gate, source and bulk")
    drain, gate, source, bulk = nets
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model,
            "m": count(path, number, name, params)}


def read_subckt(path, cell):
    """The transistors of subcircuit cell; every statement of every subcircuit is read, so a garbled one fails."""
    cells = {}
    current = None
    for number, text in statements(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise InputError(path, f"line {number}: .subckt inside subcircuit {current}")
            if len(words) < 2:
                raise InputError(path, f"line {number}: .subckt without a name")
            current = words[1]
            cells[current] = []
        elif keyword == ".ends":
            if current is None:
                raise InputError(path, f"line {number}: .ends outside any subcircuit")
            current = None
        elif current is not None and not keyword.startswith("."):
            device = transistor(path, number, text)
            if device:
                cells[current].append(device)
    if current is not None:
        raise InputError(path, f"subcircuit {current} has no .ends")
    matches = [name for name in cells if name.lower() == cell.lower()]
    if not matches:
        raise InputError(path, f"no subcircuit {cell} in the netlist")
    return cells[matches[0]]


def local(array, net):
    return net[len(array["netlist_prefix"]):]


def check_units(array, units, devices):
    """Each group's units in the layout against the m of the netlist cell's devices gated by the array's gate
    with a drain or source on one of the group's nets."""
    label = f"array {array['name']}"
    cell = array["netlist_cell"]
    gate = local(array, array["gate"])
    group_of = {local(array, net): group["name"] for group in array["groups"] for net in group["nets"]}
    counted = {group["name"]: 0 for group in array["groups"]}
    results = []
    for device in devices:
        if device["g"] != gate:
            continue
        found = sorted({group_of[net] for net in (device["d"], device["s"]) if net in group_of})
        if not found:
            results.append((False, f"units    {label}: netlist device {device['name']} of {cell} has its gate on "
                                   f"{gate} and its diffusions on {device['d']}, {device['s']}, which no group names"))
        elif len(found) > 1:
            results.append((False, f"units    {label}: netlist device {device['name']} of {cell} has terminals in "
                                   f"groups {' and '.join(found)}"))
        else:
            counted[found[0]] += device["m"]
    for group in array["groups"]:
        drawn = len(units["groups"][group["name"]])
        listed = counted[group["name"]]
        ok = drawn == listed and drawn > 0
        results.append((ok, f"units    {label} group {group['name']}: {drawn} units in the layout, "
                            f"{listed} in the netlist ({cell})"))
    return results
