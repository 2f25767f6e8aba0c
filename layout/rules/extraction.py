"""Reading Magic's flattened extraction (.ext)."""

from common import InputError, read_lines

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

# Resistor kinds by model prefix. Magic lists a resistor's own body node
# first among its terminals, then its two ends.
RESISTOR_MODELS = {"xhigh_po": "sky130_fd_pr__res_xhigh_po"}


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
    raw_lines = read_lines(path, "extraction")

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

    device = {
        "line": number,
        "class": device_class,
        "model": model,
        "box": (x0, y0, x1, y1),
        "substrate": substrate,
        "terminals": terminals,
    }
    device["polarity"] = polarity(device)
    device["resistor"] = resistor_kind(device)
    if device["resistor"] and len(terminals) != 3:
        raise InputError(path, f"line {number}: a {model} resistor needs its body and two end terminals")
    return device


def polarity(device):
    model = device["model"].lower()
    if device["class"] not in MOS_CLASSES | SUBCKT_CLASSES | {"fet"}:
        return None
    if "pfet" in model or "pmos" in model:
        return "pmos"
    if "nfet" in model or "nmos" in model:
        return "nmos"
    return None


def resistor_kind(device):
    return next((kind for kind, prefix in RESISTOR_MODELS.items() if device["model"].startswith(prefix)), None)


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
    return {"path": path, "devices": devices, "um_per_unit": um_per_unit, "names": names}


def net_names(ext, name):
    if not name:
        return set()
    return ext["names"].get(name, {name})


def check_config_nets(ext, nets, config_path):
    """Fails on the first net the settings name that the extraction lacks."""
    for where, net in nets:
        if net not in ext["names"]:
            raise InputError(config_path, f"{where} names net {net!r}, which the extraction {ext['path']} does not have")
