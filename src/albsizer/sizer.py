"""Sizing of fc_ota from the device tables.

The sizer picks an inversion level and a length for each device group, derives every width
from the tables' current density and predicts each row of the specification at each corner
from the node voltages and small-signal values that the tables give for the sized circuit.
For each load choice it finds the lowest pair current at which every hard row holds its guard
band at its worst corner, and of the designs near the lowest supply current it keeps the one
inside the area row with the widest output swing. No circuit is simulated here.
"""

import bisect
import dataclasses
import json
import math
import tempfile
import time
from pathlib import Path

import numpy as np

from . import FlowError
from . import kit
from .netlist import write_atomic
from .spec import Dac, Mos, Pair, Passive, Sizes, read_sizes
from .tables import load, mismatch_coefficient, table_name

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
KEYS = ("ID", "GM", "GMB", "GDS", "VDSAT", "CGG", "CGS", "CGD", "CDD", "SID")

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
# Rows that more current helps, and how the needed current follows the predicted figure
CURRENT_BOUND = {"gbw": 1.0, "input_noise": 2.0}

# Loop benches: 1 pF from each output to the opposite input
LOOP_CF = 1e-12

# Design rules
UNIT_CURRENT = 2.5e-6          # mirror unit of the NMOS and PMOS bias lines
GRID_UM = 0.05
MIN_W = 0.42
MAX_FINGER_W = 10.0
PAIR_LENGTHS = (0.5, 0.8, 1.0, 1.5, 2.0)
PAIR_GMID = (12.0, 15.0)       # moderate inversion at tt
PAIR_DUMMIES = 4
SNR_ETA = 1.0 / 3.0            # gate capacitance at (2 Cs + Cp) / 3
SINK_LENGTH = 8.0
SINK_GMIDS = (4.0, 5.0, 6.0, 8.0, 10.0)
SOURCE_CHOICES = tuple((l, g) for l in (4.0, 8.0) for g in (4.0, 5.0, 6.0, 8.0, 10.0))
CASCODE_L = 1.0
CASCODE_GMID = {NFET: 12.0, PFET: 10.0}
DIODE_LENGTHS = (8.0, 4.0, 2.0, 1.0)
FOLD_MARGIN = 0.1              # folding nodes and source drains above saturation, worst corner
CMFB_L = 1.0
CMFB_GMID = 15.0
CMFB_CROSSOVER = 1.0 / 3.0     # of the mirror pole
CMFB_SHARE = (0.15, 0.5)       # controlled part of the sink current
SENSE_TRANSFER = 0.85          # VCMS over the output common mode above the sense poles
SENSE_RES_W = 0.35
SENSE_RES_MIN_L = 1000.0
DAC_BITS = 6
DAC_UNIT = (1.0, 8.0)
DAC_BIAS_RATIO = 2             # full scale over the bias line current
DAC_SIGMAS = 5.0
DAC_LSB_MAX = 0.25e-3
MAX_ATTEMPTS = 12
SUPPLY_TOLERANCE = 0.15         # designs this close to the lowest supply current count as equal

# Footprints for the area estimate (um)
MOS_MARGIN = (1.2, 1.0)        # added to w and l of each device
GROUP_FACTOR = 2.0             # guard rings and spacing around the device groups
RES_PITCH = 0.56               # line and its xhrpoly spacing
MIM_MARGIN = 2.0
ROUTING_FACTOR = 1.15


# Device tables

class Curves:
    """One device at one corner, interpolated linearly on the table's grid at one of its lengths.

    pygmid's Lookup does the same multilinear interpolation; this one slices the grid at one
    length and drain and body voltage first, which the sizer's thousands of lookups need.
    """

    def __init__(self, path):
        self.path = Path(path)
        data = load(self.path)
        self.width = float(data["W"])
        self.lengths = [float(value) for value in np.atleast_1d(data["L"])]
        self.grid = tuple(np.asarray(data[key], dtype=float) for key in ("VGS", "VDS", "VSB"))
        self.axes = tuple(list(map(float, axis)) for axis in self.grid)
        self.values = np.stack([np.asarray(data[key], dtype=float) for key in KEYS], axis=-1)
        self._planes = {}

    def _index(self, l):
        for index, value in enumerate(self.lengths):
            if abs(value - l) < 1e-9:
                return index
        raise FlowError(f"{self.path}: no length {l:g} um in the table (it has {', '.join(f'{x:g}' for x in self.lengths)})")

    @staticmethod
    def _weights(axis, value):
        value = min(max(float(value), axis[0]), axis[-1])
        upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
        fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return upper - 1, upper, fraction

    def sweep(self, l, vds, vsb=0.0):
        """Every key over the VGS grid at one length, drain and body voltage."""
        key = (self._index(l), round(float(vds), 5), round(float(vsb), 5))
        if key not in self._planes:
            block = self.values[key[0]]
            d0, d1, u = self._weights(self.axes[1], vds)
            b0, b1, v = self._weights(self.axes[2], vsb)
            plane = ((1 - u) * (1 - v) * block[:, d0, b0] + u * (1 - v) * block[:, d1, b0]
                     + (1 - u) * v * block[:, d0, b1] + u * v * block[:, d1, b1])
            # The rising part of ID over VGS, for solving VGS from a current density
            ids = plane[:, 0] / self.width
            keep = np.concatenate([[True], np.diff(ids) > 0])
            self._planes[key] = (plane, self.grid[0][keep], ids[keep])
        return self.grid[0], self._planes[key][0]

    def at(self, l, vgs, vds, vsb=0.0):
        grid, plane = self.sweep(l, vds, vsb)
        g0, g1, t = self._weights(self.axes[0], vgs)
        return dict(zip(KEYS, (1 - t) * plane[g0] + t * plane[g1]))

    def vgs_for_density(self, l, density, vds, vsb=0.0):
        self.sweep(l, vds, vsb)
        _, vgs, ids = self._planes[(self._index(l), round(float(vds), 5), round(float(vsb), 5))]
        if not ids[0] < density < ids[-1]:
            raise FlowError(f"{self.path}: a current density of {density * 1e6:.4g} uA/um at L = {l:g} um "
                            f"lies outside the table")
        return float(np.interp(density, ids, vgs))

    def density_for_gmid(self, l, gmid, vds, vsb=0.0):
        """ID/W and the per-width values where gm/ID falls to gmid on the strong-inversion side."""
        vgs, values = self.sweep(l, vds, vsb)
        current = values[:, 0]
        ratio = np.where(current > 0, values[:, 1] / np.maximum(current, 1e-30), 0.0)
        peak = int(np.argmax(ratio))
        falling = ratio[peak:]
        if not falling[-1] < gmid < falling[0]:
            raise FlowError(f"{self.path}: gm/ID = {gmid:g} is out of the table's range at L = {l:g} um")
        # np.interp needs a rising abscissa
        target = float(np.interp(-gmid, -falling, vgs[peak:]))
        point = self.at(l, target, vds, vsb)
        return point["ID"] / self.width, target, point


@dataclasses.dataclass(frozen=True)
class Op:
    """A device at its operating point; capacitances and noise for its whole width."""
    current: float
    vgs: float
    vds: float
    vsb: float
    gm: float
    gmb: float
    gds: float
    vdsat: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float
    sid: float


