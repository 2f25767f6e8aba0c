"""Input-referred offset from the kit's mismatch coefficients."""

import math

from .footprint import width
from .lookup import NFET, PFET


# Matched groups whose mismatch reaches the differential input, in the order they are reported.
# The tail, the bias branches and the error amplifier with its loads are shared by both sides,
# so their mismatch moves only the common mode.
GROUPS = ("pair", "sink", "sink_cmfb", "source", "dac_units", "cascode_n", "cascode_p")


def _gate_sigma(mismatch, area, op):
    """Sigma (V) of one device's gate-referred current error: threshold and current factor over sqrt(W L)."""
    return math.hypot(mismatch.vth, mismatch.beta * op.current / op.gm) / math.sqrt(area)


def offset_breakdown(sizes, kit_tables, ops):
    """Input-referred offset sigma (V) of each group in GROUPS, the two sides' difference.

    A group's current error reaches the folding or source node and is referred to the input
    through gm1. The cascodes' own error is divided by the loop gain of their local feedback,
    1 + (gm + gmb) times the resistance of the node under them.
    """
    n, p = kit_tables.mismatch[NFET], kit_tables.mismatch[PFET]
    pair, cas_n, cas_p, dac_units = ops["pair"], ops["cascode_n"], ops["cascode_p"], ops["dac_units"]
    gm1 = pair.gm

    def side(mismatch, area, op, gm=None):
        return (gm or op.gm) / gm1 * _gate_sigma(mismatch, area, op)

    # Nodes under the cascodes
    r_fold = 1 / (ops["sink"].gds + ops["sink_cmfb"].gds + pair.gds + dac_units.gds / 2)
    r_src = 1 / ops["source"].gds

    # At code zero every unit sends one half to each side
    dac = sizes.dac
    halves = sum(dac.units)

    sides = {
        "pair": side(p, sizes.pair.w * sizes.pair.units * sizes.pair.l, pair),
        "sink": side(n, width(sizes.sink) * sizes.sink.l, ops["sink"]),
        "sink_cmfb": side(n, width(sizes.sink_cmfb) * sizes.sink_cmfb.l, ops["sink_cmfb"]),
        "source": side(p, width(sizes.source) * sizes.source.l, ops["source"]),
        "dac_units": side(p, halves * dac.unit_w * dac.unit_l, dac_units, gm=dac_units.gm / 2),
        "cascode_n": side(n, width(sizes.cascode_n) * sizes.cascode_n.l, cas_n) / (1 + (cas_n.gm + cas_n.gmb) * r_fold),
        "cascode_p": side(p, width(sizes.cascode_p) * sizes.cascode_p.l, cas_p) / (1 + (cas_p.gm + cas_p.gmb) * r_src),
    }
    return {group: math.sqrt(2) * sides[group] for group in GROUPS}
