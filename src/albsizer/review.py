"""Short runs of the second review's cases 2 and 3 on the schematic."""

import re
import subprocess
import tempfile
from pathlib import Path

from . import FlowError
from . import benches

# The plan's full scale, all of it into FOLDN as a DAC with unsplit units would put it
UNSPLIT_SOURCE = "iunsplit VDD xdut.xcore.foldn 4u"

# The noise bench's magnitude bits, all high
FULL_MAGNITUDE = [f"vt{bit} TRIM{bit} 0 {{vdd}}" for bit in range(6)]


def corner(limits, name):
    for entry in limits["corner"]:
        if entry["name"] == name:
            return {"process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"]}
    raise FlowError(f"the specification has no corner {name}")


def zero_magnitude(bench_text):
    """The noise bench with every magnitude bit low, where the DAC adds no differential noise."""
    missing = [line for line in FULL_MAGNITUDE if line not in bench_text.splitlines()]
    if missing:
        raise FlowError(f"the noise bench has no line {missing[0]!r} to set low")
    for line in FULL_MAGNITUDE:
        bench_text = bench_text.replace(line, line.replace("{vdd}", "0"))
    return bench_text


def unsplit_dac(netlist, root=".", where=benches.TT):
    """Output common-mode error (mV) of op at code zero and at the full-scale codes, and at code zero
    with the unsplit DAC's current added. The full-scale codes then take the servo past its bound,
    so the added case is read at code zero alone."""
    bench = Path(root) / "benches" / "op.sp"
    probe = benches.echo("probe_cm_zero", "1e3*abs((v(outp) + v(outn))/2 - v(vocm))")
    base = benches.run(bench, netlist, where, extra=probe)
    load = "cloadp OUTP 0 {cload}\n"
    text = bench.read_text().replace(load, f"{load}{UNSPLIT_SOURCE}\n", 1)
    if UNSPLIT_SOURCE not in text:
        raise FlowError(f"{bench}: no load line to add the unsplit DAC current after")
    with tempfile.TemporaryDirectory() as folder:
        changed = Path(folder) / "op.sp"
        changed.write_text(text)
        unsplit = benches.run(changed, netlist, where, extra=probe)
    missing = [name for name, figures in (("probe_cm_zero", base), ("vcm_error_mv", base), ("probe_cm_zero", unsplit))
               if name not in figures]
    if missing:
        raise FlowError(f"op printed no {missing[0]}")
    return base["probe_cm_zero"], base["vcm_error_mv"], unsplit["probe_cm_zero"]


def dac_noise(netlist, root=".", where=benches.TT):
    bench = Path(root) / "benches" / "noise.sp"
    full = benches.run(bench, netlist, where)
    with tempfile.TemporaryDirectory() as folder:
        changed = Path(folder) / "noise.sp"
        changed.write_text(zero_magnitude(bench.read_text()))
        zero = benches.run(changed, netlist, where)
    return zero["vn_nv"], full["vn_nv"]


def report(netlist, limits, corner_name="tt", root="."):
    where = corner(limits, corner_name)
    cm_zero, cm_full, cm_unsplit = unsplit_dac(netlist, root, where)
    vn_zero, vn_full = dac_noise(netlist, root, where)
    added = max(vn_full ** 2 - vn_zero ** 2, 0.0) ** 0.5
    return "\n".join([
        f"at {corner_name} ({where['process']}, {where['vdd']:g} V, {where['temp']:g} C; typical R and C)",
        f"case 2: output common-mode error {cm_zero:.2f} mV at code 0000000 and {cm_full:.2f} mV at the full-scale "
        f"codes, {cm_unsplit:.2f} mV at code 0000000 with 4 uA more into FOLDN",
        f"case 3: input noise {vn_zero:.2f} nV/rtHz at zero magnitude, {vn_full:.2f} nV/rtHz at full magnitude "
        f"({added:.2f} nV/rtHz from the DAC)",
    ]) + "\n"


# Sense-line sidewall capacitance

REVIEW_CONFIG = """# Written by albsizer review --sidewall
name = "fc_ota_review"
include = "{limits}"

[library]
cells = ["fc_ota_pair", "fc_ota_core", "fc_ota"]
layout = ""
schematic = "{netlists}/{{cell}}.spice"

[[cell]]
name = "fc_ota_pair"
ports = "INP INN FOLDN FOLDP TAIL VSS"

[[cell]]
name = "fc_ota_core"
ports = "VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMFB_OUT CMFB_IN"

[[cell]]
name = "fc_ota"
ports = "VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0"

[[bench]]
name = "ac"
deck = "{deck}"
"""


def sidewall_deck(bench_text, added):
    """The ac bench with the sidewall term at both ends of both lines: one at each output, two at VCMS."""
    lines = bench_text.splitlines()
    at = next((index for index, line in enumerate(lines) if line.lower().startswith("xdut ")), None)
    if at is None:
        raise FlowError("the ac bench has no xdut line to add the sense-line capacitance after")
    lines[at + 1:at + 1] = [f"csidewallp OUTP 0 {added:.6g}", f"csidewalln OUTN 0 {added:.6g}",
                            f"csidewallcm xdut.xcore.vcms 0 {2 * added:.6g}"]
    return "\n".join(lines) + "\n"