def bias(curves, l, w, current, vds, vsb=0.0):
    if current <= 0 or w <= 0:
        raise FlowError(f"a device of {w:g}/{l:g} um is asked to carry {current * 1e6:.3g} uA")
    vgs = curves.vgs_for_density(l, current / w, vds, vsb)
    point = curves.at(l, vgs, vds, vsb)
    scale = w / curves.width
    return Op(current, vgs, vds, vsb, point["GM"] * scale, point["GMB"] * scale, point["GDS"] * scale,
              point["VDSAT"], point["CGG"] * scale, point["CGS"] * scale, point["CGD"] * scale,
              point["CDD"] * scale, point["SID"] * scale)


def diode(curves, l, w, current, vsb=0.0):
    vds = 1.0
    for _ in range(6):
        op = bias(curves, l, w, current, vds, vsb)
        if abs(op.vgs - vds) < 1e-4:
            break
        vds = op.vgs
    return op


def density(curves, l, vgs, vds, vsb=0.0):
    return curves.at(l, vgs, vds, vsb)["ID"] / curves.width


# Target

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

    def margin(self, value, guard=0.0):
        """Relative distance inside the bound with the guard band; negative when the row fails."""
        if value is None or not math.isfinite(value):
            return -math.inf
        margins = []
        if self.low is not None:
            margins.append(value / (self.low * (1 + guard)) - 1)
        if self.high is not None:
            margins.append(1 - value / (self.high * (1 - guard)))
        return min(margins)

    def guarded(self, guard):
        """The bound moved inside by the guard band: the lower one for a min row, else the upper one."""
        return self.low * (1 + guard) if self.low is not None else self.high * (1 - guard)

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


# The tables of a target

class Kit:
    """Both devices at every corner of a target, from the table folder."""

    def __init__(self, corners, folder="build/tables"):
        self.folder = Path(folder)
        self.curves = {}
        for corner in corners:
            for device in (NFET, PFET):
                key = (device, corner.process, int(corner.temp))
                if key not in self.curves:
                    path = self.folder / f"{table_name(device, corner.process, corner.temp)}.pkl"
                    if not path.is_file():
                        raise FlowError(f"no table {path} for corner {corner.name}: run 'make spec-tables'")
                    self.curves[key] = Curves(path)
        self.avt = {device: mismatch_coefficient(device) for device in (NFET, PFET)}

    def __call__(self, device, corner):
        return self.curves[(device, corner.process, int(corner.temp))]


# Sizes and currents

def _grid(value):
    return max(GRID_UM, round(value / GRID_UM) * GRID_UM)


def _fingers(w):
    """Fingers of at most MAX_FINGER_W, an even count once there is more than one."""
    nf = max(1, math.ceil(w / MAX_FINGER_W - 1e-9))
    return nf + nf % 2 if nf > 1 else nf


def mos(w_total, l, m=1, grid=GRID_UM):
    """A group of m devices of w_total / m each, in fingers of at most MAX_FINGER_W."""
    w = w_total / m
    nf = _fingers(w)
    finger = max(MIN_W, max(grid, round(w / nf / grid) * grid))
    return Mos(w=round(finger * nf, 4), l=l, nf=nf, m=m)


def width(group):
    return group.w * group.m


@dataclasses.dataclass(frozen=True)
class Currents:
    ref: float
    mirror_n: float      # MB1 and MB7 each
    mirror_p: float      # MB5
    tail: float
    pair: float          # each side
    source: float        # each side
    sink_fixed: float    # M5A and M6A each
    cmfb_tail: float
    dac_line: float
    dac_half: float
    dac_full: float      # all unit halves together

    @property
    def sink_total(self):
        return self.pair + self.source + self.dac_full / 2

    @property
    def supply(self):
        return (self.ref + 2 * self.mirror_n + self.mirror_p + self.tail + 2 * self.source + self.cmfb_tail
                + self.dac_line + self.dac_full)


def _same_length(groups, line):
    lengths = {name: length for name, length in groups}
    if len(set(lengths.values())) > 1:
        raise FlowError(f"the devices on the {line} line differ in length ({', '.join(f'{k} {v:g}' for k, v in lengths.items())}); "
                        "the sizer mirrors currents by width alone")


def currents(sizes, iref):
    """Every branch current that the mirror ratios set from the reference."""
    _same_length([("bias_ref", sizes.bias_ref.l), ("bias_mirror_n", sizes.bias_mirror_n.l), ("sink", sizes.sink.l),
                  ("dac bias", sizes.dac.bias_l)], "IBIAS")
    _same_length([("bias_diode_p", sizes.bias_diode_p.l), ("tail", sizes.tail.l), ("source", sizes.source.l),
                  ("bias_mirror_p", sizes.bias_mirror_p.l), ("cmfb_tail", sizes.cmfb_tail.l)], "VBP")
    _same_length([("cmfb_load", sizes.cmfb_load.l), ("sink_cmfb", sizes.sink_cmfb.l)], "CMFB")
    reference = width(sizes.bias_ref)
    mirror_n = iref * width(sizes.bias_mirror_n) / reference
    diode_p = width(sizes.bias_diode_p)
    tail = mirror_n * width(sizes.tail) / diode_p
    line = iref * sizes.dac.bias_w / reference
    half = line / sizes.dac.bias_units
    return Currents(ref=iref, mirror_n=mirror_n, mirror_p=mirror_n * width(sizes.bias_mirror_p) / diode_p,
                    tail=tail, pair=tail / 2, source=mirror_n * width(sizes.source) / diode_p,
                    sink_fixed=iref * width(sizes.sink) / reference,
                    cmfb_tail=mirror_n * width(sizes.cmfb_tail) / diode_p,
                    dac_line=line, dac_half=half, dac_full=2 * (2 ** sizes.dac.bits - 1) * half)


# Prediction

@dataclasses.dataclass
class Bench:
    cload: float
    vcmi: float
    vocm_ratio: float
    iref: float
    cs: float
    cp: float


@dataclasses.dataclass
class Point:
    """Node voltages and devices of the sized circuit at one corner, outputs at VOCM."""
    corner: Corner
    vocm: float
    fold: float
    source_drain: float
    tail_node: float
    vcasn: float
    vcasp: float
    ctail: float
    ops: dict


def _settle(function, start, steps=6):
    """Fixed point of a node voltage: function(v) gives the voltage it implies and the device on it."""
    value = start
    for _ in range(steps):
        op = function(value)
        new = op[0]
        if abs(new - value) < 1e-4:
            break
        value = new
    return op


