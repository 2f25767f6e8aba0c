"""Input-referred offset from the kit's mismatch coefficients."""

import math

from .footprint import width
from .lookup import NFET, PFET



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

