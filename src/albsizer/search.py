"""Search for the lowest-current sizes that hold every hard row at its worst corner."""

import dataclasses
import math

import numpy as np

from . import FlowError
from . import kit
from .footprint import MAX_FINGER_W, MIN_W, area, mos, on_grid, width
from .lookup import NFET, PFET, bias, density
from .predict import SATURATED, cm_imbalance, saturation_margins, currents, operating_point, predict, sense_line_capacitance
from .spec import Dac, Mos, Pair, Passive, SenseLine, Sizes


# Rows that more current helps, and how the needed current follows the predicted figure
CURRENT_BOUND = {"gbw": 1.0, "input_noise": 2.0}

# Design rules
UNIT_CURRENT = 2.5e-6          # mirror unit of the NMOS and PMOS bias lines
PAIR_LENGTHS = (0.5, 0.8, 1.0, 1.5, 2.0)
PAIR_GMID = (12.0, 15.0)       # moderate inversion at tt
PAIR_DUMMIES = 4
SNR_ETA = 1.0 / 3.0            # gate capacitance at (2 Cs + Cp) / 3
SINK_LENGTH = 8.0
SINK_GMIDS = (4.0, 5.0, 6.0, 8.0, 10.0)
SOURCE_CHOICES = tuple((l, g) for l in (4.0, 8.0) for g in (4.0, 5.0, 6.0, 8.0, 10.0))
CASCODE_L = 1.0
CASCODE_GMID = {NFET: 18.0, PFET: 18.0}
DIODE_LENGTHS = (8.0, 4.0, 2.0, 1.0)
SATURATION_MARGIN = 0.1        # every saturated device above its VDSAT, worst corner
# The op bench puts the sinks and sources up to 22 mV nearer saturation than the tables do, so the
# cascode bias aims 10 mV above the rule. More would cost the swing that cm_tracking needs at 3.0 V.
SATURATION_ALLOWANCE = 0.01
CMFB_L = 1.0
CMFB_GMID = 15.0
CMFB_CROSSOVER = 1.0 / 3.0     # of the mirror pole
CMFB_SHARE = (0.15, 0.5)       # controlled part of the sink current
SENSE_TRANSFER = 0.85          # VCMS over the output common mode above the sense poles
SENSE_RES_W = 0.35
SENSE_RES_MIN_L = 1000.0
SENSE_RES_STEPS = 100          # of 100 um each that the area row may add to a line
SEGMENT_LENGTH = 50.0          # of a sense line's segments in the layout, as the plan's 50 of 2600 um
DAC_BITS = 6
DAC_UNIT = (1.0, 8.0)
DAC_SWITCH = (1.0, 0.5)
DAC_BIAS_RATIO = 2             # full scale over the bias line current
DAC_SIGMAS = 5.0
DAC_LSB_MAX = 0.25e-3
MAX_ATTEMPTS = 12
SUPPLY_TOLERANCE = 0.15         # designs this close to the lowest supply current count as equal
AREA_STEP = 0.1                # designs this close to each other past the area row count as equal
# Our own cm_tracking row swings the outputs to -2 V and +2 V differential at 3.0 V. A design with
# 3.08 Vppd of predicted swing at its worst corner met it (9.4 mV), one with 2.88 Vppd missed it
# (14.6 mV at ss_hot), so designs under this swing come last.
TRACKING_SWING = 3.0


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

    def saturation(self):
        """The least margin above VDSAT over every saturated device and corner, its group and corner."""
        return min((margin, group, corner) for corner, prediction in self.predictions.items()
                   for group, margin in prediction["saturation_v"].items())

    def holds(self):
        return not self.failing() and self.saturation()[0] >= SATURATION_MARGIN

    def closeness(self):
        """The margin of the hard row that misses by most; the larger, the closer the design."""
        return min((row.margin(self.worst(row)[1], self.guard) for row in self.rows if not row.stretch),
                   default=0.0)

    def supply(self):
        """The largest predicted supply current (uA) over the corners."""
        return max(prediction["figures"]["supply_current"] for prediction in self.predictions.values())

    def pair_current(self):
        return self.predictions[next(iter(self.predictions))]["values"]["pair_current_ua"] * 1e-6