def operating_point(sizes, flow, bench, kit_tables, corner):
    n, p = kit_tables(NFET, corner), kit_tables(PFET, corner)
    vdd = corner.vdd
    vocm = bench.vocm_ratio * vdd
    pair_w = sizes.pair.w * sizes.pair.units
    ops = {}

    ops["ref"] = diode(n, sizes.bias_ref.l, width(sizes.bias_ref), flow.ref)
    ops["casn_diode"] = diode(n, sizes.bias_casn.l, width(sizes.bias_casn), flow.mirror_p)
    ops["casp_diode"] = diode(p, sizes.bias_casp.l, width(sizes.bias_casp), flow.mirror_n)
    vcasn = ops["casn_diode"].vgs
    vcasp = vdd - ops["casp_diode"].vgs

    # Folding node under the NMOS cascode
    def fold(v):
        op = bias(n, sizes.cascode_n.l, width(sizes.cascode_n), flow.source, max(vocm - v, 0.05), max(v, 0.0))
        return vcasn - op.vgs, op
    v_fold, ops["cascode_n"] = _settle(fold, 0.5)

    # Drain of the PMOS source under the PMOS cascode
    def upper(v):
        op = bias(p, sizes.cascode_p.l, width(sizes.cascode_p), flow.source, max(vdd - v - vocm, 0.05), max(v, 0.0))
        return vdd - (vcasp + op.vgs), op
    vsd_source, ops["cascode_p"] = _settle(upper, 0.4)

    def pair(v):
        op = bias(p, sizes.pair.l, pair_w, flow.pair, max(v - v_fold, 0.05), 0.0)
        return bench.vcmi + op.vgs, op
    tail_node, ops["pair"] = _settle(pair, bench.vcmi + 1.0)

    ops["tail"] = bias(p, sizes.tail.l, width(sizes.tail), flow.tail, vdd - tail_node)
    ops["source"] = bias(p, sizes.source.l, width(sizes.source), flow.source, vsd_source)
    ops["sink"] = bias(n, sizes.sink.l, width(sizes.sink), flow.sink_fixed, v_fold)
    controlled = flow.sink_total - flow.sink_fixed
    if controlled <= 0:
        raise FlowError(f"at {corner.name} the fixed sinks carry all of the folding-node current, "
                        "so the common-mode loop has nothing to control")
    ops["sink_cmfb"] = bias(n, sizes.sink_cmfb.l, width(sizes.sink_cmfb), controlled, v_fold)
    k = width(sizes.sink_cmfb) / width(sizes.cmfb_load)
    ops["cmfb_load"] = diode(n, sizes.cmfb_load.l, width(sizes.cmfb_load), controlled / k)

    def error_pair(v):
        op = bias(p, sizes.cmfb_pair.l, width(sizes.cmfb_pair), flow.cmfb_tail / 2,
                  max(v - ops["cmfb_load"].vgs, 0.05), 0.0)
        return vocm + op.vgs, op
    ctail, ops["cmfb_pair"] = _settle(error_pair, vocm + 1.0)
    ops["cmfb_tail"] = bias(p, sizes.cmfb_tail.l, width(sizes.cmfb_tail), flow.cmfb_tail, vdd - ctail)

    dac = sizes.dac
    ops["dac_units"] = bias(p, dac.unit_l, dac.unit_w * 2 * (2 ** dac.bits - 1), flow.dac_full, vdd - v_fold)
    ops["dac_diode"] = diode(p, dac.unit_l, dac.unit_w * dac.bias_units, flow.dac_line)
    ops["dac_feed"] = bias(n, dac.bias_l, dac.bias_w, flow.dac_line, vdd - ops["dac_diode"].vgs)
    return Point(corner, vocm, v_fold, vsd_source, tail_node, vcasn, vcasp, ctail, ops)


def _parallel(*conductances):
    return 1 / sum(conductances)


def _degrees(ratio):
    return math.degrees(math.atan(ratio))


def predict(sizes, bench, kit_tables, corner, dac_line_noise=True, with_swing=True):
    """Every figure at one corner, with the values it came from.

    dac_line_noise counts the DAC bias line's noise at full magnitude; the placeholder DAC
    without switches feeds half its units to each side, which makes that noise common mode.
    """
    flow = currents(sizes, bench.iref)
    point = operating_point(sizes, flow, bench, kit_tables, corner)
    ops = point.ops
    pair, cas_n, cas_p = ops["pair"], ops["cascode_n"], ops["cascode_p"]

    # Output node
    c_line = kit.xhigh_po_capacitance(sizes.sense_res.l, sizes.sense_res.w, corner.cap, corner.process)
    c_bridge = kit.mim_capacitance(sizes.sense_cap.w, sizes.sense_cap.l, sizes.sense_cap.m, corner.cap)
    r_sense = kit.xhigh_po_resistance(sizes.sense_res.l, sizes.sense_res.w, corner.res, corner.process, corner.temp)
    c_devices = cas_n.cdd + cas_p.cdd
    c_out = bench.cload + c_bridge + c_line / 2 + c_devices
    gm1 = pair.gm

    # Output resistance
    r_fold = _parallel(ops["sink"].gds, ops["sink_cmfb"].gds, pair.gds, ops["dac_units"].gds / 2)
    gm7 = cas_n.gm + cas_n.gmb
    r_down = (1 + gm7 * r_fold) / cas_n.gds + r_fold
    r_src = 1 / ops["source"].gds
    gm9 = cas_p.gm + cas_p.gmb
    r_up = (1 + gm9 * r_src) / cas_p.gds + r_src
    r_out = _parallel(1 / r_down, 1 / r_up, 1 / r_sense)
    into_cascode = gm7 * r_fold / (1 + gm7 * r_fold)
    gain = gm1 * into_cascode * r_out

    # Noise currents at the folding and source nodes, which divide between sinks and cascode as the
    # signal current does, referred to the differential input
    side = (pair.sid + ops["sink"].sid + ops["sink_cmfb"].sid + ops["source"].sid
            + cas_n.sid / (1 + gm7 * r_fold) ** 2 + cas_p.sid / (1 + gm9 * r_src) ** 2)
    dac = ops["dac_units"].sid
    if dac_line_noise:
        ratio = flow.dac_full / flow.dac_line
        dac += ratio ** 2 * (ops["dac_diode"].sid + ops["dac_feed"].sid + (flow.dac_line / flow.ref) ** 2 * ops["ref"].sid)
    noise = math.sqrt(2 * side + dac) / gm1

    # Differential loop: unity capacitive feedback through LOOP_CF
    beta = LOOP_CF / (LOOP_CF + pair.cgg)
    c_loop = c_out + LOOP_CF * pair.cgg / (LOOP_CF + pair.cgg)
    crossover_dm = beta * gm1 / (2 * math.pi * c_loop)
    c_fold = pair.cdd + ops["sink"].cdd + ops["sink_cmfb"].cdd + cas_n.cgs + ops["dac_units"].cdd / 2
    pole_fold = gm7 / (2 * math.pi * c_fold)
    pole_source = gm9 / (2 * math.pi * (ops["source"].cdd + cas_p.cgs))
    pm_dm = 90 - _degrees(crossover_dm / pole_fold) - _degrees(crossover_dm / pole_source)

    # Common-mode loop
    load, controlled, error = ops["cmfb_load"], ops["sink_cmfb"], ops["cmfb_pair"]
    k = width(sizes.sink_cmfb) / width(sizes.cmfb_load)
    c_vcms = c_line + error.cgg
    transfer = 2 * c_bridge / (2 * c_bridge + c_vcms)
    c_cm = bench.cload + c_line / 2 + c_devices + LOOP_CF * pair.cgd / (LOOP_CF + pair.cgd)
    crossover_cm = k * error.gm / 2 * transfer / (2 * math.pi * c_cm)
    pole_mirror = load.gm / (2 * math.pi * (load.cgg + load.cdd + 2 * controlled.cgg + error.cdd))
    pm_cm = (90 - _degrees(crossover_cm / pole_mirror) - _degrees(crossover_cm / pole_fold)
             - _degrees(crossover_cm / pole_source))
    loop_gain_cm = k * error.gm / 2 * _parallel(1 / r_down, 1 / r_up)

    # Swing: the differential output range over which the incremental gain stays within 6 dB of its peak
    swing = output_swing(sizes, flow, kit_tables, corner, point, gm1, (r_fold, r_src, r_sense)) if with_swing else math.nan

    # Common-mode error from the mirror currents with their drain voltages
    cm_error = _cm_error(sizes, flow, bench, kit_tables, corner, point)

    # Offset: threshold mismatch of the pair, the sinks and the sources
    sigma = offset_sigma(sizes, kit_tables, ops)
    lsb = 2 * flow.dac_half / gm1

    figures = {
        "dc_gain": kit.db(gain),
        "gbw": gm1 / (2 * math.pi * c_out) / 1e6,
        "pm_differential": pm_dm,
        "pm_common_mode": pm_cm,
        "input_noise": noise * 1e9,
        "supply_current": flow.supply * 1e6,
        "trimmed_offset": lsb * 1e3,
        "output_swing": swing,
        "cm_error": cm_error * 1e3,
        "area": area(sizes),
    }
    values = {
        "gm1_us": gm1 * 1e6,
        "pair_gmid": gm1 / pair.current,
        "pair_gate_ff": (pair.cgs + (1 + gm1 / gm7) * pair.cgd) * 1e15,
        "c_out_ff": c_out * 1e15,
        "c_sense_line_ff": c_line * 1e15,
        "c_bridge_ff": c_bridge * 1e15,
        "r_sense_mohm": r_sense / 1e6,
        "r_out_mohm": r_out / 1e6,
        "r_cascodes_mohm": _parallel(1 / r_down, 1 / r_up) / 1e6,
        "gain_gm_us": gm1 * into_cascode * 1e6,
        "crossover_dm_mhz": crossover_dm / 1e6,
        "pole_fold_mhz": pole_fold / 1e6,
        "pole_source_mhz": pole_source / 1e6,
        "crossover_cm_mhz": crossover_cm / 1e6,
        "pole_mirror_mhz": pole_mirror / 1e6,
        "loop_gain_cm_db": kit.db(loop_gain_cm),
        "sense_transfer": transfer,
        "fold_v": point.fold,
        "fold_margin_v": point.fold - ops["sink"].vdsat,
        "source_margin_v": point.source_drain - ops["source"].vdsat,
        "tail_margin_v": corner.vdd - point.tail_node - ops["tail"].vdsat,
        "offset_sigma_mv": sigma * 1e3,
        "dac_full_scale_mv": flow.dac_full / gm1 * 1e3,
        "noise_pair_nv": math.sqrt(2 * pair.sid) / gm1 * 1e9,
        "noise_sinks_nv": math.sqrt(2 * (ops["sink"].sid + ops["sink_cmfb"].sid)) / gm1 * 1e9,
        "noise_sources_nv": math.sqrt(2 * ops["source"].sid) / gm1 * 1e9,
        "noise_dac_nv": math.sqrt(dac) / gm1 * 1e9,
    }
    return {"figures": {key: float(value) for key, value in figures.items()},
            "values": {key: float(value) for key, value in values.items()}}


