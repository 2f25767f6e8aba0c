"""Sizing of fc_ota from the device tables.

The sizer picks an inversion level and a length for each device group, derives every width
from the tables' current density and predicts each row of the specification at each corner
from the node voltages and small-signal values that the tables give for the sized circuit.
For each load choice it finds the lowest pair current at which every hard row holds its guard
band at its worst corner, and of the designs near the lowest supply current it keeps the one
inside the area row with the widest output swing. No circuit is simulated here.
"""

import dataclasses
import json
import tempfile
import time
from pathlib import Path

from . import signoff_files
from .footprint import on_grid
from .lookup import Kit
from .netlist import design_tcl, write_atomic
from .predict import SATURATED, currents
from .search import SATURATION_MARGIN, Sizer
from .spec import read_sizes
from .target import read_target


GROUP_NOTES = {
    "pair": "M1 M2, own n-well on TAIL",
    "tail": "MT",
    "sink": "M5A M6A, fixed part of the folding-node sinks",
    "sink_cmfb": "M5B M6B, controlled part",
    "cascode_n": "M7 M8",
    "cascode_p": "M9 M10",
    "source": "M11 M12",
    "bias_ref": "MB0, diode of the IBIAS reference",
    "bias_mirror_n": "MB1 MB7",
    "bias_diode_p": "MB2, PMOS diode of VBP",
    "bias_mirror_p": "MB5, feeds the VCASN diode",
    "bias_casn": "MB4, NMOS diode of VCASN",
    "bias_casp": "MB6, PMOS diode of VCASP",
    "sense_res": "RSP RSN, xhigh_po from each output to VCMS",
    "sense_cap": "CSP CSN, MIM across each sense resistor",
    "cmfb_tail": "MC0",
    "cmfb_pair": "MC1 MC2, own n-well on CTAIL",
    "cmfb_load": "MC3 MC4, diodes; MC4 is CMFB_OUT",
    "dac": "split unit halves, units of them a side for each bit, LSB first",
}


def _value(value):
    if isinstance(value, tuple):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        text = f"{value:.4f}".rstrip("0")
        return text + "0" if text.endswith(".") else text
    return str(value)


def sizes_text(sizes, source):
    lines = [f"# Sizes of fc_ota, written by albsizer size from {source}; do not edit",
             "# MOS groups: w is one device over all its fingers (um), l (um), nf fingers, m devices in parallel", ""]
    for group in dataclasses.fields(sizes):
        values = dataclasses.asdict(getattr(sizes, group.name))
        lines.append(f"[{group.name}]".ljust(20) + f"# {GROUP_NOTES[group.name]}")
        lines += [f"{key} = {_value(value)}" for key, value in values.items()]
        lines.append("")
    return "\n".join(lines)


def halved(sizes):
    return dataclasses.replace(sizes, pair=dataclasses.replace(sizes.pair, w=on_grid(sizes.pair.w / 2 / sizes.pair.nf) * sizes.pair.nf))


