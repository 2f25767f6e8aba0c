"""Values of the kit's passive devices, read from its ngspice model files."""

import functools
import math
import re
from pathlib import Path

from . import FlowError
from .tables import KIT, kit_root

# Corner names of the kit's resistor and capacitor parameter files
PARAMETER_CORNERS = {"nominal": "nom", "high": "high", "low": "low"}
MIM_CORNERS = {"nominal": "typical", "high": "high", "low": "low"}

# res_xhigh_po geometry terms of the kit's model (models_resistors.spice)
XHIGH_PO_DL = 0.0592
XHIGH_PO_DW = 0.056
XHIGH_PO_CROWDING = 0.0672
XHIGH_PO_HEAD = 188.2
XHIGH_PO_HEAD_W = 1.41
XHIGH_PO_CAP_EXTRA_L = 2.08
XHIGH_PO_TNOM = 25.0
# res_xhigh_po__base of the kit's reference models: its cell ends lie 2.08 um past each head
XHIGH_PO_REF_END_L = 2 * 2.08


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"the kit has no file {path}")
    return path.read_text(errors="replace")


def _corner_expression(text, name, path):
    """base and step of '.param NAME = {base+corner_factor*step}'; the lib sets corner_factor to 1."""
    match = re.search(rf"\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}", text)
    if not match:
        raise FlowError(f"{path}: no corner expression for {name}")
    return float(match[1]) + float(match[2])


def _corner(value, where):
    corner = value or "nominal"
    if corner not in PARAMETER_CORNERS:
        raise FlowError(f"{where} corner {value!r} is none of high, low or nominal")
    return corner


@functools.lru_cache(maxsize=None)
def parameter(name, family, corner, kit=KIT):
    """A parameter of parameters_FAMILY_CORNER.spice (family res, cap or fet) at its corner value."""
    suffix = corner if family == "fet" else PARAMETER_CORNERS[_corner(corner, family)]
    path = kit_root(kit) / "libs.tech" / "combined" / "continuous" / f"parameters_{family}_{suffix}.spice"
    return _corner_expression(_read(path), name, path)


@functools.lru_cache(maxsize=None)
def mim_constants(corner="nominal", kit=KIT):
    """camimc (F/um2) and cpmimc (F/um) of the kit at a capacitance corner."""
    name = MIM_CORNERS[_corner(corner, "capacitance")]
    path = kit_root(kit) / "libs.tech" / "combined" / "rescap" / f"res_{name}__cap_{name}__lin.spice"
    text = _read(path)
    values = {}
    for key in ("camimc", "cpmimc"):
        match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise FlowError(f"{path}: no value of {key}")
        values[key] = float(match[1])
    return values["camimc"], values["cpmimc"]


def mim_capacitance(w, l, m=1, corner="nominal", kit=KIT):
    area, perimeter = mim_constants(corner, kit)
    return m * (area * w * l + perimeter * 2 * (w + l))


def _xhigh_po_width(w, process, kit):
    """Effective width of the line in the model, with the process corner's poly bias."""
    return w - XHIGH_PO_DW + 2 * parameter("sw_polycd", "fet", process, kit) * 1e6


def xhigh_po_resistance(l, w, res="nominal", process="tt", temp=27.0, kit=KIT):
    """Low-field resistance of one res_xhigh_po line, heads included, as the kit's model gives it."""
    sheet = parameter("sw_sky130_fd_pr__res_xhigh_po_rs", "res", _corner(res, "resistance"), kit)
    head = parameter("sw_poly_head_res", "res", _corner(res, "resistance"), kit)
    leff = l - XHIGH_PO_DL
    weff = _xhigh_po_width(w, process, kit)
    body_w = weff - XHIGH_PO_CROWDING * max(0.69 - w, 0.0)
    if leff <= 0 or body_w <= 0:
        raise FlowError(f"an xhigh_po line of {w:g}/{l:g} um has no body")
    delta = temp - XHIGH_PO_TNOM
    body = sheet * leff / body_w * (1 + (-1.47e-3 - 5e-7 * sheet) * delta + 2.7e-6 * delta ** 2)
    heads = 2 * XHIGH_PO_HEAD / (body_w + XHIGH_PO_HEAD_W) * head * (1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2)
    return body + heads


@functools.lru_cache(maxsize=None)
def _poly_cap_density(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "combined" / "continuous" / "models_capacitors.spice"
    text = _read(path)
    block = re.search(r"\.subckt\s+sky130_fd_pr__model__parasitic__cap_p2ps\b(.*?)\.ends", text, re.DOTALL)
    if not block:
        raise FlowError(f"{path}: no subcircuit sky130_fd_pr__model__parasitic__cap_p2ps")
    match = re.search(r"crpf_precision\s*=\s*([-+0-9.eE]+)", block[1])
    if not match:
        raise FlowError(f"{path}: no crpf_precision in the poly parasitic capacitor")
    return float(match[1]) * 1e-12


def xhigh_po_capacitance(l, w, cap="nominal", process="tt", kit=KIT):
    """Capacitance of one line to the substrate; the model puts half of it at each end.

    The model carries the area term alone, and Magic extracts no parasitics of resistor
    layers, so the extracted netlist carries the same.
    """
    weff = _xhigh_po_width(w, process, kit)
    scale = parameter("sw_fox_poly_cap", "cap", _corner(cap, "capacitance"), kit)
    return _poly_cap_density(kit) * weff * (l + XHIGH_PO_CAP_EXTRA_L) * scale


@functools.lru_cache(maxsize=None)
def poly_precision_constants(res="nominal", cap="nominal", kit=KIT):
    """crpf_precision (F/um2) and crpfsw_precision_1_1 (F/um) of the kit's ngspice r+c corner files."""
    names = {"nominal": "typical", "high": "high", "low": "low"}
    r, c = names[_corner(res, "resistance")], names[_corner(cap, "capacitance")]
    path = kit_root(kit) / "libs.tech" / "ngspice" / "r+c" / f"res_{r}__cap_{c}.spice"
    text = _read(path)
    values = []
    for key in ("crpf_precision", "crpfsw_precision_1_1"):
        match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise FlowError(f"{path}: no value of {key}")
        values.append(float(match[1]))
    return values[0] * 1e-12, values[1] * 1e-6


def xhigh_po_capacitance_sidewall(l, w, res="nominal", cap="nominal", kit=KIT):
    """Capacitance of one line to the substrate in the kit's reference model, area and sidewall.

    The reference model (res_xhigh_po__base) adds the sidewall term that the combined models
    leave out, about three times the area term for a 0.35 um line. Half of it sits at each end.
    """
    area, sidewall = poly_precision_constants(res, cap, kit)
    length = l + XHIGH_PO_REF_END_L
    return area * length * w + 2 * sidewall * (length + w)


def db(value):
    return 20 * math.log10(value)