SWING_STEP = 0.02


def output_swing(sizes, flow, kit_tables, corner, point, gm1, resistances):
    """Differential swing (Vppd) at which gm1 times the mean output resistance of the two sides halves.

    Each output moves by half the differential voltage from VOCM, and the NMOS or PMOS cascode
    under it carries the branch current at the drain voltage left to it, into the triode region
    that the tables cover down to VDS = 0. The cascode gate nodes and currents are held at
    their operating point.
    """
    n, p = kit_tables(NFET, corner), kit_tables(PFET, corner)
    r_fold, r_src, r_sense = resistances
    v_source = corner.vdd - point.source_drain

    def resistance(v):
        try:
            down = bias(n, sizes.cascode_n.l, width(sizes.cascode_n), flow.source, v - point.fold, point.fold)
            up = bias(p, sizes.cascode_p.l, width(sizes.cascode_p), flow.source, v_source - v, point.source_drain)
        except FlowError:
            return 0.0
        r_down = (1 + (down.gm + down.gmb) * r_fold) / down.gds + r_fold
        r_up = (1 + (up.gm + up.gmb) * r_src) / up.gds + r_src
        return _parallel(1 / r_down, 1 / r_up, 1 / r_sense)

    def gain(vd):
        return gm1 * (resistance(point.vocm + vd / 2) + resistance(point.vocm - vd / 2)) / 2

    peak = gain(0.0)
    vd = 0.0
    while vd < 2 * corner.vdd:
        peak = max(peak, gain(vd))
        if gain(vd + SWING_STEP) < peak / 2:
            break
        vd += SWING_STEP
    return 2 * vd


def _cm_error(sizes, flow, bench, kit_tables, corner, point):
    """Magnitude of the output common-mode error (V) that the error amplifier needs to balance the sinks."""
    excess, gm = cm_imbalance(sizes, kit_tables, corner, point)
    return abs(2 * excess / gm)


def cm_imbalance(sizes, kit_tables, corner, point):
    """Current that MC4 must carry above half the error amplifier's tail, and the error pair's gm.

    Every mirrored current is taken from the tables at its own drain voltage, because the
    balance is a small difference of large currents that differ by their channel-length modulation.
    """
    n, p = kit_tables(NFET, corner), kit_tables(PFET, corner)
    vdd = corner.vdd
    vgs_ref = point.ops["ref"].vgs
    mirror_n = width(sizes.bias_mirror_n) * density(n, sizes.bias_mirror_n.l, vgs_ref, vdd - point.ops["casp_diode"].vgs)
    vsg_p = diode(p, sizes.bias_diode_p.l, width(sizes.bias_diode_p), mirror_n).vgs
    fixed = width(sizes.sink) * density(n, sizes.sink.l, vgs_ref, point.fold)
    source = width(sizes.source) * density(p, sizes.source.l, vsg_p, point.source_drain)
    pair = width(sizes.tail) * density(p, sizes.tail.l, vsg_p, vdd - point.tail_node) / 2
    error_tail = width(sizes.cmfb_tail) * density(p, sizes.cmfb_tail.l, vsg_p, vdd - point.ctail)
    dac = sizes.dac
    line = dac.bias_w * density(n, dac.bias_l, vgs_ref, vdd - point.ops["dac_diode"].vgs)
    vsg_dac = diode(p, dac.unit_l, dac.unit_w * dac.bias_units, line).vgs
    halves = 2 * (2 ** dac.bits - 1) * dac.unit_w
    dac_side = halves * density(p, dac.unit_l, vsg_dac, vdd - point.fold) / 2
    controlled = pair + source + dac_side - fixed
    vgs_load = point.ops["cmfb_load"].vgs
    ratio = (width(sizes.sink_cmfb) * density(n, sizes.sink_cmfb.l, vgs_load, point.fold)
             / (width(sizes.cmfb_load) * density(n, sizes.cmfb_load.l, vgs_load, vgs_load)))
    return controlled / ratio - error_tail / 2, point.ops["cmfb_pair"].gm


