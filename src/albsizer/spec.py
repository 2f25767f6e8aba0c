"""Sizing targets and the sizes files that the sizer writes and the netlists read."""

import dataclasses
import tomllib
from pathlib import Path

from . import FlowError

SPEC_KEYS = {
    "guard_band": float,
    "bench": {"cload_pf": float, "vcmi_v": float, "vocm": str, "iref_ua": float},
    "sensor": {"cs_ff": float, "cp_ff": float},
}
# A target names a limits file or gives its own rows and corners in the same format
OWN_LIMITS = {"kind": str, "kit": str, "corner": list, "spec": list}

MOS_KEYS = {"w": float, "l": float, "nf": int, "m": int}

SIZE_GROUPS = {
    "pair": {"device": str, "w": float, "l": float, "nf": int, "units": int, "dummies": int},
    "tail": MOS_KEYS,
    "sink": MOS_KEYS,
    "sink_cmfb": MOS_KEYS,
    "cascode_n": MOS_KEYS,
    "cascode_p": MOS_KEYS,
    "source": MOS_KEYS,
    "bias_ref": MOS_KEYS,
    "bias_mirror_n": MOS_KEYS,
    "bias_diode_p": MOS_KEYS,
    "bias_mirror_p": MOS_KEYS,
    "bias_casn": MOS_KEYS,
    "bias_casp": MOS_KEYS,
    "sense_res": {"w": float, "l": float, "m": int, "segments": int},
    "sense_cap": {"w": float, "l": float, "m": int},
    "cmfb_tail": MOS_KEYS,
    "cmfb_pair": MOS_KEYS,
    "cmfb_load": MOS_KEYS,
    "dac": {"bits": int, "units": list, "unit_w": float, "unit_l": float, "bias_units": int, "bias_w": float,
            "bias_l": float, "switch_w": float, "switch_l": float},
}

DEVICES = ("pfet_g5v0d10v5", "nfet_g5v0d10v5")
MIN_FINGER_W = 0.42
MIN_L = 0.5
SENSE_RES_W = 0.35
MIN_SEGMENT_L = 5.0
DAC_BITS = 6


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: not valid TOML ({error})") from None


def _check(path, data, schema, where=""):
    """Every key known, every value present and of its type."""
    for key in data:
        if key not in schema:
            raise FlowError(f"{path}: unknown key {where}{key}")
    for key, kind in schema.items():
        if key not in data:
            raise FlowError(f"{path}: missing value {where}{key}")
        value = data[key]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise FlowError(f"{path}: {where}{key} must be a table")
            _check(path, value, kind, f"{where}{key}.")
        elif kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise FlowError(f"{path}: {where}{key} must be a number, not {value!r}")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise FlowError(f"{path}: {where}{key} must be a whole number, not {value!r}")
        elif not isinstance(value, kind):
            raise FlowError(f"{path}: {where}{key} must be a {kind.__name__}, not {value!r}")


@dataclasses.dataclass(frozen=True)
class Pair:
    device: str
    w: float
    l: float
    nf: int
    units: int
    dummies: int


@dataclasses.dataclass(frozen=True)
class Mos:
    w: float
    l: float
    nf: int
    m: int


@dataclasses.dataclass(frozen=True)
class Passive:
    w: float
    l: float
    m: int


@dataclasses.dataclass(frozen=True)
class SenseLine:
    w: float
    l: float            # the whole line, as the schematic's one device
    m: int
    segments: int       # equal segments in the layout


@dataclasses.dataclass(frozen=True)
class Dac:
    bits: int
    units: tuple        # unit halves a side for each bit, LSB first
    unit_w: float
    unit_l: float
    bias_units: int
    bias_w: float
    bias_l: float
    switch_w: float
    switch_l: float


@dataclasses.dataclass(frozen=True)
class Sizes:
    pair: Pair
    tail: Mos
    sink: Mos
    sink_cmfb: Mos
    cascode_n: Mos
    cascode_p: Mos
    source: Mos
    bias_ref: Mos
    bias_mirror_n: Mos
    bias_diode_p: Mos
    bias_mirror_p: Mos
    bias_casn: Mos
    bias_casp: Mos
    sense_res: SenseLine
    sense_cap: Passive
    cmfb_tail: Mos
    cmfb_pair: Mos
    cmfb_load: Mos
    dac: Dac


@dataclasses.dataclass(frozen=True)
class Spec:
    path: Path
    limits: dict
    limits_path: Path
    guard_band: float
    bench: dict
    sensor: dict


def _check_finger(path, where, w, nf, l):
    if w / nf < MIN_FINGER_W or l < MIN_L:
        raise FlowError(f"{path}: {where} has a finger of {w / nf:g}/{l:g} um, "
                        f"under the device's minimum of {MIN_FINGER_W:g}/{MIN_L:g} um")


