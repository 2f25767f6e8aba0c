"""Short runs of the second review's cases 2 and 3 on the schematic."""

import re
import tempfile
from pathlib import Path

from . import FlowError
from . import benches

# The plan's full scale, all of it into FOLDN as a DAC with unsplit units would put it
UNSPLIT_SOURCE = "iunsplit VDD xdut.xcore.foldn 4u"

# The half of every DAC unit that the placeholder wires to FOLDP
FOLDP_HALF = re.compile(r"^(xmp\d+\s*\n?\+?\s*)FOLDP(\s+VBD\s)", re.MULTILINE | re.IGNORECASE)


def corner(limits, name):
    for entry in limits["corner"]:
        if entry["name"] == name:
            return {"process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"]}
    raise FlowError(f"the specification has no corner {name}")


def full_magnitude(netlist_text):
    """The netlist with every DAC unit sending both halves to FOLDN, as at code 1111111."""
    moved, count = FOLDP_HALF.subn(r"\1FOLDN\2", netlist_text)
    if not count:
        raise FlowError("the netlist has no DAC half on FOLDP to move")
    return moved, count


def unsplit_dac(netlist, root=".", where=benches.TT):
    bench = Path(root) / "benches" / "op.sp"
    base = benches.run(bench, netlist, where)
    text = bench.read_text().replace("cloadp OUTP 0 2p\n", f"cloadp OUTP 0 2p\n{UNSPLIT_SOURCE}\n", 1)
    if UNSPLIT_SOURCE not in text:
        raise FlowError(f"{bench}: no load line to add the unsplit DAC current after")
    with tempfile.TemporaryDirectory() as folder:
        changed = Path(folder) / "op.sp"
        changed.write_text(text)
        unsplit = benches.run(changed, netlist, where)
    return base["vcm_error_mv"], unsplit["vcm_error_mv"]


def dac_noise(netlist, root=".", where=benches.TT):
    bench = Path(root) / "benches" / "noise.sp"
    base = benches.run(bench, netlist, where)
    text, _ = full_magnitude(Path(netlist).read_text())
    with tempfile.TemporaryDirectory() as folder:
        changed = Path(folder) / "fc_ota.spice"
        changed.write_text(text)
        full = benches.run(bench, changed, where)
    return base["vn_nv"], full["vn_nv"]


def report(netlist, limits, corner_name="tt", root="."):
    where = corner(limits, corner_name)
    cm_split, cm_unsplit = unsplit_dac(netlist, root, where)
    vn_split, vn_full = dac_noise(netlist, root, where)
    added = max(vn_full ** 2 - vn_split ** 2, 0.0) ** 0.5
    return "\n".join([
        f"at {corner_name} ({where['process']}, {where['vdd']:g} V, {where['temp']:g} C; typical R and C)",
        f"case 2: cm_error {cm_split:.2f} mV with split units, {cm_unsplit:.2f} mV with 4 uA more into FOLDN",
        f"case 3: input noise {vn_split:.2f} nV/rtHz with the DAC split evenly, {vn_full:.2f} nV/rtHz with "
        f"every unit into FOLDN ({added:.2f} nV/rtHz from the DAC)",
    ]) + "\n"