def offset_sigma(sizes, kit_tables, ops):
    """Input-referred offset sigma from the kit's threshold mismatch, sw_mm_vth0 / sqrt(W L)."""
    avt = kit_tables.avt
    gm1 = ops["pair"].gm

    def device(group_w, l, coefficient):
        return coefficient / math.sqrt(group_w * l)

    terms = [device(sizes.pair.w * sizes.pair.units, sizes.pair.l, avt[PFET]),
             ops["sink"].gm / gm1 * device(width(sizes.sink), sizes.sink.l, avt[NFET]),
             ops["sink_cmfb"].gm / gm1 * device(width(sizes.sink_cmfb), sizes.sink_cmfb.l, avt[NFET]),
             ops["source"].gm / gm1 * device(width(sizes.source), sizes.source.l, avt[PFET])]
    return math.sqrt(2 * sum(term ** 2 for term in terms))


def _footprint(group, count):
    return count * group.m * (group.w + MOS_MARGIN[0]) * (group.l + MOS_MARGIN[1])


def area(sizes):
    """Estimated bounding box (um2) from the device footprints, guard rings, the sense network and routing."""
    counts = {"tail": 1, "sink": 2, "sink_cmfb": 2, "cascode_n": 2, "cascode_p": 2, "source": 2, "bias_ref": 1,
              "bias_mirror_n": 2, "bias_diode_p": 1, "bias_mirror_p": 1, "bias_casn": 1, "bias_casp": 1,
              "cmfb_tail": 1, "cmfb_pair": 2, "cmfb_load": 2}
    devices = sum(_footprint(getattr(sizes, name), count) for name, count in counts.items())
    pair = sizes.pair
    devices += (2 * pair.units + pair.dummies) * (pair.w + MOS_MARGIN[0]) * (pair.l + MOS_MARGIN[1])
    dac = sizes.dac
    units = 2 * (2 ** dac.bits - 1) + dac.bias_units
    devices += units * (dac.unit_w + MOS_MARGIN[0]) * (dac.unit_l + MOS_MARGIN[1])
    devices += (dac.bias_w + MOS_MARGIN[0]) * (dac.bias_l + MOS_MARGIN[1])
    sense = 2 * (sizes.sense_res.l * RES_PITCH
                 + (sizes.sense_cap.w + MIM_MARGIN) * (sizes.sense_cap.l + MIM_MARGIN) * sizes.sense_cap.m)
    return ROUTING_FACTOR * (GROUP_FACTOR * devices + sense)


# Sizing

@dataclasses.dataclass(frozen=True)
class Choice:
    sink_gmid: float
    source_l: float
    source_gmid: float

    def __str__(self):
        return (f"sinks gm/ID {self.sink_gmid:g} at L = {SINK_LENGTH:g} um, "
                f"sources gm/ID {self.source_gmid:g} at L = {self.source_l:g} um")


@dataclasses.dataclass
class Result:
    sizes: Sizes
    choice: Choice
    predictions: dict        # corner name: predict()
    rows: list
    guard: float

    def figure(self, row, corner):
        return self.predictions[corner]["figures"][row.quantity]

    def worst(self, row):
        values = {name: prediction["figures"][row.quantity] for name, prediction in self.predictions.items()}
        corner = row.worst(values)
        return corner, values[corner]

    def binding(self):
        """The row that sets the pair current: of the rows that more current helps, the one nearest its guard band."""
        hard = [row for row in self.rows if not row.stretch]
        current = [row for row in hard if row.quantity in CURRENT_BOUND] or hard
        return min(current, key=lambda row: row.margin(self.worst(row)[1], self.guard))

    def gm1_needed(self):
        """gm1 (uS) that each row that current helps needs at its worst corner, with the guard band."""
        needed = {}
        for row in self.rows:
            if row.stretch or row.quantity not in CURRENT_BOUND:
                continue
            corner, value = self.worst(row)
            bound = row.guarded(self.guard)
            ratio = (bound / value) if row.low is not None else (value / bound)
            gm1 = self.predictions[corner]["values"]["gm1_us"]
            needed[row.name] = {"corner": corner, "gm1_us": gm1 * ratio ** CURRENT_BOUND[row.quantity]}
        return needed

    def failing(self):
        return [row for row in self.rows if not row.stretch and row.margin(self.worst(row)[1], self.guard) < 0]