def read_sizes(path):
    """Every group of the sizes file, each with exactly its keys, checked before any netlist is written."""
    path = Path(path)
    data = read_toml(path)

    # Groups and keys
    for group in data:
        if group not in SIZE_GROUPS:
            raise FlowError(f"{path}: unknown group [{group}]")
    for group, keys in SIZE_GROUPS.items():
        if group not in data:
            raise FlowError(f"{path}: missing group [{group}]")
        if not isinstance(data[group], dict):
            raise FlowError(f"{path}: [{group}] must be a table, not {data[group]!r}")
        _check(path, data[group], keys, f"{group}.")

    # Values
    for group, values in data.items():
        for key, value in values.items():
            if key == "device" or (group, key) == ("dac", "units"):
                continue
            if (group, key) == ("pair", "dummies"):
                if value < 0:
                    raise FlowError(f"{path}: pair.dummies must be zero or more, not {value!r}")
            elif value <= 0:
                raise FlowError(f"{path}: {group}.{key} must be positive, not {value!r}")
    pair = data["pair"]
    if pair["device"] not in DEVICES:
        raise FlowError(f"{path}: pair.device {pair['device']!r} is none of {', '.join(DEVICES)}")
    if pair["units"] != 2:
        raise FlowError(f"{path}: pair.units must be 2, one unit of each side in each row of the quad")
    for group, keys in SIZE_GROUPS.items():
        if "nf" in keys:
            values = data[group]
            _check_finger(path, group, values["w"], values["nf"], values["l"])
    dac = data["dac"]
    _check_finger(path, "dac unit", dac["unit_w"], 1, dac["unit_l"])
    _check_finger(path, "dac bias", dac["bias_w"], 1, dac["bias_l"])
    _check_finger(path, "dac switch", dac["switch_w"], 1, dac["switch_l"])
    if abs(data["sense_res"]["w"] - SENSE_RES_W) > 1e-9:
        raise FlowError(f"{path}: sense_res.w must be {SENSE_RES_W:g} um, the width of the kit's "
                        f"res_xhigh_po_0p35 model, not {data['sense_res']['w']:g}")
    # ngspice ignores m and mult on the kit's xhigh_po resistor, whose body is a behavioural
    # resistor, so parallel copies would simulate as one.
    if data["sense_res"]["m"] != 1:
        raise FlowError(f"{path}: sense_res.m must be 1, because ngspice ignores m on the kit's "
                        f"xhigh_po resistor (set the value with sense_res.l)")
    if dac["bits"] != DAC_BITS:
        raise FlowError(f"{path}: dac.bits must be {DAC_BITS}, one for each of the pins TRIM5 to TRIM0, not {dac['bits']}")
    if len(dac["units"]) != dac["bits"]:
        raise FlowError(f"{path}: dac.units must have one entry for each of the {dac['bits']} bits, LSB first, "
                        f"not {len(dac['units'])}")
    for bit, units in enumerate(dac["units"]):
        if isinstance(units, bool) or not isinstance(units, int) or units <= 0:
            raise FlowError(f"{path}: dac.units[{bit}] must be a positive whole number of unit halves, not {units!r}")

    line = data["sense_res"]
    if line["segments"] % 2:
        raise FlowError(f"{path}: sense_res.segments must be even, so that both ends of a line sit on the same side, "
                        f"not {line['segments']}")
    if line["l"] / line["segments"] < MIN_SEGMENT_L:
        raise FlowError(f"{path}: sense_res.l over sense_res.segments is {line['l'] / line['segments']:g} um, "
                        f"under the shortest segment of {MIN_SEGMENT_L:g} um")

    dac["units"] = tuple(dac["units"])
    kinds = {"pair": Pair, "sense_res": SenseLine, "sense_cap": Passive, "dac": Dac}
    return Sizes(**{group: kinds.get(group, Mos)(**data[group]) for group in SIZE_GROUPS})


def read_spec(path, root="."):
    """Paths inside a target are relative to the project's root, as in signoff's files."""
    path = Path(path)
    root = Path(root)
    data = read_toml(path)
    own = {key: data.pop(key) for key in list(data) if key in OWN_LIMITS}
    limits_name = data.pop("limits", None)
    _check(path, data, SPEC_KEYS)
    if limits_name is not None and own:
        raise FlowError(f"{path}: give either limits or own [[corner]] and [[spec]] entries, not both")
    if limits_name is None and not own:
        raise FlowError(f"{path}: missing value limits (or own [[corner]] and [[spec]] entries)")
    if limits_name is not None:
        if not isinstance(limits_name, str):
            raise FlowError(f"{path}: limits must be a str, not {limits_name!r}")
        limits_path = root / limits_name
        limits = read_toml(limits_path)
    else:
        limits_path, limits = path, own
    for key, kind in OWN_LIMITS.items():
        if key in limits and not isinstance(limits[key], kind):
            raise FlowError(f"{limits_path}: {key} must be a {kind.__name__}")
    if not limits.get("spec") or not limits.get("corner"):
        raise FlowError(f"{limits_path}: no [[spec]] rows or no [[corner]] entries")
    for entry in limits["spec"] + limits["corner"]:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise FlowError(f"{limits_path}: every [[spec]] and [[corner]] entry needs a name")
    if not 0 <= data["guard_band"] < 1:
        raise FlowError(f"{path}: guard_band must lie between 0 and 1")
    return Spec(path, limits, limits_path, data["guard_band"], data["bench"], data["sensor"])
