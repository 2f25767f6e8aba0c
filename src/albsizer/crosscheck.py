"""Hand calculations that the simulated figures are held against."""

import dataclasses
import math
from pathlib import Path

from . import FlowError
from . import benches
from . import kit

GBW_TOLERANCE = 0.15

# Devices of the OUTP side, as the benches name the cell xdut
PAIR_DEVICE = "@m.xdut.xcore.xpair.xm2.msky130_fd_pr__pfet_g5v0d10v5"
OUTPUT_DEVICES = ("@m.xdut.xcore.xm8.msky130_fd_pr__nfet_g5v0d10v5", "@m.xdut.xcore.xm10.msky130_fd_pr__pfet_g5v0d10v5")
DRAIN_CAPACITANCES = ("cdd", "cgdo", "capbd")


@dataclasses.dataclass(frozen=True)
class GbwCheck:
    gm1: float
    cload: float
    csense: float
    cdevices: float
    simulated_hz: float
    cline: float = 0.0

    @property
    def ctotal(self):
        return self.cload + self.csense + self.cline + self.cdevices

    @property
    def hand_hz(self):
        return self.gm1 / (2 * math.pi * self.ctotal)

    @property
    def ratio(self):
        return self.simulated_hz / self.hand_hz

    def passed(self, tolerance=GBW_TOLERANCE):
        return abs(self.ratio - 1) <= tolerance

    def report(self, tolerance=GBW_TOLERANCE):
        verdict = "PASS" if self.passed(tolerance) else "FAIL"
        return "\n".join([
            f"gm1 (op bench, M2)          {self.gm1 * 1e6:8.1f} uS",
            f"load                        {self.cload * 1e15:8.1f} fF",
            f"sense capacitor             {self.csense * 1e15:8.1f} fF",
            f"sense line, output end      {self.cline * 1e15:8.1f} fF",
            f"M8 and M10 drains           {self.cdevices * 1e15:8.1f} fF",
            f"GBW by hand                 {self.hand_hz / 1e6:8.2f} MHz",
            f"GBW from the ac bench       {self.simulated_hz / 1e6:8.2f} MHz",
            f"ratio {self.ratio:.3f}, allowed 1 +/- {tolerance:g}: {verdict}",
        ])


def _gm1_probe():
    return benches.echo("probe_gm1", f"{PAIR_DEVICE}[gm]")


def _probe_lines():
    lines = _gm1_probe()
    for index, device in enumerate(OUTPUT_DEVICES):
        for parameter in DRAIN_CAPACITANCES:
            lines += benches.echo(f"probe_c{index}_{parameter}", f"{device}[{parameter}]")
    return lines


def device_capacitance(figures):
    names = [f"probe_c{index}_{parameter}" for index in range(len(OUTPUT_DEVICES)) for parameter in DRAIN_CAPACITANCES]
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"op probe gave no {', '.join(missing)}")
    negative = [name for name in names if figures[name] < 0]
    if negative:
        raise FlowError(f"op probe gave negative {', '.join(negative)}")
    return sum(figures[name] for name in names)


def check_gbw(netlist, sizes, cload=2e-12, root="."):
    """GBW of the ac bench at tt against gm1 over 2 pi times the output node's capacitance."""
    root = Path(root)
    probed = benches.run(root / "benches" / "op.sp", netlist, extra=_probe_lines())
    if "probe_gm1" not in probed:
        raise FlowError("op probe gave no gm1")
    if probed["probe_gm1"] <= 0:
        raise FlowError(f"op probe gave gm1 = {probed['probe_gm1']:g}, which is not positive")
    simulated = benches.run(root / "benches" / "ac.sp", netlist)
    if "gbw_mhz" not in simulated:
        raise FlowError("the ac bench printed no gbw_mhz")
    cap, line = sizes.sense_cap, sizes.sense_res
    return GbwCheck(gm1=probed["probe_gm1"], cload=cload, csense=kit.mim_capacitance(cap.w, cap.l, cap.m),
                    cdevices=device_capacitance(probed), simulated_hz=simulated["gbw_mhz"] * 1e6,
                    cline=kit.xhigh_po_capacitance(line.l, line.w) / 2)


# Operating point for the design document

OP_NODES = ("xdut.xcore.foldn", "xdut.xcore.tail", "xdut.xcore.vcasn", "xdut.xcore.srcn", "xdut.xcore.vcasp",
            "xdut.xcore.vbp", "ibias", "xdut.xcore.vcms", "xdut.xcore.ctail", "xdut.cmfb", "outp", "outn")
OP_DEVICES = {
    "pair": "M1 input",
    "tail": "MT tail",
    "sink": "M5A sink",
    "sink_cmfb": "M5B controlled sink",
    "cascode_n": "M7 NMOS cascode",
    "cascode_p": "M9 PMOS cascode",
    "source": "M11 source",
    "cmfb_tail": "MC0 CMFB tail",
    "cmfb_pair": "MC2 error amplifier",
    "cmfb_load": "MC4 CMFB_OUT diode",
}
OP_VALUES = ("id", "gm", "vds", "vdsat")