class Sizer:
    def __init__(self, target, kit_tables):
        self.target = target
        self.tables = kit_tables
        self.corners = target.corners
        self.tt = next((corner for corner in self.corners if corner.process == "tt"), self.corners[0])
        self.rows = target.rows
        self.guard = target.guard_band
        self.bench = target.bench
        supply = next(row for row in self.rows if row.quantity == "supply_current")
        self.supply_cap = supply.high * (1 - self.guard) * 1e-6

    # Design steps at tt

    def _pmos_unit(self, choice):
        p = self.tables(PFET, self.tt)
        idw, _, _ = p.density_for_gmid(choice.source_l, choice.source_gmid, 0.4)
        return _grid(UNIT_CURRENT / idw)

    def _nmos_unit(self, choice):
        n = self.tables(NFET, self.tt)
        idw, _, _ = n.density_for_gmid(SINK_LENGTH, choice.sink_gmid, 0.5)
        return _grid(UNIT_CURRENT / idw)

    def _pair(self, current):
        """Length and inversion level that put the gate capacitance nearest the SNR optimum."""
        p = self.tables(PFET, self.tt)
        best = None
        optimum = SNR_ETA * (2 * self.bench.cs + self.bench.cp)
        for l in PAIR_LENGTHS:
            for gmid in np.arange(PAIR_GMID[0], PAIR_GMID[1] + 1e-9, 0.25):
                idw, _, point = p.density_for_gmid(l, gmid, 1.2)
                w = current / idw
                scale = w / p.width
                # The drain sits on the folding node, whose gain over the gate is gm1 / gm of the cascode
                gain = gmid / CASCODE_GMID[NFET]
                capacitance = (point["CGS"] + (1 + gain) * point["CGD"]) * scale
                score = (round(abs(capacitance - optimum) * 1e15, 0), -gmid, -l)
                if best is None or score < best[0]:
                    best = (score, l, w)
        _, l, w = best
        unit = w / 2
        nf = max(2, 2 * math.ceil(unit / (2 * MAX_FINGER_W) - 1e-9))
        finger = max(MIN_W, _grid(unit / nf))
        return Pair(device=PFET, w=round(finger * nf, 4), l=l, nf=nf, units=2, dummies=PAIR_DUMMIES)

    def _cascode(self, device, current):
        curves = self.tables(device, self.tt)
        idw, _, _ = curves.density_for_gmid(CASCODE_L, CASCODE_GMID[device], 1.0)
        return mos(current / idw, CASCODE_L)

    def _diode_for_vgs(self, device, current, vgs_needed, vsb=0.0):
        """The longest diode whose VGS at the current is at least vgs_needed at every corner."""
        for l in DIODE_LENGTHS:
            widths = []
            for corner in self.corners:
                curves = self.tables(device, corner)
                idw = density(curves, l, vgs_needed[corner.name], vgs_needed[corner.name], vsb)
                widths.append(current / idw if idw > 0 else math.inf)
            w = min(widths)
            if MIN_W <= w <= 200:
                return mos(w, l)
        raise FlowError(f"no {device} diode of {', '.join(f'{l:g}' for l in DIODE_LENGTHS)} um length "
                        f"gives the cascode gate voltage at {current * 1e6:.3g} uA")

    def _cascode_bias(self, sizes, flow):
        """Wide-swing diodes: each folding node and source drain FOLD_MARGIN above saturation at every corner."""
        needed_n, needed_p = {}, {}
        for corner in self.corners:
            n, p = self.tables(NFET, corner), self.tables(PFET, corner)
            vdd, vocm = corner.vdd, self.bench.vocm_ratio * corner.vdd
            fold = bias(n, sizes.sink.l, width(sizes.sink), flow.sink_fixed, 0.6).vdsat + FOLD_MARGIN
            cascode = bias(n, sizes.cascode_n.l, width(sizes.cascode_n), flow.source, vocm - fold, fold)
            needed_n[corner.name] = fold + cascode.vgs
            drain = bias(p, sizes.source.l, width(sizes.source), flow.source, 0.6).vdsat + FOLD_MARGIN
            cascode = bias(p, sizes.cascode_p.l, width(sizes.cascode_p), flow.source, vdd - drain - vocm, drain)
            needed_p[corner.name] = drain + cascode.vgs
        return (self._diode_for_vgs(NFET, flow.mirror_p, needed_n),
                self._diode_for_vgs(PFET, flow.mirror_n, needed_p))

    def build(self, choice, pair_current, dac_full=4e-6, sense_l=3500.0, bridge=15.0, cmfb_tail=None):
        """Sizes for one load choice and pair current; the DAC, sense network and CMFB come from refine()."""
        iref = self.bench.iref
        unit_p, unit_n = self._pmos_unit(choice), self._nmos_unit(choice)
        def count(current):
            return max(1, round(current / UNIT_CURRENT))

        pair = self._pair(pair_current)
        source_current = pair_current
        if cmfb_tail is None:
            cmfb_tail = 4 * UNIT_CURRENT
        controlled = cmfb_tail / 2
        sink_fixed = pair_current + source_current + dac_full / 2 - controlled
        # The DAC line sets the unit current; the feed is a narrow copy of the reference diode
        line = dac_full / DAC_BIAS_RATIO
        ref = mos(unit_n * count(iref), SINK_LENGTH, count(iref))
        feed = _grid(width(ref) * line / iref)
        half = dac_full / (2 * (2 ** DAC_BITS - 1))
        dac = Dac(bits=DAC_BITS, unit_w=DAC_UNIT[0], unit_l=DAC_UNIT[1], bias_units=max(1, round(line / half)),
                  bias_w=max(MIN_W, feed), bias_l=SINK_LENGTH)
        sizes = Sizes(
            pair=pair,
            tail=mos(unit_p * count(2 * pair_current), choice.source_l, count(2 * pair_current)),
            sink=mos(width(ref) * sink_fixed / iref, SINK_LENGTH, max(1, round(sink_fixed / UNIT_CURRENT))),
            sink_cmfb=mos(unit_n * controlled / UNIT_CURRENT, SINK_LENGTH, max(1, round(controlled / UNIT_CURRENT))),
            cascode_n=self._cascode(NFET, source_current),
            cascode_p=self._cascode(PFET, source_current),
            source=mos(unit_p * count(source_current), choice.source_l, count(source_current)),
            bias_ref=ref,
            bias_mirror_n=mos(unit_n * count(iref), SINK_LENGTH, count(iref)),
            bias_diode_p=mos(unit_p * count(iref), choice.source_l, count(iref)),
            bias_mirror_p=mos(unit_p * count(iref), choice.source_l, count(iref)),
            # placeholders until the cascode bias is solved below
            bias_casn=Mos(w=1.0, l=8.0, nf=1, m=1),
            bias_casp=Mos(w=1.0, l=4.0, nf=1, m=1),
            sense_res=Passive(w=SENSE_RES_W, l=sense_l, m=1),
            sense_cap=Passive(w=bridge, l=bridge, m=1),
            cmfb_tail=mos(unit_p * count(cmfb_tail), choice.source_l, count(cmfb_tail)),
            cmfb_pair=self._cmfb_pair(cmfb_tail),
            cmfb_load=mos(unit_n * controlled / UNIT_CURRENT, SINK_LENGTH, max(1, round(controlled / UNIT_CURRENT))),
            dac=dac,
        )
        flow = currents(sizes, iref)
        casn, casp = self._cascode_bias(sizes, flow)
        return dataclasses.replace(sizes, bias_casn=casn, bias_casp=casp)

    def _cmfb_pair(self, tail):
        p = self.tables(PFET, self.tt)
        idw, _, _ = p.density_for_gmid(CMFB_L, CMFB_GMID, 1.0)
        return mos(tail / 2 / idw, CMFB_L)

    def refine(self, choice, pair_current):
        """Sizes with the CMFB, the DAC and the sense network set from the predicted figures."""
        tail = self._cmfb_tail(self.build(choice, pair_current), pair_current)
        dac_full, sense_l, bridge = 4e-6, 3500.0, 15.0
        for _ in range(2):
            sizes = self.build(choice, pair_current, dac_full, sense_l, bridge, tail)
            dac_full = self._dac_full(sizes)
            if dac_full is None:
                raise FlowError(f"offset: the offset sigma needs an LSB above {DAC_LSB_MAX * 1e3:g} mV with {DAC_BITS} "
                                "magnitude bits, and fc_ota has no pin for another bit")
            bridge = self._bridge(sizes)
            sense_l = self._sense_length(self.build(choice, pair_current, dac_full, sense_l, bridge, tail))
        return self._balance(self._cmfb_margin(choice, pair_current, dac_full, sense_l, bridge, tail))

    def _balance(self, sizes):
        """Trim the fixed sinks so that at tt the error amplifier sits balanced with the outputs at VOCM."""
        for _ in range(3):
            flow = currents(sizes, self.bench.iref)
            point = operating_point(sizes, flow, self.bench, self.tables, self.tt)
            excess, _ = cm_imbalance(sizes, self.tables, self.tt, point)
            n = self.tables(NFET, self.tt)
            fixed = width(sizes.sink) * density(n, sizes.sink.l, point.ops["ref"].vgs, point.fold)
            controlled = point.ops["sink_cmfb"].current
            scale = (fixed + excess * controlled / (flow.cmfb_tail / 2)) / fixed
            # On the kit's 5 nm grid, since a step of GRID_UM over every unit moves the balance by about 1 uA
            sizes = dataclasses.replace(sizes, sink=mos(width(sizes.sink) * scale, sizes.sink.l, sizes.sink.m, grid=0.005))
        return sizes

    def _cmfb_margin(self, choice, pair_current, dac_full, sense_l, bridge, tail):
        """Lower the error amplifier current one step at a time until the common-mode margin holds."""
        rows = [row for row in self.rows if row.quantity == "pm_common_mode" and not row.stretch]
        while True:
            sizes = self.build(choice, pair_current, dac_full, sense_l, bridge, tail)
            if not rows or tail <= 4 * UNIT_CURRENT:
                return sizes
            worst = min(predict(sizes, self.bench, self.tables, corner, with_swing=False)["figures"]["pm_common_mode"]
                        for corner in self.corners)
            if rows[0].margin(worst, self.guard) >= 0:
                return sizes
            tail -= 2 * UNIT_CURRENT

    def _cmfb_tail(self, sizes, pair_current):
        """Error amplifier current that puts the common-mode crossover at CMFB_CROSSOVER of the mirror pole."""
        prediction = predict(sizes, self.bench, self.tables, self.tt, with_swing=False)["values"]
        ratio = prediction["crossover_cm_mhz"] / prediction["pole_mirror_mhz"]
        current = 4 * UNIT_CURRENT * CMFB_CROSSOVER / ratio
        sink_total = 2 * pair_current
        low, high = CMFB_SHARE[0] * sink_total * 2, CMFB_SHARE[1] * sink_total * 2
        current = min(max(current, low), high)
        return max(2, round(current / (2 * UNIT_CURRENT))) * 2 * UNIT_CURRENT

    def _bridge(self, sizes):
        """Smallest square MIM side (whole um) that passes SENSE_TRANSFER of the common mode at every corner."""
        needed = 0.0
        flow = currents(sizes, self.bench.iref)
        for corner in self.corners:
            line = kit.xhigh_po_capacitance(sizes.sense_res.l, sizes.sense_res.w, corner.cap, corner.process)
            error = operating_point(sizes, flow, self.bench, self.tables, corner).ops["cmfb_pair"]
            needed = max(needed, SENSE_TRANSFER * (line + error.cgg) / (2 * (1 - SENSE_TRANSFER)))
        side = 2.0
        while kit.mim_capacitance(side, side, 1, "low") < needed:
            side += 1.0
        return side

    def _dac_full(self, sizes):
        """Full scale at DAC_SIGMAS offset sigmas at tt, where the trim is run; None if the LSB then passes DAC_LSB_MAX."""
        values = predict(sizes, self.bench, self.tables, self.tt, with_swing=False)["values"]
        gm1 = values["gm1_us"] * 1e-6
        needed = DAC_SIGMAS * values["offset_sigma_mv"] * 1e-3 * gm1
        if needed / (2 ** DAC_BITS - 1) / gm1 > DAC_LSB_MAX:
            return None
        return needed

    def _sense_length(self, sizes):
        """Sense lines as long as the area row allows with its guard band, and never shorter than dc_gain needs."""
        length = SENSE_RES_MIN_L
        rows = [row for row in self.rows if row.quantity == "area" and row.high is not None]
        if rows:
            allowed = rows[0].high * (1 - self.guard)
            without = area(dataclasses.replace(sizes, sense_res=Passive(w=SENSE_RES_W, l=0.0, m=1)))
            length = max(length, math.floor((allowed - without) / (ROUTING_FACTOR * 2 * RES_PITCH) / 100) * 100)
        for row in self.rows:
            if row.quantity != "dc_gain" or row.low is None or row.stretch:
                continue
            for corner in self.corners:
                values = predict(sizes, self.bench, self.tables, corner, with_swing=False)["values"]
                needed = 10 ** (row.guarded(self.guard) / 20) / (values["gain_gm_us"] * 1e-6)
                cascodes = values["r_cascodes_mohm"] * 1e6
                if cascodes <= needed:
                    continue
                resistance = 1 / (1 / needed - 1 / cascodes)
                line = sizes.sense_res.l * resistance / (values["r_sense_mohm"] * 1e6)
                length = max(length, math.ceil(line / 100) * 100)
        return float(length)

    # Search

    def evaluate(self, sizes, with_swing=True):
        return {corner.name: predict(sizes, self.bench, self.tables, corner, with_swing=with_swing)
                for corner in self.corners}

    def fit(self, choice, start):
        """Smallest pair current on the unit grid at which every hard row holds; None if none under the supply cap.

        On failure the reasons name the rows that asked for more current than the supply row allows.
        """
        current = start
        drivers = []
        for _ in range(MAX_ATTEMPTS):
            sizes = self.refine(choice, current)
            # The swing is a stretch row and the slowest figure, so it waits for a passing design
            result = Result(sizes, choice, self.evaluate(sizes, with_swing=False), self.rows, self.guard)
            failing = [row for row in result.failing() if row.quantity != "output_swing"]
            if not failing:
                return Result(sizes, choice, self.evaluate(sizes), self.rows, self.guard), []
            wanting = [row for row in failing if row.quantity != "supply_current"]
            if wanting:
                drivers = [self._shortfall(result, row) for row in wanting]
            else:
                return None, drivers + [self._shortfall(result, failing[0])]
            scale = 1.0
            for row in wanting:
                _, value = result.worst(row)
                bound = row.guarded(self.guard)
                if row.quantity == "dc_gain":
                    # The sense resistors bound the output resistance, so the gain follows gm1
                    scale = max(scale, 10 ** ((bound - value) / 20))
                elif row.quantity in CURRENT_BOUND:
                    ratio = (bound / value) if row.low is not None else (value / bound)
                    scale = max(scale, ratio ** CURRENT_BOUND[row.quantity])
                else:
                    scale = max(scale, 1.25)
            new = math.ceil(current * scale / UNIT_CURRENT - 1e-9) * UNIT_CURRENT
            current = max(new, current + UNIT_CURRENT)
            if currents(self.build(choice, current), self.bench.iref).supply > self.supply_cap:
                return None, drivers
        return None, drivers

    @staticmethod
    def _shortfall(result, row):
        corner, value = result.worst(row)
        return row, corner, value

    def run(self, choices=None, progress=None):
        choices = choices or [Choice(g, l, pg) for g in SINK_GMIDS for l, pg in SOURCE_CHOICES]
        start = self._start_current()
        found, misses = [], {}
        for choice in choices:
            try:
                result, reasons = self.fit(choice, start)
            except FlowError as error:
                result, reasons = None, [str(error)]
            if result:
                found.append(result)
            else:
                misses[str(choice)] = reasons
            if progress:
                progress(choice, result)
        if not found:
            raise FlowError(self._unreachable(misses))

        return choose(found, self.rows)

    def _start_current(self):
        """Pair current that the GBW row needs with gm/ID at the top of its range and 2.5 pF a side."""
        rows = [row for row in self.rows if row.quantity == "gbw" and row.low is not None]
        if not rows:
            return 4 * UNIT_CURRENT
        gm = 2 * math.pi * rows[0].low * 1e6 * (1 + self.guard) * (self.bench.cload + 0.5e-12)
        return max(UNIT_CURRENT, math.floor(gm / PAIR_GMID[1] / UNIT_CURRENT) * UNIT_CURRENT)

    def _unreachable(self, misses):
        """The error for a target that no load choice meets: each row's best try over all choices."""
        best, errors = {}, []
        for reasons in misses.values():
            for reason in reasons:
                if isinstance(reason, str):
                    errors.append(reason)
                    continue
                row, corner, value = reason
                if row.name not in best or row.margin(value) > row.margin(best[row.name][2]):
                    best[row.name] = reason
        parts = [f"{row.name} {value:.4g} {row.unit} at {corner} ({row.bound()} with a guard band of {self.guard:.0%})"
                 for row, corner, value in best.values()]
        text = "; ".join(parts) or "; ".join(sorted(set(errors))) or "no load choice could be sized"
        return (f"no sizing holds every row within {self.supply_cap * 1e6:g} uA (the supply_current row with "
                f"its guard band): the closest tries gave {text}")


