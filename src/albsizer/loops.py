"""The loop probes at one corner held against a second simulation and a hand calculation."""

import dataclasses
from pathlib import Path

from . import FlowError
from . import benches

PM_TOLERANCE_DEG = 2.0
CM_GAIN_TOLERANCE = 0.20


# Differential loop

@dataclasses.dataclass(frozen=True)
class DifferentialCheck:
    probe_deg: float
    probe_mhz: float
    open_deg: float
    open_mhz: float
    cin_ff: float
    beta: float

    @property
    def difference(self):
        return self.probe_deg - self.open_deg

    def passed(self, tolerance=PM_TOLERANCE_DEG):
        return abs(self.difference) <= tolerance

    def report(self, tolerance=PM_TOLERANCE_DEG):
        verdict = "PASS" if self.passed(tolerance) else "FAIL"
        return "\n".join([
            f"input capacitance, one side     {self.cin_ff:8.1f} fF",
            f"feedback factor at crossover    {self.beta:8.3f}",
            f"loop_dm probe                   {self.probe_deg:8.2f} deg at {self.probe_mhz:.3f} MHz",
            f"open loop times feedback factor {self.open_deg:8.2f} deg at {self.open_mhz:.3f} MHz",
            f"difference {self.difference:+.2f} deg, allowed +/- {tolerance:g}: {verdict}",
        ])


def _figures(bench, netlist, corner, names, folder=None):
    figures = benches.run(bench, netlist, corner, folder=folder)
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"{Path(bench).name} printed no {', '.join(missing)}")
    return figures


def check_differential(netlist, corner=benches.TT, root=".", bench=None):
    """pm_deg of loop_dm (or a changed copy of it) against the open-loop run of benches/checks."""
    root = Path(root)
    probe = _figures(bench or root / "benches" / "loop_dm.sp", netlist, corner, ("pm_deg", "crossover_mhz"))
    open_loop = _figures(root / "benches" / "checks" / "loop_dm_open.sp", netlist, corner,
                         ("pm_open_deg", "crossover_open_mhz", "cin_ff", "beta_at_crossover"))
    return DifferentialCheck(probe_deg=probe["pm_deg"], probe_mhz=probe["crossover_mhz"],
                             open_deg=open_loop["pm_open_deg"], open_mhz=open_loop["crossover_open_mhz"],
                             cin_ff=open_loop["cin_ff"], beta=open_loop["beta_at_crossover"])


# Common-mode loop gain by hand

CM_DEVICES = ("cmfb_sense", "cmfb_pair", "cmfb_load", "sink_cmfb", "sink", "pair", "tail", "cascode_n", "cascode_p",
              "source")
CM_VALUES = ("gm", "gds", "gmbs")
FEEDBACK_RESISTANCE = 1e9


def cm_probe_lines():
    lines = []
    for group in CM_DEVICES:
        # loop_cm places fc_ota_core itself as xdut
        device = benches.group_device(group, within="xdut")
        for value in CM_VALUES:
            lines += benches.echo(f"probe_{group}_{value}", f"{device}[{value}]")
    return lines


def _parallel(*conductances):
    return 1 / sum(conductances)


@dataclasses.dataclass(frozen=True)
class CommonModeCheck:
    error_gm: float
    cmc_resistance: float
    controlled_gm: float
    into_cascode: float
    output_resistance: float
    probe_db: float

    @property
    def hand(self):
        return self.error_gm / 2 * self.cmc_resistance * self.controlled_gm * self.into_cascode * self.output_resistance

    @property
    def probe(self):
        return 10 ** (self.probe_db / 20)

    @property
    def ratio(self):
        return self.probe / self.hand

    def passed(self, tolerance=CM_GAIN_TOLERANCE):
        return abs(self.ratio - 1) <= tolerance

    def report(self, tolerance=CM_GAIN_TOLERANCE):
        verdict = "PASS" if self.passed(tolerance) else "FAIL"
        return "\n".join([
            f"error pair gm (MC1, MC2 mean)     {self.error_gm * 1e6:8.1f} uS",
            f"resistance at CMC                 {self.cmc_resistance / 1e3:8.1f} kOhm",
            f"controlled sink gm (M5B)          {self.controlled_gm * 1e6:8.1f} uS",
            f"share through the NMOS cascode    {self.into_cascode:8.3f}",
            f"common-mode output resistance     {self.output_resistance / 1e6:8.2f} MOhm",
            f"loop gain by hand                 {self.hand:8.1f}",
            f"loop gain from loop_cm at 10 Hz   {self.probe:8.1f} ({self.probe_db:.2f} dB)",
            f"ratio {self.ratio:.3f}, allowed 1 +/- {tolerance:g}: {verdict}",
        ])


def hand_common_mode(figures):
    """The low-frequency common-mode loop gain from the devices' gm and gds at the operating point.

    The error amplifier turns the output common mode into half its pair's gm into the diode at
    CMC. The controlled sinks' current reaches the outputs through the NMOS cascodes, and the
    outputs see both cascoded branches and the loop benches' feedback network. That network
    moves the inputs by half the output common mode, the tail follows, and the tail's output
    conductance moves each folding node's current by a quarter of it. The DAC units are left out
    (well under 1 % of the folding node's conductance).
    """
    device = {}
    for group in CM_DEVICES:
        values = {}
        for value in CM_VALUES:
            name = f"probe_{group}_{value}"
            if name not in figures:
                raise FlowError(f"the loop_cm probe gave no {value} of {group}")
            values[value] = abs(figures[name])
        if values["gm"] <= 0 or values["gds"] <= 0:
            raise FlowError(f"the loop_cm probe gave gm {values['gm']:g} and gds {values['gds']:g} for {group}")
        device[group] = values
    if "loop_gain_db" not in figures:
        raise FlowError("the loop_cm bench printed no loop_gain_db")

    error_gm = (device["cmfb_sense"]["gm"] + device["cmfb_pair"]["gm"]) / 2
    diode = device["cmfb_load"]
    cmc = _parallel(diode["gm"], diode["gds"], device["cmfb_pair"]["gds"])

    fold = _parallel(device["sink"]["gds"], device["sink_cmfb"]["gds"], device["pair"]["gds"])
    cas_n, cas_p = device["cascode_n"], device["cascode_p"]
    gm7, gm9 = cas_n["gm"] + cas_n["gmbs"], cas_p["gm"] + cas_p["gmbs"]
    down = (1 + gm7 * fold) / cas_n["gds"] + fold
    source = 1 / device["source"]["gds"]
    up = (1 + gm9 * source) / cas_p["gds"] + source
    into_cascode = fold * (1 + gm7 / cas_n["gds"]) / down
    network = 1 / (2 * FEEDBACK_RESISTANCE) + into_cascode * device["tail"]["gds"] / 4
    output = _parallel(1 / down, 1 / up, network)

    return CommonModeCheck(error_gm=error_gm, cmc_resistance=cmc, controlled_gm=device["sink_cmfb"]["gm"],
                           into_cascode=into_cascode, output_resistance=output, probe_db=figures["loop_gain_db"])


def check_common_mode(core_netlist, corner=benches.TT, root="."):
    figures = benches.run(Path(root) / "benches" / "loop_cm.sp", core_netlist, corner, extra=cm_probe_lines())
    return hand_common_mode(figures)
