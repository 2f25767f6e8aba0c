"""Sizing targets and the hand sizes that stand in for the sizer's output."""

import dataclasses
import tomllib
from pathlib import Path

from . import FlowError

SPEC_KEYS = {
    "limits": str,
    "guard_band": float,
    "bench": {"cload_pf": float, "vcmi_v": float, "vocm": str, "iref_ua": float},
    "sensor": {"cs_ff": float, "cp_ff": float},
    "sizes": {"pair": str},
}

PAIR_KEYS = {"pair": {"device": str, "w": float, "l": float, "nf": int, "units": int, "dummies": int}}

DEVICES = ("pfet_g5v0d10v5", "nfet_g5v0d10v5")


def _read_toml(path):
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
class Spec:
    path: Path
    limits: dict
    guard_band: float
    bench: dict
    sensor: dict
    pair: Pair
    pair_path: Path


def read_pair(path):
    data = _read_toml(path)
    _check(path, data, PAIR_KEYS)
    pair = Pair(**data["pair"])
    if pair.device not in DEVICES:
        raise FlowError(f"{path}: pair.device {pair.device!r} is none of {', '.join(DEVICES)}")
    if pair.w <= 0 or pair.l <= 0 or pair.nf < 1 or pair.units < 1 or pair.dummies < 0:
        raise FlowError(f"{path}: pair sizes must be positive")
    if pair.units != 2:
        raise FlowError(f"{path}: pair.units must be 2, one unit of each side in each row of the quad")
    if pair.w / pair.nf < 0.42 or pair.l < 0.5:
        raise FlowError(f"{path}: a finger of {pair.w / pair.nf:g}/{pair.l:g} um is under the device's minimum of 0.42/0.5 um")
    return pair


def read_spec(path, root="."):
    """Paths inside a target are relative to the project's root, as in signoff's files."""
    path = Path(path)
    root = Path(root)
    data = _read_toml(path)
    _check(path, data, SPEC_KEYS)
    limits_path = root / data["limits"]
    limits = _read_toml(limits_path)
    if not limits.get("spec") or not limits.get("corner"):
        raise FlowError(f"{limits_path}: no [[spec]] rows or no [[corner]] entries")
    if not 0 <= data["guard_band"] < 1:
        raise FlowError(f"{path}: guard_band must lie between 0 and 1")
    pair_path = root / data["sizes"]["pair"]
    return Spec(path, limits, data["guard_band"], data["bench"], data["sensor"], read_pair(pair_path), pair_path)
