"""Reading and checking a cell's layout rule settings (layout/rules/CELL.toml)."""

import tomllib

from common import InputError

RESISTOR_KINDS = ("xhigh_po",)
TOP_KEYS = {"cell", "substrate", "supplies", "no_ring", "pair", "group", "array", "row", "resistor"}


def load_config(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise InputError(path, "config file not found")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(path, f"cannot read config: {error}")

    reader = Reader(path)
    reader.keys(data, TOP_KEYS, "config")
    config = {
        "cell": reader.text(data, "cell", "config"),
        "substrate": reader.text(data, "substrate", "config"),
        "supplies": reader.names(data, "supplies", "config"),
        "no_ring": reader.names(data, "no_ring", "config", required=False, what="device models") or [],
        "pairs": [reader.pair(table, f"pair[{index}]") for index, table in enumerate(reader.tables(data, "pair"))],
        "groups": [reader.group(table, f"group[{index}]") for index, table in enumerate(reader.tables(data, "group"))],
        "arrays": [reader.array(table, f"array[{index}]") for index, table in enumerate(reader.tables(data, "array"))],
        "rows": [reader.row(table, f"row[{index}]") for index, table in enumerate(reader.tables(data, "row"))],
        "resistors": [reader.resistor(table, f"resistor[{index}]")
                      for index, table in enumerate(reader.tables(data, "resistor"))],
    }
    if config["substrate"] not in config["supplies"]:
        reader.fail("the substrate net must be one of the supplies")
    if not any(config[key] for key in ("pairs", "groups", "arrays", "rows", "resistors")):
        reader.fail("no check is configured (no [[pair]], [[group]], [[array]], [[row]] or [[resistor]] table)")
    if (config["pairs"] or config["arrays"]) and not config["groups"]:
        reader.fail("a [[pair]] or [[array]] needs [[group]] tables to ring its transistors")
    return config


def config_nets(config):
    """Nets that a centroid check looks for, with where they are named.

    Ring nets are left out, because a ring group may match no device of a cell
    and a ring's net is read from the GDS labels.
    """
    nets = []
    for index, pair in enumerate(config["pairs"]):
        nets += [(f"pair[{index}].gates", net) for net in pair["gates"]]
        nets.append((f"pair[{index}].dummy", pair["dummy"]))
    for index, array in enumerate(config["arrays"]):
        nets.append((f"array[{index}].gate", array["gate"]))
        nets.append((f"array[{index}].dummy", array["dummy"]))
        for member in array["groups"]:
            nets += [(f"array[{index}] group {member['name']}", net) for net in member["nets"]]
    for index, row in enumerate(config["rows"]):
        for key in ("gates", "drains"):
            nets += [(f"row[{index}].{key}", net) for net in row[key] or []]
        nets.append((f"row[{index}].dummy", row["dummy"]))
    return nets


class Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, message):
        raise InputError(self.path, f"bad config: {message}")

    def keys(self, table, allowed, where):
        if not isinstance(table, dict):
            self.fail(f"{where} must be a table")
        unknown = sorted(set(table) - allowed)
        if unknown:
            self.fail(f"unknown key {unknown[0]!r} in {where}")

    def text(self, table, key, where, default=None):
        value = table.get(key, default)
        if not isinstance(value, str) or not value:
            self.fail(f"{where}.{key} must be a non-empty string")
        return value

    def names(self, table, key, where, required=True, what="net names"):
        if key not in table and not required:
            return None
        value = table.get(key)
        if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
            self.fail(f"{where}.{key} must be a list of {what}")
        return value

    def length(self, table, key, where):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            self.fail(f"{where}.{key} must be a positive number of um")
        return float(value)

    def tables(self, data, key):
        value = data.get(key, [])
        if not isinstance(value, list) or not all(isinstance(item, dict) for item in value):
            self.fail(f"{key} must be written as [[{key}]] tables")
        return value

    def rings(self, table, where, nets_only=False):
        rings = table.get("rings")
        if not isinstance(rings, list) or not rings:
            self.fail(f"{where}.rings must list at least one ring")
        parsed = []
        for index, ring in enumerate(rings):
            ring_where = f"{where}.rings[{index}]"
            self.keys(ring, {"tap", "net"}, ring_where)
            tap = self.text(ring, "tap", ring_where)
            if tap not in ("n", "p"):
                self.fail(f"{ring_where}.tap must be n or p")
            net = self.text(ring, "net", ring_where)
            if nets_only and net == "bulk":
                self.fail(f"{ring_where}.net must name a net, since a resistor has no bulk terminal to follow")
            parsed.append({"tap": tap, "net": net})
        return parsed

    def pair(self, table, where):
        self.keys(table, {"name", "gates", "dummy", "tolerance"}, where)
        gates = self.names(table, "gates", where)
        if len(gates) != 2 or gates[0] == gates[1]:
            self.fail(f"{where}.gates must name two different nets")
        tolerance = self.length(table, "tolerance", where)
        return {
            "name": self.text(table, "name", where, default="/".join(gates)),
            "gates": gates,
            "dummy": self.text(table, "dummy", where),
            "tolerance": tolerance,
        }

    def group(self, table, where):
        self.keys(table, {"name", "type", "gates", "bulk", "rings"}, where)
        kind = self.text(table, "type", where)
        if kind not in ("pmos", "nmos"):
            self.fail(f"{where}.type must be pmos or nmos")
        return {
            "name": self.text(table, "name", where, default=kind),
            "type": kind,
            "gates": self.names(table, "gates", where, required=False),
            "bulk": self.names(table, "bulk", where, required=False),
            "rings": self.rings(table, where),
        }

    def array(self, table, where):
        self.keys(table, {"name", "gate", "dummy", "reach", "tolerance", "groups", "netlist_cell", "netlist_prefix"},
                  where)
        array = {
            "name": self.text(table, "name", where),
            "gate": self.text(table, "gate", where),
            "dummy": self.text(table, "dummy", where),
            "reach": self.length(table, "reach", where),
            "tolerance": self.length(table, "tolerance", where),
            "groups": [],
            "netlist_cell": None,
            "netlist_prefix": "",
        }
        groups = table.get("groups")
        if not isinstance(groups, list) or not groups:
            self.fail(f"{where}.groups must list at least one group")
        seen = {}
        for index, group in enumerate(groups):
            group_where = f"{where}.groups[{index}]"
            self.keys(group, {"name", "nets"}, group_where)
            name = self.text(group, "name", group_where)
            nets = self.names(group, "nets", group_where)
            for net in nets:
                if net in seen:
                    self.fail(f"{group_where} names {net}, which group {seen[net]} already has")
                seen[net] = name
            if name in [member["name"] for member in array["groups"]]:
                self.fail(f"{group_where}.name {name!r} is used twice")
            array["groups"].append({"name": name, "nets": nets})
        if array["dummy"] == array["gate"]:
            self.fail(f"{where}.dummy and {where}.gate must be different nets")
        if array["dummy"] in seen:
            self.fail(f"{where}.dummy {array['dummy']} is also a group's net")
        if "netlist_cell" in table:
            array["netlist_cell"] = self.text(table, "netlist_cell", where)
        if "netlist_prefix" in table:
            prefix = table["netlist_prefix"]
            if not isinstance(prefix, str):
                self.fail(f"{where}.netlist_prefix must be a string")
            if array["netlist_cell"] is None:
                self.fail(f"{where}.netlist_prefix needs a netlist_cell")
            array["netlist_prefix"] = prefix
        for net in [array["gate"], *seen]:
            if not net.startswith(array["netlist_prefix"]) or net == array["netlist_prefix"]:
                self.fail(f"{where} names net {net}, which does not start with netlist_prefix {array['netlist_prefix']!r}")
        return array

    def row(self, table, where):
        self.keys(table, {"name", "gates", "drains", "region", "dummy", "count"}, where)
        row = {
            "name": self.text(table, "name", where),
            "gates": self.names(table, "gates", where, required=False),
            "drains": self.names(table, "drains", where, required=False),
            "region": None,
            "dummy": self.text(table, "dummy", where),
            "count": None,
        }
        if "region" in table:
            region = table["region"]
            if (not isinstance(region, list) or len(region) != 4
                    or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in region)):
                self.fail(f"{where}.region must be [x0, y0, x1, y1] in um")
            if not (region[0] < region[2] and region[1] < region[3]):
                self.fail(f"{where}.region must have x0 < x1 and y0 < y1")
            row["region"] = [float(value) for value in region]
        if "count" in table:
            count = table["count"]
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                self.fail(f"{where}.count must be a positive whole number of rows")
            row["count"] = count
        if not row["gates"] and not row["region"]:
            self.fail(f"{where} needs gates or a region to pick its units")
        if row["dummy"] in (row["gates"] or []):
            self.fail(f"{where}.dummy {row['dummy']} is also one of its gates")
        return row

    def resistor(self, table, where):
        self.keys(table, {"name", "kind", "rings"}, where)
        kind = self.text(table, "kind", where)
        if kind not in RESISTOR_KINDS:
            self.fail(f"{where}.kind must be one of {', '.join(RESISTOR_KINDS)}")
        return {"name": self.text(table, "name", where, default=kind), "kind": kind,
                "rings": self.rings(table, where, nets_only=True)}
