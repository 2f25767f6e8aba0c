"""Operating point and predicted figures of a sized fc_ota at one corner."""

import dataclasses
import math

from . import FlowError
from . import kit
from .footprint import area, width
from .lookup import NFET, PFET, bias, density, diode
from .mismatch import offset_breakdown
from .target import Corner


# Loop benches: 1 pF with 1 GOhm across it from each output to the opposite input, 1 GOhm to VCMI
LOOP_CF = 1e-12
LOOP_RF = 1e9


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
                    dac_line=line, dac_half=half, dac_full=2 * sum(sizes.dac.units) * half)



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
    balance: tuple = None    # _mirror_balance(): the controlled sinks' current and the error amplifier's tail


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

    # Bias mirrors into their diodes
    ops["diode_p"] = diode(p, sizes.bias_diode_p.l, width(sizes.bias_diode_p), flow.mirror_n)
    ops["mirror_vbp"] = bias(n, sizes.bias_mirror_n.l, width(sizes.bias_mirror_n), flow.mirror_n,
                             vdd - ops["diode_p"].vgs)
    ops["mirror_casp"] = bias(n, sizes.bias_mirror_n.l, width(sizes.bias_mirror_n), flow.mirror_n, vcasp)
    ops["mirror_casn"] = bias(p, sizes.bias_mirror_p.l, width(sizes.bias_mirror_p), flow.mirror_p, vdd - vcasn)

    dac = sizes.dac
    ops["dac_units"] = bias(p, dac.unit_l, dac.unit_w * 2 * sum(dac.units), flow.dac_full, vdd - v_fold)
    ops["dac_diode"] = diode(p, dac.unit_l, dac.unit_w * dac.bias_units, flow.dac_line)
    ops["dac_feed"] = bias(n, dac.bias_l, dac.bias_w, flow.dac_line, vdd - ops["dac_diode"].vgs)
    point = Point(corner, vocm, v_fold, vsd_source, tail_node, vcasn, vcasp, ctail, ops)

    # The controlled sinks carry what the mirrors leave over at this corner, which can be well
    # above their share at tt and takes their saturation margin with it
    point.balance = _mirror_balance(sizes, kit_tables, corner, point)
    balanced = point.balance[0]
    if balanced > 0:
        ops["sink_cmfb"] = bias(n, sizes.sink_cmfb.l, width(sizes.sink_cmfb), balanced, v_fold)
    return point


# Devices that must stay saturated, by their netlist names; diodes always are
SATURATED = {
    "pair": "M1 M2",
    "tail": "MT",
    "sink": "M5A M6A",
    "sink_cmfb": "M5B M6B",
    "cascode_n": "M7 M8",
    "cascode_p": "M9 M10",
    "source": "M11 M12",
    "mirror_vbp": "MB1",
    "mirror_casn": "MB5",
    "mirror_casp": "MB7",
    "cmfb_tail": "MC0",
    "cmfb_pair": "MC1 MC2",
    "dac_units": "DAC units",
    "dac_feed": "MBN",
}


def saturation_margins(point):
    """Drain-source voltage above the saturation voltage (V) of every device that must stay saturated."""
    return {name: point.ops[name].vds - point.ops[name].vdsat for name in SATURATED}


def sense_line_capacitance(sizes, corner, sidewall=True):
    """One sense line's capacitance in the combined models that signoff simulates, and the figure
    that the predictions count: the larger one of the kit's reference model with its sidewall term."""
    line = sizes.sense_res
    model = kit.xhigh_po_capacitance(line.l, line.w, corner.cap, corner.process)
    if not sidewall:
        return model, model
    return model, max(model, kit.xhigh_po_capacitance_sidewall(line.l, line.w, corner.res, corner.cap))


def _parallel(*conductances):
    return 1 / sum(conductances)


def _degrees(ratio):
    return math.degrees(math.atan(ratio))


