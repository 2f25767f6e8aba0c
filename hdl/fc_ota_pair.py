"""Hdl21 generator of fc_ota_pair, run in .venv-hdl21.

usage: python hdl/fc_ota_pair.py SIZES.toml OUT.spice
"""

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


def fc_ota_pair(pair):
    @h.module
    class fc_ota_pair:
        INP, INN = h.Inputs(2)
        FOLDN, FOLDP = h.Outputs(2)
        TAIL, VSS = h.Ports(2)

    mos = primitive(pair["device"])
    unit = dict(w=pair["w"], l=pair["l"], nf=pair["nf"])
    cell = fc_ota_pair
    cell.m1 = mos(mos_params(**unit, m=pair["units"]))(d=cell.FOLDN, g=cell.INP, s=cell.TAIL, b=cell.TAIL)
    cell.m2 = mos(mos_params(**unit, m=pair["units"]))(d=cell.FOLDP, g=cell.INN, s=cell.TAIL, b=cell.TAIL)
    if pair["dummies"]:
        cell.md = mos(mos_params(**unit, m=pair["dummies"]))(d=cell.TAIL, g=cell.TAIL, s=cell.TAIL, b=cell.TAIL)
    return cell


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    pair = tomllib.loads(Path(argv[1]).read_text())["pair"]
    with open(argv[2], "w") as out:
        h.netlist(fc_ota_pair(pair), out, fmt="spice")


if __name__ == "__main__":
    main(sys.argv)
