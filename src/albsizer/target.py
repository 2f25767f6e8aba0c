"""Sizing targets: their rows, corners and bench conditions."""

import dataclasses
import math
from pathlib import Path

from . import FlowError


# Rows the sizer predicts, by the figure that the benches print
FIGURES = {
    "ac.gain_db": "dc_gain",
    "ac.gbw_mhz": "gbw",
    "loop_dm.pm_deg": "pm_differential",
    "loop_cm.pm_deg": "pm_common_mode",
    "noise.vn_nv": "input_noise",
    "op.idd_ua": "supply_current",
    "trim.vos_trimmed_mv": "trimmed_offset",
    "swing.vout_ppd_v": "output_swing",
    "op.vcm_error_mv": "cm_error",
    "fc_ota.area_um2": "area",
}


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    quantity: str
    low: float
    high: float
    stretch: bool
    unit: str
    corners: tuple = ()      # the corners that judge the row; all when empty

    def judged(self, corner):
        return not self.corners or corner in self.corners

    def _linear(self, value):
        """Rows in dB take their guard band on the linear value, so 60 dB with 10 % is 60.83 dB."""
        return 10 ** (value / 20) if self.unit == "dB" else value

    def margin(self, value, guard=0.0):
        """Relative distance inside the bound with the guard band; negative when the row fails."""
        if value is None or not math.isfinite(value):
            return -math.inf
        value = self._linear(value)
        margins = []
        if self.low is not None:
            margins.append(value / (self._linear(self.low) * (1 + guard)) - 1)
        if self.high is not None:
            margins.append(1 - value / (self._linear(self.high) * (1 - guard)))
        return min(margins)

    def guarded(self, guard):
        """The bound moved inside by the guard band: the lower one for a min row, else the upper one."""
        scale = 1 + guard if self.low is not None else 1 - guard
        bound = self.low if self.low is not None else self.high
        return bound + 20 * math.log10(scale) if self.unit == "dB" else bound * scale

    def worst(self, values):
        """Name of the judged corner whose value lies nearest the bound; the first of equals."""
        judged = [name for name in values if self.judged(name)]
        if not judged:
            raise FlowError(f"row {self.name} is judged at none of the corners {', '.join(values)}")
        return min(judged, key=lambda name: self.margin(values[name]))

    def bound(self):
        return " and ".join(part for part in (
            f"at least {self.low:g}" if self.low is not None else "",
            f"at most {self.high:g}" if self.high is not None else "") if part) + f" {self.unit}"


def target_rows(limits, where):
    rows = []
    for spec in limits["spec"]:
        figure = spec.get("figure")
        if figure not in FIGURES:
            raise FlowError(f"{where}: the sizer has no prediction for row {spec.get('name')!r} (figure {figure!r})")
        if "min" not in spec and "max" not in spec:
            raise FlowError(f"{where}: row {spec['name']!r} has neither min nor max")
        # Mismatch rows run at the typical corner unless they name their corners
        corners = tuple(spec.get("corners") or (["tt"] if "samples" in spec else []))
        rows.append(Row(spec["name"], FIGURES[figure], spec.get("min"), spec.get("max"),
                        bool(spec.get("stretch", False)), spec.get("unit", ""), corners))
    quantities = [row.quantity for row in rows]
    if "supply_current" not in quantities:
        raise FlowError(f"{where}: the sizer needs a supply_current row to bound its search")
    return rows


def target_corners(limits, where):
    corners = []
    for entry in limits["corner"]:
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "nominal"), entry.get("cap", "nominal")))
        except (KeyError, TypeError, ValueError):
            raise FlowError(f"{where}: corner {entry.get('name', entry)!r} needs name, process, vdd and temp") from None
    return corners


@dataclasses.dataclass
class Bench:
    cload: float
    vcmi: float
    vocm_ratio: float
    iref: float
    cs: float
    cp: float



@dataclasses.dataclass(frozen=True)
class Target:
    path: Path
    rows: list
    corners: list
    guard_band: float
    bench: Bench


def read_target(path, root="."):
    from .spec import read_spec

    spec = read_spec(path, root)
    bench = Bench(cload=spec.bench["cload_pf"] * 1e-12, vcmi=spec.bench["vcmi_v"], vocm_ratio=_vocm_ratio(spec),
                  iref=spec.bench["iref_ua"] * 1e-6, cs=spec.sensor["cs_ff"] * 1e-15, cp=spec.sensor["cp_ff"] * 1e-15)
    return Target(Path(path), target_rows(spec.limits, spec.path), target_corners(spec.limits, spec.path),
                  spec.guard_band, bench)


def _vocm_ratio(spec):
    text = spec.bench["vocm"].replace(" ", "")
    if text == "vdd/2":
        return 0.5
    raise FlowError(f"{spec.path}: bench.vocm must be \"vdd/2\", not {spec.bench['vocm']!r}")