def report(result, target, seconds, halved_predictions):
    rows = result.rows
    corners = [corner.name for corner in target.corners]
    lines = [f"Sized for {target.path} in {seconds:.1f} s: {result.choice}", "",
             "| Row | Bound | " + " | ".join(corners) + " | Worst |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        worst, value = result.worst(row)
        cells = " | ".join(f"{result.figure(row, name):.4g}" if row.judged(name) else "" for name in corners)
        lines.append(f"| {row.name}{' (stretch)' if row.stretch else ''} | {row.bound()} | {cells} | {value:.4g} at {worst} |")
    binding = result.binding()
    worst, value = result.worst(binding)
    first = result.predictions[corners[0]]["values"]
    lsb = 2 * currents(result.sizes, target.bench.iref).dac_half / (first["gm1_us"] * 1e-6)
    needs = "; ".join(f"{name} {need['gm1_us']:.0f} uS at {need['corner']}" for name, need in result.gm1_needed().items())
    margin, group, corner = result.saturation()
    lines += ["", f"Binding row: {binding.name}, {value:.4g} {binding.unit} at {worst} "
              f"(guard band {target.guard_band:.0%}). gm1 needed by {needs}.",
              f"Offset sigma {first['offset_sigma_mv']:.2f} mV at {corners[0]}, DAC full scale "
              f"{first['dac_full_scale_mv']:.2f} mV, LSB {lsb * 1e3:.3f} mV.",
              f"Least saturation margin {margin:.3f} V ({SATURATED[group]} at {corner}), "
              f"the rule is {SATURATION_MARGIN:g} V.",
              f"Halved input pair: {halved_text(result, halved_predictions)}."]
    return "\n".join(lines) + "\n"


def halved_effect(result, halved_predictions):
    out = {}
    for quantity in ("gbw", "input_noise"):
        row = next((row for row in result.rows if row.quantity == quantity), None)
        if row is None:
            continue
        values = {name: prediction["figures"][quantity] for name, prediction in halved_predictions.items()}
        worst = row.worst(values)
        clean_worst, clean = result.worst(row)
        out[row.name] = {"corner": worst, "value": values[worst], "clean_corner": clean_worst, "clean": clean,
                         "caught": bool(row.margin(values[worst]) < 0)}
    return out


def halved_text(result, halved_predictions):
    parts = []
    for name, effect in halved_effect(result, halved_predictions).items():
        parts.append(f"{name} {effect['value']:.4g} at {effect['corner']} (clean {effect['clean']:.4g}), "
                     f"{'fails its limit' if effect['caught'] else 'still within its limit'}")
    return "; ".join(parts)


def design_json(result, target, seconds, halved_predictions):
    corners = [corner.name for corner in target.corners]
    binding = result.binding()
    return {
        "written_by": "albsizer size",
        "target": str(target.path),
        "guard_band": target.guard_band,
        "choice": dataclasses.asdict(result.choice),
        "seconds": round(seconds, 2),
        "rows": {row.name: {"bound": row.bound(), "stretch": row.stretch,
                            "predicted": {name: result.figure(row, name) for name in corners if row.judged(name)},
                            "worst_corner": result.worst(row)[0]} for row in result.rows},
        "binding_row": binding.name,
        "gm1_needed": result.gm1_needed(),
        "offset_sigma_mv": {name: result.predictions[name]["values"]["offset_sigma_mv"] for name in corners},
        "halved_pair": halved_effect(result, halved_predictions),
        "values": {name: result.predictions[name]["values"] for name in corners},
        "saturation_v": {name: result.predictions[name]["saturation_v"] for name in corners},
        "sizes": dataclasses.asdict(result.sizes),
    }


def size(target_path, out="build/fc_ota", tables="build/tables", root="."):
    """Size the target, write OUT/sizes.toml, OUT/design.tcl, OUT/design.json and its signoff files, and return the report text."""
    started = time.monotonic()
    target = read_target(target_path, root)
    signoff_files.checked_limits(target, root)
    sizer = Sizer(target, Kit(target.corners, tables))
    result = sizer.run()
    sizes = result.sizes
    halved_predictions = sizer.evaluate(halved(sizes))
    seconds = time.monotonic() - started
    out = Path(out)
    text = sizes_text(sizes, target_path)
    # The sizes must read back as the netlist step reads them before anything is written
    with tempfile.TemporaryDirectory() as folder:
        check = Path(folder) / "sizes.toml"
        check.write_text(text)
        layout_sizes = design_tcl(read_sizes(check), out / "sizes.toml")
    design = design_json(result, target, seconds, halved_predictions)
    files = signoff_files.texts(target, design["values"], out, root)
    write_atomic(out / "sizes.toml", text)
    write_atomic(out / "design.tcl", layout_sizes)
    write_atomic(out / "design.json", json.dumps(design, indent=1) + "\n")
    signoff_files.write(files, out)
    return report(result, target, seconds, halved_predictions)
