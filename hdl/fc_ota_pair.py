"""Hdl21 generator of fc_ota_pair, run in .venv-hdl21."""

import sys
import tomllib
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130
from sky130_hdl21.pdk_data import MosParams

DIFFUSION_UM = 0.29

DEVICES = {
    "pfet_g5v0d10v5": ("PMOS_5p5V_D10_STD", sky130.MosType.PMOS),
    "nfet_g5v0d10v5": ("NMOS_5p5V_D10_STD", sky130.MosType.NMOS),
}


def primitive(device):
    name, kind = DEVICES[device]
    return sky130.xtors[(name, kind, sky130.MosVth.STD, sky130.MosFamily.IO)]


def mos_params(w, l, nf, m):
    # Diffusion areas as numbers: sky130-hdl21's default expressions name w and nf,
    # which ngspice would look up in the calling subcircuit and not find.
    finger = w / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    return MosParams(
        w=w, l=l, nf=nf, m=m, mult=m,
        ad=round(drains * finger * DIFFUSION_UM, 6),
        As=round(sources * finger * DIFFUSION_UM, 6),
        pd=round(2 * drains * (finger + DIFFUSION_UM), 6),
        ps=round(2 * sources * (finger + DIFFUSION_UM), 6),
        nrd=round(DIFFUSION_UM / w, 6),
        nrs=round(DIFFUSION_UM / w, 6),
    )


def mos(device, size, d, g, s, b, m=None):
    """An instance of one sizes group, with m in place of the group's own if given."""
    params = mos_params(size["w"], size["l"], size["nf"], size["m"] if m is None else m)
    return primitive(device)(params)(d=d, g=g, s=s, b=b)


def fc_ota_pair(sizes):
    @h.module
    class fc_ota_pair:
        INP, INN = h.Inputs(2)
        FOLDN, FOLDP = h.Outputs(2)
        TAIL, VSS = h.Ports(2)

    pair = sizes["pair"]
    device = pair["device"]
    cell = fc_ota_pair
    cell.m1 = mos(device, pair, cell.FOLDN, cell.INP, cell.TAIL, cell.TAIL, m=pair["units"])
    cell.m2 = mos(device, pair, cell.FOLDP, cell.INN, cell.TAIL, cell.TAIL, m=pair["units"])
    if pair["dummies"]:
        cell.md = mos(device, pair, cell.TAIL, cell.TAIL, cell.TAIL, cell.TAIL, m=pair["dummies"])
    return cell


def main(argv, generator):
    if len(argv) != 3:
        sys.exit(f"usage: python {argv[0]} SIZES.toml OUT.spice")
    sizes = tomllib.loads(Path(argv[1]).read_text())
    with open(argv[2], "w") as out:
        h.netlist(generator(sizes), out, fmt="spice")


if __name__ == "__main__":
    main(sys.argv, fc_ota_pair)