def predict(sizes, bench, kit_tables, corner, with_swing=True, sidewall=True):
    """Every figure at one corner, with the values it came from.

    The noise counts the DAC and its bias line at full magnitude, as the noise bench runs it.
    sidewall=False counts the sense lines as signoff's models have them, for the review run.
    """
    flow = currents(sizes, bench.iref)
    point = operating_point(sizes, flow, bench, kit_tables, corner)
    ops = point.ops
    pair, cas_n, cas_p = ops["pair"], ops["cascode_n"], ops["cascode_p"]

    # Output node
    c_line_model, c_line = sense_line_capacitance(sizes, corner, sidewall)
    c_bridge = kit.mim_capacitance(sizes.sense_cap.w, sizes.sense_cap.l, sizes.sense_cap.m, corner.cap)
    line = sizes.sense_res
    r_sense = line.segments * kit.xhigh_po_resistance(line.l / line.segments, line.w, corner.res, corner.process,
                                                      corner.temp)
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
    ratio = flow.dac_full / flow.dac_line
    dac = ops["dac_units"].sid + ratio ** 2 * (ops["dac_diode"].sid + ops["dac_feed"].sid
                                               + (flow.dac_line / flow.ref) ** 2 * ops["ref"].sid)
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
    # The loop benches' resistors move the inputs by half the output common mode and the tail
    # follows, so the tail's gds/4 loads each output and sets most of its common-mode resistance
    r_cm = _parallel(1 / r_down, 1 / r_up, 1 / (2 * LOOP_RF) + into_cascode * ops["tail"].gds / 4)
    loop_gain_cm = k * error.gm / 2 * into_cascode * r_cm

    # Swing: the differential output range over which the incremental gain stays within 6 dB of its peak
    swing = output_swing(sizes, flow, kit_tables, corner, point, gm1, (r_fold, r_src, r_sense)) if with_swing else math.nan

    # Common-mode error from the mirror currents with their drain voltages
    cm_error = _cm_error(sizes, flow, bench, kit_tables, corner, point)

    # Offset of every matched group
    offsets = offset_breakdown(sizes, kit_tables, ops)
    sigma = math.sqrt(sum(term ** 2 for term in offsets.values()))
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
        "pair_current_ua": flow.pair * 1e6,
        "pair_gmid": gm1 / pair.current,
        "pair_gate_ff": (pair.cgs + (1 + gm1 / gm7) * pair.cgd) * 1e15,
        "c_out_ff": c_out * 1e15,
        "c_sense_line_ff": c_line * 1e15,
        "c_sense_line_model_ff": c_line_model * 1e15,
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
        "fold_margin_v": point.fold - max(ops["sink"].vdsat, ops["sink_cmfb"].vdsat),
        "source_margin_v": point.source_drain - ops["source"].vdsat,
        "tail_margin_v": corner.vdd - point.tail_node - ops["tail"].vdsat,
        "offset_sigma_mv": sigma * 1e3,
        **{f"offset_{group}_mv": term * 1e3 for group, term in offsets.items()},
        "dac_full_scale_mv": flow.dac_full / gm1 * 1e3,
        "noise_pair_nv": math.sqrt(2 * pair.sid) / gm1 * 1e9,
        "noise_sinks_nv": math.sqrt(2 * (ops["sink"].sid + ops["sink_cmfb"].sid)) / gm1 * 1e9,
        "noise_sources_nv": math.sqrt(2 * ops["source"].sid) / gm1 * 1e9,
        "noise_dac_nv": math.sqrt(dac) / gm1 * 1e9,
    }
    return {"figures": {key: float(value) for key, value in figures.items()},
            "values": {key: float(value) for key, value in values.items()},
            "saturation_v": {key: float(value) for key, value in saturation_margins(point).items()}}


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
    """Current that MC4 must carry above half the error amplifier's tail, and the error pair's gm."""
    controlled, error_tail = point.balance
    n = kit_tables(NFET, corner)
    vgs_load = point.ops["cmfb_load"].vgs
    ratio = (width(sizes.sink_cmfb) * density(n, sizes.sink_cmfb.l, vgs_load, point.fold)
             / (width(sizes.cmfb_load) * density(n, sizes.cmfb_load.l, vgs_load, vgs_load)))
    return controlled / ratio - error_tail / 2, point.ops["cmfb_pair"].gm


def _mirror_balance(sizes, kit_tables, corner, point):
    """Current that the controlled sinks must carry at a folding node, and the error amplifier's tail.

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
    halves = 2 * sum(dac.units) * dac.unit_w
    dac_side = halves * density(p, dac.unit_l, vsg_dac, vdd - point.fold) / 2
    return pair + source + dac_side - fixed, error_tail

