"""Hdl21 generator of fc_ota_dac, run in .venv-hdl21."""

import sys

import hdl21 as h

from fc_ota_pair import main, mos

NMOS, PMOS = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
SIGN = 6


def fc_ota_dac(sizes):
    @h.module
    class fc_ota_dac:
        VDD, VSS, VBN = h.Ports(3)
        FOLDN, FOLDP = h.Outputs(2)
        TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0 = h.Inputs(7)
        VBD, COMMON = h.Signals(2)

    dac = sizes["dac"]
    unit = dict(w=dac["unit_w"], l=dac["unit_l"], nf=1, m=1)
    feed = dict(w=dac["bias_w"], l=dac["bias_l"], nf=1, m=1)
    switch = dict(w=dac["switch_w"], l=dac["switch_l"], nf=1, m=1)
    cell = fc_ota_dac
    VDD, VSS = cell.VDD, cell.VSS

    # Bias line
    cell.mbn = mos(NMOS, feed, cell.VBD, cell.VBN, VSS, VSS)
    cell.mbp = mos(PMOS, unit, cell.VBD, cell.VBD, VDD, VDD, m=dac["bias_units"])

    # Complements of the code
    bars = {}
    for bit in range(dac["bits"] + 1):
        code = getattr(cell, f"TRIM{bit}")
        bars[bit] = cell.add(h.Signal(name=f"TRIM{bit}B"))
        setattr(cell, f"mip{bit}", mos(PMOS, switch, bars[bit], code, VDD, VDD))
        setattr(cell, f"min{bit}", mos(NMOS, switch, bars[bit], code, VSS, VSS))

    # Unit halves: with the bit low each half feeds its own folding node, with it high both feed
    # COMMON, which the sign steers to one folding node
    for bit in range(dac["bits"]):
        code, bar = getattr(cell, f"TRIM{bit}"), bars[bit]
        for side, fold in (("n", cell.FOLDN), ("p", cell.FOLDP)):
            half = cell.add(h.Signal(name=f"H{side.upper()}{bit}"))
            setattr(cell, f"m{side}{bit}", mos(PMOS, unit, half, cell.VBD, VDD, VDD, m=dac["units"][bit]))
            setattr(cell, f"s{side}{bit}", mos(PMOS, switch, fold, code, half, VDD))
            setattr(cell, f"c{side}{bit}", mos(PMOS, switch, cell.COMMON, bar, half, VDD))

    # Sign: TRIM6 high steers COMMON into FOLDN
    cell.gn = mos(PMOS, switch, cell.FOLDN, bars[SIGN], cell.COMMON, VDD)
    cell.gp = mos(PMOS, switch, cell.FOLDP, cell.TRIM6, cell.COMMON, VDD)
    return cell


if __name__ == "__main__":
    main(sys.argv, fc_ota_dac)
