"""Device geometry on the layout grid and the area estimate from footprints."""

import math

from .spec import Mos


GRID_UM = 0.05
MIN_W = 0.42
MAX_FINGER_W = 10.0

# Footprints for the area estimate (um)
MOS_MARGIN = (1.2, 1.0)        # added to w and l of each device
GROUP_FACTOR = 2.0             # guard rings and spacing around the device groups
RES_PITCH = 0.56               # line and its xhrpoly spacing
MIM_MARGIN = 2.0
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
    # four steering switches a bit, two for the sign, and an inverter of two devices for each pin
    switches = 4 * dac.bits + 2 + 2 * (dac.bits + 1)
    devices += switches * (dac.switch_w + MOS_MARGIN[0]) * (dac.switch_l + MOS_MARGIN[1])
    sense = 2 * (sizes.sense_res.l * RES_PITCH
                 + (sizes.sense_cap.w + MIM_MARGIN) * (sizes.sense_cap.l + MIM_MARGIN) * sizes.sense_cap.m)
    return ROUTING_FACTOR * (GROUP_FACTOR * devices + sense)

