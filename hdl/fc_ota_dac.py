"""Hdl21 generator of fc_ota_dac, run in .venv-hdl21."""

import sys

import hdl21 as h

from fc_ota_pair import main, mos

NMOS, PMOS = "nfet_g5v0d10v5", "pfet_g5v0d10v5"


def fc_ota_dac(sizes):
    @h.module
    class fc_ota_dac:
        VDD, VSS, VBN = h.Ports(3)
        FOLDN, FOLDP = h.Outputs(2)
        TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0 = h.Inputs(7)
        VBD = h.Signal()

    dac = sizes["dac"]
    unit = dict(w=dac["unit_w"], l=dac["unit_l"], nf=1, m=1)
    feed = dict(w=dac["bias_w"], l=dac["bias_l"], nf=1, m=1)
    cell = fc_ota_dac

    # Bias line
    cell.mbn = mos(NMOS, feed, cell.VBD, cell.VBN, cell.VSS, cell.VSS)
    cell.mbp = mos(PMOS, unit, cell.VBD, cell.VBD, cell.VDD, cell.VDD, m=dac["bias_units"])

    # Binary halves, one on each folding node, without their switches for now
    for bit in range(dac["bits"]):
        setattr(cell, f"mn{bit}", mos(PMOS, unit, cell.FOLDN, cell.VBD, cell.VDD, cell.VDD, m=2**bit))
        setattr(cell, f"mp{bit}", mos(PMOS, unit, cell.FOLDP, cell.VBD, cell.VDD, cell.VDD, m=2**bit))
    return cell


if __name__ == "__main__":
    main(sys.argv, fc_ota_dac)