def choose(found, rows):
    """Of the sized designs, the one within SUPPLY_TOLERANCE of the lowest supply current that stays
    inside the area row, then has the widest swing (in steps of 0.1 V), then the lowest supply."""
    area_rows = [row for row in rows if row.quantity == "area"]

    def supply(result):
        return max(p["figures"]["supply_current"] for p in result.predictions.values())

    def key(result):
        over = sum(row.margin(result.worst(row)[1]) < 0 for row in area_rows)
        swing = min(p["figures"]["output_swing"] for p in result.predictions.values())
        return (over, -round(swing, 1), supply(result))

    if not found:
        raise FlowError("no sized design to choose from")
    lowest = min(supply(result) for result in found)
    return min((result for result in found if supply(result) <= lowest * (1 + SUPPLY_TOLERANCE)), key=key)


# Target file and outputs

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


GROUP_NOTES = {
    "pair": "M1 M2, own n-well on TAIL",
    "tail": "MT",
    "sink": "M5A M6A, fixed part of the folding-node sinks",
    "sink_cmfb": "M5B M6B, controlled part",
    "cascode_n": "M7 M8",
    "cascode_p": "M9 M10",
    "source": "M11 M12",
    "bias_ref": "MB0, diode of the IBIAS reference",
    "bias_mirror_n": "MB1 MB7",
    "bias_diode_p": "MB2, PMOS diode of VBP",
    "bias_mirror_p": "MB5, feeds the VCASN diode",
    "bias_casn": "MB4, NMOS diode of VCASN",
    "bias_casp": "MB6, PMOS diode of VCASP",
    "sense_res": "RSP RSN, xhigh_po from each output to VCMS",
    "sense_cap": "CSP CSN, MIM across each sense resistor",
    "cmfb_tail": "MC0",
    "cmfb_pair": "MC1 MC2, own n-well on CTAIL",
    "cmfb_load": "MC3 MC4, diodes; MC4 is CMFB_OUT",
    "dac": "split unit halves, each bit 2**i halves a side",
}


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        text = f"{value:.4f}".rstrip("0")
        return text + "0" if text.endswith(".") else text
    return str(value)


