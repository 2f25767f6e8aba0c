"""Device tables of a target, interpolated at one length, drain and body voltage."""

import bisect
import dataclasses
from pathlib import Path

import numpy as np

from . import FlowError
from .tables import device_mismatch, load, mismatch_coefficient, table_name


NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
KEYS = ("ID", "GM", "GMB", "GDS", "VDSAT", "CGG", "CGS", "CGD", "CDD", "SID")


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
        self.mismatch = {device: device_mismatch(device) for device in (NFET, PFET)}

    def __call__(self, device, corner):
        return self.curves[(device, corner.process, int(corner.temp))]

