"""Device geometry on the layout grid and the area estimate from footprints."""

import math

from .spec import Mos


GRID_UM = 0.05
MIN_W = 0.42
MAX_FINGER_W = 10.0

# Footprints for the area estimate (um). A device's box is the kit generator's: its gates side by
# side with GATE_GAP between them and END beyond the outer ones, and its width with EDGE beyond.
GATE_GAP = 0.29
END = {"nfet": 0.29, "pfet": 0.47}
EDGE = {"nfet": 0.88, "pfet": 1.0}
GROUP_FACTOR = 2.0             # guard rings and spacing around the groups not drawn yet
PAIR_FACTOR = 1.29             # the drawn fc_ota_pair over its devices' boxes
DAC_FACTOR = 2.64              # the drawn fc_ota_dac over its devices' boxes
RES_PITCH = 0.56               # line and its xhrpoly spacing

# The drawn sense cell (layout/fc_ota_sense.tcl): the interleaved segments with a dummy at each end
# and their ring, under the two bridging capacitors side by side
SENSE_RING = 1.88
SENSE_CAP = 2.86
SENSE_HEIGHT = 9.275
ROUTING_FACTOR = 1.15

def on_grid(value):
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



def device_box(kind, w, l, nf=1):
    """Width and height (um) of one device as the kit's Magic generator draws it, without a guard ring."""
    return nf * l + (nf - 1) * GATE_GAP + 2 * END[kind], w / nf + EDGE[kind]


def _footprint(kind, group, count):
    x, y = device_box(kind, group.w, group.l, group.nf)
    return count * group.m * x * y


# Groups outside the pair, sense and DAC cells, with their device type and count
CORE_GROUPS = {"tail": ("pfet", 1), "sink": ("nfet", 2), "sink_cmfb": ("nfet", 2), "cascode_n": ("nfet", 2),
               "cascode_p": ("pfet", 2), "source": ("pfet", 2), "bias_ref": ("nfet", 1), "bias_mirror_n": ("nfet", 2),
               "bias_diode_p": ("pfet", 1), "bias_mirror_p": ("pfet", 1), "bias_casn": ("nfet", 1),
               "bias_casp": ("pfet", 1), "cmfb_tail": ("pfet", 1), "cmfb_pair": ("pfet", 2), "cmfb_load": ("nfet", 2)}


def pair_area(sizes):
    pair = sizes.pair
    x, y = device_box("pfet", pair.w, pair.l, pair.nf)
    return PAIR_FACTOR * (2 * pair.units + pair.dummies) * x * y


def sense_area(sizes):
    line, cap = sizes.sense_res, sizes.sense_cap
    width = max((2 * line.segments + 2) * RES_PITCH + SENSE_RING, 2 * cap.m * (cap.w + SENSE_CAP))
    return width * (line.l / max(line.segments, 1) + cap.l + SENSE_HEIGHT)


def dac_area(sizes):
    dac = sizes.dac
    units = 2 * sum(dac.units) + dac.bias_units
    devices = units * _footprint("pfet", Mos(dac.unit_w, dac.unit_l, 1, 1), 1)
    devices += _footprint("nfet", Mos(dac.bias_w, dac.bias_l, 1, 1), 1)
    # four steering switches a bit, two for the sign, and an inverter for each pin
    switch = Mos(dac.switch_w, dac.switch_l, 1, 1)
    devices += (4 * dac.bits + 2 + dac.bits + 1) * _footprint("pfet", switch, 1)
    devices += (dac.bits + 1) * _footprint("nfet", switch, 1)
    return DAC_FACTOR * devices


def core_area(sizes):
    return GROUP_FACTOR * sum(_footprint(kind, getattr(sizes, name), count) for name, (kind, count) in CORE_GROUPS.items())


def cell_areas(sizes):
    """The estimate of each part (um2) before routing."""
    return {"fc_ota_pair": pair_area(sizes), "fc_ota_sense": sense_area(sizes), "fc_ota_dac": dac_area(sizes),
            "core": core_area(sizes)}


def area(sizes):
    """Estimated bounding box (um2) of fc_ota from the device footprints, guard rings, the sense network and routing."""
    return ROUTING_FACTOR * sum(cell_areas(sizes).values())