def sizes_text(sizes, source):
    lines = [f"# Sizes of fc_ota, written by albsizer size from {source}; do not edit",
             "# MOS groups: w is one device over all its fingers (um), l (um), nf fingers, m devices in parallel", ""]
    for group in dataclasses.fields(sizes):
        values = dataclasses.asdict(getattr(sizes, group.name))
        lines.append(f"[{group.name}]".ljust(20) + f"# {GROUP_NOTES[group.name]}")
        lines += [f"{key} = {_value(value)}" for key, value in values.items()]
        lines.append("")
    return "\n".join(lines)


def halved(sizes):
    return dataclasses.replace(sizes, pair=dataclasses.replace(sizes.pair, w=_grid(sizes.pair.w / 2 / sizes.pair.nf) * sizes.pair.nf))


def report(result, target, seconds, halved_predictions):
    rows = result.rows
    corners = [corner.name for corner in target.corners]
    lines = [f"Sized for {target.path} in {seconds:.1f} s: {result.choice}", "",
             "| Row | Bound | " + " | ".join(corners) + " | Worst |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        worst, value = result.worst(row)
        cells = " | ".join(f"{result.figure(row, name):.4g}" if row.judged(name) else "" for name in corners)
        lines.append(f"| {row.name}{' (stretch)' if row.stretch else ''} | {row.bound()} | {cells} | {value:.4g} at {worst} |")
    binding = result.binding()
    worst, value = result.worst(binding)
    first = result.predictions[corners[0]]["values"]
    lsb = 2 * currents(result.sizes, target.bench.iref).dac_half / (first["gm1_us"] * 1e-6)
    needs = "; ".join(f"{name} {need['gm1_us']:.0f} uS at {need['corner']}" for name, need in result.gm1_needed().items())
    lines += ["", f"Binding row: {binding.name}, {value:.4g} {binding.unit} at {worst} "
              f"(guard band {target.guard_band:.0%}). gm1 needed by {needs}.",
              f"Offset sigma {first['offset_sigma_mv']:.2f} mV at {corners[0]}, DAC full scale "
              f"{first['dac_full_scale_mv']:.2f} mV, LSB {lsb * 1e3:.3f} mV.",
              f"Halved input pair: {halved_text(result, halved_predictions)}."]
    return "\n".join(lines) + "\n"


def halved_effect(result, halved_predictions):
    out = {}
    for quantity in ("gbw", "input_noise"):
        row = next((row for row in result.rows if row.quantity == quantity), None)
        if row is None:
            continue
        values = {name: prediction["figures"][quantity] for name, prediction in halved_predictions.items()}
        worst = row.worst(values)
        clean_worst, clean = result.worst(row)
        out[row.name] = {"corner": worst, "value": values[worst], "clean_corner": clean_worst, "clean": clean,
                         "caught": bool(row.margin(values[worst]) < 0)}
    return out


def halved_text(result, halved_predictions):
    parts = []
    for name, effect in halved_effect(result, halved_predictions).items():
        parts.append(f"{name} {effect['value']:.4g} at {effect['corner']} (clean {effect['clean']:.4g}), "
                     f"{'fails its limit' if effect['caught'] else 'still within its limit'}")
    return "; ".join(parts)


def design_json(result, target, seconds, halved_predictions):
    corners = [corner.name for corner in target.corners]
    binding = result.binding()
    return {
        "written_by": "albsizer size",
        "target": str(target.path),
        "guard_band": target.guard_band,
        "choice": dataclasses.asdict(result.choice),
        "seconds": round(seconds, 2),
        "rows": {row.name: {"bound": row.bound(), "stretch": row.stretch,
                            "predicted": {name: result.figure(row, name) for name in corners if row.judged(name)},
                            "worst_corner": result.worst(row)[0]} for row in result.rows},
        "binding_row": binding.name,
        "gm1_needed": result.gm1_needed(),
        "offset_sigma_mv": {name: result.predictions[name]["values"]["offset_sigma_mv"] for name in corners},
        "halved_pair": halved_effect(result, halved_predictions),
        "values": {name: result.predictions[name]["values"] for name in corners},
        "sizes": dataclasses.asdict(result.sizes),
    }


def size(target_path, out="build/fc_ota", tables="build/tables", root="."):
    """Size the target, write OUT/sizes.toml and OUT/design.json, and return the report text."""
    started = time.monotonic()
    target = read_target(target_path, root)
    sizer = Sizer(target, Kit(target.corners, tables))
    result = sizer.run()
    sizes = result.sizes
    halved_predictions = sizer.evaluate(halved(sizes))
    seconds = time.monotonic() - started
    out = Path(out)
    text = sizes_text(sizes, target_path)
    # The sizes must read back as the netlist step reads them before anything is written
    with tempfile.TemporaryDirectory() as folder:
        check = Path(folder) / "sizes.toml"
        check.write_text(text)
        read_sizes(check)
    write_atomic(out / "sizes.toml", text)
    write_atomic(out / "design.json", json.dumps(design_json(result, target, seconds, halved_predictions), indent=1) + "\n")
    return report(result, target, seconds, halved_predictions)
