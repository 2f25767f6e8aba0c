"""Hdl21 generator of fc_ota_core, run in .venv-hdl21."""

import sys

import hdl21 as h

from fc_ota_dac import fc_ota_dac
from fc_ota_pair import fc_ota_pair, main, mos
from fc_ota_sense import fc_ota_sense

NMOS, PMOS = "nfet_g5v0d10v5", "pfet_g5v0d10v5"


def fc_ota_core(sizes):
    @h.module
    class fc_ota_core:
        VDD, VSS = h.Ports(2)
        INP, INN = h.Inputs(2)
        OUTP, OUTN = h.Outputs(2)
        VOCM, IBIAS = h.Inputs(2)
        TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0 = h.Inputs(7)
        CMFB_OUT = h.Output()
        CMFB_IN = h.Input()
        FOLDN, FOLDP, TAIL, SRCN, SRCP = h.Signals(5)
        VBP, VCASN, VCASP, VCMS, CTAIL, CDUMP = h.Signals(6)

    cell = fc_ota_core
    VDD, VSS, IBIAS = cell.VDD, cell.VSS, cell.IBIAS

    # Input pair and tail
    cell.pair = fc_ota_pair(sizes)(INP=cell.INP, INN=cell.INN, FOLDN=cell.FOLDN, FOLDP=cell.FOLDP,
                                   TAIL=cell.TAIL, VSS=VSS)
    cell.mt = mos(PMOS, sizes["tail"], cell.TAIL, cell.VBP, VDD, VDD)

    # Folding-node sinks
    cell.m5a = mos(NMOS, sizes["sink"], cell.FOLDN, IBIAS, VSS, VSS)
    cell.m6a = mos(NMOS, sizes["sink"], cell.FOLDP, IBIAS, VSS, VSS)
    cell.m5b = mos(NMOS, sizes["sink_cmfb"], cell.FOLDN, cell.CMFB_IN, VSS, VSS)
    cell.m6b = mos(NMOS, sizes["sink_cmfb"], cell.FOLDP, cell.CMFB_IN, VSS, VSS)

    # Cascodes and sources
    cell.m7 = mos(NMOS, sizes["cascode_n"], cell.OUTN, cell.VCASN, cell.FOLDN, VSS)
    cell.m8 = mos(NMOS, sizes["cascode_n"], cell.OUTP, cell.VCASN, cell.FOLDP, VSS)
    cell.m9 = mos(PMOS, sizes["cascode_p"], cell.OUTN, cell.VCASP, cell.SRCN, VDD)
    cell.m10 = mos(PMOS, sizes["cascode_p"], cell.OUTP, cell.VCASP, cell.SRCP, VDD)
    cell.m11 = mos(PMOS, sizes["source"], cell.SRCN, cell.VBP, VDD, VDD)
    cell.m12 = mos(PMOS, sizes["source"], cell.SRCP, cell.VBP, VDD, VDD)

    # Bias
    cell.mb0 = mos(NMOS, sizes["bias_ref"], IBIAS, IBIAS, VSS, VSS)
    cell.mb1 = mos(NMOS, sizes["bias_mirror_n"], cell.VBP, IBIAS, VSS, VSS)
    cell.mb2 = mos(PMOS, sizes["bias_diode_p"], cell.VBP, cell.VBP, VDD, VDD)
    cell.mb5 = mos(PMOS, sizes["bias_mirror_p"], cell.VCASN, cell.VBP, VDD, VDD)
    cell.mb4 = mos(NMOS, sizes["bias_casn"], cell.VCASN, cell.VCASN, VSS, VSS)
    cell.mb7 = mos(NMOS, sizes["bias_mirror_n"], cell.VCASP, IBIAS, VSS, VSS)
    cell.mb6 = mos(PMOS, sizes["bias_casp"], cell.VCASP, cell.VCASP, VDD, VDD)

    # Common-mode sense
    cell.sense = fc_ota_sense(sizes)(OUTP=cell.OUTP, OUTN=cell.OUTN, VCMS=cell.VCMS, VSS=VSS)

    # Error amplifier
    cell.mc0 = mos(PMOS, sizes["cmfb_tail"], cell.CTAIL, cell.VBP, VDD, VDD)
    cell.mc1 = mos(PMOS, sizes["cmfb_pair"], cell.CDUMP, cell.VCMS, cell.CTAIL, cell.CTAIL)
    cell.mc2 = mos(PMOS, sizes["cmfb_pair"], cell.CMFB_OUT, cell.VOCM, cell.CTAIL, cell.CTAIL)
    cell.mc3 = mos(NMOS, sizes["cmfb_load"], cell.CDUMP, cell.CDUMP, VSS, VSS)
    cell.mc4 = mos(NMOS, sizes["cmfb_load"], cell.CMFB_OUT, cell.CMFB_OUT, VSS, VSS)

    # Trim DAC
    trims = {f"TRIM{bit}": getattr(cell, f"TRIM{bit}") for bit in range(7)}
    cell.dac = fc_ota_dac(sizes)(VDD=VDD, VSS=VSS, VBN=IBIAS, FOLDN=cell.FOLDN, FOLDP=cell.FOLDP, **trims)
    return cell


if __name__ == "__main__":
    main(sys.argv, fc_ota_core)