def sense_line(length):
    """A sense line of an even number of equal segments near SEGMENT_LENGTH, so that both of its ends
    sit on the same side of the interleaved array."""
    segments = 2 * max(1, round(length / (2 * SEGMENT_LENGTH)))
    return SenseLine(w=SENSE_RES_W, l=length, m=1, segments=segments)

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
        return on_grid(UNIT_CURRENT / idw)

    def _nmos_unit(self, choice):
        n = self.tables(NFET, self.tt)
        idw, _, _ = n.density_for_gmid(SINK_LENGTH, choice.sink_gmid, 0.5)
        return on_grid(UNIT_CURRENT / idw)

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
        finger = max(MIN_W, on_grid(unit / nf))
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

    def _cascode_bias(self, sizes, flow, extra_n=None, extra_p=None):
        """Wide-swing diodes: each folding node and source drain SATURATION_MARGIN and the allowance
        above the saturation voltage of every sink or source on it, at every corner, plus any extra asked."""
        needed_n, needed_p = {}, {}
        controlled = flow.sink_total - flow.sink_fixed
        for corner in self.corners:
            n, p = self.tables(NFET, corner), self.tables(PFET, corner)
            vdd, vocm = corner.vdd, self.bench.vocm_ratio * corner.vdd
            vdsat = bias(n, sizes.sink.l, width(sizes.sink), flow.sink_fixed, 0.5).vdsat
            if controlled > 0:
                vdsat = max(vdsat, bias(n, sizes.sink_cmfb.l, width(sizes.sink_cmfb), controlled, 0.5).vdsat)
            fold = vdsat + SATURATION_MARGIN + SATURATION_ALLOWANCE + (extra_n or {}).get(corner.name, 0.0)
            cascode = bias(n, sizes.cascode_n.l, width(sizes.cascode_n), flow.source, vocm - fold, fold)
            needed_n[corner.name] = fold + cascode.vgs
            drain = (bias(p, sizes.source.l, width(sizes.source), flow.source, 0.5).vdsat + SATURATION_MARGIN + SATURATION_ALLOWANCE
                     + (extra_p or {}).get(corner.name, 0.0))
            cascode = bias(p, sizes.cascode_p.l, width(sizes.cascode_p), flow.source, vdd - drain - vocm, drain)
            needed_p[corner.name] = drain + cascode.vgs
        return (self._diode_for_vgs(NFET, flow.mirror_p, needed_n),
                self._diode_for_vgs(PFET, flow.mirror_n, needed_p))

    def _saturate(self, sizes):
        """Raise the cascode gates where a sink or source ends up short of its margin.

        The diodes are sized from saturation voltages estimated before the nodes settle and are
        then put on the layout grid, which can leave a few millivolts short at one corner.
        """
        aim = SATURATION_MARGIN + SATURATION_ALLOWANCE
        flow = currents(sizes, self.bench.iref)
        extra_n = {corner.name: 0.0 for corner in self.corners}
        extra_p = dict(extra_n)
        for _ in range(4):
            short = False
            for corner in self.corners:
                margins = saturation_margins(operating_point(sizes, flow, self.bench, self.tables, corner))
                for extra, margin in ((extra_n, min(margins["sink"], margins["sink_cmfb"])), (extra_p, margins["source"])):
                    # 2 mV past the aim, so that the diode on its grid lands above it
                    if margin < aim:
                        extra[corner.name] += aim - margin + 0.002
                        short = True
            if not short:
                break
            casn, casp = self._cascode_bias(sizes, flow, extra_n, extra_p)
            sizes = dataclasses.replace(sizes, bias_casn=casn, bias_casp=casp)
        return sizes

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
        feed = on_grid(width(ref) * line / iref)
        units = tuple(2 ** bit for bit in range(DAC_BITS))
        half = dac_full / (2 * sum(units))
        dac = Dac(bits=DAC_BITS, units=units, unit_w=DAC_UNIT[0], unit_l=DAC_UNIT[1],
                  bias_units=max(1, round(line / half)), bias_w=max(MIN_W, feed), bias_l=SINK_LENGTH,
                  switch_w=DAC_SWITCH[0], switch_l=DAC_SWITCH[1])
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
            sense_res=sense_line(sense_l),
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
        return self._saturate(self._balance(self._cmfb_margin(choice, pair_current, dac_full, sense_l, bridge, tail)))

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
            _, line = sense_line_capacitance(sizes, corner)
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
        if needed / sum(sizes.dac.units) / gm1 > DAC_LSB_MAX:
            return None
        return needed

    def _sense_length(self, sizes):
        """Sense lines as long as the area row allows with its guard band, and never shorter than dc_gain needs."""
        length = SENSE_RES_MIN_L
        rows = [row for row in self.rows if row.quantity == "area" and row.high is not None]
        if rows:
            allowed = rows[0].high * (1 - self.guard)
            for _ in range(SENSE_RES_STEPS):
                longer = dataclasses.replace(sizes, sense_res=sense_line(length + 100))
                if area(longer) > allowed:
                    break
                length += 100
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

    def attempt(self, choice, current):
        sizes = self.refine(choice, current)
        # The swing is a stretch row and the slowest figure, so it waits for a passing design
        return Result(sizes, choice, self.evaluate(sizes, with_swing=False), self.rows, self.guard)

    def next_current(self, result, current):
        """The next pair current on the grid, scaled by the shortfall of the rows that more current helps."""
        scale = 1.0
        for row in result.failing():
            if row.quantity == "supply_current":
                continue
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
        return max(new, current + UNIT_CURRENT)

    def fit(self, choice, start):
        """The smallest pair current on the grid at which every hard row holds, or a Miss.

        The search steps by the shortfall of the rows that current helps. Before it refuses, it
        tries every grid current that those steps skipped, up to the supply_current row.
        """
        tried = {}

        def over(result):
            return result.supply() > self.supply_cap * 1e6

        current = start
        for _ in range(MAX_ATTEMPTS):
            result = tried[current] = self.attempt(choice, current)
            if over(result):
                break
            if result.holds():
                return self._final(result)
            if result.saturation()[0] < SATURATION_MARGIN and not result.failing():
                return Miss(choice, result, None)
            current = self.next_current(result, current)

        # Every grid current from the first try up to the supply_current row
        beyond = None
        for step in range(round(self.supply_cap / UNIT_CURRENT) + 1):
            current = start + step * UNIT_CURRENT
            result = tried.get(current) or self.attempt(choice, current)
            tried[current] = result
            if over(result):
                beyond = result
                break
            if result.holds():
                return self._final(result)
        inside = [result for result in tried.values() if not over(result)]
        return Miss(choice, max(inside, key=Result.closeness, default=None), beyond)

    def _final(self, result):
        return Result(result.sizes, result.choice, self.evaluate(result.sizes), self.rows, self.guard)

    def run(self, choices=None, progress=None):
        choices = choices or [Choice(g, l, pg) for g in SINK_GMIDS for l, pg in SOURCE_CHOICES]
        start = self.start_current()
        found, misses, errors = [], [], []
        for choice in choices:
            try:
                outcome = self.fit(choice, start)
            except FlowError as error:
                outcome = None
                errors.append(f"{choice}: {error}")
            if isinstance(outcome, Result):
                found.append(outcome)
            elif outcome is not None:
                misses.append(outcome)
            if progress:
                progress(choice, outcome if isinstance(outcome, Result) else None)
        if not found:
            raise FlowError(self._unreachable(misses, errors))

        return choose(found, self.rows)

    def start_current(self):
        """Pair current that the GBW row needs with gm/ID at the top of its range and 2.5 pF a side."""
        rows = [row for row in self.rows if row.quantity == "gbw" and row.low is not None]
        if not rows:
            return 4 * UNIT_CURRENT
        gm = 2 * math.pi * rows[0].low * 1e6 * (1 + self.guard) * (self.bench.cload + 0.5e-12)
        return max(UNIT_CURRENT, math.floor(gm / PAIR_GMID[1] / UNIT_CURRENT) * UNIT_CURRENT)

    def _unreachable(self, misses, errors):
        """The error for a target that no load choice meets, from the one design inside the
        supply_current row that came closest."""
        bound = (f"{self.supply_cap * 1e6:.4g} uA (the supply_current row with its guard band of "
                 f"{self.guard:.0%})")
        inside = [miss for miss in misses if miss.closest is not None]
        if not inside:
            text = "; ".join(sorted(set(errors))) or "every load choice needs more than that at its first try"
            return f"no sizing holds every row within {bound}: {text}"
        miss = max(inside, key=lambda miss: miss.closest.closeness())
        result = miss.closest
        supply = result.supply()
        lines = [f"no sizing holds every row within {bound}. The closest design inside that bound, "
                 f"{result.choice} with {result.pair_current() * 1e6:.4g} uA in each input device "
                 f"and {supply:.4g} uA from the supply, misses:"]
        for row in result.failing():
            corner, value = result.worst(row)
            lines.append(f"  {row.name} {value:.4g} {row.unit} at {corner}, {row.bound()} "
                         f"({row.guarded(self.guard):.4g} with the guard band), short by {-row.margin(value, self.guard):.1%}")
        margin, group, corner = result.saturation()
        if margin < SATURATION_MARGIN:
            lines.append(f"  saturation: {SATURATED[group]} {margin:.3f} V above VDSAT at {corner}, "
                         f"under {SATURATION_MARGIN:g} V")
        helped = [row for row in result.failing() if row.quantity in CURRENT_BOUND or row.quantity == "dc_gain"]
        if helped and miss.beyond is not None:
            lines.append(f"supply_current stops the search: the next pair current on the grid, "
                         f"{miss.beyond.pair_current() * 1e6:.4g} uA in each input device, takes the supply to "
                         f"{miss.beyond.supply():.4g} uA, past {self.supply_cap * 1e6:.4g} uA")
        return "\n".join(lines)


@dataclasses.dataclass
class Miss:
    """A load choice that no pair current sizes: the closest design inside the supply_current row
    and the design at the first grid current past it."""
    choice: Choice
    closest: "Result"
    beyond: "Result"


def choose(found, rows):
    """Of the sized designs, the one within SUPPLY_TOLERANCE of the lowest supply current that has
    TRACKING_SWING, then comes nearest the area row (in steps of AREA_STEP of its limit), then has
    the widest swing (in steps of 0.1 V), then the lowest supply."""
    area_rows = [row for row in rows if row.quantity == "area"]

    def supply(result):
        return max(p["figures"]["supply_current"] for p in result.predictions.values())

    def key(result):
        over = sum(math.ceil(max(0.0, -row.margin(result.worst(row)[1])) / AREA_STEP - 1e-9) for row in area_rows)
        swing = min(p["figures"]["output_swing"] for p in result.predictions.values())
        return (swing < TRACKING_SWING, over, -round(swing, 1), supply(result))

    if not found:
        raise FlowError("no sized design to choose from")
    lowest = min(supply(result) for result in found)
    return min((result for result in found if supply(result) <= lowest * (1 + SUPPLY_TOLERANCE)), key=key)
