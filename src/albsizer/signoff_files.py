"""The signoff configuration and limits file of a sized target."""

import json
import math
import re
from pathlib import Path

from . import FlowError
from .netlist import write_atomic
from .spec import read_spec, read_toml

PROJECT_CONFIG = "signoff/fc_ota.toml"
CELLS = ("fc_ota_pair", "fc_ota_sense", "fc_ota_dac", "fc_ota_core", "fc_ota")
KIND = "analog"
KIT = "sky130"
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap", "hbt", "lib", "params")
ROW_KEYS = ("name", "figure", "min", "max", "unit", "stretch", "samples", "statistic", "corners", "reason", "at",
            "out_of_reach", "cell", "about")

# The servo's input bound is twice the largest DAC full scale at the input with 20 % margin, as for
# the default design: an offset the DAC can trim and the shift of a full-scale code
VIN_MARGIN = 1.2


def _toml(value, where):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise FlowError(f"{where} is {value}, which signoff can't judge")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item, where) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_toml(item, f'{where}.{key}')}" for key, item in value.items()) + "}"
    raise FlowError(f"{where}: can't write {value!r} into TOML")


def _entry(table, values, where):
    lines = [f"[[{table}]]"] + [f"{key} = {_toml(value, f'{where}.{key}')}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def bench_params(bench):
    """A target's bench conditions as the .params of benches/*.sp."""
    return {"cload": f"{bench.cload * 1e12:g}p", "iref": f"{bench.iref * 1e6:g}u", "vcmi": bench.vcmi,
            "vocm": f"{{{bench.vocm_ratio:g}*vdd}}"}


def trim_range(values):
    """vin_max in volts from design.json's values: twice the largest DAC full scale at the input, with its margin."""
    return 2 * VIN_MARGIN * max(corner["dac_full_scale_mv"] for corner in values.values()) * 1e-3


def checked_limits(target, root="."):
    """The target's corners and rows, refused before sizing where signoff could not take them."""
    spec = read_spec(target.path, root)
    limits = spec.limits
    kind, kit = limits.get("kind", KIND), limits.get("kit", KIT)
    if kind != KIND:
        raise FlowError(f"{spec.limits_path}: kind must be {KIND!r}, not {kind!r}")
    if kit != KIT:
        raise FlowError(f"{spec.limits_path}: kit must be {KIT!r}, the kit of the device tables, not {kit!r}")
    for table, keys in (("corner", CORNER_KEYS), ("spec", ROW_KEYS)):
        for entry in limits[table]:
            unknown = [key for key in entry if key not in keys]
            if unknown:
                raise FlowError(f"{spec.limits_path}: [[{table}]] {entry['name']} has the unknown key {unknown[0]}")
    return spec


def limits_text(target, values, root="."):
    spec = checked_limits(target, root)
    limits = spec.limits
    params = {**bench_params(target.bench), "vin_max": f"{trim_range(values) * 1e3:.4g}m"}

    # Corners with the bench conditions
    entries = []
    for corner in limits["corner"]:
        where = f"{spec.limits_path}: corner {corner['name']}"
        own = corner.get("params", {})
        clash = [key for key in params if key in own and str(own[key]) != str(params[key])]
        if clash:
            raise FlowError(f"{where} sets {clash[0]} = {own[clash[0]]!r} against the target's {params[clash[0]]!r}")
        entries.append(_entry("corner", {**corner, "params": {**own, **params}}, where))

    # Rows as the target gives them
    entries += [_entry("spec", row, f"{spec.limits_path}: row {row['name']}") for row in limits["spec"]]

    head = [f"# Specification of fc_ota for {target.path}, written by albsizer size; do not edit",
            f"kind = {_toml(limits.get('kind', KIND), 'kind')}", f"kit = {_toml(limits.get('kit', KIT), 'kit')}", "", ""]
    return "\n".join(head) + "\n".join(entries)


def _project_config(root):
    path = Path(root) / PROJECT_CONFIG
    config = read_toml(path)
    ports = {cell.get("name"): cell.get("ports") for cell in config.get("cell", [])}
    missing = [cell for cell in CELLS if not ports.get(cell)]
    if missing:
        raise FlowError(f"{path}: no ports of cell {missing[0]}")
    if not config.get("bench"):
        raise FlowError(f"{path}: no [[bench]] entries")
    return config, ports


def _from_root(path, root):
    """A path as signoff reads it, relative to the project's root where it lies inside."""
    path = Path(path).resolve()
    try:
        return path.relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def config_name(target):
    """target_STEM, a name of its own. A configuration named fc_ota would be held to the locked
    limits file and to the default design's rows in signoff/pending, and its runs would share
    build/signoff/fc_ota with the sign-off."""
    return "target_" + re.sub(r"[^A-Za-z0-9_]", "_", Path(target.path).stem)


def config_text(target, out, name, root="."):
    project, ports = _project_config(root)
    folder = _from_root(out, root)
    lines = [f"# signoff configuration of fc_ota for {target.path}, written by albsizer size; do not edit",
             f"include = {_toml(f'{folder}/{name}.limits.toml', 'include')}", "",
             "[library]", f"cells = {_toml(list(CELLS), 'cells')}",
             f"layout = {_toml(folder + '/gds/{cell}.gds', 'layout')}",
             f"schematic = {_toml(folder + '/{cell}.spice', 'schematic')}", "",
             f"# The layouts come from make layout DESIGN={folder}"]

    # Cells, benches and the project's own rows, as in signoff/fc_ota.toml
    entries = [_entry("cell", {"name": cell, "ports": ports[cell]}, f"cell {cell}") for cell in CELLS]
    entries += [_entry("bench", bench, f"{PROJECT_CONFIG}: bench") for bench in project["bench"]]
    entries += [_entry("spec", row, f"{PROJECT_CONFIG}: row") for row in project.get("spec", [])]
    return "\n".join(lines) + "\n" + "\n".join(entries)


def texts(target, values, out, root=".", name=None):
    """{file name: text} of the limits file and the configuration, made before anything is written.
    signoff names the configuration's runs and its rows in signoff/pending after the file."""
    name = name or config_name(target)
    return {f"{name}.limits.toml": limits_text(target, values, root),
            f"{name}.toml": config_text(target, out, name, root)}


def write(files, out):
    for name, text in files.items():
        write_atomic(Path(out) / name, text)