def signoff_ac(config, corner_name):
    """gbw_mhz of signoff's schematic run of the ac bench at one corner."""
    try:
        done = subprocess.run(["signoff", "sim", str(config), "ac", "--corner", corner_name, "--schematic"],
                              capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise FlowError("no signoff command on this machine") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"signoff sim of {config} ran past 600 s") from None
    match = re.search(rf"^ac {re.escape(corner_name)}:.*\bgbw_mhz=(\S+)", done.stdout, re.MULTILINE)
    if done.returncode != 0 or not match:
        raise FlowError(f"signoff sim {config} ac at {corner_name} printed no gbw_mhz:\n{(done.stdout + done.stderr)[-1500:]}")
    return float(match[1])


def sidewall(target_path, sizes_path, netlists="build/fc_ota", corner_name="ss_hot", tables="build/tables",
             out="build/review"):
    """gbw from signoff's models and with the sidewall term added, beside the sizer's predictions."""
    from .lookup import Kit
    from .predict import predict, sense_line_capacitance
    from .spec import read_sizes, read_spec
    from .target import read_target

    target = read_target(target_path)
    corner = next((corner for corner in target.corners if corner.name == corner_name), None)
    if corner is None:
        raise FlowError(f"{target_path} has no corner {corner_name}")
    sizes = read_sizes(sizes_path)
    model, counted = sense_line_capacitance(sizes, corner)
    added = (counted - model) / 2

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    limits = read_spec(target_path).limits_path
    deck = out / "ac_sidewall.sp"
    deck.write_text(sidewall_deck(Path("benches/ac.sp").read_text(), added))
    simulated = {}
    for name, bench in (("model", "benches/ac.sp"), ("sidewall", deck)):
        config = out / f"{name}.toml"
        config.write_text(REVIEW_CONFIG.format(limits=limits, netlists=netlists, deck=bench))
        simulated[name] = signoff_ac(config, corner_name)

    kit_tables = Kit([corner], tables)
    predicted = {name: predict(sizes, target.bench, kit_tables, corner, with_swing=False, sidewall=flag)["figures"]
                 for name, flag in (("model", False), ("sidewall", True))}
    lines = [f"at {corner_name}, {sizes_path}: each line {model * 1e15:.1f} fF in signoff's models, "
             f"{counted * 1e15:.1f} fF with the sidewall term ({added * 1e15:.1f} fF more at each end)",
             "| Lines | gbw simulated (MHz) | gbw predicted (MHz) | pm_common_mode predicted (deg) |",
             "|---|---|---|---|"]
    for name, words in (("model", "signoff's models"), ("sidewall", "with the sidewall term")):
        lines.append(f"| {words} | {simulated[name]:.3f} | {predicted[name]['gbw']:.3f} | "
                     f"{predicted[name]['pm_common_mode']:.2f} |")
    return "\n".join(lines) + "\n"


# Saturation margins against the op bench

MARGIN_DEVICES = ("pair", "tail", "sink", "sink_cmfb", "cascode_n", "cascode_p", "source", "mirror_vbp", "mirror_casn",
                  "mirror_casp", "cmfb_tail", "cmfb_pair", "dac_units", "dac_feed")


def margin_probes():
    lines = []
    for group in MARGIN_DEVICES:
        device = benches.group_device(group)
        lines += benches.echo(f"margin_{group}", f"abs({device}[vds]) - abs({device}[vdsat])")
    return lines


def saturation(target_path, sizes_path, netlist, tables="build/tables"):
    """Every saturated device's margin above VDSAT, predicted and from the op bench, at every corner."""
    from .lookup import Kit
    from .predict import SATURATED, predict
    from .spec import read_sizes
    from .target import read_target

    target = read_target(target_path)
    sizes = read_sizes(sizes_path)
    kit_tables = Kit(target.corners, tables)
    names = [corner.name for corner in target.corners]
    lines = [f"{sizes_path}, {netlist}: predicted / op bench (V), MOS corners with nominal R and C",
             "| Devices | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    rows = {group: [] for group in MARGIN_DEVICES}
    least = None
    for corner in target.corners:
        where = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
        figures = benches.run(Path("benches") / "op.sp", netlist, where, extra=margin_probes())
        predicted = predict(sizes, target.bench, kit_tables, corner, with_swing=False)["saturation_v"]
        for group in MARGIN_DEVICES:
            simulated = figures.get(f"margin_{group}")
            if simulated is None:
                raise FlowError(f"the op bench at {corner.name} printed no margin of {group}")
            rows[group].append(f"{predicted[group]:.3f} / {simulated:.3f}")
            if least is None or simulated < least[0]:
                least = (simulated, group, corner.name)
    lines += [f"| {SATURATED[group]} | " + " | ".join(cells) + " |" for group, cells in rows.items()]
    lines.append(f"least in the op bench: {least[0]:.3f} V ({SATURATED[least[1]]} at {least[2]})")
    return "\n".join(lines) + "\n"