def _op_probe_lines():
    lines = []
    for index, node in enumerate(OP_NODES):
        lines += benches.echo(f"probe_v{index}", f"v({node})")
    for group in OP_DEVICES:
        for value in OP_VALUES:
            lines += benches.echo(f"probe_{group}_{value}", f"{benches.group_device(group)}[{value}]")
    return lines


def operating_point(netlist, root="."):
    """Node voltages and device values of the op bench at code zero and tt, as Markdown tables."""
    figures = benches.run(Path(root) / "benches" / "op.sp", netlist, extra=_op_probe_lines())
    missing = [name for name in [f"probe_v{index}" for index in range(len(OP_NODES))] if name not in figures]
    if missing:
        raise FlowError(f"op probe gave no {', '.join(missing)}")
    if "idd_ua" not in figures or "vcm_error_mv" not in figures:
        raise FlowError("the op bench printed no idd_ua or vcm_error_mv")
    lines = ["| Node | Voltage (V) |", "|---|---|"]
    for index, node in enumerate(OP_NODES):
        lines.append(f"| {node.split('.')[-1].upper()} | {figures[f'probe_v{index}']:.3f} |")
    lines += ["", "| Device | ID (uA) | gm/ID (1/V) | abs VDS (V) | Vdsat (V) |", "|---|---|---|---|---|"]
    for group, label in OP_DEVICES.items():
        values = {value: figures.get(f"probe_{group}_{value}") for value in OP_VALUES}
        if None in values.values():
            raise FlowError(f"op probe gave no values of {label}")
        current = abs(values["id"])
        lines.append(f"| {label} | {current * 1e6:.2f} | {values['gm'] / current:.1f} | "
                     f"{abs(values['vds']):.3f} | {abs(values['vdsat']):.3f} |")
    lines += ["", f"Supply current {figures['idd_ua']:.1f} uA, common-mode error {figures['vcm_error_mv']:.2f} mV "
              "(the larger of the two full-scale codes)."]
    return "\n".join(lines) + "\n"


# The sizer's predictions against the schematic benches

SIZER_TOLERANCE = 0.15
SIZER_FIGURES = (("gm1", "uS", "gm1_us"), ("gbw", "MHz", "gbw"), ("input_noise", "nV/rtHz", "input_noise"),
                 ("supply_current", "uA", "supply_current"))


@dataclasses.dataclass(frozen=True)
class Agreement:
    name: str
    unit: str
    predicted: float
    simulated: float

    @property
    def ratio(self):
        return self.predicted / self.simulated

    def passed(self, tolerance=SIZER_TOLERANCE):
        return self.simulated > 0 and abs(self.ratio - 1) <= tolerance


def simulated_figures(netlist, corner=benches.TT, root="."):
    """gm1, gbw, input noise, supply current and dc gain of the schematic from our own bench runs."""
    root = Path(root)
    probed = benches.run(root / "benches" / "op.sp", netlist, corner, extra=_gm1_probe())
    ac = benches.run(root / "benches" / "ac.sp", netlist, corner)
    noise = benches.run(root / "benches" / "noise.sp", netlist, corner)
    found = {"gm1": probed.get("probe_gm1"), "supply_current": probed.get("idd_ua"), "gbw": ac.get("gbw_mhz"),
             "dc_gain": ac.get("gain_db"), "input_noise": noise.get("vn_nv")}
    missing = [name for name, value in found.items() if value is None]
    if missing:
        raise FlowError(f"the benches printed no {', '.join(missing)}")
    found["gm1"] *= 1e6
    return found


def sizer_agreement(prediction, simulated):
    """One Agreement for each figure of SIZER_FIGURES, from a sizer prediction and simulated_figures()."""
    merged = {**prediction["figures"], **prediction["values"]}
    return [Agreement(name, unit, merged[key], simulated[name]) for name, unit, key in SIZER_FIGURES]


def same_sense(clean, changed, clean_simulated, changed_simulated):
    """True when a predicted change of a figure moves the same way as the simulated one."""
    return (changed - clean) * (changed_simulated - clean_simulated) > 0


def agreement_report(agreements, tolerance=SIZER_TOLERANCE):
    lines = ["| Figure | Predicted | Simulated | Ratio |", "|---|---|---|---|"]
    for item in agreements:
        verdict = "" if item.passed(tolerance) else " (outside)"
        lines.append(f"| {item.name} ({item.unit}) | {item.predicted:.4g} | {item.simulated:.4g} | {item.ratio:.3f}{verdict} |")
    return "\n".join(lines) + "\n"
